// Grid study: bilinear interpolation at the centre of every grid cell at typ

use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

use super::characterise::{figure_table, grid_points, session, state_plans, window_k, StatePlan};
use super::grid::{centres, half_bound_miss, refine, Grid};
use super::run::GridInputs;
use super::Table;
use crate::cells::arc::{arc_figures, arc_spec, ArcPoint, STEPS};
use crate::cells::{deck_setup, run_specs};
use crate::drivers::{self, library_cells, Corner, DriverCell, REFERENCE};
use crate::error::Failure;
use crate::report::{run_line, write_result};
use crate::spice::{self, DeckSetup};

/// The last round's worst centre of each cell, below the build folder.
pub const CENTRES_FILE: &str = "liberty_grid/centres.csv";

/// Rounds of simulation and refinement before the study gives up, a count.
pub const MAX_ROUNDS: usize = 8;

/// A step change moves no table value by more than this share, or by this much (ns).
pub const STEP_MOVE_SHARE: f64 = 0.01;
pub const STEP_MOVE_NS: f64 = 1e-4;

const NS: f64 = 1e9;
const PF: f64 = 1e12;

/// The four timing figures of a point, in ns.
const FIGURES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

fn figure(point: &ArcPoint, index: usize) -> f64 {
    NS * match index {
        0 => point.rise.delay,
        1 => point.fall.delay,
        2 => point.rise.transition,
        _ => point.fall.transition,
    }
}

fn timing_tables(slews: &[f64], loads: &[f64], points: &[ArcPoint]) -> Result<[Table; 4], Failure> {
    let table = |index: usize| figure_table(slews, loads, points, |p| figure(p, index));
    Ok([table(0)?, table(1)?, table(2)?, table(3)?])
}

/// Points of one round for one cell: the grid, the centres, then the midpoints of the edges
/// along the slew and along the load.
#[derive(Debug, Clone)]
struct RoundPoints {
    slews: Vec<f64>,
    loads: Vec<f64>,
}

impl RoundPoints {
    fn all(&self) -> Vec<(f64, f64)> {
        let (slew_mids, load_mids) = (centres(&self.slews), centres(&self.loads));
        let mut points = grid_points(&self.slews, &self.loads);
        points.extend(grid_points(&slew_mids, &load_mids));
        points.extend(grid_points(&slew_mids, &self.loads));
        points.extend(grid_points(&self.slews, &load_mids));
        points
    }

    fn grid_len(&self) -> usize {
        self.slews.len() * self.loads.len()
    }
}

/// A state, or the slowest of a pin's states: its name, the timing tables of each state and
/// every point of each state's session.
type Group<'a> = (String, Vec<[Table; 4]>, Vec<&'a [ArcPoint]>);

/// Worst centre error of one grid cell over the tables of a pin.
#[derive(Debug, Clone, PartialEq)]
pub struct CentreMiss {
    pub cell: &'static str,
    /// Pin and state, or the pin's slowest group
    pub group: String,
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub simulated: f64,
    pub interpolated: f64,
}

impl CentreMiss {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.interpolated - self.simulated) / self.simulated.abs()
    }

    pub fn error_ps(&self) -> f64 {
        1e3 * (self.interpolated - self.simulated)
    }

    /// Error over half the bound: above 1 when the centre misses.
    pub fn ratio(&self) -> f64 {
        let allowed = (0.025 * self.simulated.abs()).max(1e-3);
        (self.interpolated - self.simulated).abs() / allowed
    }
}

/// What one round found for one cell.
#[derive(Debug, Clone)]
pub struct CellRound {
    pub cell: &'static str,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// The worst centre over all tables
    pub worst: Option<CentreMiss>,
    pub misses: usize,
    pub centres: usize,
    pub slew_intervals: BTreeSet<usize>,
    pub load_intervals: BTreeSet<usize>,
}

/// Error over half the bound of a value against its linear estimate.
fn ratio(simulated: f64, estimate: f64) -> f64 {
    (estimate - simulated).abs() / (0.025 * simulated.abs()).max(1e-3)
}

/// Axes to split in a missed grid cell, from the worst error of its edge midpoints along the slew
/// and along the load, each over half the bound: every axis whose edges miss alone, or else the
/// one that bends more.
///
/// The bilinear error at the centre is about the sum of the two edges' errors, so a centre can
/// miss while neither edge does. Splitting only the bending axis keeps the other index short,
/// which sets the cost of every session.
pub fn axes_to_split(slew_bend: f64, load_bend: f64) -> (bool, bool) {
    match (slew_bend > 1.0, load_bend > 1.0) {
        (false, false) => (slew_bend > load_bend, slew_bend <= load_bend),
        either => either,
    }
}

