//! Kit device measurements in ngspice

use std::hash::{Hash, Hasher};
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::process::Command;

use crate::circuit::{MosKind, PnpKind, ResWidth};
use crate::netlist::microns;

/// Boltzmann constant over electron charge, in V/K
pub const K_OVER_Q: f64 = 8.617_333e-5;

/// Thermal voltage at a temperature in C
pub fn thermal_voltage(temp_c: f64) -> f64 {
    K_OVER_Q * (temp_c + 273.15)
}

/// Process and passive corner of a measurement
#[derive(Clone, Debug, PartialEq)]
pub struct ModelCorner {
    pub process: String,
    pub res: String,
}

impl ModelCorner {
    pub fn new(process: &str, res: &str) -> ModelCorner {
        ModelCorner { process: process.to_string(), res: res.to_string() }
    }

    pub fn typical() -> ModelCorner {
        ModelCorner::new("tt", "typical")
    }

    /// Short name for run folders
    pub fn tag(&self) -> String {
        format!("{}_{}", self.process, self.res)
    }
}

/// Model lines for a corner, with the passive corner swapped in
pub fn model_lines(corner: &ModelCorner) -> Result<Vec<String>, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let folder = Path::new(&root).join("sky130A/libs.tech/combined");
    let library = folder.join("sky130.lib.spice");
    let text = std::fs::read_to_string(&library).map_err(|e| format!("cannot read {}: {e}", library.display()))?;

    // Find the section's include lines
    let start = format!(".lib {}", corner.process);
    let mut inside = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim_end();
        if trimmed == start {
            inside = true;
            continue;
        }
        if inside && trimmed.starts_with(".endl") {
            break;
        }
        if inside && trimmed.starts_with('.') {
            lines.push(trimmed.to_string());
        }
    }
    if lines.is_empty() {
        return Err(format!("{}: no section {}", library.display(), corner.process));
    }

    // Swap the passive corner; the kit pairs these files with typical transistors only
    let (parameters, rescap) = match corner.res.as_str() {
        "typical" => ("res_nom", "res_typical__cap_typical"),
        "high" => ("res_high", "res_high__cap_high"),
        "low" => ("res_low", "res_low__cap_low"),
        other => return Err(format!("unknown resistor corner '{other}'")),
    };
    let lines = lines
        .into_iter()
        .map(|line| {
            let line = line.replace("parameters_res_nom", &format!("parameters_{parameters}"));
            let line = line.replace("parameters_cap_nom", &format!("parameters_cap_{}", cap_of(&corner.res)));
            let line = line.replace("res_typical__cap_typical", rescap);
            match line.strip_prefix(".include ") {
                Some(file) => format!(".include \"{}\"", folder.join(file.trim_matches('"')).display()),
                None => line,
            }
        })
        .collect();
    Ok(lines)
}

/// Model lines for a corner as one block of deck text
pub fn model_text(corner: &ModelCorner) -> Result<String, String> {
    Ok(model_lines(corner)?.iter().map(|line| format!("{line}\n")).collect())
}

/// Capacitor corner that moves with a resistor corner
fn cap_of(res: &str) -> &'static str {
    match res {
        "high" => "high",
        "low" => "low",
        _ => "nom",
    }
}

/// Folder of the run cache, under the build folder of the working folder
///
/// It lies beside build/measure, which each sizing replaces whole.
pub const CACHE_FOLDER: &str = "build/cache";
/// Files of a run folder that the cache neither keeps nor restores
const RUN_FILES: [&str; 3] = ["deck.sp", ".spiceinit", "run.out"];

/// Runs made and runs taken from the cache since the program started
static RUNS: AtomicUsize = AtomicUsize::new(0);
static HITS: AtomicUsize = AtomicUsize::new(0);

/// Runs made by ngspice and runs taken from the cache so far
pub fn run_counts() -> (usize, usize) {
    (RUNS.load(Ordering::Relaxed), HITS.load(Ordering::Relaxed))
}

/// Run a deck with ngspice in a folder of its own, or take its earlier run from the cache
///
/// The deck is written to `deck.sp` with a start-up file that sets the
/// kit's compatibility mode, and ngspice runs in batch mode on one thread.
/// A deck that ran before with the same text and the same included files
/// gives the same output and files again without a run.
pub fn run_deck(folder: &Path, deck: &str) -> Result<String, String> {
    run_cached("ngspice", folder, deck, Path::new(CACHE_FOLDER)).map(|(text, _)| text)
}

/// Key of a run: the program, the deck and the contents of every file that its own lines include
///
/// A relative include is read from the run folder, where the caller wrote
/// it before the run. An include that cannot be read is part of the key by
/// its name alone, so ngspice reports it as it would without the cache.
fn cache_key(program: &str, folder: &Path, deck: &str) -> String {
    let mut parts: Vec<Vec<u8>> = vec![program.as_bytes().to_vec(), deck.as_bytes().to_vec()];
    for line in deck.lines() {
        let lower = line.trim_start().to_lowercase();
        if !(lower.starts_with(".include") || lower.starts_with(".lib")) {
            continue;
        }
        let Some(name) = line.split_whitespace().nth(1) else { continue };
        let path = Path::new(name.trim_matches(|c| c == '"' || c == '\''));
        let path = if path.is_absolute() { path.to_path_buf() } else { folder.join(path) };
        parts.push(std::fs::read(&path).unwrap_or_default());
    }

    // Hash twice with different seeds for a 128-bit key
    let mut key = String::new();
    for seed in [0x7075_6b74_7269_7030u64, 0x6e67_7370_6963_6531] {
        let mut hasher = std::collections::hash_map::DefaultHasher::new();
        seed.hash(&mut hasher);
        for part in &parts {
            part.len().hash(&mut hasher);
            part.hash(&mut hasher);
        }
        key.push_str(&format!("{:016x}", hasher.finish()));
    }
    key
}

