// Eye bench

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use super::measured::{Measured, Refinement, Simulated};
use super::reference::{self, ReferenceCheck};
use super::{
    clear_folder, cross_section_tag, printed, read_back, segments_per_section, write_result,
    BenchInputs, SECTIONS,
};
use crate::cases::{Configuration, Sweep};
use crate::error::Failure;
use crate::eye::{self, AttenuationFrequency, Eye, Link, Region, ShuntForm};
use crate::line::{self, Line};
use crate::measure::{self, Waveform};
use crate::report;
use crate::spice::{self, Shunts};
use crate::stimulus::{self, WARM_UP_BITS};

/// Error above which a configuration is listed as a miss (%).
pub const MISS_PCT: f64 = 20.0;

/// Output steps of the transient in one bit time.
const OUTPUT_STEPS_PER_BIT: f64 = 50.0;

/// Sampling-delay steps of the eye height in one bit time.
const DELAY_STEPS_PER_BIT: f64 = 200.0;

/// Bits past 2 t_tof over which the sampling delay is searched.
const DELAY_SPAN_BITS: f64 = 4.0;

/// Sessions planned for each job, so that the pool can even out the jobs' loads.
const SESSIONS_PER_JOB: usize = 4;

/// Every configuration's ngspice eye, in the order given, with the cost of the runs.
#[derive(Debug, Clone)]
pub struct Simulation {
    pub runs: Vec<Simulated>,
    pub sessions: usize,
    /// ngspice run time summed over the sessions (s)
    pub session_seconds: f64,
    /// Time from the first session's start to the last one's end (s)
    pub wall_seconds: f64,
}

/// Eye of one configuration from both model forms and from ngspice.
#[derive(Debug, Clone)]
pub struct EyeRun {
    pub configuration: Configuration,
    pub published: Eye,
    pub lumped: Eye,
    pub ngspice: Measured,
    /// Segments per section of its session
    pub nseg: usize,
    /// ngspice log of its session
    pub log: PathBuf,
}

impl EyeRun {
    pub fn model(&self, form: ShuntForm) -> &Eye {
        match form {
            ShuntForm::Published => &self.published,
            ShuntForm::Lumped => &self.lumped,
        }
    }

    pub fn height_error_pct(&self, form: ShuntForm) -> f64 {
        let model = self.model(form);
        100.0
            * eye::figure_error(
                model.height,
                model.closed,
                self.ngspice.height,
                self.ngspice.closed,
            )
    }

    pub fn opening_error_pct(&self, form: ShuntForm) -> f64 {
        let model = self.model(form);
        100.0
            * eye::figure_error(
                model.opening,
                model.closed,
                self.ngspice.opening,
                self.ngspice.closed,
            )
    }

    pub fn jitter_error_ps(&self, form: ShuntForm) -> f64 {
        (self.model(form).jitter - self.ngspice.jitter).abs() * 1e12
    }

    /// Figures whose error exceeds `MISS_PCT`, by name.
    pub fn misses(&self, form: ShuntForm) -> Vec<&'static str> {
        let mut figures = Vec::new();
        if self.height_error_pct(form) > MISS_PCT {
            figures.push("height");
        }
        if self.opening_error_pct(form) > MISS_PCT {
            figures.push("opening");
        }
        figures
    }
}

/// Largest sampling delay searched, 2 t_tof + 4T.
pub fn max_delay(bit_time: f64, tof: f64) -> f64 {
    2.0 * tof + DELAY_SPAN_BITS * bit_time
}

/// End of the transient, so that the last bit can be sampled at the largest delay.
pub fn stop_time(bits: usize, bit_time: f64, tof: f64) -> f64 {
    bits as f64 * bit_time + max_delay(bit_time, tof)
}

/// Eye height, jitter and time opening of a far-end waveform.
///
/// Bits after the warm-up are measured. The threshold of the jitter is half the run's own
/// V_max, and the waveform must reach `stop`, so that a cut run can't lose crossings.
pub fn measure_configuration(
    wave: &Waveform,
    bits: &[bool],
    v_max: f64,
    bit_time: f64,
    tof: f64,
    stop: f64,
) -> Result<Measured, measure::MeasureError> {
    if !(v_max.is_finite() && v_max > 0.0) {
        return Err(measure::MeasureError(format!(
            "V_max = {v_max} must be finite and above zero"
        )));
    }
    if wave.end() < stop * (1.0 - 1e-9) {
        return Err(measure::MeasureError(format!(
            "the waveform ends at {:e} s, before the transient's end at {stop:e} s",
            wave.end()
        )));
    }

    // height over the sampling delays
    let height = measure::eye_height(
        wave,
        bits,
        WARM_UP_BITS,
        bit_time,
        bit_time / DELAY_STEPS_PER_BIT,
        max_delay(bit_time, tof),
    )?;

    // jitter at half the settled level
    let crossings = wave.crossings(v_max / 2.0, WARM_UP_BITS as f64 * bit_time);
    let jitter = measure::jitter(&crossings, bit_time)?;

    Ok(Measured {
        v_max,
        height: height.height,
        delay: height.delay,
        jitter: jitter.jitter,
        opening: jitter.opening,
        crossings: jitter.crossings,
        closed: eye::is_closed(height.height, v_max, jitter.opening, bit_time),
    })
}

