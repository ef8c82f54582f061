//! Layout views of every laid-out cell

use crate::cells::{peak_cell, OutputFile, PeakDevice, PeakSizing, PEAK_PORTS, RES_WIDTH};
use crate::circuit::{Cell, Device, Mos, MosKind};

use super::block::{assemble, block, check, Block};
use super::geometry::Layout;
use super::lef::{self, Direction, PortInfo, Use};
use super::mos::{mos_row, Finger, GateSide, MosRow, RowSpec};
use super::res::{res_row, ResRowSpec};
use super::gds;

/// Most R1 units in one resistor row
pub const R1_UNITS_PER_ROW: usize = 32;

/// GDS and LEF of tsd_peak
pub fn peak_views(peak: &PeakSizing) -> Result<Vec<OutputFile>, String> {
    let layout = peak_layout(peak)?;
    let lef = lef::lef(&layout, &peak_ports())?;
    Ok(vec![
        OutputFile::new("gds", "tsd_peak.gds", gds::bytes(&layout)?),
        OutputFile::new("lef", "tsd_peak.lef", lef.into_bytes()),
    ])
}

/// Port directions of tsd_peak
pub fn peak_ports() -> Vec<PortInfo> {
    PEAK_PORTS
        .iter()
        .map(|name| match *name {
            "VDD" => PortInfo::new(name, Direction::Inout, Use::Power),
            "VSS" => PortInfo::new(name, Direction::Inout, Use::Ground),
            "IHYST" => PortInfo::new(name, Direction::Output, Use::Signal),
            _ => PortInfo::new(name, Direction::Input, Use::Signal),
        })
        .collect()
}

/// Unit order of several devices, mirrored about the row centre
///
/// Each half takes half of every device's units, in runs of two so that
/// neighbours share a drain. Odd units go to the centre.
pub fn centroid(counts: &[usize]) -> Vec<usize> {
    // Split each device's half into runs
    let mut runs: Vec<Vec<usize>> = Vec::new();
    let mut totals: Vec<(usize, usize)> = Vec::new();
    for (device, count) in counts.iter().enumerate() {
        let half = count / 2;
        let mut left = half;
        let mut device_runs = Vec::new();
        while left > 0 {
            let take = left.min(2);
            device_runs.push(vec![device; take]);
            left -= take;
        }
        totals.push((device, device_runs.len()));
        runs.extend(device_runs);
    }

    // Interleave the runs by share of each device
    let mut placed = vec![0usize; counts.len()];
    let mut half: Vec<usize> = Vec::new();
    let run_total: usize = totals.iter().map(|(_, n)| n).sum();
    for step in 0..run_total {
        let target = |n: usize| (step + 1) as f64 * n as f64 / run_total as f64;
        let (device, _) = totals
            .iter()
            .filter(|(d, n)| placed[*d] < *n)
            .max_by(|(a, na), (b, nb)| {
                let lag_a = target(*na) - placed[*a] as f64;
                let lag_b = target(*nb) - placed[*b] as f64;
                lag_a.total_cmp(&lag_b).then(b.cmp(a))
            })
            .copied()
            .expect("a run is left");
        let size = counts[device] / 2;
        let taken: usize = placed[device] * 2;
        half.extend(vec![device; (size - taken).min(2)]);
        placed[device] += 1;
    }

    // Mirror the half about the odd units
    let mut order = half.clone();
    for (device, count) in counts.iter().enumerate() {
        if count % 2 == 1 {
            order.push(device);
        }
    }
    order.extend(half.iter().rev());
    order
}

/// Fingers of devices in a given unit order, flipping within each run
fn ordered_fingers(groups: &[Vec<&Mos>], order: &[usize]) -> Vec<Finger> {
    let mut next = vec![0usize; groups.len()];
    let mut fingers = Vec::new();
    let mut run_index = 0;
    for (position, device) in order.iter().enumerate() {
        if position > 0 && order[position - 1] != *device {
            run_index = 0;
        }
        let mos = groups[*device][next[*device]];
        next[*device] += 1;
        fingers.push(Finger::from_mos(mos, run_index % 2 == 1));
        run_index += 1;
    }
    fingers
}

