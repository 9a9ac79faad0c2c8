// Paths bench

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::drivers::{run_corners, DriverOptions};
use super::{clear_folder, printed, write_result, BenchInputs};
use crate::cells::{check_settled, check_supply, deck_setup};
use crate::drivers::{self, Corner, DriverCell, Kit};
use crate::effort;
use crate::error::Failure;
use crate::line::{self, Line};
use crate::pending;
use crate::spice::{self, render, DeckSetup, RunOutput, RunSpec};
use crate::sta::{self, Session};
use crate::wire::{Pin, Wire, MAX_SEGMENT};

const PATH_TEMPLATE: &str = include_str!("../../decks/link_path.sp");
const TIME_SCRIPT: (&str, &str) = ("time_link.tcl", include_str!("../../sta/time_link.tcl"));

/// Bound of the worst path error in percent, and the project's goal below it.
pub const PATH_PCT: f64 = 10.0;
pub const PATH_GOAL_PCT: f64 = 5.0;

/// Share of the input ramp between 20% and 80%, the kit's slew thresholds.
pub const SLEW_SHARE: f64 = 0.6;

/// Net name of the wire in the Verilog, SPEF and SPICE of a link.
pub const WIRE_NET: &str = "link_wire";

/// The timing set: the wire, the input ramp, the receiver's load and each cell's lengths.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TimingSet {
    pub layer: String,
    pub width_um: f64,
    pub inductance_nh_per_mm: f64,
    pub ramp_ps: f64,
    pub load_ff: f64,
    pub path: Vec<CellLengths>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellLengths {
    pub cell: String,
    pub lengths_mm: Vec<f64>,
}

/// One link of the timing set.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Link {
    pub cell: &'static DriverCell,
    pub length_mm: f64,
}

impl Link {
    /// Name of the link's folder and pending key part, as `nor3_1_1.25mm`.
    pub fn name(&self) -> String {
        format!(
            "{}_{}mm",
            self.cell.name.trim_start_matches("sg13g2_"),
            self.length_mm
        )
    }
}

impl TimingSet {
    pub fn read(path: &Path) -> Result<TimingSet, Failure> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Failure::Input(format!("can't read {}: {e}", path.display())))?;
        let set: TimingSet = toml::from_str(&text)
            .map_err(|e| Failure::Input(format!("{}: {e}", path.display())))?;
        for (name, value) in [
            ("width_um", set.width_um),
            ("inductance_nh_per_mm", set.inductance_nh_per_mm),
            ("ramp_ps", set.ramp_ps),
            ("load_ff", set.load_ff),
        ] {
            if !(value.is_finite() && value > 0.0) {
                return Err(Failure::Input(format!(
                    "{}: {name} = {value} must be positive",
                    path.display()
                )));
            }
        }
        set.links()?;
        Ok(set)
    }

    /// Every link, in the order of the file.
    pub fn links(&self) -> Result<Vec<Link>, Failure> {
        let mut links = Vec::new();
        for entry in &self.path {
            let cell = drivers::cell(&entry.cell)?;
            if entry.lengths_mm.is_empty() {
                return Err(Failure::Input(format!("{} has no length", entry.cell)));
            }
            for &length_mm in &entry.lengths_mm {
                if !(length_mm.is_finite() && length_mm > 0.0) {
                    return Err(Failure::Input(format!(
                        "{} has a length of {length_mm} mm",
                        entry.cell
                    )));
                }
                let link = Link { cell, length_mm };
                if links.contains(&link) {
                    return Err(Failure::Input(format!("{} is given twice", link.name())));
                }
                links.push(link);
            }
        }
        Ok(links)
    }

    /// The line of the set's layer and width, with L' and no conductance.
    pub fn line(&self, lef: &Path) -> Result<Line, Failure> {
        let layer = line::read_layer(lef, &self.layer)?;
        Ok(Line::from_layer(
            &layer,
            self.width_um,
            self.inductance_nh_per_mm * 1e-6,
            0.0,
        )?)
    }

    /// OpenSTA's input slew in ns, 60% of the linear ramp.
    pub fn slew_ns(&self) -> f64 {
        SLEW_SHARE * self.ramp_ps * 1e-3
    }
}

