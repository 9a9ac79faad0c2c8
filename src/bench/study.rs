// Eye-model studies

use std::fmt::Write as _;

use super::eye::{
    configuration_cells, eye_runs, simulate, EyeRun, Simulation, CONFIGURATION_COLUMNS,
};
use super::measured::{Measured, Refinement, Simulated};
use super::reference::{self, ReferenceCheck, REFERENCE_PCT};
use super::{write_result, BenchInputs};
use crate::cases::{Configuration, Sweep};
use crate::error::Failure;
use crate::eye::{self, ShuntForm};
use crate::limits;
use crate::line;
use crate::optimum;
use crate::report;
use crate::spice::Shunts;

/// Move between two settings below which a figure counts as converged (%).
pub const CONVERGED_PCT: f64 = 1.0;

/// Doublings of segments and steps tried past the coarsest setting before a configuration is
/// reported as not settled.
pub const MAX_DOUBLINGS: usize = 4;

/// First setting that may be kept, one doubling past the CI setting, so that the CI reference
/// is always judged against a finer run.
pub const FIRST_KEPT: usize = Refinement::CI_DOUBLINGS + 1;

/// Move of V_max past which the spread shunts are reported (%).
pub const VMAX_MOVE_PCT: f64 = 1.0;

/// Move of an eye figure past which the spread shunts are reported (%).
pub const EYE_MOVE_PCT: f64 = 20.0;

/// Larger of the height and opening moves from one measured eye to the next (%).
pub fn moved_pct(before: &Measured, after: &Measured) -> f64 {
    let height = eye::figure_error(before.height, before.closed, after.height, after.closed);
    let opening = eye::figure_error(before.opening, before.closed, after.opening, after.closed);
    100.0 * height.max(opening)
}

/// Moves from each setting of a series to the next (%).
pub fn moves_pct(series: &[Measured]) -> Vec<f64> {
    series
        .windows(2)
        .map(|pair| moved_pct(&pair[0], &pair[1]))
        .collect()
}

/// First setting of a series, each refined once from the one before, at or past `first`, whose
/// figures moved by under `CONVERGED_PCT` from the setting before it. Fails while no such
/// setting has.
pub fn converged_level(series: &[Measured], first: usize) -> Result<usize, String> {
    let moves = moves_pct(series);
    let start = first.max(1) - 1;
    match moves
        .iter()
        .enumerate()
        .skip(start)
        .find(|(_, &m)| m < CONVERGED_PCT)
    {
        Some((index, _)) => Ok(index + 1),
        None => Err(format!(
            "no setting moved by under {CONVERGED_PCT}% (moves {})",
            moves
                .iter()
                .map(|m| format!("{m:.2}%"))
                .collect::<Vec<_>>()
                .join(", ")
        )),
    }
}

/// The study links: every G' and R_t on each cross-section's longest, fastest link.
pub fn hardest_links(sweep: &Sweep) -> Vec<Configuration> {
    let grid = &sweep.grid;
    let longest = grid.length_mm.iter().copied().fold(f64::MIN, f64::max);
    let fastest = grid.rate_gbps.iter().copied().fold(f64::MIN, f64::max);
    sweep
        .grid()
        .into_iter()
        .filter(|c| c.length_mm() == longest && c.rate_gbps() == fastest)
        .collect()
}

/// Cost of one simulated setting, for the report.
pub(super) struct Cost {
    pub(super) setting: Refinement,
    pub(super) configurations: usize,
    pub(super) simulation: Simulation,
}

impl Cost {
    /// One sentence on the setting's wall time, for a report.
    pub(super) fn sentence(&self, jobs: usize, what: &str) -> String {
        format!(
            "The runs at {} took {:.0} s on {jobs} jobs for {} {what}.",
            self.setting.label(),
            self.simulation.wall_seconds,
            self.configurations
        )
    }
}

/// Series of one configuration, one run per setting from the coarsest on.
pub(super) struct Series {
    pub(super) configuration: Configuration,
    pub(super) runs: Vec<Simulated>,
    /// Index of the kept run
    pub(super) settled: Option<usize>,
}

impl Series {
    pub(super) fn new(configuration: Configuration) -> Series {
        Series {
            configuration,
            runs: Vec::new(),
            settled: None,
        }
    }

    pub(super) fn measured(&self) -> Vec<Measured> {
        self.runs.iter().map(|r| r.ngspice).collect()
    }

    /// The run kept as converged.
    pub(super) fn kept(&self) -> Option<&Simulated> {
        self.settled.map(|level| &self.runs[level])
    }

    /// Why the series did not settle, for the report.
    pub(super) fn unsettled(&self) -> Option<String> {
        converged_level(&self.measured(), FIRST_KEPT)
            .err()
            .map(|why| format!("{}: {why}", self.configuration.label()))
    }
}

