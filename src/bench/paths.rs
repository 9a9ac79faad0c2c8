// Paths bench

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::drivers::{run_corners, DriverOptions};
use super::{clear_folder, finish, printed, write_result, BenchInputs};
use crate::cells::{check_settled, check_supply, deck_setup};
use crate::drivers::{self, Corner, DriverCell, Kit};
use crate::effort;
use crate::error::Failure;
use crate::liberty::{self, run::library_file};
use crate::line::{self, Line};
use crate::mapping::yosys;
use crate::pending;
use crate::spice::{self, render, DeckSetup, RunOutput, RunSpec};
use crate::sta;
use crate::wire::{Pin, Wire, MAX_SEGMENT};

const PATH_TEMPLATE: &str = include_str!("../../decks/link_path.sp");
const TIME_SCRIPT: (&str, &str) = ("time_link.tcl", include_str!("../../sta/time_link.tcl"));

/// Bound of the worst path error in percent, and the project's goal below it.
pub const PATH_PCT: f64 = 10.0;
pub const PATH_GOAL_PCT: f64 = 5.0;

/// Share of the input ramp between 20% and 80%, the kit's slew thresholds.
pub const SLEW_SHARE: f64 = 0.6;

/// Cell at the far end of every link.
pub const RECEIVER: &str = "sg13g2_inv_1";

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

    /// Cells that the set's links use: each driver, then the receiver.
    pub fn cells(&self) -> Vec<&str> {
        let mut cells: Vec<&str> = Vec::new();
        let named = self.path.iter().map(|entry| entry.cell.as_str());
        for cell in named.chain(std::iter::once(RECEIVER)) {
            if !cells.contains(&cell) {
                cells.push(cell);
            }
        }
        cells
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
         {} driver ({});\n  {RECEIVER} receiver (.A({WIRE_NET}), .Y(out));\nendmodule\n",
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

/// OpenSTA's figures of one link, and those read back from its SDF, in s. The path delays go by
/// the input's edge, the driver and wire delays by the edge at the wire.
#[derive(Debug, Clone)]
pub struct Timed {
    pub rise: f64,
    pub fall: f64,
    pub driver_rise: f64,
    pub driver_fall: f64,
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
    let violations = timed.value("violations")?;
    if violations < 0.0 || violations.fract() != 0.0 {
        return Err(Failure::Run(format!(
            "violations = {violations} in {} is not a count",
            timed.log.display()
        )));
    }
    Ok(Timed {
        rise: timed.value("rise_delay_ns")? * 1e-9,
        fall: timed.value("fall_delay_ns")? * 1e-9,
        driver_rise: timed.value("driver_rise_delay_ns")? * 1e-9,
        driver_fall: timed.value("driver_fall_delay_ns")? * 1e-9,
        wire_rise: timed.value("wire_rise_delay_ns")? * 1e-9,
        wire_fall: timed.value("wire_fall_delay_ns")? * 1e-9,
        receiver_cap: timed.value("receiver_cap_pf")? * 1e-12,
        violations: violations as usize,
        warnings: timed.warnings,
        sdf_rise: readback.value("rise_delay_ns")? * 1e-9,
        sdf_fall: readback.value("fall_delay_ns")? * 1e-9,
        sdf_wire_rise: readback.value("wire_rise_delay_ns")? * 1e-9,
        sdf_wire_fall: readback.value("wire_fall_delay_ns")? * 1e-9,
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

/// Library that OpenSTA reads for one timing of the set.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    Kit,
    Wulex,
}

impl Source {
    /// Prefix of the library's figure names, empty for the kit's.
    pub fn figure_prefix(self) -> &'static str {
        match self {
            Source::Kit => "",
            Source::Wulex => "own_",
        }
    }

    /// Prefix of a pending key that leaves one link out at one corner.
    pub fn pending_prefix(self) -> &'static str {
        match self {
            Source::Kit => PATH_PREFIX,
            Source::Wulex => OWN_PATH_PREFIX,
        }
    }

    /// Short name in the results file.
    pub fn name(self) -> &'static str {
        match self {
            Source::Kit => "kit",
            Source::Wulex => "wulex",
        }
    }

    /// Folder of a link's OpenSTA sessions with this library.
    pub fn folder(self) -> &'static str {
        match self {
            Source::Kit => "sta",
            Source::Wulex => "sta_wulex",
        }
    }

    /// Name in messages and the report.
    pub fn title(self) -> &'static str {
        match self {
            Source::Kit => "the kit's library",
            Source::Wulex => "Wulex's library",
        }
    }
}