/// Run a deck with a given simulator command and cache folder; the flag tells a cache hit
fn run_cached(program: &str, folder: &Path, deck: &str, cache: &Path) -> Result<(String, bool), String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    let entry = cache.join(cache_key(program, folder, deck));

    // Restore an earlier run's output and files
    if let Ok(text) = std::fs::read_to_string(entry.join("out.txt")) {
        let files = entry.join("files");
        for file in std::fs::read_dir(&files).map_err(|e| format!("cache entry {} is broken: {e}", entry.display()))? {
            let file = file.map_err(|e| format!("cache entry {} is broken: {e}", entry.display()))?.path();
            if let Some(name) = file.file_name() {
                std::fs::copy(&file, folder.join(name)).map_err(|e| format!("cannot restore {}: {e}", file.display()))?;
            }
        }
        std::fs::write(folder.join("deck.sp"), deck).map_err(|e| format!("cannot write deck: {e}"))?;
        std::fs::write(folder.join("run.out"), &text).ok();
        HITS.fetch_add(1, Ordering::Relaxed);
        return Ok((text, true));
    }

    // Run, then keep the output and every file the run left in its folder
    let text = run_deck_with(program, folder, deck)?;
    RUNS.fetch_add(1, Ordering::Relaxed);
    let staging = cache.join(format!("{}.{}.{:?}", entry.file_name().and_then(|n| n.to_str()).unwrap_or("entry"), std::process::id(), std::thread::current().id()));
    let kept = (|| -> std::io::Result<()> {
        std::fs::create_dir_all(staging.join("files"))?;
        for file in std::fs::read_dir(folder)? {
            let path = file?.path();
            let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("");
            if path.is_file() && !RUN_FILES.contains(&name) {
                std::fs::copy(&path, staging.join("files").join(name))?;
            }
        }
        std::fs::write(staging.join("out.txt"), &text)?;
        std::fs::rename(&staging, &entry)
    })();

    // Leave a cache entry that another run wrote first, or that could not be kept
    if kept.is_err() {
        std::fs::remove_dir_all(&staging).ok();
    }
    Ok((text, false))
}

/// Run a deck with a given simulator command
fn run_deck_with(program: &str, folder: &Path, deck: &str) -> Result<String, String> {
    std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        .map_err(|e| format!("cannot write in {}: {e}", folder.display()))?;
    std::fs::write(folder.join("deck.sp"), deck).map_err(|e| format!("cannot write deck: {e}"))?;

    // Run in batch mode with this folder's start-up file
    let output = Command::new(program)
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("cannot run {program} ({e}); install ngspice and put it on PATH"))?;
    let mut text = String::from_utf8_lossy(&output.stdout).to_string();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("run.out"), &text).ok();
    if !output.status.success() {
        return Err(format!("ngspice failed in {} (exit {:?})", folder.display(), output.status.code()));
    }
    for line in text.lines() {
        let lower = line.to_lowercase();
        if lower.starts_with("error") || lower.contains("fatal") {
            return Err(format!("ngspice in {}: {line}", folder.display()));
        }
    }
    Ok(text)
}

/// Read a two-column wrdata file
pub fn read_columns(path: &Path) -> Result<Vec<(f64, f64)>, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("sweep gave no data: {}: {e}", path.display()))?;
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>())
            .collect::<Result<_, _>>()
            .map_err(|_| format!("{} line {}: not a number row: '{line}'", path.display(), number + 1))?;
        if values.len() != 2 || !values.iter().all(|v| v.is_finite()) {
            return Err(format!("{} line {}: expected two numbers", path.display(), number + 1));
        }
        rows.push((values[0], values[1]));
    }
    if rows.len() < 2 {
        return Err(format!("{}: sweep gave fewer than two points", path.display()));
    }
    Ok(rows)
}

/// Read the last "name = value" line printed by a deck
pub fn printed(text: &str, name: &str) -> Result<f64, String> {
    let values = printed_all(text, name)?;
    Ok(values[values.len() - 1])
}

/// Read every "name = value" line printed by a deck, in order
pub fn printed_all(text: &str, name: &str) -> Result<Vec<f64>, String> {
    let head = format!("{name} = ");
    let mut found = Vec::new();
    for line in text.lines() {
        if let Some(rest) = line.trim().strip_prefix(&head) {
            let value: f64 = rest
                .split_whitespace()
                .next()
                .unwrap_or("")
                .parse()
                .map_err(|_| format!("value of {name} is not a number: '{line}'"))?;
            if !value.is_finite() {
                return Err(format!("value of {name} is not finite"));
            }
            found.push(value);
        }
    }
    if found.is_empty() {
        return Err(format!("the run printed no value of {name}"));
    }
    Ok(found)
}

/// Current against gate drive of one transistor at one temperature
#[derive(Clone, Debug, PartialEq)]
pub struct MosCurve {
    pub temp_c: f64,
    /// (|V_GS|, |I_D|), rising in both
    pub points: Vec<(f64, f64)>,
}