/// Refines each open series from the coarsest setting until it settles, at most
/// `doublings` times, and returns the settings run and the cost of each.
pub(super) fn refine(
    sweep: &Sweep,
    lef: &std::path::Path,
    series: &mut [Series],
    jobs: usize,
    dir: &std::path::Path,
    doublings: usize,
) -> Result<(Vec<Refinement>, Vec<Cost>), Failure> {
    let mut costs = Vec::new();
    let mut setting = Refinement::COARSEST;
    let mut settings = Vec::new();
    for level in 0..=doublings {
        let open: Vec<usize> = (0..series.len())
            .filter(|&i| series[i].settled.is_none())
            .collect();
        if open.is_empty() {
            break;
        }
        let configurations: Vec<Configuration> = open
            .iter()
            .map(|&i| series[i].configuration.clone())
            .collect();
        let simulation = simulate(
            sweep,
            lef,
            &configurations,
            Shunts::Three,
            &vec![setting; configurations.len()],
            jobs,
            &dir.join(format!("level_{level}")),
        )?;
        for (&index, run) in open.iter().zip(&simulation.runs) {
            let one = &mut series[index];
            one.runs.push(run.clone());
            one.settled = converged_level(&one.measured(), FIRST_KEPT).ok();
        }
        println!(
            "refine: {} in {:.0} s, {} of {} settled",
            setting.label(),
            simulation.wall_seconds,
            series.iter().filter(|s| s.settled.is_some()).count(),
            series.len()
        );
        costs.push(Cost {
            setting,
            configurations: configurations.len(),
            simulation,
        });
        settings.push(setting);
        setting = setting.doubled();
    }
    Ok((settings, costs))
}

/// Convergence study: refines each configuration of the study links and of the CI sample until
/// its eye settles, and writes the kept run of each CI configuration as the converged reference.
pub fn convergence(inputs: &BenchInputs) -> Result<(), Failure> {
    let lef = inputs.lef.as_path();
    let sweep = Sweep::read(&inputs.cases)?;
    let links = hardest_links(&sweep);
    let region_layer = line::read_layer(lef, &sweep.region_set.cross_section.layer)?;
    let sample = sweep.ci_sample(&region_layer)?;
    let runs_dir = inputs.build.join("runs/convergence");

    // the CI sample, then the study links that it does not hold
    let mut series: Vec<Series> = Vec::new();
    for c in sample.iter().chain(&links) {
        if !series.iter().any(|s| &s.configuration == c) {
            series.push(Series::new(c.clone()));
        }
    }
    println!(
        "convergence: {} configurations, {} of the CI sample and {} study links",
        series.len(),
        sample.len(),
        links.len()
    );

    let (settings, costs) = refine(
        &sweep,
        lef,
        &mut series,
        inputs.jobs,
        &runs_dir,
        MAX_DOUBLINGS,
    )?;

    // converged reference of the settled CI configurations
    let in_sample = &series[..sample.len()];
    let kept: Vec<(Refinement, &Simulated)> = in_sample
        .iter()
        .filter_map(|s| s.settled.map(|level| (settings[level], &s.runs[level])))
        .collect();
    let converged_text = reference::write_text(&inputs.command, &kept);
    write_result(&inputs.reference, &converged_text)?;
    let written = reference::parse(&converged_text).map_err(Failure::Run)?;

    // the CI setting's error against it, with the unsettled ones set aside
    let unsettled: Vec<String> = in_sample
        .iter()
        .filter(|s| s.settled.is_none())
        .map(|s| s.configuration.key())
        .collect();
    let ci_runs: Vec<Simulated> = in_sample
        .iter()
        .map(|s| s.runs[Refinement::CI_DOUBLINGS].clone())
        .collect();
    let check = ReferenceCheck::new(&ci_runs, &written, &unsettled)?;
    write_result(
        &inputs.build.join("convergence/reference_errors.csv"),
        &check.csv(),
    )?;

    // open items for the configurations that are past the limit or not settled
    let mut rows = String::new();
    for e in check.past_limit() {
        let _ = writeln!(
            rows,
            "{}{}  The CI reference of {} is {:.2}% off the converged reference in height and {:.2}% in opening, past the limit of {REFERENCE_PCT}%.",
            reference::PENDING_PREFIX,
            e.key,
            e.label,
            e.height_pct,
            e.opening_pct
        );
    }
    for one in in_sample.iter().filter(|s| s.settled.is_none()) {
        let moves: Vec<String> = moves_pct(&one.measured())
            .iter()
            .map(|m| format!("{m:.2}%"))
            .collect();
        let _ = writeln!(
            rows,
            "{}{}  The eye of {} did not settle within {MAX_DOUBLINGS} doublings (moves {}), so it has no converged reference.",
            reference::PENDING_PREFIX,
            one.configuration.key(),
            one.configuration.label(),
            moves.join(", ")
        );
    }
    write_result(&inputs.build.join("convergence/pending_rows.txt"), &rows)?;

    // short report with the check
    let mut text = convergence_report(&series, &links, &settings, &costs, inputs);
    text.push_str("\n## CI reference\n\n");
    text.push_str(&check.report_section());
    let past = check.past_limit().count();
    let _ = writeln!(
        text,
        "\n{past} of {} settled configurations are past {REFERENCE_PCT}%, and {} configurations of \
         the CI sample did not settle. Each of them stands in the open-item list by name until \
         the CI reference is refined.",
        check.errors.len(),
        unsettled.len()
    );
    for path in [inputs.build.join("convergence/report.md").as_path()]
        .into_iter()
        .chain(inputs.report.as_deref())
    {
        write_result(path, &text)?;
    }
    println!(
        "reference_error_max_pct = {:.4}\nreference_past_limit = {past}\nunsettled = {}\nunsettled_in_sample = {}",
        check.worst().worst_pct(),
        series.iter().filter(|s| s.settled.is_none()).count(),
        unsettled.len()
    );
    Ok(())
}

