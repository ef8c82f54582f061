//! SKY130 layout rules

// The values are in nm, from the drc section of the Magic technology file
// and the KLayout deck. Magic states contact rules on its own enlarged
// contact shapes; the values here are the drawn GDS equivalents.

// Grid
/// Manufacturing grid (x.1b)
pub const GRID: i64 = 5;

// Wells
/// N-well width (nwell.1)
pub const NWELL_WIDTH: i64 = 840;
/// N-well enclosure of 5 V diffusion and tap (diff/tap.17, diff/tap.19)
pub const NWELL_MV_ENCLOSURE: i64 = 330;
/// p+ tap to n-well (diff/tap.11)
pub const PTAP_NWELL_SPACING: i64 = 130;
/// Spacing of separate 5 V n-wells (nwell.8)
pub const NWELL_MV_SPACING: i64 = 2000;

// Diffusion and tap
/// 5 V diffusion width (diff/tap.14)
pub const DIFF_MV_WIDTH: i64 = 290;
/// Spacing of 5 V diffusions (diff/tap.15a)
pub const DIFF_MV_SPACING: i64 = 300;
/// 5 V diffusion to 5 V tap (diff/tap.3)
pub const DIFF_TAP_SPACING: i64 = 270;
/// 5 V n+ diffusion to p+ tap (diff/tap.15b)
pub const NDIFF_PTAP_SPACING: i64 = 370;
/// 5 V diffusion or tap inside an n-well to p+ tap (diff/tap.20)
pub const WELL_DIFF_PTAP_SPACING: i64 = 760;

// Poly
/// Poly spacing (poly.2)
pub const POLY_SPACING: i64 = 210;
/// Poly to tap (poly.5)
pub const POLY_TAP_SPACING: i64 = 55;
/// Poly past the end of a gate (poly.8)
pub const GATE_EXTENSION: i64 = 130;
/// 5 V gate length (poly.13)
pub const MV_GATE_LENGTH: i64 = 500;

// Local interconnect contact
/// Contact size (licon.1)
pub const LICON_SIZE: i64 = 170;
/// Contact spacing (licon.2)
pub const LICON_SPACING: i64 = 170;
/// Diffusion enclosure of a contact (licon.5a)
pub const LICON_DIFF_ENCLOSURE: i64 = 40;
/// Diffusion enclosure of a contact in one direction (licon.5c)
pub const LICON_DIFF_END_ENCLOSURE: i64 = 60;
/// Diffusion contact to gate (licon.11)
pub const LICON_GATE_SPACING: i64 = 55;
/// Tap enclosure of a contact (licon.7)
pub const LICON_TAP_ENCLOSURE: i64 = 120;
/// Poly enclosure of a contact in one direction (licon.8a)
pub const LICON_POLY_END_ENCLOSURE: i64 = 80;
/// Poly contact to p+ diffusion (licon.9 with psdm.5a)
pub const POLY_CONTACT_DIFF_SPACING: i64 = 235;
/// Nitride cut around a poly contact
pub const NPC_ENCLOSURE: i64 = 100;

// Local interconnect
/// Li width (li.1)
pub const LI_WIDTH: i64 = 170;
/// Li spacing (li.3)
pub const LI_SPACING: i64 = 170;
/// Li enclosure of a contact in one direction (li.5)
pub const LI_END_ENCLOSURE: i64 = 80;
/// Li area in nm² (li.6)
pub const LI_AREA: i64 = 56_100;

// Li to metal 1
/// Mcon size (ct.1)
pub const MCON_SIZE: i64 = 170;
/// Mcon spacing (ct.2)
pub const MCON_SPACING: i64 = 190;
/// Metal 1 enclosure of mcon (met1.4)
pub const MET1_MCON_ENCLOSURE: i64 = 30;
/// Metal 1 enclosure of mcon in one direction (met1.5)
pub const MET1_MCON_END_ENCLOSURE: i64 = 60;

// Metal 1
/// Metal 1 spacing (met1.2)
pub const MET1_SPACING: i64 = 140;
/// Metal 1 area in nm² (met1.6)
pub const MET1_AREA: i64 = 83_000;

// Via 1
/// Via 1 size (via.1a)
pub const VIA1_SIZE: i64 = 150;
/// Metal 1 enclosure of via 1 (via.4a)
pub const MET1_VIA1_ENCLOSURE: i64 = 55;
/// Metal 1 enclosure of via 1 on two adjacent sides (via.5a)
pub const MET1_VIA1_END_ENCLOSURE: i64 = 85;
/// Metal 2 enclosure of via 1 (met2.4)
pub const MET2_VIA1_ENCLOSURE: i64 = 55;
/// Metal 2 enclosure of via 1 on two adjacent sides (met2.5)
pub const MET2_VIA1_END_ENCLOSURE: i64 = 85;