/// Verilog of a link: the driver with its side inputs tied, the wire net and the receiver.
pub fn verilog(cell: &DriverCell) -> String {
    let mut connections = vec![format!(".{}(in)", cell.input)];
    for (pin, level) in cell.sides {
        connections.push(format!(".{pin}(1'b{})", u8::from(*level)));
    }
    connections.push(format!(".{}({WIRE_NET})", cell.output));
    format!(
        "module link (in, out);\n  input in;\n  output out;\n  wire {WIRE_NET};\n  \
         {} driver ({});\n  sg13g2_inv_1 receiver (.A({WIRE_NET}), .Y(out));\nendmodule\n",
        cell.name,
        connections.join(", ")
    )
}

/// SPEF of a link's wire.
pub fn spef(wire: &Wire, cell: &DriverCell) -> String {
    wire.spef(
        "link",
        WIRE_NET,
        Pin {
            instance: "driver",
            pin: cell.output,
        },
        Pin {
            instance: "receiver",
            pin: "A",
        },
    )
}

/// Input pulse of a path run: both edges, each given `window` to settle.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PathTimes {
    pub ramp: f64,
    pub window: f64,
    pub step: f64,
}

const EDGE_AT: f64 = 100e-12;

/// Names that the path deck prints.
pub const PATH_NAMES: [&str; 6] = [
    "delay_rise",
    "delay_fall",
    "near_rise",
    "supply",
    "settled_first",
    "settled_second",
];

/// The ngspice path of a link: `delay_rise` and `delay_fall` by the input's edge, from its 50%
/// to the receiver output's 50%, and `near_rise`, the driver output's 50% after the rising input.
pub fn path_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    wire: &Wire,
    load: f64,
    times: PathTimes,
) -> Result<RunSpec, Failure> {
    let bad = |what: &str| Failure::Input(format!("path deck: {what}"));
    if !(times.ramp > 0.0
        && times.window > times.ramp
        && times.step > 0.0
        && times.step < times.ramp)
    {
        return Err(bad(&format!("times {times:?} are out of order")));
    }
    if !(load.is_finite() && load > 0.0) {
        return Err(bad(&format!("load {load:e} F must be positive")));
    }

    // the receiver inverts, so the output follows the input through an inverting driver
    let (same, other) = ("rise", "fall");
    let (after_rise, after_fall) = if cell.inverting {
        (same, other)
    } else {
        (other, same)
    };
    let near_after_rise = if cell.inverting { other } else { same };
    let fall_at = EDGE_AT + times.window;
    let stop = fall_at + times.window;
    let values = vec![
        ("header", setup.header.display().to_string()),
        ("cells", setup.cells.display().to_string()),
        ("wire", wire.subcircuit(WIRE_NET).trim_end().to_string()),
        ("rise_at", format!("{EDGE_AT:e}")),
        ("rise_end", format!("{:e}", EDGE_AT + times.ramp)),
        ("fall_at", format!("{fall_at:e}")),
        ("fall_end", format!("{:e}", fall_at + times.ramp)),
        ("high", format!("{:e}", setup.vdd)),
        ("driver", cell.instance("driver", "near", "in", 1)),
        ("load", format!("{load:e}")),
        ("step", format!("{:e}", times.step)),
        ("stop", format!("{stop:e}")),
        ("last", format!("{:e}", stop - 2.0 * times.step)),
        ("half", format!("{:e}", setup.vdd / 2.0)),
        ("after_rise", after_rise.to_string()),
        ("after_fall", after_fall.to_string()),
        ("near_after_rise", near_after_rise.to_string()),
    ];
    let deck = render(PATH_TEMPLATE, &values).map_err(|e| bad(&e.to_string()))?;
    Ok(RunSpec {
        dir: dir.to_path_buf(),
        deck,
        required: PATH_NAMES.iter().map(|n| n.to_string()).collect(),
        kit: Some(setup.kit.clone()),
        data: Vec::new(),
    })
}

/// ngspice delays of one path run, in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PathDelays {
    pub rise: f64,
    pub fall: f64,
    pub near_rise: f64,
}

