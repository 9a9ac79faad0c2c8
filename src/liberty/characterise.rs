// Characterisation of the library cells at one corner

use std::path::Path;

use super::grid::Grid;
use super::{
    CellModel, Condition, InputPin, Leakage, OutputPin, PowerGroup, Sense, Table, TimingGroup,
};
use crate::cells::arc::{arc_figures, arc_spec, ArcPoint, ArcSession, Steps};
use crate::cells::leakage::{leakage_figures, leakage_spec, StateLeakage};
use crate::cells::logic::{input_states, side_states, SideState};
use crate::cells::pin_cap::{pin_cap_spec, pin_capacitance};
use crate::cells::{run_specs, run_specs_each, short};
use crate::drivers::{Corner, DriverCell};
use crate::error::Failure;
use crate::spice::{self, DeckSetup, RunSpec, Tally};

const NS: f64 = 1e9;
const PF: f64 = 1e12;
const PJ: f64 = 1e12;
const NW: f64 = 1.0;

/// One pin of a cell in one side state, with the folder name of its session.
#[derive(Debug, Clone)]
pub struct StatePlan {
    pub cell: &'static DriverCell,
    pub state: SideState,
}

impl StatePlan {
    /// Folder name, as `arc_a21oi_1_B1_A1-0_A2-1`.
    pub fn folder(&self) -> String {
        let mut name = format!("arc_{}_{}", short(self.cell.name), self.state.pin);
        for (pin, high) in &self.state.levels {
            name.push_str(&format!("_{pin}-{}", u8::from(*high)));
        }
        name
    }
}

/// Every pin and side state of `cell`, in port order.
pub fn state_plans(cell: &'static DriverCell) -> Result<Vec<StatePlan>, Failure> {
    let mut plans = Vec::new();
    for pin in cell.inputs() {
        for state in side_states(cell, pin)? {
            plans.push(StatePlan { cell, state });
        }
    }
    Ok(plans)
}

/// Delay resistance of a cell for its windows: its k at the corner, which the buffer takes from
/// the reference inverter through k_from (its settling is checked like every run's).
pub fn window_k(grid: &Grid, cell: &DriverCell, corner: &Corner) -> Result<f64, Failure> {
    grid.k(cell.name, corner.name)
}

/// Every (slew, load) of two indices in ns and pF, as seconds and farads, slew first.
pub fn grid_points(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    slews
        .iter()
        .flat_map(|&slew| loads.iter().map(move |&load| (slew / NS, load / PF)))
        .collect()
}

/// Arc session of a state over points given in seconds and farads.
pub fn session(plan: &StatePlan, points: Vec<(f64, f64)>, k: f64) -> ArcSession {
    ArcSession {
        cell: plan.cell,
        pin: plan.state.pin,
        levels: plan.state.levels.clone(),
        positive: plan.state.sense == Sense::Positive,
        points,
        k,
    }
}

