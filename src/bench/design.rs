// Paths of the mapped designs

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::drivers::{run_corners, DriverOptions};
use super::paths::{judge_errors, listed_items, own_library, TimingSet, Verdict, SLEW_SHARE};
use super::{clear_folder, finish, write_result, BenchInputs};
use crate::cells::{check_settled, check_supply, deck_setup};
use crate::drivers::{Corner, Kit};
use crate::effort;
use crate::error::Failure;
use crate::mapping::netlist::{check_spice, spice_name, Net, Netlist};
use crate::mapping::sensitise::{
    sat_levels, side_ports, stimuli, DesignPath, Sensitised, Stimulus,
};
use crate::mapping::timing::{
    list_paths, time_paths, Candidate, Conditions, MappedDesign, Pair, StaPath, MOST_PATHS,
};
use crate::mapping::yosys::map_design;
use crate::pending;
use crate::spice::{self, kit_spec, printed, render, DeckSetup, RunOutput, RunSpec};

const DESIGN_TEMPLATE: &str = include_str!("../../decks/design_path.sp");

/// The project's first design, which instantiates every library cell, and its top module.
pub const DESIGN: &str = "tests/cases/mapping_design.v";
pub const TOP: &str = "mapping_design";

/// Input slew and output load of a design that the bench times apart from the timing set's.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DesignLoad {
    /// OpenSTA's input transition, 20% to 80%; ngspice ramps linearly over it divided by 0.6
    pub slew_ps: f64,
    pub load_ff: f64,
}

/// Short pin-loaded paths: each input pin of each cell in each state that lets it switch, driven
/// by sg13g2_inv_1 and loaded by one inv_1 and 1 fF, with an input transition of 0.05 ns.
pub const PIN_LOADED: (&str, &str, Option<DesignLoad>) = (
    "tests/cases/pin_loaded_paths.v",
    "pin_loaded_paths",
    Some(DesignLoad {
        slew_ps: 50.0,
        load_ff: 1.0,
    }),
);

/// The designs that the bench times when none is given: the mapping design and a ripple-carry
/// adder, some of whose worst paths are false, at the timing set's ramp and load, and the short
/// pin-loaded paths at their own.
pub const OWN_DESIGNS: [(&str, &str, Option<DesignLoad>); 3] = [
    (DESIGN, TOP, None),
    ("tests/cases/ripple_adder.v", "ripple_adder", None),
    PIN_LOADED,
];

/// Prefix of a pending key that leaves one design path out at one corner:
/// `design_path:PATH/CORNER`, for example `design_path:sel_0-flag/slow`.
pub const DESIGN_PREFIX: &str = "design_path:";

/// Largest step of the first ngspice session, halved until no delay moves 1% or more.
pub const FIRST_STEP: f64 = 8e-12;
pub const SETTLED_MOVE_PCT: f64 = 1.0;
pub const MOST_HALVINGS: usize = 4;

/// Start of the rising edge of each stimulus.
const EDGE_AT: f64 = 100e-12;

/// A design's RTL and its top module, and its input slew and output load where they are not the
/// timing set's.
#[derive(Debug, Clone, PartialEq)]
pub struct DesignSource {
    pub rtl: PathBuf,
    pub top: String,
    pub load: Option<DesignLoad>,
}

impl DesignSource {
    /// The timing set with the design's own input ramp and output load.
    pub fn set(&self, set: &TimingSet) -> TimingSet {
        let mut set = set.clone();
        if let Some(load) = self.load {
            set.ramp_ps = load.slew_ps / SLEW_SHARE;
            set.load_ff = load.load_ff;
        }
        set
    }
}

/// The designs to time: the one given, with its top or the project's top by default, or else
/// the project's own designs. A project design given by its file and top keeps its own slew and
/// load.
pub fn design_sources(rtl: Option<&Path>, top: Option<&str>) -> Vec<DesignSource> {
    let source = |(rtl, top, load): &(&str, &str, Option<DesignLoad>)| DesignSource {
        rtl: PathBuf::from(rtl),
        top: top.to_string(),
        load: *load,
    };
    match (rtl, top) {
        (None, None) => OWN_DESIGNS.iter().map(source).collect(),
        (rtl, top) => {
            let rtl = rtl.map_or_else(|| PathBuf::from(DESIGN), Path::to_path_buf);
            let top = top.unwrap_or(TOP).to_string();
            let load = OWN_DESIGNS
                .iter()
                .find(|own| same_file(Path::new(own.0), &rtl) && own.1 == top)
                .and_then(|own| own.2);
            vec![DesignSource { rtl, top, load }]
        }
    }
}

/// Whether two paths name one file, as `./tests/cases/x.v` and `tests/cases/x.v` do.
fn same_file(a: &Path, b: &Path) -> bool {
    match (a.canonicalize(), b.canonicalize()) {
        (Ok(a), Ok(b)) => a == b,
        _ => a == b,
    }
}

/// The path of one input and output pair that the bench times, and the worse paths that it
/// skips because no levels of the other inputs sensitise them.
#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    pub input: String,
    pub output: String,
    pub listed: usize,
    pub timed: Option<Candidate>,
    pub false_paths: Vec<Candidate>,
}

impl Choice {
    /// Name of the pair, as `a_3-cout`.
    pub fn name(&self) -> String {
        format!("{}-{}", spice_name(&self.input), spice_name(&self.output))
    }
}

/// Picks for each pair the path of the latest arrival that `sensitisable` accepts.
///
/// The paths are tried from the latest arrival down, and each one refused before the pick is a
/// false path of the pair. A pair whose paths are all refused has no timed path.
pub fn choose(
    pairs: &[Pair],
    mut sensitisable: impl FnMut(&DesignPath) -> Result<bool, Failure>,
) -> Result<Vec<Choice>, Failure> {
    let mut choices = Vec::with_capacity(pairs.len());
    for pair in pairs {
        let mut candidates = pair.candidates.clone();
        candidates.sort_by(|a, b| b.arrival.total_cmp(&a.arrival));
        let mut choice = Choice {
            input: pair.input.clone(),
            output: pair.output.clone(),
            listed: candidates.len(),
            timed: None,
            false_paths: Vec::new(),
        };
        for candidate in candidates {
            if sensitisable(&candidate.path)? {
                choice.timed = Some(candidate);
                break;
            }
            choice.false_paths.push(candidate);
        }
        choices.push(choice);
    }
    Ok(choices)
}

/// ngspice delays of one path by the input's edge (s), with the delay of each stage and the
/// largest swing of a side input away from its held level, as a share of the supply.
#[derive(Debug, Clone, PartialEq)]
pub struct SpicePath {
    pub rise: f64,
    pub fall: f64,
    pub stages_rise: Vec<f64>,
    pub stages_fall: Vec<f64>,
    pub side_swing: f64,
}

/// Share of the supply past which a side input's swing is a glitch that changes its logic level.
pub const GLITCH_SHARE: f64 = 0.5;

impl SpicePath {
    /// A side input glitched across mid-rail, so the delay is not that of the path alone.
    pub fn glitched(&self) -> bool {
        self.side_swing > GLITCH_SHARE
    }
}

/// One timed design path and input edge, with both tools' delays in s.
#[derive(Debug, Clone, PartialEq)]
pub struct DesignTimed {
    pub path: String,
    pub rising_input: bool,
    pub output_rises: bool,
    pub levels: String,
    pub sta: f64,
    pub merged: f64,
    pub ngspice: f64,
    /// Largest swing of a side input away from its held level, as a share of the supply
    pub side_swing: f64,
}

impl DesignTimed {
    pub fn glitched(&self) -> bool {
        self.side_swing > GLITCH_SHARE
    }

    pub fn error_pct(&self) -> f64 {
        effort::error_pct(self.sta, self.ngspice)
    }

    pub fn merged_error_pct(&self) -> f64 {
        effort::error_pct(self.merged, self.ngspice)
    }
}

/// One stage of a timed path and input edge: OpenSTA's arc delay on the path against the
/// ngspice delay from the stage's input net to its output net, in s.
#[derive(Debug, Clone, PartialEq)]
pub struct StageTimed {
    pub path: String,
    pub rising_input: bool,
    pub stage: usize,
    pub instance: String,
    pub cell: String,
    pub pin: String,
    pub output_rises: bool,
    pub sta: f64,
    pub ngspice: f64,
    pub glitched: bool,
}

impl StageTimed {
    pub fn error_pct(&self) -> f64 {
        effort::error_pct(self.sta, self.ngspice)
    }
}