/// Judges the centres of one cell's states, and picks the axes of each missed grid cell by the
/// edge midpoints.
fn judge_cell(
    cell: &'static DriverCell,
    plans: &[StatePlan],
    round: &RoundPoints,
    measured: &[Vec<ArcPoint>],
) -> Result<CellRound, Failure> {
    let (slews, loads) = (&round.slews, &round.loads);
    let (slew_mids, load_mids) = (centres(slews), centres(loads));
    let grid_len = round.grid_len();
    let centre_len = slew_mids.len() * load_mids.len();
    let slew_edge_len = slew_mids.len() * loads.len();

    // states of each pin with their figures at the centres and edges
    let mut groups: Vec<Group> = Vec::new();
    for pin in cell.inputs() {
        let mut tables = Vec::new();
        let mut points = Vec::new();
        for (plan, arc) in plans.iter().zip(measured) {
            if plan.state.pin != pin {
                continue;
            }
            tables.push(timing_tables(slews, loads, &arc[..grid_len])?);
            points.push(&arc[..]);
            groups.push((
                plan.folder(),
                vec![tables.last().unwrap().clone()],
                vec![&arc[..]],
            ));
        }
        if tables.len() > 1 {
            groups.push((format!("{pin} slowest"), tables, points));
        }
    }

    let mut worst: Option<CentreMiss> = None;
    let mut misses = 0;
    let mut slew_intervals = BTreeSet::new();
    let mut load_intervals = BTreeSet::new();
    for (i, &slew_mid) in slew_mids.iter().enumerate() {
        for (j, &load_mid) in load_mids.iter().enumerate() {
            let mut missed = false;
            let (mut slew_bend, mut load_bend) = (0.0f64, 0.0f64);
            for (name, tables, points) in &groups {
                for (f, table_name) in FIGURES.iter().enumerate() {
                    // slowest of the group's states, simulated and tabulated
                    let at = |offset: usize| {
                        points
                            .iter()
                            .map(|p| figure(&p[offset], f))
                            .fold(f64::NEG_INFINITY, f64::max)
                    };
                    let mut table = tables[0][f].clone();
                    for other in &tables[1..] {
                        table = table.slowest(&other[f])?;
                    }
                    let simulated = at(grid_len + i * load_mids.len() + j);
                    let interpolated = table.bilinear(slew_mid, load_mid)?;
                    let miss = CentreMiss {
                        cell: cell.name,
                        group: name.clone(),
                        table: table_name,
                        slew: slew_mid,
                        load: load_mid,
                        simulated,
                        interpolated,
                    };
                    if half_bound_miss(simulated, interpolated) {
                        missed = true;
                    }
                    if worst.as_ref().is_none_or(|w| miss.ratio() > w.ratio()) {
                        worst = Some(miss);
                    }

                    // edges: along the slew at loads j and j+1, along the load at slews i and i+1
                    let grid = |a: usize, b: usize| table.values[a][b];
                    for b in [j, j + 1] {
                        let value = at(grid_len + centre_len + i * loads.len() + b);
                        slew_bend =
                            slew_bend.max(ratio(value, (grid(i, b) + grid(i + 1, b)) / 2.0));
                    }
                    for a in [i, i + 1] {
                        let value =
                            at(grid_len + centre_len + slew_edge_len + a * load_mids.len() + j);
                        load_bend =
                            load_bend.max(ratio(value, (grid(a, j) + grid(a, j + 1)) / 2.0));
                    }
                }
            }
            if missed {
                misses += 1;
                let (slew_split, load_split) = axes_to_split(slew_bend, load_bend);
                if slew_split {
                    slew_intervals.insert(i);
                }
                if load_split {
                    load_intervals.insert(j);
                }
            }
        }
    }
    Ok(CellRound {
        cell: cell.name,
        slews: slews.clone(),
        loads: loads.clone(),
        worst,
        misses,
        centres: centre_len,
        slew_intervals,
        load_intervals,
    })
}

