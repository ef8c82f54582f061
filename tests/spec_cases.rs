//! Specification cases

use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

const LIMITS: &str = "signoff/tsd.limits.toml";
/// Sizing runs at a time, each with its own ngspice runs
const SIZE_JOBS: usize = 2;
/// Prefix of an expected outcome that the sizer refuses after measuring
const SIZE_REFUSAL: &str = "size ";
/// Accepted cases that the sizer still refuses, each with the text of its refusal
const KNOWN_MISSES: [(&str, &str); 0] = [];

/// Every case file with the outcome its first line expects
fn cases() -> Vec<(PathBuf, String)> {
    let folder = Path::new("tests/cases/spec");
    let mut found: Vec<(PathBuf, String)> = std::fs::read_dir(folder)
        .expect("tests/cases/spec exists")
        .map(|entry| entry.expect("readable entry").path())
        .filter(|path| path.extension().is_some_and(|e| e == "toml"))
        .map(|path| {
            let text = std::fs::read_to_string(&path).expect("readable case");
            let first = text.lines().next().unwrap_or("");
            let expect = first
                .strip_prefix("# expect: ")
                .unwrap_or_else(|| panic!("{}: first line is not '# expect: ...'", path.display()));
            (path.clone(), expect.to_string())
        })
        .collect();
    found.sort();
    found
}

#[test]
fn each_case_gives_its_outcome() {
    let cases = cases();
    assert!(cases.len() >= 10, "only {} cases found", cases.len());
    for (path, expect) in &cases {
        println!("spec case {}: expecting {expect}", path.display());
        let result = puktrip::spec::load(path, Path::new(LIMITS));
        let reader = if expect.starts_with(SIZE_REFUSAL) { "ok" } else { expect.as_str() };
        match (reader, result) {
            ("ok", Ok(_)) => {}
            ("ok", Err(error)) => panic!("{}: refused: {error}", path.display()),
            (_, Ok(_)) => panic!("{}: accepted, expected an error naming {expect}", path.display()),
            (key, Err(error)) => {
                assert!(error.contains(key), "{}: error '{error}' does not name {key}", path.display())
            }
        }
    }
}

#[test]
fn project_specification_loads() {
    let spec = puktrip::spec::load(Path::new("specs/tsd.toml"), Path::new(LIMITS)).expect("specs/tsd.toml");
    assert_eq!(spec.codes_c, vec![165.0, 175.0, 185.0]);
    assert_eq!(spec.limits, Path::new(LIMITS), "specs/tsd.toml must be held to the locked limits");
}

/// A specification for another supply range brings its own corners
#[test]
fn own_limits_file_holds_the_corners() {
    let spec = puktrip::spec::load(Path::new("tests/cases/spec/supply_45_55.toml"), Path::new(LIMITS))
        .expect("tests/cases/spec/supply_45_55.toml");
    assert_eq!(spec.limits, Path::new("tests/cases/spec/limits/supply_45_55.limits.toml"));
    assert_eq!((spec.vdd_min, spec.vdd_max), (4.5, 5.5));
    let vdds: Vec<f64> = spec.corners.iter().map(|corner| corner.vdd).collect();
    assert_eq!(vdds, vec![5.0, 4.5, 5.5]);
}

#[test]
fn missing_files_fail() {
    assert!(puktrip::spec::load(Path::new("tests/cases/spec/absent.toml"), Path::new(LIMITS)).is_err());
    assert!(puktrip::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/absent.toml")).is_err());
}

/// A refused specification stops the tool before anything is written
#[test]
fn refused_specification_touches_nothing() {
    let build = std::env::temp_dir().join(format!("puktrip-untouched-{}", std::process::id()));
    let size = build.join("size/tsd.toml");
    let netlist = build.join("cells/tsd_peak.spice");
    for path in [&size, &netlist] {
        std::fs::create_dir_all(path.parent().expect("folder")).expect("scratch folder");
        std::fs::write(path, "earlier run\n").expect("scratch file");
    }

    for case in ["garbled", "codes_200", "unknown_corner", "nokit", "ib_at_minus_300", "ihyst_1a", "supply_max_100v"] {
        println!("running puktrip build on the {case} case");
        let output = Command::new(env!("CARGO_BIN_EXE_puktrip"))
            .args(["--build", build.to_str().expect("path"), "build"])
            .arg(format!("tests/cases/spec/{case}.toml"))
            .output()
            .expect("puktrip runs");
        assert!(!output.status.success(), "{case}: puktrip accepted it");
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(&format!("tests/cases/spec/{case}.toml")), "{case}: {stderr}");
        for path in [&size, &netlist] {
            assert_eq!(std::fs::read_to_string(path).expect("still there"), "earlier run\n", "{case} touched {}", path.display());
        }
    }
    std::fs::remove_dir_all(&build).ok();
}

