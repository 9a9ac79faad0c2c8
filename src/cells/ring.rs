// Ring oscillators

use std::collections::BTreeMap;
use std::path::Path;

use super::{check_supply, run_specs, short, template};
use crate::drivers::{self, DriverCell, REFERENCE};
use crate::effort::{Effort, RingStage};
use crate::error::Failure;
use crate::measure::{self, Waveform};
use crate::spice::{self, DeckSetup, RunSpec, RING_DATA, RING_STAGES};

/// Ring time step per predicted stage delay, and the periods passed over and measured.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RingSettings {
    pub steps_per_stage: usize,
    pub settle: usize,
    pub periods: usize,
}

impl RingSettings {
    /// Chosen by the convergence test in tests/drivers_bench.rs.
    pub const CI: RingSettings = RingSettings {
        steps_per_stage: 20,
        settle: 2,
        periods: 4,
    };

    /// Halved step and doubled periods.
    pub fn refined(&self) -> RingSettings {
        RingSettings {
            steps_per_stage: 2 * self.steps_per_stage,
            settle: 2 * self.settle,
            periods: 2 * self.periods,
        }
    }
}

/// Stages of the ring of `cell`: eleven of the cell, or ten mux2 and one inv_1 for a
/// non-inverting cell.
pub fn ring_cells(cell: &'static DriverCell) -> Result<Vec<&'static DriverCell>, Failure> {
    let mut stages = vec![cell; RING_STAGES];
    if !cell.inverting {
        stages[RING_STAGES - 1] = drivers::cell(REFERENCE)?;
    }
    Ok(stages)
}

/// Each stage's effort and electrical effort h C_in(next)/C_in(self).
pub fn ring_stages(
    cells: &[&'static DriverCell],
    efforts: &BTreeMap<&'static str, Effort>,
    h: usize,
) -> Result<Vec<RingStage>, Failure> {
    let effort_of = |cell: &DriverCell| {
        efforts
            .get(cell.name)
            .copied()
            .ok_or_else(|| Failure::Run(format!("{} has no fit", cell.name)))
    };
    let mut stages = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let own = effort_of(cell)?;
        let next = effort_of(cells[(index + 1) % cells.len()])?;
        stages.push(RingStage {
            effort: own,
            h: h as f64 * next.c_in / own.c_in,
        });
    }
    Ok(stages)
}

/// The ring run of `cells` at fanout h, its step and length set from the predicted frequency.
pub fn ring_spec(
    dir: &Path,
    setup: &DeckSetup,
    cells: &[&'static DriverCell],
    h: usize,
    predicted: f64,
    settings: RingSettings,
) -> Result<RunSpec, Failure> {
    let period = 1.0 / predicted;
    let stage = period / (2.0 * RING_STAGES as f64);
    let step = stage / settings.steps_per_stage as f64;

    // half as long again as the predicted periods, so a slower ring still shows them all
    let stop = 1.5 * (settings.settle + settings.periods + 1) as f64 * period;
    spice::ring_spec(dir, setup, cells, h, step, stop).map_err(template)
}

/// Ring frequency of a ring run's waveform.
pub fn ring_figure(dir: &Path, vdd: f64, settings: RingSettings) -> Result<f64, Failure> {
    let waveform = Waveform::read_wrdata(&dir.join(RING_DATA)).map_err(|e| Failure::Run(e.0))?;
    measure::oscillation_frequency(&waveform, vdd / 2.0, settings.settle, settings.periods)
        .map_err(|e| Failure::Run(format!("{}: {}", dir.display(), e.0)))
}

/// One ring to run: the ring of `cell` at fanout h, and the frequency that sets its step
/// and length.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RingRun {
    pub cell: &'static DriverCell,
    pub h: usize,
    pub predicted: f64,
}

/// Measured frequency of each ring, run `jobs` at a time in folders under `folder`.
pub fn simulate_rings(
    setup: &DeckSetup,
    rings: &[RingRun],
    settings: RingSettings,
    jobs: usize,
    folder: &Path,
) -> Result<Vec<f64>, Failure> {
    let mut specs = Vec::new();
    for ring in rings {
        let name = short(ring.cell.name);
        specs.push(ring_spec(
            &folder.join(format!("ring_{name}_h{}", ring.h)),
            setup,
            &ring_cells(ring.cell)?,
            ring.h,
            ring.predicted,
            settings,
        )?);
    }
    let folders: Vec<_> = specs.iter().map(|spec| spec.dir.clone()).collect();
    let outputs = run_specs(specs, jobs)?;

    let mut frequencies = Vec::new();
    for (dir, output) in folders.iter().zip(&outputs) {
        check_supply(output, setup.vdd)?;
        frequencies.push(ring_figure(dir, setup.vdd, settings)?);
    }
    Ok(frequencies)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::effort;

    #[test]
    fn ring_prediction_by_hand() {
        // ten mux2 stages and one inv_1: every mux2 stage but the last drives h mux2 inputs
        let inv = Effort {
            tau: 10e-12,
            g: 1.0,
            p: 1.2,
            c_in: 2.0e-15,
        };
        let mux = Effort {
            tau: 10e-12,
            g: 2.0,
            p: 5.0,
            c_in: 3.0e-15,
        };
        let efforts = BTreeMap::from([("sg13g2_inv_1", inv), ("sg13g2_mux2_1", mux)]);
        let cells = ring_cells(drivers::cell("sg13g2_mux2_1").unwrap()).unwrap();
        let stages = ring_stages(&cells, &efforts, 3).unwrap();

        // 9 x 10 ps (2 x 3 + 5) = 990 ps, 10 ps (2 x 3 x 2/3 + 5) = 90 ps, 10 ps (3 x 3/2 + 1.2) = 57 ps
        let period = 2.0 * (990e-12 + 90e-12 + 57e-12);
        let frequency = effort::ring_frequency(&stages);
        assert!((frequency * period - 1.0).abs() < 1e-9, "{frequency}");
    }
}
