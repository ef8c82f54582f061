//! Sized cells

/// Kit transistor kinds
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nfet5,
    Pfet5,
}

impl MosKind {
    /// Kit model name
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet5 => "sky130_fd_pr__nfet_g5v0d10v5",
            MosKind::Pfet5 => "sky130_fd_pr__pfet_g5v0d10v5",
        }
    }
}

/// Precision resistor widths that Magic extracts as named devices
#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum ResWidth {
    W035,
    W069,
    W141,
}

impl ResWidth {
    /// Drawn width in nm
    pub fn nm(self) -> i64 {
        match self {
            ResWidth::W035 => 350,
            ResWidth::W069 => 690,
            ResWidth::W141 => 1410,
        }
    }

    /// Kit model name
    pub fn model(self) -> &'static str {
        match self {
            ResWidth::W035 => "sky130_fd_pr__res_xhigh_po_0p35",
            ResWidth::W069 => "sky130_fd_pr__res_xhigh_po_0p69",
            ResWidth::W141 => "sky130_fd_pr__res_xhigh_po_1p41",
        }
    }
}

/// One transistor finger
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub w_nm: i64,
    pub l_nm: i64,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
}

/// One resistor unit
#[derive(Clone, Debug, PartialEq)]
pub struct Res {
    pub name: String,
    pub width: ResWidth,
    /// Drawn body length in nm
    pub l_nm: i64,
    pub a: String,
    pub b: String,
    pub sub: String,
}

/// Kit substrate PNPs, named by emitter size
#[derive(Clone, Copy, Debug, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum PnpKind {
    W068,
    W340,
}

impl PnpKind {
    /// Kit model name
    pub fn model(self) -> &'static str {
        match self {
            PnpKind::W068 => "sky130_fd_pr__pnp_05v5_W0p68L0p68",
            PnpKind::W340 => "sky130_fd_pr__pnp_05v5_W3p40L3p40",
        }
    }
}

/// One substrate PNP
#[derive(Clone, Debug, PartialEq)]
pub struct Pnp {
    pub name: String,
    pub kind: PnpKind,
    pub collector: String,
    pub base: String,
    pub emitter: String,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    Mos(Mos),
    Res(Res),
    Pnp(Pnp),
}

impl Device {
    pub fn name(&self) -> &str {
        match self {
            Device::Mos(m) => &m.name,
            Device::Res(r) => &r.name,
            Device::Pnp(q) => &q.name,
        }
    }
}

/// End nets of each device in a series chain of `count` from `first` to `last`
///
/// Inner nets are named PREFIX_MARKER1, PREFIX_MARKER2, ... from `first`.
fn series_nets(prefix: &str, marker: &str, count: usize, first: &str, last: &str) -> Vec<(String, String)> {
    let net = |index: usize| match index {
        0 => first.to_string(),
        _ if index == count => last.to_string(),
        _ => format!("{prefix}_{marker}{index}"),
    };
    (0..count).map(|index| (net(index), net(index + 1))).collect()
}

/// A sized cell: ports and unit devices
#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str]) -> Cell {
        Cell {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            devices: Vec::new(),
        }
    }

    /// Add `count` equal fingers named PREFIX_0, PREFIX_1, ...
    #[allow(clippy::too_many_arguments)]
    pub fn add_mos(
        &mut self,
        prefix: &str,
        count: usize,
        kind: MosKind,
        w_nm: i64,
        l_nm: i64,
        nets: [&str; 4],
    ) {
        for index in 0..count {
            self.devices.push(Device::Mos(Mos {
                name: format!("{prefix}_{index}"),
                kind,
                w_nm,
                l_nm,
                drain: nets[0].to_string(),
                gate: nets[1].to_string(),
                source: nets[2].to_string(),
                body: nets[3].to_string(),
            }));
        }
    }

    /// Add a series chain of `count` resistor units from `a` to `b`
    pub fn add_res_chain(
        &mut self,
        prefix: &str,
        count: usize,
        width: ResWidth,
        l_nm: i64,
        a: &str,
        b: &str,
        sub: &str,
    ) {
        for (index, (top, bottom)) in series_nets(prefix, "n", count, a, b).into_iter().enumerate() {
            self.devices.push(Device::Res(Res {
                name: format!("{prefix}_{index}"),
                width,
                l_nm,
                a: top,
                b: bottom,
                sub: sub.to_string(),
            }));
        }
    }

    /// Add a series stack of `count` levels from `top` down to `bottom`
    ///
    /// Each level holds `parallel` fingers between the same two nets, so the
    /// stack acts as one device of `parallel` times the width. Every finger
    /// shares the gate and the body. The inner nets are named PREFIX_s1,
    /// PREFIX_s2, ... from the top, and the fingers PREFIX_0, PREFIX_1, ...
    /// level by level.
    #[allow(clippy::too_many_arguments)]
    pub fn add_mos_stack(
        &mut self,
        prefix: &str,
        count: usize,
        parallel: usize,
        kind: MosKind,
        w_nm: i64,
        l_nm: i64,
        top: &str,
        gate: &str,
        bottom: &str,
        body: &str,
    ) {
        for (level, (source, drain)) in series_nets(prefix, "s", count, top, bottom).into_iter().enumerate() {
            for finger in 0..parallel {
                self.devices.push(Device::Mos(Mos {
                    name: format!("{prefix}_{}", level * parallel + finger),
                    kind,
                    w_nm,
                    l_nm,
                    drain: drain.clone(),
                    gate: gate.to_string(),
                    source: source.clone(),
                    body: body.to_string(),
                }));
            }
        }
    }

    /// Add `count` PNPs in parallel, named PREFIX_0, PREFIX_1, ...
    pub fn add_pnp(&mut self, prefix: &str, count: usize, kind: PnpKind, nets: [&str; 3]) {
        for index in 0..count {
            self.devices.push(Device::Pnp(Pnp {
                name: format!("{prefix}_{index}"),
                kind,
                collector: nets[0].to_string(),
                base: nets[1].to_string(),
                emitter: nets[2].to_string(),
            }));
        }
    }

    /// Transistors of the group PREFIX
    pub fn transistors(&self, prefix: &str) -> Vec<&Mos> {
        self.group(prefix)
            .into_iter()
            .filter_map(|d| match d {
                Device::Mos(m) => Some(m),
                _ => None,
            })
            .collect()
    }

    /// Resistor units of the group PREFIX
    pub fn resistors(&self, prefix: &str) -> Vec<&Res> {
        self.group(prefix)
            .into_iter()
            .filter_map(|d| match d {
                Device::Res(r) => Some(r),
                _ => None,
            })
            .collect()
    }

    /// Devices whose name starts with PREFIX_
    pub fn group(&self, prefix: &str) -> Vec<&Device> {
        let head = format!("{prefix}_");
        self.devices
            .iter()
            .filter(|d| d.name().starts_with(&head) && d.name()[head.len()..].chars().all(|c| c.is_ascii_digit()))
            .collect()
    }
}