/// Paths that the pending list leaves out at `corner`, with their keys.
pub fn listed_paths(
    rows: &[pending::Row],
    corner: &str,
) -> Result<BTreeMap<String, String>, Failure> {
    listed_items(rows, corner, DESIGN_PREFIX)
}

/// Worst error over the path edges not listed and not glitched, with the listed paths' errors.
pub fn judge_design(
    timed: &[DesignTimed],
    listed: &BTreeMap<String, String>,
) -> Result<Verdict, Failure> {
    let errors: Vec<(&str, f64)> = timed
        .iter()
        .filter(|t| !t.glitched())
        .map(|t| (t.path.as_str(), t.error_pct()))
        .collect();
    judge_errors(&errors, listed)
}

/// Everything that one design's paths found at one corner.
#[derive(Debug, Clone)]
pub struct DesignResult {
    pub source: DesignSource,
    pub cells: BTreeMap<String, usize>,
    pub choices: Vec<Choice>,
    pub paths: Vec<DesignPath>,
    pub timed: Vec<DesignTimed>,
    pub stages: Vec<StageTimed>,
    pub warnings: Vec<String>,
    /// Largest step of the kept ngspice session, and the largest move of any delay from the
    /// session at twice the step (%)
    pub step: f64,
    pub move_pct: f64,
    pub seconds: f64,
}

impl DesignResult {
    pub fn false_paths(&self) -> usize {
        self.choices.iter().map(|c| c.false_paths.len()).sum()
    }

    /// Pairs none of whose listed paths is sensitised.
    pub fn unsensitised(&self) -> Vec<&Choice> {
        self.choices.iter().filter(|c| c.timed.is_none()).collect()
    }
}

/// The designs of one corner and the verdict over all their paths.
#[derive(Debug, Clone)]
pub struct CornerDesigns {
    pub corner: &'static Corner,
    pub designs: Vec<DesignResult>,
    pub verdict: Verdict,
}

impl CornerDesigns {
    /// Why the corner fails although every run finished: OpenSTA warnings.
    pub fn fault(&self) -> Option<String> {
        let warnings: Vec<&String> = self.designs.iter().flat_map(|d| &d.warnings).collect();
        (!warnings.is_empty()).then(|| {
            format!(
                "{} OpenSTA warnings on the mapped designs at {}, the first: {}",
                warnings.len(),
                self.corner.name,
                warnings[0]
            )
        })
    }

    fn timed(&self) -> impl Iterator<Item = &DesignTimed> {
        self.designs.iter().flat_map(|d| &d.timed)
    }

    fn stages(&self) -> impl Iterator<Item = &StageTimed> {
        self.designs.iter().flat_map(|d| &d.stages)
    }
}

/// Window of each edge of a stimulus, from the longest OpenSTA delay of its paths.
pub fn window(stimulus: &Stimulus, timed: &BTreeMap<usize, StaPath>) -> Result<f64, Failure> {
    let mut longest: f64 = 0.0;
    for (index, _) in &stimulus.paths {
        let path = timed
            .get(index)
            .ok_or_else(|| Failure::Run(format!("path {index} has no OpenSTA delay")))?;
        longest = longest.max(path.rise).max(path.fall);
    }
    Ok(0.3e-9 + 2.5 * longest)
}

/// Names that the deck prints for path `index`.
fn names(index: usize) -> [String; 5] {
    ["rise", "fall", "start", "middle", "end"].map(|name| format!("{name}_{index}"))
}

/// Names that the deck prints for stage `stage` of path `index`: its delay after each input
/// edge, and the first, second and last 50% crossings of its output net.
fn stage_names(index: usize, stage: usize) -> [String; 5] {
    ["stage_rise", "stage_fall", "first", "second", "last"]
        .map(|name| format!("{name}_{index}_{stage}"))
}

/// Node of the design's inputs and outputs in the deck, from its Verilog name.
fn node(netlist: &Netlist, port: &str) -> Result<String, Failure> {
    Ok(netlist.node(netlist.port(port)?))
}

/// Node of a net in the deck: a port by its own name, an inner net by its name inside Xdesign.
fn deck_node(netlist: &Netlist, net: Net) -> String {
    let port = netlist
        .inputs
        .iter()
        .chain(&netlist.outputs)
        .any(|(_, port)| *port == net);
    if port {
        netlist.node(net)
    } else {
        format!("xdesign.{}", netlist.node(net))
    }
}

/// Nodes into and out of each stage of a path.
fn stage_nodes(netlist: &Netlist, path: &DesignPath) -> Result<Vec<(String, String)>, Failure> {
    let mut into = node(netlist, &path.input)?;
    let mut nodes = Vec::with_capacity(path.stages.len());
    for stage in &path.stages {
        let out = deck_node(netlist, netlist.instance(&stage.instance)?.output());
        nodes.push((into, out.clone()));
        into = out;
    }
    Ok(nodes)
}

/// Nodes of the side inputs along a path that are not tied to a rail, each once, with the level
/// that the stimulus holds.
fn side_nodes(
    netlist: &Netlist,
    path: &DesignPath,
    states: &Sensitised,
) -> Result<Vec<(String, bool)>, Failure> {
    let mut nodes: Vec<(String, bool)> = Vec::new();
    for (stage, state) in path.stages.iter().zip(&states.states) {
        let instance = netlist.instance(&stage.instance)?;
        for &(pin, level) in &state.levels {
            let net = instance.net(pin)?;
            if matches!(net, Net::Low | Net::High) {
                continue;
            }
            let node = deck_node(netlist, net);
            if !nodes.iter().any(|(known, _)| *known == node) {
                nodes.push((node, level));
            }
        }
    }
    Ok(nodes)
}

/// Names that the deck prints for side node `side` of path `index`: its highest and lowest
/// voltage over both edges.
fn side_names(index: usize, side: usize) -> [String; 2] {
    ["side_high", "side_low"].map(|name| format!("{name}_{index}_{side}"))
}

fn edge(rises: bool) -> &'static str {
    if rises {
        "rise"
    } else {
        "fall"
    }
}

