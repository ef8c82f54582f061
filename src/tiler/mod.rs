//! Layout of sized cells

pub mod gds;
pub mod geometry;