/// One row of fingers of several device groups in common-centroid order
fn centroid_row(cell: &Cell, devices: &[PeakDevice], kind: MosKind, rail: &str) -> Result<MosRow, String> {
    let prefixes: Vec<&str> = devices.iter().map(|d| d.prefix()).collect();
    centroid_row_of(cell, &prefixes, kind, rail)
}

/// One row of every unit of the groups PREFIX in common-centroid order
pub fn centroid_row_of(cell: &Cell, prefixes: &[&str], kind: MosKind, rail: &str) -> Result<MosRow, String> {
    let groups: Vec<Vec<&Mos>> = prefixes.iter().map(|p| cell.transistors(p)).collect();
    centroid_units(groups, kind, rail).map_err(|e| format!("{prefixes:?}: {e}"))
}

/// Rows that share the units of the groups PREFIX, each row common-centroid
///
/// Row r takes the r-th of `rows` equal shares of every group's units, so
/// that each group keeps its centroid in both directions.
pub fn centroid_rows_of(cell: &Cell, prefixes: &[&str], rows: usize, kind: MosKind, rail: &str) -> Result<Vec<MosRow>, String> {
    let groups: Vec<Vec<&Mos>> = prefixes.iter().map(|p| cell.transistors(p)).collect();
    if let Some((prefix, group)) = prefixes.iter().zip(&groups).find(|(_, g)| g.len() % rows != 0) {
        return Err(format!("{prefix} has {} units, which {rows} rows cannot share equally", group.len()));
    }
    (0..rows)
        .map(|row| {
            let share: Vec<Vec<&Mos>> = groups
                .iter()
                .map(|group| {
                    let size = group.len() / rows;
                    group[row * size..(row + 1) * size].to_vec()
                })
                .collect();
            centroid_units(share, kind, rail).map_err(|e| format!("{prefixes:?}: {e}"))
        })
        .collect()
}

/// One row of the given units of several devices in common-centroid order
fn centroid_units(groups: Vec<Vec<&Mos>>, kind: MosKind, rail: &str) -> Result<MosRow, String> {
    let first = groups.iter().flatten().next().ok_or("no devices")?;
    let (w_nm, l_nm) = (first.w_nm, first.l_nm);
    if let Some(odd) = groups.iter().flatten().find(|m| m.w_nm != w_nm || m.l_nm != l_nm || m.kind != kind) {
        return Err(format!("{} differs from the unit of its row", odd.name));
    }
    let counts: Vec<usize> = groups.iter().map(|g| g.len()).collect();
    let fingers = ordered_fingers(&groups, &centroid(&counts));
    Ok(mos_row(&RowSpec { kind, w_nm, l_nm, rail: rail.to_string(), gates: GateSide::Top, fingers }))
}

/// One row of the units of the groups PREFIX in the order given, every second one flipped
pub fn plain_row_of(cell: &Cell, prefixes: &[&str], kind: MosKind, rail: &str) -> Result<MosRow, String> {
    let units: Vec<&Mos> = prefixes.iter().flat_map(|p| cell.transistors(p)).collect();
    let first = units.first().ok_or_else(|| format!("no devices in {prefixes:?}"))?;
    if let Some(odd) = units.iter().find(|m| m.w_nm != first.w_nm || m.l_nm != first.l_nm || m.kind != kind) {
        return Err(format!("{} differs from the unit of its row", odd.name));
    }
    Ok(mos_row(&RowSpec {
        kind,
        w_nm: first.w_nm,
        l_nm: first.l_nm,
        rail: rail.to_string(),
        gates: GateSide::Top,
        fingers: RowSpec::alternate(&units),
    }))
}