/// Delays of a path run, after its supply and settling checks.
pub fn path_delays(output: &RunOutput, cell: &DriverCell, vdd: f64) -> Result<PathDelays, Failure> {
    check_supply(output, vdd)?;

    // after the rising input the output is high through an inverting driver
    check_settled(output, "settled_first", cell.inverting, vdd)?;
    check_settled(output, "settled_second", !cell.inverting, vdd)?;
    let delays = PathDelays {
        rise: printed(output, "delay_rise")?,
        fall: printed(output, "delay_fall")?,
        near_rise: printed(output, "near_rise")?,
    };
    if !(delays.rise > 0.0 && delays.fall > 0.0 && delays.near_rise > 0.0) {
        return Err(Failure::Run(format!(
            "a path delay in {} is not positive: {delays:?}",
            output.log.display()
        )));
    }
    Ok(delays)
}

/// OpenSTA's figures of one link, and those read back from its SDF, in s.
#[derive(Debug, Clone)]
pub struct Timed {
    pub rise: f64,
    pub fall: f64,
    pub wire_rise: f64,
    pub wire_fall: f64,
    pub receiver_cap: f64,
    pub violations: usize,
    pub warnings: Vec<String>,
    pub sdf_rise: f64,
    pub sdf_fall: f64,
    pub sdf_wire_rise: f64,
    pub sdf_wire_fall: f64,
    pub sdf_warnings: Vec<String>,
}

impl Timed {
    /// Largest difference between a delay read back from SDF and the one written (s).
    pub fn sdf_difference(&self) -> f64 {
        [
            (self.sdf_rise, self.rise),
            (self.sdf_fall, self.fall),
            (self.sdf_wire_rise, self.wire_rise),
            (self.sdf_wire_fall, self.wire_fall),
        ]
        .iter()
        .map(|(read, written)| (read - written).abs())
        .fold(0.0, f64::max)
    }
}

fn value(session: &Session, name: &str) -> Result<f64, Failure> {
    session
        .values
        .get(name)
        .copied()
        .ok_or_else(|| Failure::Run(format!("{name} is missing from {}", session.log.display())))
}

/// Times one link in OpenSTA in `dir`, then reads its SDF back in a fresh session.
pub fn time_link(
    program: &str,
    dir: &Path,
    liberty: &Path,
    link: &Link,
    wire: &Wire,
    set: &TimingSet,
) -> Result<Timed, Failure> {
    let write = |path: PathBuf, text: &str| write_result(&path, text);
    write(dir.join("link.v"), &verilog(link.cell))?;
    write(dir.join("link.spef"), &spef(wire, link.cell))?;
    let liberty = liberty
        .canonicalize()
        .map_err(|e| Failure::Input(format!("can't read Liberty {}: {e}", liberty.display())))?;
    let inputs = |annotation: &str| {
        sta::tcl_inputs(&[
            ("liberty", liberty.display().to_string()),
            ("verilog", "link.v".to_string()),
            ("spef", "link.spef".to_string()),
            ("sdf", "link.sdf".to_string()),
            ("slew", format!("{}", set.slew_ns())),
            ("load", format!("{}", set.load_ff * 1e-3)),
            ("annotation", annotation.to_string()),
        ])
    };

    // time from the SPEF, then read the SDF back in a fresh session
    let timed = sta::run_session(program, dir, TIME_SCRIPT, &inputs("spef")?, "time_link.log")?;
    let readback = sta::run_session(program, dir, TIME_SCRIPT, &inputs("sdf")?, "read_sdf.log")?;
    let violations = value(&timed, "violations")?;
    if violations < 0.0 || violations.fract() != 0.0 {
        return Err(Failure::Run(format!(
            "violations = {violations} in {} is not a count",
            timed.log.display()
        )));
    }
    Ok(Timed {
        rise: value(&timed, "rise_delay_ns")? * 1e-9,
        fall: value(&timed, "fall_delay_ns")? * 1e-9,
        wire_rise: value(&timed, "wire_rise_delay_ns")? * 1e-9,
        wire_fall: value(&timed, "wire_fall_delay_ns")? * 1e-9,
        receiver_cap: value(&timed, "receiver_cap_pf")? * 1e-12,
        violations: violations as usize,
        warnings: timed.warnings,
        sdf_rise: value(&readback, "rise_delay_ns")? * 1e-9,
        sdf_fall: value(&readback, "fall_delay_ns")? * 1e-9,
        sdf_wire_rise: value(&readback, "wire_rise_delay_ns")? * 1e-9,
        sdf_wire_fall: value(&readback, "wire_fall_delay_ns")? * 1e-9,
        sdf_warnings: readback.warnings,
    })
}