/// What was measured for one cell at a corner.
#[derive(Debug, Clone)]
pub struct CellRuns {
    pub cell: &'static DriverCell,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Each pin and side state with its points in the order of `grid_points`
    pub arcs: Vec<(SideState, Vec<ArcPoint>)>,
    /// Each input with its rise and fall capacitance (F)
    pub capacitance: Vec<(&'static str, f64, f64)>,
    pub leakage: Vec<StateLeakage>,
}

enum Job {
    Cap(usize, &'static str, bool),
    Leak(usize, Vec<bool>),
}

/// Progress line of an arc session once it is measured, with the runs of the corner so far.
pub fn progress_line(
    corner: &str,
    done: usize,
    total: usize,
    cell: &DriverCell,
    state: &SideState,
    tally: Tally,
) -> String {
    let mut arc = format!("{} {}", cell.name, state.pin);
    for (pin, high) in &state.levels {
        arc.push_str(&format!(" {pin}={}", u8::from(*high)));
    }
    format!("liberty {corner}: {done}/{total} sessions, {arc}, {tally}")
}

/// Arc, capacitance and leakage runs of each cell on the grid of the corner, `jobs` at a time
/// in folders under `folder`.
///
/// A line is printed as each arc session finishes, so that a long corner shows its progress.
pub fn simulate(
    setup: &DeckSetup,
    cells: &[&'static DriverCell],
    grid: &Grid,
    corner: &Corner,
    steps: Steps,
    jobs: usize,
    folder: &Path,
) -> Result<Vec<CellRuns>, Failure> {
    let mut runs = Vec::new();
    let mut arc_specs: Vec<RunSpec> = Vec::new();
    let mut arcs = Vec::new();
    let mut specs: Vec<RunSpec> = Vec::new();
    let mut list = Vec::new();
    for (index, &cell) in cells.iter().enumerate() {
        let slews = grid.slew_index(cell.name)?;
        let loads = grid.load_index(cell.name, corner.name)?;
        let k = window_k(grid, cell, corner)?;
        let plans = state_plans(cell)?;
        for (state_index, plan) in plans.iter().enumerate() {
            let arc = session(plan, grid_points(&slews, &loads), k);
            arc_specs.push(arc_spec(&folder.join(plan.folder()), setup, &arc, steps)?);
            arcs.push((index, state_index, arc));
        }

        // capacitance of each input in its first side state
        for pin in cell.inputs() {
            let plan = plans
                .iter()
                .find(|plan| plan.state.pin == pin)
                .ok_or_else(|| {
                    Failure::Run(format!("{} pin {pin} has no side state", cell.name))
                })?;
            let name = format!("cap_{}_{pin}", short(cell.name));
            specs.push(pin_cap_spec(
                &folder.join(name),
                setup,
                cell,
                pin,
                &plan.state.levels,
            )?);
            list.push(Job::Cap(index, pin, plan.state.sense == Sense::Positive));
        }

        let expected: Vec<bool> = input_states(cell)?
            .iter()
            .map(|state| state.output)
            .collect();
        specs.push(leakage_spec(
            &folder.join(format!("leakage_{}", short(cell.name))),
            setup,
            cell,
        )?);
        list.push(Job::Leak(index, expected));
        runs.push(CellRuns {
            cell,
            slews,
            loads,
            arcs: plans
                .into_iter()
                .map(|plan| (plan.state, Vec::new()))
                .collect(),
            capacitance: Vec::new(),
            leakage: Vec::new(),
        });
    }

    // run the arc sessions, noting each as it finishes
    let before = spice::tally();
    let total = arcs.len();
    let mut done = 0;
    let outputs = run_specs_each(arc_specs, jobs, &mut |finished| {
        let (index, state, _) = &arcs[finished];
        let cell_runs = &runs[*index];
        done += 1;
        println!(
            "{}",
            progress_line(
                corner.name,
                done,
                total,
                cell_runs.cell,
                &cell_runs.arcs[*state].0,
                spice::tally().since(before)
            )
        );
    })?;
    for ((index, state, arc), output) in arcs.iter().zip(&outputs) {
        runs[*index].arcs[*state].1 = arc_figures(output, arc, setup.vdd, steps)?;
    }

    // Run the capacitance and leakage runs
    let outputs = run_specs(specs, jobs)?;
    for (job, output) in list.iter().zip(&outputs) {
        match job {
            Job::Cap(index, pin, positive) => {
                let (rise, fall) = pin_capacitance(output, setup.vdd, !positive)?;
                runs[*index].capacitance.push((pin, rise, fall));
            }
            Job::Leak(index, expected) => {
                runs[*index].leakage =
                    leakage_figures(output, runs[*index].cell, setup.vdd, expected)?;
            }
        }
    }
    Ok(runs)
}

/// The six tables of one state: cell_rise, cell_fall, rise_transition, fall_transition,
/// rise_power and fall_power, in ns and pJ.
#[derive(Debug, Clone, PartialEq)]
pub struct StateTables {
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
}

/// Table of one figure over the grid, from points in the order of `grid_points`.
pub fn figure_table(
    slews: &[f64],
    loads: &[f64],
    points: &[ArcPoint],
    figure: impl Fn(&ArcPoint) -> f64,
) -> Result<Table, Failure> {
    if points.len() != slews.len() * loads.len() {
        return Err(Failure::Run(format!(
            "{} points measured for a grid of {} by {}",
            points.len(),
            slews.len(),
            loads.len()
        )));
    }
    let values = points
        .chunks(loads.len())
        .map(|row| row.iter().map(&figure).collect())
        .collect();
    Table::new(slews.to_vec(), loads.to_vec(), values)
}

/// Tables of one state from its points. `leakage` is the supply power (W) of the input state
/// that each output edge ends in: (output high, output low).
pub fn state_tables(
    slews: &[f64],
    loads: &[f64],
    points: &[ArcPoint],
    leakage: (f64, f64),
) -> Result<StateTables, Failure> {
    let table = |figure: &dyn Fn(&ArcPoint) -> f64| figure_table(slews, loads, points, figure);
    Ok(StateTables {
        cell_rise: table(&|p| p.rise.delay * NS)?,
        cell_fall: table(&|p| p.fall.delay * NS)?,
        rise_transition: table(&|p| p.rise.transition * NS)?,
        fall_transition: table(&|p| p.fall.transition * NS)?,
        rise_power: table(&|p| p.rise.energy(leakage.0) * PJ)?,
        fall_power: table(&|p| p.fall.energy(leakage.1) * PJ)?,
    })
}

/// Supply power (W) of the states that a side state's output edges end in: the pin at the
/// level that drives the output high, then low.
fn end_leakage(
    cell: &DriverCell,
    state: &SideState,
    leakage: &[StateLeakage],
) -> Result<(f64, f64), Failure> {
    let at = |pin_high: bool| {
        leakage
            .iter()
            .find(|measured| {
                measured.levels.iter().all(|(pin, high)| {
                    if *pin == state.pin {
                        *high == pin_high
                    } else {
                        state
                            .levels
                            .iter()
                            .any(|(side, level)| side == pin && level == high)
                    }
                })
            })
            .map(|measured| measured.power_nw * 1e-9)
            .ok_or_else(|| {
                Failure::Run(format!(
                    "{} has no leakage state for pin {} at {}",
                    cell.name,
                    state.pin,
                    u8::from(pin_high)
                ))
            })
    };
    let positive = state.sense == Sense::Positive;
    Ok((at(positive)?, at(!positive)?))
}

/// Entry-wise slowest of several states' tables, for delay and transition separately.
fn slowest(tables: &[&StateTables]) -> Result<StateTables, Failure> {
    let mut worst = tables[0].clone();
    for other in &tables[1..] {
        worst.cell_rise = worst.cell_rise.slowest(&other.cell_rise)?;
        worst.cell_fall = worst.cell_fall.slowest(&other.cell_fall)?;
        worst.rise_transition = worst.rise_transition.slowest(&other.rise_transition)?;
        worst.fall_transition = worst.fall_transition.slowest(&other.fall_transition)?;
    }
    let rise: Vec<&Table> = tables.iter().map(|t| &t.rise_power).collect();
    let fall: Vec<&Table> = tables.iter().map(|t| &t.fall_power).collect();
    worst.rise_power = Table::mean(&rise)?;
    worst.fall_power = Table::mean(&fall)?;
    Ok(worst)
}

fn groups(
    pin: &str,
    sense: Sense,
    condition: Option<Condition>,
    tables: StateTables,
) -> (TimingGroup, PowerGroup) {
    (
        TimingGroup {
            related_pin: pin.to_string(),
            sense,
            condition: condition.clone(),
            cell_rise: tables.cell_rise,
            cell_fall: tables.cell_fall,
            rise_transition: tables.rise_transition,
            fall_transition: tables.fall_transition,
        },
        PowerGroup {
            related_pin: pin.to_string(),
            condition,
            rise_power: tables.rise_power,
            fall_power: tables.fall_power,
        },
    )
}

/// The Liberty model of one cell from its runs.
///
/// A pin with one side state gets one group with no `when`. A pin with several gets one
/// conditional group for each, and one group with no `when` that holds the slowest state at
/// every point (non_unate where the states differ in sense); its power is their mean.
pub fn cell_model(runs: &CellRuns, area: f64) -> Result<CellModel, Failure> {
    let cell = runs.cell;
    let mut timing = Vec::new();
    let mut power = Vec::new();
    for pin in cell.inputs() {
        let states: Vec<&(SideState, Vec<ArcPoint>)> = runs
            .arcs
            .iter()
            .filter(|(state, _)| state.pin == pin)
            .collect();
        let tables = states
            .iter()
            .map(|(state, points)| {
                let leakage = end_leakage(cell, state, &runs.leakage)?;
                state_tables(&runs.slews, &runs.loads, points, leakage)
            })
            .collect::<Result<Vec<_>, _>>()?;
        match states.as_slice() {
            [] => {
                return Err(Failure::Run(format!(
                    "{} pin {pin} has no measured side state",
                    cell.name
                )))
            }
            [(state, _)] => {
                let (t, p) = groups(pin, state.sense, None, tables[0].clone());
                timing.push(t);
                power.push(p);
            }
            _ => {
                for ((state, _), tables) in states.iter().zip(&tables) {
                    let (t, p) = groups(pin, state.sense, state.condition(), tables.clone());
                    timing.push(t);
                    power.push(p);
                }
                let sense = if states.iter().all(|(s, _)| s.sense == states[0].0.sense) {
                    states[0].0.sense
                } else {
                    Sense::Non
                };
                let all: Vec<&StateTables> = tables.iter().collect();
                let (t, p) = groups(pin, sense, None, slowest(&all)?);
                timing.push(t);
                power.push(p);
            }
        }
    }

    let max_transition = *runs
        .slews
        .last()
        .ok_or_else(|| Failure::Run(format!("{} has no slew index", cell.name)))?;
    let max_capacitance = *runs
        .loads
        .last()
        .ok_or_else(|| Failure::Run(format!("{} has no load index", cell.name)))?;
    let mut inputs = Vec::new();
    for pin in cell.inputs() {
        let (_, rise, fall) = runs
            .capacitance
            .iter()
            .find(|(name, _, _)| *name == pin)
            .ok_or_else(|| Failure::Run(format!("{} pin {pin} has no capacitance", cell.name)))?;
        inputs.push(InputPin {
            name: pin.to_string(),
            rise_capacitance: rise * PF,
            fall_capacitance: fall * PF,
            max_transition,
        });
    }

    let states = input_states(cell)?;
    if states.len() != runs.leakage.len() {
        return Err(Failure::Run(format!(
            "{} has {} leakage states measured for {} input states",
            cell.name,
            runs.leakage.len(),
            states.len()
        )));
    }
    let leakage = states
        .iter()
        .zip(&runs.leakage)
        .map(|(state, measured)| Leakage {
            when: state.when(),
            value: measured.power_nw * NW,
        })
        .collect();

    Ok(CellModel {
        name: cell.name.to_string(),
        area,
        inputs,
        output: OutputPin {
            name: cell.output.to_string(),
            function: cell.function.to_string(),
            max_capacitance,
            timing,
            power,
        },
        leakage,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::arc::EdgeFigures;
    use crate::drivers::cell;

    fn edge(delay: f64, transition: f64) -> EdgeFigures {
        EdgeFigures {
            delay,
            transition,
            drawn: 2e-15,
            window: 1e-9,
            stored: 0.0,
        }
    }

    // Points of a 2 by 2 grid whose delays and transitions grow by `scale` and `slope`.
    fn points(scale: f64, slope: f64) -> Vec<ArcPoint> {
        grid_points(&[0.1, 0.2], &[0.01, 0.02])
            .into_iter()
            .enumerate()
            .map(|(index, (slew, load))| {
                let base = 1e-11 * (1.0 + index as f64);
                ArcPoint {
                    slew,
                    load,
                    rise: edge(scale * base, slope * base),
                    fall: edge(2.0 * scale * base, 2.0 * slope * base),
                }
            })
            .collect()
    }

    fn leakage(cell: &'static DriverCell) -> Vec<StateLeakage> {
        input_states(cell)
            .unwrap()
            .into_iter()
            .enumerate()
            .map(|(index, state)| StateLeakage {
                levels: state.levels,
                output: state.output,
                power_nw: 0.1 * (1.0 + index as f64),
            })
            .collect()
    }

    fn runs(cell: &'static DriverCell, scales: &[(f64, f64)]) -> CellRuns {
        let plans = state_plans(cell).unwrap();
        assert_eq!(plans.len(), scales.len());
        CellRuns {
            cell,
            slews: vec![0.1, 0.2],
            loads: vec![0.01, 0.02],
            arcs: plans
                .into_iter()
                .zip(scales)
                .map(|(plan, &(scale, slope))| (plan.state, points(scale, slope)))
                .collect(),
            capacitance: cell
                .inputs()
                .into_iter()
                .map(|pin| (pin, 3e-15, 2.9e-15))
                .collect(),
            leakage: leakage(cell),
        }
    }

    #[test]
    fn slowest_group_takes_delay_and_transition_separately() {
        // xnor2_1's A: B = 0 is slower in delay, B = 1 in transition, then the other way round
        let xnor = cell("sg13g2_xnor2_1").unwrap();
        for (scales, delay_from, transition_from) in [
            ([(2.0, 1.0), (1.0, 3.0), (1.0, 1.0), (1.0, 1.0)], 0, 1),
            ([(1.0, 3.0), (2.0, 1.0), (1.0, 1.0), (1.0, 1.0)], 1, 0),
        ] {
            let model = cell_model(&runs(xnor, &scales), 14.5).unwrap();
            let a: Vec<&TimingGroup> = model
                .output
                .timing
                .iter()
                .filter(|group| group.related_pin == "A")
                .collect();
            assert_eq!(a.len(), 3);
            let slowest = a.iter().find(|g| g.condition.is_none()).unwrap();
            assert_eq!(slowest.sense, Sense::Non);
            assert_eq!(slowest.cell_rise, a[delay_from].cell_rise);
            assert_eq!(slowest.cell_fall, a[delay_from].cell_fall);
            assert_eq!(slowest.rise_transition, a[transition_from].rise_transition);
            assert_eq!(slowest.fall_transition, a[transition_from].fall_transition);
            assert_ne!(a[0].sense, a[1].sense);
        }
    }

    #[test]
    fn one_state_gives_one_group_without_when() {
        let nand = cell("sg13g2_nand2_1").unwrap();
        let model = cell_model(&runs(nand, &[(1.0, 1.0), (1.5, 1.0)]), 7.2576).unwrap();
        assert_eq!(model.output.timing.len(), 2);
        assert!(model.output.timing.iter().all(|g| g.condition.is_none()));
        assert!(model
            .output
            .timing
            .iter()
            .all(|g| g.sense == Sense::Negative));
        assert_eq!(model.output.power.len(), 2);
        assert_eq!(model.leakage.len(), 4);
        assert_eq!(model.leakage[2].when, "A&!B");
        assert!((model.inputs[0].rise_capacitance - 0.003).abs() < 1e-12);
        assert_eq!(model.inputs[0].max_transition, 0.2);
        assert_eq!(model.output.max_capacitance, 0.02);
        // cell_rise of the first point: 10 ps in ns
        assert!((model.output.timing[0].cell_rise.values[0][0] - 0.01).abs() < 1e-12);
    }

    #[test]
    fn energy_subtracts_the_leakage_of_the_end_state() {
        // nand2_1's A with B = 1 ends high at A = 0 (state 1, 0.2 nW) and low at A = 1 (state 3)
        let nand = cell("sg13g2_nand2_1").unwrap();
        let model = cell_model(&runs(nand, &[(1.0, 1.0), (1.0, 1.0)]), 7.2576).unwrap();
        let power = &model.output.power[0];
        let rise = 1e12 * (2e-15 - 0.2e-9 * 1e-9);
        let fall = 1e12 * (2e-15 - 0.4e-9 * 1e-9);
        assert!(
            (power.rise_power.values[0][0] - rise).abs() < 1e-12,
            "{power:?}"
        );
        assert!(
            (power.fall_power.values[0][0] - fall).abs() < 1e-12,
            "{power:?}"
        );
    }

    #[test]
    fn progress_line_names_the_session_and_its_runs() {
        let nand = cell("sg13g2_nand2_1").unwrap();
        let plans = state_plans(nand).unwrap();
        let tally = Tally { reused: 40, ran: 0 };
        assert_eq!(
            progress_line("typ", 5, 23, nand, &plans[0].state, tally),
            "liberty typ: 5/23 sessions, sg13g2_nand2_1 A B=1, reused 40 runs, ran 0"
        );
        let inv = cell("sg13g2_inv_1").unwrap();
        let plans = state_plans(inv).unwrap();
        let tally = Tally { reused: 1, ran: 2 };
        assert_eq!(
            progress_line("slow", 1, 1, inv, &plans[0].state, tally),
            "liberty slow: 1/1 sessions, sg13g2_inv_1 A, reused 1 run, ran 2"
        );
    }

    #[test]
    fn missing_measurements_fail() {
        let nand = cell("sg13g2_nand2_1").unwrap();
        let mut short = runs(nand, &[(1.0, 1.0), (1.0, 1.0)]);
        short.arcs[1].1.pop();
        assert!(cell_model(&short, 7.2576).is_err());
        let mut no_cap = runs(nand, &[(1.0, 1.0), (1.0, 1.0)]);
        no_cap.capacitance.pop();
        assert!(cell_model(&no_cap, 7.2576).is_err());
        let mut no_leak = runs(nand, &[(1.0, 1.0), (1.0, 1.0)]);
        no_leak.leakage.pop();
        assert!(cell_model(&no_leak, 7.2576).is_err());
    }
}
