//! Peaking source equations

use std::collections::BTreeMap;

use crate::measure::K_OVER_Q;

/// Output of derive/peak.py, committed beside it
pub const DERIVATION: &str = include_str!("../derive/peak.txt");

/// Heading of the eq. 13 section in the derivation
pub const EQ13_HEADING: &str = "Re-derived eq. 13";

/// Heading of the check point section in the derivation
pub const CHECK_POINT_HEADING: &str = "Check point";

/// Operating point of the source at T0, as the eq. 13 derivation takes it
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TcInputs {
    /// Slope factor n of M2
    pub n: f64,
    /// T0, in K
    pub temp_k: f64,
    /// I_IN at T0, in A
    pub i_in: f64,
    /// V_SG2 at T0, in V
    pub vsg2: f64,
    /// dV_SG2/dT, in V/K
    pub dvsg2_dt: f64,
    /// Linear TC of R1 and R3, in 1/K
    pub res_tc: f64,
    /// x = I_R3*R3/(n*V_T) at T0
    pub x: f64,
}

/// R1 that zeroes d ln I_HYST/dT at T0, and whether it can be built
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ZeroTcOptimum {
    /// G = 1/R1, in S
    pub conductance: f64,
    pub r1_ohm: f64,
    pub r3_over_r1: f64,
    /// V_SG2/R1 as a fraction of I_IN
    pub r1_share: f64,
    /// I_R3 at the optimum, in A
    pub i_r3: f64,
    /// True only if 0 < V_SG2/R1 < I_IN
    pub physical: bool,
}

/// R3 that sets x at a current, from the ported eq. 11
pub fn r3_for_x(x: f64, n: f64, temp_k: f64, i_r3: f64) -> f64 {
    x * n * K_OVER_Q * temp_k / i_r3
}

/// R3 at the peak of I_HYST, ported eq. 11 at x = 1
pub fn r3_at_peak(n: f64, temp_k: f64, i_r3: f64) -> f64 {
    r3_for_x(1.0, n, temp_k, i_r3)
}

/// Whether a share V_SG2/(R1*I_IN) leaves both R1 and I_R3 positive
pub fn is_physical(r1_share: f64) -> bool {
    r1_share > 0.0 && r1_share < 1.0
}

/// Zero-TC R1 and R3/R1 of the re-derived eq. 13, meaningful for x < 1
pub fn zero_tc_optimum(inputs: &TcInputs) -> ZeroTcOptimum {
    let TcInputs { n, temp_k: t0, i_in, vsg2, dvsg2_dt: beta, res_tc: alpha, x } = *inputs;

    // Share the denominator of G, the share and I_R3
    let denominator = (1.0 - x) * beta * t0 + vsg2 * (x - alpha * t0);
    let conductance = i_in * (1.0 - alpha * t0 * x) / denominator;
    let r1_share = vsg2 * (1.0 - alpha * t0 * x) / denominator;
    let i_r3 = -i_in * (1.0 - x) * (vsg2 * (1.0 + alpha * t0) - beta * t0) / denominator;
    let r3_over_r1 =
        x * n * K_OVER_Q * t0 * (1.0 - alpha * t0 * x) / ((1.0 - x) * (beta * t0 - vsg2 * (1.0 + alpha * t0)));
    ZeroTcOptimum { conductance, r1_ohm: 1.0 / conductance, r3_over_r1, r1_share, i_r3, physical: is_physical(r1_share) }
}

/// Residual d ln I_HYST/dT at T0 for a chosen R1, in 1/K
pub fn residual_tc(inputs: &TcInputs, r1_ohm: f64) -> f64 {
    let TcInputs { temp_k: t0, i_in, vsg2, dvsg2_dt: beta, res_tc: alpha, x, .. } = *inputs;
    (i_in * r1_ohm * (1.0 - alpha * t0 * x) - (1.0 - x) * beta * t0 - vsg2 * (x - alpha * t0))
        / (t0 * (i_in * r1_ohm - vsg2))
}

/// Residual d ln I_HYST/dT at the peak, the same for every R1
pub fn peak_tc(temp_k: f64, res_tc: f64) -> f64 {
    1.0 / temp_k - res_tc
}

/// One section of the derivation, from its heading to the next heading
pub fn section<'a>(text: &'a str, heading: &str) -> Result<&'a str, String> {
    let start = text
        .match_indices(heading)
        .map(|(index, _)| index)
        .find(|&index| (index == 0 || text[..index].ends_with('\n')) && text[index + heading.len()..].starts_with('\n'))
        .ok_or_else(|| format!("the derivation has no section \"{heading}\""))?;

    // End at the next line that starts in the first column
    let body_start = start + heading.len() + 1;
    let mut end = text.len();
    let mut offset = body_start;
    for line in text[body_start..].split_inclusive('\n') {
        if !line.trim().is_empty() && !line.starts_with(' ') {
            end = offset;
            break;
        }
        offset += line.len();
    }
    Ok(text[start..end].trim_end())
}

/// Values of the check point section, by name
pub fn check_point(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let body = section(text, CHECK_POINT_HEADING)?;
    let mut values = BTreeMap::new();
    for line in body.lines().skip(1).filter(|line| !line.trim().is_empty()) {
        let (name, value) =
            line.split_once(" = ").ok_or_else(|| format!("check point line \"{}\" is not name = value", line.trim()))?;
        let number: f64 = value
            .trim()
            .parse()
            .map_err(|_| format!("check point {} has no number: \"{}\"", name.trim(), value.trim()))?;
        if !number.is_finite() {
            return Err(format!("check point {} is not finite", name.trim()));
        }
        values.insert(name.trim().to_string(), number);
    }
    if values.is_empty() {
        return Err("the check point section holds no value".to_string());
    }
    Ok(values)
}

