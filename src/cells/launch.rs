// Launched steps into a matched line

use std::path::Path;

use super::{check_supply, printed, template, EDGE_AT, RAMP};
use crate::drivers::DriverCell;
use crate::effort;
use crate::error::Failure;
use crate::spice::{self, DeckSetup, RunOutput, RunSpec};

const LAUNCH_WINDOW: f64 = 1.5e-9;
const LAUNCH_STEP: f64 = 5e-12;

/// Launched step moved by less than this share between its two reads.
const LAUNCH_SETTLED: f64 = 1e-3;

/// Launched step of one cell into one Z0.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Launch {
    pub z0: f64,
    /// Resistance of the rising and the falling output (ohm)
    pub rise: f64,
    pub fall: f64,
}

impl Launch {
    pub fn resistance(&self) -> f64 {
        (self.rise + self.fall) / 2.0
    }
}

/// The launched-step run of one cell into each of `impedances`.
pub fn launch_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    impedances: &[f64],
) -> Result<RunSpec, Failure> {
    spice::launch_spec(
        dir,
        setup,
        cell,
        impedances,
        EDGE_AT,
        RAMP,
        EDGE_AT + 0.75 * LAUNCH_WINDOW,
        EDGE_AT + LAUNCH_WINDOW,
        LAUNCH_STEP,
    )
    .map_err(template)
}

/// Resistances of the launched steps of one cell.
pub fn launch_figures(
    output: &RunOutput,
    impedances: &[f64],
    vdd: f64,
) -> Result<Vec<Launch>, Failure> {
    check_supply(output, vdd)?;
    let mut launches = Vec::new();
    for (index, &z0) in impedances.iter().enumerate() {
        let [near_up, early_up, near_down, early_down] = spice::launch_names(index);

        // steps from the rail that each output starts at
        let up = printed(output, &near_up)?;
        let up_early = printed(output, &early_up)?;
        let down = vdd - printed(output, &near_down)?;
        let down_early = vdd - printed(output, &early_down)?;
        for (name, late, early) in [(&near_up, up, up_early), (&near_down, down, down_early)] {
            if (late - early).abs() > LAUNCH_SETTLED * late.abs() {
                return Err(Failure::Run(format!(
                    "{name} moved from {early} V to {late} V in {}, so the step has not settled",
                    output.log.display()
                )));
            }
        }
        launches.push(Launch {
            z0,
            rise: effort::launched_resistance(z0, vdd, up)?,
            fall: effort::launched_resistance(z0, vdd, down)?,
        });
    }
    Ok(launches)
}

#[cfg(test)]
mod tests {
    use super::super::output;
    use super::*;

    #[test]
    fn resistance_from_launched_steps() {
        let values = [
            ("supply", 1.2),
            ("near_up_0", 0.1),
            ("early_up_0", 0.10005),
            ("near_down_0", 1.1),
            ("early_down_0", 1.1),
        ];
        let launches = launch_figures(&output(&values), &[25.0], 1.2).unwrap();
        assert!((launches[0].rise - 275.0).abs() < 1e-9);
        assert!((launches[0].fall - 275.0).abs() < 1e-9);
        let mut moving = values.to_vec();
        moving[2].1 = 0.1002;
        assert!(launch_figures(&output(&moving), &[25.0], 1.2).is_err());
    }
}
