//! puktrip library

pub mod cells;
pub mod circuit;
pub mod netlist;
