// Drivers bench

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::{clear_folder, finish, write_result, BenchInputs};
use crate::cells::pull::{read_topologies, simulate_pulls, Edge, PullFigures, PullRuns};
use crate::cells::topology::{Channel, Network};
use crate::cells::{
    deck_setup, ring_cells, ring_stages, run_times, short, simulate_cells, simulate_rings,
    CellPlan, CellRuns, RingRun, RingSettings,
};
use crate::drivers::{self, Corner, DriverCell, Kit, CELLS, REFERENCE};
use crate::effort::{self, DelayLine, EdgeCurrents, Effort};
use crate::error::Failure;
use crate::measure;
use crate::pending::{self, cell_key, parse_cell_key, DriverRow};
use crate::spice;
use crate::sta;

/// Fanouts of the fit.
pub const FIT_FANOUTS: [usize; 3] = [1, 2, 4];
/// Fanouts of the kit comparison.
pub const KIT_FANOUTS: [usize; 5] = [1, 2, 4, 6, 8];
/// Ring fanouts, none of them a fit point.
pub const RING_FANOUTS: [usize; 3] = [3, 6, 8];
/// Stress fanout of the study, which no gate covers.
pub const STRESS_FANOUT: usize = 12;
/// Line impedances of the launched step in ohm.
pub const IMPEDANCES: [f64; 5] = [25.0, 50.0, 75.0, 100.0, 150.0];
/// The reference inverter's two impedances that set 1 - e.
pub const SLOPE_IMPEDANCES: (f64, f64) = (25.0, 150.0);

/// Bound of every unseen-point error in percent, and the delay allowance in seconds.
pub const UNSEEN_PCT: f64 = 5.0;
pub const UNSEEN_DELAY: f64 = 2e-12;

/// Runs a corner makes: fanouts of chains and rings, and line impedances.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub chains: Vec<usize>,
    pub rings: Vec<usize>,
    pub impedances: Vec<f64>,
}

impl Sample {
    /// The CI sample: every point at typ, and at slow and fast the fit points, the rings at
    /// h = 6 and the resistance at 50 and 150 ohm.
    pub fn ci(corner: &Corner) -> Sample {
        if corner.name == "typ" {
            Sample {
                chains: KIT_FANOUTS.to_vec(),
                rings: RING_FANOUTS.to_vec(),
                impedances: IMPEDANCES.to_vec(),
            }
        } else {
            Sample {
                chains: FIT_FANOUTS.to_vec(),
                rings: vec![6],
                impedances: vec![50.0, 150.0],
            }
        }
    }

    /// Every point, with the stress rings at typ.
    pub fn full(corner: &Corner) -> Sample {
        let mut rings = RING_FANOUTS.to_vec();
        if corner.name == "typ" {
            rings.push(STRESS_FANOUT);
        }
        Sample {
            chains: KIT_FANOUTS.to_vec(),
            rings,
            impedances: IMPEDANCES.to_vec(),
        }
    }

    /// Impedances simulated for one cell: the sample's, and 1 - e's for the reference.
    fn impedances_of(&self, cell: &DriverCell) -> Vec<f64> {
        let mut list = self.impedances.clone();
        if cell.name == REFERENCE {
            list.extend([SLOPE_IMPEDANCES.0, SLOPE_IMPEDANCES.1]);
        }
        list.sort_by(f64::total_cmp);
        list.dedup();
        list
    }

    /// Capacitance, chain and launched-step runs of each cell.
    pub fn plans(&self, cells: &[&'static DriverCell]) -> Vec<CellPlan> {
        cells
            .iter()
            .map(|cell| CellPlan {
                cell,
                chains: self.chains.clone(),
                impedances: self.impedances_of(cell),
            })
            .collect()
    }
}

/// What a drivers run reads beyond the bench inputs.
#[derive(Debug, Clone)]
pub struct DriverOptions {
    /// Corner by name; under signoff, SIGNOFF_CORNER
    pub corner: Option<String>,
    /// Every point instead of the CI sample
    pub full: bool,
    pub kit: Kit,
}

/// A prediction at one point and its measured value.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub cell: &'static str,
    /// Fanout or Z0
    pub at: f64,
    pub model: f64,
    pub measured: f64,
}

impl Point {
    pub fn error_pct(&self) -> f64 {
        effort::error_pct(self.model, self.measured)
    }
}

/// Cells that the pending list leaves out of each row at `corner`, with their keys.
///
/// A reason must give the cell's measured error in percent.
pub fn listed_cells(
    rows: &[pending::Row],
    corner: &str,
) -> Result<BTreeMap<(DriverRow, &'static str), String>, Failure> {
    let mut listed = BTreeMap::new();
    for row in rows {
        let Some(parsed) = parse_cell_key(&row.key) else {
            continue;
        };
        let (cell, row_corner, bench_row) = parsed.map_err(Failure::Input)?;
        if !pending::has_percent(&row.reason) {
            return Err(Failure::Input(format!(
                "pending line {}: {} must give the measured error in percent",
                row.line, row.key
            )));
        }
        if row_corner == corner {
            listed.insert((bench_row, cell), row.key.clone());
        }
    }
    Ok(listed)
}

/// One row's verdict: the worst (or median) error over the judged cells, the listed cells
/// with their errors, and the points behind it.
#[derive(Debug, Clone, PartialEq)]
pub struct RowResult {
    pub row: DriverRow,
    /// Worst error in percent, by size with its sign, or the median size for the kit row
    pub figure: Option<f64>,
    pub judged_points: usize,
    /// Listed cells and their own worst error in percent
    pub listed: Vec<(&'static str, f64)>,
}

/// Judges a row over its points, leaving out the listed cells.
///
/// A listed cell whose own points all pass fails the bench, so that its row gets removed.
pub fn judge(
    row: DriverRow,
    points: &[Point],
    listed: &BTreeMap<(DriverRow, &'static str), String>,
    passes: impl Fn(&Point) -> bool,
) -> Result<RowResult, Failure> {
    let mut judged = Vec::new();
    let mut left_out: BTreeMap<&'static str, Vec<&Point>> = BTreeMap::new();
    for point in points {
        if listed.contains_key(&(row, point.cell)) {
            left_out.entry(point.cell).or_default().push(point);
        } else {
            judged.push(point);
        }
    }

    let mut listed_errors = Vec::new();
    for (cell, cell_points) in &left_out {
        let worst = worst_of(cell_points.iter().copied())
            .expect("a cell is left out only through one of its points");
        if cell_points.iter().all(|point| passes(point)) {
            return Err(Failure::Run(format!(
                "{cell} now passes {} (worst {worst:+.2}%), so remove its pending row {}",
                row.name(),
                listed[&(row, *cell)]
            )));
        }
        listed_errors.push((*cell, worst));
    }

    let figure = if row == DriverRow::KitMedian {
        let sizes: Vec<f64> = judged.iter().map(|p| p.error_pct().abs()).collect();
        if sizes.is_empty() {
            None
        } else {
            Some(measure::median(&sizes).map_err(|e| Failure::Run(e.0))?)
        }
    } else {
        worst_of(judged.iter().copied())
    };
    Ok(RowResult {
        row,
        figure,
        judged_points: judged.len(),
        listed: listed_errors,
    })
}

fn worst_of<'a>(points: impl Iterator<Item = &'a Point>) -> Option<f64> {
    effort::worst(points.map(Point::error_pct))
}

/// Whether a percent error passes the unseen-point bound.
pub fn within_bound(error_pct: f64) -> bool {
    error_pct.abs() <= UNSEEN_PCT
}

/// Whether a delay passes: within 5% or within 2 ps, whichever is larger.
pub fn delay_within_bound(point: &Point) -> bool {
    within_bound(point.error_pct()) || (point.model - point.measured).abs() <= UNSEEN_DELAY
}

/// The corner that SIGNOFF_CORNER names, if it is set. An empty value fails, because signoff
/// always sets it to a corner.
pub fn signoff_corner(value: Option<&str>) -> Result<Option<&'static Corner>, Failure> {
    match value {
        None => Ok(None),
        Some("") => Err(Failure::Input(format!(
            "SIGNOFF_CORNER is set but empty, and it must name one of the corners {}",
            corner_names()
        ))),
        Some(name) => drivers::corner(name).map(Some).map_err(|_| {
            Failure::Input(format!(
                "SIGNOFF_CORNER '{name}' is not one of the corners {}",
                corner_names()
            ))
        }),
    }
}

