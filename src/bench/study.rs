// Eye-model studies

use std::fmt::Write as _;

use super::eye::{
    configuration_cells, eye_runs, simulate, EyeRun, Measured, Refinement, Simulation,
    CONFIGURATION_COLUMNS,
};
use super::reference::{self, ReferenceCheck, REFERENCE_PCT};
use super::{write_result, BenchInputs};
use crate::cases::{Configuration, Sweep};
use crate::cli::Failure;
use crate::eye::{self, ShuntForm};
use crate::line;
use crate::report;
use crate::spice::Shunts;

/// Move between two settings below which a figure counts as converged (%).
pub const CONVERGED_PCT: f64 = 1.0;

/// Doublings of segments and steps tried past the CI setting before the study gives up.
pub const MAX_DOUBLINGS: usize = 4;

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

/// First setting of a series, each refined once from the one before, whose figures moved by
/// under `CONVERGED_PCT` from the setting before it. Fails while no setting has.
pub fn converged_level(series: &[Measured]) -> Result<usize, String> {
    let moves: Vec<f64> = series
        .windows(2)
        .map(|pair| moved_pct(&pair[0], &pair[1]))
        .collect();
    match moves.iter().position(|&m| m < CONVERGED_PCT) {
        Some(index) => Ok(index + 1),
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
struct Cost {
    name: String,
    configurations: usize,
    simulation: Simulation,
}

/// Convergence study: refines the hardest links until they settle, runs the CI sample at the
/// converged setting and at the CI setting, and writes the converged figures.
pub fn convergence(inputs: &BenchInputs) -> Result<(), Failure> {
    let lef = inputs.lef.as_path();
    let sweep = Sweep::read(&inputs.cases)?;
    let links = hardest_links(&sweep);
    let runs_dir = inputs.build.join("runs/convergence");
    println!("convergence: {} links", links.len());

    // refine the open links until each has settled
    let mut series: Vec<Vec<Measured>> = links.iter().map(|_| Vec::new()).collect();
    let mut settled: Vec<Option<usize>> = links.iter().map(|_| None).collect();
    let mut costs = Vec::new();
    let mut setting = Refinement::CI;
    let mut settings = Vec::new();
    for level in 0..=MAX_DOUBLINGS {
        let open: Vec<usize> = (0..links.len()).filter(|&i| settled[i].is_none()).collect();
        if open.is_empty() {
            break;
        }
        let configurations: Vec<Configuration> = open.iter().map(|&i| links[i].clone()).collect();
        let simulation = simulate(
            &sweep,
            lef,
            &configurations,
            Shunts::Three,
            setting,
            inputs.jobs,
            &runs_dir.join(format!("links_{level}")),
        )?;
        for (&index, run) in open.iter().zip(&simulation.runs) {
            series[index].push(run.ngspice);
            settled[index] = converged_level(&series[index]).ok();
        }
        println!(
            "convergence: {} at {:.0} s, {} of {} links settled",
            setting.label(),
            simulation.wall_seconds,
            settled.iter().filter(|s| s.is_some()).count(),
            links.len()
        );
        costs.push(Cost {
            name: format!("study links, {}", setting.label()),
            configurations: configurations.len(),
            simulation,
        });
        settings.push(setting);
        setting = setting.doubled();
    }

    // fail on a link that never settled
    let unsettled: Vec<String> = links
        .iter()
        .zip(&series)
        .zip(&settled)
        .filter(|(_, s)| s.is_none())
        .map(|((link, series), _)| {
            format!("{}: {}", link.label(), converged_level(series).unwrap_err())
        })
        .collect();
    if !unsettled.is_empty() {
        return Err(Failure::Run(format!(
            "{} links did not settle within {MAX_DOUBLINGS} doublings:\n  {}",
            unsettled.len(),
            unsettled.join("\n  ")
        )));
    }
    let level = settled.iter().flatten().copied().max().expect("links settled");
    let converged = settings[level];

    // CI sample at both settings
    let region_layer = line::read_layer(lef, &sweep.region_set.cross_section.layer)?;
    let sample = sweep.ci_sample(&region_layer)?;
    let mut sample_runs = Vec::new();
    for (name, refinement) in [("ci", Refinement::CI), ("converged", converged)] {
        let simulation = simulate(
            &sweep,
            lef,
            &sample,
            Shunts::Three,
            refinement,
            inputs.jobs,
            &runs_dir.join(format!("sample_{name}")),
        )?;
        println!(
            "convergence: CI sample at {} in {:.0} s",
            refinement.label(),
            simulation.wall_seconds
        );
        sample_runs.push(simulation.runs.clone());
        costs.push(Cost {
            name: format!("CI sample, {}", refinement.label()),
            configurations: sample.len(),
            simulation,
        });
    }

    // converged figures and the CI reference's error against them
    let converged_text = reference::write_text(&converged.label(), &inputs.command, &sample_runs[1]);
    write_result(&inputs.reference, &converged_text)?;
    let written = reference::parse(&converged_text).map_err(Failure::Run)?;
    let check = ReferenceCheck::new(&sample_runs[0], &written, &[])?;
    write_result(&inputs.build.join("convergence/reference_errors.csv"), &check.csv())?;

    // short report
    let text = convergence_report(&links, &series, &settled, &settings, &costs, &check, inputs);
    for path in [inputs.build.join("convergence/report.md").as_path()]
        .into_iter()
        .chain(inputs.report.as_deref())
    {
        write_result(path, &text)?;
    }
    let past = check.past_limit().count();
    println!(
        "converged_setting = {}\nreference_error_max_pct = {:.4}\nreference_past_limit = {past}",
        converged.label(),
        check.worst().worst_pct()
    );
    Ok(())
}

fn convergence_report(
    links: &[Configuration],
    series: &[Vec<Measured>],
    settled: &[Option<usize>],
    settings: &[Refinement],
    costs: &[Cost],
    check: &ReferenceCheck,
    inputs: &BenchInputs,
) -> String {
    let level = settled.iter().flatten().copied().max().unwrap_or(0);
    let mut text = String::from("# Eye reference convergence\n\n");
    let _ = writeln!(text, "{}", report::run_line("study convergence", &inputs.command));
    let _ = writeln!(
        text,
        "Each of the {} study links (every G' and R_t on each cross-section's longest, fastest \
         link) was simulated on the three-shunt line at the CI setting ({}) and then with the \
         segments doubled and the maximum step halved together, until its eye height and time \
         opening moved by under {CONVERGED_PCT}% from the setting before. A link stops at the \
         first setting that moves by under {CONVERGED_PCT}%, and that run is kept. The output \
         step stays at T/50 in every run, and the eye height is sampled in steps of T/200.\n",
        links.len(),
        Refinement::CI.label()
    );
    let _ = writeln!(
        text,
        "Every link settled. The last to settle did so at {}, which is the converged setting. \
         The CI sample was then simulated at the converged setting and at the CI setting.\n",
        settings[level].label()
    );

    // cost of each setting
    text.push_str(
        "| run | configurations | sessions | wall time (s) | session time (s) | session time per configuration (s) |\n\
         |---|---|---|---|---|---|\n",
    );
    for cost in costs {
        let s = &cost.simulation;
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.1} | {:.1} | {:.2} |",
            cost.name,
            cost.configurations,
            s.sessions,
            s.wall_seconds,
            s.session_seconds,
            s.session_seconds / cost.configurations as f64
        );
    }
    let _ = writeln!(text, "\nThe runs used {} ngspice jobs at a time.\n", inputs.jobs);

    // the CI reference against the converged one
    text.push_str("## CI reference\n\n");
    text.push_str(&check.report_section());
    let listed = check.past_limit().count();
    let _ = writeln!(
        text,
        "\n{listed} of {} configurations are past {REFERENCE_PCT}%. Each of them stands in the \
         open-item list by name with its error until the CI reference is refined.\n",
        check.errors.len()
    );

    // each study link
    text.push_str("## Study links\n\nThe moves are the larger of the height and opening moves from the setting before.\n\n");
    text.push_str("| link | settled at | height at each setting | opening at each setting (ps) | moves (%) |\n|---|---|---|---|---|\n");
    for ((link, series), settled) in links.iter().zip(series).zip(settled) {
        let heights: Vec<String> = series.iter().map(|m| format!("{:.4}", m.height)).collect();
        let openings: Vec<String> = series
            .iter()
            .map(|m| format!("{:.2}", m.opening * 1e12))
            .collect();
        let moves: Vec<String> = series
            .windows(2)
            .map(|pair| format!("{:.2}", moved_pct(&pair[0], &pair[1])))
            .collect();
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} |",
            link.label(),
            settled.map(|l| settings[l].label()).unwrap_or_default(),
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
            Refinement::CI,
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
    let text = distributed_report(&compared, &costs, inputs);
    for path in [inputs.build.join("distributed/report.md").as_path()]
        .into_iter()
        .chain(inputs.report.as_deref())
    {
        write_result(path, &text)?;
    }
    let summary = DistributedSummary::new(&compared);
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
    pub fn new(pairs: &[CircuitPair]) -> DistributedSummary {
        let median = |values: Vec<f64>| crate::measure::median(&values).unwrap_or(f64::NAN);
        let mut medians = Vec::new();
        let mut misses = Vec::new();
        for form in ShuntForm::ALL {
            for (circuit, pick) in [
                ("three", (|p: &CircuitPair| &p.three) as fn(&CircuitPair) -> &EyeRun),
                ("spread", |p: &CircuitPair| &p.spread),
            ] {
                medians.push((
                    form,
                    circuit,
                    median(pairs.iter().map(|p| pick(p).height_error_pct(form)).collect()),
                    median(pairs.iter().map(|p| pick(p).opening_error_pct(form)).collect()),
                ));
                misses.push((
                    form,
                    circuit,
                    pairs.iter().filter(|p| !pick(p).misses(form).is_empty()).count(),
                ));
            }
        }
        DistributedSummary {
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
        }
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
    costs: &[(&str, f64, f64)],
    inputs: &BenchInputs,
) -> String {
    let summary = DistributedSummary::new(pairs);
    let mut text = String::from("# Distributed shunts\n\n");
    let _ = writeln!(text, "{}", report::run_line("study distributed", &inputs.command));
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
        summary.configurations,
        summary.vmax_moved,
        summary.vmax_move_max_pct,
        summary.eye_moved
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
    let mut conductances: Vec<f64> = pairs.iter().map(|p| p.three.configuration.conductance).collect();
    conductances.sort_by(f64::total_cmp);
    conductances.dedup();
    let mut lengths: Vec<f64> = pairs.iter().map(|p| p.three.configuration.length_mm()).collect();
    lengths.sort_by(f64::total_cmp);
    lengths.dedup();
    let _ = writeln!(
        text,
        "| G' (S/m) | {} |\n|---|{}",
        lengths.iter().map(|l| format!("{l} mm")).collect::<Vec<_>>().join(" | "),
        "---|".repeat(lengths.len())
    );
    for g in &conductances {
        let cells: Vec<String> = lengths
            .iter()
            .map(|l| {
                let worst = pairs
                    .iter()
                    .filter(|p| p.three.configuration.conductance == *g && p.three.configuration.length_mm() == *l)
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
        assert_eq!(converged_level(&series), Ok(3));
        assert_eq!(converged_level(&series[..3]).map_err(|_| ()), Err(()));
    }

    #[test]
    fn series_that_never_settles_fails() {
        let series: Vec<Measured> = (0..5)
            .map(|k| measured(0.1 * 1.02f64.powi(k), 50.0))
            .collect();
        let error = converged_level(&series).unwrap_err();
        assert!(error.contains("no setting moved by under 1%"), "{error}");
        assert!(converged_level(&series[..1]).is_err());
        assert!(converged_level(&[]).is_err());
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
