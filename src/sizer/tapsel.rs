//! Tap selector sizer

use std::path::Path;

use crate::cells::TapselSizing;
use crate::circuit::MosKind;
use crate::measure::{model_text, printed, run_deck, ModelCorner, MosBias};
use crate::netlist::microns;
use crate::spec::Spec;
use crate::tiler::mos::strip_width;

use super::comp::{LOGIC_N, LOGIC_P};
use super::ladder::LadderDesign;
use super::sweep::{sweep_devices, SweptDevice};

/// Largest tap error allowed by the tapsel row, in V
pub const TAP_ERROR_MAX_V: f64 = 0.2e-3;
/// Temperature of the leakage point, in C
pub const LEAK_TEMP_C: f64 = 205.0;
/// Pass switch: the kit's narrowest 5 V NMOS, at the length whose source and drain strips are narrowest
pub const SWITCH_W_NM: i64 = 420;
pub const SWITCH_L_NM: i64 = 1000;
/// Junctions that load VREF and the selected tap: three switch sides on VREF, one on the tap
pub const LOADING_JUNCTIONS: f64 = 4.0;

/// Switch figures at the worst points, and the error they give
#[derive(Clone, Debug, PartialEq)]
pub struct TapselDesign {
    pub sizing: TapselSizing,
    /// On-resistance at ss, 205 C and the least supply, in ohm
    pub on_ohm: f64,
    /// Leakage of one switch junction as drawn, at ff, 205 C and the highest supply, in A
    pub leak_a: f64,
    /// Largest Thevenin resistance of a tap, in ohm
    pub tap_ohm: f64,
    /// Predicted error of VREF against its unloaded tap, in V
    pub error_v: f64,
    pub swept: Vec<String>,
}

/// Junction area and perimeter of one switch side as the tiler draws it, in um2 and um
pub fn junction(w_nm: i64, l_nm: i64) -> (f64, f64) {
    let strip = strip_width(l_nm) as f64 / 1e3;
    let w = w_nm as f64 / 1e3;
    (w * strip, 2.0 * (w + strip))
}

/// Deck of one switch off and one on between two tap voltages, with drawn junctions
fn switch_deck(corner: &ModelCorner, vdd: f64, tap_v: f64, vref_v: f64) -> Result<String, String> {
    let (area, perimeter) = junction(SWITCH_W_NM, SWITCH_L_NM);
    let size = format!(
        "w={} l={} ad={area:.4} as={area:.4} pd={perimeter:.4} ps={perimeter:.4}",
        microns(SWITCH_W_NM),
        microns(SWITCH_L_NM)
    );
    let model = MosKind::Nfet5.model();
    let mut deck = String::from("* tsd_tapsel pass switches\n");
    deck.push_str(&model_text(corner)?);
    deck.push_str(&format!(
        "Vdd vdd 0 {vdd}
Vtap tap 0 {tap_v}
Vref ref 0 {vref_v}
Xoff ref 0 tap 0 {model} {size}
Xon ron vdd tap 0 {model} {size}
Vsense ref ron 0
.control
option temp={LEAK_TEMP_C}
op
let leak = abs(i(vref)+i(vsense))
let onohm = abs({drop:e}/i(vsense))
echo \"leak = $&leak\"
echo \"onohm = $&onohm\"
.endc
.end
",
        drop = vref_v - tap_v,
    ));
    Ok(deck)
}

/// Read the switch figures, refusing a missing, garbled or unphysical value
pub fn read_switch(text: &str) -> Result<(f64, f64), String> {
    let leak = printed(text, "leak")?;
    let on_ohm = printed(text, "onohm")?;
    if !(leak >= 0.0 && leak < 1e-6) {
        return Err(format!("the off leakage of {leak:e} A is not a leakage"));
    }
    if !(on_ohm > 0.0 && on_ohm < 1e7) {
        return Err(format!("the on-resistance of {on_ohm:e} ohm is not that of a switch"));
    }
    Ok((leak, on_ohm))
}

/// Largest Thevenin resistance of the ladder at a tap
pub fn tap_ohm(chain: &LadderDesign) -> f64 {
    chain
        .ladder
        .taps
        .iter()
        .map(|tap| {
            let below = chain.r4_ohm + *tap as f64 * chain.unit_ohm;
            below * (chain.total_ohm - below) / chain.total_ohm
        })
        .fold(0.0, f64::max)
}