/// The corner that `given` (`--corner`) or `signoff` (SIGNOFF_CORNER) names, typ where neither
/// is given. Each must name a corner, and both the same one.
pub fn resolve_corner(
    given: Option<&str>,
    signoff: Option<&str>,
) -> Result<&'static Corner, Failure> {
    let from_signoff = signoff_corner(signoff)?;
    let from_option = match given {
        Some(name) => Some(drivers::corner(name).map_err(|_| {
            Failure::Input(format!(
                "--corner '{name}' is not one of the corners {}",
                corner_names()
            ))
        })?),
        None => None,
    };
    match (from_option, from_signoff) {
        (Some(given), Some(signoff)) if given.name != signoff.name => Err(Failure::Input(format!(
            "--corner {} differs from SIGNOFF_CORNER {}",
            given.name, signoff.name
        ))),
        (Some(corner), _) | (None, Some(corner)) => Ok(corner),
        (None, None) => drivers::corner("typ"),
    }
}

fn corner_names() -> String {
    drivers::CORNERS.map(|corner| corner.name).join(", ")
}

/// The value of SIGNOFF_CORNER, if it is set.
fn signoff_variable() -> Result<Option<String>, Failure> {
    match std::env::var("SIGNOFF_CORNER") {
        Ok(name) => Ok(Some(name)),
        Err(std::env::VarError::NotPresent) => Ok(None),
        Err(std::env::VarError::NotUnicode(name)) => Err(Failure::Input(format!(
            "SIGNOFF_CORNER {name:?} is not one of the corners {}",
            corner_names()
        ))),
    }
}

/// The corner of this run, from the option or from signoff, which must agree.
pub fn run_corner(options: &DriverOptions) -> Result<&'static Corner, Failure> {
    let signoff = signoff_variable()?;
    let corner = resolve_corner(options.corner.as_deref(), signoff.as_deref())?;
    if let Ok(vdd) = std::env::var("SIGNOFF_VDD") {
        let value: f64 = vdd
            .parse()
            .map_err(|_| Failure::Input(format!("SIGNOFF_VDD '{vdd}' is not a number")))?;
        if (value - corner.vdd).abs() > 1e-9 {
            return Err(Failure::Input(format!(
                "SIGNOFF_VDD {value} differs from corner {}'s {} V",
                corner.name, corner.vdd
            )));
        }
    }
    Ok(corner)
}

/// Fitted figures of every cell, tau from the reference inverter.
pub fn fit_efforts(
    runs: &[CellRuns],
) -> Result<BTreeMap<&'static str, (DelayLine, Effort)>, Failure> {
    let line_of = |runs: &CellRuns| {
        let points: Vec<(f64, f64)> = runs
            .chains
            .iter()
            .filter(|chain| FIT_FANOUTS.contains(&chain.h))
            .map(|chain| (chain.h as f64, chain.delay()))
            .collect();
        effort::fit_line(&points).map_err(|e| Failure::Run(format!("{}: {e}", runs.cell.name)))
    };
    let reference = runs
        .iter()
        .find(|r| r.cell.name == REFERENCE)
        .ok_or_else(|| Failure::Run(format!("the reference {REFERENCE} was not run")))?;
    let tau = line_of(reference)?.slope;

    let mut efforts = BTreeMap::new();
    for cell_runs in runs {
        let line = line_of(cell_runs)?;
        let effort = Effort::new(&line, tau, cell_runs.c_in)
            .map_err(|e| Failure::Run(format!("{}: {e}", cell_runs.cell.name)))?;
        efforts.insert(cell_runs.cell.name, (line, effort));
    }
    Ok(efforts)
}

/// 1 - e from the reference inverter's launched steps.
pub fn reference_slope(runs: &[CellRuns]) -> Result<f64, Failure> {
    let reference = runs
        .iter()
        .find(|r| r.cell.name == REFERENCE)
        .ok_or_else(|| Failure::Run(format!("the reference {REFERENCE} was not run")))?;
    let at = |z0: f64| {
        reference
            .launches
            .iter()
            .find(|launch| launch.z0 == z0)
            .map(|launch| (z0, launch.resistance()))
            .ok_or_else(|| Failure::Run(format!("{REFERENCE} has no launched step at {z0} ohm")))
    };
    effort::output_slope(at(SLOPE_IMPEDANCES.0)?, at(SLOPE_IMPEDANCES.1)?)
}

/// Resistance points: every cell at every Z0 except the reference's own slope points.
pub fn resistance_points(
    runs: &[CellRuns],
    efforts: &BTreeMap<&'static str, Effort>,
    slope: f64,
    impedances: &[f64],
) -> Vec<Point> {
    let mut points = Vec::new();
    for cell_runs in runs {
        let k = efforts[cell_runs.cell.name].k();
        for launch in &cell_runs.launches {
            let slope_point = cell_runs.cell.name == REFERENCE
                && (launch.z0 == SLOPE_IMPEDANCES.0 || launch.z0 == SLOPE_IMPEDANCES.1);
            if slope_point || !impedances.contains(&launch.z0) {
                continue;
            }
            points.push(Point {
                cell: cell_runs.cell.name,
                at: launch.z0,
                model: effort::resistance(k, slope, launch.z0),
                measured: launch.resistance(),
            });
        }
    }
    points
}