/// The ngspice session of every stimulus at the largest step `step`.
#[allow(clippy::too_many_arguments)]
pub fn design_spec(
    dir: &Path,
    setup: &DeckSetup,
    netlist_file: &Path,
    netlist: &Netlist,
    paths: &[DesignPath],
    stimuli: &[Stimulus],
    windows: &[f64],
    set: &TimingSet,
    step: f64,
) -> Result<RunSpec, Failure> {
    let bad = |what: String| Failure::Input(format!("design deck: {what}"));
    let ramp = set.ramp_ps * 1e-12;
    if stimuli.is_empty() || windows.len() != stimuli.len() {
        return Err(bad(format!(
            "{} stimuli and {} windows",
            stimuli.len(),
            windows.len()
        )));
    }
    if !(step > 0.0 && step < ramp && windows.iter().all(|&w| w > ramp)) {
        return Err(bad(format!(
            "step {step:e} s and windows {windows:?} are out of order"
        )));
    }
    let vdd = setup.vdd;
    let half = vdd / 2.0;
    let parameter = |port: &str, side: &str| -> Result<String, Failure> {
        Ok(format!("{side}_{}", node(netlist, port)?))
    };

    // inputs, design and loads
    let mut levels = String::new();
    let mut sources = String::new();
    for (port, _) in &netlist.inputs {
        let (low, high) = (parameter(port, "low")?, parameter(port, "high")?);
        writeln!(levels, ".param {low}=0 {high}=0").unwrap();
        writeln!(
            sources,
            "V{0} {0} 0 pwl(0 {{{low}}} {{t1}} {{{low}}} {{t1+ramp}} {{{high}}} {{t2}} {{{high}}} \
             {{t2+ramp}} {{{low}}})",
            node(netlist, port)?
        )
        .unwrap();
    }
    let ports: Vec<String> = netlist
        .inputs
        .iter()
        .chain(&netlist.outputs)
        .map(|(port, _)| node(netlist, port))
        .collect::<Result<_, _>>()?;
    let design = format!("Xdesign {} vdd {}", ports.join(" "), netlist.top);
    let mut loads = String::new();
    for (port, _) in &netlist.outputs {
        let out = node(netlist, port)?;
        writeln!(loads, "Cload_{out} {out} 0 {:e}", set.load_ff * 1e-15).unwrap();
    }

    // one transient per stimulus
    let mut lines = String::new();
    let mut required = vec!["supply".to_string()];
    for (number, (stimulus, &window)) in stimuli.iter().zip(windows).enumerate() {
        let second = EDGE_AT + window;
        let stop = second + window;
        let last = stop - 2.0 * step;
        writeln!(lines, "* stimulus {number}: {} switches", stimulus.input).unwrap();
        for (port, _) in &netlist.inputs {
            let (low, high) = if *port == stimulus.input {
                (0.0, vdd)
            } else {
                let level = stimulus
                    .levels
                    .get(port)
                    .ok_or_else(|| bad(format!("stimulus {number} gives input {port} no level")))?;
                let level = if *level { vdd } else { 0.0 };
                (level, level)
            };
            writeln!(lines, "alterparam {}={low:e}", parameter(port, "low")?).unwrap();
            writeln!(lines, "alterparam {}={high:e}", parameter(port, "high")?).unwrap();
        }
        writeln!(lines, "alterparam t2={second:e}").unwrap();
        writeln!(lines, "reset").unwrap();
        writeln!(lines, "tran {step:e} {stop:e} 0 {step:e}").unwrap();
        let input = node(netlist, &stimulus.input)?;
        let mut printed_names = Vec::new();
        for (index, states) in &stimulus.paths {
            let [rise, fall, start, middle, end] = names(*index);
            let path = &paths[*index];
            let out = node(netlist, &path.output)?;
            let (after_rise, after_fall) = (edge(states.positive), edge(!states.positive));
            for line in [
                format!("meas tran {rise} trig v({input}) val={half:e} rise=1 targ v({out}) val={half:e} {after_rise}=1"),
                format!("meas tran {fall} trig v({input}) val={half:e} fall=1 targ v({out}) val={half:e} {after_fall}=1"),
                format!("meas tran {start} find v({out}) at={EDGE_AT:e}"),
                format!("meas tran {middle} find v({out}) at={:e}", second - 2.0 * step),
                format!("meas tran {end} find v({out}) at={last:e}"),
            ] {
                writeln!(lines, "{line}").unwrap();
            }
            printed_names.extend([rise.clone(), fall.clone()]);
            required.extend(names(*index));

            // each stage from its input net to its output net, which must cross once per edge
            if states.states.len() != path.stages.len() {
                return Err(bad(format!(
                    "path {} has {} stages but {} states",
                    path.name(),
                    path.stages.len(),
                    states.states.len()
                )));
            }
            let mut into_rises = true;
            for (stage, ((into, out), state)) in stage_nodes(netlist, path)?
                .into_iter()
                .zip(&states.states)
                .enumerate()
            {
                let out_rises = into_rises == state.positive;
                let [stage_rise, stage_fall, first, second_cross, last_cross] =
                    stage_names(*index, stage);
                for line in [
                    format!("meas tran {stage_rise} trig v({into}) val={half:e} {}=1 targ v({out}) val={half:e} {}=1", edge(into_rises), edge(out_rises)),
                    format!("meas tran {stage_fall} trig v({into}) val={half:e} {}=1 targ v({out}) val={half:e} {}=1", edge(!into_rises), edge(!out_rises)),
                    format!("meas tran {first} when v({out})={half:e} cross=1"),
                    format!("meas tran {second_cross} when v({out})={half:e} cross=2"),
                    format!("meas tran {last_cross} when v({out})={half:e} cross=last"),
                ] {
                    writeln!(lines, "{line}").unwrap();
                }
                printed_names.extend([stage_rise.clone(), stage_fall.clone()]);
                required.extend(stage_names(*index, stage));
                into_rises = out_rises;
            }

            // each side input, which must hold its level
            for (side, (node, _)) in side_nodes(netlist, path, states)?.iter().enumerate() {
                let [high, low] = side_names(*index, side);
                writeln!(
                    lines,
                    "meas tran {high} max v({node}) from={EDGE_AT:e} to={last:e}"
                )
                .unwrap();
                writeln!(
                    lines,
                    "meas tran {low} min v({node}) from={EDGE_AT:e} to={last:e}"
                )
                .unwrap();
                printed_names.extend([high.clone(), low.clone()]);
                required.extend([high, low]);
            }
        }
        lines.push_str(&print_lines(&printed_names));
        if number + 1 == stimuli.len() {
            writeln!(lines, "meas tran supply find v(vdd) at={last:e}").unwrap();
        }
        writeln!(lines, "destroy all").unwrap();
    }

    let first = windows[0];
    let values = [
        ("top", netlist.top.clone()),
        ("header", setup.header.display().to_string()),
        ("cells", setup.cells.display().to_string()),
        ("netlist", netlist_file.display().to_string()),
        ("ramp", format!("{ramp:e}")),
        ("t1", format!("{EDGE_AT:e}")),
        ("t2", format!("{:e}", EDGE_AT + first)),
        ("levels", levels.trim_end().to_string()),
        ("sources", sources.trim_end().to_string()),
        ("design", design),
        ("loads", loads.trim_end().to_string()),
        ("stimuli", lines.trim_end().to_string()),
    ];
    let deck = render(DESIGN_TEMPLATE, &values).map_err(|e| bad(e.to_string()))?;
    let required: Vec<&str> = required.iter().map(String::as_str).collect();
    Ok(kit_spec(dir, deck, &required, setup))
}

/// Most names of one `print` line, because ngspice refuses a longer one with "too many args".
pub const PRINTED_PER_LINE: usize = 40;

/// `print` lines that give every name once, at most `PRINTED_PER_LINE` to a line.
pub fn print_lines(names: &[String]) -> String {
    names
        .chunks(PRINTED_PER_LINE)
        .map(|chunk| format!("print {}\n", chunk.join(" ")))
        .collect()
}

/// Fails unless a net crosses mid-rail once after each edge: the first crossing before the
/// second edge at `second`, and the second crossing after it and the last.
pub fn check_crossings(
    output: &RunOutput,
    index: usize,
    stage: usize,
    second: f64,
) -> Result<(), Failure> {
    let [_, _, first, second_cross, last] = stage_names(index, stage);
    let (first, second_cross, last) = (
        printed(output, &first)?,
        printed(output, &second_cross)?,
        printed(output, &last)?,
    );
    let once = first > EDGE_AT && first < second && second_cross > second;
    if !once || (last - second_cross).abs() > 1e-15 {
        return Err(Failure::Run(format!(
            "stage {stage} of path {index} in {} crosses mid-rail at {first:e}, {second_cross:e} \
             and last at {last:e} s, not once after each edge (second edge at {second:e} s)",
            output.log.display()
        )));
    }
    Ok(())
}

/// ngspice delays of every path of the stimuli, after the supply, settling and crossing checks.
pub fn design_delays(
    output: &RunOutput,
    netlist: &Netlist,
    paths: &[DesignPath],
    stimuli: &[Stimulus],
    windows: &[f64],
    vdd: f64,
) -> Result<BTreeMap<usize, SpicePath>, Failure> {
    check_supply(output, vdd)?;
    let mut delays = BTreeMap::new();
    for (stimulus, window) in stimuli.iter().zip(windows) {
        for (index, states) in &stimulus.paths {
            let path_of = paths
                .get(*index)
                .ok_or_else(|| Failure::Run(format!("stimulus path {index} is not listed")))?;
            let [rise, fall, start, middle, end] = names(*index);

            // the output starts where the low input leaves it and switches at each edge
            check_settled(output, &start, !states.positive, vdd)?;
            check_settled(output, &middle, states.positive, vdd)?;
            check_settled(output, &end, !states.positive, vdd)?;
            let mut path = SpicePath {
                rise: printed(output, &rise)?,
                fall: printed(output, &fall)?,
                stages_rise: Vec::new(),
                stages_fall: Vec::new(),
                side_swing: 0.0,
            };
            for (side, (_, level)) in side_nodes(netlist, path_of, states)?.iter().enumerate() {
                let [high, low] = side_names(*index, side);
                let swing = if *level {
                    vdd - printed(output, &low)?
                } else {
                    printed(output, &high)?
                };
                path.side_swing = path.side_swing.max(swing / vdd);
            }
            for stage in 0..states.states.len() {
                check_crossings(output, *index, stage, EDGE_AT + window)?;
                let [stage_rise, stage_fall, ..] = stage_names(*index, stage);
                path.stages_rise.push(printed(output, &stage_rise)?);
                path.stages_fall.push(printed(output, &stage_fall)?);
            }

            // a stage can read negative where a slow input edge meets a light load
            let mut stage_delays = path.stages_rise.iter().chain(&path.stages_fall);
            if !(path.rise > 0.0 && path.fall > 0.0) || !stage_delays.all(|d| d.is_finite()) {
                return Err(Failure::Run(format!(
                    "path {index} of {} has a delay that is not positive: {path:?}",
                    output.log.display()
                )));
            }
            delays.insert(*index, path);
        }
    }
    Ok(delays)
}

