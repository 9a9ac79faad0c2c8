// Fanout chains

use std::path::Path;

use super::{check_settled, check_supply, printed, pulse, template, STEP};
use crate::drivers::DriverCell;
use crate::error::Failure;
use crate::spice::{self, DeckSetup, RunOutput, RunSpec};

/// Third-stage figures of one chain.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Chain {
    pub h: usize,
    /// Output rising and falling delays (s)
    pub rise: f64,
    pub fall: f64,
    /// Input slews (20% to 80%, s) of the edges that make the output rise and fall
    pub slew_for_rise: f64,
    pub slew_for_fall: f64,
}

impl Chain {
    pub fn delay(&self) -> f64 {
        (self.rise + self.fall) / 2.0
    }
}

/// Half-period of a chain's input pulse at fanout h.
fn chain_window(h: usize) -> f64 {
    1.0e-9 + 0.25e-9 * h as f64
}

/// The fanout-of-h chain run of `cell`.
pub fn chain_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    h: usize,
) -> Result<RunSpec, Failure> {
    spice::chain_spec(dir, setup, cell, h, &pulse(chain_window(h), STEP)).map_err(template)
}

/// Third-stage figures of a chain run.
pub fn chain_figures(
    output: &RunOutput,
    cell: &DriverCell,
    h: usize,
    vdd: f64,
) -> Result<Chain, Failure> {
    check_supply(output, vdd)?;

    // the input rises first, so stage 3 ends its first half low when the cell inverts
    check_settled(output, "settled_first", !cell.inverting, vdd)?;
    check_settled(output, "settled_second", cell.inverting, vdd)?;
    let chain = Chain {
        h,
        rise: printed(output, "delay_rise")?,
        fall: printed(output, "delay_fall")?,
        slew_for_rise: printed(output, "input_slew_rise")?,
        slew_for_fall: printed(output, "input_slew_fall")?,
    };
    for (name, value) in [
        ("delay_rise", chain.rise),
        ("delay_fall", chain.fall),
        ("input_slew_rise", chain.slew_for_rise),
        ("input_slew_fall", chain.slew_for_fall),
    ] {
        if value <= 0.0 {
            return Err(Failure::Run(format!(
                "{name} = {value:e} s in {} is not positive",
                output.log.display()
            )));
        }
    }
    Ok(chain)
}

#[cfg(test)]
mod tests {
    use super::super::output;
    use super::*;
    use crate::drivers;

    #[test]
    fn chain_with_a_missing_or_unsettled_line_fails() {
        let cell = drivers::cell("sg13g2_inv_1").unwrap();
        let good = [
            ("delay_rise", 20e-12),
            ("delay_fall", 18e-12),
            ("input_slew_rise", 30e-12),
            ("input_slew_fall", 25e-12),
            ("supply", 1.2),
            ("settled_first", 0.001),
            ("settled_second", 1.199),
        ];
        let chain = chain_figures(&output(&good), cell, 2, 1.2).unwrap();
        assert!((chain.delay() - 19e-12).abs() < 1e-18);
        for missing in 0..good.len() {
            let mut values = good.to_vec();
            values.remove(missing);
            assert!(
                chain_figures(&output(&values), cell, 2, 1.2).is_err(),
                "{missing}"
            );
        }
        let mut unsettled = good.to_vec();
        unsettled[6].1 = 1.1;
        assert!(chain_figures(&output(&unsettled), cell, 2, 1.2).is_err());
        let mut wrong_supply = good.to_vec();
        wrong_supply[4].1 = 1.08;
        assert!(chain_figures(&output(&wrong_supply), cell, 2, 1.2).is_err());
    }
}