fn convergence_report(
    series: &[Series],
    links: &[Configuration],
    settings: &[Refinement],
    costs: &[Cost],
    inputs: &BenchInputs,
) -> String {
    let mut text = String::from("# Eye reference convergence\n\n");
    let _ = writeln!(
        text,
        "{}",
        report::run_line("study convergence", &inputs.command)
    );
    let _ = writeln!(
        text,
        "Each configuration of the eye bench's CI sample, and each of the {} study links (every \
         G' and R_t on each cross-section's longest, fastest link), was simulated on the \
         three-shunt line at the coarsest setting ({}) and then with the segments doubled and \
         the maximum step halved together. A configuration stops at the first setting past the \
         CI setting ({}) whose eye height and time opening moved by under {CONVERGED_PCT}% from \
         the setting before, and that run is kept as its converged reference. The output step \
         stays at T/50 in every run, and the eye height is sampled in steps of T/200. An eye \
         that is closed at two settings does not move between them, whatever its opening. At \
         most {MAX_DOUBLINGS} doublings are tried, and a configuration that has not settled by \
         then is reported as such and has no converged reference.\n",
        links.len(),
        Refinement::COARSEST.label(),
        Refinement::CI.label()
    );

    // settled configurations and cost of each setting
    text.push_str(
        "| setting | configurations run | settled here | sessions | wall time (s) | session time (s) | session time per configuration (s) |\n\
         |---|---|---|---|---|---|---|\n",
    );
    for (level, cost) in costs.iter().enumerate() {
        let s = &cost.simulation;
        let settled = series
            .iter()
            .filter(|one| one.settled == Some(level))
            .count();
        let _ = writeln!(
            text,
            "| {} | {} | {settled} | {} | {:.1} | {:.1} | {:.2} |",
            cost.setting.label(),
            cost.configurations,
            s.sessions,
            s.wall_seconds,
            s.session_seconds,
            s.session_seconds / cost.configurations as f64
        );
    }
    let unsettled = series.iter().filter(|s| s.settled.is_none()).count();
    let _ = writeln!(
        text,
        "\nThe runs used {} ngspice jobs at a time. {unsettled} configurations did not settle.\n",
        inputs.jobs
    );
    for one in series.iter().filter_map(Series::unsettled) {
        let _ = writeln!(text, "- {one}");
    }

    // each study link, and every configuration that needed more than one doubling
    text.push_str(
        "\n## Series\n\nEvery study link is listed, and every configuration of the CI sample that \
         needed more than two doublings. The moves are the larger of the height and opening moves \
         from the setting before.\n\n\
         | configuration | settled at | height at each setting | opening at each setting (ps) | moves (%) |\n\
         |---|---|---|---|---|\n",
    );
    for one in series {
        let study = links.contains(&one.configuration);
        if !study && one.settled.is_some_and(|level| level <= FIRST_KEPT) {
            continue;
        }
        let measured = one.measured();
        let heights: Vec<String> = measured
            .iter()
            .map(|m| format!("{:.4}", m.height))
            .collect();
        let openings: Vec<String> = measured
            .iter()
            .map(|m| format!("{:.2}", m.opening * 1e12))
            .collect();
        let moves: Vec<String> = moves_pct(&measured)
            .iter()
            .map(|m| format!("{m:.2}"))
            .collect();
        let _ = writeln!(
            text,
            "| {}{} | {} | {} | {} | {} |",
            one.configuration.label(),
            if study { " (study link)" } else { "" },
            one.settled
                .map(|level| settings[level].label())
                .unwrap_or_else(|| "not settled".to_string()),
            heights.join(" / "),
            openings.join(" / "),
            moves.join(" / ")
        );
    }
    text
}

