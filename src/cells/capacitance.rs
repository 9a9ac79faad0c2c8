// Input capacitance

use std::path::Path;

use super::{check_settled, check_supply, printed, pulse, template, STEP};
use crate::drivers::DriverCell;
use crate::error::Failure;
use crate::spice::{self, DeckSetup, RunOutput, RunSpec};

/// Fanout of the load while C_in is measured.
pub const CAP_FANOUT: usize = 4;

pub(super) const CAP_WINDOW: f64 = 1.5e-9;

/// The capacitance run of `cell`, with its output loaded by a fanout of four.
pub fn capacitance_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
) -> Result<RunSpec, Failure> {
    spice::input_cap_spec(dir, setup, cell, CAP_FANOUT, &pulse(CAP_WINDOW, STEP)).map_err(template)
}

/// Input capacitance from the charges through the input over both edges.
pub fn input_capacitance(output: &RunOutput, cell: &DriverCell, vdd: f64) -> Result<f64, Failure> {
    let (rise, fall) = edge_charges(output, vdd, cell.inverting)?;
    Ok((rise - fall) / (2.0 * vdd))
}

/// Charges (C) through the input over its rising and its falling edge, after which the output
/// must have settled at the rails that `inverting` gives.
pub(super) fn edge_charges(
    output: &RunOutput,
    vdd: f64,
    inverting: bool,
) -> Result<(f64, f64), Failure> {
    check_supply(output, vdd)?;
    check_settled(output, "settled_rise", !inverting, vdd)?;
    check_settled(output, "settled_fall", inverting, vdd)?;
    let rise = printed(output, "charge_rise")?;
    let fall = printed(output, "charge_fall")?;

    // the source delivers charge on the rising edge, so the sense current is positive into the cell
    if !(rise > 0.0 && fall < 0.0) {
        return Err(Failure::Run(format!(
            "input charges {rise:e} C (rising) and {fall:e} C (falling) in {} have the wrong signs",
            output.log.display()
        )));
    }
    Ok((rise, fall))
}

#[cfg(test)]
mod tests {
    use super::super::output;
    use super::*;
    use crate::drivers;

    #[test]
    fn input_capacitance_from_both_edges() {
        let cell = drivers::cell("sg13g2_inv_1").unwrap();
        let good = [
            ("supply", 1.2),
            ("charge_rise", 4.5e-15),
            ("charge_fall", -4.3e-15),
            ("settled_rise", 0.0),
            ("settled_fall", 1.2),
        ];
        let c_in = input_capacitance(&output(&good), cell, 1.2).unwrap();
        assert!((c_in - 3.666_666_666_666_667e-15).abs() < 1e-27, "{c_in:e}");

        // swapped signs, an unsettled output and a missing charge fail
        let mut swapped = good.to_vec();
        swapped[1].1 = -4.5e-15;
        swapped[2].1 = 4.3e-15;
        assert!(input_capacitance(&output(&swapped), cell, 1.2).is_err());
        let mut unsettled = good.to_vec();
        unsettled[3].1 = 0.02;
        assert!(input_capacitance(&output(&unsettled), cell, 1.2).is_err());
        assert!(input_capacitance(&output(&good[..2]), cell, 1.2).is_err());
    }
}
