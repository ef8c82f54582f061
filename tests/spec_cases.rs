//! Specification cases

use std::path::{Path, PathBuf};
use std::process::Command;

const LIMITS: &str = "signoff/tsd.limits.toml";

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
        match (expect.as_str(), result) {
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