/// Sessions of configurations, each of one group, the costliest first.
///
/// `groups` holds each configuration's session group (configurations of one group share a
/// deck) and `costs` its cost. A group is cut into sessions of at most a share
/// 1/(SESSIONS_PER_JOB jobs) of the whole cost, or one configuration where that is costlier.
pub fn plan_sessions<G: PartialEq>(groups: &[G], costs: &[f64], jobs: usize) -> Vec<Vec<usize>> {
    assert_eq!(groups.len(), costs.len(), "one cost for each configuration");
    let total: f64 = costs.iter().sum();
    let cap = total / (SESSIONS_PER_JOB * jobs.max(1)) as f64;

    // fill sessions group by group, in order of first appearance
    let mut sessions: Vec<(Vec<usize>, f64)> = Vec::new();
    let mut done = vec![false; groups.len()];
    for first in 0..groups.len() {
        if done[first] {
            continue;
        }
        let mut current: (Vec<usize>, f64) = (Vec::new(), 0.0);
        for index in first..groups.len() {
            if groups[index] != groups[first] {
                continue;
            }
            done[index] = true;
            // allow for rounding, so that equal shares fill a session exactly
            if !current.0.is_empty() && current.1 + costs[index] > cap * (1.0 + 1e-9) {
                sessions.push(std::mem::take(&mut current));
            }
            current.0.push(index);
            current.1 += costs[index];
        }
        sessions.push(current);
    }

    // hand out the costliest first
    sessions.sort_by(|a, b| b.1.total_cmp(&a.1));
    sessions.into_iter().map(|(members, _)| members).collect()
}

/// One planned ngspice session.
struct Session {
    base: Line,
    nseg: usize,
    members: Vec<usize>,
    rows: Vec<spice::EyeConfiguration>,
}