/// A specification that the sizer refuses after measuring leaves the earlier run in place
#[test]
fn refused_sizing_leaves_the_earlier_run() {
    let build = std::env::temp_dir().join(format!("puktrip-late-{}", std::process::id()));
    let earlier = [build.join("size/tsd.toml"), build.join("measure/earlier.txt"), build.join("cells/tsd_peak.spice")];
    for path in &earlier {
        std::fs::create_dir_all(path.parent().expect("folder")).expect("scratch folder");
        std::fs::write(path, "earlier run\n").expect("scratch file");
    }

    // Run a case that measures the kit, then fails the spread gate
    println!("running puktrip build on the hysteresis_spread_past case");
    let output = Command::new(env!("CARGO_BIN_EXE_puktrip"))
        .args(["--build", build.to_str().expect("path"), "build", "tests/cases/spec/hysteresis_spread_past.toml"])
        .output()
        .expect("puktrip runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "the sizer accepted it");
    assert!(stderr.contains("trip.hysteresis"), "refused without naming trip.hysteresis: {stderr}");
    assert!(String::from_utf8_lossy(&output.stdout).contains("measuring kit devices"), "refused before measuring");
    for path in &earlier {
        assert_eq!(std::fs::read_to_string(path).expect("still there"), "earlier run\n", "{} changed", path.display());
    }
    std::fs::remove_dir_all(&build).ok();
}

/// Outcome of one `puktrip size` run
struct Sizing {
    case: String,
    success: bool,
    stderr: String,
    stdout: String,
    /// Text of size/tsd.toml when the run wrote one
    sized: Option<String>,
}

/// Run `puktrip size` on a case in a build folder of its own
fn size_case(path: &Path) -> Sizing {
    let case = path.file_stem().expect("case name").to_string_lossy().to_string();
    let build = std::env::temp_dir().join(format!("puktrip-size-{case}-{}", std::process::id()));
    std::fs::remove_dir_all(&build).ok();
    let output = Command::new(env!("CARGO_BIN_EXE_puktrip"))
        .args(["--build", build.to_str().expect("path"), "size"])
        .arg(path)
        .output()
        .expect("puktrip runs");
    let sized = std::fs::read_to_string(build.join("size/tsd.toml")).ok();
    std::fs::remove_dir_all(&build).ok();
    Sizing {
        case,
        success: output.status.success(),
        stderr: String::from_utf8_lossy(&output.stderr).to_string(),
        stdout: String::from_utf8_lossy(&output.stdout).to_string(),
        sized,
    }
}

/// Judge one sizing against its expected outcome, giving the reason for a failure
fn judge(run: &Sizing, expect: &str, spec: &puktrip::spec::Spec) -> Result<String, String> {
    if let Some(key) = expect.strip_prefix(SIZE_REFUSAL) {
        if run.success {
            return Err(format!("sized, expected the sizer to refuse naming {key}"));
        }
        let message = run.stderr.trim();
        if !names_key_first(message, key) {
            return Err(format!("refused without naming {key} first: {message}"));
        }
        return Ok(format!("refused: {message}"));
    }
    if !run.success {
        return Err(format!("refused by the sizer: {}", run.stderr.trim()));
    }
    let text = run.sized.as_ref().ok_or("no size/tsd.toml written")?;
    let sized: toml::Value = text.parse().map_err(|e| format!("size/tsd.toml is not TOML: {e}"))?;

    // Check the I_HYST target and the centred width
    let ihyst = sized.get("ihyst_a").and_then(|v| v.as_float()).ok_or("no ihyst_a in size/tsd.toml")?;
    let miss = ihyst / spec.ihyst_a - 1.0;
    if !(miss.abs() <= puktrip::spec::IHYST_ROUNDING) {
        return Err(format!("I_HYST {ihyst:.4e} A is {:+.2} % off the target {:.4e} A", 100.0 * miss, spec.ihyst_a));
    }
    let widths: Vec<f64> = sized
        .get("dh_c")
        .and_then(|v| v.as_array())
        .ok_or("no dh_c in size/tsd.toml")?
        .iter()
        .filter_map(|v| v.as_float())
        .collect();
    if widths.len() != spec.codes_c.len() {
        return Err(format!("{} widths for {} codes", widths.len(), spec.codes_c.len()));
    }
    let low = widths.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = widths.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    let centre = 0.5 * (low + high);
    if !((centre - spec.hysteresis_c).abs() <= WIDTH_CENTRE_C) {
        return Err(format!("widths {widths:?} C centre on {centre:.2} C, not on {} C", spec.hysteresis_c));
    }
    Ok(format!("I_HYST {:.4} uA ({:+.2} %), widths {low:.2} to {high:.2} C", ihyst * 1e6, 100.0 * miss))
}

/// Whether a refusal starts with the key, after the name of the cell being sized if any
fn names_key_first(message: &str, key: &str) -> bool {
    let Some(rest) = message.strip_prefix("puktrip: ") else { return false };
    let rest = match rest.split_once(": ") {
        Some((cell, tail)) if cell.starts_with("tsd_") && !cell.contains(' ') => tail,
        _ => rest,
    };
    rest.starts_with(&format!("{key}: "))
}

/// Largest distance of the widths' centre from the specified width, in C
const WIDTH_CENTRE_C: f64 = 0.2;

/// Every case that the reader accepts runs through `puktrip size` as a user runs it
#[test]
fn each_accepted_case_sizes_or_names_its_key() {
    let cases: Vec<(PathBuf, String)> =
        cases().into_iter().filter(|(_, expect)| expect == "ok" || expect.starts_with(SIZE_REFUSAL)).collect();
    assert!(cases.len() >= 20, "only {} accepted cases found", cases.len());
    println!("sizing {} cases, {SIZE_JOBS} at a time", cases.len());
    let queue = Mutex::new(cases.into_iter().collect::<VecDeque<_>>());
    let failures = Mutex::new(Vec::new());

    // Take cases from the queue on each worker until it is empty
    std::thread::scope(|scope| {
        for _ in 0..SIZE_JOBS {
            scope.spawn(|| loop {
                let Some((path, expect)) = queue.lock().expect("queue").pop_front() else { break };
                let spec = puktrip::spec::load(&path, Path::new(LIMITS)).expect("the reader accepts the case");
                let run = size_case(&path);
                let miss = KNOWN_MISSES.iter().find(|(case, _)| *case == run.case);
                match (judge(&run, &expect, &spec), miss) {
                    (Err(reason), Some((_, text))) if reason.contains(text) => {
                        println!("size case {}: listed miss, {reason}", run.case)
                    }
                    (Ok(summary), Some(_)) => {
                        println!("size case {}: sizes now ({summary}); take it off the listed misses", run.case);
                        failures.lock().expect("failures").push(format!("{}: listed as a miss but sizes", run.case));
                    }
                    (Ok(summary), None) => println!("size case {}: {summary}", run.case),
                    (Err(reason), _) => {
                        let tail: Vec<&str> = run.stdout.lines().rev().take(5).collect();
                        println!("size case {}: FAILED, {reason}\n  last lines: {:?}", run.case, tail);
                        failures.lock().expect("failures").push(format!("{}: {reason}", run.case));
                    }
                }
            });
        }
    });
    let failures = failures.into_inner().expect("failures");
    assert!(failures.is_empty(), "{} cases failed: {}", failures.len(), failures.join("; "));
}

#[test]
fn a_sizing_that_misses_its_outcome_fails() {
    let spec = puktrip::spec::load(Path::new("specs/tsd.toml"), Path::new(LIMITS)).expect("specs/tsd.toml");
    let sized = |ihyst: f64, widths: &str| Sizing {
        case: "demo".into(),
        success: true,
        stderr: String::new(),
        stdout: String::new(),
        sized: Some(format!("ihyst_a = {ihyst:e}\ndh_c = [{widths}]\n")),
    };

    // Check the I_HYST target each way and the width's centre
    assert!(judge(&sized(1.25e-6 * 1.019, "14.3, 15.0, 15.7"), "ok", &spec).is_ok());
    assert!(judge(&sized(1.25e-6 * 1.021, "14.3, 15.0, 15.7"), "ok", &spec).unwrap_err().contains("+2.10 %"));
    assert!(judge(&sized(1.25e-6 * 0.979, "14.3, 15.0, 15.7"), "ok", &spec).unwrap_err().contains("-2.10 %"));
    assert!(judge(&sized(1.25e-6, "14.8, 15.0, 15.7"), "ok", &spec).unwrap_err().contains("centre on 15.25"));
    assert!(judge(&sized(1.25e-6, "14.6, 15.0, 15.7"), "ok", &spec).is_ok());
    assert!(judge(&sized(1.25e-6, "15.0, 15.7"), "ok", &spec).unwrap_err().contains("2 widths"));

    // Refuse a missing or garbled sizing and an unexpected outcome
    let mut missing = sized(1.25e-6, "15.0");
    missing.sized = None;
    assert!(judge(&missing, "ok", &spec).unwrap_err().contains("no size/tsd.toml"));
    let mut garbled = sized(1.25e-6, "15.0");
    garbled.sized = Some("ihyst_a = [".into());
    assert!(judge(&garbled, "ok", &spec).is_err());
    assert!(judge(&sized(1.25e-6, "15.0, 15.0, 15.0"), "size trip.hysteresis", &spec).unwrap_err().contains("sized, expected"));
    let refused = Sizing {
        case: "demo".into(),
        success: false,
        stderr: "puktrip: the release lies below the window\n".into(),
        stdout: String::new(),
        sized: None,
    };
    assert!(judge(&refused, "ok", &spec).unwrap_err().contains("refused by the sizer"));
    assert!(judge(&refused, "size trip.hysteresis", &spec).unwrap_err().contains("without naming trip.hysteresis"));
    let named = Sizing { stderr: "puktrip: trip.hysteresis: the width spreads\n".into(), ..refused };
    assert!(judge(&named, "size trip.hysteresis", &spec).is_ok());
    let in_cell = Sizing { stderr: "puktrip: tsd_sensor: trip.hysteresis: the width spreads\n".into(), ..named };
    assert!(judge(&in_cell, "size trip.hysteresis", &spec).is_ok());
    let late = Sizing { stderr: "puktrip: tsd_sensor: the width spreads, see trip.hysteresis: 1.64 C\n".into(), ..in_cell };
    assert!(judge(&late, "size trip.hysteresis", &spec).unwrap_err().contains("without naming"));
}
