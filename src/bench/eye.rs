// Eye bench

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use super::{
    clear_folder, cross_section_tag, printed, read_back, segments_per_section, write_result,
    SECTIONS,
};
use crate::cases::{Configuration, Sweep};
use crate::cli::Failure;
use crate::eye::{self, AttenuationFrequency, Eye, Link, Region};
use crate::line::{self, Line};
use crate::measure::{self, Waveform};
use crate::report;
use crate::spice;
use crate::stimulus::{self, WARM_UP_BITS};

/// Error above which a configuration is listed as a miss (%).
pub const MISS_PCT: f64 = 20.0;

/// Output steps of the transient in one bit time.
const OUTPUT_STEPS_PER_BIT: f64 = 50.0;

/// Sampling-delay steps of the eye height in one bit time.
const DELAY_STEPS_PER_BIT: f64 = 200.0;

/// Bits past 2 t_tof over which the sampling delay is searched.
const DELAY_SPAN_BITS: f64 = 4.0;

/// Eye figures measured on one ngspice waveform, per volt of swing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    /// Far-end DC level from `op`
    pub v_max: f64,
    pub height: f64,
    /// Sampling delay of the largest opening (s)
    pub delay: f64,
    /// Jitter (s)
    pub jitter: f64,
    /// Time opening (s)
    pub opening: f64,
    pub crossings: usize,
    pub closed: bool,
}

/// Eye of one configuration from the model and from ngspice.
#[derive(Debug, Clone)]
pub struct EyeRun {
    pub configuration: Configuration,
    pub model: Eye,
    pub ngspice: Measured,
    /// Segments per section of its session
    pub nseg: usize,
    /// ngspice log of its session
    pub log: PathBuf,
}

impl EyeRun {
    pub fn height_error_pct(&self) -> f64 {
        100.0
            * eye::figure_error(
                self.model.height,
                self.model.closed,
                self.ngspice.height,
                self.ngspice.closed,
            )
    }

    pub fn opening_error_pct(&self) -> f64 {
        100.0
            * eye::figure_error(
                self.model.opening,
                self.model.closed,
                self.ngspice.opening,
                self.ngspice.closed,
            )
    }

    pub fn jitter_error_ps(&self) -> f64 {
        (self.model.jitter - self.ngspice.jitter).abs() * 1e12
    }