impl MosCurve {
    /// Gate drive at a current, interpolated on log current
    pub fn drive_at(&self, current: f64) -> Result<f64, String> {
        if current <= 0.0 {
            return Err(format!("current {current} is not positive"));
        }
        let target = current.ln();
        for pair in self.points.windows(2) {
            let (v0, i0) = pair[0];
            let (v1, i1) = pair[1];
            if i0 > 0.0 && i1 > i0 && i0 <= current && current <= i1 {
                let f = (target - i0.ln()) / (i1.ln() - i0.ln());
                return Ok(v0 + f * (v1 - v0));
            }
        }
        Err(format!("{current:.4e} A lies outside the swept {} at {} C", self.current_range(), self.temp_c))
    }

    /// Current at a gate drive, interpolated on log current
    pub fn current_at(&self, drive: f64) -> Result<f64, String> {
        for pair in self.points.windows(2) {
            let (v0, i0) = pair[0];
            let (v1, i1) = pair[1];
            if v0 <= drive && drive <= v1 && i0 > 0.0 && i1 > 0.0 {
                let f = (drive - v0) / (v1 - v0);
                return Ok((i0.ln() + f * (i1.ln() - i0.ln())).exp());
            }
        }
        let (first, last) = (self.points.first().map_or(f64::NAN, |p| p.0), self.points.last().map_or(f64::NAN, |p| p.0));
        Err(format!("{drive:.4} V lies outside the swept {first} to {last} V at {} C", self.temp_c))
    }

    /// Swept current range, for refusals
    fn current_range(&self) -> String {
        let (first, last) = (self.points.first().map_or(f64::NAN, |p| p.1), self.points.last().map_or(f64::NAN, |p| p.1));
        format!("{first:.3e} to {last:.3e} A")
    }

    /// Slope factor n from d V_GS / d ln I at a current
    pub fn slope_factor(&self, current: f64) -> Result<f64, String> {
        let low = self.drive_at(current / 1.2)?;
        let high = self.drive_at(current * 1.2)?;
        let n = (high - low) / (1.44f64.ln() * thermal_voltage(self.temp_c));
        if !(n > 1.0 && n < 3.0) {
            return Err(format!("slope factor {n:.3} at {current:.3e} A is not that of weak inversion"));
        }
        Ok(n)
    }
}

/// One transistor's bias for a sweep
#[derive(Clone, Debug, PartialEq)]
pub struct MosBias {
    pub kind: MosKind,
    pub w_nm: i64,
    pub l_nm: i64,
    /// |V_DS|, or zero for a diode-connected device
    pub vds: f64,
    /// |V_SB|, source above body for NMOS, below for PMOS
    pub vsb: f64,
}

/// Sweep |V_GS| of one transistor at each temperature
pub fn mos_curves(
    run: &Path,
    corner: &ModelCorner,
    bias: &MosBias,
    temps_c: &[f64],
) -> Result<Vec<MosCurve>, String> {
    let mut deck = format!("* {} sweep\n", bias.kind.model());
    deck.push_str(&model_text(corner)?);

    // Bias with magnitudes so one deck serves both kinds
    let size = format!("w={} l={}", microns(bias.w_nm), microns(bias.l_nm));
    match bias.kind {
        MosKind::Pfet5 => {
            deck.push_str("Vb b 0 6\n");
            deck.push_str(&format!("Vs b s {}\n", bias.vsb));
            deck.push_str("Vgs s g 0\n");
            // Leave no source dangling on a diode, which stops the solver
            let drain = if bias.vds == 0.0 {
                "g"
            } else {
                deck.push_str(&format!("Vds s d {}\n", bias.vds));
                "d"
            };
            deck.push_str(&format!("X1 {drain} g s b {} {size}\n", bias.kind.model()));
        }
        MosKind::Nfet5 => {
            deck.push_str(&format!("Vs s 0 {}\n", bias.vsb));
            deck.push_str("Vgs g s 0\n");
            let drain = if bias.vds == 0.0 {
                "g"
            } else {
                deck.push_str(&format!("Vds d s {}\n", bias.vds));
                "d"
            };
            deck.push_str(&format!("X1 {drain} g s 0 {} {size}\n", bias.kind.model()));
        }
    }

    // Step the temperature inside one run
    deck.push_str(".control\n");
    for (index, temp) in temps_c.iter().enumerate() {
        deck.push_str(&format!("option temp={temp}\n"));
        deck.push_str("dc vgs 0.2 2.0 0.005\n");
        let current = if bias.vds == 0.0 { "abs(i(vgs))" } else { "abs(i(vds))" };
        deck.push_str(&format!("wrdata curve{index}.txt {current}\n"));
    }
    deck.push_str(".endc\n.end\n");

    run_deck(run, &deck)?;
    read_curves(run, temps_c)
}

/// Least current kept from the foot of a MOS sweep, in A
///
/// ngspice's gmin of 1 pS across the device adds up to 2 pA over the sweep.
/// At -40 C that swamps the device's own current at low drive and leaves
/// the foot of the curve flat, so the points below this floor are dropped.
pub const CURRENT_FLOOR_A: f64 = 1e-11;

/// Read the curves of a sweep, refusing a NaN or a current that does not rise above the floor
pub fn read_curves(run: &Path, temps_c: &[f64]) -> Result<Vec<MosCurve>, String> {
    let mut curves = Vec::new();
    for (index, temp) in temps_c.iter().enumerate() {
        let mut points = read_columns(&run.join(format!("curve{index}.txt")))?;

        // Drop the foot below the floor
        let first = points.iter().position(|p| p.1 >= CURRENT_FLOOR_A).unwrap_or(points.len());
        points.drain(..first);
        if points.len() < 2 {
            return Err(format!("{}: current stays below {CURRENT_FLOOR_A:e} A at {temp} C", run.display()));
        }
        if points.windows(2).any(|p| p[1].1 <= p[0].1) {
            return Err(format!("{}: current does not rise with gate drive at {temp} C", run.display()));
        }
        curves.push(MosCurve { temp_c: *temp, points });
    }
    Ok(curves)
}