/// Simulates each configuration in ngspice at its own setting and measures its eye.
///
/// Configurations of one cross-section, segment count and maximum step share a deck. The
/// sessions are cut by the job count and run `jobs` at a time, each in its own folder below
/// `dir`.
pub fn simulate(
    sweep: &Sweep,
    lef: &Path,
    configurations: &[Configuration],
    shunts: Shunts,
    settings: &[Refinement],
    jobs: usize,
    dir: &Path,
) -> Result<Simulation, Failure> {
    if configurations.is_empty() {
        return Err(Failure::Input("no configuration to simulate".to_string()));
    }
    if settings.len() != configurations.len() {
        return Err(Failure::Input(format!(
            "{} settings for {} configurations",
            settings.len(),
            configurations.len()
        )));
    }
    let bits = stimulus::eye_pattern();
    let corners = stimulus::pwl_corners(&bits);
    let first_edge = bits
        .iter()
        .position(|&bit| bit)
        .ok_or_else(|| Failure::Input("the eye pattern holds no 1".to_string()))?;

    // line, segments and cost of each configuration
    let mut bases: BTreeMap<String, Line> = BTreeMap::new();
    let mut groups = Vec::new();
    let mut costs = Vec::new();
    for (c, refinement) in configurations.iter().zip(settings) {
        if c.inductance.is_none() && !sweep.cross_section.contains(&c.cross_section) {
            return Err(Failure::Input(format!(
                "{} is not a cross-section of the case file",
                c.label()
            )));
        }
        let tag = line_tag(c);
        let base = &base_line(&mut bases, sweep, lef, c)?;
        let nseg = refinement.segment_factor * segments_per_section(base, c.length, c.rise_time);
        let steps = stop_time(bits.len(), c.bit_time, base.time_of_flight(c.length)) / c.bit_time
            * refinement.steps_per_bit as f64;
        groups.push((tag, c.rise_share(), nseg, refinement.steps_per_bit));
        costs.push(steps * nseg as f64);
    }

    // decks of the planned sessions
    let mut specs = Vec::new();
    let mut sessions = Vec::new();
    for (number, members) in plan_sessions(&groups, &costs, jobs).into_iter().enumerate() {
        let (tag, rise_share, nseg, steps_per_bit) = groups[members[0]].clone();
        let base = bases[&tag];
        let section = spice::CrossSection {
            rp: base.r,
            cp: base.c,
            lp: base.l,
            z0: base.z0(),
            nseg,
        };
        let rows: Vec<spice::EyeConfiguration> = members
            .iter()
            .map(|&id| {
                let c = &configurations[id];
                spice::EyeConfiguration {
                    id,
                    gp: c.conductance,
                    rt: c.termination,
                    len: c.length,
                    tbit: c.bit_time,
                    tstep: c.bit_time / OUTPUT_STEPS_PER_BIT,
                    tmax: c.bit_time / steps_per_bit as f64,
                    tstop: stop_time(bits.len(), c.bit_time, base.time_of_flight(c.length)),
                }
            })
            .collect();
        let session_dir = dir.join(format!("session_{number:03}"));
        clear_folder(&session_dir)?;
        let spec = spice::eye_spec(session_dir, &section, shunts, rise_share, &corners, &rows)
            .map_err(|e| Failure::Input(format!("eye deck of {tag}: {e}")))?;
        specs.push(spec);
        sessions.push(Session {
            base,
            nseg,
            members,
            rows,
        });
    }
    let mut labels: Vec<String> = settings.iter().map(Refinement::label).collect();
    labels.sort();
    labels.dedup();
    println!(
        "eye: {} configurations in {} sessions, {} jobs, {}",
        configurations.len(),
        sessions.len(),
        jobs,
        labels.join("; ")
    );

    // simulate
    let dirs: Vec<PathBuf> = specs.iter().map(|s| s.dir.clone()).collect();
    let start = Instant::now();
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;
    let wall_seconds = start.elapsed().as_secs_f64();

    // measure each configuration
    let mut measured: Vec<Option<Simulated>> = configurations.iter().map(|_| None).collect();
    for ((session, output), dir) in sessions.iter().zip(&outputs).zip(&dirs) {
        for (&id, row) in session.members.iter().zip(&session.rows) {
            let c = &configurations[id];
            let names = spice::eye_names(id);
            let expected = [
                (
                    &names.gshunt,
                    shunts.probed_conductance(c.conductance, c.length, session.nseg),
                ),
                (&names.rterm, c.termination),
                (
                    &names.rsegment,
                    session.base.r * c.length / (SECTIONS * session.nseg) as f64,
                ),
                (&names.tedge, first_edge as f64 * c.bit_time),
            ];
            read_back(output, &expected, &c.label())?;

            let data = dir.join(&names.data);
            let wave = Waveform::read_wrdata(&data).map_err(|e| Failure::Run(e.to_string()))?;
            let v_max = printed(output, &names.vmax)?;
            let tof = session.base.time_of_flight(c.length);
            let ngspice = measure_configuration(&wave, &bits, v_max, c.bit_time, tof, row.tstop)
                .map_err(|e| Failure::Run(format!("{}: {e}", data.display())))?;
            measured[id] = Some(Simulated {
                configuration: c.clone(),
                ngspice,
                source_current: printed(output, &names.isource)?,
                nseg: session.nseg,
                log: output.log.clone(),
                session_seconds: output.elapsed.as_secs_f64(),
            });
        }
    }
    let runs = measured
        .into_iter()
        .map(|run| run.expect("every configuration belongs to one session"))
        .collect();
    Ok(Simulation {
        runs,
        sessions: outputs.len(),
        session_seconds: outputs.iter().map(|o| o.elapsed.as_secs_f64()).sum(),
        wall_seconds,
    })
}

/// Tag of a configuration's line: its cross-section, and its L' when it states its own.
fn line_tag(c: &Configuration) -> String {
    let tag = cross_section_tag(&c.cross_section);
    match c.inductance_nh_per_mm() {
        Some(nh) => format!("{tag}_l{nh}nh").replace('.', "p"),
        None => tag,
    }
}

/// The G' = 0 line of a configuration, read from the LEF once and kept by its tag.
fn base_line(
    bases: &mut BTreeMap<String, Line>,
    sweep: &Sweep,
    lef: &Path,
    c: &Configuration,
) -> Result<Line, Failure> {
    let tag = line_tag(c);
    if let Some(base) = bases.get(&tag) {
        return Ok(*base);
    }
    let layer = line::read_layer(lef, &c.cross_section.layer)?;
    let base = c.line(&layer, sweep)?.with_conductance(0.0)?;
    bases.insert(tag, base);
    Ok(base)
}