// Metal 2
/// Metal 2 spacing (met2.2)
pub const MET2_SPACING: i64 = 140;
/// Metal 2 area in nm² (met2.6)
pub const MET2_AREA: i64 = 67_600;

// Via 2
/// Via 2 size (via2.1a)
pub const VIA2_SIZE: i64 = 200;
/// Metal 2 enclosure of via 2 (via2.4)
pub const MET2_VIA2_ENCLOSURE: i64 = 40;
/// Metal 2 enclosure of via 2 on two adjacent sides (via2.5)
pub const MET2_VIA2_END_ENCLOSURE: i64 = 85;
/// Metal 3 enclosure of via 2 (met3.4)
pub const MET3_VIA2_ENCLOSURE: i64 = 65;

// Metal 3
/// Metal 3 width (met3.1)
pub const MET3_WIDTH: i64 = 300;
/// Metal 3 spacing (met3.2)
pub const MET3_SPACING: i64 = 300;
/// Metal 3 area in nm² (met3.6)
pub const MET3_AREA: i64 = 240_000;

// Via 3
/// Via 3 size (via3.1)
pub const VIA3_SIZE: i64 = 200;
/// Metal 3 enclosure of via 3 (via3.4)
pub const MET3_VIA3_ENCLOSURE: i64 = 60;
/// Metal 3 enclosure of via 3 on two adjacent sides (via3.5)
pub const MET3_VIA3_END_ENCLOSURE: i64 = 90;
/// Metal 4 enclosure of via 3 (met4.3)
pub const MET4_VIA3_ENCLOSURE: i64 = 65;

// Metal 4
/// Metal 4 spacing (met4.2)
pub const MET4_SPACING: i64 = 300;
/// Metal 4 area in nm² (met4.4a)
pub const MET4_AREA: i64 = 240_000;

// Implants and markers
/// Implant width (nsdm.2, psdm.2)
pub const IMPLANT_WIDTH: i64 = 380;
/// Implant spacing (nsdm.1, psdm.1)
pub const IMPLANT_SPACING: i64 = 380;
/// Implant enclosure of diffusion and tap (nsd.5a, psd.5a)
pub const IMPLANT_ENCLOSURE: i64 = 125;
/// HVI enclosure of diffusion and tap (diff/tap.22)
pub const HVI_ENCLOSURE: i64 = 180;
/// HVNTM around 5 V n+ diffusion, as the kit's devices draw it
pub const HVNTM_ENCLOSURE: i64 = 185;
/// HVNTM spacing (hvntm.2)
pub const HVNTM_SPACING: i64 = 700;

// Precision poly resistors
/// Narrowest resistor body and head (P+ poly.1a, licon.1b with li.5 across the head)
pub const RES_MIN_WIDTH: i64 = 350;
/// Shortest resistor body, as in the kit's device defaults
pub const RES_MIN_LENGTH: i64 = 500;
/// Resistor contact slot width (licon.1b)
pub const RES_CONTACT_WIDTH: i64 = 190;
/// Resistor contact slot length (licon.1c)
pub const RES_CONTACT_LENGTH: i64 = 2000;
/// Spacing of resistor contact slots side by side, as Magic writes them
pub const RES_CONTACT_SPACING: i64 = 520;
/// Resistor poly to other poly, diffusion or tap (poly.9)
pub const RES_SPACING: i64 = 480;
/// PSDM enclosure of resistor poly, as Magic writes it
pub const RES_IMPLANT_ENCLOSURE: i64 = 110;
/// NPC enclosure of resistor poly, as Magic writes it
pub const RES_NPC_ENCLOSURE: i64 = 95;
/// URPM enclosure of resistor poly, as Magic writes it
pub const URPM_ENCLOSURE: i64 = 200;
/// URPM width (urpm.1a)
pub const URPM_WIDTH: i64 = 1270;
/// URPM spacing (urpm.2)
pub const URPM_SPACING: i64 = 840;

// Resistor units of the sizer
/// Length grid of resistor bodies, two manufacturing grids, so that half a body lies on the grid
pub const RES_LENGTH_GRID: i64 = 2 * GRID;
/// Shortest body of a ladder or R4 unit
pub const RES_UNIT_MIN_LENGTH: i64 = 1000;
/// Shortest body of an R3 unit
pub const R3_MIN_LENGTH: i64 = 2000;

/// Nearest resistor body length on the length grid, for a length in um
pub fn res_length_on_grid(length_um: f64) -> i64 {
    (length_um * 1000.0 / RES_LENGTH_GRID as f64).round() as i64 * RES_LENGTH_GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_round_to_the_nearest_grid_point() {
        assert_eq!(res_length_on_grid(2.0049), 2000);
        assert_eq!(res_length_on_grid(2.0051), 2010);
        assert_eq!(res_length_on_grid(6.014), 6010);
        assert_eq!(res_length_on_grid(6.016), 6020);
        assert_eq!(res_length_on_grid(0.0), 0);
    }
}
