// Logical effort, ring frequency and driver resistance

use crate::error::Failure;

/// Straight line d = slope h + intercept, fitted by least squares.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DelayLine {
    /// s per unit fanout
    pub slope: f64,
    /// s
    pub intercept: f64,
}

/// Fits d = slope h + intercept to (h, d) points by least squares.
///
/// At least two distinct fanouts are needed, and every value must be finite with h > 0 and
/// d > 0.
pub fn fit_line(points: &[(f64, f64)]) -> Result<DelayLine, Failure> {
    if let Some((h, d)) = points
        .iter()
        .find(|(h, d)| !(h.is_finite() && d.is_finite() && *h > 0.0 && *d > 0.0))
    {
        return Err(Failure::Run(format!(
            "fit point h = {h}, d = {d:e} s is not a positive finite pair"
        )));
    }
    let count = points.len() as f64;
    let mean_h = points.iter().map(|(h, _)| h).sum::<f64>() / count;
    let mean_d = points.iter().map(|(_, d)| d).sum::<f64>() / count;
    let spread: f64 = points.iter().map(|(h, _)| (h - mean_h).powi(2)).sum();
    if points.len() < 2 || spread <= 1e-12 * mean_h * mean_h {
        return Err(Failure::Run(format!(
            "a fit needs at least two distinct fanouts, got {:?}",
            points.iter().map(|(h, _)| *h).collect::<Vec<_>>()
        )));
    }
    let covariance: f64 = points
        .iter()
        .map(|(h, d)| (h - mean_h) * (d - mean_d))
        .sum();
    let slope = covariance / spread;
    Ok(DelayLine {
        slope,
        intercept: mean_d - slope * mean_h,
    })
}

/// Logical effort of one cell: d = tau (g h + p), and k = tau g / C_in.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Effort {
    /// s, the reference inverter's slope
    pub tau: f64,
    pub g: f64,
    pub p: f64,
    /// F, of the switching input
    pub c_in: f64,
}

impl Effort {
    /// The cell's figures from its own line and the reference inverter's slope.
    pub fn new(line: &DelayLine, tau: f64, c_in: f64) -> Result<Effort, Failure> {
        if !(tau.is_finite() && tau > 0.0) {
            return Err(Failure::Run(format!("tau = {tau:e} s must be positive")));
        }
        if !(c_in.is_finite() && c_in > 0.0) {
            return Err(Failure::Run(format!("C_in = {c_in:e} F must be positive")));
        }
        if line.slope <= 0.0 {
            return Err(Failure::Run(format!(
                "delay falls with fanout (slope {:e} s), so no effort can be fitted",
                line.slope
            )));
        }
        Ok(Effort {
            tau,
            g: line.slope / tau,
            p: line.intercept / tau,
            c_in,
        })
    }

    /// Delay at electrical effort h.
    pub fn delay(&self, h: f64) -> f64 {
        self.tau * (self.g * h + self.p)
    }

    /// Delay per unit load in ohms.
    pub fn k(&self) -> f64 {
        self.tau * self.g / self.c_in
    }
}

/// One ring stage: the cell's effort and the stage's electrical effort.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RingStage {
    pub effort: Effort,
    pub h: f64,
}

/// Ring frequency 1/(2 sum d_i).
pub fn ring_frequency(stages: &[RingStage]) -> f64 {
    let period: f64 = stages.iter().map(|s| 2.0 * s.effort.delay(s.h)).sum();
    1.0 / period
}

/// Driver resistance from the settled launched step into Z0: R = Z0 (V_s - V_near)/V_near.
pub fn launched_resistance(z0: f64, swing: f64, step: f64) -> Result<f64, Failure> {
    if !(step > 0.0 && step < swing && z0 > 0.0) {
        return Err(Failure::Run(format!(
            "launched step of {step} V into {z0} ohm lies outside 0 to the swing of {swing} V"
        )));
    }
    Ok(z0 * (swing - step) / step)
}

