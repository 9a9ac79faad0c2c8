// Paths of the mapped design

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::drivers::{run_corners, DriverOptions};
use super::paths::{judge_errors, listed_items, own_library, TimingSet, Verdict};
use super::{clear_folder, finish, write_result, BenchInputs};
use crate::cells::{check_settled, check_supply, deck_setup};
use crate::drivers::{Corner, Kit};
use crate::effort;
use crate::error::Failure;
use crate::mapping::netlist::{check_spice, Netlist};
use crate::mapping::sensitise::{stimuli, DesignPath, Stimulus};
use crate::mapping::timing::{list_paths, time_paths, Conditions, MappedDesign, StaPath};
use crate::mapping::yosys::map_design;
use crate::pending;
use crate::spice::{self, kit_spec, printed, render, DeckSetup, RunOutput, RunSpec};

const DESIGN_TEMPLATE: &str = include_str!("../../decks/design_path.sp");

/// The design that Yosys maps, and its top module.
pub const DESIGN: &str = "tests/cases/mapping_design.v";
pub const TOP: &str = "mapping_design";

/// Prefix of a pending key that leaves one design path out at one corner:
/// `design_path:PATH/CORNER`, for example `design_path:sel_0-flag/slow`.
pub const DESIGN_PREFIX: &str = "design_path:";

/// Largest step of the first ngspice session, halved until no delay moves 1% or more.
pub const FIRST_STEP: f64 = 16e-12;
pub const SETTLED_MOVE_PCT: f64 = 1.0;
pub const MOST_HALVINGS: usize = 4;

/// Start of the rising edge of each stimulus.
const EDGE_AT: f64 = 100e-12;

/// ngspice delays of one path by the input's edge (s).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SpicePath {
    pub rise: f64,
    pub fall: f64,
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
}

impl DesignTimed {
    pub fn error_pct(&self) -> f64 {
        effort::error_pct(self.sta, self.ngspice)
    }

    pub fn merged_error_pct(&self) -> f64 {
        effort::error_pct(self.merged, self.ngspice)
    }
}

/// Paths that the pending list leaves out at `corner`, with their keys.
pub fn listed_paths(
    rows: &[pending::Row],
    corner: &str,
) -> Result<BTreeMap<String, String>, Failure> {
    listed_items(rows, corner, DESIGN_PREFIX)
}

/// Worst error over the path edges not listed, with the listed paths' errors.
pub fn judge_design(
    timed: &[DesignTimed],
    listed: &BTreeMap<String, String>,
) -> Result<Verdict, Failure> {
    let errors: Vec<(&str, f64)> = timed
        .iter()
        .map(|t| (t.path.as_str(), t.error_pct()))
        .collect();
    judge_errors(&errors, listed)
}

/// Everything the design paths found at one corner.
#[derive(Debug, Clone)]
pub struct DesignResult {
    pub corner: &'static Corner,
    pub cells: BTreeMap<String, usize>,
    pub paths: Vec<DesignPath>,
    pub timed: Vec<DesignTimed>,
    pub verdict: Verdict,
    pub warnings: Vec<String>,
    /// Largest step of the kept ngspice session, and the largest move of any delay from the
    /// session at twice the step (%)
    pub step: f64,
    pub move_pct: f64,
    pub seconds: f64,
}