/// Distributed-shunt study: the grid on the spread-shunt line against the three-shunt line, and
/// both model forms against each.
pub fn distributed(inputs: &BenchInputs) -> Result<(), Failure> {
    let lef = inputs.lef.as_path();
    let sweep = Sweep::read(&inputs.cases)?;
    let grid: Vec<Configuration> = sweep
        .grid()
        .into_iter()
        .filter(|c| c.conductance > 0.0)
        .collect();
    let runs_dir = inputs.build.join("runs/distributed");
    println!("distributed: {} configurations with G' > 0", grid.len());

    // both circuits at the CI setting
    let mut both = Vec::new();
    let mut costs = Vec::new();
    for (name, shunts) in [("three", Shunts::Three), ("spread", Shunts::Spread)] {
        let simulation = simulate(
            &sweep,
            lef,
            &grid,
            shunts,
            &vec![Refinement::CI; grid.len()],
            inputs.jobs,
            &runs_dir.join(name),
        )?;
        println!(
            "distributed: {name} shunts in {:.0} s",
            simulation.wall_seconds
        );
        both.push(eye_runs(&sweep, lef, &simulation.runs)?);
        costs.push((name, simulation.wall_seconds, simulation.session_seconds));
    }
    let compared = compare_circuits(&both[0], &both[1])?;

    // every configuration, and the report
    write_result(
        &inputs.build.join("distributed/configurations.csv"),
        &distributed_csv(&compared),
    )?;
    let summary = DistributedSummary::new(&compared)?;
    let text = distributed_report(&compared, &summary, &costs, inputs);
    for path in [inputs.build.join("distributed/report.md").as_path()]
        .into_iter()
        .chain(inputs.report.as_deref())
    {
        write_result(path, &text)?;
    }
    print!("{}", summary.lines());
    Ok(())
}

/// One configuration on both circuits.
#[derive(Debug, Clone)]
pub struct CircuitPair {
    pub three: EyeRun,
    pub spread: EyeRun,
}

impl CircuitPair {
    /// Move of the ngspice V_max from three shunts to spread ones (%).
    pub fn vmax_move_pct(&self) -> f64 {
        100.0 * (self.spread.ngspice.v_max - self.three.ngspice.v_max).abs()
            / self.spread.ngspice.v_max
    }

    /// Moves of the ngspice height and opening from three shunts to spread ones (%).
    pub fn eye_moves_pct(&self) -> (f64, f64) {
        let (a, b) = (&self.three.ngspice, &self.spread.ngspice);
        (
            100.0 * eye::figure_error(a.height, a.closed, b.height, b.closed),
            100.0 * eye::figure_error(a.opening, a.closed, b.opening, b.closed),
        )
    }

    /// Error of the model's V_max formula against the spread line (%).
    pub fn vmax_formula_error_pct(&self) -> f64 {
        100.0 * (self.spread.published.v_max - self.spread.ngspice.v_max).abs()
            / self.spread.ngspice.v_max
    }
}

/// Pairs the runs of the two circuits, which must hold the same configurations in order.
pub fn compare_circuits(three: &[EyeRun], spread: &[EyeRun]) -> Result<Vec<CircuitPair>, Failure> {
    if three.len() != spread.len() {
        return Err(Failure::Run(format!(
            "{} three-shunt runs against {} spread ones",
            three.len(),
            spread.len()
        )));
    }
    three
        .iter()
        .zip(spread)
        .map(|(a, b)| {
            if a.configuration != b.configuration {
                return Err(Failure::Run(format!(
                    "{} is paired with {}",
                    a.configuration.label(),
                    b.configuration.label()
                )));
            }
            Ok(CircuitPair {
                three: a.clone(),
                spread: b.clone(),
            })
        })
        .collect()
}