/// Both model forms beside each ngspice eye.
pub fn eye_runs(
    sweep: &Sweep,
    lef: &Path,
    simulated: &[Simulated],
) -> Result<Vec<EyeRun>, Failure> {
    let mut bases: BTreeMap<String, Line> = BTreeMap::new();
    let mut runs = Vec::new();
    for run in simulated {
        let c = &run.configuration;
        let line = base_line(&mut bases, sweep, lef, c)?.with_conductance(c.conductance)?;
        let link = Link::new(line, c.length, c.termination, c.bit_time, c.rise_time)?;
        runs.push(EyeRun {
            configuration: c.clone(),
            published: eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published),
            lumped: eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Lumped),
            ngspice: run.ngspice,
            nseg: run.nseg,
            log: run.log.clone(),
        });
    }
    Ok(runs)
}

/// Median errors and count of one group of configurations.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct GroupFigures {
    pub count: usize,
    pub height_pct: f64,
    pub opening_pct: f64,
}

/// Medians of a group; an empty group fails, because its median can't be taken.
pub fn group_figures<'a>(
    name: &str,
    form: ShuntForm,
    runs: impl Iterator<Item = &'a EyeRun>,
) -> Result<GroupFigures, Failure> {
    let runs: Vec<&EyeRun> = runs.collect();
    let heights: Vec<f64> = runs.iter().map(|r| r.height_error_pct(form)).collect();
    let openings: Vec<f64> = runs.iter().map(|r| r.opening_error_pct(form)).collect();
    let median =
        |values: &[f64]| measure::median(values).map_err(|e| Failure::Run(format!("{name}: {e}")));
    Ok(GroupFigures {
        count: runs.len(),
        height_pct: median(&heights)?,
        opening_pct: median(&openings)?,
    })
}

/// Figures of one model form, by group.
#[derive(Debug, Clone, PartialEq)]
pub struct EyeFigures {
    pub form: ShuntForm,
    pub all: GroupFigures,
    pub branch: GroupFigures,
    pub regions: [GroupFigures; 3],
    pub jitter_median_ps: f64,
}

/// Figures of one model form. Both forms are grouped by the published form's regions, so that
/// they are compared on the same configurations.
pub fn eye_figures(runs: &[EyeRun], form: ShuntForm) -> Result<EyeFigures, Failure> {
    let region = |wanted: Region| {
        group_figures(
            &format!("Region {}", wanted.number()),
            form,
            runs.iter().filter(move |r| r.published.region == wanted),
        )
    };
    let jitters: Vec<f64> = runs.iter().map(|r| r.jitter_error_ps(form)).collect();
    Ok(EyeFigures {
        form,
        all: group_figures("the sample", form, runs.iter())?,
        branch: group_figures(
            "the branch T - t_r < 2 t_tof",
            form,
            runs.iter().filter(|r| r.published.isi_branch),
        )?,
        regions: [
            region(Region::One)?,
            region(Region::Two)?,
            region(Region::Three)?,
        ],
        jitter_median_ps: measure::median(&jitters)
            .map_err(|e| Failure::Run(format!("jitter: {e}")))?,
    })
}

/// Eye bench: the CI sample in ngspice against both forms of the closed-form eye.
pub fn eye(inputs: &BenchInputs) -> Result<(), Failure> {
    eye_with(inputs, || Ok(String::new()))
}