/// Simulates one round of every cell and judges it.
fn run_round(
    setup: &DeckSetup,
    grid: &Grid,
    corner: &Corner,
    cells: &[&'static DriverCell],
    jobs: usize,
    folder: &Path,
) -> Result<Vec<CellRound>, Failure> {
    let mut specs = Vec::new();
    let mut sessions = Vec::new();
    let mut layout = Vec::new();
    for &cell in cells {
        let round = RoundPoints {
            slews: grid.slew_index(cell.name)?,
            loads: grid.load_index(cell.name, corner.name)?,
        };
        let plans = state_plans(cell)?;
        let k = window_k(grid, cell, corner)?;
        for plan in &plans {
            let arc = session(plan, round.all(), k);
            specs.push(arc_spec(&folder.join(plan.folder()), setup, &arc, STEPS)?);
            sessions.push(arc);
        }
        layout.push((cell, plans, round));
    }
    let outputs = run_specs(specs, jobs)?;
    let mut measured = Vec::new();
    for (output, arc) in outputs.iter().zip(&sessions) {
        measured.push(arc_figures(output, arc, setup.vdd, STEPS)?);
    }

    let mut rounds = Vec::new();
    let mut offset = 0;
    for (cell, plans, round) in &layout {
        let cell_measured = &measured[offset..offset + plans.len()];
        offset += plans.len();
        rounds.push(judge_cell(cell, plans, round, cell_measured)?);
    }
    Ok(rounds)
}

/// Largest move of any timing entry on the grid when the step is halved.
#[derive(Debug, Clone, PartialEq)]
pub struct StepMove {
    pub cell: &'static str,
    pub group: String,
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub coarse: f64,
    pub fine: f64,
}

impl StepMove {
    pub fn share(&self) -> f64 {
        (self.coarse - self.fine).abs() / self.fine.abs()
    }

    /// Within 1% or 0.1 ps of the run at half the step.
    pub fn settled(&self) -> bool {
        (self.coarse - self.fine).abs() <= (STEP_MOVE_SHARE * self.fine.abs()).max(STEP_MOVE_NS)
    }
}

/// Runs every session on the grid at `STEPS` and at half its largest step and tolerance, and
/// gives the entry
/// that moved most against its allowance.
fn step_check(
    setup: &DeckSetup,
    grid: &Grid,
    corner: &Corner,
    cells: &[&'static DriverCell],
    jobs: usize,
    folder: &Path,
) -> Result<(StepMove, usize), Failure> {
    let mut specs = Vec::new();
    let mut sessions = Vec::new();
    for &cell in cells {
        let slews = grid.slew_index(cell.name)?;
        let loads = grid.load_index(cell.name, corner.name)?;
        let k = window_k(grid, cell, corner)?;
        for plan in state_plans(cell)? {
            let arc = session(&plan, grid_points(&slews, &loads), k);
            for (name, steps) in [("coarse", STEPS), ("fine", STEPS.finer())] {
                let name = format!("{}_{name}", plan.folder());
                specs.push(arc_spec(&folder.join(name), setup, &arc, steps)?);
                sessions.push((plan.clone(), arc.clone(), steps));
            }
        }
    }
    let outputs = run_specs(specs, jobs)?;
    let mut worst: Option<StepMove> = None;
    let mut entries = 0;
    for (pair, runs) in outputs.chunks(2).zip(sessions.chunks(2)) {
        let (plan, arc, _) = &runs[0];
        let coarse = arc_figures(&pair[0], arc, setup.vdd, runs[0].2)?;
        let fine = arc_figures(&pair[1], arc, setup.vdd, runs[1].2)?;
        for ((c, f), &(slew, load)) in coarse.iter().zip(&fine).zip(&arc.points) {
            for (index, table) in FIGURES.iter().enumerate() {
                entries += 1;
                let candidate = StepMove {
                    cell: plan.cell.name,
                    group: plan.folder(),
                    table,
                    slew: slew * NS,
                    load: load * PF,
                    coarse: figure(c, index),
                    fine: figure(f, index),
                };
                let excess = |m: &StepMove| {
                    (m.coarse - m.fine).abs() / (STEP_MOVE_SHARE * m.fine.abs()).max(STEP_MOVE_NS)
                };
                if worst
                    .as_ref()
                    .is_none_or(|w| excess(&candidate) > excess(w))
                {
                    worst = Some(candidate);
                }
            }
        }
    }
    let worst = worst.ok_or_else(|| Failure::Run("the step check compared no entry".into()))?;
    Ok((worst, entries))
}

/// Runs the grid study at typ and writes the settled grid and its report.
pub fn study(
    inputs: &GridInputs,
    report: Option<&Path>,
    write: Option<&Path>,
) -> Result<(), Failure> {
    let corner = drivers::corner("typ")?;
    let original = Grid::read(&inputs.grid)?;
    let mut grid = original.clone();
    let cells = library_cells();
    let folder = inputs.build.join("runs/liberty_grid");
    std::fs::create_dir_all(&folder)
        .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
    let setup = deck_setup(corner, &inputs.kit, &folder)?;
    let before = spice::tally();

    let mut history: Vec<Vec<CellRound>> = Vec::new();
    let mut settled = false;
    for round in 1..=MAX_ROUNDS {
        let rounds = run_round(
            &setup,
            &grid,
            corner,
            &cells,
            inputs.jobs,
            &folder.join(format!("round_{round}")),
        )?;
        let misses: usize = rounds.iter().map(|r| r.misses).sum();
        println!("liberty grid: round {round}, {misses} grid cells past half the bound");
        let mut next = grid.clone();
        for cell_round in &rounds {
            if cell_round.misses == 0 {
                continue;
            }
            let cell = next
                .cells
                .iter_mut()
                .find(|c| c.name == cell_round.cell)
                .ok_or_else(|| Failure::Run(format!("{} is not in the grid", cell_round.cell)))?;
            cell.slew = refine(&cell.slew, &cell_round.slew_intervals)?;
            cell.load_x1 = refine(&cell.load_x1, &cell_round.load_intervals)?;
        }
        history.push(rounds);
        if misses == 0 {
            settled = true;
            break;
        }
        grid = next;
    }

    let (step, entries) = if settled {
        let found = step_check(
            &setup,
            &grid,
            corner,
            &cells,
            inputs.jobs,
            &folder.join("step"),
        )?;
        Some(found)
    } else {
        None
    }
    .map_or((None, 0), |(m, n)| (Some(m), n));
    let tally = spice::tally().since(before);

    let text = study_report(inputs, &history, settled, step.as_ref(), entries, &tally);
    let own = inputs.build.join("liberty_grid/report.md");
    if let Some(last) = history.last() {
        write_result(&inputs.build.join(CENTRES_FILE), &centres_csv(last))?;
    }
    write_result(&own, &text)?;
    if let Some(path) = report {
        write_result(path, &text)?;
    }
    if !settled {
        return Err(Failure::Run(format!(
            "the grid did not settle within {MAX_ROUNDS} rounds; see {}",
            own.display()
        )));
    }
    let step = step.expect("a settled study has a step check");
    if !step.settled() {
        return Err(Failure::Run(format!(
            "{} {} {} at {} ns, {} pF moved from {} ns to {} ns at half the step; see {}",
            step.cell,
            step.group,
            step.table,
            step.slew,
            step.load,
            step.coarse,
            step.fine,
            own.display()
        )));
    }

    grid.comment = settled_comment(&inputs.command, &original.comment);
    let target = write.unwrap_or(&inputs.grid);
    write_result(target, &grid.render())?;
    println!(
        "liberty grid: settled after {} rounds, reused {} runs, ran {}, written to {}",
        history.len(),
        tally.reused,
        tally.ran,
        target.display()
    );
    Ok(())
}

/// Comment of a settled grid file: the study's own lines over the comment of the starting grid,
/// which gave the k values.
pub fn settled_comment(command: &str, start: &[String]) -> Vec<String> {
    let mut comment = vec![
        "Index grid of Wulex's driver-cell Liberty".to_string(),
        format!(
            "Generated by `wulex study liberty-grid`; do not edit by hand. Run: `{command}`."
        ),
        format!("Each cell's load index is load_x1_pf scaled by k of {REFERENCE} over its own k at the corner, and never below load_x1_pf."),
        "A cell with k_from has no k_ohm of its own and takes, at every corner, the k of the cell that k_from names.".to_string(),
        "The k values come from the starting grid, and its comment, below its title, was:"
            .to_string(),
    ];
    comment.extend(
        start
            .iter()
            .skip(1)
            .map(|line| format!("  {}", line.trim_start())),
    );
    comment
}

fn study_report(
    inputs: &GridInputs,
    history: &[Vec<CellRound>],
    settled: bool,
    step: Option<&StepMove>,
    entries: usize,
    tally: &spice::Tally,
) -> String {
    let mut text = String::from("# Liberty grid study\n\n");
    text.push_str(&run_line("study liberty-grid", &inputs.command));
    writeln!(
        text,
        "\nEach round simulated, at typ, every pin and side state of the eight library cells on its grid, at the centre of every grid cell and at the midpoint of every edge, and compared the bilinear value of the four corners with the simulated centre for cell_rise, cell_fall, rise_transition and fall_transition, and for the slowest-state tables of pins with several states. A centre misses where the error exceeds 2.5% and 1 ps, half of the arcs bound. A missed grid cell gets the midpoint of each axis whose edge midpoints miss half the bound by themselves, or else of the axis whose edges bend more. The run reused {} runs and ran {}.\n",
        tally.reused, tally.ran
    )
    .unwrap();

    text.push_str("| round | cell | grid | centres past half the bound | worst centre | error | slew intervals split | load intervals split |\n|---|---|---|---|---|---|---|---|\n");
    for (number, rounds) in history.iter().enumerate() {
        for r in rounds {
            let worst = match &r.worst {
                Some(w) => (
                    format!(
                        "{} {} at {:.4} ns, {:.5} pF: {:.4} ns simulated, {:.4} ns interpolated",
                        w.group, w.table, w.slew, w.load, w.simulated, w.interpolated
                    ),
                    format!("{:+.2}% ({:+.2} ps)", w.error_pct(), w.error_ps()),
                ),
                None => ("none".to_string(), String::new()),
            };
            writeln!(
                text,
                "| {} | {} | {} by {} | {} of {} | {} | {} | {} | {} |",
                number + 1,
                r.cell,
                r.slews.len(),
                r.loads.len(),
                r.misses,
                r.centres,
                worst.0,
                worst.1,
                intervals(&r.slew_intervals, &r.slews),
                intervals(&r.load_intervals, &r.loads),
            )
            .unwrap();
        }
    }

    text.push_str("\n## Settled grid\n\n");
    if let Some(last) = history.last().filter(|_| settled) {
        text.push_str("| cell | slew index (ns) | load index at typ (pF) |\n|---|---|---|\n");
        for r in last {
            writeln!(
                text,
                "| {} | {} | {} |",
                r.cell,
                join(&r.slews),
                join(&r.loads)
            )
            .unwrap();
        }
    } else {
        writeln!(
            text,
            "The grid did not settle within {MAX_ROUNDS} rounds, so no grid was written."
        )
        .unwrap();
    }

    text.push_str("\n## Time step\n\n");
    match step {
        Some(m) => writeln!(
            text,
            "Every session of the settled grid was run again with half the largest step and half the truncation-error tolerance ({} steps per window and trtol {}, against {} and {}), over {entries} table entries. The entry that moved most against 1% or 0.1 ps is {} {} {} at {} ns, {} pF: {:.5} ns against {:.5} ns at the finer steps ({:.3}%), so the library's steps {}.\n",
            STEPS.finer().divisions,
            STEPS.finer().trtol,
            STEPS.divisions,
            STEPS.trtol,
            m.cell,
            m.group,
            m.table,
            m.slew,
            m.load,
            m.coarse,
            m.fine,
            100.0 * m.share(),
            if m.settled() { "stand" } else { "are too coarse" }
        )
        .unwrap(),
        None => text.push_str("Not run, because the grid did not settle.\n"),
    }
    text
}

/// The worst centre of each cell as CSV: cell, group, table, slew (ns), load (pF), simulated
/// and interpolated (ns), error (% and ps).
fn centres_csv(rounds: &[CellRound]) -> String {
    let mut text = String::from(
        "cell,group,table,slew_ns,load_pf,simulated_ns,interpolated_ns,error_pct,error_ps\n",
    );
    for round in rounds {
        if let Some(w) = &round.worst {
            writeln!(
                text,
                "{},{},{},{},{},{},{},{:.4},{:.4}",
                w.cell,
                w.group,
                w.table,
                w.slew,
                w.load,
                w.simulated,
                w.interpolated,
                w.error_pct(),
                w.error_ps()
            )
            .unwrap();
        }
    }
    text
}

fn intervals(list: &BTreeSet<usize>, index: &[f64]) -> String {
    if list.is_empty() {
        return "none".to_string();
    }
    list.iter()
        .map(|&i| format!("{}-{}", index[i], index[i + 1]))
        .collect::<Vec<_>>()
        .join(", ")
}

fn join(values: &[f64]) -> String {
    values
        .iter()
        .map(|v| format!("{v:.5}"))
        .collect::<Vec<_>>()
        .join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn axes_split_by_their_edges() {
        // each edge past half the bound alone splits its axis
        assert_eq!(axes_to_split(1.01, 0.2), (true, false));
        assert_eq!(axes_to_split(0.2, 1.01), (false, true));
        assert_eq!(axes_to_split(1.5, 1.2), (true, true));
        // otherwise the axis that bends more, in both orders
        assert_eq!(axes_to_split(0.99, 0.6), (true, false));
        assert_eq!(axes_to_split(0.6, 0.99), (false, true));
        assert_eq!(axes_to_split(0.0, 0.0), (false, true));
    }
}