impl DesignResult {
    /// Why the corner fails although every run finished: OpenSTA warnings.
    pub fn fault(&self) -> Option<String> {
        (!self.warnings.is_empty()).then(|| {
            format!(
                "{} OpenSTA warnings on the mapped design at {}, the first: {}",
                self.warnings.len(),
                self.corner.name,
                self.warnings[0]
            )
        })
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
    Ok(0.5e-9 + 4.0 * longest)
}

/// Names that the deck prints for path `index`.
fn names(index: usize) -> [String; 5] {
    ["rise", "fall", "start", "middle", "end"].map(|name| format!("{name}_{index}"))
}

/// Node of the design's inputs and outputs in the deck, from its Verilog name.
fn node(netlist: &Netlist, port: &str) -> Result<String, Failure> {
    Ok(netlist.node(netlist.port(port)?))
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
            let out = node(netlist, &paths[*index].output)?;
            let (after_rise, after_fall) = if states.positive {
                ("rise", "fall")
            } else {
                ("fall", "rise")
            };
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
        }
        writeln!(lines, "print {}", printed_names.join(" ")).unwrap();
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

/// ngspice delays of every path of the stimuli, after the supply and settling checks.
pub fn design_delays(
    output: &RunOutput,
    stimuli: &[Stimulus],
    vdd: f64,
) -> Result<BTreeMap<usize, SpicePath>, Failure> {
    check_supply(output, vdd)?;
    let mut delays = BTreeMap::new();
    for stimulus in stimuli {
        for (index, states) in &stimulus.paths {
            let [rise, fall, start, middle, end] = names(*index);

            // the output starts where the low input leaves it and switches at each edge
            check_settled(output, &start, !states.positive, vdd)?;
            check_settled(output, &middle, states.positive, vdd)?;
            check_settled(output, &end, !states.positive, vdd)?;
            let path = SpicePath {
                rise: printed(output, &rise)?,
                fall: printed(output, &fall)?,
            };
            if !(path.rise > 0.0 && path.fall > 0.0) {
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

/// Largest move of any delay between two sessions, in percent of the finer one.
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
        for (a, b) in [
            (coarse_path.rise, fine_path.rise),
            (coarse_path.fall, fine_path.fall),
        ] {
            largest = largest.max(effort::error_pct(a, b).abs());
        }
    }
    Ok(largest)
}

/// Maps the design to Wulex's library of the corner and times each of its paths in OpenSTA and
/// ngspice.
#[allow(clippy::too_many_arguments)]
pub fn run_design(
    corner: &'static Corner,
    kit: &Kit,
    liberty: &Path,
    rtl: &Path,
    set: &TimingSet,
    listed: &BTreeMap<String, String>,
    jobs: usize,
    folder: &Path,
) -> Result<DesignResult, Failure> {
    let started = std::time::Instant::now();
    clear_folder(folder)?;
    std::fs::create_dir_all(folder)
        .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
    let setup = deck_setup(corner, kit, folder)?;

    // map and write the SPICE netlist
    let mapped = map_design(liberty, rtl, TOP, &folder.join("yosys"))?;
    let netlist = Netlist::read(&mapped.json, TOP)?;
    let spice_text = format!(
        "* {TOP} mapped by Yosys to {}, written by wulex\n{}",
        liberty.display(),
        netlist.spice()
    );
    check_spice(&spice_text)?;
    let netlist_file: PathBuf = folder.join(format!("{TOP}.sp"));
    write_result(&netlist_file, &spice_text)?;

    // include the netlist by its whole path, because each run starts in its own folder
    let netlist_file = netlist_file
        .canonicalize()
        .map_err(|e| Failure::Run(format!("can't read {}: {e}", netlist_file.display())))?;

    // paths and their levels, then OpenSTA's delays
    let sta_dir = folder.join("sta");
    let design = MappedDesign {
        liberty,
        verilog: &mapped.verilog,
        top: TOP,
    };
    let conditions = Conditions {
        slew_ns: set.slew_ns(),
        load_pf: set.load_ff * 1e-3,
    };
    let reported = list_paths("sta", &sta_dir, design, conditions)?;
    let paths = reported.paths;
    let mut warnings = reported.warnings;
    let stimuli = stimuli(&netlist, &paths)?;
    let (sta_paths, timing_warnings) =
        time_paths("sta", &sta_dir, design, conditions, &stimuli, &paths)?;
    warnings.extend(timing_warnings);
    let windows: Vec<f64> = stimuli
        .iter()
        .map(|stimulus| window(stimulus, &sta_paths))
        .collect::<Result<_, _>>()?;
    println!(
        "design {}: {} cells, {} paths, {} stimuli",
        corner.name,
        netlist.instances.len(),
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
    let specs = vec![session(FIRST_STEP)?, session(FIRST_STEP / 2.0)?];
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;
    let mut coarse = design_delays(&outputs[0], &stimuli, corner.vdd)?;
    let mut fine = design_delays(&outputs[1], &stimuli, corner.vdd)?;
    let mut step = FIRST_STEP / 2.0;
    let mut moved = largest_move(&coarse, &fine)?;
    let mut halvings = 1;
    while moved >= SETTLED_MOVE_PCT {
        if halvings == MOST_HALVINGS {
            return Err(Failure::Run(format!(
                "the design's delays at {} still move {moved:.2}% at a step of {:.2} ps",
                corner.name,
                step * 1e12
            )));
        }
        step /= 2.0;
        halvings += 1;
        let outputs =
            spice::run_all(vec![session(step)?], 1).map_err(|e| Failure::Run(e.to_string()))?;
        coarse = fine;
        fine = design_delays(&outputs[0], &stimuli, corner.vdd)?;
        moved = largest_move(&coarse, &fine)?;
    }

    // both tools by path and input edge
    let mut timed = Vec::new();
    for stimulus in &stimuli {
        let levels: Vec<String> = stimulus
            .levels
            .iter()
            .map(|(port, level)| format!("{port}={}", u8::from(*level)))
            .collect();
        for (index, states) in &stimulus.paths {
            let sta_path = sta_paths[index];
            let spice_path = fine[index];
            // the output follows the input through a positive path
            if sta_path.rise_output_rises != states.positive
                || sta_path.fall_output_rises != !states.positive
            {
                return Err(Failure::Run(format!(
                    "OpenSTA times {} with output edges {sta_path:?}, but the levels make the \
                     path {}",
                    paths[*index].name(),
                    if states.positive {
                        "positive"
                    } else {
                        "negative"
                    }
                )));
            }
            for (rising_input, sta_delay, merged, spice_delay) in [
                (true, sta_path.rise, sta_path.merged_rise, spice_path.rise),
                (false, sta_path.fall, sta_path.merged_fall, spice_path.fall),
            ] {
                timed.push(DesignTimed {
                    path: paths[*index].name(),
                    rising_input,
                    output_rises: rising_input == states.positive,
                    levels: levels.join(" "),
                    sta: sta_delay,
                    merged,
                    ngspice: spice_delay,
                });
            }
        }
    }
    let verdict = judge_design(&timed, listed)?;
    Ok(DesignResult {
        corner,
        cells: mapped.cells,
        paths,
        timed,
        verdict,
        warnings,
        step,
        move_pct: moved,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// `wulex bench design`: the mapped design at one corner, or with `full` at all three, timed
/// with Wulex's library of the corner from the folder `libraries`.
pub fn design(
    inputs: &BenchInputs,
    options: &DriverOptions,
    set_path: &Path,
    libraries: &Path,
    rtl: &Path,
) -> Result<(), Failure> {
    let set = TimingSet::read(set_path)?;
    let corners = run_corners(options)?;
    let rows = pending::read(&inputs.pending)?;
    if !rtl.is_file() {
        return Err(Failure::Input(format!(
            "can't read the design {}",
            rtl.display()
        )));
    }
    let own_libraries = corners
        .iter()
        .map(|corner| own_library(libraries, corner))
        .collect::<Result<Vec<_>, _>>()?;

    let mut results = Vec::new();
    let mut faults = Vec::new();
    for (corner, liberty) in corners.into_iter().zip(&own_libraries) {
        let listed = listed_paths(&rows, corner.name)?;
        let folder = inputs.build.join("design").join(corner.name);
        let before = spice::tally();
        let result = run_design(
            corner,
            &options.kit,
            liberty,
            rtl,
            &set,
            &listed,
            inputs.jobs,
            &folder,
        )?;
        println!("design {}: {}", corner.name, spice::tally().since(before));
        print!("{}", design_lines(&result));
        println!(
            "design {}: {} path edges in {:.0} s, results in {}",
            corner.name,
            result.timed.len(),
            result.seconds,
            folder.display()
        );
        faults.extend(result.fault());
        results.push(result);
    }

    let report = design_report(&results, &set, &inputs.command);
    finish(
        &inputs.build,
        "design",
        &report,
        inputs.report.as_ref(),
        &faults,
    )
}

/// Figures of one corner as `name = value` lines for signoff.
pub fn design_lines(result: &DesignResult) -> String {
    let mut text = String::new();
    if let Some(worst) = result.verdict.worst {
        writeln!(text, "path_worst_error_pct = {:.4}", worst.abs()).unwrap();
    }
    let merged = effort::worst(result.timed.iter().map(DesignTimed::merged_error_pct));
    if let Some(merged) = merged {
        writeln!(text, "path_merged_worst_error_pct = {:.4}", merged.abs()).unwrap();
    }
    writeln!(text, "paths_judged = {}", result.verdict.judged).unwrap();
    writeln!(text, "paths_timed = {}", result.timed.len()).unwrap();
    writeln!(text, "sta_warnings = {}", result.warnings.len()).unwrap();
    writeln!(text, "step_ps = {:.3}", result.step * 1e12).unwrap();
    writeln!(text, "step_move_pct = {:.4}", result.move_pct).unwrap();
    for (path, error) in &result.verdict.left_out {
        writeln!(text, "path_listed_error_pct_{path} = {error:.4}").unwrap();
    }
    text
}

/// Short report of the design paths of every corner that was run.
pub fn design_report(results: &[DesignResult], set: &TimingSet, command: &str) -> String {
    let mut text = String::from("# Design paths\n\n");
    text.push_str(&crate::report::run_line("bench design", command));
    writeln!(
        text,
        "\nYosys maps {DESIGN} to Wulex's library of each corner, and ngspice simulates the mapped \
         netlist with the kit's transistor netlists of its cells. Every input-to-output path that \
         OpenSTA reports is timed for both input edges, with the other inputs held at levels that \
         sensitise that path alone, by case analysis in OpenSTA and by sources in ngspice. Each \
         input ramps linearly over {} ps (an input slew of {} ps), and each output drives {} fF. \
         Errors are (OpenSTA - ngspice)/ngspice, from the input's 50% to the output's 50%.\n\n\
         OpenSTA's delay calculation merges into each pin the slews of the conditional arcs that \
         case analysis disables, so the timing script disables those arcs with \
         `set_disable_timing` and times each path again. The judged delay is the second. The \
         last two columns give the delay with case analysis alone, which is recorded.",
        set.ramp_ps,
        set.slew_ns() * 1e3,
        set.load_ff
    )
    .unwrap();
    for result in results {
        let corner = result.corner;
        let worst = result
            .verdict
            .worst
            .map(|w| format!("{:.2}%", w.abs()))
            .unwrap_or_else(|| "none".to_string());
        let cells: Vec<String> = result
            .cells
            .iter()
            .map(|(cell, count)| format!("{count} {cell}"))
            .collect();
        writeln!(
            text,
            "\n## Corner {} ({}, {} V, {} C)\n\nThe mapped netlist holds {}. {} paths, {} timed edges \
             in {:.0} s. The worst error is {worst} over {} judged edges, and OpenSTA printed {} \
             warnings. The kept ngspice session has a largest step of {:.1} ps, and no delay moved \
             more than {:.3}% from the session at twice that step.\n",
            corner.name,
            corner.process,
            corner.vdd,
            corner.temp,
            cells.join(", "),
            result.paths.len(),
            result.timed.len(),
            result.seconds,
            result.verdict.judged,
            result.warnings.len(),
            result.step * 1e12,
            result.move_pct
        )
        .unwrap();
        for (path, error) in &result.verdict.left_out {
            writeln!(
                text,
                "{path} is left out by the pending list ({error:+.2}%).\n"
            )
            .unwrap();
        }
        text.push_str(
            "| path | input edge | output edge | other inputs | OpenSTA (ps) | ngspice (ps) | error \
             | OpenSTA, merged slews (ps) | error |\n|---|---|---|---|---|---|---|---|---|\n",
        );
        for timed in &result.timed {
            let edge = |rises: bool| if rises { "rise" } else { "fall" };
            writeln!(
                text,
                "| {} | {} | {} | {} | {:.1} | {:.1} | {:+.2}% | {:.1} | {:+.2}% |",
                timed.path,
                edge(timed.rising_input),
                edge(timed.output_rises),
                timed.levels,
                timed.sta * 1e12,
                timed.ngspice * 1e12,
                timed.error_pct(),
                timed.merged * 1e12,
                timed.merged_error_pct()
            )
            .unwrap();
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mapping::sensitise::read_paths;
    use crate::mapping::timing::stimuli_tcl;

    fn timed(path: &str, rising_input: bool, error_pct: f64) -> DesignTimed {
        DesignTimed {
            path: path.to_string(),
            rising_input,
            output_rises: rising_input,
            levels: "b=1".to_string(),
            sta: 100e-12 * (1.0 + error_pct / 100.0),
            merged: 100e-12 * (1.0 + error_pct / 100.0),
            ngspice: 100e-12,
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

    #[test]
    fn step_move_is_the_largest_of_both_edges() {
        let sessions = |rise: f64, fall: f64| {
            BTreeMap::from([
                (
                    0,
                    SpicePath {
                        rise: 100e-12,
                        fall: 100e-12,
                    },
                ),
                (3, SpicePath { rise, fall }),
            ])
        };
        let fine = sessions(200e-12, 300e-12);
        for (coarse, expected) in [
            (sessions(202e-12, 300e-12), 1.0),
            (sessions(200e-12, 297e-12), 1.0),
        ] {
            let moved = largest_move(&coarse, &fine).unwrap();
            assert!((moved - expected).abs() < 1e-9, "{moved}");
        }
        assert!(largest_move(&BTreeMap::new(), &BTreeMap::new()).is_err());
        let short = BTreeMap::from([(
            0,
            SpicePath {
                rise: 1e-10,
                fall: 1e-10,
            },
        )]);
        assert!(largest_move(&short, &fine).is_err());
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
        let paths = read_paths("a y u1/A u2/A\n").unwrap();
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
        assert_eq!(spec.required.len(), 1 + 5);
        assert!(!deck.contains("$["));

        assert!(spec_with(&[2e-9], 200e-12).is_err());
        assert!(spec_with(&[], 8e-12).is_err());
    }

    #[test]
    fn stimuli_read_as_a_tcl_list() {
        let (_, paths, stimuli) = small();
        assert_eq!(
            stimuli_tcl(&stimuli, &paths),
            "set stimuli {\n  {{a} {{b} 1} {{0 {y} {u1/A u2/A}}}}\n}\n"
        );
    }

    #[test]
    fn output_that_never_settles_fails() {
        let (_, _, stimuli) = small();
        let values = |middle: f64| {
            crate::cells::output(&[
                ("supply", 1.2),
                ("rise_0", 80e-12),
                ("fall_0", 70e-12),
                ("start_0", 0.0),
                ("middle_0", middle),
                ("end_0", 0.0),
            ])
        };
        let delays = design_delays(&values(1.2), &stimuli, 1.2).unwrap();
        assert_eq!(
            delays[&0],
            SpicePath {
                rise: 80e-12,
                fall: 70e-12
            }
        );
        assert!(design_delays(&values(1.1875), &stimuli, 1.2).is_err());
        assert!(design_delays(&values(0.0), &stimuli, 1.2).is_err());
    }
}