/// Eye bench whose report ends with the section that `more` runs and writes after the CI sample.
pub fn eye_with(
    inputs: &BenchInputs,
    more: impl FnOnce() -> Result<String, Failure>,
) -> Result<(), Failure> {
    let lef = inputs.lef.as_path();
    let sweep = Sweep::read(&inputs.cases)?;
    let region_layer = line::read_layer(lef, &sweep.region_set.cross_section.layer)?;
    let sample = sweep.ci_sample(&region_layer)?;
    println!(
        "eye: {} configurations, {} stratified and {} from the region set",
        sample.len(),
        sweep.stratified().len(),
        sample.len() - sweep.stratified().len()
    );

    // converged figures and the configurations listed as open
    let converged = reference::read(&inputs.reference)?;
    let listed = reference::listed(&inputs.pending)?;

    let before = spice::tally();
    let simulation = simulate(
        &sweep,
        lef,
        &sample,
        Shunts::Three,
        &vec![Refinement::CI; sample.len()],
        inputs.jobs,
        &inputs.build.join("runs/eye"),
    )?;
    println!("eye: {}", spice::tally().since(before));
    let runs = eye_runs(&sweep, lef, &simulation.runs)?;
    let published = eye_figures(&runs, ShuntForm::Published)?;
    let lumped = eye_figures(&runs, ShuntForm::Lumped)?;
    let check = ReferenceCheck::new(&simulation.runs, &converged, &listed)?;

    // every configuration, then the misses of each form
    let all_path = inputs.build.join("eye/configurations.csv");
    let misses_path = inputs.build.join("eye/misses.csv");
    let reference_path = inputs.build.join("eye/reference_errors.csv");
    write_result(&all_path, &csv(&runs))?;
    write_result(&misses_path, &misses_csv(&runs))?;
    write_result(&reference_path, &check.csv())?;
    let miss_count = |form| runs.iter().filter(|r| !r.misses(form).is_empty()).count();
    println!(
        "eye: {} configurations written to {}, misses ({} published, {} lumped) to {}",
        runs.len(),
        all_path.display(),
        miss_count(ShuntForm::Published),
        miss_count(ShuntForm::Lumped),
        misses_path.display()
    );

    // short report of the run, with any further section
    let mut text = eye_report(&runs, [&published, &lumped], &check, &simulation, inputs);
    text.push_str(&more()?);
    for path in [inputs.build.join("eye/report.md").as_path()]
        .into_iter()
        .chain(inputs.report.as_deref())
    {
        write_result(path, &text)?;
    }

    print!("{}", figure_lines(&published, ""));
    print!("{}", figure_lines(&lumped, "lumped_"));
    print!("{}", check.figure_lines());
    Ok(())
}

/// The figures as `name = value` lines for `signoff`, each name after `prefix`.
pub fn figure_lines(figures: &EyeFigures, prefix: &str) -> String {
    let mut text = String::new();
    let mut group = |group_name: &str, group: &GroupFigures| {
        let name = format!("{prefix}{group_name}");
        let _ = writeln!(text, "{name}configurations = {}", group.count);
        let _ = writeln!(
            text,
            "{name}height_median_error_pct = {:.4}",
            group.height_pct
        );
        let _ = writeln!(
            text,
            "{name}opening_median_error_pct = {:.4}",
            group.opening_pct
        );
    };
    group("", &figures.all);
    group("branch_", &figures.branch);
    for (index, region) in figures.regions.iter().enumerate() {
        group(&format!("region{}_", index + 1), region);
    }
    let _ = writeln!(
        text,
        "{prefix}jitter_median_error_ps = {:.4}",
        figures.jitter_median_ps
    );
    text
}

/// Columns that name a configuration, for the CSV files.
pub const CONFIGURATION_COLUMNS: &str = "layer,width_um,g_s_per_m,rt_ohm,length_mm,rate_gbps";

/// A configuration's columns of the CSV files.
pub fn configuration_cells(c: &Configuration) -> String {
    format!(
        "{},{},{},{},{},{}",
        c.cross_section.layer,
        c.cross_section.width_um,
        c.conductance,
        c.termination,
        c.length_mm(),
        c.rate_gbps()
    )
}

pub(super) fn csv(runs: &[EyeRun]) -> String {
    let mut text = format!(
        "{CONFIGURATION_COLUMNS},isi_branch,region,region_lumped,\
         vmax_model,vmax_ngspice,height_ngspice,opening_ngspice_ps,jitter_ngspice_ps,closed_ngspice,\
         height_published,height_published_error_pct,opening_published_ps,opening_published_error_pct,\
         jitter_published_ps,closed_published,\
         height_lumped,height_lumped_error_pct,opening_lumped_ps,opening_lumped_error_pct,\
         jitter_lumped_ps,closed_lumped\n"
    );
    for run in runs {
        let _ = write!(
            text,
            "{},{},{},{},{:.6e},{:.6e},{:.6e},{:.4},{:.4},{}",
            configuration_cells(&run.configuration),
            run.published.isi_branch,
            run.published.region.number(),
            run.lumped.region.number(),
            run.published.v_max,
            run.ngspice.v_max,
            run.ngspice.height,
            run.ngspice.opening * 1e12,
            run.ngspice.jitter * 1e12,
            run.ngspice.closed,
        );
        for form in ShuntForm::ALL {
            let model = run.model(form);
            let _ = write!(
                text,
                ",{:.6e},{:.4},{:.4},{:.4},{:.4},{}",
                model.height,
                run.height_error_pct(form),
                model.opening * 1e12,
                run.opening_error_pct(form),
                model.jitter * 1e12,
                model.closed
            );
        }
        text.push('\n');
    }
    text
}

