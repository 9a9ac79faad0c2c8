// Drivers bench

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::{clear_folder, printed, write_result, BenchInputs};
use crate::drivers::{self, Corner, DriverCell, Kit, CELLS, REFERENCE};
use crate::effort::{self, DelayLine, Effort, RingStage};
use crate::error::Failure;
use crate::measure::{self, Waveform};
use crate::pending;
use crate::spice::{self, DeckSetup, Pulse, RunOutput, RunSpec, RING_DATA, RING_STAGES};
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

/// Everything measured for one cell at one corner.
#[derive(Debug, Clone)]
pub struct CellRuns {
    pub cell: &'static DriverCell,
    pub c_in: f64,
    pub chains: Vec<Chain>,
    pub launches: Vec<Launch>,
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

/// Rows of the drivers bench, each judged over the cells that the pending list does not name.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Row {
    RingFrequency,
    Resistance,
    KitMedian,
    RingStress,
}

impl Row {
    pub const ALL: [Row; 4] = [
        Row::RingFrequency,
        Row::Resistance,
        Row::KitMedian,
        Row::RingStress,
    ];

    /// Name in pending keys and the report.
    pub fn name(&self) -> &'static str {
        match self {
            Row::RingFrequency => "ring_frequency",
            Row::Resistance => "resistance",
            Row::KitMedian => "kit_median",
            Row::RingStress => "ring_stress",
        }
    }

    pub fn parse(name: &str) -> Option<Row> {
        Row::ALL.into_iter().find(|row| row.name() == name)
    }
}

/// Prefix of a pending key that leaves one cell out of one row at one corner:
/// `cell:CELL/CORNER/ROW`.
pub const CELL_PREFIX: &str = "cell:";

/// Key of a cell left out of a row at a corner.
pub fn cell_key(cell: &str, corner: &str, row: Row) -> String {
    format!("{CELL_PREFIX}{cell}/{corner}/{}", row.name())
}

/// Cell, corner and row of a `cell:` key, or `None` for another key.
pub fn parse_cell_key(key: &str) -> Option<Result<(&'static str, &'static str, Row), String>> {
    let rest = key.strip_prefix(CELL_PREFIX)?;
    let parts: Vec<&str> = rest.split('/').collect();
    let parsed = match parts.as_slice() {
        [cell, corner, row] => drivers::cell(cell)
            .map_err(|e| e.to_string())
            .and_then(|cell| {
                drivers::corner(corner)
                    .map(|corner| (cell.name, corner.name))
                    .map_err(|e| e.to_string())
            })
            .and_then(|(cell, corner)| {
                Row::parse(row)
                    .map(|row| (cell, corner, row))
                    .ok_or_else(|| format!("'{row}' is not a row of the drivers bench"))
            }),
        _ => Err(format!("{key} is not {CELL_PREFIX}CELL/CORNER/ROW")),
    };
    Some(parsed.map_err(|e| format!("pending key {key}: {e}")))
}

