// Capacitance of any input pin

use std::path::Path;

use super::capacitance::{edge_charges, CAP_FANOUT, CAP_WINDOW};
use super::{pulse, template, STEP};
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

/// Rise and fall capacitance (F) of the pin: the charge through it over its rising and its
/// falling edge, each divided by VDD. `inverting` gives the sense of the output in this state.
pub fn pin_capacitance(
    output: &RunOutput,
    vdd: f64,
    inverting: bool,
) -> Result<(f64, f64), Failure> {
    let (rise, fall) = edge_charges(output, vdd, inverting)?;
    Ok((rise / vdd, -fall / vdd))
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
            ("settled_rise", 0.0),
            ("settled_fall", 1.2),
        ]
    }

    #[test]
    fn rise_and_fall_from_their_own_edges() {
        let (rise, fall) = pin_capacitance(&output(&good()), 1.2, true).unwrap();
        assert!((rise - 4e-15).abs() < 1e-27, "{rise:e}");
        assert!((fall - 3e-15).abs() < 1e-27, "{fall:e}");

        // the same output read as a non-inverting state has not settled
        assert!(pin_capacitance(&output(&good()), 1.2, false).is_err());
    }

    #[test]
    fn wrong_signs_unsettled_or_missing_values_fail() {
        for (index, value) in [(1, -4.8e-15), (2, 3.6e-15), (1, 0.0), (2, 0.0)] {
            let mut values = good();
            values[index].1 = value;
            assert!(
                pin_capacitance(&output(&values), 1.2, true).is_err(),
                "{values:?}"
            );
        }
        for (index, value) in [(3, 0.0125), (4, 1.1875)] {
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