    /// Figures whose error exceeds `MISS_PCT`, by name.
    pub fn misses(&self) -> Vec<&'static str> {
        let mut figures = Vec::new();
        if self.height_error_pct() > MISS_PCT {
            figures.push("height");
        }
        if self.opening_error_pct() > MISS_PCT {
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

/// Simulates each configuration in ngspice, one session per cross-section below `dir`, and
/// measures its eye beside the model's.
pub fn simulate(
    sweep: &Sweep,
    lef: &Path,
    configurations: &[Configuration],
    jobs: usize,
    dir: &Path,
) -> Result<Vec<EyeRun>, Failure> {
    let bits = stimulus::eye_pattern();
    let corners = stimulus::pwl_corners(&bits);
    let first_edge = bits
        .iter()
        .position(|&bit| bit)
        .ok_or_else(|| Failure::Input("the eye pattern holds no 1".to_string()))?;

    // one session per cross-section
    let mut specs = Vec::new();
    let mut sessions = Vec::new();
    for cross in &sweep.cross_section {
        let members: Vec<(usize, &Configuration)> = configurations
            .iter()
            .enumerate()
            .filter(|(_, c)| &c.cross_section == cross)
            .collect();
        if members.is_empty() {
            continue;
        }
        let layer = line::read_layer(lef, &cross.layer)?;
        let base = Line::from_layer(&layer, cross.width_um, sweep.inductance(), 0.0)?;

        // segments for the session's most demanding configuration
        let nseg = members
            .iter()
            .map(|(_, c)| segments_per_section(&base, c.length, c.rise_time))
            .max()
            .unwrap_or(1);
        let section = spice::CrossSection {
            rp: base.r,
            cp: base.c,
            lp: base.l,
            z0: base.z0(),
            nseg,
        };
        let rows: Vec<spice::EyeConfiguration> = members
            .iter()
            .map(|(id, c)| {
                let tof = base.time_of_flight(c.length);
                spice::EyeConfiguration {
                    id: *id,
                    gp: c.conductance,
                    rt: c.termination,
                    len: c.length,
                    tbit: c.bit_time,
                    tstep: c.bit_time / OUTPUT_STEPS_PER_BIT,
                    tstop: stop_time(bits.len(), c.bit_time, tof),
                }
            })
            .collect();

        let session_dir = dir.join(cross_section_tag(cross));
        clear_folder(&session_dir)?;
        let spec = spice::eye_spec(session_dir, &section, sweep.rise_share, &corners, &rows)
            .map_err(|e| Failure::Input(format!("eye deck for {}: {e}", cross.layer)))?;
        println!(
            "eye: {} {} um, {} configurations, {} segments per section",
            cross.layer,
            cross.width_um,
            members.len(),
            nseg
        );
        specs.push(spec);
        sessions.push((base, section, members, rows));
    }
    if specs.is_empty() {
        return Err(Failure::Input(
            "no configuration belongs to a cross-section of the case file".to_string(),
        ));
    }

    // simulate
    let dirs: Vec<PathBuf> = specs.iter().map(|s| s.dir.clone()).collect();
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;

    // measure each configuration beside the model
    let mut runs = Vec::new();
    for (((base, section, members, rows), output), dir) in sessions.iter().zip(&outputs).zip(&dirs)
    {
        for ((id, c), row) in members.iter().zip(rows) {
            let names = spice::eye_names(*id);
            let expected = [
                (&names.gshunt, c.conductance * c.length / 3.0),
                (&names.rterm, c.termination),
                (
                    &names.rsegment,
                    base.r * c.length / (SECTIONS * section.nseg) as f64,
                ),
                (&names.tedge, first_edge as f64 * c.bit_time),
            ];
            read_back(output, &expected, &c.label())?;

            let data = dir.join(&names.data);
            let wave = Waveform::read_wrdata(&data).map_err(|e| Failure::Run(e.to_string()))?;
            let v_max = printed(output, &names.vmax)?;
            let tof = base.time_of_flight(c.length);
            let ngspice = measure_configuration(&wave, &bits, v_max, c.bit_time, tof, row.tstop)
                .map_err(|e| Failure::Run(format!("{}: {e}", data.display())))?;

            let line = base.with_conductance(c.conductance)?;
            let link = Link::new(line, c.length, c.termination, c.bit_time, c.rise_time)?;
            let model = eye::evaluate(&link, AttenuationFrequency::Edge);
            runs.push(EyeRun {
                configuration: (*c).clone(),
                model,
                ngspice,
                nseg: section.nseg,
                log: output.log.clone(),
            });
        }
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
    runs: impl Iterator<Item = &'a EyeRun>,
) -> Result<GroupFigures, Failure> {
    let runs: Vec<&EyeRun> = runs.collect();
    let heights: Vec<f64> = runs.iter().map(|r| r.height_error_pct()).collect();
    let openings: Vec<f64> = runs.iter().map(|r| r.opening_error_pct()).collect();
    let median =
        |values: &[f64]| measure::median(values).map_err(|e| Failure::Run(format!("{name}: {e}")));
    Ok(GroupFigures {
        count: runs.len(),
        height_pct: median(&heights)?,
        opening_pct: median(&openings)?,
    })
}

/// Figures of the eye bench, by group.
#[derive(Debug, Clone, PartialEq)]
pub struct EyeFigures {
    pub all: GroupFigures,
    pub branch: GroupFigures,
    pub regions: [GroupFigures; 3],
    pub jitter_median_ps: f64,
}

pub fn eye_figures(runs: &[EyeRun]) -> Result<EyeFigures, Failure> {
    let region = |wanted: Region| {
        group_figures(
            &format!("Region {}", wanted.number()),
            runs.iter().filter(move |r| r.model.region == wanted),
        )
    };
    let jitters: Vec<f64> = runs.iter().map(EyeRun::jitter_error_ps).collect();
    Ok(EyeFigures {
        all: group_figures("the sample", runs.iter())?,
        branch: group_figures(
            "the branch T - t_r < 2 t_tof",
            runs.iter().filter(|r| r.model.isi_branch),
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

/// Eye bench: the CI sample in ngspice against the closed-form eye.
pub fn eye(
    cases: &Path,
    lef: &Path,
    jobs: usize,
    build: &Path,
    report_copy: Option<&Path>,
    command: &str,
) -> Result<(), Failure> {
    let sweep = Sweep::read(cases)?;
    let region_layer = line::read_layer(lef, &sweep.region_set.cross_section.layer)?;
    let sample = sweep.ci_sample(&region_layer)?;
    println!(
        "eye: {} configurations, {} stratified and {} from the region set",
        sample.len(),
        sweep.stratified().len(),
        sample.len() - sweep.stratified().len()
    );

    let runs = simulate(&sweep, lef, &sample, jobs, &build.join("runs/eye"))?;
    let figures = eye_figures(&runs)?;

    // every configuration, then the misses
    let all_path = build.join("eye/configurations.csv");
    let misses_path = build.join("eye/misses.csv");
    let misses: Vec<EyeRun> = runs
        .iter()
        .filter(|r| !r.misses().is_empty())
        .cloned()
        .collect();
    for (path, rows) in [(&all_path, &runs[..]), (&misses_path, &misses[..])] {
        write_result(path, &csv(rows))?;
    }
    println!(
        "eye: {} configurations written to {}, {} misses to {}",
        runs.len(),
        all_path.display(),
        misses.len(),
        misses_path.display()
    );

    // short report of the run
    let text = eye_report(&runs, &figures, &misses, command);
    for path in [build.join("eye/report.md").as_path()]
        .into_iter()
        .chain(report_copy)
    {
        write_result(path, &text)?;
    }

    print!("{}", figure_lines(&figures));
    Ok(())
}

/// The figures as `name = value` lines for `signoff`.
pub fn figure_lines(figures: &EyeFigures) -> String {
    let mut text = String::new();
    let mut group = |prefix: &str, group: &GroupFigures| {
        let _ = writeln!(text, "{prefix}configurations = {}", group.count);
        let _ = writeln!(
            text,
            "{prefix}height_median_error_pct = {:.4}",
            group.height_pct
        );
        let _ = writeln!(
            text,
            "{prefix}opening_median_error_pct = {:.4}",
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
        "jitter_median_error_ps = {:.4}",
        figures.jitter_median_ps
    );
    text
}

fn csv(runs: &[EyeRun]) -> String {
    let mut text = String::from(
        "layer,width_um,g_s_per_m,rt_ohm,length_mm,rate_gbps,isi_branch,region,\
         vmax_model,vmax_ngspice,height_model,height_ngspice,height_error_pct,\
         opening_model_ps,opening_ngspice_ps,opening_error_pct,\
         jitter_model_ps,jitter_ngspice_ps,jitter_error_ps,closed_model,closed_ngspice,misses\n",
    );
    for run in runs {
        let c = &run.configuration;
        let _ = writeln!(
            text,
            "{},{},{},{},{},{},{},{},{:.6e},{:.6e},{:.6e},{:.6e},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4},{},{},{}",
            c.cross_section.layer,
            c.cross_section.width_um,
            c.conductance,
            c.termination,
            c.length_mm(),
            c.rate_gbps(),
            run.model.isi_branch,
            run.model.region.number(),
            run.model.v_max,
            run.ngspice.v_max,
            run.model.height,
            run.ngspice.height,
            run.height_error_pct(),
            run.model.opening * 1e12,
            run.ngspice.opening * 1e12,
            run.opening_error_pct(),
            run.model.jitter * 1e12,
            run.ngspice.jitter * 1e12,
            run.jitter_error_ps(),
            run.model.closed,
            run.ngspice.closed,
            run.misses().join(" ")
        );
    }
    text
}

fn eye_report(runs: &[EyeRun], figures: &EyeFigures, misses: &[EyeRun], command: &str) -> String {
    let mut text = String::from("# Eye sweep\n\n");
    let _ = writeln!(text, "{}", report::run_line("eye", command));
    let _ = writeln!(
        text,
        "The CI sample of the eye sweep case file was simulated with the PRBS7 pattern and its \
         isolated bits, and each configuration's eye height and time opening were measured and \
         compared with the closed-form model (attenuation at 0.34/t_r). The specification's \
         limit is a median error of 20% for each figure. Groups by branch and region follow the \
         model's own rules.\n"
    );
    text.push_str(
        "| group | configurations | median height error (%) | median opening error (%) |\n\
         |---|---|---|---|\n",
    );
    let mut row = |name: &str, group: &GroupFigures| {
        let _ = writeln!(
            text,
            "| {name} | {} | {:.2} | {:.2} |",
            group.count, group.height_pct, group.opening_pct
        );
    };
    row("whole sample", &figures.all);
    row("T - t_r < 2 t_tof", &figures.branch);
    for (index, region) in figures.regions.iter().enumerate() {
        row(&format!("Region {}", index + 1), region);
    }
    let _ = writeln!(
        text,
        "\nThe median jitter error is {:.3} ps.\n",
        figures.jitter_median_ps
    );

    // sessions
    let mut sessions: Vec<(String, usize, String)> = Vec::new();
    for run in runs {
        let cross = &run.configuration.cross_section;
        let name = format!("{} {} um", cross.layer, cross.width_um);
        if !sessions.iter().any(|(n, _, _)| *n == name) {
            sessions.push((name, run.nseg, run.log.display().to_string()));
        }
    }
    text.push_str("| session | segments per section | log |\n|---|---|---|\n");
    for (name, nseg, log) in &sessions {
        let _ = writeln!(text, "| {name} | {nseg} | {log} |");
    }

    // misses
    let _ = writeln!(
        text,
        "\n## Misses\n\n{} of {} configurations have an error above {MISS_PCT}% in height or \
         opening. An infinite error means that the eye is closed in one of the two only.\n",
        misses.len(),
        runs.len()
    );
    if !misses.is_empty() {
        text.push_str(
            "| cross-section | G' (S/m) | R_t (ohm) | length (mm) | rate (Gb/s) | region | \
             height model | height ngspice | height error (%) | opening model (ps) | \
             opening ngspice (ps) | opening error (%) |\n\
             |---|---|---|---|---|---|---|---|---|---|---|---|\n",
        );
        for run in misses {
            let c = &run.configuration;
            let _ = writeln!(
                text,
                "| {} {} um | {} | {} | {} | {} | {} | {:.4} | {:.4} | {:.1} | {:.2} | {:.2} | {:.1} |",
                c.cross_section.layer,
                c.cross_section.width_um,
                c.conductance,
                c.termination,
                c.length_mm(),
                c.rate_gbps(),
                run.model.region.number(),
                run.model.height,
                run.ngspice.height,
                run.height_error_pct(),
                run.model.opening * 1e12,
                run.ngspice.opening * 1e12,
                run.opening_error_pct()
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
            conductance: 1.0,
            termination: 100.0,
            length: 6e-3,
            bit_time: T,
            rise_time: 0.2 * T,
        };
        let model = Eye {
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
            model,
            ngspice,
            nseg: 10,
            log: PathBuf::from("ngspice.log"),
        }
    }

    #[test]
    fn misses_just_past_the_limit() {
        assert!(run(19.999, 0.0, Region::One).misses().is_empty());
        assert_eq!(run(20.001, 0.0, Region::One).misses(), ["height"]);
        assert_eq!(run(0.0, -20.001, Region::One).misses(), ["opening"]);
        assert_eq!(
            run(-20.001, 20.001, Region::One).misses(),
            ["height", "opening"]
        );
        assert!((run(0.0, 0.0, Region::One).jitter_error_ps() - 10.0).abs() < 1e-9);
    }

    #[test]
    fn one_sided_closure_is_an_infinite_error() {
        let mut closed = run(0.0, 0.0, Region::Two);
        closed.ngspice.closed = true;
        assert_eq!(closed.height_error_pct(), f64::INFINITY);
        assert_eq!(closed.misses(), ["height", "opening"]);
        closed.model.closed = true;
        assert_eq!(closed.height_error_pct(), 0.0);
    }

    #[test]
    fn figures_by_group() {
        let runs = [
            run(1.0, 3.0, Region::One),
            run(5.0, 1.0, Region::Two),
            run(-9.0, 2.0, Region::Three),
            run(30.0, 4.0, Region::Two),
        ];
        let figures = eye_figures(&runs).unwrap();
        assert_eq!(figures.all.count, 4);
        assert!((figures.all.height_pct - 7.0).abs() < 1e-9);
        assert!((figures.all.opening_pct - 2.5).abs() < 1e-9);
        assert_eq!(figures.branch.count, 3);
        assert!((figures.branch.height_pct - 9.0).abs() < 1e-9);
        assert_eq!(figures.regions[1].count, 2);
        assert!((figures.regions[1].height_pct - 17.5).abs() < 1e-9);
        assert!((figures.jitter_median_ps - 10.0).abs() < 1e-9);

        let lines = figure_lines(&figures);
        assert!(
            lines.contains("\nheight_median_error_pct = 7.0000\n"),
            "{lines}"
        );
        assert!(lines.contains("\nregion2_configurations = 2\n"), "{lines}");
        assert!(lines.ends_with("jitter_median_error_ps = 10.0000\n"));
    }

    #[test]
    fn empty_region_fails() {
        let runs = [run(1.0, 3.0, Region::One), run(5.0, 1.0, Region::Two)];
        let error = eye_figures(&runs).unwrap_err();
        assert!(matches!(&error, Failure::Run(message) if message.contains("Region 3")));
        assert!(eye_figures(&[]).is_err());
    }
}
