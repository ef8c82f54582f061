//! Shared test helpers

use std::collections::HashMap;
use std::sync::{Arc, Mutex, OnceLock};

/// Results measured once per test program, one slot per key
///
/// Each key is measured outside the cache's lock, and a failed measurement
/// is kept as an error, so it fails only the tests that use that key.
pub struct Measured<T> {
    slots: OnceLock<Mutex<HashMap<String, Arc<OnceLock<Result<T, String>>>>>>,
}

impl<T: Clone> Measured<T> {
    pub const fn new() -> Measured<T> {
        Measured { slots: OnceLock::new() }
    }

    /// The result for a key, measured by `measure` the first time it is asked for
    pub fn get(&self, key: &str, measure: impl FnOnce() -> Result<T, String>) -> T {
        let slot = {
            let mut slots = self.slots.get_or_init(|| Mutex::new(HashMap::new())).lock().unwrap_or_else(|e| e.into_inner());
            slots.entry(key.to_string()).or_default().clone()
        };
        slot.get_or_init(measure).clone().unwrap_or_else(|error| panic!("{key}: {error}"))
    }
}