/// Cells that the pending list leaves out of each row at `corner`, with their keys.
///
/// A reason must give the cell's measured error in percent.
pub fn listed_cells(
    rows: &[pending::Row],
    corner: &str,
) -> Result<BTreeMap<(Row, &'static str), String>, Failure> {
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
    pub row: Row,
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
    row: Row,
    points: &[Point],
    listed: &BTreeMap<(Row, &'static str), String>,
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

    let figure = if row == Row::KitMedian {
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

/// The corner of this run, from the option or from signoff, which must agree.
pub fn run_corner(options: &DriverOptions) -> Result<&'static Corner, Failure> {
    let from_signoff = std::env::var("SIGNOFF_CORNER").ok();
    let name = match (&options.corner, &from_signoff) {
        (Some(given), Some(signoff)) if given != signoff => {
            return Err(Failure::Input(format!(
                "--corner {given} differs from SIGNOFF_CORNER {signoff}"
            )))
        }
        (Some(given), _) => given.clone(),
        (None, Some(signoff)) => signoff.clone(),
        (None, None) => "typ".to_string(),
    };
    let corner = drivers::corner(&name)?;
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

fn template(error: spice::TemplateError) -> Failure {
    Failure::Run(format!("deck: {error}"))
}

// Chain and capacitance windows are long enough for the slowest cell at the slow corner,
// and every run checks that its output settled, so a short window fails instead of reading low.
const EDGE_AT: f64 = 100e-12;
const RAMP: f64 = 50e-12;
const STEP: f64 = 1e-12;
const CAP_WINDOW: f64 = 1.5e-9;
const LAUNCH_WINDOW: f64 = 1.5e-9;
const LAUNCH_STEP: f64 = 5e-12;

/// Half-period of a chain's input pulse at fanout h.
fn chain_window(h: usize) -> f64 {
    1.0e-9 + 0.25e-9 * h as f64
}

/// Settled output: within 1% of the supply of its rail.
const SETTLED_SHARE: f64 = 0.01;
/// Launched step moved by less than this share between its two reads.
const LAUNCH_SETTLED: f64 = 1e-3;
/// Fanout of the load while C_in is measured.
const CAP_FANOUT: usize = 4;

#[derive(Debug, Clone)]
enum Job {
    Cap(usize),
    Chain(usize, usize),
    Launch(usize, Vec<f64>),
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

pub(super) fn check_supply(output: &RunOutput, vdd: f64) -> Result<(), Failure> {
    let supply = printed(output, "supply")?;
    if (supply - vdd).abs() > 1e-6 * vdd {
        return Err(Failure::Run(format!(
            "the supply reads {supply} V in {}, but the corner's is {vdd} V",
            output.log.display()
        )));
    }
    Ok(())
}

// Fail unless the output sits at the given rail, to 1% of the supply.
pub(super) fn check_settled(
    output: &RunOutput,
    name: &str,
    high: bool,
    vdd: f64,
) -> Result<(), Failure> {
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

/// Input capacitance from the charges through the input over both edges.
pub fn input_capacitance(output: &RunOutput, cell: &DriverCell, vdd: f64) -> Result<f64, Failure> {
    check_supply(output, vdd)?;
    check_settled(output, "settled_rise", !cell.inverting, vdd)?;
    check_settled(output, "settled_fall", cell.inverting, vdd)?;
    let rise = printed(output, "charge_rise")?;
    let fall = printed(output, "charge_fall")?;

    // the source delivers charge on the rising edge, so the sense current is positive into the cell
    if !(rise > 0.0 && fall < 0.0) {
        return Err(Failure::Run(format!(
            "input charges {rise:e} C (rising) and {fall:e} C (falling) in {} have the wrong signs",
            output.log.display()
        )));
    }
    Ok((rise - fall) / (2.0 * vdd))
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

/// Ring frequency of a ring run's waveform.
pub fn ring_figure(dir: &Path, vdd: f64, settings: RingSettings) -> Result<f64, Failure> {
    let waveform = Waveform::read_wrdata(&dir.join(RING_DATA)).map_err(|e| Failure::Run(e.0))?;
    measure::oscillation_frequency(&waveform, vdd / 2.0, settings.settle, settings.periods)
        .map_err(|e| Failure::Run(format!("{}: {}", dir.display(), e.0)))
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
    /// Logical-effort delay against the kit's table
    pub kit: Vec<Point>,
    /// Logical-effort delay against the chain at fanouts off the fit
    pub delays: Vec<Point>,
    pub rows: Vec<RowResult>,
    pub runs_made: usize,
    pub seconds: f64,
}

/// Input capacitance, chains and launched steps of each cell, run `jobs` at a time.
pub fn simulate_cells(
    setup: &DeckSetup,
    cells: &[&'static DriverCell],
    sample: &Sample,
    jobs: usize,
    folder: &Path,
) -> Result<Vec<CellRuns>, Failure> {
    let mut jobs_list = Vec::new();
    let mut specs = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let name = short(cell.name);
        specs.push(
            spice::input_cap_spec(
                &folder.join(format!("cap_{name}")),
                setup,
                cell,
                CAP_FANOUT,
                &pulse(CAP_WINDOW, STEP),
            )
            .map_err(template)?,
        );
        jobs_list.push(Job::Cap(index));
        for &h in &sample.chains {
            specs.push(
                spice::chain_spec(
                    &folder.join(format!("chain_{name}_h{h}")),
                    setup,
                    cell,
                    h,
                    &pulse(chain_window(h), STEP),
                )
                .map_err(template)?,
            );
            jobs_list.push(Job::Chain(index, h));
        }
        let impedances = sample.impedances_of(cell);
        specs.push(launch(
            setup,
            cell,
            &impedances,
            &folder.join(format!("launch_{name}")),
        )?);
        jobs_list.push(Job::Launch(index, impedances));
    }
    let outputs = run_specs(specs, jobs)?;

    let vdd = setup.vdd;
    let mut runs: Vec<CellRuns> = cells
        .iter()
        .map(|cell| CellRuns {
            cell,
            c_in: 0.0,
            chains: Vec::new(),
            launches: Vec::new(),
        })
        .collect();
    for (job, output) in jobs_list.iter().zip(&outputs) {
        match job {
            Job::Cap(index) => runs[*index].c_in = input_capacitance(output, cells[*index], vdd)?,
            Job::Chain(index, h) => {
                runs[*index]
                    .chains
                    .push(chain_figures(output, cells[*index], *h, vdd)?)
            }
            Job::Launch(index, impedances) => {
                runs[*index].launches = launch_figures(output, impedances, vdd)?
            }
        }
    }
    Ok(runs)
}

/// The launched-step run of one cell into each of `impedances`.
pub fn launch(
    setup: &DeckSetup,
    cell: &DriverCell,
    impedances: &[f64],
    dir: &Path,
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

/// Simulates and judges one corner.
pub fn run_corner_sample(
    corner: &'static Corner,
    sample: &Sample,
    kit: &Kit,
    listed: &BTreeMap<(Row, &'static str), String>,
    jobs: usize,
    folder: &Path,
) -> Result<CornerResult, Failure> {
    let started = std::time::Instant::now();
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
    let runs = simulate_cells(&setup, &cells, sample, jobs, &runs_folder)?;
    let mut runs_made = runs.iter().map(|r| 2 + r.chains.len()).sum::<usize>();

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
    let settings = RingSettings::CI;
    let mut ring_specs = Vec::new();
    let mut ring_jobs = Vec::new();
    for cell in CELLS.iter() {
        let name = cell.name.trim_start_matches("sg13g2_");
        let cells = ring_cells(cell)?;
        for &h in &sample.rings {
            let stages = ring_stages(&cells, &efforts, h)?;
            let predicted = effort::ring_frequency(&stages);
            let spec = ring_spec(
                &runs_folder.join(format!("ring_{name}_h{h}")),
                &setup,
                &cells,
                h,
                predicted,
                settings,
            )?;
            ring_specs.push(spec);
            ring_jobs.push((cell.name, h, predicted));
        }
    }
    println!(
        "drivers {}: {} ring runs on {jobs} jobs",
        corner.name,
        ring_specs.len()
    );
    let ring_outputs = run_specs(ring_specs.clone(), jobs)?;
    runs_made += ring_outputs.len();
    let mut rings = Vec::new();
    let mut stress = Vec::new();
    for ((cell, h, predicted), (spec, output)) in
        ring_jobs.iter().zip(ring_specs.iter().zip(&ring_outputs))
    {
        check_supply(output, corner.vdd)?;
        let measured = ring_figure(&spec.dir, corner.vdd, settings)?;
        let point = Point {
            cell,
            at: *h as f64,
            model: *predicted,
            measured,
        };
        if *h == STRESS_FANOUT {
            stress.push(point);
        } else {
            rings.push(point);
        }
    }

    // driver resistance
    let slope = reference_slope(&runs)?;
    let resistances = resistance_points(&runs, &efforts, slope, &sample.impedances);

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
            let name = cell_runs.cell.name.trim_start_matches("sg13g2_");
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
        judge(Row::RingFrequency, &rings, listed, |p| {
            within_bound(p.error_pct())
        })?,
        judge(Row::Resistance, &resistances, listed, |p| {
            within_bound(p.error_pct())
        })?,
        judge(Row::KitMedian, &kit_points, listed, |p| {
            p.error_pct().abs() <= KIT_MEDIAN_PCT
        })?,
        judge(Row::RingStress, &stress, listed, |p| {
            within_bound(p.error_pct())
        })?,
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
        kit: kit_points,
        delays,
        rows,
        runs_made,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Bound of the kit median in percent, for plain netlists.
pub const KIT_MEDIAN_PCT: f64 = 25.0;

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

// Run a batch and leave each run's time in its folder, for the corner's list of run times.
fn run_specs(specs: Vec<RunSpec>, jobs: usize) -> Result<Vec<RunOutput>, Failure> {
    let folders: Vec<PathBuf> = specs.iter().map(|spec| spec.dir.clone()).collect();
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;
    for (folder, output) in folders.iter().zip(&outputs) {
        let seconds = format!("{:.3}\n", output.elapsed.as_secs_f64());
        write_result(&folder.join(ELAPSED_FILE), &seconds)?;
    }
    Ok(outputs)
}

const ELAPSED_FILE: &str = "elapsed_s.txt";

fn entry_name(path: &Path) -> Result<String, Failure> {
    path.file_name()
        .map(|name| name.to_string_lossy().to_string())
        .ok_or_else(|| Failure::Run(format!("{} has no folder name", path.display())))
}

/// Run folders of a corner and their times, longest first, with the total.
fn run_times(runs_folder: &Path) -> Result<(String, f64), Failure> {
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

/// Corners of a run: all three for `--full` without `--corner`, else the one corner.
pub fn run_corners(options: &DriverOptions) -> Result<Vec<&'static Corner>, Failure> {
    if options.full && options.corner.is_none() {
        Ok(drivers::CORNERS.iter().collect())
    } else {
        Ok(vec![run_corner(options)?])
    }
}

/// Rows of the committed open-item list.
pub fn pending_rows_of(list: &Path) -> Result<Vec<pending::Row>, Failure> {
    let text = std::fs::read_to_string(list)
        .map_err(|e| Failure::Input(format!("can't read {}: {e}", list.display())))?;
    pending::parse(&text).map_err(|e| Failure::Input(format!("{}: {e}", list.display())))
}

/// `wulex bench drivers`: the CI sample at one corner, or with `full` every point at the
/// given corner or at all three.
pub fn drivers(inputs: &BenchInputs, options: &DriverOptions) -> Result<(), Failure> {
    let corners = run_corners(options)?;
    let rows = pending_rows_of(&inputs.pending)?;

    let mut results = Vec::new();
    for corner in corners {
        let sample = if options.full {
            Sample::full(corner)
        } else {
            Sample::ci(corner)
        };
        let listed = listed_cells(&rows, corner.name)?;
        let folder = inputs.build.join("drivers").join(corner.name);
        let before = spice::tally();
        let result =
            run_corner_sample(corner, &sample, &options.kit, &listed, inputs.jobs, &folder)?;
        println!("drivers {}: {}", corner.name, spice::tally().since(before));
        print!("{}", figure_lines(&result));
        write_result(&folder.join("fit.csv"), &fit_csv(&result))?;
        write_result(&folder.join("points.csv"), &points_csv(&result))?;
        write_result(&folder.join("launches.csv"), &launches_csv(&result))?;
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
    let path = inputs.build.join("drivers/report.md");
    write_result(&path, &report)?;
    if let Some(copy) = &inputs.report {
        write_result(copy, &report)?;
    }
    Ok(())
}

/// Figures of one corner as `name = value` lines for signoff.
pub fn figure_lines(result: &CornerResult) -> String {
    let mut text = String::new();
    for row in &result.rows {
        let name = match row.row {
            Row::RingFrequency => "ring_frequency_worst_error_pct",
            Row::Resistance => "resistance_worst_error_pct",
            Row::KitMedian => "kit_median_error_pct",
            Row::RingStress => "ring_stress_worst_error_pct",
        };
        if let Some(figure) = row.figure {
            writeln!(text, "{name} = {:.4}", figure.abs()).unwrap();
        }
        if row.row != Row::RingStress || row.judged_points > 0 {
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

fn short(cell: &str) -> &str {
    cell.trim_start_matches("sg13g2_")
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

fn points_csv(result: &CornerResult) -> String {
    let mut text = String::from("corner,kind,cell,at,model,measured,error_pct\n");
    for (kind, points) in [
        ("ring_hz", &result.rings),
        ("ring_stress_hz", &result.stress),
        ("resistance_ohm", &result.resistances),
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
        (Row::RingFrequency, &result.rings, UNSEEN_PCT),
        (Row::Resistance, &result.resistances, UNSEEN_PCT),
        (Row::KitMedian, &result.kit, KIT_MEDIAN_PCT),
        (Row::RingStress, &result.stress, UNSEEN_PCT),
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
                    Row::Resistance => format!("{:+.1}% at {} ohm", p.error_pct(), p.at),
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
        "\n## Corner {} ({}, {} V, {} C)\n\n{} runs in {:.0} s. 1 - e from {REFERENCE} is {:.4}.\n",
        corner.name,
        corner.process,
        corner.vdd,
        corner.temp,
        result.runs_made,
        result.seconds,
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
    use std::time::Duration;

    fn point(cell: &'static str, at: f64, error_pct: f64) -> Point {
        Point {
            cell,
            at,
            model: 100.0 + error_pct,
            measured: 100.0,
        }
    }

    fn listing(text: &str, corner: &str) -> Result<BTreeMap<(Row, &'static str), String>, Failure> {
        listed_cells(&pending::parse(text).unwrap(), corner)
    }

    fn output(values: &[(&str, f64)]) -> RunOutput {
        RunOutput {
            values: values.iter().map(|(n, v)| (n.to_string(), *v)).collect(),
            log: PathBuf::from("ngspice.log"),
            elapsed: Duration::ZERO,
            reused: false,
        }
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
            let result = judge(Row::RingFrequency, &points, &none, bound).unwrap();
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
        let result = judge(Row::Resistance, &points, &BTreeMap::new(), |p| {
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
        let result = judge(Row::Resistance, &points, &listed, |p| {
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
        let error = judge(Row::Resistance, &points, &listed, |p| {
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
    fn kit_row_takes_the_median_size() {
        let points = [
            point("sg13g2_inv_1", 1.0, -4.0),
            point("sg13g2_inv_1", 2.0, 30.0),
            point("sg13g2_inv_1", 4.0, -6.0),
        ];
        let result = judge(Row::KitMedian, &points, &BTreeMap::new(), |p| {
            p.error_pct().abs() <= KIT_MEDIAN_PCT
        })
        .unwrap();
        assert!((result.figure.unwrap() - 6.0).abs() < 1e-9);
    }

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