/// Counts and medians of the distributed-shunt study.
#[derive(Debug, Clone, PartialEq)]
pub struct DistributedSummary {
    pub configurations: usize,
    pub vmax_moved: usize,
    pub vmax_move_max_pct: f64,
    pub eye_moved: usize,
    /// Median height and opening errors of each form, against three and spread shunts
    pub medians: Vec<(ShuntForm, &'static str, f64, f64)>,
    /// Misses of each form against each circuit
    pub misses: Vec<(ShuntForm, &'static str, usize)>,
}

impl DistributedSummary {
    /// Fails on an empty study, whose medians can't be taken.
    pub fn new(pairs: &[CircuitPair]) -> Result<DistributedSummary, Failure> {
        let median = |values: Vec<f64>| {
            crate::measure::median(&values)
                .map_err(|e| Failure::Run(format!("distributed-shunt study: {e}")))
        };
        let mut medians = Vec::new();
        let mut misses = Vec::new();
        for form in ShuntForm::ALL {
            for (circuit, pick) in [
                (
                    "three",
                    (|p: &CircuitPair| &p.three) as fn(&CircuitPair) -> &EyeRun,
                ),
                ("spread", |p: &CircuitPair| &p.spread),
            ] {
                medians.push((
                    form,
                    circuit,
                    median(
                        pairs
                            .iter()
                            .map(|p| pick(p).height_error_pct(form))
                            .collect(),
                    )?,
                    median(
                        pairs
                            .iter()
                            .map(|p| pick(p).opening_error_pct(form))
                            .collect(),
                    )?,
                ));
                misses.push((
                    form,
                    circuit,
                    pairs
                        .iter()
                        .filter(|p| !pick(p).misses(form).is_empty())
                        .count(),
                ));
            }
        }
        Ok(DistributedSummary {
            configurations: pairs.len(),
            vmax_moved: pairs
                .iter()
                .filter(|p| p.vmax_move_pct() > VMAX_MOVE_PCT)
                .count(),
            vmax_move_max_pct: pairs
                .iter()
                .map(CircuitPair::vmax_move_pct)
                .fold(0.0, f64::max),
            eye_moved: pairs
                .iter()
                .filter(|p| {
                    let (h, o) = p.eye_moves_pct();
                    h > EYE_MOVE_PCT || o > EYE_MOVE_PCT
                })
                .count(),
            medians,
            misses,
        })
    }

    pub fn lines(&self) -> String {
        let mut text = format!(
            "configurations = {}\nvmax_moved = {}\nvmax_move_max_pct = {:.4}\neye_moved = {}\n",
            self.configurations, self.vmax_moved, self.vmax_move_max_pct, self.eye_moved
        );
        for (form, circuit, height, opening) in &self.medians {
            let name = format!("{}_{circuit}", form.name());
            let _ = writeln!(text, "{name}_height_median_error_pct = {height:.4}");
            let _ = writeln!(text, "{name}_opening_median_error_pct = {opening:.4}");
        }
        for (form, circuit, count) in &self.misses {
            let _ = writeln!(text, "{}_{circuit}_misses = {count}", form.name());
        }
        text
    }
}

fn distributed_csv(pairs: &[CircuitPair]) -> String {
    let mut text = format!(
        "{CONFIGURATION_COLUMNS},vmax_three,vmax_spread,vmax_move_pct,vmax_formula_error_pct,\
         height_three,height_spread,height_move_pct,opening_three_ps,opening_spread_ps,opening_move_pct,\
         published_height_error_spread_pct,published_opening_error_spread_pct,\
         lumped_height_error_spread_pct,lumped_opening_error_spread_pct\n"
    );
    for p in pairs {
        let (height_move, opening_move) = p.eye_moves_pct();
        let (a, b) = (&p.three.ngspice, &p.spread.ngspice);
        let _ = writeln!(
            text,
            "{},{:.6e},{:.6e},{:.4},{:.4},{:.6e},{:.6e},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4}",
            configuration_cells(&p.three.configuration),
            a.v_max,
            b.v_max,
            p.vmax_move_pct(),
            p.vmax_formula_error_pct(),
            a.height,
            b.height,
            height_move,
            a.opening * 1e12,
            b.opening * 1e12,
            opening_move,
            p.spread.height_error_pct(ShuntForm::Published),
            p.spread.opening_error_pct(ShuntForm::Published),
            p.spread.height_error_pct(ShuntForm::Lumped),
            p.spread.opening_error_pct(ShuntForm::Lumped),
        );
    }
    text
}

fn distributed_report(
    pairs: &[CircuitPair],
    summary: &DistributedSummary,
    costs: &[(&str, f64, f64)],
    inputs: &BenchInputs,
) -> String {
    let mut text = String::from("# Distributed shunts\n\n");
    let _ = writeln!(
        text,
        "{}",
        report::run_line("study distributed", &inputs.command)
    );
    let _ = writeln!(
        text,
        "Every configuration of the eye sweep grid with G' > 0 ({}) was simulated twice at the \
         CI setting ({}): on the three-shunt line of the V_max formula, and with G' spread over \
         every segment as G'l/(4 N_s). Configurations with G' = 0 are the same circuit on both \
         and were not run. Both model forms were compared with each circuit.\n",
        summary.configurations,
        Refinement::CI.label()
    );
    let _ = writeln!(
        text,
        "| figure | value |\n|---|---|\n\
         | configurations | {} |\n\
         | V_max moved by more than {VMAX_MOVE_PCT}% | {} |\n\
         | largest V_max move (%) | {:.2} |\n\
         | height or opening moved by more than {EYE_MOVE_PCT}% | {} |\n",
        summary.configurations, summary.vmax_moved, summary.vmax_move_max_pct, summary.eye_moved
    );
    text.push_str(
        "| model form | circuit | median height error (%) | median opening error (%) | misses |\n\
         |---|---|---|---|---|\n",
    );
    for ((form, circuit, height, opening), (_, _, count)) in
        summary.medians.iter().zip(&summary.misses)
    {
        let _ = writeln!(
            text,
            "| {} | {circuit} shunts | {height:.2} | {opening:.2} | {count} |",
            form.name()
        );
    }
    text.push('\n');
    for (name, wall, session) in costs {
        let _ = writeln!(
            text,
            "The {name}-shunt runs took {wall:.0} s on {} jobs ({session:.0} s of session time).",
            inputs.jobs
        );
    }

    // where V_max moves, by G' and length
    text.push_str("\n## V_max move by G' and length\n\nLargest move over R_t, both cross-sections and the four rates (%).\n\n");
    let mut conductances: Vec<f64> = pairs
        .iter()
        .map(|p| p.three.configuration.conductance)
        .collect();
    conductances.sort_by(f64::total_cmp);
    conductances.dedup();
    let mut lengths: Vec<f64> = pairs
        .iter()
        .map(|p| p.three.configuration.length_mm())
        .collect();
    lengths.sort_by(f64::total_cmp);
    lengths.dedup();
    let _ = writeln!(
        text,
        "| G' (S/m) | {} |\n|---|{}",
        lengths
            .iter()
            .map(|l| format!("{l} mm"))
            .collect::<Vec<_>>()
            .join(" | "),
        "---|".repeat(lengths.len())
    );
    for g in &conductances {
        let cells: Vec<String> = lengths
            .iter()
            .map(|l| {
                let worst = pairs
                    .iter()
                    .filter(|p| {
                        p.three.configuration.conductance == *g
                            && p.three.configuration.length_mm() == *l
                    })
                    .map(CircuitPair::vmax_move_pct)
                    .fold(0.0, f64::max);
                format!("{worst:.1}")
            })
            .collect();
        let _ = writeln!(text, "| {g} | {} |", cells.join(" | "));
    }

    // eye moves past the bound
    let moved: Vec<&CircuitPair> = pairs
        .iter()
        .filter(|p| {
            let (h, o) = p.eye_moves_pct();
            h > EYE_MOVE_PCT || o > EYE_MOVE_PCT
        })
        .collect();
    let _ = writeln!(
        text,
        "\n## Eye moves past {EYE_MOVE_PCT}%\n\n{} configurations.\n",
        moved.len()
    );
    if !moved.is_empty() {
        text.push_str("| configuration | height three | height spread | opening three (ps) | opening spread (ps) | published height error on spread (%) | lumped height error on spread (%) |\n|---|---|---|---|---|---|---|\n");
        for p in moved {
            let _ = writeln!(
                text,
                "| {} | {:.4} | {:.4} | {:.2} | {:.2} | {:.1} | {:.1} |",
                p.three.configuration.label(),
                p.three.ngspice.height,
                p.spread.ngspice.height,
                p.three.ngspice.opening * 1e12,
                p.spread.ngspice.opening * 1e12,
                p.spread.height_error_pct(ShuntForm::Published),
                p.spread.height_error_pct(ShuntForm::Lumped),
            );
        }
    }
    text
}

/// Links of the optimum check: 20 mm of 1.64 um TopMetal1 at 10 and 20 Gb/s.
pub const OPTIMUM_LINKS: [(&str, f64, f64, f64); 2] = [
    ("TopMetal1", 1.64, 20.0, 10.0),
    ("TopMetal1", 1.64, 20.0, 20.0),
];

/// Figure whose optimum is checked.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Figure {
    Area,
    PerCurrent,
}

impl Figure {
    fn name(&self) -> &'static str {
        match self {
            Figure::Area => "eye area",
            Figure::PerCurrent => "area per static current",
        }
    }