/// Prefix of a pending key that leaves one link out of the paths bench at one corner:
/// `path:LINK/CORNER`, for example `path:nor3_1_1.25mm/slow`.
pub const PATH_PREFIX: &str = "path:";

/// The same for the timing with Wulex's library: `own_path:LINK/CORNER`.
pub const OWN_PATH_PREFIX: &str = "own_path:";

/// Links that the pending list leaves out of the timing with `source` at `corner`, with their
/// keys.
pub fn listed_links(
    rows: &[pending::Row],
    corner: &str,
    source: Source,
) -> Result<BTreeMap<String, String>, Failure> {
    listed_items(rows, corner, source.pending_prefix())
}

/// Items that the pending list leaves out at `corner` under keys `PREFIX NAME/CORNER`, each of
/// which must give its measured error in percent, with their keys.
pub fn listed_items(
    rows: &[pending::Row],
    corner: &str,
    prefix: &str,
) -> Result<BTreeMap<String, String>, Failure> {
    let mut listed = BTreeMap::new();
    for row in rows {
        let Some(rest) = row.key.strip_prefix(prefix) else {
            continue;
        };
        let Some((name, row_corner)) = rest.split_once('/') else {
            return Err(Failure::Input(format!(
                "pending line {}: {} is not {prefix}NAME/CORNER",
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
            listed.insert(name.to_string(), row.key.clone());
        }
    }
    Ok(listed)
}

/// Worst path error of the judged paths, their count, and each listed item's own worst error.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub worst: Option<f64>,
    pub judged: usize,
    pub left_out: Vec<(String, f64)>,
}

/// Worst path error over the paths of the links not listed, with the listed links' errors.
pub fn judge_paths(
    paths: &[TimedPath],
    listed: &BTreeMap<String, String>,
) -> Result<Verdict, Failure> {
    let errors: Vec<(&str, f64)> = paths
        .iter()
        .map(|path| (path.link.as_str(), path.error_pct()))
        .collect();
    judge_errors(&errors, listed)
}

/// Worst error over the named errors not listed, with each listed name's own worst error.
///
/// A listed name whose errors all pass fails, so that its row gets removed, and so does one
/// with no error at all.
pub fn judge_errors(
    errors: &[(&str, f64)],
    listed: &BTreeMap<String, String>,
) -> Result<Verdict, Failure> {
    let judged: Vec<f64> = errors
        .iter()
        .filter(|(name, _)| !listed.contains_key(*name))
        .map(|(_, error)| *error)
        .collect();
    let mut left_out = Vec::new();
    for (name, key) in listed {
        let own = errors
            .iter()
            .filter(|(other, _)| other == name)
            .map(|(_, error)| *error);
        let Some(worst) = effort::worst(own) else {
            return Err(Failure::Input(format!(
                "pending row {key} names {name}, which was not timed"
            )));
        };
        if worst.abs() <= PATH_PCT {
            return Err(Failure::Run(format!(
                "{name} now passes (worst {worst:+.2}%), so remove its pending row {key}"
            )));
        }
        left_out.push((name.clone(), worst));
    }
    Ok(Verdict {
        worst: effort::worst(judged.iter().copied()),
        judged: judged.len(),
        left_out,
    })
}

/// One library's timing of the set at a corner: OpenSTA's figures of each link, its paths
/// against ngspice and their verdict.
#[derive(Debug, Clone)]
pub struct LibraryPaths {
    pub source: Source,
    pub liberty: PathBuf,
    pub timed: Vec<(Link, Timed)>,
    pub paths: Vec<TimedPath>,
    pub verdict: Verdict,
}

impl LibraryPaths {
    /// Pairs each link's OpenSTA figures with its ngspice delays, two paths a link, and judges
    /// them with the links that `listed` leaves out.
    pub fn judge(
        source: Source,
        liberty: &Path,
        timed: Vec<(Link, Timed)>,
        delays: &[PathDelays],
        listed: &BTreeMap<String, String>,
    ) -> Result<LibraryPaths, Failure> {
        if timed.len() != delays.len() {
            return Err(Failure::Run(format!(
                "{} links timed with {} against {} ngspice runs",
                timed.len(),
                source.title(),
                delays.len()
            )));
        }
        let mut paths = Vec::new();
        for ((link, figures), delays) in timed.iter().zip(delays) {
            for (rising_input, sta_delay, ngspice) in [
                (true, figures.rise, delays.rise),
                (false, figures.fall, delays.fall),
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
        }
        let verdict = judge_paths(&paths, listed)?;
        Ok(LibraryPaths {
            source,
            liberty: liberty.to_path_buf(),
            timed,
            paths,
            verdict,
        })
    }

    pub fn sta_warnings(&self) -> usize {
        self.timed.iter().map(|(_, t)| t.warnings.len()).sum()
    }

    pub fn sdf_warnings(&self) -> usize {
        self.timed.iter().map(|(_, t)| t.sdf_warnings.len()).sum()
    }

    pub fn violations(&self) -> usize {
        self.timed.iter().map(|(_, t)| t.violations).sum()
    }

    /// OpenSTA warnings, SDF read-back warnings and limit violations together.
    pub fn faults(&self) -> usize {
        self.sta_warnings() + self.sdf_warnings() + self.violations()
    }

    /// Largest difference between a delay read back from SDF and the one written (s).
    pub fn sdf_difference(&self) -> f64 {
        self.timed
            .iter()
            .map(|(_, t)| t.sdf_difference())
            .fold(0.0, f64::max)
    }

    /// Figures as `name = value` lines, each name with the library's prefix.
    pub fn figure_lines(&self) -> String {
        let prefix = self.source.figure_prefix();
        let mut text = String::new();
        let mut figure = |name: &str, value: String| {
            writeln!(text, "{prefix}{name} = {value}").unwrap();
        };
        if let Some(worst) = self.verdict.worst {
            figure("path_worst_error_pct", format!("{:.4}", worst.abs()));
        }
        figure("paths_judged", self.verdict.judged.to_string());
        figure("paths_timed", self.paths.len().to_string());
        figure("sta_warnings", self.sta_warnings().to_string());
        figure("electrical_violations", self.violations().to_string());
        figure("sdf_readback_warnings", self.sdf_warnings().to_string());
        figure(
            "sdf_readback_difference_ps",
            format!("{:.6}", self.sdf_difference() * 1e12),
        );
        for (link, error) in &self.verdict.left_out {
            figure(
                &format!("path_listed_error_pct_{link}"),
                format!("{error:.4}"),
            );
        }
        text
    }
}

/// Everything the paths bench found at one corner, with the kit's library and with Wulex's.
#[derive(Debug, Clone)]
pub struct PathsResult {
    pub corner: &'static Corner,
    pub kit: LibraryPaths,
    pub own: LibraryPaths,
    pub seconds: f64,
}

impl PathsResult {
    pub fn libraries(&self) -> [&LibraryPaths; 2] {
        [&self.kit, &self.own]
    }

    /// Why the corner fails although every run finished: OpenSTA warnings, SDF read-back
    /// warnings or limit violations with either library.
    pub fn fault(&self) -> Option<String> {
        let found: Vec<String> = self
            .libraries()
            .iter()
            .filter(|library| library.faults() > 0)
            .map(|library| format!("{} with {}", library.faults(), library.source.title()))
            .collect();
        (!found.is_empty()).then(|| {
            format!(
                "OpenSTA warnings, SDF read-back warnings or limit violations at {}: {}",
                self.corner.name,
                found.join(", ")
            )
        })
    }
}

/// Times every link of the set at one corner in OpenSTA, with the kit's library and with
/// `own_liberty`, and in ngspice. The pending `rows` name the links that each timing leaves out.
#[allow(clippy::too_many_arguments)]
pub fn run_paths(
    corner: &'static Corner,
    set: &TimingSet,
    line: &Line,
    kit: &Kit,
    own_liberty: &Path,
    rows: &[pending::Row],
    jobs: usize,
    folder: &Path,
) -> Result<PathsResult, Failure> {
    let started = std::time::Instant::now();
    let kit_listed = listed_links(rows, corner.name, Source::Kit)?;
    let own_listed = listed_links(rows, corner.name, Source::Wulex)?;
    clear_folder(folder)?;
    std::fs::create_dir_all(folder)
        .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
    let setup = deck_setup(corner, kit, folder)?;
    let kit_liberty = kit.liberty(corner);
    let links = set.links()?;

    // OpenSTA first, because the kit's delays size the ngspice windows
    let mut kit_timed = Vec::new();
    let mut own_timed = Vec::new();
    let mut specs = Vec::new();
    for link in &links {
        let wire = Wire::new(*line, link.length_mm * 1e-3, MAX_SEGMENT)?;
        let dir = folder.join(link.name());
        let time = |liberty: &Path, source: Source| {
            time_link("sta", &dir.join(source.folder()), liberty, link, &wire, set)
        };
        let kit_figures = time(&kit_liberty, Source::Kit)?;
        let own_figures = time(own_liberty, Source::Wulex)?;

        // The windows keep the kit's sizing, so the decks and their kept runs stay as they
        // were. A window too short for the path fails the settling check.
        let longest = kit_figures.rise.max(kit_figures.fall);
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
        kit_timed.push((*link, kit_figures));
        own_timed.push((*link, own_figures));
    }
    println!(
        "paths {}: {} links timed in OpenSTA with {} and {}, {} ngspice runs on {jobs} jobs",
        corner.name,
        links.len(),
        Source::Kit.title(),
        Source::Wulex.title(),
        specs.len()
    );
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;
    let delays = links
        .iter()
        .zip(&outputs)
        .map(|(link, output)| path_delays(output, link.cell, corner.vdd))
        .collect::<Result<Vec<_>, _>>()?;

    // judge each library against the same ngspice paths
    Ok(PathsResult {
        corner,
        kit: LibraryPaths::judge(Source::Kit, &kit_liberty, kit_timed, &delays, &kit_listed)?,
        own: LibraryPaths::judge(Source::Wulex, own_liberty, own_timed, &delays, &own_listed)?,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Wulex's library of `corner` in the folder `libraries`, which must be readable and hold the
/// corner's operating conditions. `bench` names the bench that runs the corner, as `paths`.
pub fn own_library(libraries: &Path, corner: &Corner, bench: &str) -> Result<PathBuf, Failure> {
    let path = libraries.join(library_file(corner));
    std::fs::File::open(&path).map_err(|e| {
        Failure::Input(format!(
            "can't read Wulex's library of {} at {}: {e}",
            corner.name,
            path.display()
        ))
    })?;
    liberty::check_corner(&path, corner, &format!("the {bench} bench runs"))?;
    Ok(path)
}

/// Fails unless the library holds every cell of `cells`, which `user` needs.
pub fn check_cells(library: &Path, cells: &[&str], user: &str) -> Result<(), Failure> {
    let held = yosys::library_cells(library)?;
    let missing: Vec<&str> = cells
        .iter()
        .copied()
        .filter(|cell| !held.contains_key(*cell))
        .collect();
    if missing.is_empty() {
        return Ok(());
    }
    Err(Failure::Input(format!(
        "{} has no cell {}, which {user} needs",
        library.display(),
        missing.join(", ")
    )))
}

/// `wulex bench paths`: the timing set at one corner, or with `full` at all three, with the
/// kit's library and with Wulex's library of the corner from the folder `libraries`.
pub fn paths(
    inputs: &BenchInputs,
    options: &DriverOptions,
    set_path: &Path,
    libraries: &Path,
) -> Result<(), Failure> {
    let set = TimingSet::read(set_path)?;
    let line = set.line(&inputs.lef)?;
    let corners = run_corners(options)?;
    let rows = pending::read(&inputs.pending)?;

    // check every corner's library before the first run
    let own_libraries = corners
        .iter()
        .map(|corner| own_library(libraries, corner, "paths"))
        .collect::<Result<Vec<_>, _>>()?;
    let user = format!("the timing set {}", set_path.display());
    for library in &own_libraries {
        check_cells(library, &set.cells(), &user)?;
    }

    let mut results = Vec::new();
    let mut faults = Vec::new();
    for (corner, own_liberty) in corners.into_iter().zip(&own_libraries) {
        let folder = inputs.build.join("paths").join(corner.name);
        let before = spice::tally();
        let result = run_paths(
            corner,
            &set,
            &line,
            &options.kit,
            own_liberty,
            &rows,
            inputs.jobs,
            &folder,
        )?;
        println!("paths {}: {}", corner.name, spice::tally().since(before));
        print!("{}", figure_lines(&result));
        write_result(&folder.join("paths.csv"), &paths_csv(&result))?;
        println!(
            "paths {}: {} paths with each library in {:.0} s, results in {}",
            corner.name,
            result.kit.paths.len(),
            result.seconds,
            folder.display()
        );
        faults.extend(result.fault());
        results.push(result);
    }

    let report = report(&results, &set, &inputs.command);
    finish(
        &inputs.build,
        "paths",
        &report,
        inputs.report.as_ref(),
        &faults,
    )
}

/// Figures of one corner as `name = value` lines for signoff, the kit's library first.
pub fn figure_lines(result: &PathsResult) -> String {
    result
        .libraries()
        .iter()
        .map(|library| library.figure_lines())
        .collect()
}

fn paths_csv(result: &PathsResult) -> String {
    let mut text =
        String::from("corner,library,cell,length_mm,input_edge,opensta_s,ngspice_s,error_pct\n");
    for library in result.libraries() {
        for path in &library.paths {
            writeln!(
                text,
                "{},{},{},{},{},{:e},{:e},{:.4}",
                result.corner.name,
                library.source.name(),
                path.cell,
                path.length_mm,
                path.edge(),
                path.sta,
                path.ngspice,
                path.error_pct()
            )
            .unwrap();
        }
    }
    text
}

/// One library's worst error and judged count, in words.
fn worst_words(library: &LibraryPaths) -> String {
    match library.verdict.worst {
        Some(worst) => format!(
            "{:.2}% over {} judged paths",
            worst.abs(),
            library.verdict.judged
        ),
        None => "none, with no path judged".to_string(),
    }
}

/// Short report of every corner that was run.
pub fn report(results: &[PathsResult], set: &TimingSet, command: &str) -> String {
    let mut text = String::from("# Link timing\n\n");
    text.push_str(&crate::report::run_line("bench paths", command));
    writeln!(
        text,
        "\nEach link is a driver cell, a length of {} um {} with L' = {} nH/mm in segments of at \
         most 100 um, and a receiver sg13g2_inv_1 with a {} fF load. The input ramp is linear \
         over {} ps, so OpenSTA gets an input slew of {} ps. OpenSTA times each link twice, with \
         the kit's Liberty of the corner and with Wulex's library of the corner, and both are \
         compared with the same ngspice run. Errors are (OpenSTA - ngspice)/ngspice, from the \
         input's 50% to the receiver output's 50%.",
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
        let (kit, own) = (&result.kit, &result.own);
        writeln!(
            text,
            "\n## Corner {} ({}, {} V, {} C)\n\n{} paths with each library in {:.0} s, Wulex's \
             library read from {}. The worst error is {} with the kit's library and {} with \
             Wulex's. OpenSTA printed {} warnings, {} SDF read-back warnings and {} limit \
             violations with the kit's library, and {}, {} and {} with Wulex's. The path and \
             wire delays read back from SDF differ from those written by at most {:.4} ps with \
             the kit's library and {:.4} ps with Wulex's.\n",
            corner.name,
            corner.process,
            corner.vdd,
            corner.temp,
            kit.paths.len(),
            result.seconds,
            own.liberty.display(),
            worst_words(kit),
            worst_words(own),
            kit.sta_warnings(),
            kit.sdf_warnings(),
            kit.violations(),
            own.sta_warnings(),
            own.sdf_warnings(),
            own.violations(),
            kit.sdf_difference() * 1e12,
            own.sdf_difference() * 1e12
        )
        .unwrap();
        for library in result.libraries() {
            for (link, error) in &library.verdict.left_out {
                writeln!(
                    text,
                    "{link} is left out of the timing with {} by the pending list \
                     ({error:+.2}%).\n",
                    library.source.title()
                )
                .unwrap();
            }
        }
        text.push_str(
            "| cell | length (mm) | input edge | ngspice (ps) | OpenSTA, kit (ps) | error, kit \
             | OpenSTA, Wulex (ps) | error, Wulex |\n|---|---|---|---|---|---|---|---|\n",
        );
        for (path, own_path) in kit.paths.iter().zip(&own.paths) {
            writeln!(
                text,
                "| {} | {} | {} | {:.1} | {:.1} | {:+.2}% | {:.1} | {:+.2}% |",
                path.cell,
                path.length_mm,
                path.edge(),
                path.ngspice * 1e12,
                path.sta * 1e12,
                path.error_pct(),
                own_path.sta * 1e12,
                own_path.error_pct()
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

    fn listing(
        text: &str,
        corner: &str,
        source: Source,
    ) -> Result<BTreeMap<String, String>, Failure> {
        listed_links(&pending::parse(text).unwrap(), corner, source)
    }

    fn link(cell: &str, length_mm: f64) -> Link {
        Link {
            cell: drivers::cell(cell).unwrap(),
            length_mm,
        }
    }

    // OpenSTA's figures of a link with no warning, read back unchanged
    fn timed(rise: f64, fall: f64) -> Timed {
        Timed {
            rise,
            fall,
            driver_rise: 0.5 * fall,
            driver_fall: 0.5 * rise,
            wire_rise: 0.4e-12,
            wire_fall: 0.4e-12,
            receiver_cap: 3e-15,
            violations: 0,
            warnings: Vec::new(),
            sdf_rise: rise,
            sdf_fall: fall,
            sdf_wire_rise: 0.4e-12,
            sdf_wire_fall: 0.4e-12,
            sdf_warnings: Vec::new(),
        }
    }

    fn delays(rise: f64, fall: f64) -> PathDelays {
        PathDelays {
            rise,
            fall,
            near_rise: 0.5 * rise,
        }
    }

    // A link with the kit's and Wulex's errors in percent of the rising and falling input
    type LinkErrors = (Link, [f64; 2], [f64; 2]);

    // A corner whose links have ngspice delays of 100 ps and 200 ps, timed by each library
    // with the given errors
    fn corner_result(links: &[LinkErrors], pending: &str) -> Result<PathsResult, Failure> {
        let rows = pending::parse(pending).unwrap();
        let (ngspice_rise, ngspice_fall) = (100e-12, 200e-12);
        let at = |error_pct: f64, delay: f64| delay * (1.0 + error_pct / 100.0);
        let ngspice = vec![delays(ngspice_rise, ngspice_fall); links.len()];
        let timing = |source: Source, pick: fn(&LinkErrors) -> [f64; 2]| {
            let timed = links
                .iter()
                .map(|entry| {
                    let [rise, fall] = pick(entry);
                    (
                        entry.0,
                        timed(at(rise, ngspice_rise), at(fall, ngspice_fall)),
                    )
                })
                .collect();
            let listed = listed_links(&rows, "typ", source)?;
            LibraryPaths::judge(source, Path::new(source.name()), timed, &ngspice, &listed)
        };
        Ok(PathsResult {
            corner: drivers::corner("typ").unwrap(),
            kit: timing(Source::Kit, |entry| entry.1)?,
            own: timing(Source::Wulex, |entry| entry.2)?,
            seconds: 1.0,
        })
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
            Source::Kit,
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
        assert!(listing(
            "path:nor3_1_1.25mm/slow  reads +12.5%\n",
            "typ",
            Source::Kit
        )
        .unwrap()
        .is_empty());
    }

    #[test]
    fn bad_path_rows_fail() {
        for (source, other) in [(Source::Kit, Source::Wulex), (Source::Wulex, Source::Kit)] {
            let prefix = source.pending_prefix();
            for text in [
                format!("{prefix}nor3_1_1.25mm  reads +12.5%\n"),
                format!("{prefix}nor3_1_1.25mm/nokit  reads +12.5%\n"),
                format!("{prefix}nor3_1_1.25mm/slow  reads high\n"),
            ] {
                assert!(listing(&text, "slow", source).is_err(), "{text}");
                assert!(listing(&text, "slow", other).unwrap().is_empty(), "{text}");
            }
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
    fn one_warning_or_violation_in_either_library_fails_the_corner() {
        let clean =
            corner_result(&[(link("sg13g2_inv_1", 1.0), [3.0, -2.0], [4.0, -1.0])], "").unwrap();
        assert!(clean.fault().is_none());
        let mut read_back = clean.clone();
        read_back.own.timed[0].1.sdf_wire_rise = 0.401e-12;
        assert!((read_back.own.sdf_difference() - 1e-15).abs() < 1e-20);
        assert_eq!(read_back.kit.sdf_difference(), 0.0);

        type Plant = fn(&mut Timed);
        let faults: [(&str, Plant); 3] = [
            ("sta_warnings", |timed| {
                timed.warnings.push("Warning: pin not found.".to_string())
            }),
            ("sdf_readback_warnings", |timed| {
                timed
                    .sdf_warnings
                    .push("Warning: instance not found.".to_string())
            }),
            ("electrical_violations", |timed| timed.violations = 1),
        ];
        for (figure, plant) in faults {
            for source in [Source::Kit, Source::Wulex] {
                let mut result = clean.clone();
                let library = match source {
                    Source::Kit => &mut result.kit,
                    Source::Wulex => &mut result.own,
                };
                plant(&mut library.timed[0].1);
                let lines = figure_lines(&result);
                let line = |prefix: &str, count: usize| format!("{prefix}{figure} = {count}");
                let (faulty, other) = match source {
                    Source::Kit => (line("", 1), line("own_", 0)),
                    Source::Wulex => (line("own_", 1), line("", 0)),
                };
                assert!(lines.lines().any(|l| l == faulty), "{lines}");
                assert!(lines.lines().any(|l| l == other), "{lines}");
                let fault = result.fault().unwrap();
                assert!(
                    fault.contains(&format!("1 with {}", source.title())),
                    "{fault}"
                );
            }
        }
    }

    fn figure(result: &PathsResult, name: &str) -> Option<f64> {
        figure_lines(result).lines().find_map(|line| {
            let (key, value) = line.split_once(" = ")?;
            (key == name).then(|| value.parse().unwrap())
        })
    }

    #[test]
    fn own_worst_path_in_either_order() {
        let (short, long) = (link("sg13g2_inv_8", 1.0), link("sg13g2_inv_8", 4.0));
        let short_errors = (short, [1.0, -2.0], [4.0, -3.0]);
        let long_errors = (long, [-1.5, 2.5], [-1.0, -9.0]);
        for links in [[short_errors, long_errors], [long_errors, short_errors]] {
            let result = corner_result(&links, "").unwrap();
            assert!((result.own.verdict.worst.unwrap() + 9.0).abs() < 1e-9);
            assert!((result.kit.verdict.worst.unwrap() - 2.5).abs() < 1e-9);
            assert!((figure(&result, "own_path_worst_error_pct").unwrap() - 9.0).abs() < 1e-9);
            assert!((figure(&result, "path_worst_error_pct").unwrap() - 2.5).abs() < 1e-9);
            assert_eq!(figure(&result, "own_paths_judged"), Some(4.0));
            assert_eq!(figure(&result, "own_paths_timed"), Some(4.0));
        }
    }

    #[test]
    fn own_path_just_past_the_bound_stands_out() {
        let inv_8 = link("sg13g2_inv_8", 8.0);
        let past = corner_result(&[(inv_8, [1.0, 1.0], [2.0, 10.01])], "").unwrap();
        assert!(figure(&past, "own_path_worst_error_pct").unwrap() > PATH_PCT);
        assert!(figure(&past, "path_worst_error_pct").unwrap() <= PATH_PCT);
        let within = corner_result(&[(inv_8, [1.0, 1.0], [2.0, 9.99])], "").unwrap();
        assert!(figure(&within, "own_path_worst_error_pct").unwrap() <= PATH_PCT);

        // a listed link stays listed just past the bound, and must go just inside it
        let row = "own_path:inv_8_8mm/typ  reads +10.01% with Wulex's library\n";
        let listed = corner_result(&[(inv_8, [1.0, 1.0], [2.0, 10.01])], row).unwrap();
        assert_eq!(listed.own.verdict.left_out.len(), 1);
        assert!(corner_result(&[(inv_8, [1.0, 1.0], [2.0, 9.99])], row).is_err());
    }

    #[test]
    fn own_listed_link_is_left_out_until_it_passes() {
        let (short, long) = (link("sg13g2_inv_8", 1.0), link("sg13g2_inv_8", 4.0));
        let row = "own_path:inv_8_4mm/typ  reads +12.5% for the falling input\n";
        let result = corner_result(
            &[
                (short, [1.0, 2.0], [3.0, -4.0]),
                (long, [1.5, 2.5], [2.0, 12.5]),
            ],
            row,
        )
        .unwrap();
        assert!((result.own.verdict.worst.unwrap() + 4.0).abs() < 1e-9);
        assert_eq!(result.own.verdict.judged, 2);
        assert_eq!(result.kit.verdict.judged, 4);
        assert!(result.kit.verdict.left_out.is_empty());
        let lines = figure_lines(&result);
        assert!(
            lines.contains("own_path_listed_error_pct_inv_8_4mm = 12.5000\n"),
            "{lines}"
        );
        assert!(
            !lines.lines().any(|l| l.starts_with("path_listed")),
            "{lines}"
        );

        // a listed link that passes again, or one that the set does not hold, fails
        let error = corner_result(&[(long, [1.5, 2.5], [2.0, 4.0])], row).unwrap_err();
        assert!(
            error
                .to_string()
                .contains("remove its pending row own_path:inv_8_4mm/typ"),
            "{error}"
        );
        assert!(corner_result(&[(short, [1.0, 2.0], [3.0, -4.0])], row).is_err());

        // a row of the kit's timing leaves the own timing alone, and the other way round
        let kit_row = "path:inv_8_4mm/typ  reads +12.5% for the falling input\n";
        assert!(corner_result(&[(long, [1.5, 12.5], [2.0, 12.5])], kit_row).is_ok());
        assert!(corner_result(&[(long, [1.5, 2.5], [2.0, 12.5])], kit_row).is_err());
        assert!(corner_result(&[(long, [1.5, 12.5], [2.0, 2.5])], row).is_err());
    }

    #[test]
    fn library_paths_need_one_ngspice_run_a_link() {
        let timed = vec![(link("sg13g2_inv_1", 1.0), timed(100e-12, 200e-12))];
        let none = BTreeMap::new();
        let judge = |delays: &[PathDelays]| {
            LibraryPaths::judge(
                Source::Wulex,
                Path::new("wulex"),
                timed.clone(),
                delays,
                &none,
            )
        };
        assert_eq!(judge(&[delays(100e-12, 200e-12)]).unwrap().paths.len(), 2);
        assert!(judge(&[]).is_err());
        assert!(judge(&[delays(100e-12, 200e-12); 2]).is_err());
    }

    #[test]
    fn missing_own_library_fails() {
        let typ = drivers::corner("typ").unwrap();
        assert!(own_library(Path::new("lib"), typ, "paths").is_ok());
        let error = own_library(Path::new("tests/cases"), typ, "paths").unwrap_err();
        assert!(error.to_string().contains("wulex_typ.lib"), "{error}");
    }

    #[test]
    fn set_needs_its_drivers_and_the_receiver() {
        let set = TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap();
        let cells = set.cells();
        assert_eq!(cells.len(), 7, "{cells:?}");
        assert!(cells.contains(&RECEIVER), "{cells:?}");
        assert!(cells.contains(&"sg13g2_inv_8"), "{cells:?}");
        let mut drivers_only = set.clone();
        drivers_only
            .path
            .retain(|entry| entry.cell == "sg13g2_inv_8");
        assert_eq!(drivers_only.cells(), ["sg13g2_inv_8", RECEIVER]);
        let unique: std::collections::BTreeSet<&str> = cells.iter().copied().collect();
        assert_eq!(unique.len(), cells.len(), "{cells:?}");
        assert!(!unique.is_empty());

        let typ = Path::new("lib/wulex_typ.lib");
        assert!(check_cells(typ, &cells, "the set").is_ok());
        let error = check_cells(
            typ,
            &["sg13g2_inv_1", "nokit_inv_8", "nokit_buf_1"],
            "the set",
        )
        .unwrap_err();
        assert_eq!(
            error.to_string(),
            "lib/wulex_typ.lib has no cell nokit_inv_8, nokit_buf_1, which the set needs"
        );
        assert!(check_cells(Path::new("lib/nokit.lib"), &cells, "the set").is_err());
    }

    #[test]
    fn library_of_another_corner_is_refused() {
        for (file, run) in [("slow", "typ"), ("typ", "slow")] {
            let dir = std::env::temp_dir()
                .join(format!("wulex_own_library_{}_{file}", std::process::id()));
            std::fs::create_dir_all(&dir).unwrap();
            let corner = drivers::corner(run).unwrap();
            let copy = dir.join(library_file(corner));
            std::fs::copy(format!("lib/wulex_{file}.lib"), &copy).unwrap();
            let error = own_library(&dir, corner, "paths").unwrap_err().to_string();
            assert!(
                error.contains(&format!("but the paths bench runs {run} (")),
                "{error}"
            );
            std::fs::remove_dir_all(&dir).unwrap();
        }
    }

    #[test]
    fn report_gives_both_libraries() {
        let set = TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap();
        let result =
            corner_result(&[(link("sg13g2_inv_1", 1.0), [3.0, -2.0], [-4.0, 6.0])], "").unwrap();
        let text = report(&[result], &set, "wulex bench paths");
        for expected in [
            "| ngspice (ps) | OpenSTA, kit (ps) | error, kit | OpenSTA, Wulex (ps) | error, Wulex |",
            "| sg13g2_inv_1 | 1 | rise | 100.0 | 103.0 | +3.00% | 96.0 | -4.00% |",
            "| sg13g2_inv_1 | 1 | fall | 200.0 | 196.0 | -2.00% | 212.0 | +6.00% |",
            "3.00% over 2 judged paths with the kit's library and 6.00% over 2 judged paths \
             with Wulex's",
            "and 0, 0 and 0 with Wulex's",
        ] {
            assert!(text.contains(expected), "{expected}\n{text}");
        }
    }

    #[test]
    fn committed_timing_set_reads() {
        let set = TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap();
        assert_eq!(set.links().unwrap().len(), 21);
        assert!((set.slew_ns() - 0.06).abs() < 1e-12);
        assert!(TimingSet::read(Path::new("tests/cases/no_such_set.toml")).is_err());
    }
}
