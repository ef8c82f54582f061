//! Figure comparisons

/// Refuse a simulated figure that is off its prediction by more than a fraction
pub fn within(name: &str, simulated: f64, predicted: f64, tolerance: f64) -> Result<f64, String> {
    if !simulated.is_finite() || !predicted.is_finite() {
        return Err(format!("{name}: not a number (simulated {simulated}, predicted {predicted})"));
    }
    if predicted == 0.0 {
        return Err(format!("{name}: the prediction is zero"));
    }
    let error = simulated / predicted - 1.0;
    if error.abs() > tolerance {
        return Err(format!(
            "{name}: simulated {simulated:.4e} is {:+.2} % off the predicted {predicted:.4e} (at most {:.1} %)",
            100.0 * error,
            100.0 * tolerance
        ));
    }
    Ok(error)
}

/// The figure that is furthest from its prediction, with its error
pub fn worst<'a>(errors: &'a [(String, f64)]) -> Option<&'a (String, f64)> {
    errors.iter().max_by(|a, b| a.1.abs().total_cmp(&b.1.abs()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn five_percent_edges() {
        assert!(within("i", 1.0499, 1.0, 0.05).is_ok());
        assert!(within("i", 0.9501, 1.0, 0.05).is_ok());
        assert!(within("i", 1.0501, 1.0, 0.05).unwrap_err().contains("+5.01 %"));
        assert!(within("i", 0.9499, 1.0, 0.05).unwrap_err().contains("-5.01 %"));
    }

    #[test]
    fn garbage_is_refused() {
        assert!(within("i", f64::NAN, 1.0, 0.05).is_err());
        assert!(within("i", 1.0, 0.0, 0.05).is_err());
        assert!(within("i", 1.0, f64::INFINITY, 0.05).is_err());
    }

    #[test]
    fn worst_in_either_order() {
        let a = ("a".to_string(), 0.01);
        let b = ("b".to_string(), -0.03);
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().0, "b");
        assert_eq!(worst(&[b, a]).unwrap().0, "b");
        assert!(worst(&[]).is_none());
    }
}
