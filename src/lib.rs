//! puktrip library

pub mod cells;
pub mod circuit;
pub mod kit;
pub mod netlist;
pub mod tiler;