    /// The model's figure at a grid point.
    fn model(&self, sample: &optimum::Sample) -> f64 {
        match self {
            Figure::Area => sample.area,
            Figure::PerCurrent => sample.area_per_current(),
        }
    }

    /// The ngspice figure of a run: eye area, or eye area per static current (V/mA).
    fn ngspice(&self, run: &Simulated) -> f64 {
        let measured = &run.ngspice;
        let area = if measured.closed {
            0.0
        } else {
            measured.height * measured.opening / run.configuration.bit_time
        };
        match self {
            Figure::Area => area,
            Figure::PerCurrent => area / (run.source_current * 1e3),
        }
    }
}

/// One model optimum and the grid points simulated around it.
struct OptimumCheck {
    link: String,
    form: ShuntForm,
    figure: Figure,
    optimum: optimum::Optimum,
    /// The optimum first, then its in-grid neighbours
    points: Vec<(optimum::Point, Configuration, f64)>,
}

/// Index of the greatest value; the first of equal ones.
pub fn greatest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, &value) in values.iter().enumerate() {
        if best.is_none_or(|b| value > values[b]) {
            best = Some(index);
        }
    }
    best
}

/// Optimum check: the model's optima of eye area and of area per static current on the check
/// links, for both forms, each simulated in ngspice with its in-grid neighbours at converged
/// settings.
pub fn optimum_check(inputs: &BenchInputs) -> Result<(), Failure> {
    let lef = inputs.lef.as_path();
    let sweep = Sweep::read(&inputs.cases)?;
    let fail = |e: optimum::OptimumError| Failure::Input(e.0);
    let grid = optimum::Grid::new(
        optimum::parse_range(optimum::DEFAULT_CONDUCTANCES, &limits::CONDUCTANCE_GRID)
            .map_err(fail)?,
        optimum::parse_range(optimum::DEFAULT_TERMINATIONS, &limits::TERMINATION_GRID)
            .map_err(fail)?,
    )
    .map_err(fail)?;

    // model optima and their neighbours
    let mut checks = Vec::new();
    let mut series: Vec<Series> = Vec::new();
    for (layer_name, width, mm, gbps) in OPTIMUM_LINKS {
        let layer = line::read_layer(lef, layer_name)?;
        let base_line = crate::line::Line::from_layer(&layer, width, sweep.inductance(), 0.0)?;
        let bit_time = 1e-9 / gbps;
        let base = crate::eye::Link::new(
            base_line,
            mm * 1e-3,
            grid.terminations()[0],
            bit_time,
            sweep.rise_share * bit_time,
        )?;
        let name = format!("{mm} mm of {width} um {layer_name} at {gbps} Gb/s");
        for form in ShuntForm::ALL {
            let survey =
                optimum::survey(&grid, &base, crate::eye::AttenuationFrequency::Edge, form);
            let design = optimum::optima(&survey, &name).map_err(fail)?;
            for (figure, best) in [
                (Figure::Area, design.area),
                (Figure::PerCurrent, design.per_current),
            ] {
                let mut points = Vec::new();
                for point in std::iter::once(best.point).chain(grid.neighbours(best.point)) {
                    let configuration = Configuration {
                        cross_section: crate::cases::CrossSection {
                            layer: layer_name.to_string(),
                            width_um: width,
                        },
                        inductance: None,
                        conductance: grid.conductance(point),
                        termination: grid.termination(point),
                        length: base.length,
                        bit_time,
                        rise_time: base.rise_time,
                    };
                    let model = figure.model(&survey.samples[grid.index(point)]);
                    if !series.iter().any(|s| s.configuration == configuration) {
                        series.push(Series::new(configuration.clone()));
                    }
                    points.push((point, configuration, model));
                }
                checks.push(OptimumCheck {
                    link: name.clone(),
                    form,
                    figure,
                    optimum: best,
                    points,
                });
            }
        }
    }
    println!(
        "optimum: {} checks over {} distinct points",
        checks.len(),
        series.len()
    );

    // converged ngspice eye of every point
    let (settings, costs) = refine(
        &sweep,
        lef,
        &mut series,
        inputs.jobs,
        &inputs.build.join("runs/optimum"),
        MAX_DOUBLINGS,
    )?;
    let unsettled: Vec<String> = series.iter().filter_map(Series::unsettled).collect();
    let point = |c: &Configuration| {
        series
            .iter()
            .find(|s| &s.configuration == c)
            .expect("every point was simulated")
    };

    // static current of the model against ngspice at every point
    let mut current_error = 0.0f64;
    for one in &series {
        // the DC point does not depend on the setting, so the finest run serves
        let run = one.runs.last().expect("every point was simulated");
        let c = &run.configuration;
        let layer = line::read_layer(lef, &c.cross_section.layer)?;
        let line = crate::line::Line::from_layer(
            &layer,
            c.cross_section.width_um,
            sweep.inductance(),
            c.conductance,
        )?;
        let model = crate::ladder::source_current(&line, c.length, c.termination, line.z0());
        current_error =
            current_error.max(100.0 * (model - run.source_current).abs() / run.source_current);
    }

    // the report
    let mut text = String::from("# Eye-area optimum\n\n");
    let _ = writeln!(
        text,
        "{}",
        report::run_line("study optimum", &inputs.command)
    );
    let _ = writeln!(
        text,
        "`wulex optimum` evaluated the model over G' of {} S/m and R_t of {} ohm for each check \
         link and form. The optimum of each figure and its neighbours inside the grid were \
         simulated on the three-shunt line, each at its own converged setting (segments doubled \
         and maximum step halved from {} until height and opening moved by under \
         {CONVERGED_PCT}%, by the rule of the convergence study). The ngspice figure is the measured eye height times the time \
         opening over T, and for the second figure it is divided by the source's DC current \
         from the same run's `op`.\n",
        optimum::DEFAULT_CONDUCTANCES,
        optimum::DEFAULT_TERMINATIONS,
        Refinement::COARSEST.label()
    );
    text.push_str(
        "| link | form | figure | model optimum G' (S/m), R_t (ohm) | place | ngspice best of the points | same point |\n\
         |---|---|---|---|---|---|---|\n",
    );
    let (mut same, mut judged) = (0, 0);
    for check in &checks {
        let kept: Option<Vec<f64>> = check
            .points
            .iter()
            .map(|(_, c, _)| point(c).kept().map(|run| check.figure.ngspice(run)))
            .collect();
        let verdict = match kept {
            Some(values) => {
                let best = greatest(&values).expect("an optimum has at least itself");
                judged += 1;
                same += usize::from(best == 0);
                let (_, best_c, _) = &check.points[best];
                format!(
                    "{}, {} | {}",
                    best_c.conductance,
                    best_c.termination,
                    if best == 0 { "yes" } else { "no" }
                )
            }
            None => "not judged, a point did not settle | not judged".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {}, {} | {} | {verdict} |",
            check.link,
            check.form.name(),
            check.figure.name(),
            check.optimum.conductance,
            check.optimum.termination,
            check.optimum.place.name(),
        );
    }
    let _ = writeln!(
        text,
        "\nngspice puts the best of the simulated points at the model's optimum in {same} of the \
         {judged} checks whose points all settled, out of {} checks. The largest difference \
         between the model's static current and the source current of ngspice's `op` is \
         {current_error:.2e}%.\n",
        checks.len()
    );
    for one in &unsettled {
        let _ = writeln!(text, "- Not settled: {one}");
    }

    // every point
    text.push_str("\n## Points\n\nArea in volts per volt of swing, area per static current in V/mA. The optimum is the first row of each check. A point that did not settle shows its finest run.\n\n");
    text.push_str("| link | form | figure | G' (S/m) | R_t (ohm) | model | ngspice | setting |\n|---|---|---|---|---|---|---|---|\n");
    for check in &checks {
        for (_, c, model) in &check.points {
            let one = point(c);
            let (run, setting) = match one.settled {
                Some(level) => (&one.runs[level], settings[level].label()),
                None => (
                    one.runs.last().expect("every point was simulated"),
                    format!("{} (not settled)", settings[one.runs.len() - 1].label()),
                ),
            };
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:.5} | {:.5} | {setting} |",
                check.link,
                check.form.name(),
                check.figure.name(),
                c.conductance,
                c.termination,
                model,
                check.figure.ngspice(run),
            );
        }
    }
    text.push('\n');
    for cost in &costs {
        let _ = writeln!(text, "{}", cost.sentence(inputs.jobs, "points"));
    }
    for path in [inputs.build.join("optimum/report.md").as_path()]
        .into_iter()
        .chain(inputs.report.as_deref())
    {
        write_result(path, &text)?;
    }
    println!(
        "checks = {}\njudged = {judged}\nsame_point = {same}\nstatic_current_error_max_pct = {current_error:.4e}",
        checks.len()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measured(height: f64, opening: f64) -> Measured {
        Measured {
            v_max: 0.3,
            height,
            delay: 0.0,
            jitter: 0.0,
            opening,
            crossings: 10,
            closed: false,
        }
    }

    #[test]
    fn series_settles_at_the_known_doubling() {
        // moves of 9.1% in height, 3.1% and 0.5% in opening: settled at the third doubling
        let series = [
            measured(0.100, 50.0),
            measured(0.110, 50.0),
            measured(0.110, 48.5),
            measured(0.110, 48.5 * 1.005),
        ];
        assert_eq!(converged_level(&series, 1), Ok(3));
        assert_eq!(converged_level(&series[..3], 1).map_err(|_| ()), Err(()));

        // a settled move before the first setting that may be kept does not count
        let early = [series[0], series[0], series[1], series[2], series[3]];
        assert_eq!(converged_level(&early, 1), Ok(1));
        assert_eq!(converged_level(&early, 2), Ok(4));
    }

    #[test]
    fn series_that_never_settles_fails() {
        let series: Vec<Measured> = (0..5)
            .map(|k| measured(0.1 * 1.02f64.powi(k), 50.0))
            .collect();
        let error = converged_level(&series, 1).unwrap_err();
        assert!(error.contains("no setting moved by under 1%"), "{error}");
        assert!(converged_level(&series[..1], 1).is_err());
        assert!(converged_level(&[], 1).is_err());
    }

    #[test]
    fn empty_study_fails() {
        assert!(DistributedSummary::new(&[]).is_err());
        assert!(compare_circuits(&[], &[]).unwrap().is_empty());
    }

    #[test]
    fn greatest_in_both_orders_and_the_first_of_a_tie() {
        assert_eq!(greatest(&[0.2, 0.3]), Some(1));
        assert_eq!(greatest(&[0.3, 0.2]), Some(0));
        assert_eq!(greatest(&[0.3, 0.1, 0.3]), Some(0));
        assert_eq!(greatest(&[]), None);
    }

    #[test]
    fn move_just_past_the_limit_in_either_figure() {
        let base = measured(0.1, 50.0);
        assert!(moved_pct(&base, &measured(0.1 * 1.0099, 50.0)) < CONVERGED_PCT);
        assert!(moved_pct(&base, &measured(0.1 * 1.0102, 50.0)) > CONVERGED_PCT);
        assert!(moved_pct(&base, &measured(0.1, 50.0 * 0.9899)) > CONVERGED_PCT);
        assert!(moved_pct(&measured(0.1, 50.0 * 0.9899), &base) > CONVERGED_PCT);

        // an eye that closes moves without bound
        let mut closed = base;
        closed.closed = true;
        assert_eq!(moved_pct(&base, &closed), f64::INFINITY);
    }
}
