// Capacitance of any input pin

use std::path::Path;

use super::capacitance::{edge_charges, CAP_FANOUT, CAP_WINDOW};
use super::{printed, pulse, template, STEP};
use crate::drivers::DriverCell;
use crate::error::Failure;
use crate::spice::{self, DeckSetup, RunOutput, RunSpec};

/// The capacitance run of one input pin of `cell`, the other inputs at `levels` (true for VDD)
/// and the output loaded by a fanout of four in the same state, as the drivers bench loads C_in.
pub fn pin_cap_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    pin: &str,
    levels: &[(&str, bool)],
) -> Result<RunSpec, Failure> {
    spice::pin_cap_spec(
        dir,
        setup,
        cell,
        pin,
        levels,
        CAP_FANOUT,
        &pulse(CAP_WINDOW, STEP),
    )
    .map_err(template)
}

/// Rise and fall capacitance (F) of the pin. Each is the charge through the pin up to its
/// crossing of mid-rail plus the charge over its whole edge, divided by 1.5 VDD: a charge over
/// the swing in which the half of the swing up to the delay threshold counts twice. The charge up
/// to mid-rail is the load that delays the driving stage; the charge that arrives after it, much
/// of it the Miller charge of the cell's own output swing, only slows the tail of the driving
/// stage's edge. `inverting` gives the sense of the output in this state.
pub fn pin_capacitance(
    output: &RunOutput,
    vdd: f64,
    inverting: bool,
) -> Result<(f64, f64), Failure> {
    let parts = pin_charges(output, vdd, inverting)?;
    Ok((parts.rise(), parts.fall()))
}

/// The two capacitances (F) of each edge of a pin, over the whole swing and up to mid-rail.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCharges {
    pub rise_swing: f64,
    pub rise_half: f64,
    pub fall_swing: f64,
    pub fall_half: f64,
}

impl PinCharges {
    /// rise_capacitance: (Q_half + Q_swing) / (VDD/2 + VDD) of the rising edge
    pub fn rise(&self) -> f64 {
        weighted(self.rise_half, self.rise_swing)
    }

    /// fall_capacitance: the same of the falling edge
    pub fn fall(&self) -> f64 {
        weighted(self.fall_half, self.fall_swing)
    }
}

// (C_half VDD/2 + C_swing VDD) / (1.5 VDD)
fn weighted(half: f64, swing: f64) -> f64 {
    (half + 2.0 * swing) / 3.0
}

/// Reads both charges of both edges. The charge up to mid-rail must have the sign of its edge's
/// whole charge.
pub fn pin_charges(output: &RunOutput, vdd: f64, inverting: bool) -> Result<PinCharges, Failure> {
    let (rise, fall) = edge_charges(output, vdd, inverting)?;
    let rise_half = printed(output, "charge_rise_half")?;
    let fall_half = printed(output, "charge_fall_half")?;
    if !(rise_half > 0.0 && fall_half < 0.0) {
        return Err(Failure::Run(format!(
            "input charges up to mid-rail {rise_half:e} C (rising) and {fall_half:e} C (falling) \
             in {} have the wrong signs",
            output.log.display()
        )));
    }
    Ok(PinCharges {
        rise_swing: rise / vdd,
        rise_half: rise_half / (vdd / 2.0),
        fall_swing: -fall / vdd,
        fall_half: -fall_half / (vdd / 2.0),
    })
}

#[cfg(test)]
mod tests {
    use super::super::output;
    use super::*;

    fn good() -> Vec<(&'static str, f64)> {
        vec![
            ("supply", 1.2),
            ("charge_rise", 4.8e-15),
            ("charge_fall", -3.6e-15),
            ("charge_rise_half", 1.2e-15),
            ("charge_fall_half", -0.9e-15),
            ("settled_rise", 0.0),
            ("settled_fall", 1.2),
        ]
    }

    #[test]
    fn rise_and_fall_from_their_own_edges() {
        // by hand: rising 4.8 fC over 1.2 V is 4 fF and 1.2 fC over 0.6 V is 2 fF, so
        // (1.2 + 4.8) fC over 1.8 V is 3.3333 fF; falling 3.6 fC over 1.2 V is 3 fF and 0.9 fC
        // over 0.6 V is 1.5 fF, so (0.9 + 3.6) fC over 1.8 V is 2.5 fF
        let parts = pin_charges(&output(&good()), 1.2, true).unwrap();
        let expected = [(parts.rise_swing, 4e-15), (parts.rise_half, 2e-15)];
        let expected = expected
            .into_iter()
            .chain([(parts.fall_swing, 3e-15), (parts.fall_half, 1.5e-15)]);
        for (value, hand) in expected {
            assert!((value - hand).abs() < 1e-27, "{value:e} against {hand:e}");
        }
        let (rise, fall) = pin_capacitance(&output(&good()), 1.2, true).unwrap();
        assert!((rise - 6e-15 / 1.8).abs() < 1e-27, "{rise:e}");
        assert!((fall - 2.5e-15).abs() < 1e-27, "{fall:e}");

        // the same output read as a non-inverting state has not settled
        assert!(pin_capacitance(&output(&good()), 1.2, false).is_err());
    }

    #[test]
    fn wrong_signs_unsettled_or_missing_values_fail() {
        let signs = [(1, -4.8e-15), (2, 3.6e-15), (1, 0.0), (2, 0.0)];
        let half_signs = [(3, -1.2e-15), (4, 0.9e-15), (3, 0.0), (4, 0.0)];
        for (index, value) in signs.into_iter().chain(half_signs) {
            let mut values = good();
            values[index].1 = value;
            assert!(
                pin_capacitance(&output(&values), 1.2, true).is_err(),
                "{values:?}"
            );
        }
        for (index, value) in [(5, 0.0125), (6, 1.1875)] {
            let mut values = good();
            values[index].1 = value;
            assert!(pin_capacitance(&output(&values), 1.2, true).is_err());
        }
        for missing in 0..good().len() {
            let mut values = good();
            values.remove(missing);
            assert!(pin_capacitance(&output(&values), 1.2, true).is_err());
        }
    }
}
