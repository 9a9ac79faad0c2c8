// Transistor-level runs of the kit's cells

pub mod arc;
mod capacitance;
mod chain;
mod launch;
pub mod leakage;
pub mod logic;
pub mod pin_cap;
pub mod pull;
mod ring;
pub mod topology;

use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::drivers::{Corner, DriverCell, Kit};
use crate::error::Failure;
use crate::report::write_result;
use crate::spice::{self, printed, DeckSetup, Pulse, RunOutput, RunSpec};

pub use capacitance::{capacitance_spec, input_capacitance, CAP_FANOUT};
pub use chain::{chain_figures, chain_spec, Chain};
pub use launch::{launch_figures, launch_spec, Launch};
pub use leakage::{leakage_figures, leakage_spec, StateLeakage};
pub use logic::{
    cell_function, function_sense, input_states, side_states, Function, InputState, SideState,
};
pub use pin_cap::{pin_cap_spec, pin_capacitance};
pub use ring::{
    ring_cells, ring_figure, ring_spec, ring_stages, simulate_rings, RingRun, RingSettings,
};

// Chain and capacitance windows are long enough for the slowest cell at the slow corner,
// and every run checks that its output settled, so a short window fails instead of reading low.
const EDGE_AT: f64 = 100e-12;
const RAMP: f64 = 50e-12;
const STEP: f64 = 1e-12;

/// Settled output: within 1% of the supply of its rail.
const SETTLED_SHARE: f64 = 0.01;

/// File in each run folder that holds the run's ngspice time.
const ELAPSED_FILE: &str = "elapsed_s.txt";

/// The corner's model lines: signoff's header, or one written here outside signoff.
pub fn deck_setup(corner: &Corner, kit: &Kit, folder: &Path) -> Result<DeckSetup, Failure> {
    let header = match std::env::var("SIGNOFF_HEADER") {
        Ok(path) if !path.is_empty() => PathBuf::from(path),
        _ => {
            let path = folder.join("header.spice");
            write_result(&path, &corner.header(kit))?;
            path
        }
    };
    if !header.is_file() {
        return Err(Failure::Input(format!(
            "the corner header {} does not exist",
            header.display()
        )));
    }
    let cells = kit.cells();
    if !cells.is_file() {
        return Err(Failure::Input(format!(
            "the kit's cell netlist {} does not exist",
            cells.display()
        )));
    }
    Ok(DeckSetup {
        header: std::fs::canonicalize(&header)
            .map_err(|e| Failure::Input(format!("{}: {e}", header.display())))?,
        cells,
        vdd: corner.vdd,
        kit: kit.clone(),
    })
}

/// Name of a cell without the kit's prefix, as `nor3_1`.
pub fn short(cell: &str) -> &str {
    cell.trim_start_matches("sg13g2_")
}

fn template(error: spice::TemplateError) -> Failure {
    Failure::Run(format!("deck: {error}"))
}

fn pulse(window: f64, step: f64) -> Pulse {
    Pulse {
        rise_at: EDGE_AT,
        fall_at: EDGE_AT + window,
        ramp: RAMP,
        stop: EDGE_AT + 2.0 * window,
        step,
    }
}

/// Fails unless the run printed the corner's supply.
pub fn check_supply(output: &RunOutput, vdd: f64) -> Result<(), Failure> {
    let supply = printed(output, "supply")?;
    if (supply - vdd).abs() > 1e-6 * vdd {
        return Err(Failure::Run(format!(
            "the supply reads {supply} V in {}, but the corner's is {vdd} V",
            output.log.display()
        )));
    }
    Ok(())
}

/// Fails unless the output `name` sits at the given rail, to 1% of the supply.
pub fn check_settled(output: &RunOutput, name: &str, high: bool, vdd: f64) -> Result<(), Failure> {
    let value = printed(output, name)?;
    let target = if high { vdd } else { 0.0 };
    if (value - target).abs() > SETTLED_SHARE * vdd {
        return Err(Failure::Run(format!(
            "{name} = {value} V in {} has not settled to {target} V; the window is too short",
            output.log.display()
        )));
    }
    Ok(())
}

/// Runs a batch `jobs` at a time and leaves each run's time in its folder, for `run_times`.
pub fn run_specs(specs: Vec<RunSpec>, jobs: usize) -> Result<Vec<RunOutput>, Failure> {
    run_specs_each(specs, jobs, &mut |_| {})
}

/// Runs a batch as `run_specs` does, and calls `done` with the index of each run as it finishes.
pub fn run_specs_each(
    specs: Vec<RunSpec>,
    jobs: usize,
    done: &mut dyn FnMut(usize),
) -> Result<Vec<RunOutput>, Failure> {
    let folders: Vec<PathBuf> = specs.iter().map(|spec| spec.dir.clone()).collect();
    let outputs = spice::run_each(specs, jobs, &mut |index, _| done(index))
        .map_err(|e| Failure::Run(e.to_string()))?;
    for (folder, output) in folders.iter().zip(&outputs) {
        let seconds = format!("{:.3}\n", output.elapsed.as_secs_f64());
        write_result(&folder.join(ELAPSED_FILE), &seconds)?;
    }
    Ok(outputs)
}

fn entry_name(path: &Path) -> Result<String, Failure> {
    path.file_name()
        .map(|name| name.to_string_lossy().to_string())
        .ok_or_else(|| Failure::Run(format!("{} has no folder name", path.display())))
}