/// Largest move of any path or stage delay between two sessions, in percent of the finer
/// session's path delay of the same edge.
///
/// A stage's move is taken against its path's delay, because a stage delay can lie near zero.
pub fn largest_move(
    coarse: &BTreeMap<usize, SpicePath>,
    fine: &BTreeMap<usize, SpicePath>,
) -> Result<f64, Failure> {
    if coarse.len() != fine.len() || coarse.is_empty() {
        return Err(Failure::Run(format!(
            "the step sessions hold {} and {} paths",
            coarse.len(),
            fine.len()
        )));
    }
    let mut largest: f64 = 0.0;
    for (index, fine_path) in fine {
        let coarse_path = coarse
            .get(index)
            .ok_or_else(|| Failure::Run(format!("path {index} is missing from a step session")))?;
        if coarse_path.stages_rise.len() != fine_path.stages_rise.len()
            || coarse_path.stages_fall.len() != fine_path.stages_fall.len()
        {
            return Err(Failure::Run(format!(
                "path {index} has other stages in the step sessions"
            )));
        }
        let edges = [
            (
                coarse_path.rise,
                fine_path.rise,
                &coarse_path.stages_rise,
                &fine_path.stages_rise,
            ),
            (
                coarse_path.fall,
                fine_path.fall,
                &coarse_path.stages_fall,
                &fine_path.stages_fall,
            ),
        ];
        for (coarse_delay, fine_delay, coarse_stages, fine_stages) in edges {
            let moves = [coarse_delay - fine_delay]
                .into_iter()
                .chain(coarse_stages.iter().zip(fine_stages).map(|(a, b)| a - b));
            for moved in moves {
                largest = largest.max(100.0 * moved.abs() / fine_delay);
            }
        }
    }
    Ok(largest)
}