/// One timed path: a link and an input edge, with both tools' delays in s.
#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub link: String,
    pub cell: &'static str,
    pub length_mm: f64,
    pub rising_input: bool,
    pub sta: f64,
    pub ngspice: f64,
}

impl TimedPath {
    pub fn error_pct(&self) -> f64 {
        effort::error_pct(self.sta, self.ngspice)
    }

    fn edge(&self) -> &'static str {
        if self.rising_input {
            "rise"
        } else {
            "fall"
        }
    }
}

/// Prefix of a pending key that leaves one link out of the paths bench at one corner:
/// `path:LINK/CORNER`, for example `path:nor3_1_1.25mm/slow`.
pub const PATH_PREFIX: &str = "path:";

/// Links that the pending list leaves out at `corner`, with their keys.
pub fn listed_links(
    rows: &[pending::Row],
    corner: &str,
) -> Result<BTreeMap<String, String>, Failure> {
    let mut listed = BTreeMap::new();
    for row in rows {
        let Some(rest) = row.key.strip_prefix(PATH_PREFIX) else {
            continue;
        };
        let Some((link, row_corner)) = rest.split_once('/') else {
            return Err(Failure::Input(format!(
                "pending line {}: {} is not {PATH_PREFIX}LINK/CORNER",
                row.line, row.key
            )));
        };
        drivers::corner(row_corner)?;
        if !pending::has_percent(&row.reason) {
            return Err(Failure::Input(format!(
                "pending line {}: {} must give the measured error in percent",
                row.line, row.key
            )));
        }
        if row_corner == corner {
            listed.insert(link.to_string(), row.key.clone());
        }
    }
    Ok(listed)
}

/// Worst path error of the judged paths, their count, and each listed link's own worst error.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub worst: Option<f64>,
    pub judged: usize,
    pub left_out: Vec<(String, f64)>,
}

/// Worst path error over the paths of the links not listed, with the listed links' errors.
///
/// A listed link whose paths all pass fails, so that its row gets removed.
pub fn judge_paths(
    paths: &[TimedPath],
    listed: &BTreeMap<String, String>,
) -> Result<Verdict, Failure> {
    let judged: Vec<&TimedPath> = paths
        .iter()
        .filter(|p| !listed.contains_key(&p.link))
        .collect();
    let mut left_out = Vec::new();
    for (link, key) in listed {
        let own: Vec<&TimedPath> = paths.iter().filter(|p| &p.link == link).collect();
        let Some(worst) = effort::worst(own.iter().map(|p| p.error_pct())) else {
            return Err(Failure::Input(format!(
                "pending row {key} names a link that the timing set does not hold"
            )));
        };
        if worst.abs() <= PATH_PCT {
            return Err(Failure::Run(format!(
                "{link} now passes (worst {worst:+.2}%), so remove its pending row {key}"
            )));
        }
        left_out.push((link.clone(), worst));
    }
    Ok(Verdict {
        worst: effort::worst(judged.iter().map(|p| p.error_pct())),
        judged: judged.len(),
        left_out,
    })
}

/// Everything the paths bench found at one corner.
#[derive(Debug, Clone)]
pub struct PathsResult {
    pub corner: &'static Corner,
    pub paths: Vec<TimedPath>,
    pub timed: Vec<(Link, Timed, PathDelays)>,
    pub worst: Option<f64>,
    pub judged: usize,
    pub left_out: Vec<(String, f64)>,
    pub seconds: f64,
}

