//! Layout views of every laid-out cell

use std::path::{Path, PathBuf};

use crate::cells::PeakSizing;

/// GDS and LEF of every laid-out cell, rendered in memory
pub fn views(_peak: &PeakSizing, _build: &Path) -> Result<Vec<(PathBuf, Vec<u8>)>, String> {
    Err("the tiler for tsd_peak is not built yet".to_string())
}
