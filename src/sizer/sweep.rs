//! Temperature sweeps of every MOS size a cell uses

use std::path::Path;

use crate::circuit::MosKind;
use crate::measure::{self, ModelCorner, MosBias};

use super::PROCESSES;

/// Temperature sweep of every MOS size, in C
pub const SWEEP_TEMPS_C: (f64, f64, f64) = (-40.0, 205.0, 5.0);

/// One MOS size of a cell and the bias at which it is swept
pub struct SweptDevice {
    pub cell: &'static str,
    pub devices: String,
    pub bias: MosBias,
}

/// Refusal of a device sweep, naming the cell and the device
pub fn sweep_refusal(device: &SweptDevice, process: &str, error: &str) -> String {
    format!(
        "{} {} {}/{} um at {process}: {error}; use another size",
        device.cell,
        device.devices,
        device.bias.w_nm as f64 / 1e3,
        device.bias.l_nm as f64 / 1e3
    )
}

/// Sweep each device over SWEEP_TEMPS_C at tt, ss and ff, refusing NaN or a falling current
pub fn sweep_devices(root: &Path, devices: &[SweptDevice]) -> Result<Vec<String>, String> {
    let (low, high, step) = SWEEP_TEMPS_C;
    let count = ((high - low) / step).round() as usize;
    let temps: Vec<f64> = (0..=count).map(|index| low + step * index as f64).collect();
    let mut jobs = Vec::new();
    for (index, device) in devices.iter().enumerate() {
        for process in PROCESSES {
            jobs.push((index, device, process, root.join(format!("{}_{index}_{process}", device.cell))));
        }
    }

    // Run three sweeps at a time, one thread each
    for chunk in jobs.chunks(3) {
        let results: Vec<Result<(), String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = chunk
                .iter()
                .map(|(_, device, process, folder)| {
                    let temps = &temps;
                    scope.spawn(move || {
                        measure::mos_curves(folder, &ModelCorner::new(process, "typical"), &device.bias, temps)
                            .map(|_| ())
                            .map_err(|error| sweep_refusal(device, process, &error))
                    })
                })
                .collect();
            handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("sweep thread panicked".into()))).collect()
        });
        for result in results {
            result?;
        }
    }
    Ok(devices
        .iter()
        .map(|d| {
            let kind = if d.bias.kind == MosKind::Pfet5 { "PMOS" } else { "NMOS" };
            format!("{} {kind} {}/{} um (diode, source {} V off the body)", d.devices, d.bias.w_nm as f64 / 1e3, d.bias.l_nm as f64 / 1e3, d.bias.vsb)
        })
        .collect())
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizer::bandgap::{bandgap_devices, base_sizing};

    #[test]
    fn sweep_refusal_names_cell_and_device() {
        let devices = bandgap_devices(&base_sizing());
        let error = sweep_refusal(&devices[2], "ss", "current does not rise with gate drive at 200 C");
        assert!(error.starts_with("tsd_bandgap M2, M1 10/2.5 um at ss: current does not rise"), "{error}");
    }

    #[test]
    fn sensor_refusal_names_the_unit() {
        let devices = crate::sizer::sensor_devices();
        let error = sweep_refusal(&devices[1], "ss", "current does not rise with gate drive at 200 C");
        assert!(error.starts_with("tsd_sensor MSC, MSOC, MSPC and MSQC cascode unit 5/1 um at ss: current does not rise"), "{error}");
        assert!(sweep_refusal(&devices[0], "ff", "not a number row").contains("MSA, MSO, MSP and MSQ mirror unit 2/2.5 um at ff"));
    }

    #[test]
    fn every_peak_size_is_listed() {
        let sizing = crate::cells::PeakSizing::example();
        let devices = super::super::peak_devices(&sizing);
        assert!(devices.iter().all(|d| d.cell == "tsd_peak"));
        for (w, l) in [(5000, 1000), (500, 2500), (2000, 4000), (2000, 1000)] {
            assert!(devices.iter().any(|d| d.bias.w_nm == w && d.bias.l_nm == l), "{w}/{l} is not swept");
        }
    }
}
