//! SKY130 GDS layers

/// Drawing layers used by the tiler
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Nsdm,
    Psdm,
    Npc,
    Hvi,
    Hvntm,
    Urpm,
    PnpMarker,
    Boundary,
}

impl Layer {
    /// GDS layer and datatype
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::PolyRes => (66, 13),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
            Layer::Hvi => (75, 20),
            Layer::Hvntm => (125, 20),
            Layer::Urpm => (79, 20),
            Layer::PnpMarker => (82, 44),
            Layer::Boundary => (235, 4),
        }
    }

    /// Label datatype on this layer, for metals only
    pub fn label_datatype(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            Layer::Met3 => Some((70, 5)),
            Layer::Met4 => Some((71, 5)),
            _ => None,
        }
    }

    /// Metal layers in stack order, for LEF and routing
    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4)
    }

    /// Routing layer name in the kit's technology LEF, for metals only
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }
}