/// Nets of a resistor chain from its top, as the netlist joins its units
fn chain_nets(cell: &Cell, device: PeakDevice) -> Result<Vec<String>, String> {
    let units = cell.resistors(device.prefix());
    let first = units.first().ok_or_else(|| format!("no units in {device:?}"))?;
    let mut nets = vec![first.a.clone()];
    for (index, unit) in units.iter().enumerate() {
        if unit.a != nets[index] {
            return Err(format!("{} does not continue the chain of {device:?}", unit.name));
        }
        nets.push(unit.b.clone());
    }
    Ok(nets)
}

/// Resistor rows of R1, split into rows of at most R1_UNITS_PER_ROW, and R3
fn resistor_rows(cell: &Cell, peak: &PeakSizing) -> Result<Vec<MosRow>, String> {
    let r1_nets = chain_nets(cell, PeakDevice::R1)?;
    let mut rows = Vec::new();
    for chunk in r1_nets.windows(2).collect::<Vec<_>>().chunks(R1_UNITS_PER_ROW) {
        let mut nets: Vec<String> = chunk.iter().map(|pair| pair[0].clone()).collect();
        nets.push(chunk.last().expect("chunk")[1].clone());
        rows.push(res_row(&ResRowSpec { width: peak.r1_width, l_nm: peak.r1_l_nm, chains: vec![nets] })?);
    }
    let r3_nets = chain_nets(cell, PeakDevice::R3)?;
    rows.push(res_row(&ResRowSpec { width: RES_WIDTH, l_nm: peak.r3_l_nm, chains: vec![r3_nets] })?);
    Ok(rows)
}

/// The peaking source: PMOS block, NMOS block and resistor block
pub fn peak_layout(peak: &PeakSizing) -> Result<Layout, String> {
    let cell = peak_cell(peak);

    // Place M2 and M3, then their cascodes, common-centroid
    let pmos_rows = vec![
        centroid_row(&cell, &[PeakDevice::M2, PeakDevice::M3], MosKind::Pfet5, "VDD")?,
        centroid_row(&cell, &[PeakDevice::Mc2, PeakDevice::Mc3], MosKind::Pfet5, "VDD")?,
        centroid_row(&cell, &[PeakDevice::Mcb], MosKind::Pfet5, "VDD")?,
    ];
    let pmos = block(&pmos_rows, Some("VDD"), "VSS");

    // Place the IB mirror and its cascodes, then the switch
    let nmos_rows = vec![
        centroid_row(&cell, &[PeakDevice::Mnb, PeakDevice::Mn, PeakDevice::Mnp], MosKind::Nfet5, "VSS")?,
        centroid_row(&cell, &[PeakDevice::Mnc, PeakDevice::Mnk, PeakDevice::Mnpk], MosKind::Nfet5, "VSS")?,
        centroid_row(&cell, &[PeakDevice::M1], MosKind::Nfet5, "VSS")?,
    ];
    let nmos = block(&nmos_rows, None, "VSS");

    // Place R1 and R3 in their own guard ring
    let resistors = block(&resistor_rows(&cell, peak)?, None, "VSS");

    finish(&cell, vec![pmos, nmos, resistors])
}

/// Route the blocks of a cell, pin its ports, label its inner nets and move it to the origin
pub fn finish(cell: &Cell, blocks: Vec<Block>) -> Result<Layout, String> {
    let name = cell.name.as_str();
    let ports: Vec<String> = cell.ports.clone();
    let (mut layout, _) = assemble(name, &blocks, "VSS", false, &ports);
    check(&layout)?;
    for port in &ports {
        if !layout.pins.iter().any(|(pin, _, _)| pin == port) {
            return Err(format!("{name}: port {port} has no pin"));
        }
    }

    // Label the inner nets
    //
    // A bench probes these nets by name, and under a layout fault the
    // extracted netlist keeps only the names that labels give.
    for net in inner_nets(cell) {
        let (layer, rect) = layout.label_site(&net).ok_or(format!("{name}: inner net {net} has no metal to label"))?;
        layout.add_label(&net, layer, rect);
    }

    // Move the cell so its lower-left corner is the origin
    let bbox = layout.bbox().ok_or(format!("{name} has no shapes"))?;
    Ok(layout.moved(-bbox.x0, -bbox.y0))
}