/// 1 - e, the fall of the reference inverter's resistance per ohm of Z0 between two points.
pub fn output_slope(low: (f64, f64), high: (f64, f64)) -> Result<f64, Failure> {
    let ((z_low, r_low), (z_high, r_high)) = (low, high);
    if z_high.partial_cmp(&z_low) != Some(std::cmp::Ordering::Greater) {
        return Err(Failure::Run(format!(
            "the slope needs Z0 {z_low} below {z_high}"
        )));
    }
    Ok((r_low - r_high) / (z_high - z_low))
}

/// Predicted driver resistance R(Z0) = k - (1 - e) Z0.
pub fn resistance(k: f64, slope: f64, z0: f64) -> f64 {
    k - slope * z0
}

/// Currents of one edge's network at its rail with the input fully on, and averaged over a
/// full input ramp with the output held at the rail (A).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeCurrents {
    pub on: f64,
    pub ramp: f64,
}

/// Scale of k for a cell whose output networks are the stacks `cell`, against the reference
/// inverter's single devices `reference`, each given for the rising and the falling edge.
///
/// The launched step holds the output at its rail with the input fully on, so it sees the
/// summed resistance of the edges at 1/I_on. The fitted delay follows the current while the
/// input ramps, so k is read as a sum at 1/I_ramp. The scale is the cell's ratio of the two
/// sums over the reference's, and it is 1 for any cell whose edges each have one device.
pub fn stack_scale(cell: [EdgeCurrents; 2], reference: [EdgeCurrents; 2]) -> Result<f64, Failure> {
    let ratio = |edges: [EdgeCurrents; 2]| {
        if let Some(bad) = edges
            .iter()
            .find(|e| !(e.on.is_finite() && e.ramp.is_finite() && e.on > 0.0 && e.ramp > 0.0))
        {
            return Err(Failure::Run(format!(
                "stack currents {:e} A and {:e} A must be positive",
                bad.on, bad.ramp
            )));
        }
        let launched: f64 = edges.iter().map(|e| 1.0 / e.on).sum();
        let delay: f64 = edges.iter().map(|e| 1.0 / e.ramp).sum();
        Ok(launched / delay)
    };
    Ok(ratio(cell)? / ratio(reference)?)
}

/// Predicted driver resistance of a stacked cell, R(Z0) = k s - (1 - e) Z0.
pub fn stacked_resistance(k: f64, scale: f64, slope: f64, z0: f64) -> f64 {
    k * scale - slope * z0
}

/// Signed error of a model against its measured value, in percent.
pub fn error_pct(model: f64, measured: f64) -> f64 {
    100.0 * (model - measured) / measured
}

