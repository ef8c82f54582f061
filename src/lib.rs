//! puktrip library

pub mod bench;
pub mod cells;
pub mod circuit;
pub mod compare;
pub mod equations;
pub mod flow;
pub mod kit;
pub mod measure;
pub mod netlist;
pub mod report;
pub mod restc;
pub mod sizer;
pub mod spec;
pub mod stage;
pub mod study;
pub mod tiler;