/// Rows of each configuration and model form whose error exceeds `MISS_PCT`.
fn misses_csv(runs: &[EyeRun]) -> String {
    let mut text = format!(
        "{CONFIGURATION_COLUMNS},form,region,height_model,height_ngspice,height_error_pct,\
         opening_model_ps,opening_ngspice_ps,opening_error_pct,misses\n"
    );
    for form in ShuntForm::ALL {
        for run in runs.iter().filter(|r| !r.misses(form).is_empty()) {
            let model = run.model(form);
            let _ = writeln!(
                text,
                "{},{},{},{:.6e},{:.6e},{:.4},{:.4},{:.4},{:.4},{}",
                configuration_cells(&run.configuration),
                form.name(),
                run.published.region.number(),
                model.height,
                run.ngspice.height,
                run.height_error_pct(form),
                model.opening * 1e12,
                run.ngspice.opening * 1e12,
                run.opening_error_pct(form),
                run.misses(form).join(" ")
            );
        }
    }
    text
}

fn eye_report(
    runs: &[EyeRun],
    figures: [&EyeFigures; 2],
    check: &ReferenceCheck,
    simulation: &Simulation,
    inputs: &BenchInputs,
) -> String {
    let [published, lumped] = figures;
    let mut text = String::from("# Eye sweep\n\n");
    let _ = writeln!(text, "{}", report::run_line("bench eye", &inputs.command));
    let _ = writeln!(
        text,
        "The CI sample of the eye sweep case file was simulated in ngspice with the PRBS7 pattern \
         and its isolated bits, on the three-shunt line at {}. Each configuration's eye height \
         and time opening were measured and compared with both forms of the closed-form model, \
         with the attenuation at 0.34/t_r. The published form spreads G' along the line in the \
         rise voltage, and the lumped form counts the transmission past the three shunts. The \
         specification's limit is a median error of 20% for each figure, and it is judged on \
         the published form. Both forms are grouped by the published form's branch and regions.\n",
        Refinement::CI.label()
    );
    text.push_str(
        "| group | configurations | published height (%) | published opening (%) | \
         lumped height (%) | lumped opening (%) |\n|---|---|---|---|---|---|\n",
    );
    let groups = |f: &EyeFigures| {
        let mut rows = vec![("whole sample", f.all), ("T - t_r < 2 t_tof", f.branch)];
        for (name, region) in ["Region 1", "Region 2", "Region 3"]
            .into_iter()
            .zip(f.regions)
        {
            rows.push((name, region));
        }
        rows
    };
    for ((name, one), (_, two)) in groups(published).into_iter().zip(groups(lumped)) {
        let _ = writeln!(
            text,
            "| {name} | {} | {:.2} | {:.2} | {:.2} | {:.2} |",
            one.count, one.height_pct, one.opening_pct, two.height_pct, two.opening_pct
        );
    }
    let _ = writeln!(
        text,
        "\nThe median jitter error is {:.3} ps for the published form and {:.3} ps for the lumped \
         form.\n",
        published.jitter_median_ps, lumped.jitter_median_ps
    );

    // cost and reference
    let _ = writeln!(
        text,
        "The {} configurations ran in {} ngspice sessions, {} at a time, in {:.1} s \
         ({:.1} s of session time).\n",
        runs.len(),
        simulation.sessions,
        inputs.jobs,
        simulation.wall_seconds,
        simulation.session_seconds
    );
    text.push_str(&check.report_section());

    // misses
    let misses: Vec<(ShuntForm, &EyeRun)> = ShuntForm::ALL
        .into_iter()
        .flat_map(|form| {
            runs.iter()
                .filter(move |r| !r.misses(form).is_empty())
                .map(move |r| (form, r))
        })
        .collect();
    let count = |form| misses.iter().filter(|(f, _)| *f == form).count();
    let _ = writeln!(
        text,
        "\n## Misses\n\n{} of {} configurations have an error above {MISS_PCT}% in height or \
         opening with the published form, and {} with the lumped form. An infinite error means \
         that the eye is closed in one of the two only.\n",
        count(ShuntForm::Published),
        runs.len(),
        count(ShuntForm::Lumped)
    );
    if !misses.is_empty() {
        text.push_str(
            "| form | cross-section | G' (S/m) | R_t (ohm) | length (mm) | rate (Gb/s) | region | \
             height model | height ngspice | height error (%) | opening model (ps) | \
             opening ngspice (ps) | opening error (%) |\n\
             |---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
        );
        for (form, run) in misses {
            let c = &run.configuration;
            let model = run.model(form);
            let _ = writeln!(
                text,
                "| {} | {} {} um | {} | {} | {} | {} | {} | {:.4} | {:.4} | {:.1} | {:.2} | {:.2} | {:.1} |",
                form.name(),
                c.cross_section.layer,
                c.cross_section.width_um,
                c.conductance,
                c.termination,
                c.length_mm(),
                c.rate_gbps(),
                run.published.region.number(),
                model.height,
                run.ngspice.height,
                run.height_error_pct(form),
                model.opening * 1e12,
                run.ngspice.opening * 1e12,
                run.opening_error_pct(form)
            );
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cases::CrossSection;

    const T: f64 = 100e-12;

    // Square wave of a bit pattern, delayed by `delay`, with straight edges of 0.2 T.
    fn square_wave(bits: &[bool], delay: f64, low: f64, high: f64, end: f64) -> Waveform {
        let mut time = vec![0.0];
        let mut value = vec![low];
        let mut level = false;
        for (index, &bit) in bits.iter().enumerate() {
            if bit != level {
                let start = index as f64 * T + delay;
                let level_of = |b: bool| if b { high } else { low };
                time.extend([start, start + 0.2 * T]);
                value.extend([level_of(level), level_of(bit)]);
                level = bit;
            }
        }
        time.push(end);
        value.push(*value.last().unwrap());
        Waveform::new(time, value).unwrap()
    }

    #[test]
    fn square_wave_is_fully_open() {
        let bits = stimulus::eye_pattern();
        let tof = 30e-12;
        let stop = stop_time(bits.len(), T, tof);
        let wave = square_wave(&bits, tof, 0.0, 0.5, stop);
        let measured = measure_configuration(&wave, &bits, 0.5, T, tof, stop).unwrap();
        assert!((measured.height - 0.5).abs() < 1e-12, "{measured:?}");
        assert!(measured.jitter.abs() < 1e-18, "{measured:?}");
        assert!((measured.opening - T).abs() < 1e-18);
        assert!(!measured.closed);

        // the sampling delay lies past the edge into the settled bit
        assert!(measured.delay >= tof + 0.2 * T && measured.delay < tof + T);
    }

    #[test]
    fn cut_or_flat_waveforms_fail() {
        let bits = stimulus::eye_pattern();
        let tof = 30e-12;
        let stop = stop_time(bits.len(), T, tof);

        // a run that ended early
        let wave = square_wave(&bits, tof, 0.0, 0.5, stop * 0.99);
        let error = measure_configuration(&wave, &bits, 0.5, T, tof, stop).unwrap_err();
        assert!(error.0.contains("before the transient's end"), "{error}");

        // no crossing of V_max/2
        let flat = Waveform::new(vec![0.0, stop], vec![0.1, 0.1]).unwrap();
        assert!(measure_configuration(&flat, &bits, 0.5, T, tof, stop).is_err());

        // no settled level
        let wave = square_wave(&bits, tof, 0.0, 0.5, stop);
        assert!(measure_configuration(&wave, &bits, 0.0, T, tof, stop).is_err());
        assert!(measure_configuration(&wave, &bits, f64::NAN, T, tof, stop).is_err());
    }

    fn run(height_error: f64, opening_error: f64, region: Region) -> EyeRun {
        let configuration = Configuration {
            cross_section: CrossSection {
                layer: "TopMetal2".into(),
                width_um: 2.0,
            },
            inductance: None,
            conductance: 1.0,
            termination: 100.0,
            length: 6e-3,
            bit_time: T,
            rise_time: 0.2 * T,
        };
        let published = Eye {
            z0: 74.5,
            time_of_flight: 40e-12,
            frequency: Some(17e9),
            alpha: 80.0,
            n: 0.6,
            v_rise: 0.3,
            v_max: 0.35,
            v_t: 0.34,
            isi_branch: region != Region::One,
            height: 0.2 * (1.0 + height_error / 100.0),
            region,
            jitter: 10e-12,
            opening: 80e-12 * (1.0 + opening_error / 100.0),
            closed: false,
        };
        let ngspice = Measured {
            v_max: 0.35,
            height: 0.2,
            delay: 60e-12,
            jitter: 20e-12,
            opening: 80e-12,
            crossings: 100,
            closed: false,
        };
        EyeRun {
            configuration,
            published,
            lumped: Eye {
                v_rise: 0.32,
                height: 0.2,
                opening: 80e-12,
                jitter: 25e-12,
                ..published
            },
            ngspice,
            nseg: 10,
            log: PathBuf::from("ngspice.log"),
        }
    }

    const PUBLISHED: ShuntForm = ShuntForm::Published;

    #[test]
    fn misses_just_past_the_limit() {
        assert!(run(19.999, 0.0, Region::One).misses(PUBLISHED).is_empty());
        assert_eq!(run(20.001, 0.0, Region::One).misses(PUBLISHED), ["height"]);
        assert_eq!(
            run(0.0, -20.001, Region::One).misses(PUBLISHED),
            ["opening"]
        );
        assert_eq!(
            run(-20.001, 20.001, Region::One).misses(PUBLISHED),
            ["height", "opening"]
        );
        assert!((run(0.0, 0.0, Region::One).jitter_error_ps(PUBLISHED) - 10.0).abs() < 1e-9);
    }

    #[test]
    fn each_form_is_judged_on_its_own_model() {
        let run = run(30.0, 0.0, Region::Two);
        assert_eq!(run.misses(PUBLISHED), ["height"]);
        assert!(run.misses(ShuntForm::Lumped).is_empty());
        assert!((run.jitter_error_ps(ShuntForm::Lumped) - 5.0).abs() < 1e-9);
        let lines = misses_csv(&[run]);
        assert_eq!(lines.lines().count(), 2, "{lines}");
        assert!(lines.contains(",published,2,"), "{lines}");
    }

    #[test]
    fn one_sided_closure_is_an_infinite_error() {
        let mut closed = run(0.0, 0.0, Region::Two);
        closed.ngspice.closed = true;
        assert_eq!(closed.height_error_pct(PUBLISHED), f64::INFINITY);
        assert_eq!(closed.misses(PUBLISHED), ["height", "opening"]);
        closed.published.closed = true;
        assert_eq!(closed.height_error_pct(PUBLISHED), 0.0);
    }

    #[test]
    fn figures_by_group() {
        let runs = [
            run(1.0, 3.0, Region::One),
            run(5.0, 1.0, Region::Two),
            run(-9.0, 2.0, Region::Three),
            run(30.0, 4.0, Region::Two),
        ];
        let figures = eye_figures(&runs, PUBLISHED).unwrap();
        assert_eq!(figures.all.count, 4);
        assert!((figures.all.height_pct - 7.0).abs() < 1e-9);
        assert!((figures.all.opening_pct - 2.5).abs() < 1e-9);
        assert_eq!(figures.branch.count, 3);
        assert!((figures.branch.height_pct - 9.0).abs() < 1e-9);
        assert_eq!(figures.regions[1].count, 2);
        assert!((figures.regions[1].height_pct - 17.5).abs() < 1e-9);
        assert!((figures.jitter_median_ps - 10.0).abs() < 1e-9);

        let lines = figure_lines(&figures, "");
        assert!(
            lines.contains("\nheight_median_error_pct = 7.0000\n"),
            "{lines}"
        );
        assert!(lines.contains("\nregion2_configurations = 2\n"), "{lines}");
        assert!(lines.ends_with("jitter_median_error_ps = 10.0000\n"));

        // the lumped form is grouped by the published form's regions
        let lumped = eye_figures(&runs, ShuntForm::Lumped).unwrap();
        assert_eq!(lumped.regions[1].count, 2);
        assert_eq!(lumped.all.height_pct, 0.0);
        let lines = figure_lines(&lumped, "lumped_");
        assert!(lines.starts_with("lumped_configurations = 4\n"), "{lines}");
        assert!(lines.ends_with("lumped_jitter_median_error_ps = 5.0000\n"));
    }

    #[test]
    fn sessions_follow_the_job_count() {
        // two groups: four cheap configurations and two costly ones
        let groups = ["a", "a", "b", "a", "b", "a"];
        let costs = [1.0, 1.0, 10.0, 1.0, 10.0, 1.0];
        let sessions = plan_sessions(&groups, &costs, 1);
        assert_eq!(sessions, vec![vec![2], vec![4], vec![0, 1, 3, 5]]);

        // more jobs cut the groups finer, and every configuration is in exactly one session
        let sessions = plan_sessions(&groups, &costs, 2);
        assert_eq!(sessions[..2], [vec![2], vec![4]]);
        let mut all: Vec<usize> = sessions.concat();
        all.sort();
        assert_eq!(all, [0, 1, 2, 3, 4, 5]);
        assert!(sessions[2..]
            .iter()
            .all(|s| s.iter().all(|&i| groups[i] == "a")));
        assert!(sessions.len() > 3);
    }

    #[test]
    fn empty_region_fails() {
        let runs = [run(1.0, 3.0, Region::One), run(5.0, 1.0, Region::Two)];
        let error = eye_figures(&runs, PUBLISHED).unwrap_err();
        assert!(matches!(&error, Failure::Run(message) if message.contains("Region 3")));
        assert!(eye_figures(&[], PUBLISHED).is_err());
    }
}