/// The error of largest size, keeping its sign, or `None` for no errors.
pub fn worst(errors: impl IntoIterator<Item = f64>) -> Option<f64> {
    errors
        .into_iter()
        .fold(None, |worst: Option<f64>, error| match worst {
            Some(w) if w.abs() >= error.abs() => Some(w),
            _ => Some(error),
        })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs().max(1e-30)
    }

    #[test]
    fn fit_recovers_synthetic_effort() {
        let (tau, g, p) = (12e-12, 1.6, 2.3);
        let reference: Vec<(f64, f64)> = [1.0, 2.0, 4.0]
            .iter()
            .map(|&h| (h, tau * (h + 1.1)))
            .collect();
        let cell: Vec<(f64, f64)> = [1.0, 2.0, 4.0]
            .iter()
            .map(|&h| (h, tau * (g * h + p)))
            .collect();
        let tau_fit = fit_line(&reference).unwrap().slope;
        let effort = Effort::new(&fit_line(&cell).unwrap(), tau_fit, 2e-15).unwrap();
        assert!(close(tau_fit, tau));
        assert!(close(effort.g, g));
        assert!(close(effort.p, p));
        assert!(close(effort.k(), tau * g / 2e-15));
        assert!(close(effort.delay(6.0), tau * (g * 6.0 + p)));
    }

    #[test]
    fn fit_needs_two_fanouts() {
        assert!(fit_line(&[]).is_err());
        assert!(fit_line(&[(2.0, 30e-12)]).is_err());
        assert!(fit_line(&[(2.0, 30e-12), (2.0, 31e-12)]).is_err());
        assert!(fit_line(&[(1.0, 30e-12), (2.0, f64::NAN)]).is_err());
        assert!(fit_line(&[(1.0, 30e-12), (2.0, -1e-12)]).is_err());
        assert!(fit_line(&[(1.0, 30e-12), (2.0, 40e-12)]).is_ok());
    }

    #[test]
    fn ring_of_equal_stages() {
        let effort = Effort {
            tau: 10e-12,
            g: 1.0,
            p: 1.0,
            c_in: 2e-15,
        };
        let stages = vec![RingStage { effort, h: 3.0 }; 11];
        // each stage is 40 ps, so the period is 880 ps
        assert!(close(ring_frequency(&stages), 1.0 / 880e-12));
    }

    #[test]
    fn resistance_from_step() {
        assert!(close(launched_resistance(50.0, 1.2, 0.6).unwrap(), 50.0));
        assert!(close(launched_resistance(25.0, 1.2, 0.1).unwrap(), 275.0));
        assert!(launched_resistance(25.0, 1.2, 0.0).is_err());
        assert!(launched_resistance(25.0, 1.2, 1.2).is_err());
        assert!(close(
            output_slope((25.0, 1000.0), (150.0, 975.0)).unwrap(),
            0.2
        ));
        assert!(output_slope((150.0, 975.0), (25.0, 1000.0)).is_err());
        assert!(close(resistance(1000.0, 0.2, 50.0), 990.0));
    }

    #[test]
    fn stack_scale_by_hand() {
        let single = EdgeCurrents {
            on: 200e-6,
            ramp: 100e-6,
        };
        let reference = [single, single];
        assert!(close(stack_scale(reference, reference).unwrap(), 1.0));

        // a stack at half the current on and 0.8 of it over the ramp:
        // (1/200 + 1/100) / (1/100 + 1/80) over (2/200) / (2/100)
        let stack = EdgeCurrents {
            on: 100e-6,
            ramp: 80e-6,
        };
        let scale = stack_scale([single, stack], reference).unwrap();
        let launched = 1.0 / 200e-6 + 1.0 / 100e-6;
        let delay = 1.0 / 100e-6 + 1.0 / 80e-6;
        assert!(close(scale, (launched / delay) / 0.5));
        assert!(close(stacked_resistance(1000.0, 1.2, 0.8, 50.0), 1160.0));

        // a weaker network of the reference's shape needs no scale
        let weaker = EdgeCurrents {
            on: 100e-6,
            ramp: 50e-6,
        };
        assert!(close(
            stack_scale([single, weaker], reference).unwrap(),
            1.0
        ));
        assert!(scale > 1.0);
        let dead = EdgeCurrents {
            on: 0.0,
            ramp: 1e-6,
        };
        assert!(stack_scale([single, dead], reference).is_err());
        assert!(stack_scale(reference, [single, dead]).is_err());
    }

    #[test]
    fn worst_keeps_sign_in_either_order() {
        assert_eq!(worst([3.0, -4.0]), Some(-4.0));
        assert_eq!(worst([-4.0, 3.0]), Some(-4.0));
        assert_eq!(worst([4.5, -1.0]), Some(4.5));
        assert_eq!(worst([-1.0, 4.5]), Some(4.5));
        assert_eq!(worst([]), None);
        assert!(close(error_pct(105.0, 100.0), 5.0));
        assert!(close(error_pct(95.0, 100.0), -5.0));
    }
}