/// Resistance of one resistor unit at each temperature
pub fn resistor(
    run: &Path,
    corner: &ModelCorner,
    width: ResWidth,
    l_nm: i64,
    temps_c: &[f64],
) -> Result<Vec<(f64, f64)>, String> {
    let mut deck = format!("* {} unit\n", width.model());
    deck.push_str(&model_text(corner)?);
    deck.push_str(&format!("Vr a 0 1\nX1 a 0 0 {} l={}\n", width.model(), microns(l_nm)));
    deck.push_str(".control\n");
    for (index, temp) in temps_c.iter().enumerate() {
        deck.push_str(&format!("option temp={temp}\nop\nlet r{index} = 1/abs(i(vr))\nprint r{index}\n"));
    }
    deck.push_str(".endc\n.end\n");
    let text = run_deck(run, &deck)?;
    temps_c
        .iter()
        .enumerate()
        .map(|(index, temp)| {
            let value = printed(&text, &format!("r{index}"))?;
            if value <= 0.0 {
                return Err(format!("resistance at {temp} C is not positive"));
            }
            Ok((*temp, value))
        })
        .collect()
}

/// Linear interpolation in points of rising x, or None outside them
pub fn linear(points: &[(f64, f64)], x: f64) -> Option<f64> {
    points.windows(2).find(|pair| pair[0].0 <= x && x <= pair[1].0).map(|pair| {
        let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
        y0 + (x - x0) / (x1 - x0) * (y1 - y0)
    })
}

/// Emitter-base voltage of the sensor PNP against temperature
#[derive(Clone, Debug, PartialEq)]
pub struct PnpCurve {
    /// (temperature in C, V_EB in V), rising in temperature
    pub points: Vec<(f64, f64)>,
}

impl PnpCurve {
    /// Check the points of a sweep
    pub fn new(points: Vec<(f64, f64)>) -> Result<PnpCurve, String> {
        if points.len() < 3 {
            return Err(format!("PNP sweep gave {} points, at least 3 needed", points.len()));
        }
        if points.windows(2).any(|p| p[1].0 <= p[0].0) {
            return Err("PNP sweep temperatures do not rise".to_string());
        }
        if points.iter().any(|(_, v)| !v.is_finite() || *v <= 0.0 || *v > 1.5) {
            return Err("PNP sweep gave a V_EB outside 0 to 1.5 V".to_string());
        }
        Ok(PnpCurve { points })
    }

    /// V_EB at a temperature, interpolated between sweep points
    pub fn value_at(&self, temp_c: f64) -> Result<f64, String> {
        linear(&self.points, temp_c).ok_or_else(|| format!("{temp_c} C lies outside the PNP sweep"))
    }

    /// dV_EB/dT at a temperature, by the central difference of the neighbouring points
    pub fn slope_at(&self, temp_c: f64) -> Result<f64, String> {
        let step = self.points[1].0 - self.points[0].0;
        let low = self.value_at(temp_c - step)?;
        let high = self.value_at(temp_c + step)?;
        Ok((high - low) / (2.0 * step))
    }