/// Run folders under `runs_folder` and their times as CSV, longest first, with the total.
pub fn run_times(runs_folder: &Path) -> Result<(String, f64), Failure> {
    let mut times = Vec::new();
    let entries = std::fs::read_dir(runs_folder)
        .map_err(|e| Failure::Run(format!("can't list {}: {e}", runs_folder.display())))?;
    for entry in entries {
        let path = entry
            .map_err(|e| Failure::Run(format!("can't list {}: {e}", runs_folder.display())))?
            .path();
        let file = path.join(ELAPSED_FILE);
        let text = std::fs::read_to_string(&file)
            .map_err(|e| Failure::Run(format!("can't read {}: {e}", file.display())))?;
        let seconds: f64 = text
            .trim()
            .parse()
            .map_err(|_| Failure::Run(format!("{} holds no time", file.display())))?;
        let name = entry_name(&path)?;
        times.push((name, seconds));
    }
    times.sort_by(|a, b| b.1.total_cmp(&a.1));
    let total = times.iter().map(|(_, seconds)| seconds).sum();
    let mut text = String::from("run,seconds\n");
    for (name, seconds) in &times {
        writeln!(text, "{name},{seconds:.3}").unwrap();
    }
    Ok((text, total))
}

/// Runs of one cell: its input capacitance, a chain at each fanout and one launched step
/// into every impedance.
#[derive(Debug, Clone, PartialEq)]
pub struct CellPlan {
    pub cell: &'static DriverCell,
    pub chains: Vec<usize>,
    pub impedances: Vec<f64>,
}

/// Everything measured for one cell at one corner.
#[derive(Debug, Clone)]
pub struct CellRuns {
    pub cell: &'static DriverCell,
    pub c_in: f64,
    pub chains: Vec<Chain>,
    pub launches: Vec<Launch>,
}

#[derive(Debug, Clone)]
enum Job {
    Cap(usize),
    Chain(usize, usize),
    Launch(usize, Vec<f64>),
}

/// Input capacitance, chains and launched steps of each planned cell, run `jobs` at a time
/// in folders under `folder`.
pub fn simulate_cells(
    setup: &DeckSetup,
    plans: &[CellPlan],
    jobs: usize,
    folder: &Path,
) -> Result<Vec<CellRuns>, Failure> {
    let mut jobs_list = Vec::new();
    let mut specs = Vec::new();
    for (index, plan) in plans.iter().enumerate() {
        let name = short(plan.cell.name);
        specs.push(capacitance_spec(
            &folder.join(format!("cap_{name}")),
            setup,
            plan.cell,
        )?);
        jobs_list.push(Job::Cap(index));
        for &h in &plan.chains {
            specs.push(chain_spec(
                &folder.join(format!("chain_{name}_h{h}")),
                setup,
                plan.cell,
                h,
            )?);
            jobs_list.push(Job::Chain(index, h));
        }
        specs.push(launch_spec(
            &folder.join(format!("launch_{name}")),
            setup,
            plan.cell,
            &plan.impedances,
        )?);
        jobs_list.push(Job::Launch(index, plan.impedances.clone()));
    }
    let outputs = run_specs(specs, jobs)?;

    let vdd = setup.vdd;
    let mut runs: Vec<CellRuns> = plans
        .iter()
        .map(|plan| CellRuns {
            cell: plan.cell,
            c_in: 0.0,
            chains: Vec::new(),
            launches: Vec::new(),
        })
        .collect();
    for (job, output) in jobs_list.iter().zip(&outputs) {
        match job {
            Job::Cap(index) => {
                runs[*index].c_in = input_capacitance(output, plans[*index].cell, vdd)?
            }
            Job::Chain(index, h) => {
                runs[*index]
                    .chains
                    .push(chain_figures(output, plans[*index].cell, *h, vdd)?)
            }
            Job::Launch(index, impedances) => {
                runs[*index].launches = launch_figures(output, impedances, vdd)?
            }
        }
    }
    Ok(runs)
}

#[cfg(test)]
pub(crate) fn setup() -> DeckSetup {
    DeckSetup {
        header: PathBuf::from("/kit/header.spice"),
        cells: PathBuf::from("/kit/cells.spice"),
        vdd: 1.2,
        kit: Kit::new("ihp-sg13g2", Some("/pdk")).unwrap(),
    }
}

#[cfg(test)]
pub(crate) fn output(values: &[(&str, f64)]) -> RunOutput {
    RunOutput {
        values: values.iter().map(|(n, v)| (n.to_string(), *v)).collect(),
        log: PathBuf::from("ngspice.log"),
        elapsed: std::time::Duration::ZERO,
        reused: false,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn settled_output_just_past_one_percent_fails() {
        for (high, value) in [(true, 1.1885), (false, 0.0115)] {
            assert!(check_settled(&output(&[("out", value)]), "out", high, 1.2).is_ok());
        }
        for (high, value) in [(true, 1.1875), (false, 0.0125), (false, -0.0125)] {
            assert!(check_settled(&output(&[("out", value)]), "out", high, 1.2).is_err());
        }
        assert!(check_settled(&output(&[("other", 0.0)]), "out", false, 1.2).is_err());
    }

    #[test]
    fn supply_of_another_corner_fails() {
        assert!(check_supply(&output(&[("supply", 1.2)]), 1.2).is_ok());
        assert!(check_supply(&output(&[("supply", 1.08)]), 1.2).is_err());
        assert!(check_supply(&output(&[("supply", 1.2)]), 1.08).is_err());
        assert!(check_supply(&output(&[]), 1.2).is_err());
    }
}