impl PathsResult {
    pub fn sta_warnings(&self) -> usize {
        self.timed.iter().map(|(_, t, _)| t.warnings.len()).sum()
    }

    pub fn sdf_warnings(&self) -> usize {
        self.timed
            .iter()
            .map(|(_, t, _)| t.sdf_warnings.len())
            .sum()
    }

    pub fn violations(&self) -> usize {
        self.timed.iter().map(|(_, t, _)| t.violations).sum()
    }

    /// Why the corner fails although every run finished: OpenSTA warnings, SDF read-back
    /// warnings or limit violations.
    pub fn fault(&self) -> Option<String> {
        let count = self.sta_warnings() + self.sdf_warnings() + self.violations();
        (count > 0).then(|| {
            format!(
                "{count} OpenSTA warnings, SDF read-back warnings or limit violations at {}",
                self.corner.name
            )
        })
    }

    /// Largest difference between a delay read back from SDF and the one written (s).
    pub fn sdf_difference(&self) -> f64 {
        self.timed
            .iter()
            .map(|(_, t, _)| t.sdf_difference())
            .fold(0.0, f64::max)
    }
}

/// Times every link of the set at one corner in OpenSTA and ngspice.
pub fn run_paths(
    corner: &'static Corner,
    set: &TimingSet,
    line: &Line,
    kit: &Kit,
    listed: &BTreeMap<String, String>,
    jobs: usize,
    folder: &Path,
) -> Result<PathsResult, Failure> {
    let started = std::time::Instant::now();
    clear_folder(folder)?;
    std::fs::create_dir_all(folder)
        .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
    let setup = deck_setup(corner, kit, folder)?;
    let liberty = kit.liberty(corner);
    let links = set.links()?;

    // OpenSTA first, because its delays size the ngspice windows
    let mut timed = Vec::new();
    let mut specs = Vec::new();
    for link in &links {
        let wire = Wire::new(*line, link.length_mm * 1e-3, MAX_SEGMENT)?;
        let dir = folder.join(link.name());
        let sta_figures = time_link("sta", &dir.join("sta"), &liberty, link, &wire, set)?;
        let longest = sta_figures.rise.max(sta_figures.fall);
        let times = PathTimes {
            ramp: set.ramp_ps * 1e-12,
            window: 1e-9 + 4.0 * longest,
            step: 1e-12,
        };
        specs.push(path_spec(
            &dir.join("ngspice"),
            &setup,
            link.cell,
            &wire,
            set.load_ff * 1e-15,
            times,
        )?);
        timed.push((*link, sta_figures));
    }
    println!(
        "paths {}: {} links timed in OpenSTA, {} ngspice runs on {jobs} jobs",
        corner.name,
        links.len(),
        specs.len()
    );
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;

    let mut paths = Vec::new();
    let mut all = Vec::new();
    for ((link, sta_figures), output) in timed.into_iter().zip(&outputs) {
        let delays = path_delays(output, link.cell, corner.vdd)?;
        for (rising_input, sta_delay, ngspice) in [
            (true, sta_figures.rise, delays.rise),
            (false, sta_figures.fall, delays.fall),
        ] {
            paths.push(TimedPath {
                link: link.name(),
                cell: link.cell.name,
                length_mm: link.length_mm,
                rising_input,
                sta: sta_delay,
                ngspice,
            });
        }
        all.push((link, sta_figures, delays));
    }
    let verdict = judge_paths(&paths, listed)?;
    Ok(PathsResult {
        corner,
        paths,
        timed: all,
        worst: verdict.worst,
        judged: verdict.judged,
        left_out: verdict.left_out,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// `wulex bench paths`: the timing set at one corner, or with `full` at all three.
pub fn paths(
    inputs: &BenchInputs,
    options: &DriverOptions,
    set_path: &Path,
) -> Result<(), Failure> {
    let set = TimingSet::read(set_path)?;
    let line = set.line(&inputs.lef)?;
    let corners = run_corners(options)?;
    let rows = pending::read(&inputs.pending)?;

    let mut results = Vec::new();
    let mut faults = Vec::new();
    for corner in corners {
        let listed = listed_links(&rows, corner.name)?;
        let folder = inputs.build.join("paths").join(corner.name);
        let before = spice::tally();
        let result = run_paths(
            corner,
            &set,
            &line,
            &options.kit,
            &listed,
            inputs.jobs,
            &folder,
        )?;
        println!("paths {}: {}", corner.name, spice::tally().since(before));
        print!("{}", figure_lines(&result));
        write_result(&folder.join("paths.csv"), &paths_csv(&result))?;
        println!(
            "paths {}: {} paths in {:.0} s, results in {}",
            corner.name,
            result.paths.len(),
            result.seconds,
            folder.display()
        );
        faults.extend(result.fault());
        results.push(result);
    }

    let report = report(&results, &set, &inputs.command);
    write_result(&inputs.build.join("paths/report.md"), &report)?;
    if let Some(copy) = &inputs.report {
        write_result(copy, &report)?;
    }
    if !faults.is_empty() {
        return Err(Failure::Run(faults.join("; ")));
    }
    Ok(())
}

/// Figures of one corner as `name = value` lines for signoff.
pub fn figure_lines(result: &PathsResult) -> String {
    let mut text = String::new();
    if let Some(worst) = result.worst {
        writeln!(text, "path_worst_error_pct = {:.4}", worst.abs()).unwrap();
    }
    writeln!(text, "paths_judged = {}", result.judged).unwrap();
    writeln!(text, "paths_timed = {}", result.paths.len()).unwrap();
    writeln!(text, "sta_warnings = {}", result.sta_warnings()).unwrap();
    writeln!(text, "electrical_violations = {}", result.violations()).unwrap();
    writeln!(text, "sdf_readback_warnings = {}", result.sdf_warnings()).unwrap();
    writeln!(
        text,
        "sdf_readback_difference_ps = {:.6}",
        result.sdf_difference() * 1e12
    )
    .unwrap();
    for (link, error) in &result.left_out {
        writeln!(text, "path_listed_error_pct_{link} = {error:.4}").unwrap();
    }
    text
}

fn paths_csv(result: &PathsResult) -> String {
    let mut text = String::from("corner,cell,length_mm,input_edge,opensta_s,ngspice_s,error_pct\n");
    for path in &result.paths {
        writeln!(
            text,
            "{},{},{},{},{:e},{:e},{:.4}",
            result.corner.name,
            path.cell,
            path.length_mm,
            path.edge(),
            path.sta,
            path.ngspice,
            path.error_pct()
        )
        .unwrap();
    }
    text
}

/// Short report of every corner that was run.
pub fn report(results: &[PathsResult], set: &TimingSet, command: &str) -> String {
    let mut text = String::from("# Link timing\n\n");
    text.push_str(&crate::report::run_line("bench paths", command));
    writeln!(
        text,
        "\nEach link is a driver cell, a length of {} um {} with L' = {} nH/mm in segments of at \
         most 100 um, and a receiver sg13g2_inv_1 with a {} fF load. The input ramp is linear \
         over {} ps, so OpenSTA gets an input slew of {} ps. Errors are (OpenSTA - \
         ngspice)/ngspice, from the input's 50% to the receiver output's 50%.",
        set.width_um,
        set.layer,
        set.inductance_nh_per_mm,
        set.load_ff,
        set.ramp_ps,
        set.slew_ns() * 1e3
    )
    .unwrap();
    for result in results {
        let corner = result.corner;
        let worst = result
            .worst
            .map(|w| format!("{:.2}%", w.abs()))
            .unwrap_or_else(|| "none".to_string());
        writeln!(
            text,
            "\n## Corner {} ({}, {} V, {} C)\n\n{} paths in {:.0} s. The worst error is {worst} over \
             {} judged paths. OpenSTA printed {} warnings, {} SDF read-back warnings and {} limit \
             violations, and the path and wire delays read back from SDF differ from those written by \
             at most {:.4} ps.\n",
            corner.name,
            corner.process,
            corner.vdd,
            corner.temp,
            result.paths.len(),
            result.seconds,
            result.judged,
            result.sta_warnings(),
            result.sdf_warnings(),
            result.violations(),
            result.sdf_difference() * 1e12
        )
        .unwrap();
        for (link, error) in &result.left_out {
            writeln!(
                text,
                "{link} is left out by the pending list ({error:+.2}%).\n"
            )
            .unwrap();
        }
        text.push_str("| cell | length (mm) | input edge | OpenSTA (ps) | ngspice (ps) | error |\n|---|---|---|---|---|---|\n");
        for path in &result.paths {
            writeln!(
                text,
                "| {} | {} | {} | {:.1} | {:.1} | {:+.2}% |",
                path.cell,
                path.length_mm,
                path.edge(),
                path.sta * 1e12,
                path.ngspice * 1e12,
                path.error_pct()
            )
            .unwrap();
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn path(link: &str, rising_input: bool, error_pct: f64) -> TimedPath {
        TimedPath {
            link: link.to_string(),
            cell: "sg13g2_inv_1",
            length_mm: 1.0,
            rising_input,
            sta: 100e-12 * (1.0 + error_pct / 100.0),
            ngspice: 100e-12,
        }
    }

    fn listing(text: &str, corner: &str) -> Result<BTreeMap<String, String>, Failure> {
        listed_links(&pending::parse(text).unwrap(), corner)
    }

    #[test]
    fn worst_path_in_either_order() {
        let none = BTreeMap::new();
        for paths in [
            vec![path("inv_1_1mm", true, 3.0), path("inv_1_1mm", false, -7.0)],
            vec![path("inv_1_1mm", false, -7.0), path("inv_1_1mm", true, 3.0)],
        ] {
            let verdict = judge_paths(&paths, &none).unwrap();
            assert!((verdict.worst.unwrap() + 7.0).abs() < 1e-9);
            assert_eq!(verdict.judged, 2);
        }
    }

    #[test]
    fn path_just_past_the_bound_stands_out() {
        let past = judge_paths(&[path("inv_1_1mm", true, 10.01)], &BTreeMap::new()).unwrap();
        assert!(past.worst.unwrap().abs() > PATH_PCT);
        let within = judge_paths(&[path("inv_1_1mm", true, 9.99)], &BTreeMap::new()).unwrap();
        assert!(within.worst.unwrap().abs() <= PATH_PCT);
    }

    #[test]
    fn listed_link_is_left_out_until_it_passes() {
        let listed = listing(
            "path:nor3_1_1.25mm/slow  reads +12.5% for the falling input\n",
            "slow",
        )
        .unwrap();
        let paths = [
            path("inv_1_1mm", true, 2.0),
            path("nor3_1_1.25mm", false, 12.5),
        ];
        let verdict = judge_paths(&paths, &listed).unwrap();
        assert!((verdict.worst.unwrap() - 2.0).abs() < 1e-9);
        assert_eq!(verdict.judged, 1);
        assert_eq!(verdict.left_out.len(), 1);

        let recovered = [path("nor3_1_1.25mm", false, 4.0)];
        let error = judge_paths(&recovered, &listed).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("remove its pending row path:nor3_1_1.25mm/slow"),
            "{error}"
        );
        let absent = [path("inv_1_1mm", true, 2.0)];
        assert!(judge_paths(&absent, &listed).is_err());
        assert!(listing("path:nor3_1_1.25mm/slow  reads +12.5%\n", "typ")
            .unwrap()
            .is_empty());
    }

    #[test]
    fn bad_path_rows_fail() {
        for text in [
            "path:nor3_1_1.25mm  reads +12.5%\n",
            "path:nor3_1_1.25mm/nokit  reads +12.5%\n",
            "path:nor3_1_1.25mm/slow  reads high\n",
        ] {
            assert!(listing(text, "slow").is_err(), "{text}");
        }
    }

    #[test]
    fn verilog_ties_the_side_inputs() {
        let mux = drivers::cell("sg13g2_mux2_1").unwrap();
        let text = verilog(mux);
        assert!(
            text.contains("sg13g2_mux2_1 driver (.A0(in), .A1(1'b0), .S(1'b0), .X(link_wire));"),
            "{text}"
        );
        assert!(text.contains("sg13g2_inv_1 receiver (.A(link_wire), .Y(out));"));
    }

    #[test]
    fn path_deck_follows_the_driver_sense() {
        let kit = Kit::new("ihp-sg13g2", Some("/pdk")).unwrap();
        let setup = DeckSetup {
            header: PathBuf::from("/kit/header.spice"),
            cells: PathBuf::from("/kit/cells.spice"),
            vdd: 1.2,
            kit,
        };
        let line = Line::new(7250.0, 0.5e-6, 0.0, 90.06e-12).unwrap();
        let wire = Wire::new(line, 0.5e-3, MAX_SEGMENT).unwrap();
        let times = PathTimes {
            ramp: 100e-12,
            window: 2e-9,
            step: 1e-12,
        };
        let nand = drivers::cell("sg13g2_nand2_1").unwrap();
        let deck = path_spec(Path::new("run"), &setup, nand, &wire, 10e-15, times)
            .unwrap()
            .deck;
        assert!(deck.contains("trig v(in) val=6e-1 rise=1 targ v(out) val=6e-1 rise=1"));
        assert!(deck.contains("trig v(in) val=6e-1 rise=1 targ v(near) val=6e-1 fall=1"));
        assert!(deck.contains("Xdriver near in vdd vdd 0 sg13g2_nand2_1"));
        assert!(deck.contains(".subckt link_wire near far\n"));
        let mux = drivers::cell("sg13g2_mux2_1").unwrap();
        let deck = path_spec(Path::new("run"), &setup, mux, &wire, 10e-15, times)
            .unwrap()
            .deck;
        assert!(deck.contains("trig v(in) val=6e-1 rise=1 targ v(out) val=6e-1 fall=1"));
        let late = PathTimes {
            step: 200e-12,
            ..times
        };
        assert!(path_spec(Path::new("run"), &setup, mux, &wire, 10e-15, late).is_err());
    }

    #[test]
    fn one_warning_or_violation_fails_the_corner() {
        let link = Link {
            cell: drivers::cell("sg13g2_inv_1").unwrap(),
            length_mm: 1.0,
        };
        let timed = Timed {
            rise: 300e-12,
            fall: 250e-12,
            wire_rise: 0.4e-12,
            wire_fall: 0.4e-12,
            receiver_cap: 3e-15,
            violations: 0,
            warnings: Vec::new(),
            sdf_rise: 300e-12,
            sdf_fall: 250e-12,
            sdf_wire_rise: 0.401e-12,
            sdf_wire_fall: 0.4e-12,
            sdf_warnings: Vec::new(),
        };
        let delays = PathDelays {
            rise: 310e-12,
            fall: 255e-12,
            near_rise: 200e-12,
        };
        let result = |timed: Timed| PathsResult {
            corner: drivers::corner("typ").unwrap(),
            paths: Vec::new(),
            timed: vec![(link, timed, delays)],
            worst: Some(3.2),
            judged: 2,
            left_out: Vec::new(),
            seconds: 1.0,
        };
        let clean = result(timed.clone());
        assert!(clean.fault().is_none());
        assert!((clean.sdf_difference() - 1e-15).abs() < 1e-20);

        let warned = result(Timed {
            warnings: vec!["Warning: pin not found.".to_string()],
            ..timed.clone()
        });
        assert!(warned.fault().is_some());
        assert!(figure_lines(&warned).contains("sta_warnings = 1\n"));
        let read_back = result(Timed {
            sdf_warnings: vec!["Warning: instance not found.".to_string()],
            ..timed.clone()
        });
        assert!(figure_lines(&read_back).contains("sdf_readback_warnings = 1\n"));
        assert!(read_back.fault().is_some());
        let violated = result(Timed {
            violations: 1,
            ..timed
        });
        assert!(figure_lines(&violated).contains("electrical_violations = 1\n"));
        assert!(violated.fault().is_some());
    }

    #[test]
    fn committed_timing_set_reads() {
        let set = TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap();
        assert_eq!(set.links().unwrap().len(), 21);
        assert!((set.slew_ns() - 0.06).abs() < 1e-12);
        assert!(TimingSet::read(Path::new("tests/cases/no_such_set.toml")).is_err());
    }
}