    /// Temperature at which V_EB equals a voltage, by bisection
    pub fn temp_at(&self, volts: f64) -> Result<f64, String> {
        let (first, last) = (self.points[0], self.points[self.points.len() - 1]);
        let inside = (volts - first.1) * (volts - last.1) <= 0.0;
        if !inside {
            return Err(format!("{volts:.4} V lies outside the PNP sweep"));
        }
        let (mut low, mut high) = (first.0, last.0);
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if (self.value_at(middle)? - volts) * (first.1 - volts) > 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

/// Sweep V_EB of `count` parallel PNPs over temperature at a PTAT bias
///
/// The bias is `bias_a` at `bias_at_c` and follows absolute temperature.
#[allow(clippy::too_many_arguments)]
pub fn pnp_curve(
    run: &Path,
    corner: &ModelCorner,
    kind: PnpKind,
    count: usize,
    bias_a: f64,
    bias_at_c: f64,
    window_c: (f64, f64),
    step_c: f64,
) -> Result<PnpCurve, String> {
    let mut deck = format!("* {} over temperature\n", kind.model());
    deck.push_str(&model_text(corner)?);

    // Feed the emitters from a PTAT source
    deck.push_str(&format!("Bbias 0 e I = {bias_a:e}*(temper+273.15)/{:.2}\n", bias_at_c + 273.15));
    for index in 0..count {
        deck.push_str(&format!("XQ{index} 0 0 e {}\n", kind.model()));
    }
    deck.push_str(&format!(
        ".control\ndc temp {} {} {step_c}\nwrdata vntc.txt v(e)\n.endc\n.end\n",
        window_c.0, window_c.1
    ));
    run_deck(run, &deck)?;

    // Expect one point per step
    let points = read_columns(&run.join("vntc.txt"))?;
    let expected = ((window_c.1 - window_c.0) / step_c).round() as usize + 1;
    if points.len() != expected {
        return Err(format!("{}: PNP sweep gave {} points, expected {expected}", run.display(), points.len()));
    }
    PnpCurve::new(points)
}

/// |V_GS| of diode-connected series stacks at a current and its neighbours
///
/// Each option is (units in series, stacks side by side). The side-by-side
/// stacks share the current, so one stack is simulated at current/parallel.
/// Returns, for each option, |V_GS| at current/1.2, current and 1.2 current.
#[allow(clippy::too_many_arguments)]
pub fn stack_diodes(
    run: &Path,
    corner: &ModelCorner,
    kind: MosKind,
    w_nm: i64,
    l_nm: i64,
    options: &[(usize, usize)],
    current: f64,
    temp_c: f64,
) -> Result<Vec<[f64; 3]>, String> {
    if kind != MosKind::Pfet5 {
        return Err("stack sweep supports the 5 V PMOS only".to_string());
    }
    if options.iter().any(|(count, parallel)| *count == 0 || *parallel == 0) {
        return Err("stack sweep: an option has no units".to_string());
    }
    let mut deck = format!("* {} stacks\n", kind.model());
    deck.push_str(&model_text(corner)?);

    // Draw each stack from one supply, all gates on its bottom drain
    let size = format!("w={} l={}", microns(w_nm), microns(l_nm));
    deck.push_str("Vs s 0 6\nVscale k 0 1\n");
    for (option, (count, parallel)) in options.iter().enumerate() {
        for index in 0..*count {
            let source = if index == 0 { "s".to_string() } else { format!("n{option}_{index}") };
            let drain = if index + 1 == *count { format!("g{option}") } else { format!("n{option}_{}", index + 1) };
            deck.push_str(&format!("X{option}_{index} {drain} g{option} {source} s {} {size}\n", kind.model()));
        }
        deck.push_str(&format!("B{option} g{option} 0 I = {:e}*v(k)\n", current / *parallel as f64));
    }

    // Step the current by 1.2 each way
    deck.push_str(&format!(".control\noption temp={temp_c}\n"));
    for (index, scale) in [1.0 / 1.2, 1.0, 1.2].iter().enumerate() {
        deck.push_str(&format!("alter vscale dc = {scale}\nop\n"));
        for option in 0..options.len() {
            deck.push_str(&format!("let v{option}_{index} = v(s)-v(g{option})\nprint v{option}_{index}\n"));
        }
    }
    deck.push_str(".endc\n.end\n");
    let text = run_deck(run, &deck)?;

    // Read every drive and check it rises with current
    let mut result = Vec::new();
    for (option, (count, parallel)) in options.iter().enumerate() {
        let mut drives = [0.0; 3];
        for (index, drive) in drives.iter_mut().enumerate() {
            *drive = printed(&text, &format!("v{option}_{index}"))?;
        }
        if !(drives[0] < drives[1] && drives[1] < drives[2]) {
            return Err(format!("{}: {parallel} stacks of {count} do not rise with current", run.display()));
        }
        result.push(drives);
    }
    Ok(result)
}

/// Mismatch coefficients of the kit's Monte Carlo models
///
/// Each is read from the `sw_mm_` line of the kit's global model file: a
/// threshold in V for 1 um2, or a relative spread for 1 um2 (resistors) or
/// for one device (PNP saturation current).
pub fn kit_mismatch(name: &str) -> Result<f64, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let path = Path::new(&root).join("sky130A/libs.tech/combined/continuous/models_global.spice");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    mismatch_in(&text, name).map_err(|e| format!("{}: {e}", path.display()))
}

/// Value of `sw_mm_NAME` in a model file's text
pub fn mismatch_in(text: &str, name: &str) -> Result<f64, String> {
    let key = format!("sw_mm_{name}");
    for line in text.lines() {
        let body = line.trim_start_matches('+').trim();
        let Some((left, right)) = body.split_once('=') else { continue };
        if left.trim() != key {
            continue;
        }
        let word = right.split(';').next().unwrap_or("").trim();
        let value: f64 = word.parse().map_err(|_| format!("{key} is not a plain number: '{word}'"))?;
        if !(value > 0.0 && value.is_finite()) {
            return Err(format!("{key} is not positive"));
        }
        return Ok(value);
    }
    Err(format!("no mismatch coefficient {key}"))
}

/// One IB master: units in series, stacks side by side, and cascode units
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MasterOption {
    pub stack: usize,
    pub parallel: usize,
    pub cascodes: usize,
}

/// Devices of the IB master and the point at which its pin is read
#[derive(Clone, Debug, PartialEq)]
pub struct PinBench {
    pub corner: ModelCorner,
    pub temp_c: f64,
    pub vdd: f64,
    /// IB at that temperature, in A
    pub current: f64,
    pub unit_w_nm: i64,
    pub unit_l_nm: i64,
    pub cascode_w_nm: i64,
    pub cascode_l_nm: i64,
}

/// Voltage of the IB pin for each master option
///
/// IB flows from VDD through the master's diode stacks and then through its
/// cascode diodes into the pin. Each master is one stack at IB/parallel, and
/// each cascode one unit at IB/cascodes with its source held at the master's
/// gate by a buffer, so that one small deck covers every option.
pub fn ib_pins(run: &Path, bench: &PinBench, options: &[MasterOption]) -> Result<Vec<f64>, String> {
    if options.iter().any(|o| o.stack == 0 || o.parallel == 0 || o.cascodes == 0) {
        return Err("IB pin sweep: an option has no units".to_string());
    }
    let model = MosKind::Pfet5.model();
    let unit = format!("w={} l={}", microns(bench.unit_w_nm), microns(bench.unit_l_nm));
    let cascode = format!("w={} l={}", microns(bench.cascode_w_nm), microns(bench.cascode_l_nm));
    let mut deck = String::from("* IB pin of the master options\n");
    deck.push_str(&model_text(&bench.corner)?);
    deck.push_str(&format!("Vdd vdd 0 {}\n", bench.vdd));

    // Add each master stack once
    let mut masters: Vec<(usize, usize)> = Vec::new();
    for option in options {
        let key = (option.stack, option.parallel);
        if masters.contains(&key) {
            continue;
        }
        let (stack, parallel) = key;
        let net = |index: usize| match index {
            0 => "vdd".to_string(),
            _ if index == stack => format!("m{stack}_{parallel}"),
            _ => format!("m{stack}_{parallel}_{index}"),
        };
        for index in 0..stack {
            deck.push_str(&format!(
                "Xm{stack}_{parallel}_{index} {} m{stack}_{parallel} {} vdd {model} {unit}\n",
                net(index + 1),
                net(index)
            ));
        }
        deck.push_str(&format!("Im{stack}_{parallel} m{stack}_{parallel} 0 {:e}\n", bench.current / parallel as f64));
        masters.push(key);
    }

    // Add each cascode on a buffered copy of its master's gate
    for (index, option) in options.iter().enumerate() {
        let master = format!("m{}_{}", option.stack, option.parallel);
        deck.push_str(&format!("Ec{index} c{index} 0 {master} 0 1\n"));
        deck.push_str(&format!("Xc{index} p{index} p{index} c{index} vdd {model} {cascode}\n"));
        deck.push_str(&format!("Ip{index} p{index} 0 {:e}\n", bench.current / option.cascodes as f64));
    }

    // Solve once and print every pin
    deck.push_str(&format!(".control\noption temp={}\nop\n", bench.temp_c));
    for index in 0..options.len() {
        deck.push_str(&format!("let pin{index} = v(p{index})\nprint pin{index}\n"));
    }
    deck.push_str(".endc\n.end\n");
    let text = run_deck(run, &deck)?;
    read_pins(&text, options.len(), bench.vdd).map_err(|e| format!("{}: {e}", run.display()))
}

/// Read the pin of each option, refusing one that is missing, garbled or above the supply
///
/// The bench's ideal sink pulls the pin below ground when a master cannot
/// carry IB, so a pin below ground is kept as a result that fails the
/// headroom check, not refused as a broken run.
pub fn read_pins(text: &str, count: usize, vdd: f64) -> Result<Vec<f64>, String> {
    let mut pins = Vec::new();
    for index in 0..count {
        let volts = printed(text, &format!("pin{index}"))?;
        if !(volts < vdd) {
            return Err(format!("the IB pin of option {index} sits at {volts:.3} V, at or above the {vdd} V supply"));
        }
        pins.push(volts);
    }
    Ok(pins)
}

/// V_NTC of PNPs at one corner, at a fixed IB and at an IB that tracks the resistors
///
/// Returns (V_NTC at `fixed_a`, V_NTC at `tracking_a`).
pub fn pnp_two_biases(
    run: &Path,
    corner: &ModelCorner,
    kind: PnpKind,
    count: usize,
    fixed_a: f64,
    tracking_a: f64,
    temp_c: f64,
) -> Result<(f64, f64), String> {
    let mut deck = format!("* {} at two biases\n", kind.model());
    deck.push_str(&model_text(corner)?);
    for (net, current) in [("ef", fixed_a), ("et", tracking_a)] {
        deck.push_str(&format!("I{net} 0 {net} {current:e}\n"));
        for index in 0..count {
            deck.push_str(&format!("XQ{net}{index} 0 0 {net} {}\n", kind.model()));
        }
    }
    deck.push_str(&format!(
        ".control\noption temp={temp_c}\nop\nlet vfixed = v(ef)\nlet vtracking = v(et)\nprint vfixed\nprint vtracking\n.endc\n.end\n"
    ));
    let text = run_deck(run, &deck)?;
    read_two_biases(&text).map_err(|e| format!("{}: {e}", run.display()))
}

/// Read V_NTC at both biases, refusing a value that is missing, garbled or outside 0 to 1.5 V
pub fn read_two_biases(text: &str) -> Result<(f64, f64), String> {
    let fixed = printed(text, "vfixed")?;
    let tracking = printed(text, "vtracking")?;
    for (name, volts) in [("fixed", fixed), ("tracking", tracking)] {
        if !(volts > 0.0 && volts < 1.5) {
            return Err(format!("V_NTC at the {name} IB sits at {volts:.4} V, outside 0 to 1.5 V"));
        }
    }
    Ok((fixed, tracking))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn curve() -> MosCurve {
        // Ideal weak inversion with n = 1.5 at 175 C
        let vt = thermal_voltage(175.0);
        let points = (0..200).map(|k| {
            let v = 0.2 + 0.005 * k as f64;
            (v, 1e-9 * ((v - 0.5) / (1.5 * vt)).exp())
        });
        MosCurve { temp_c: 175.0, points: points.collect() }
    }

    #[test]
    fn slope_factor_of_ideal_curve() {
        let n = curve().slope_factor(1e-7).unwrap();
        assert!((n - 1.5).abs() < 1e-3, "n = {n}");
    }

    #[test]
    fn drive_and_current_invert() {
        let c = curve();
        let v = c.drive_at(2e-7).unwrap();
        assert!((c.current_at(v).unwrap() / 2e-7 - 1.0).abs() < 1e-6);
        assert!(c.drive_at(1.0).is_err());
        assert!(c.drive_at(-1e-9).is_err());
    }

    #[test]
    fn printed_values() {
        assert_eq!(printed("x = 1.5\nr0 = 2e3\n", "r0").unwrap(), 2000.0);
        assert!(printed("r0 = abc\n", "r0").is_err());
        assert!(printed("nothing\n", "r0").is_err());
        assert_eq!(printed("r0 = 1\nr0 = 3\n", "r0").unwrap(), 3.0);
        assert_eq!(printed_all("r0 = 3\nx = 2\nr0 = 1\n", "r0").unwrap(), vec![3.0, 1.0]);
        assert!(printed_all("r0 = 3\nr0 = nan\n", "r0").is_err());
        assert!(printed_all("r0 = 3\nr0 = x\n", "r0").is_err());
        assert!(printed_all("", "r0").is_err());
    }

    #[test]
    fn a_second_run_of_the_same_deck_comes_from_the_cache() {
        let base = std::env::temp_dir().join(format!("puktrip-cache-{}", std::process::id()));
        let cache = base.join("cache");
        std::fs::create_dir_all(base.join("first")).unwrap();
        std::fs::write(base.join("first/divider.sp"), "R1 a b 1k\nR2 b 0 3k\n").unwrap();
        let deck = "* cached divider\nV1 a 0 4\n.include divider.sp\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\nwrdata vb.txt v(b)\n.endc\n.end\n";
        let (text, hit) = run_cached("ngspice", &base.join("first"), deck, &cache).expect("first run");
        assert!(!hit);
        assert_eq!(printed(&text, "vb").unwrap(), 3.0);

        // Check that a second folder with the same include is served from the cache, files too
        std::fs::create_dir_all(base.join("second")).unwrap();
        std::fs::write(base.join("second/divider.sp"), "R1 a b 1k\nR2 b 0 3k\n").unwrap();
        let (again, hit) = run_cached("ngspice", &base.join("second"), deck, &cache).expect("second run");
        assert!(hit);
        assert_eq!(again, text);
        assert_eq!(std::fs::read(base.join("second/vb.txt")).unwrap(), std::fs::read(base.join("first/vb.txt")).unwrap());

        // Check that a changed include runs again
        std::fs::create_dir_all(base.join("third")).unwrap();
        std::fs::write(base.join("third/divider.sp"), "R1 a b 3k\nR2 b 0 1k\n").unwrap();
        let (changed, hit) = run_cached("ngspice", &base.join("third"), deck, &cache).expect("third run");
        assert!(!hit);
        assert_eq!(printed(&changed, "vb").unwrap(), 1.0);
        std::fs::remove_dir_all(&base).ok();
    }

    #[test]
    fn a_failed_run_is_not_cached() {
        let base = std::env::temp_dir().join(format!("puktrip-cache-failed-{}", std::process::id()));
        let cache = base.join("cache");
        let deck = "* broken\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n";
        assert!(run_cached("ngspice", &base.join("first"), deck, &cache).is_err());
        assert!(run_cached("ngspice", &base.join("second"), deck, &cache).is_err());
        assert!(!cache.exists() || std::fs::read_dir(&cache).unwrap().next().is_none());
        std::fs::remove_dir_all(&base).ok();
    }

    #[test]
    fn missing_simulator_fails() {
        let folder = std::env::temp_dir().join(format!("puktrip-nosim-{}", std::process::id()));
        let error = run_deck_with("ngspice-absent", &folder, "* empty\n.end\n").unwrap_err();
        assert!(error.contains("install ngspice"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn deck_errors_fail() {
        let folder = std::env::temp_dir().join(format!("puktrip-baddeck-{}", std::process::id()));
        let error = run_deck(&folder, "* broken\nX1 a b nosuchmodel\n.control\nop\n.endc\n.end\n").unwrap_err();
        assert!(error.contains("ngspice"), "{error}");
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn mismatch_lines() {
        let text = "+ sw_mm_a = 1.2e-2 ;  comment\n+ sw_mm_b = {3*x}\n+ sw_mm_c = -1\n";
        assert_eq!(mismatch_in(text, "a").unwrap(), 1.2e-2);
        assert!(mismatch_in(text, "b").unwrap_err().contains("plain number"));
        assert!(mismatch_in(text, "c").is_err());
        assert!(mismatch_in(text, "d").unwrap_err().contains("no mismatch"));
    }

    #[test]
    fn pnp_curve_reads_and_refuses() {
        let curve = PnpCurve::new(vec![(130.0, 0.55), (131.0, 0.548), (132.0, 0.546)]).unwrap();
        assert!((curve.slope_at(131.0).unwrap() + 2e-3).abs() < 1e-12);
        assert!((curve.temp_at(0.547).unwrap() - 131.5).abs() < 1e-9);
        assert!(curve.slope_at(132.0).is_err());
        assert!(curve.temp_at(0.6).is_err());
        assert!(PnpCurve::new(vec![(130.0, 0.55), (131.0, 0.548)]).is_err());
        assert!(PnpCurve::new(vec![(130.0, 0.55), (129.0, 0.548), (132.0, 0.546)]).is_err());
        assert!(PnpCurve::new(vec![(130.0, 0.55), (131.0, f64::NAN), (132.0, 0.546)]).is_err());
    }

    #[test]
    fn columns_refuse_garbage() {
        let folder = std::env::temp_dir().join(format!("puktrip-columns-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let good = folder.join("good.txt");
        std::fs::write(&good, " 1 2\n 2 3\n").unwrap();
        assert_eq!(read_columns(&good).unwrap().len(), 2);
        let bad = folder.join("bad.txt");
        std::fs::write(&bad, " 1 2\n 2 x\n").unwrap();
        assert!(read_columns(&bad).is_err());
        let short = folder.join("short.txt");
        std::fs::write(&short, " 1 2\n").unwrap();
        assert!(read_columns(&short).is_err());
        assert!(read_columns(&folder.join("missing.txt")).is_err());
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn pins_refuse_missing_garbled_and_off_rail_lines() {
        let good = "pin0 = 7.030000e-01\npin1 = 6.990000e-01\n";
        assert_eq!(read_pins(good, 2, 3.5).unwrap(), vec![0.703, 0.699]);
        assert!(read_pins("pin0 = 7.03e-01\n", 2, 3.5).unwrap_err().contains("no value of pin1"));
        assert!(read_pins("pin0 = nan\npin1 = 0.7\n", 2, 3.5).is_err());
        assert_eq!(read_pins("pin0 = 0.7 V\npin1 = -0.045\n", 2, 3.5).unwrap(), vec![0.7, -0.045]);
        assert!(read_pins("pin0 = 3.5\n", 1, 3.5).unwrap_err().contains("at or above the 3.5 V supply"));
        assert!(read_pins("pin0 = 3.49\n", 1, 3.5).is_ok());
        assert!(read_pins("", 1, 3.5).is_err());
    }

    #[test]
    fn two_biases_refuse_missing_garbled_and_off_range_lines() {
        let good = "vfixed = 4.800070e-01\nvtracking = 4.741280e-01\n";
        assert_eq!(read_two_biases(good).unwrap(), (0.480007, 0.474128));
        assert!(read_two_biases("vfixed = 0.48\n").unwrap_err().contains("no value of vtracking"));
        assert!(read_two_biases("vfixed = 0.48\nvtracking = nan\n").is_err());
        assert!(read_two_biases("vfixed = 0.48\nvtracking = 1.5\n").unwrap_err().contains("tracking IB sits at 1.5000 V"));
        assert!(read_two_biases("vfixed = -0.001\nvtracking = 0.47\n").unwrap_err().contains("fixed IB"));
    }

    #[test]
    fn option_without_units_is_refused_before_a_run() {
        let folder = std::env::temp_dir().join(format!("puktrip-units-{}", std::process::id()));
        let corner = ModelCorner::typical();
        let stacks = stack_diodes(&folder, &corner, MosKind::Pfet5, 2000, 2500, &[(4, 1), (4, 0)], 1e-6, 175.0);
        assert!(stacks.unwrap_err().contains("an option has no units"));
        let bench = PinBench {
            corner,
            temp_c: -40.0,
            vdd: 3.5,
            current: 0.52e-6,
            unit_w_nm: 2000,
            unit_l_nm: 2500,
            cascode_w_nm: 5000,
            cascode_l_nm: 1000,
        };
        let options = [MasterOption { stack: 4, parallel: 3, cascodes: 6 }, MasterOption { stack: 4, parallel: 3, cascodes: 0 }];
        assert!(ib_pins(&folder, &bench, &options).unwrap_err().contains("an option has no units"));
        assert!(!folder.exists());
    }

    #[test]
    fn curves_refuse_nan_falling_and_missing_sweeps() {
        let folder = std::env::temp_dir().join(format!("puktrip-curves-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("curve0.txt"), " 0.2 1e-11\n 0.205 2e-11\n 0.21 4e-11\n").unwrap();
        assert_eq!(read_curves(&folder, &[-40.0]).unwrap()[0].points.len(), 3);
        std::fs::write(folder.join("curve1.txt"), " 0.2 1e-11\n 0.205 nan\n 0.21 4e-11\n").unwrap();
        assert!(read_curves(&folder, &[-40.0, 205.0]).is_err());
        std::fs::write(folder.join("curve1.txt"), " 0.2 1e-11\n 0.205 3e-11\n 0.21 2.9e-11\n").unwrap();
        assert!(read_curves(&folder, &[-40.0, 205.0]).unwrap_err().contains("does not rise with gate drive at 205 C"));

        // Drop a flat foot below the floor, but not a fall above it
        std::fs::write(folder.join("curve1.txt"), " 0.2 3.1e-13\n 0.205 3.0e-13\n 0.21 1e-11\n 0.215 3e-11\n").unwrap();
        let curves = read_curves(&folder, &[-40.0, 205.0]).unwrap();
        assert_eq!(curves[1].points, vec![(0.21, 1e-11), (0.215, 3e-11)]);
        std::fs::write(folder.join("curve1.txt"), " 0.2 3.1e-13\n 0.205 2e-11\n 0.21 1.9e-11\n").unwrap();
        assert!(read_curves(&folder, &[-40.0, 205.0]).unwrap_err().contains("does not rise"));
        std::fs::write(folder.join("curve1.txt"), " 0.2 3.1e-13\n 0.205 3.0e-13\n 0.21 9e-12\n").unwrap();
        assert!(read_curves(&folder, &[-40.0, 205.0]).unwrap_err().contains("stays below"));
        std::fs::remove_file(folder.join("curve1.txt")).unwrap();
        assert!(read_curves(&folder, &[-40.0, 205.0]).unwrap_err().contains("no data"));
        std::fs::remove_dir_all(&folder).ok();
    }
}