fn edge_currents(figures: &PullFigures) -> EdgeCurrents {
    EdgeCurrents {
        on: figures.rail,
        ramp: figures.ramp_mean,
    }
}

/// Scale of k for each cell, from the reference inverter's transistors stacked as the cell's
/// networks, against the reference's own networks.
pub fn stack_scales(pulls: &PullRuns) -> Result<BTreeMap<&'static str, f64>, Failure> {
    let reference = pulls.cell_stacks(REFERENCE)?.map(|f| edge_currents(&f));
    let mut scales = BTreeMap::new();
    for &cell in pulls.topologies.keys() {
        let own = pulls.cell_stacks(cell)?.map(|f| edge_currents(&f));
        let scale = effort::stack_scale(own, reference)
            .map_err(|e| Failure::Run(format!("{cell}: {e}")))?;
        scales.insert(cell, scale);
    }
    Ok(scales)
}

/// Stacked-resistance points at the same cells and impedances as the resistance row.
pub fn stack_points(
    resistances: &[Point],
    efforts: &BTreeMap<&'static str, Effort>,
    scales: &BTreeMap<&'static str, f64>,
    slope: f64,
) -> Result<Vec<Point>, Failure> {
    resistances
        .iter()
        .map(|point| {
            let scale = scales
                .get(point.cell)
                .ok_or_else(|| Failure::Run(format!("{} has no stack scale", point.cell)))?;
            Ok(Point {
                model: effort::stacked_resistance(efforts[point.cell].k(), *scale, slope, point.at),
                ..point.clone()
            })
        })
        .collect()
}

/// Everything the drivers bench found at one corner.
#[derive(Debug, Clone)]
pub struct CornerResult {
    pub corner: &'static Corner,
    pub runs: Vec<CellRuns>,
    pub lines: BTreeMap<&'static str, DelayLine>,
    pub efforts: BTreeMap<&'static str, Effort>,
    pub slope: f64,
    pub rings: Vec<Point>,
    pub stress: Vec<Point>,
    pub resistances: Vec<Point>,
    /// Pull-network sweeps of the cells and of the reference's stacks
    pub pulls: PullRuns,
    pub scales: BTreeMap<&'static str, f64>,
    pub stack_resistances: Vec<Point>,
    /// Resistance error of each cell and what its own sweeps account for
    pub causes: Vec<Cause>,
    /// Logical-effort delay against the kit's table
    pub kit: Vec<Point>,
    /// Logical-effort delay against the chain at fanouts off the fit
    pub delays: Vec<Point>,
    pub rows: Vec<RowResult>,
    pub runs_made: usize,
    /// Runs taken from kept runs instead of simulated
    pub runs_reused: usize,
    pub seconds: f64,
}