/// GDS and LEF of a laid-out cell
pub fn views_of(layout: &Layout, ports: &[PortInfo]) -> Result<Vec<OutputFile>, String> {
    let lef = lef::lef(layout, ports)?;
    Ok(vec![
        OutputFile::new("gds", &format!("{}.gds", layout.name), gds::bytes(layout)?),
        OutputFile::new("lef", &format!("{}.lef", layout.name), lef.into_bytes()),
    ])
}

/// Nets of the active devices that are not ports, in order of appearance
pub fn inner_nets(cell: &Cell) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for device in &cell.devices {
        let touched: Vec<&String> = match device {
            Device::Mos(m) => vec![&m.drain, &m.gate, &m.source, &m.body],
            Device::Pnp(q) => vec![&q.collector, &q.base, &q.emitter],
            Device::Res(_) => Vec::new(),
        };
        for net in touched {
            if !cell.ports.contains(net) && !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    nets
}

#[cfg(test)]
mod tests {
    use super::*;

    fn is_mirrored(order: &[usize]) -> bool {
        order.iter().eq(order.iter().rev())
    }

    #[test]
    fn centroid_keeps_counts_and_mirrors() {
        for counts in [vec![8, 14], vec![14, 8], vec![8, 5], vec![2, 4, 1], vec![1], vec![6]] {
            let order = centroid(&counts);
            for (device, count) in counts.iter().enumerate() {
                assert_eq!(order.iter().filter(|d| **d == device).count(), *count, "{counts:?}: {order:?}");
            }
            let odd = counts.iter().filter(|c| *c % 2 == 1).count();
            if odd <= 1 {
                assert!(is_mirrored(&order), "{counts:?}: {order:?}");
            }
        }
    }

    #[test]
    fn centroid_centres_each_device() {
        let order = centroid(&[8, 14]);
        let centre = (order.len() as f64 - 1.0) / 2.0;
        for device in 0..2 {
            let places: Vec<f64> = order.iter().enumerate().filter(|(_, d)| **d == device).map(|(i, _)| i as f64).collect();
            let mean = places.iter().sum::<f64>() / places.len() as f64;
            assert!((mean - centre).abs() < 1e-9, "device {device} centred at {mean}, row centre {centre}");
        }
    }

    #[test]
    fn example_peak_lays_out_cleanly() {
        let layout = peak_layout(&PeakSizing::example()).expect("layout");
        let bbox = layout.bbox().expect("shapes");
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        for port in PEAK_PORTS {
            assert!(layout.pins.iter().any(|(name, _, _)| name == port), "no pin for {port}");
        }
    }

    #[test]
    fn example_peak_labels_every_inner_net_on_its_metal() {
        let layout = peak_layout(&PeakSizing::example()).expect("layout");
        for net in ["B", "A", "S2", "S3", "CB", "NX", "NY", "NZ"] {
            let label = layout.labels.iter().find(|l| l.text == net).unwrap_or_else(|| panic!("no label for {net}"));
            let under = layout.shapes.iter().any(|s| {
                s.layer == label.layer
                    && s.net.as_deref() == Some(net)
                    && (s.rect.x0..=s.rect.x1).contains(&label.x)
                    && (s.rect.y0..=s.rect.y1).contains(&label.y)
            });
            assert!(under, "label {net} is not on its own metal");
            assert!(!layout.pins.iter().any(|(name, _, _)| name == net), "{net} became a pin");
        }
    }

    #[test]
    fn inner_nets_skip_ports_and_resistor_chains() {
        let mut cell = Cell::new("demo", &["VDD", "VSS", "OUT"]);
        cell.add_mos("M1", 2, MosKind::Nfet5, 2000, 1000, ["OUT", "G", "VSS", "VSS"]);
        cell.add_res_chain("R1", 3, RES_WIDTH, 10_000, "VDD", "G", "VSS");
        assert_eq!(inner_nets(&cell), vec!["G".to_string()]);
    }
}