/// One named check point value
pub fn value(values: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    values.get(name).copied().ok_or_else(|| format!("the check point has no value {name}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn committed() -> BTreeMap<String, f64> {
        check_point(DERIVATION).expect("committed check point parses")
    }

    fn inputs(values: &BTreeMap<String, f64>) -> TcInputs {
        let get = |name| value(values, name).unwrap();
        TcInputs {
            n: get("n"),
            temp_k: get("T0"),
            i_in: get("I_IN"),
            vsg2: get("V_SG2"),
            dvsg2_dt: get("beta"),
            res_tc: get("alpha"),
            x: get("x"),
        }
    }

    fn close(name: &str, rust: f64, sympy: f64) {
        let error = ((rust - sympy) / sympy).abs();
        println!("check point {name}: Rust {rust:.15e}, sympy {sympy:.15e}");
        assert!(error < 1e-9, "{name}: Rust {rust:e} against sympy {sympy:e}, relative error {error:e}");
    }

    #[test]
    fn committed_check_point_matches_rust() {
        let values = committed();
        let get = |name| value(&values, name).unwrap();
        let point = inputs(&values);
        assert!((get("k_q") - K_OVER_Q).abs() < 1e-20, "derive/peak.py and measure.rs disagree on k/q");
        let r1 = get("R1");
        let i_r3 = point.i_in - point.vsg2 / r1;
        close("i_r3", i_r3, get("i_r3"));
        close("r3_peak", r3_at_peak(point.n, point.temp_k, i_r3), get("r3_peak"));
        close("r3_at_x", r3_for_x(point.x, point.n, point.temp_k, i_r3), get("r3_at_x"));
        let optimum = zero_tc_optimum(&point);
        close("g_opt", optimum.conductance, get("g_opt"));
        close("r1_opt", optimum.r1_ohm, get("r1_opt"));
        close("r3_over_r1_opt", optimum.r3_over_r1, get("r3_over_r1_opt"));
        close("share_opt", optimum.r1_share, get("share_opt"));
        close("i_r3_opt", optimum.i_r3, get("i_r3_opt"));
        close("tc_residual", residual_tc(&point, r1), get("tc_residual"));
        close("tc_peak", peak_tc(point.temp_k, point.res_tc), get("tc_peak"));
        assert_eq!(optimum.physical, get("optimum_physical") == 1.0);
    }

    #[test]
    fn residual_is_zero_at_the_optimum() {
        let point = inputs(&committed());
        let optimum = zero_tc_optimum(&point);
        let residual = residual_tc(&point, optimum.r1_ohm);
        assert!(residual.abs() < 1e-12 / point.temp_k, "residual {residual:e} at the zero-TC R1");
    }

    #[test]
    fn residual_at_peak_ignores_r1() {
        let point = TcInputs { x: 1.0, ..inputs(&committed()) };
        let expected = 1.0 / point.temp_k - point.res_tc;
        for pair in [[1e6, 1e10], [1e10, 1e6]] {
            let found: Vec<f64> = pair.iter().map(|&r1| residual_tc(&point, r1)).collect();
            for (r1, tc) in pair.iter().zip(&found) {
                assert!(((tc - expected) / expected).abs() < 1e-12, "R1 {r1:e}: {tc:e} against {expected:e}");
            }
            assert!(((found[0] - found[1]) / expected).abs() < 1e-12);
        }
    }

    #[test]
    fn optimum_physical_only_inside_the_share_limits() {
        assert!(is_physical(0.5));
        assert!(is_physical(0.999_999) && !is_physical(1.000_001));
        assert!(is_physical(1e-9) && !is_physical(-1e-9));
        assert!(!is_physical(f64::NAN));

        // Below the peak the optimum cannot be built, past it it can
        let point = inputs(&committed());
        assert!(!zero_tc_optimum(&point).physical);
        let past = zero_tc_optimum(&TcInputs { x: 1.2, ..point });
        assert!(past.physical && past.i_r3 > 0.0 && past.conductance > 0.0, "{past:?}");
    }

    #[test]
    fn missing_name_fails() {
        let values = committed();
        let error = value(&values, "nothing").unwrap_err();
        assert!(error.contains("nothing"), "{error}");
        let text = DERIVATION.replace("  tc_peak = ", "  tc_top = ");
        assert!(value(&check_point(&text).unwrap(), "tc_peak").is_err());
    }

    #[test]
    fn garbled_value_fails() {
        let text = DERIVATION.replace("  tc_peak = 2", "  tc_peak = 2x");
        let error = check_point(&text).unwrap_err();
        assert!(error.contains("tc_peak"), "{error}");
        let text = DERIVATION.replace("  tc_peak = ", "  tc_peak ");
        assert!(check_point(&text).unwrap_err().contains("not name = value"));
        let text = DERIVATION.replace("  tc_peak = 2", "  tc_peak = inf");
        assert!(check_point(&text).is_err());
    }

    #[test]
    fn missing_section_fails() {
        assert!(check_point("Model\n  n = 1\n").unwrap_err().contains("Check point"));
        assert!(section(DERIVATION, "No such heading").is_err());
        assert!(check_point("Check point\n\nNext\n").unwrap_err().contains("no value"));
    }

    #[test]
    fn eq13_section_stops_at_the_next_heading() {
        let body = section(DERIVATION, EQ13_HEADING).unwrap();
        assert!(body.starts_with(EQ13_HEADING));
        assert!(body.contains("G = 1/R1 = ") && body.contains("1/T0 - alpha"));
        assert!(!body.contains(CHECK_POINT_HEADING) && !body.contains("Ported eq. 11"));
    }
}