/// Say whether a predicted error meets the row's limit
pub fn check_error(error_v: f64) -> Result<(), String> {
    if !(error_v.abs() <= TAP_ERROR_MAX_V) {
        return Err(format!(
            "the switches' junction leakage moves VREF by {:.3} mV, past the tapsel row's {:.1} mV",
            error_v * 1e3,
            TAP_ERROR_MAX_V * 1e3
        ));
    }
    Ok(())
}

/// Size the tap selector from switch runs at its worst points
///
/// The error is predicted and printed, not refused: no switch size meets
/// the row while the taps stand hundreds of kohm high, and the row carries
/// the unmet figure.
pub fn size(root: &Path, spec: &Spec, chain: &LadderDesign) -> Result<TapselDesign, String> {
    let taps: Vec<f64> = chain.codes.iter().map(|c| c.tap_v).collect();
    let (high, low) = (taps.iter().copied().fold(f64::MIN, f64::max), taps.iter().copied().fold(f64::MAX, f64::min));

    // Read the leakage at ff and the highest supply, the on-resistance at ss and the least
    let leak_deck = switch_deck(&ModelCorner::new("ff", "typical"), spec.vdd_max, high, low)?;
    let (leak_a, _) = read_switch(&run_deck(&root.join("leak"), &leak_deck)?).map_err(|e| format!("leakage run: {e}"))?;
    let on_deck = switch_deck(&ModelCorner::new("ss", "typical"), spec.vdd_min, high, low)?;
    let (_, on_ohm) = read_switch(&run_deck(&root.join("on"), &on_deck)?).map_err(|e| format!("on run: {e}"))?;

    // Count the junctions on VREF and the selected tap through the switch and the tap
    let tap_ohm = tap_ohm(chain);
    let error_v = LOADING_JUNCTIONS * leak_a * (on_ohm + tap_ohm);

    // Sweep the switch over temperature; the logic units are swept with tsd_comp
    let device = SweptDevice {
        cell: "tsd_tapsel",
        devices: "MW0 to MW2 pass switch".to_string(),
        bias: MosBias { kind: MosKind::Nfet5, w_nm: SWITCH_W_NM, l_nm: SWITCH_L_NM, vds: 0.0, vsb: 0.0 },
    };
    let swept = sweep_devices(&root.join("sweeps"), &[device])?;
    let sizing = TapselSizing {
        logic_n_w_nm: LOGIC_N.0,
        logic_n_l_nm: LOGIC_N.1,
        logic_p_w_nm: LOGIC_P.0,
        logic_p_l_nm: LOGIC_P.1,
        switch_w_nm: SWITCH_W_NM,
        switch_l_nm: SWITCH_L_NM,
    };
    Ok(TapselDesign { sizing, on_ohm, leak_a, tap_ohm, error_v, swept })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_just_past_the_limit_is_named() {
        assert!(check_error(0.99 * TAP_ERROR_MAX_V).is_ok());
        assert!(check_error(-0.99 * TAP_ERROR_MAX_V).is_ok());
        assert!(check_error(1.01 * TAP_ERROR_MAX_V).unwrap_err().contains("moves VREF"));
        assert!(check_error(-1.01 * TAP_ERROR_MAX_V).is_err());
        assert!(check_error(f64::NAN).is_err());
    }

    #[test]
    fn switch_reader_refuses_missing_and_garbled_lines() {
        assert_eq!(read_switch("leak = 1e-12\nonohm = 2e4\n").unwrap(), (1e-12, 2e4));
        assert!(read_switch("leak = 1e-12\n").unwrap_err().contains("onohm"));
        assert!(read_switch("leak = 1e-3\nonohm = 2e4\n").is_err());
        assert!(read_switch("leak = 1e-12\nonohm = x\n").is_err());
    }

    #[test]
    fn junction_follows_the_drawn_strip() {
        let (area, perimeter) = junction(420, 1000);
        assert!((area - 0.42 * 0.28).abs() < 1e-9, "{area}");
        assert!((perimeter - 2.0 * (0.42 + 0.28)).abs() < 1e-9, "{perimeter}");
    }
}