/// Simulates and judges one corner.
pub fn run_corner_sample(
    corner: &'static Corner,
    sample: &Sample,
    kit: &Kit,
    listed: &BTreeMap<(DriverRow, &'static str), String>,
    jobs: usize,
    folder: &Path,
) -> Result<CornerResult, Failure> {
    let started = std::time::Instant::now();
    let tally = spice::tally();
    clear_folder(folder)?;
    std::fs::create_dir_all(folder)
        .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
    let setup = deck_setup(corner, kit, folder)?;
    let runs_folder = folder.join("runs");
    println!(
        "drivers {}: capacitance, chain and launched-step runs of {} cells on {jobs} jobs",
        corner.name,
        CELLS.len()
    );
    let cells: Vec<&'static DriverCell> = CELLS.iter().collect();
    let topologies = read_topologies(&setup, &cells)?;
    let runs = simulate_cells(&setup, &sample.plans(&cells), jobs, &runs_folder)?;
    let mut runs_made = runs.iter().map(|r| 2 + r.chains.len()).sum::<usize>();
    println!(
        "drivers {}: DC sweeps of the pull networks of {} cells and of the stacks of {REFERENCE}",
        corner.name,
        cells.len()
    );
    let pulls = simulate_pulls(&setup, &cells, topologies, jobs, &runs_folder)?;
    runs_made += cells.len() + 1;

    // fit
    let fitted = fit_efforts(&runs)?;
    let efforts: BTreeMap<&'static str, Effort> =
        fitted.iter().map(|(name, (_, e))| (*name, *e)).collect();
    let lines: BTreeMap<&'static str, DelayLine> =
        fitted.iter().map(|(name, (l, _))| (*name, *l)).collect();
    for (name, effort) in &efforts {
        println!(
            "drivers {}: {name} tau {:.3} ps, g {:.3}, p {:.3}, C_in {:.3} fF, k {:.0} ohm",
            corner.name,
            effort.tau * 1e12,
            effort.g,
            effort.p,
            effort.c_in * 1e15,
            effort.k()
        );
    }

    // rings at fanouts that the fit never saw
    let mut ring_runs = Vec::new();
    for cell in CELLS.iter() {
        let cells = ring_cells(cell)?;
        for &h in &sample.rings {
            let stages = ring_stages(&cells, &efforts, h)?;
            ring_runs.push(RingRun {
                cell,
                h,
                predicted: effort::ring_frequency(&stages),
            });
        }
    }
    println!(
        "drivers {}: {} ring runs on {jobs} jobs",
        corner.name,
        ring_runs.len()
    );
    let frequencies = simulate_rings(&setup, &ring_runs, RingSettings::CI, jobs, &runs_folder)?;
    runs_made += frequencies.len();
    let mut rings = Vec::new();
    let mut stress = Vec::new();
    for (ring, measured) in ring_runs.iter().zip(frequencies) {
        let point = Point {
            cell: ring.cell.name,
            at: ring.h as f64,
            model: ring.predicted,
            measured,
        };
        if ring.h == STRESS_FANOUT {
            stress.push(point);
        } else {
            rings.push(point);
        }
    }

    // driver resistance
    let slope = reference_slope(&runs)?;
    let resistances = resistance_points(&runs, &efforts, slope, &sample.impedances);
    let scales = stack_scales(&pulls)?;
    let stack_resistances = stack_points(&resistances, &efforts, &scales, slope)?;
    let causes = causes(&pulls, &resistances)?;

    // logical-effort delays against the chains off the fit, and against the kit's tables
    let mut delays = Vec::new();
    let mut kit_points = Vec::new();
    let liberty = kit.liberty(corner);
    for cell_runs in &runs {
        let effort = efforts[cell_runs.cell.name];
        for chain in &cell_runs.chains {
            let model = effort.delay(chain.h as f64);
            if !FIT_FANOUTS.contains(&chain.h) {
                delays.push(Point {
                    cell: cell_runs.cell.name,
                    at: chain.h as f64,
                    model,
                    measured: chain.delay(),
                });
            }

            // the rising input's slew is that of the edge that makes an inverting output fall
            let (rising_input, falling_input) = if cell_runs.cell.inverting {
                (chain.slew_for_fall, chain.slew_for_rise)
            } else {
                (chain.slew_for_rise, chain.slew_for_fall)
            };
            let name = short(cell_runs.cell.name);
            let table = sta::kit_delay(
                &liberty,
                cell_runs.cell,
                rising_input,
                falling_input,
                chain.h as f64 * cell_runs.c_in,
                &folder.join(format!("sta/{name}_h{}", chain.h)),
            )?;
            kit_points.push(Point {
                cell: cell_runs.cell.name,
                at: chain.h as f64,
                model,
                measured: (table.rise_s + table.fall_s) / 2.0,
            });
        }
    }

    // rows
    let rows = vec![
        judge(DriverRow::RingFrequency, &rings, listed, |p| {
            within_bound(p.error_pct())
        })?,
        judge(DriverRow::Resistance, &resistances, listed, |p| {
            within_bound(p.error_pct())
        })?,
        judge(DriverRow::KitMedian, &kit_points, listed, |p| {
            p.error_pct().abs() <= KIT_MEDIAN_PCT
        })?,
        judge(DriverRow::RingStress, &stress, listed, |p| {
            within_bound(p.error_pct())
        })?,
        judge(
            DriverRow::StackResistance,
            &stack_resistances,
            listed,
            |p| within_bound(p.error_pct()),
        )?,
    ];

    Ok(CornerResult {
        corner,
        runs,
        lines,
        efforts,
        slope,
        rings,
        stress,
        resistances,
        pulls,
        scales,
        stack_resistances,
        causes,
        kit: kit_points,
        delays,
        rows,
        runs_made,
        runs_reused: spice::tally().since(tally).reused,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Bound of the kit median in percent, for plain netlists.
pub const KIT_MEDIAN_PCT: f64 = 25.0;

/// Corners of a run: all three for `--full` without `--corner`, else the one corner.
pub fn run_corners(options: &DriverOptions) -> Result<Vec<&'static Corner>, Failure> {
    if options.full && options.corner.is_none() {
        signoff_corner(signoff_variable()?.as_deref())?;
        Ok(drivers::CORNERS.iter().collect())
    } else {
        Ok(vec![run_corner(options)?])
    }
}

/// `wulex bench drivers`: the CI sample at one corner, or with `full` every point at the
/// given corner or at all three.
pub fn drivers(inputs: &BenchInputs, options: &DriverOptions) -> Result<(), Failure> {
    let corners = run_corners(options)?;
    let rows = pending::read(&inputs.pending)?;

    let mut results = Vec::new();
    for corner in corners {
        let sample = if options.full {
            Sample::full(corner)
        } else {
            Sample::ci(corner)
        };
        let listed = listed_cells(&rows, corner.name)?;
        let folder = inputs.build.join("drivers").join(corner.name);
        let result =
            run_corner_sample(corner, &sample, &options.kit, &listed, inputs.jobs, &folder)?;
        println!(
            "drivers {}: reused {} runs, ran {}",
            corner.name,
            result.runs_reused,
            result.runs_made - result.runs_reused
        );
        print!("{}", figure_lines(&result));
        write_result(&folder.join("fit.csv"), &fit_csv(&result))?;
        write_result(&folder.join("points.csv"), &points_csv(&result))?;
        write_result(&folder.join("launches.csv"), &launches_csv(&result))?;
        write_result(&folder.join("pull.csv"), &pull_csv(&result))?;
        write_result(&folder.join("pending_rows.txt"), &pending_rows(&result))?;
        let (times, total) = run_times(&folder.join("runs"))?;
        write_result(&folder.join("run_times.csv"), &times)?;
        println!(
            "drivers {}: {} runs in {:.0} s ({:.0} s of ngspice), results in {}",
            corner.name,
            result.runs_made,
            result.seconds,
            total,
            folder.display()
        );
        results.push(result);
    }

    let report = report(&results, &inputs.command, options.full);
    finish(
        &inputs.build,
        "drivers",
        &report,
        inputs.report.as_ref(),
        &[],
    )
}

/// Figures of one corner as `name = value` lines for signoff.
pub fn figure_lines(result: &CornerResult) -> String {
    let mut text = String::new();
    for row in &result.rows {
        let name = match row.row {
            DriverRow::RingFrequency => "ring_frequency_worst_error_pct",
            DriverRow::Resistance => "resistance_worst_error_pct",
            DriverRow::KitMedian => "kit_median_error_pct",
            DriverRow::RingStress => "ring_stress_worst_error_pct",
            DriverRow::StackResistance => "stack_resistance_worst_error_pct",
        };
        if let Some(figure) = row.figure {
            writeln!(text, "{name} = {:.4}", figure.abs()).unwrap();
        }
        if row.row != DriverRow::RingStress || row.judged_points > 0 {
            writeln!(text, "{}_points = {}", row.row.name(), row.judged_points).unwrap();
        }
        for (cell, error) in &row.listed {
            writeln!(
                text,
                "{}_listed_error_pct_{} = {error:.4}",
                row.row.name(),
                short(cell)
            )
            .unwrap();
        }
    }
    writeln!(text, "cells_fitted = {}", result.efforts.len()).unwrap();
    if let Some(worst) = effort::worst(result.delays.iter().map(Point::error_pct)) {
        writeln!(text, "delay_worst_error_pct = {:.4}", worst.abs()).unwrap();
    }
    writeln!(text, "output_slope = {:.6}", result.slope).unwrap();
    if let Some(reference) = result.efforts.get(REFERENCE) {
        writeln!(text, "tau_ps = {:.4}", reference.tau * 1e12).unwrap();
    }
    for (cell, effort) in &result.efforts {
        let name = short(cell);
        writeln!(text, "g_{name} = {:.4}", effort.g).unwrap();
        writeln!(text, "p_{name} = {:.4}", effort.p).unwrap();
        writeln!(text, "k_ohm_{name} = {:.1}", effort.k()).unwrap();
        writeln!(text, "c_in_ff_{name} = {:.4}", effort.c_in * 1e15).unwrap();
        let sizes: Vec<f64> = result
            .kit
            .iter()
            .filter(|p| p.cell == *cell)
            .map(|p| p.error_pct().abs())
            .collect();
        if let Ok(median) = measure::median(&sizes) {
            writeln!(text, "kit_median_error_pct_{name} = {median:.4}").unwrap();
        }
    }
    text
}

fn fit_csv(result: &CornerResult) -> String {
    let mut text = String::from("corner,cell,tau_s,g,p,c_in_f,k_ohm,slope_s,intercept_s\n");
    for (cell, effort) in &result.efforts {
        let line = result.lines[cell];
        writeln!(
            text,
            "{},{cell},{:e},{:.6},{:.6},{:e},{:.3},{:e},{:e}",
            result.corner.name,
            effort.tau,
            effort.g,
            effort.p,
            effort.c_in,
            effort.k(),
            line.slope,
            line.intercept
        )
        .unwrap();
    }
    text
}

fn launches_csv(result: &CornerResult) -> String {
    let mut text = String::from("corner,cell,z0_ohm,rise_ohm,fall_ohm,average_ohm\n");
    for cell_runs in &result.runs {
        for launch in &cell_runs.launches {
            writeln!(
                text,
                "{},{},{},{:.3},{:.3},{:.3}",
                result.corner.name,
                cell_runs.cell.name,
                launch.z0,
                launch.rise,
                launch.fall,
                launch.resistance()
            )
            .unwrap();
        }
    }
    text
}

fn pull_csv(result: &CornerResult) -> String {
    let mut text = String::from(
        "corner,network,edge,rail_a,swing_mean_a,ramp_mean_a,swing_ratio,ramp_ratio\n",
    );
    let mut line = |network: &str, figures: &PullFigures| {
        writeln!(
            text,
            "{},{network},{},{:e},{:e},{:e},{:.6},{:.6}",
            result.corner.name,
            figures.edge.name(),
            figures.rail,
            figures.swing_mean,
            figures.ramp_mean,
            figures.swing_ratio(),
            figures.ramp_ratio()
        )
        .unwrap();
    };
    for (cell, figures) in &result.pulls.cells {
        for edge in figures {
            line(cell, edge);
        }
    }
    for (stack, figures) in &result.pulls.stacks {
        line(&format!("{REFERENCE}_{}", stack.label()), figures);
    }
    text
}

fn points_csv(result: &CornerResult) -> String {
    let mut text = String::from("corner,kind,cell,at,model,measured,error_pct\n");
    for (kind, points) in [
        ("ring_hz", &result.rings),
        ("ring_stress_hz", &result.stress),
        ("resistance_ohm", &result.resistances),
        ("stack_resistance_ohm", &result.stack_resistances),
        ("kit_delay_s", &result.kit),
        ("chain_delay_s", &result.delays),
    ] {
        for point in points {
            writeln!(
                text,
                "{},{kind},{},{},{:e},{:e},{:.4}",
                result.corner.name,
                point.cell,
                point.at,
                point.model,
                point.measured,
                point.error_pct()
            )
            .unwrap();
        }
    }
    text
}

/// Pending rows for every cell that misses a row at this corner, as the bench would read them.
pub fn pending_rows(result: &CornerResult) -> String {
    let mut text = String::new();
    for (row, points, passes) in [
        (DriverRow::RingFrequency, &result.rings, UNSEEN_PCT),
        (DriverRow::Resistance, &result.resistances, UNSEEN_PCT),
        (DriverRow::KitMedian, &result.kit, KIT_MEDIAN_PCT),
        (DriverRow::RingStress, &result.stress, UNSEEN_PCT),
        (
            DriverRow::StackResistance,
            &result.stack_resistances,
            UNSEEN_PCT,
        ),
    ] {
        let mut cells: Vec<&str> = points.iter().map(|p| p.cell).collect();
        cells.dedup();
        for cell in cells {
            let own: Vec<&Point> = points.iter().filter(|p| p.cell == cell).collect();
            let Some(worst) = worst_of(own.iter().copied()) else {
                continue;
            };
            if worst.abs() <= passes {
                continue;
            }
            let at: Vec<String> = own
                .iter()
                .map(|p| match row {
                    DriverRow::Resistance | DriverRow::StackResistance => {
                        format!("{:+.1}% at {} ohm", p.error_pct(), p.at)
                    }
                    _ => format!("{:+.1}% at h = {}", p.error_pct(), p.at),
                })
                .collect();
            writeln!(
                text,
                "{}  The {} model of {cell} at {} misses by {worst:+.1}% ({}).",
                cell_key(cell, result.corner.name, row),
                row.name().replace('_', " "),
                result.corner.name,
                at.join(", ")
            )
            .unwrap();
        }
    }
    text
}

/// Short report of every corner that was run.
pub fn report(results: &[CornerResult], command: &str, full: bool) -> String {
    let mut text = String::from("# Drivers and logical effort\n\n");
    text.push_str(&crate::report::run_line("bench drivers", command));
    let scope = if full {
        "every fit and unseen point"
    } else {
        "the CI sample"
    };
    writeln!(text, "\nThis run covers {scope}. Errors are (model - ngspice)/ngspice, and the kit's delays are read through OpenSTA's report_dcalc.").unwrap();
    for result in results {
        corner_report(&mut text, result);
    }
    text
}

fn corner_report(text: &mut String, result: &CornerResult) {
    let corner = result.corner;
    writeln!(
        text,
        "\n## Corner {} ({}, {} V, {} C)\n\n{} runs in {:.0} s, {} of them taken from kept runs. 1 - e from {REFERENCE} is {:.4}.\n",
        corner.name,
        corner.process,
        corner.vdd,
        corner.temp,
        result.runs_made,
        result.seconds,
        result.runs_reused,
        result.slope
    )
    .unwrap();

    // figures of the rows
    text.push_str("| row | figure | judged points | cells left out (their worst error) |\n|---|---|---|---|\n");
    for row in &result.rows {
        let figure = row
            .figure
            .map(|f| format!("{:.2}%", f.abs()))
            .unwrap_or_else(|| "none".to_string());
        let listed: Vec<String> = row
            .listed
            .iter()
            .map(|(cell, error)| format!("{cell} ({error:+.1}%)"))
            .collect();
        writeln!(
            text,
            "| {} | {figure} | {} | {} |",
            row.row.name(),
            row.judged_points,
            if listed.is_empty() {
                "none".to_string()
            } else {
                listed.join(", ")
            }
        )
        .unwrap();
    }

    // fit
    text.push_str(
        "\n| cell | g | p | C_in (fF) | k (ohm) | k/ln 2 (ohm) |\n|---|---|---|---|---|---|\n",
    );
    for (cell, effort) in &result.efforts {
        writeln!(
            text,
            "| {cell} | {:.3} | {:.3} | {:.3} | {:.0} | {:.0} |",
            effort.g,
            effort.p,
            effort.c_in * 1e15,
            effort.k(),
            effort.k() / std::f64::consts::LN_2
        )
        .unwrap();
    }
    if let Some(reference) = result.efforts.get(REFERENCE) {
        writeln!(text, "\ntau is {:.3} ps.", reference.tau * 1e12).unwrap();
    }

    point_table(text, "Ring frequency", "h", "GHz", 1e-9, &result.rings);
    point_table(
        text,
        "Ring frequency at the stress fanout",
        "h",
        "GHz",
        1e-9,
        &result.stress,
    );
    point_table(
        text,
        "Logical-effort delay against the chain off the fit",
        "h",
        "ps",
        1e12,
        &result.delays,
    );
    point_table(
        text,
        "Logical-effort delay against the kit's table",
        "h",
        "ps",
        1e12,
        &result.kit,
    );

    // resistance with both edges
    if !result.resistances.is_empty() {
        text.push_str("\n### Driver resistance\n\n| cell | Z0 (ohm) | predicted (ohm) | launched (ohm) | rising output (ohm) | falling output (ohm) | error |\n|---|---|---|---|---|---|---|\n");
        for point in &result.resistances {
            let launch = result
                .runs
                .iter()
                .find(|r| r.cell.name == point.cell)
                .and_then(|r| r.launches.iter().find(|l| l.z0 == point.at));
            let (rise, fall) = launch
                .map(|l| (l.rise, l.fall))
                .unwrap_or((f64::NAN, f64::NAN));
            writeln!(
                text,
                "| {} | {} | {:.1} | {:.1} | {rise:.1} | {fall:.1} | {:+.2}% |",
                point.cell,
                point.at,
                point.model,
                point.measured,
                point.error_pct()
            )
            .unwrap();
        }
    }
    cause_tables(text, result);
}

// Describe a conducting network, as "3 PMOS, switching next to the rail".
fn network_text(network: &Network) -> String {
    let channel = match network.channel {
        Channel::N => "NMOS",
        Channel::P => "PMOS",
    };
    let series = network.series();
    let place = match network.switching {
        _ if series == 1 => String::new(),
        0 => ", switching next to the output".to_string(),
        index if index + 1 == series => ", switching next to the rail".to_string(),
        index => format!(", switching {} from the output", index + 1),
    };
    let gate = if network.gate_is_input {
        ""
    } else {
        ", gate on an inner node"
    };
    format!("{series} {channel}{place}{gate}")
}

/// Error of k - (1 - e) Z0 that the cell's own currents account for, in percent, if k
/// followed `mean` of each edge while the launched step follows the current at the rail.
pub fn accounted_error_pct(
    cell: &[PullFigures; 2],
    reference: &[PullFigures; 2],
    mean: fn(&PullFigures) -> f64,
) -> Result<f64, Failure> {
    let currents = |edges: &[PullFigures; 2]| {
        edges.map(|edge| EdgeCurrents {
            on: edge.rail,
            ramp: mean(&edge),
        })
    };
    let scale = effort::stack_scale(currents(cell), currents(reference))?;
    Ok(100.0 * (1.0 / scale - 1.0))
}

/// Each cell's resistance error beside the errors that its own means account for.
pub fn causes(pulls: &PullRuns, resistances: &[Point]) -> Result<Vec<Cause>, Failure> {
    let reference = pulls
        .cells
        .get(REFERENCE)
        .ok_or_else(|| Failure::Run(format!("the reference {REFERENCE} was not swept")))?;
    let mut causes = Vec::new();
    for (cell, figures) in &pulls.cells {
        let own = resistances.iter().filter(|p| p.cell == *cell);
        let Some(error) = worst_of(own) else {
            continue;
        };
        let topology = &pulls.topologies[cell];
        let comparable = topology.rise.gate_is_input && topology.fall.gate_is_input;
        causes.push(Cause {
            cell,
            error,
            swing: accounted_error_pct(figures, reference, |f| f.swing_mean)?,
            ramp: match comparable {
                true => Some(accounted_error_pct(figures, reference, |f| f.ramp_mean)?),
                false => None,
            },
        });
    }
    Ok(causes)
}

/// Points of error within which a mean accounts for a cell's resistance error.
pub const EXPLAINED_POINTS: f64 = 5.0;

/// A cell's resistance error and the errors that its own means account for, in percent.
/// `ramp` is `None` where the input sweep passes through a first stage.
#[derive(Debug, Clone, PartialEq)]
pub struct Cause {
    pub cell: &'static str,
    pub error: f64,
    pub swing: f64,
    pub ramp: Option<f64>,
}

/// Whether an accounted error explains a measured one, to within EXPLAINED_POINTS.
pub fn explains(accounted: f64, error: f64) -> bool {
    (accounted - error).abs() <= EXPLAINED_POINTS
}

fn cell_list(cells: &[&str]) -> String {
    match cells {
        [] => "none".to_string(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// What explains the errors of the cells that miss the resistance bound.
pub fn cause_sentence(causes: &[Cause]) -> String {
    let missing: Vec<&Cause> = causes
        .iter()
        .filter(|cause| !within_bound(cause.error))
        .collect();
    if missing.is_empty() {
        return "No cell misses the resistance bound, so no error needs a cause.".to_string();
    }
    let by = |test: &dyn Fn(&Cause) -> bool| {
        let cells: Vec<&str> = missing.iter().filter(|c| test(c)).map(|c| c.cell).collect();
        cells
    };
    let swing = by(&|c| explains(c.swing, c.error));
    let ramp = by(&|c| c.ramp.is_some_and(|ramp| explains(ramp, c.error)));
    let neither =
        by(&|c| !explains(c.swing, c.error) && !c.ramp.is_some_and(|ramp| explains(ramp, c.error)));
    let mut sentence = format!(
        "Of the cells that miss the resistance bound, the swing mean explains {} and the \
         input-ramp mean of the cell's own networks explains {}, each to within {EXPLAINED_POINTS} points of the error.",
        cell_list(&swing),
        cell_list(&ramp)
    );
    if !neither.is_empty() {
        sentence.push_str(&format!(" Neither explains {}.", cell_list(&neither)));
    }
    sentence
}

// Cause tables: each cell's networks, their current ratios, and the error they account for.
fn cause_tables(text: &mut String, result: &CornerResult) {
    let pulls = &result.pulls;
    let Some(reference) = pulls.cells.get(REFERENCE) else {
        return;
    };
    text.push_str("\n### Pull networks\n\n| cell | edge | conducting network | current at the rail (uA) | swing mean / rail | same of inv_1 | input-ramp mean / rail | same of inv_1 |\n|---|---|---|---|---|---|---|---|\n");
    for (cell, figures) in &pulls.cells {
        let topology = &pulls.topologies[cell];
        for (index, edge) in Edge::BOTH.iter().enumerate() {
            let network = match edge {
                Edge::Rise => &topology.rise,
                Edge::Fall => &topology.fall,
            };
            let own = &figures[index];
            let inv = &reference[index];
            writeln!(
                text,
                "| {cell} | {} | {} | {:.1} | {:.4} | {:.4} | {:.4} | {:.4} |",
                edge.name(),
                network_text(network),
                own.rail * 1e6,
                own.swing_ratio(),
                inv.swing_ratio(),
                own.ramp_ratio(),
                inv.ramp_ratio()
            )
            .unwrap();
        }
    }

    text.push_str("\n| cell | resistance error | accounted for by the swing mean | accounted for by the input-ramp mean |\n|---|---|---|---|\n");
    for cause in &result.causes {
        let ramp = cause.ramp.map_or_else(
            || "not comparable, gate on an inner node".to_string(),
            |ramp| format!("{ramp:+.2}%"),
        );
        writeln!(
            text,
            "| {} | {:+.2}% | {:+.2}% | {ramp} |",
            cause.cell, cause.error, cause.swing
        )
        .unwrap();
    }
    writeln!(text, "\n{}", cause_sentence(&result.causes)).unwrap();

    if result.stack_resistances.is_empty() {
        return;
    }
    text.push_str("\n### Stacked-cell resistance\n\n| cell | scale of k | Z0 (ohm) | predicted (ohm) | launched (ohm) | error |\n|---|---|---|---|---|---|\n");
    for point in &result.stack_resistances {
        writeln!(
            text,
            "| {} | {:.4} | {} | {:.1} | {:.1} | {:+.2}% |",
            point.cell,
            result.scales[point.cell],
            point.at,
            point.model,
            point.measured,
            point.error_pct()
        )
        .unwrap();
    }
}

fn point_table(text: &mut String, title: &str, at: &str, unit: &str, scale: f64, points: &[Point]) {
    if points.is_empty() {
        return;
    }
    writeln!(
        text,
        "\n### {title}\n\n| cell | {at} | predicted ({unit}) | measured ({unit}) | error |\n|---|---|---|---|---|"
    )
    .unwrap();
    for point in points {
        writeln!(
            text,
            "| {} | {} | {:.4} | {:.4} | {:+.2}% |",
            point.cell,
            point.at,
            point.model * scale,
            point.measured * scale,
            point.error_pct()
        )
        .unwrap();
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(cell: &'static str, at: f64, error_pct: f64) -> Point {
        Point {
            cell,
            at,
            model: 100.0 + error_pct,
            measured: 100.0,
        }
    }

    fn listing(
        text: &str,
        corner: &str,
    ) -> Result<BTreeMap<(DriverRow, &'static str), String>, Failure> {
        listed_cells(&pending::parse(text).unwrap(), corner)
    }

    #[test]
    fn worst_error_in_either_order() {
        let none = BTreeMap::new();
        let bound = |p: &Point| within_bound(p.error_pct());
        for points in [
            vec![
                point("sg13g2_inv_1", 3.0, 2.0),
                point("sg13g2_inv_8", 3.0, -4.0),
            ],
            vec![
                point("sg13g2_inv_8", 3.0, -4.0),
                point("sg13g2_inv_1", 3.0, 2.0),
            ],
        ] {
            let result = judge(DriverRow::RingFrequency, &points, &none, bound).unwrap();
            assert!((result.figure.unwrap() + 4.0).abs() < 1e-9);
            assert_eq!(result.judged_points, 2);
        }
    }

    #[test]
    fn cell_just_past_the_bound_fails_its_row() {
        assert!(within_bound(4.99));
        assert!(!within_bound(5.01));
        assert!(!within_bound(-5.01));
        let points = [point("sg13g2_nand2_1", 50.0, -5.01)];
        let result = judge(DriverRow::Resistance, &points, &BTreeMap::new(), |p| {
            within_bound(p.error_pct())
        })
        .unwrap();
        assert!(result.figure.unwrap().abs() > UNSEEN_PCT);
    }

    #[test]
    fn delay_allowance_of_two_picoseconds() {
        let small = Point {
            cell: "sg13g2_inv_1",
            at: 6.0,
            model: 21.9e-12,
            measured: 20e-12,
        };
        assert!(delay_within_bound(&small));
        let large = Point {
            cell: "sg13g2_inv_1",
            at: 6.0,
            model: 102.1e-12,
            measured: 100e-12,
        };
        assert!(delay_within_bound(&large));
        let past = Point {
            cell: "sg13g2_inv_1",
            at: 6.0,
            model: 22.1e-12,
            measured: 20e-12,
        };
        assert!(!delay_within_bound(&past));
    }

    #[test]
    fn listed_cell_is_left_out_and_reported() {
        let listed = listing(
            "cell:sg13g2_nor3_1/typ/resistance  reads -18.2% at 50 ohm\n",
            "typ",
        )
        .unwrap();
        let points = [
            point("sg13g2_inv_8", 50.0, 0.5),
            point("sg13g2_nor3_1", 50.0, -18.2),
        ];
        let result = judge(DriverRow::Resistance, &points, &listed, |p| {
            within_bound(p.error_pct())
        })
        .unwrap();
        assert!((result.figure.unwrap() - 0.5).abs() < 1e-9);
        assert_eq!(result.listed.len(), 1);
        assert_eq!(result.listed[0].0, "sg13g2_nor3_1");
        assert!((result.listed[0].1 + 18.2).abs() < 1e-9);

        // another corner's row does not apply
        let slow = listing("cell:sg13g2_nor3_1/slow/resistance  reads -18.2%\n", "typ").unwrap();
        assert!(slow.is_empty());
    }

    #[test]
    fn listed_cell_that_passes_fails_the_bench() {
        let listed = listing("cell:sg13g2_nor3_1/typ/resistance  reads -18.2%\n", "typ").unwrap();
        let points = [point("sg13g2_nor3_1", 50.0, -3.0)];
        let error = judge(DriverRow::Resistance, &points, &listed, |p| {
            within_bound(p.error_pct())
        })
        .unwrap_err();
        assert!(
            error
                .to_string()
                .contains("remove its pending row cell:sg13g2_nor3_1/typ/resistance"),
            "{error}"
        );
    }

    #[test]
    fn bad_cell_rows_fail() {
        for text in [
            "cell:nokit_inv_1/typ/resistance  reads -8.0%\n",
            "cell:sg13g2_inv_1/nokit/resistance  reads -8.0%\n",
            "cell:sg13g2_inv_1/typ/height  reads -8.0%\n",
            "cell:sg13g2_inv_1/typ  reads -8.0%\n",
            "cell:sg13g2_inv_1/typ/resistance  reads badly\n",
        ] {
            assert!(listing(text, "typ").is_err(), "{text}");
        }
    }

    #[test]
    fn stacked_row_takes_the_worst_cell_in_either_order() {
        let bound = |p: &Point| within_bound(p.error_pct());
        for points in [
            vec![
                point("sg13g2_nand2_1", 50.0, -0.6),
                point("sg13g2_a21oi_1", 50.0, 4.2),
            ],
            vec![
                point("sg13g2_a21oi_1", 50.0, 4.2),
                point("sg13g2_nand2_1", 50.0, -0.6),
            ],
        ] {
            let result =
                judge(DriverRow::StackResistance, &points, &BTreeMap::new(), bound).unwrap();
            assert!((result.figure.unwrap() - 4.2).abs() < 1e-9);
        }

        // a cell just past 5% sets the figure past the bound
        let points = [
            point("sg13g2_nand2_1", 50.0, -0.6),
            point("sg13g2_xnor2_1", 150.0, 5.01),
        ];
        let result = judge(DriverRow::StackResistance, &points, &BTreeMap::new(), bound).unwrap();
        assert!(result.figure.unwrap() > UNSEEN_PCT);

        // the old row's listing leaves no cell out of the new one
        let listed = listing(
            "cell:sg13g2_xnor2_1/typ/resistance  reads -18.4% at 50 ohm\n",
            "typ",
        )
        .unwrap();
        let result = judge(DriverRow::StackResistance, &points, &listed, bound).unwrap();
        assert_eq!(result.judged_points, 2);
        let listed = listing(
            "cell:sg13g2_xnor2_1/typ/stack_resistance  reads +5.0% at 150 ohm\n",
            "typ",
        )
        .unwrap();
        let result = judge(DriverRow::StackResistance, &points, &listed, bound).unwrap();
        assert_eq!(result.judged_points, 1);
    }

    #[test]
    fn stacked_points_scale_k_of_their_cell() {
        let effort = |g: f64| Effort {
            tau: 10e-12,
            g,
            p: 1.0,
            c_in: 2e-15,
        };
        let efforts = BTreeMap::from([
            ("sg13g2_inv_1", effort(1.0)),
            ("sg13g2_nor3_1", effort(2.0)),
        ]);
        let scales = BTreeMap::from([("sg13g2_inv_1", 1.0), ("sg13g2_nor3_1", 1.25)]);
        let resistances = vec![
            Point {
                cell: "sg13g2_inv_1",
                at: 50.0,
                model: 0.0,
                measured: 4900.0,
            },
            Point {
                cell: "sg13g2_nor3_1",
                at: 150.0,
                model: 0.0,
                measured: 12000.0,
            },
        ];
        let points = stack_points(&resistances, &efforts, &scales, 0.8).unwrap();

        // k is 5000 ohm and 10000 ohm
        assert!((points[0].model - (5000.0 - 40.0)).abs() < 1e-6);
        assert!((points[1].model - (12500.0 - 120.0)).abs() < 1e-6);
        assert_eq!(points[1].measured, 12000.0);

        // a cell without a scale fails
        let partial = BTreeMap::from([("sg13g2_inv_1", 1.0)]);
        assert!(stack_points(&resistances, &efforts, &partial, 0.8).is_err());
    }

    #[test]
    fn accounted_error_by_hand() {
        let figures = |rail: f64, mean: f64, edge: Edge| PullFigures {
            edge,
            rail,
            swing_mean: mean,
            ramp_mean: mean,
        };
        let reference = [
            figures(100e-6, 50e-6, Edge::Rise),
            figures(100e-6, 50e-6, Edge::Fall),
        ];
        assert!(
            accounted_error_pct(&reference, &reference, |f| f.ramp_mean)
                .unwrap()
                .abs()
                < 1e-9
        );

        // one edge whose mean holds at 0.625 of its rail: (1/62.5 + 1/50) / (2/100) = 1.8
        // against the reference's 2, so the model reads 10% low
        let cell = [
            figures(100e-6, 62.5e-6, Edge::Rise),
            figures(100e-6, 50e-6, Edge::Fall),
        ];
        let error = accounted_error_pct(&cell, &reference, |f| f.ramp_mean).unwrap();
        assert!((error + 10.0).abs() < 1e-9, "{error}");
    }

    #[test]
    fn cause_just_past_five_points_is_not_explained() {
        assert!(explains(-13.01, -18.0));
        assert!(!explains(-12.99, -18.0));
        assert!(!explains(-23.01, -18.0));
        let cause = |cell, error, swing, ramp| Cause {
            cell,
            error,
            swing,
            ramp,
        };
        let causes = [
            cause("sg13g2_inv_1", 0.4, 0.0, Some(0.0)),
            cause("sg13g2_nand2_1", -8.0, -1.4, Some(-7.4)),
            cause("sg13g2_nor3_1", -17.4, -2.7, Some(-28.1)),
            cause("sg13g2_mux2_1", -14.0, 0.0, None),
        ];
        let sentence = cause_sentence(&causes);
        assert!(
            sentence.contains("the swing mean explains none"),
            "{sentence}"
        );
        assert!(sentence.contains("explains sg13g2_nand2_1,"), "{sentence}");
        assert!(
            sentence.contains("Neither explains sg13g2_nor3_1 and sg13g2_mux2_1."),
            "{sentence}"
        );

        // the same in the other order, and a set with no miss
        let mut reversed = causes.to_vec();
        reversed.reverse();
        assert!(cause_sentence(&reversed).contains("sg13g2_mux2_1 and sg13g2_nor3_1"));
        assert!(cause_sentence(&causes[..1]).starts_with("No cell misses"));
    }

    #[test]
    fn kit_row_takes_the_median_size() {
        let points = [
            point("sg13g2_inv_1", 1.0, -4.0),
            point("sg13g2_inv_1", 2.0, 30.0),
            point("sg13g2_inv_1", 4.0, -6.0),
        ];
        let result = judge(DriverRow::KitMedian, &points, &BTreeMap::new(), |p| {
            p.error_pct().abs() <= KIT_MEDIAN_PCT
        })
        .unwrap();
        assert!((result.figure.unwrap() - 6.0).abs() < 1e-9);
    }

    #[test]
    fn corner_comes_from_the_option_or_signoff() {
        let name = |given, signoff| resolve_corner(given, signoff).map(|corner| corner.name);
        assert_eq!(name(None, None).unwrap(), "typ");
        assert_eq!(name(Some("slow"), None).unwrap(), "slow");
        assert_eq!(name(None, Some("fast")).unwrap(), "fast");
        assert_eq!(name(Some("slow"), Some("slow")).unwrap(), "slow");
        for (given, signoff) in [("slow", "fast"), ("fast", "slow")] {
            let error = name(Some(given), Some(signoff)).unwrap_err().to_string();
            assert_eq!(
                error,
                format!("--corner {given} differs from SIGNOFF_CORNER {signoff}")
            );
        }
    }

    #[test]
    fn bad_corner_names_its_source() {
        let message = |given, signoff| resolve_corner(given, signoff).unwrap_err().to_string();
        assert_eq!(
            message(None, Some("nokit")),
            "SIGNOFF_CORNER 'nokit' is not one of the corners typ, slow, fast"
        );
        assert_eq!(
            message(Some("typ"), Some("nokit")),
            "SIGNOFF_CORNER 'nokit' is not one of the corners typ, slow, fast"
        );
        assert_eq!(
            message(None, Some("")),
            "SIGNOFF_CORNER is set but empty, and it must name one of the corners typ, slow, fast"
        );
        assert_eq!(
            message(Some("typ"), Some("")),
            "SIGNOFF_CORNER is set but empty, and it must name one of the corners typ, slow, fast"
        );
        assert_eq!(
            message(Some("nokit"), None),
            "--corner 'nokit' is not one of the corners typ, slow, fast"
        );
        assert_eq!(
            message(Some("nokit"), Some("typ")),
            "--corner 'nokit' is not one of the corners typ, slow, fast"
        );
        assert_eq!(
            message(Some(""), None),
            "--corner '' is not one of the corners typ, slow, fast"
        );
    }
}