/// Maps a design to Wulex's library of the corner, picks the sensitisable path of each input
/// and output pair, and times each one and its stages in OpenSTA and ngspice.
#[allow(clippy::too_many_arguments)]
pub fn run_design(
    corner: &'static Corner,
    kit: &Kit,
    liberty: &Path,
    source: &DesignSource,
    set: &TimingSet,
    jobs: usize,
    folder: &Path,
) -> Result<DesignResult, Failure> {
    let started = std::time::Instant::now();
    let top = source.top.as_str();
    clear_folder(folder)?;
    std::fs::create_dir_all(folder)
        .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
    let setup = deck_setup(corner, kit, folder)?;

    // map and write the SPICE netlist
    let mapped = map_design(liberty, &source.rtl, top, &folder.join("yosys"))?;
    let netlist = Netlist::read(&mapped.json, top)?;
    let spice_text = format!(
        "* {top} mapped by Yosys to {}, written by wulex\n{}",
        liberty.display(),
        netlist.spice()
    );
    check_spice(&spice_text)?;
    let netlist_file: PathBuf = folder.join(format!("{top}.sp"));
    write_result(&netlist_file, &spice_text)?;

    // include the netlist by its whole path, because each run starts in its own folder
    let netlist_file = netlist_file
        .canonicalize()
        .map_err(|e| Failure::Run(format!("can't read {}: {e}", netlist_file.display())))?;

    // each pair's worst sensitisable path, then its levels and OpenSTA's delays
    let sta_dir = folder.join("sta");
    let design = MappedDesign {
        liberty,
        verilog: &mapped.verilog,
        top,
    };
    let conditions = Conditions {
        slew_ns: set.slew_ns(),
        load_pf: set.load_ff * 1e-3,
    };
    let reported = list_paths("sta", &sta_dir, design, conditions)?;
    let mut warnings = reported.warnings;
    let choices = choose(&reported.pairs, |path| {
        Ok(sat_levels(&netlist, path)?.is_some())
    })?;
    let paths: Vec<DesignPath> = choices
        .iter()
        .filter_map(|choice| choice.timed.as_ref().map(|c| c.path.clone()))
        .collect();
    if paths.is_empty() {
        return Err(Failure::Input(format!(
            "no path of {top} in {} is sensitised by any levels of its other inputs",
            source.rtl.display()
        )));
    }
    let stimuli = stimuli(&netlist, &paths)?;
    let (sta_paths, timing_warnings) =
        time_paths("sta", &sta_dir, design, conditions, &stimuli, &paths)?;
    warnings.extend(timing_warnings);
    let windows: Vec<f64> = stimuli
        .iter()
        .map(|stimulus| window(stimulus, &sta_paths))
        .collect::<Result<_, _>>()?;
    let false_count: usize = choices.iter().map(|c| c.false_paths.len()).sum();
    println!(
        "design {} {top}: {} cells, {} pairs, {} paths timed, {false_count} false, {} stimuli",
        corner.name,
        netlist.instances.len(),
        choices.len(),
        paths.len(),
        stimuli.len()
    );

    // ngspice at a step and its half, halved again until no delay moves 1%
    let session = |step: f64| {
        design_spec(
            &folder.join(format!("ngspice_{:.0}fs", step * 1e15)),
            &setup,
            &netlist_file,
            &netlist,
            &paths,
            &stimuli,
            &windows,
            set,
            step,
        )
    };
    let delays_of = |output: &RunOutput| {
        design_delays(output, &netlist, &paths, &stimuli, &windows, corner.vdd)
    };
    let specs = vec![session(FIRST_STEP)?, session(FIRST_STEP / 2.0)?];
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;
    let mut coarse = delays_of(&outputs[0])?;
    let mut fine = delays_of(&outputs[1])?;
    let mut step = FIRST_STEP / 2.0;
    let mut moved = largest_move(&coarse, &fine)?;
    let mut halvings = 1;
    while moved >= SETTLED_MOVE_PCT {
        if halvings == MOST_HALVINGS {
            return Err(Failure::Run(format!(
                "the delays of {top} at {} still move {moved:.2}% at a step of {:.2} ps",
                corner.name,
                step * 1e12
            )));
        }
        step /= 2.0;
        halvings += 1;
        let outputs =
            spice::run_all(vec![session(step)?], 1).map_err(|e| Failure::Run(e.to_string()))?;
        coarse = fine;
        fine = delays_of(&outputs[0])?;
        moved = largest_move(&coarse, &fine)?;
    }

    // both tools by path, input edge and stage
    let mut timed = Vec::new();
    let mut stages = Vec::new();
    for stimulus in &stimuli {
        for (index, states) in &stimulus.paths {
            let path = &paths[*index];

            // the levels of the inputs that reach a side input of the path
            let reaching = side_ports(&netlist, path)?;
            let levels: Vec<String> = stimulus
                .levels
                .iter()
                .filter(|(port, _)| reaching.contains(*port))
                .map(|(port, level)| format!("{port}={}", u8::from(*level)))
                .collect();
            let sta_path = &sta_paths[index];
            let spice_path = &fine[index];

            // the output follows the input through a positive path
            if sta_path.rise_output_rises != states.positive
                || sta_path.fall_output_rises != !states.positive
            {
                return Err(Failure::Run(format!(
                    "OpenSTA times {} with output edges {sta_path:?}, but the levels make the \
                     path {}",
                    path.name(),
                    if states.positive {
                        "positive"
                    } else {
                        "negative"
                    }
                )));
            }
            let edges = [
                (true, sta_path.rise, sta_path.merged_rise, spice_path.rise),
                (false, sta_path.fall, sta_path.merged_fall, spice_path.fall),
            ];
            for (rising_input, sta_delay, merged, spice_delay) in edges {
                timed.push(DesignTimed {
                    path: path.name(),
                    rising_input,
                    output_rises: rising_input == states.positive,
                    levels: if levels.is_empty() {
                        "none".to_string()
                    } else {
                        levels.join(" ")
                    },
                    sta: sta_delay,
                    merged,
                    ngspice: spice_delay,
                    side_swing: spice_path.side_swing,
                });
            }
            let stage_edges = [
                (true, &sta_path.stages_rise, &spice_path.stages_rise),
                (false, &sta_path.stages_fall, &spice_path.stages_fall),
            ];
            for (rising_input, sta_stages, spice_stages) in stage_edges {
                if sta_stages.len() != path.stages.len() || spice_stages.len() != path.stages.len()
                {
                    return Err(Failure::Run(format!(
                        "{} has {} stages, OpenSTA times {} and ngspice {}",
                        path.name(),
                        path.stages.len(),
                        sta_stages.len(),
                        spice_stages.len()
                    )));
                }
                let mut into_rises = rising_input;
                for (number, stage) in path.stages.iter().enumerate() {
                    let out_rises = into_rises == states.states[number].positive;
                    stages.push(StageTimed {
                        path: path.name(),
                        rising_input,
                        stage: number,
                        instance: stage.instance.clone(),
                        cell: netlist.instance(&stage.instance)?.cell.name.to_string(),
                        pin: stage.pin.clone(),
                        output_rises: out_rises,
                        sta: sta_stages[number],
                        ngspice: spice_stages[number],
                        glitched: spice_path.glitched(),
                    });
                    into_rises = out_rises;
                }
            }
        }
    }
    Ok(DesignResult {
        source: source.clone(),
        cells: mapped.cells,
        choices,
        paths,
        timed,
        stages,
        warnings,
        step,
        move_pct: moved,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Fails when two designs give a path the same name, because the pending list keys a path by
/// its name alone.
pub fn check_names(designs: &[DesignResult]) -> Result<(), Failure> {
    let mut seen: BTreeMap<String, &str> = BTreeMap::new();
    for design in designs {
        for path in &design.paths {
            if let Some(other) = seen.insert(path.name(), &design.source.top) {
                return Err(Failure::Input(format!(
                    "the designs {other} and {} both have a path {}",
                    design.source.top,
                    path.name()
                )));
            }
        }
    }
    Ok(())
}

/// `wulex bench design`: the mapped designs at one corner, or with `full` at all three, timed
/// with Wulex's library of the corner from the folder `libraries`.
pub fn design(
    inputs: &BenchInputs,
    options: &DriverOptions,
    set_path: &Path,
    libraries: &Path,
    sources: &[DesignSource],
) -> Result<(), Failure> {
    let set = TimingSet::read(set_path)?;
    let corners = run_corners(options)?;
    let rows = pending::read(&inputs.pending)?;
    for source in sources {
        if !source.rtl.is_file() {
            return Err(Failure::Input(format!(
                "can't read the design {}",
                source.rtl.display()
            )));
        }
    }
    let own_libraries = corners
        .iter()
        .map(|corner| own_library(libraries, corner, "design"))
        .collect::<Result<Vec<_>, _>>()?;

    let mut results = Vec::new();
    let mut faults = Vec::new();
    for (corner, liberty) in corners.into_iter().zip(&own_libraries) {
        let listed = listed_paths(&rows, corner.name)?;
        let before = spice::tally();
        let mut designs = Vec::new();
        for source in sources {
            let folder = inputs
                .build
                .join("design")
                .join(corner.name)
                .join(&source.top);
            let result = run_design(
                corner,
                &options.kit,
                liberty,
                source,
                &source.set(&set),
                inputs.jobs,
                &folder,
            )?;
            println!(
                "design {} {}: {} path edges in {:.0} s, results in {}",
                corner.name,
                source.top,
                result.timed.len(),
                result.seconds,
                folder.display()
            );
            designs.push(result);
        }
        check_names(&designs)?;
        let timed: Vec<DesignTimed> = designs.iter().flat_map(|d| d.timed.clone()).collect();
        let verdict = judge_design(&timed, &listed)?;
        let result = CornerDesigns {
            corner,
            designs,
            verdict,
        };
        println!("design {}: {}", corner.name, spice::tally().since(before));
        print!("{}", design_lines(&result));
        write_result(
            &inputs
                .build
                .join("design")
                .join(corner.name)
                .join("stages.csv"),
            &stages_csv(&result),
        )?;
        faults.extend(result.fault());
        results.push(result);
    }

    let report = design_report(&results, sources, &set, &inputs.command);
    finish(
        &inputs.build,
        "design",
        &report,
        inputs.report.as_ref(),
        &faults,
    )
}

/// Stage of the largest error over the stages whose ngspice delay is positive, because the
/// error of a stage that crosses at or before its input has no meaning in percent, and whose
/// path held its side inputs.
pub fn worst_stage<'a>(stages: impl Iterator<Item = &'a StageTimed>) -> Option<&'a StageTimed> {
    stages
        .filter(|stage| stage.ngspice > 0.0 && !stage.glitched)
        .max_by(|a, b| a.error_pct().abs().total_cmp(&b.error_pct().abs()))
}

/// Figures of one corner as `name = value` lines for signoff.
pub fn design_lines(result: &CornerDesigns) -> String {
    let mut text = String::new();
    if let Some(worst) = result.verdict.worst {
        writeln!(text, "path_worst_error_pct = {:.4}", worst.abs()).unwrap();
    }
    let merged = effort::worst(result.timed().map(DesignTimed::merged_error_pct));
    if let Some(merged) = merged {
        writeln!(text, "path_merged_worst_error_pct = {:.4}", merged.abs()).unwrap();
    }
    writeln!(text, "paths_judged = {}", result.verdict.judged).unwrap();
    writeln!(text, "paths_timed = {}", result.timed().count()).unwrap();
    let false_paths: usize = result.designs.iter().map(DesignResult::false_paths).sum();
    writeln!(text, "false_paths = {false_paths}").unwrap();
    let unsensitised: usize = result.designs.iter().map(|d| d.unsensitised().len()).sum();
    writeln!(text, "unsensitised_pairs = {unsensitised}").unwrap();
    if let Some(stage) = worst_stage(result.stages()) {
        writeln!(
            text,
            "stage_worst_error_pct = {:.4}",
            stage.error_pct().abs()
        )
        .unwrap();
    }
    writeln!(text, "stages_timed = {}", result.stages().count()).unwrap();
    let early = result.stages().filter(|stage| stage.ngspice <= 0.0).count();
    writeln!(text, "stages_not_positive = {early}").unwrap();
    let glitched = result.timed().filter(|t| t.glitched()).count();
    writeln!(text, "glitched_path_edges = {glitched}").unwrap();
    let swing = result
        .timed()
        .filter(|t| !t.glitched())
        .map(|t| t.side_swing)
        .fold(0.0, f64::max);
    writeln!(text, "side_swing_worst_pct = {:.3}", 100.0 * swing).unwrap();
    let warnings: usize = result.designs.iter().map(|d| d.warnings.len()).sum();
    writeln!(text, "sta_warnings = {warnings}").unwrap();
    let step = result.designs.iter().map(|d| d.step).fold(0.0, f64::max);
    let moved = result
        .designs
        .iter()
        .map(|d| d.move_pct)
        .fold(0.0, f64::max);
    writeln!(text, "step_ps = {:.3}", step * 1e12).unwrap();
    writeln!(text, "step_move_pct = {moved:.4}").unwrap();
    for (path, error) in &result.verdict.left_out {
        writeln!(text, "path_listed_error_pct_{path} = {error:.4}").unwrap();
    }
    text
}

/// Every stage of a corner as CSV.
pub fn stages_csv(result: &CornerDesigns) -> String {
    let mut text = String::from(
        "design,path,input_edge,stage,instance,cell,pin,output_edge,opensta_ps,ngspice_ps,error_pct,glitched\n",
    );
    for design in &result.designs {
        for stage in &design.stages {
            writeln!(
                text,
                "{},{},{},{},{},{},{},{},{:.3},{:.3},{:.3},{}",
                design.source.top,
                stage.path,
                edge(stage.rising_input),
                stage.stage,
                stage.instance,
                stage.cell,
                stage.pin,
                edge(stage.output_rises),
                stage.sta * 1e12,
                stage.ngspice * 1e12,
                stage.error_pct(),
                u8::from(stage.glitched)
            )
            .unwrap();
        }
    }
    text
}

/// Stage errors of a corner by cell and output edge: count, mean and worst (%).
pub fn stage_summary(result: &CornerDesigns) -> BTreeMap<(String, bool), (usize, f64, f64)> {
    let mut summary: BTreeMap<(String, bool), (usize, f64, f64)> = BTreeMap::new();
    for stage in result.stages() {
        let error = stage.error_pct();
        let entry = summary
            .entry((stage.cell.clone(), stage.output_rises))
            .or_insert((0, 0.0, 0.0));
        entry.0 += 1;
        entry.1 += error;
        if error.abs() > entry.2.abs() {
            entry.2 = error;
        }
    }
    for entry in summary.values_mut() {
        entry.1 /= entry.0 as f64;
    }
    summary
}

/// Short report of the design paths of every corner that was run.
pub fn design_report(
    results: &[CornerDesigns],
    sources: &[DesignSource],
    set: &TimingSet,
    command: &str,
) -> String {
    let mut text = String::from("# Design paths\n\n");
    text.push_str(&crate::report::run_line("bench design", command));
    let named: Vec<String> = sources
        .iter()
        .map(|source| format!("{} (top {})", source.rtl.display(), source.top))
        .collect();
    writeln!(
        text,
        "\nYosys maps {} to Wulex's library of each corner, and ngspice simulates the mapped \
         netlist with the kit's transistor netlists of its cells. OpenSTA lists up to \
         {MOST_PATHS} paths of each input and output pair. The latest of them that some levels of \
         the other inputs sensitise statically is timed for both input edges, with the other \
         inputs held at those levels, by case analysis in OpenSTA and by sources in ngspice. SAT \
         queries (the splr solver) find the levels, first with the cones of the side inputs free \
         of reconvergence, or prove that none exist. Each path of later arrival that no levels \
         sensitise is a false path, named below and never timed. The tables name the levels of \
         the inputs that reach a side input of the path, the others being held too. Each \
         design's section gives its input ramp and output load. Errors are \
         (OpenSTA - ngspice)/ngspice, from the input's 50% to the output's 50%.\n\n\
         OpenSTA's delay calculation merges into each pin the slews of the conditional arcs that \
         case analysis disables, so the timing script disables those arcs with \
         `set_disable_timing` and times each path again. The judged delay is the second. The \
         last two columns give the delay with case analysis alone, which is recorded. The same \
         ngspice session gives the 50% crossing of every net along a path, and each stage's delay \
         from its input net to its output net is set against OpenSTA's arc delay on that path, \
         which is recorded. Every net along a path must cross mid-rail exactly once after each \
         edge. The side swing is the largest excursion of a side input along the path from its \
         held level, in percent of the supply. A side input that swings past mid-rail is a static \
         hazard, and that path edge is reported and not judged.",
        named.join(", ")
    )
    .unwrap();
    for result in results {
        let corner = result.corner;
        let worst = result
            .verdict
            .worst
            .map(|w| format!("{:.2}%", w.abs()))
            .unwrap_or_else(|| "none".to_string());
        let stage_worst = worst_stage(result.stages())
            .map(|s| {
                format!(
                    "{:+.2}% ({} {}/{} on {}, {} input)",
                    s.error_pct(),
                    s.cell,
                    s.instance,
                    s.pin,
                    s.path,
                    edge(s.rising_input)
                )
            })
            .unwrap_or_else(|| "none".to_string());
        writeln!(
            text,
            "\n## Corner {} ({}, {} V, {} C)\n\nThe worst path error is {worst} over {} judged \
             edges, and the worst stage error is {stage_worst} over {} stages.\n",
            corner.name,
            corner.process,
            corner.vdd,
            corner.temp,
            result.verdict.judged,
            result.stages().count()
        )
        .unwrap();
        for (path, error) in &result.verdict.left_out {
            writeln!(
                text,
                "{path} is left out by the pending list ({error:+.2}%).\n"
            )
            .unwrap();
        }
        for design in &result.designs {
            design_section(&mut text, design, &design.source.set(set));
        }

        // stage errors by cell
        text.push_str(
            "\n### Stage errors by cell\n\n| cell | output edge | stages | mean error | worst \
             error |\n|---|---|---|---|---|\n",
        );
        for ((cell, rises), (count, mean, worst)) in stage_summary(result) {
            writeln!(
                text,
                "| {cell} | {} | {count} | {mean:+.2}% | {worst:+.2}% |",
                edge(rises)
            )
            .unwrap();
        }
    }
    text
}

/// The section of one design at one corner.
fn design_section(text: &mut String, design: &DesignResult, set: &TimingSet) {
    let cells: Vec<String> = design
        .cells
        .iter()
        .map(|(cell, count)| format!("{count} {cell}"))
        .collect();
    writeln!(
        text,
        "### {} ({})\n\nEach input ramps linearly over {:.1} ps (an input slew of {:.1} ps), and \
         each output drives {} fF. The mapped netlist holds {}. {} input and output pairs, {} \
         paths timed, {} edges in {:.0} s, {} false paths and {} pairs without a sensitised path. OpenSTA printed \
         {} warnings. The kept ngspice session has a largest step of {:.1} ps, and no delay moved \
         more than {:.3}% from the session at twice that step.\n",
        design.source.top,
        design.source.rtl.display(),
        set.ramp_ps,
        set.slew_ns() * 1e3,
        set.load_ff,
        cells.join(", "),
        design.choices.len(),
        design.paths.len(),
        design.timed.len(),
        design.seconds,
        design.false_paths(),
        design.unsensitised().len(),
        design.warnings.len(),
        design.step * 1e12,
        design.move_pct
    )
    .unwrap();

    // false paths and pairs without a sensitised path
    let stages_of = |candidate: &Candidate| {
        candidate
            .path
            .stages
            .iter()
            .map(|stage| format!("{}/{}", stage.instance, stage.pin))
            .collect::<Vec<_>>()
            .join(" ")
    };
    if design.false_paths() > 0 {
        text.push_str(
            "| pair | false path through | OpenSTA arrival (ps) | timed instead (ps) |\n\
             |---|---|---|---|\n",
        );
        for choice in &design.choices {
            let instead = choice
                .timed
                .as_ref()
                .map_or("none".to_string(), |c| format!("{:.1}", c.arrival * 1e12));
            for candidate in &choice.false_paths {
                writeln!(
                    text,
                    "| {} | {} | {:.1} | {instead} |",
                    choice.name(),
                    stages_of(candidate),
                    candidate.arrival * 1e12
                )
                .unwrap();
            }
        }
        text.push('\n');
    }
    for choice in design.unsensitised() {
        writeln!(
            text,
            "No levels of the other inputs sensitise any of the {} paths that OpenSTA lists for {}.\n",
            choice.listed,
            choice.name()
        )
        .unwrap();
    }

    for timed in design.timed.iter().filter(|t| t.glitched()) {
        writeln!(
            text,
            "A side input of {} swung {:.0}% of the supply away from its held level with the {} \
             input in ngspice, a static hazard, so that edge is not judged.\n",
            timed.path,
            100.0 * timed.side_swing,
            edge(timed.rising_input)
        )
        .unwrap();
    }
    text.push_str(
        "| path | input edge | output edge | side levels | OpenSTA (ps) | ngspice (ps) | error \
         | OpenSTA, merged slews (ps) | error | side swing |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
    );
    for timed in &design.timed {
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} | {:.1} | {:+.2}% | {:.1} | {:+.2}% | {:.1}% |",
            timed.path,
            edge(timed.rising_input),
            edge(timed.output_rises),
            timed.levels,
            timed.sta * 1e12,
            timed.ngspice * 1e12,
            timed.error_pct(),
            timed.merged * 1e12,
            timed.merged_error_pct(),
            100.0 * timed.side_swing
        )
        .unwrap();
    }
    text.push('\n');
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mapping::timing::{read_listing, stimuli_tcl};

    fn timed(path: &str, rising_input: bool, error_pct: f64) -> DesignTimed {
        DesignTimed {
            path: path.to_string(),
            rising_input,
            output_rises: rising_input,
            levels: "b=1".to_string(),
            sta: 100e-12 * (1.0 + error_pct / 100.0),
            merged: 100e-12 * (1.0 + error_pct / 100.0),
            ngspice: 100e-12,
            side_swing: 0.02,
        }
    }

    fn listing(text: &str, corner: &str) -> Result<BTreeMap<String, String>, Failure> {
        listed_paths(&pending::parse(text).unwrap(), corner)
    }

    #[test]
    fn listed_path_is_left_out_until_it_passes() {
        let listed = listing(
            "design_path:sel_0-flag/slow  reads +12.5% for the falling input\n",
            "slow",
        )
        .unwrap();
        let list = [timed("a-y", true, 2.0), timed("sel_0-flag", false, 12.5)];
        let verdict = judge_design(&list, &listed).unwrap();
        assert_eq!(verdict.judged, 1);
        assert_eq!(verdict.left_out.len(), 1);
        assert_eq!(verdict.left_out[0].0, "sel_0-flag");
        assert!((verdict.left_out[0].1 - 12.5).abs() < 1e-9);
        // an edge whose side input glitched past mid-rail is left out of the figure
        let glitch = DesignTimed {
            side_swing: 0.51,
            ..timed("b-y", true, 30.0)
        };
        let verdict = judge_design(&[timed("a-y", true, 2.0), glitch.clone()], &BTreeMap::new());
        assert_eq!(verdict.unwrap().judged, 1);
        let held = DesignTimed {
            side_swing: 0.49,
            ..glitch
        };
        let verdict = judge_design(&[timed("a-y", true, 2.0), held], &BTreeMap::new()).unwrap();
        assert_eq!(verdict.judged, 2);
        assert!((verdict.worst.unwrap() - 30.0).abs() < 1e-9);

        let recovered = [timed("sel_0-flag", false, 4.0)];
        let error = judge_design(&recovered, &listed).unwrap_err().to_string();
        assert!(error.contains("remove its pending row"), "{error}");
        assert!(judge_design(&[timed("a-y", true, 2.0)], &listed).is_err());
        for text in [
            "design_path:sel_0-flag  reads +12.5%\n",
            "design_path:sel_0-flag/nokit  reads +12.5%\n",
            "design_path:sel_0-flag/slow  reads high\n",
        ] {
            assert!(listing(text, "slow").is_err(), "{text}");
        }
    }

    fn spice_path(rise: f64, fall: f64, stage: f64) -> SpicePath {
        SpicePath {
            rise,
            fall,
            stages_rise: vec![100e-12, stage],
            stages_fall: vec![100e-12, 100e-12],
            side_swing: 0.0,
        }
    }

    #[test]
    fn step_move_is_the_largest_of_every_delay() {
        let sessions = |rise: f64, fall: f64, stage: f64| {
            BTreeMap::from([
                (0, spice_path(100e-12, 100e-12, 100e-12)),
                (3, spice_path(rise, fall, stage)),
            ])
        };
        let fine = sessions(200e-12, 300e-12, 50e-12);
        for (coarse, expected) in [
            (sessions(202e-12, 300e-12, 50e-12), 1.0),
            (sessions(200e-12, 297e-12, 50e-12), 1.0),
            // a stage moves against its path's delay of the same edge, whatever its sign
            (sessions(200e-12, 300e-12, 51e-12), 0.5),
            (sessions(200e-12, 300e-12, 47e-12), 1.5),
        ] {
            let moved = largest_move(&coarse, &fine).unwrap();
            assert!((moved - expected).abs() < 1e-9, "{moved}");
        }
        assert!(largest_move(&BTreeMap::new(), &BTreeMap::new()).is_err());
        let short = BTreeMap::from([(0, spice_path(1e-10, 1e-10, 1e-10))]);
        assert!(largest_move(&short, &fine).is_err());
        let mut fewer = sessions(200e-12, 300e-12, 50e-12);
        fewer.get_mut(&3).unwrap().stages_rise.pop();
        assert!(largest_move(&fewer, &fine).is_err());
        let early = sessions(200e-12, 300e-12, -10e-12);
        let moved = largest_move(&sessions(200e-12, 300e-12, -12e-12), &early).unwrap();
        assert!((moved - 1.0).abs() < 1e-9, "{moved}");
    }

    fn stage(error_pct: f64, ngspice: f64) -> StageTimed {
        StageTimed {
            path: "a-y".to_string(),
            rising_input: true,
            stage: 0,
            instance: "u1".to_string(),
            cell: "sg13g2_inv_1".to_string(),
            pin: "A".to_string(),
            output_rises: false,
            sta: ngspice * (1.0 + error_pct / 100.0),
            ngspice,
            glitched: false,
        }
    }

    #[test]
    fn worst_stage_is_the_largest_error_of_either_sign() {
        let (small, large) = (stage(3.0, 50e-12), stage(-5.0, 60e-12));
        for stages in [
            [small.clone(), large.clone()],
            [large.clone(), small.clone()],
        ] {
            let worst = worst_stage(stages.iter()).unwrap();
            assert!((worst.error_pct() + 5.0).abs() < 1e-9);
        }

        // a stage that crosses before its input is left out of the percent figure
        let early = StageTimed {
            sta: 5e-12,
            ..stage(0.0, -2e-12)
        };
        let both = [early.clone(), small.clone()];
        let worst = worst_stage(both.iter()).unwrap();
        assert!((worst.error_pct() - 3.0).abs() < 1e-9);
        assert!(worst_stage([early].iter()).is_none());
    }

    fn pairs(text: &str) -> Vec<Pair> {
        read_listing(text).unwrap()
    }

    fn through(choice: &Choice) -> Option<&str> {
        choice
            .timed
            .as_ref()
            .map(|candidate| candidate.path.stages[0].instance.as_str())
    }

    #[test]
    fn false_worst_path_gives_way_to_the_next() {
        let listing = pairs("a y 0.5 u1/A u3/A\na y 0.4 u2/A u3/B\n");
        let choices = choose(&listing, |path| Ok(path.stages[0].instance == "u2")).unwrap();
        assert_eq!(through(&choices[0]), Some("u2"));
        assert_eq!(choices[0].false_paths.len(), 1);
        assert_eq!(choices[0].false_paths[0].path.stages[0].instance, "u1");
        assert_eq!(choices[0].name(), "a-y");
    }

    #[test]
    fn pair_without_a_sensitised_path_is_kept_with_its_false_paths() {
        let listing = pairs("a y 0.5 u1/A u3/A\na y 0.4 u2/A u3/B\nb y 0.2 u3/B\n");
        let choices = choose(&listing, |path| Ok(path.input == "b")).unwrap();
        assert_eq!(through(&choices[0]), None);
        assert_eq!(choices[0].false_paths.len(), 2);
        assert_eq!(choices[0].listed, 2);
        assert_eq!(through(&choices[1]), Some("u3"));
        let failing = choose(&listing, |_| Err(Failure::Run("garbled netlist".into())));
        assert!(failing.is_err());
    }

    #[test]
    fn latest_sensitised_path_is_timed_in_either_order() {
        for text in [
            "a y 0.5 u1/A u3/A\na y 0.4 u2/A u3/B\n",
            "a y 0.4 u2/A u3/B\na y 0.5 u1/A u3/A\n",
        ] {
            let mut listing = pairs(text);

            // reverse the second list, because the choice must not rely on the listed order
            if text.starts_with("a y 0.4") {
                listing[0].candidates.reverse();
            }
            let choices = choose(&listing, |_| Ok(true)).unwrap();
            assert_eq!(through(&choices[0]), Some("u1"), "{text}");
            assert!(choices[0].false_paths.is_empty());
        }
    }

    #[test]
    fn own_slew_and_load_replace_the_timing_sets() {
        let set = set();
        let own = design_sources(None, None);

        // the pin-loaded paths: 50 ps of slew is a ramp of 83.3 ps, and 1 fF on every output
        let pin_loaded = own[2].set(&set);
        assert!(
            (pin_loaded.ramp_ps - 50.0 / 0.6).abs() < 1e-9,
            "{}",
            pin_loaded.ramp_ps
        );
        assert!((pin_loaded.slew_ns() - 0.05).abs() < 1e-12);
        assert_eq!(pin_loaded.load_ff, 1.0);

        // the other designs keep the timing set's 100 ps ramp and 10 fF
        let mapping = own[0].set(&set);
        assert_eq!(
            (mapping.ramp_ps, mapping.load_ff),
            (set.ramp_ps, set.load_ff)
        );
        assert_eq!((set.ramp_ps, set.load_ff), (100.0, 10.0));

        // the project design given by name keeps its own; the same top in another file does not
        let given = design_sources(Some(Path::new(PIN_LOADED.0)), Some(PIN_LOADED.1));
        assert_eq!(given[0].load, PIN_LOADED.2);
        let dotted = format!("./{}", PIN_LOADED.0);
        let given = design_sources(Some(Path::new(&dotted)), Some(PIN_LOADED.1));
        assert_eq!(given[0].load, PIN_LOADED.2);
        let given = design_sources(Some(Path::new(PIN_LOADED.0)), Some("other_top"));
        assert_eq!(given[0].load, None);
        let copied = design_sources(
            Some(Path::new("copy/pin_loaded_paths.v")),
            Some(PIN_LOADED.1),
        );
        assert_eq!(copied[0].load, None);
    }

    #[test]
    fn default_designs_are_the_project_three() {
        let own = design_sources(None, None);
        assert_eq!(own.len(), 3);
        assert_eq!(own[1].top, "ripple_adder");
        assert_eq!((own[0].load, own[1].load), (None, None));
        assert_eq!(own[2].load, PIN_LOADED.2);
        let given = design_sources(Some(Path::new("adder.v")), Some("adder"));
        assert_eq!(
            given,
            vec![DesignSource {
                rtl: PathBuf::from("adder.v"),
                top: "adder".to_string(),
                load: None,
            }]
        );
        assert_eq!(design_sources(Some(Path::new("adder.v")), None)[0].top, TOP);
        assert_eq!(
            design_sources(None, Some("other"))[0].rtl,
            PathBuf::from(DESIGN)
        );
    }

    // a into nand2 A with b on B, then an inverter: y = a & b
    const JSON: &str = r#"{"modules": {"mapping_design": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "y": {"direction": "output", "bits": [4]}
        },
        "cells": {
            "u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
            "u2": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [4]}}
        },
        "netnames": {}
    }}}"#;

    fn small() -> (Netlist, Vec<DesignPath>, Vec<Stimulus>) {
        let netlist = Netlist::parse(JSON, TOP).unwrap();
        let paths = vec![
            read_listing("a y 0.1 u1/A u2/A\n").unwrap()[0].candidates[0]
                .path
                .clone(),
        ];
        let stimuli = stimuli(&netlist, &paths).unwrap();
        (netlist, paths, stimuli)
    }

    fn set() -> TimingSet {
        TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap()
    }

    #[test]
    fn deck_holds_the_side_inputs_and_follows_the_sense() {
        let (netlist, paths, stimuli) = small();
        assert_eq!(stimuli[0].levels, BTreeMap::from([("b".to_string(), true)]));
        let setup = crate::cells::setup();
        let spec_with = |windows: &[f64], step: f64| {
            design_spec(
                Path::new("run"),
                &setup,
                Path::new("/run/design.sp"),
                &netlist,
                &paths,
                &stimuli,
                windows,
                &set(),
                step,
            )
        };
        let spec = spec_with(&[2e-9], 8e-12).unwrap();
        let deck = &spec.deck;
        assert!(
            deck.contains("Va a 0 pwl(0 {low_a} {t1} {low_a} {t1+ramp} {high_a}"),
            "{deck}"
        );
        assert!(
            deck.contains("alterparam low_a=0e0\nalterparam high_a=1.2e0\n"),
            "{deck}"
        );
        assert!(
            deck.contains("alterparam low_b=1.2e0\nalterparam high_b=1.2e0\n"),
            "{deck}"
        );
        assert!(
            deck.contains("Xdesign a b y vdd mapping_design\n"),
            "{deck}"
        );
        assert!(
            deck.contains("Cload_y y 0 1.0000000000000002e-14\n"),
            "{deck}"
        );
        // the path is positive, so the output rises after the rising input
        assert!(
            deck.contains("trig v(a) val=6e-1 rise=1 targ v(y) val=6e-1 rise=1"),
            "{deck}"
        );
        assert!(deck.contains("trig v(a) val=6e-1 fall=1 targ v(y) val=6e-1 fall=1"));
        assert!(deck.contains("tran 8e-12 4.1e-9 0 8e-12\n"), "{deck}");

        // the nand2 stage falls after the rising input, and the inverter rises after it
        assert!(
            deck.contains("meas tran stage_rise_0_0 trig v(a) val=6e-1 rise=1 targ v(xdesign.n5) val=6e-1 fall=1\n"),
            "{deck}"
        );
        assert!(
            deck.contains("meas tran stage_fall_0_0 trig v(a) val=6e-1 fall=1 targ v(xdesign.n5) val=6e-1 rise=1\n"),
            "{deck}"
        );
        assert!(
            deck.contains("meas tran stage_rise_0_1 trig v(xdesign.n5) val=6e-1 fall=1 targ v(y) val=6e-1 rise=1\n"),
            "{deck}"
        );
        assert!(
            deck.contains("meas tran last_0_1 when v(y)=6e-1 cross=last\n"),
            "{deck}"
        );
        assert!(
            deck.contains("meas tran side_low_0_0 min v(b) from=1e-10 to="),
            "{deck}"
        );
        assert_eq!(spec.required.len(), 1 + 5 + 2 * 5 + 2);
        assert!(!deck.contains("$["));

        assert!(spec_with(&[2e-9], 200e-12).is_err());
        assert!(spec_with(&[], 8e-12).is_err());
    }

    #[test]
    fn long_print_lists_are_split() {
        let names: Vec<String> = (0..=PRINTED_PER_LINE)
            .map(|n| format!("rise_{n}"))
            .collect();
        let text = print_lines(&names);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 2);
        assert_eq!(lines[0].split_whitespace().count(), 1 + PRINTED_PER_LINE);
        assert_eq!(lines[1], format!("print rise_{PRINTED_PER_LINE}"));
        assert_eq!(print_lines(&names[..PRINTED_PER_LINE]).lines().count(), 1);
        assert_eq!(print_lines(&[]), "");
    }

    #[test]
    fn stimuli_read_as_a_tcl_list() {
        let (_, paths, stimuli) = small();
        assert_eq!(
            stimuli_tcl(&stimuli, &paths),
            "set stimuli {\n  {{a} {{b} 1} {{0 {y} {u1/A u2/A}}}}\n}\n"
        );
    }

    fn run_values(middle: f64, crossings: [f64; 3]) -> RunOutput {
        side_values(middle, crossings, 1.15)
    }

    fn side_values(middle: f64, crossings: [f64; 3], side_low: f64) -> RunOutput {
        let [first, second, last] = crossings;
        crate::cells::output(&[
            ("side_high_0_0", 1.21),
            ("side_low_0_0", side_low),
            ("supply", 1.2),
            ("rise_0", 80e-12),
            ("fall_0", 70e-12),
            ("start_0", 0.0),
            ("middle_0", middle),
            ("end_0", 0.0),
            ("stage_rise_0_0", 30e-12),
            ("stage_fall_0_0", 35e-12),
            ("first_0_0", 0.2e-9),
            ("second_0_0", 2.2e-9),
            ("last_0_0", 2.2e-9),
            ("stage_rise_0_1", 50e-12),
            ("stage_fall_0_1", 35e-12),
            ("first_0_1", first),
            ("second_0_1", second),
            ("last_0_1", last),
        ])
    }

    #[test]
    fn output_that_never_settles_fails() {
        let (netlist, paths, stimuli) = small();
        let once = [0.25e-9, 2.25e-9, 2.25e-9];
        let delays = design_delays(
            &run_values(1.2, once),
            &netlist,
            &paths,
            &stimuli,
            &[2e-9],
            1.2,
        )
        .unwrap();
        assert_eq!(
            delays[&0],
            SpicePath {
                rise: 80e-12,
                fall: 70e-12,
                stages_rise: vec![30e-12, 50e-12],
                stages_fall: vec![35e-12, 35e-12],
                side_swing: (1.2 - 1.15) / 1.2,
            }
        );
        assert!(!delays[&0].glitched());

        // b, held high on the nand2's B, dips below mid-rail
        let dipped = side_values(1.2, once, 0.55);
        let delays = design_delays(&dipped, &netlist, &paths, &stimuli, &[2e-9], 1.2).unwrap();
        assert!(delays[&0].glitched());
        let cut = crate::cells::output(&[("supply", 1.2)]);
        assert!(design_delays(&cut, &netlist, &paths, &stimuli, &[2e-9], 1.2).is_err());
        for middle in [1.1875, 0.0] {
            assert!(design_delays(
                &run_values(middle, once),
                &netlist,
                &paths,
                &stimuli,
                &[2e-9],
                1.2
            )
            .is_err());
        }
    }

    #[test]
    fn net_that_crosses_more_than_once_fails() {
        let (netlist, paths, stimuli) = small();
        for crossings in [
            // a glitch after the first edge, after the second, and no crossing at the first
            [0.25e-9, 0.3e-9, 2.25e-9],
            [0.25e-9, 2.25e-9, 2.4e-9],
            [2.25e-9, 2.4e-9, 2.4e-9],
        ] {
            let error = design_delays(
                &run_values(1.2, crossings),
                &netlist,
                &paths,
                &stimuli,
                &[2e-9],
                1.2,
            )
            .unwrap_err()
            .to_string();
            assert!(error.contains("stage 1 of path 0"), "{error}");
        }
    }
}
