// OpenSTA sessions of a mapped design

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use serde_json::Value;

use super::sensitise::{read_stages, DesignPath, Stimulus};
use crate::error::Failure;
use crate::report::write_result;
use crate::sta::{self, Session};

const PATHS_SCRIPT: (&str, &str) = (
    "design_paths.tcl",
    include_str!("../../sta/design_paths.tcl"),
);

/// Most paths of one input and output pair that OpenSTA lists, worst first.
pub const MOST_PATHS: usize = 20;

/// Input transition (ns) on every input and load (pF) on every output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Conditions {
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// The netlist that OpenSTA reads, with its library and top module.
#[derive(Debug, Clone, Copy)]
pub struct MappedDesign<'a> {
    pub liberty: &'a Path,
    pub verilog: &'a Path,
    pub top: &'a str,
}

/// A path that OpenSTA lists from one input to one output, with its arrival at the output (s).
#[derive(Debug, Clone, PartialEq)]
pub struct Candidate {
    pub path: DesignPath,
    pub arrival: f64,
}

/// Paths of one input and output pair, by falling arrival, and the lines that listed them.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub input: String,
    pub output: String,
    pub candidates: Vec<Candidate>,
    pub lines: usize,
}

impl Pair {
    /// Name of the pair in reports and pending keys, as `data_3-parity_n`.
    pub fn name(&self) -> String {
        self.candidates[0].path.name()
    }
}

/// Paths of every input and output pair that OpenSTA reports, with the port counts and the
/// session's warnings.
#[derive(Debug, Clone, PartialEq)]
pub struct Listed {
    pub pairs: Vec<Pair>,
    pub inputs: usize,
    pub outputs: usize,
    pub warnings: Vec<String>,
    pub log: PathBuf,
}

/// OpenSTA's delays of one path by the input's edge (s), and its output's edge after each.
///
/// `merged_rise` and `merged_fall` are timed with case analysis alone, so each pin carries the
/// worst slew of every arc into it, also of the conditional arcs that case analysis disables.
/// `stages_rise` and `stages_fall` hold the arc delay of each stage along the path.
#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    pub rise: f64,
    pub fall: f64,
    pub merged_rise: f64,
    pub merged_fall: f64,
    pub rise_output_rises: bool,
    pub fall_output_rises: bool,
    pub stages_rise: Vec<f64>,
    pub stages_fall: Vec<f64>,
}

fn flag(session: &Session, name: &str) -> Result<bool, Failure> {
    match session.value(name)? {
        level if level == 1.0 => Ok(true),
        level if level == 0.0 => Ok(false),
        level => Err(Failure::Run(format!(
            "{name} = {level} in {} is neither 0 nor 1",
            session.log.display()
        ))),
    }
}

fn count(session: &Session, name: &str) -> Result<usize, Failure> {
    match session.value(name)? {
        value if value >= 0.0 && value.fract() == 0.0 => Ok(value as usize),
        value => Err(Failure::Run(format!(
            "{name} = {value} in {} is not a count",
            session.log.display()
        ))),
    }
}

/// The session's inputs: Liberty, netlist, top, input slew, load, mode and path file.
fn session_inputs(
    design: MappedDesign,
    conditions: Conditions,
    mode: &str,
) -> Result<String, Failure> {
    let absolute = |path: &Path| {
        path.canonicalize()
            .map(|path| path.display().to_string())
            .map_err(|e| Failure::Input(format!("can't read {}: {e}", path.display())))
    };
    sta::tcl_inputs(&[
        ("liberty", absolute(design.liberty)?),
        ("verilog", absolute(design.verilog)?),
        ("top", design.top.to_string()),
        ("slew", format!("{}", conditions.slew_ns)),
        ("load", format!("{}", conditions.load_pf)),
        ("mode", mode.to_string()),
        ("paths", "paths.txt".to_string()),
        ("most", MOST_PATHS.to_string()),
    ])
}

/// Reads the paths that the design's OpenSTA session lists, one per line:
/// `INPUT OUTPUT ARRIVAL_NS INSTANCE/PIN ...` from the input to the output.
///
/// Each pair's paths are sorted by falling arrival, and a pin sequence listed again keeps its
/// latest arrival. A pair with more than `MOST_PATHS` lines fails.
pub fn read_listing(text: &str) -> Result<Vec<Pair>, Failure> {
    let mut pairs: Vec<Pair> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        let garbled = || {
            Failure::Input(format!(
                "line {} of the path list is garbled: '{line}'",
                number + 1
            ))
        };
        let [input, output, arrival, stages @ ..] = words.as_slice() else {
            return Err(garbled());
        };
        let arrival = arrival
            .parse::<f64>()
            .ok()
            .filter(|arrival| arrival.is_finite() && *arrival >= 0.0)
            .ok_or_else(garbled)?
            * 1e-9;
        let path = DesignPath {
            input: input.to_string(),
            output: output.to_string(),
            stages: read_stages(stages).ok_or_else(garbled)?,
        };

        // join the pair's earlier lines
        let index = match pairs
            .iter()
            .position(|pair| pair.input == *input && pair.output == *output)
        {
            Some(index) => index,
            None => {
                pairs.push(Pair {
                    input: input.to_string(),
                    output: output.to_string(),
                    candidates: Vec::new(),
                    lines: 0,
                });
                pairs.len() - 1
            }
        };
        let pair = &mut pairs[index];
        pair.lines += 1;
        if pair.lines > MOST_PATHS {
            return Err(Failure::Input(format!(
                "the path list gives {} paths of {}, more than {MOST_PATHS}",
                pair.lines,
                path.name()
            )));
        }

        // keep the latest arrival of a pin sequence that OpenSTA lists again for other edges
        match pair.candidates.iter_mut().find(|known| known.path == path) {
            Some(known) => known.arrival = known.arrival.max(arrival),
            None => pair.candidates.push(Candidate { path, arrival }),
        }
    }
    if pairs.is_empty() {
        return Err(Failure::Input("the path list holds no path".into()));
    }
    for pair in &mut pairs {
        pair.candidates
            .sort_by(|a, b| b.arrival.total_cmp(&a.arrival));
    }
    Ok(pairs)
}

/// Every input-to-output path that OpenSTA reports, read in a session in `dir`.
pub fn list_paths(
    program: &str,
    dir: &Path,
    design: MappedDesign,
    conditions: Conditions,
) -> Result<Listed, Failure> {
    let inputs = session_inputs(design, conditions, "list")?;
    let session = sta::run_session(program, dir, PATHS_SCRIPT, &inputs, "list_paths.log")?;
    let file = dir.join("paths.txt");
    let text = std::fs::read_to_string(&file)
        .map_err(|e| Failure::Run(format!("can't read {}: {e}", file.display())))?;
    let pairs =
        read_listing(&text).map_err(|e| Failure::Run(format!("{}: {e}", file.display())))?;
    let listed = count(&session, "paths_listed")?;
    let held: usize = pairs.iter().map(|pair| pair.lines).sum();
    let pair_count = count(&session, "pairs_listed")?;
    if listed != held || pair_count != pairs.len() {
        return Err(Failure::Run(format!(
            "{} says {listed} paths of {pair_count} pairs, but {} holds {held} of {}",
            session.log.display(),
            file.display(),
            pairs.len()
        )));
    }
    Ok(Listed {
        pairs,
        inputs: count(&session, "input_ports")?,
        outputs: count(&session, "output_ports")?,
        warnings: session.warnings,
        log: session.log,
    })
}

/// The stimuli as a Tcl list: input, the other inputs' levels, and each path's number, output
/// and stages.
pub fn stimuli_tcl(stimuli: &[Stimulus], paths: &[DesignPath]) -> String {
    let mut text = String::from("set stimuli {\n");
    for stimulus in stimuli {
        let levels: Vec<String> = stimulus
            .levels
            .iter()
            .map(|(port, level)| format!("{{{port}}} {}", u8::from(*level)))
            .collect();
        let timed: Vec<String> = stimulus
            .paths
            .iter()
            .map(|(index, _)| {
                let path = &paths[*index];
                let stages: Vec<String> = path
                    .stages
                    .iter()
                    .map(|stage| format!("{}/{}", stage.instance, stage.pin))
                    .collect();
                format!("{{{index} {{{}}} {{{}}}}}", path.output, stages.join(" "))
            })
            .collect();
        writeln!(
            text,
            "  {{{{{}}} {{{}}} {{{}}}}}",
            stimulus.input,
            levels.join(" "),
            timed.join(" ")
        )
        .unwrap();
    }
    text.push_str("}\n");
    text
}

/// OpenSTA's delays of every path of the stimuli, with the other inputs held by case analysis,
/// and the session's warnings.
pub fn time_paths(
    program: &str,
    dir: &Path,
    design: MappedDesign,
    conditions: Conditions,
    stimuli: &[Stimulus],
    paths: &[DesignPath],
) -> Result<(BTreeMap<usize, StaPath>, Vec<String>), Failure> {
    write_result(&dir.join("stimuli.tcl"), &stimuli_tcl(stimuli, paths))?;
    let inputs = session_inputs(design, conditions, "time")?;
    let session = sta::run_session(program, dir, PATHS_SCRIPT, &inputs, "time_paths.log")?;
    let mut timed = BTreeMap::new();
    for stimulus in stimuli {
        for (index, _) in &stimulus.paths {
            let name = |what: &str| format!("path_{index}_{what}");
            let stages = |edge: &str| {
                let file = dir.join(format!("path_{index}_{edge}.json"));
                let text = std::fs::read_to_string(&file)
                    .map_err(|e| Failure::Run(format!("can't read {}: {e}", file.display())))?;
                stage_delays(&text, &paths[*index])
                    .map_err(|e| Failure::Run(format!("{}: {e}", file.display())))
            };
            timed.insert(
                *index,
                StaPath {
                    rise: session.value(&name("rise_ns"))? * 1e-9,
                    fall: session.value(&name("fall_ns"))? * 1e-9,
                    merged_rise: session.value(&name("rise_merged_ns"))? * 1e-9,
                    merged_fall: session.value(&name("fall_merged_ns"))? * 1e-9,
                    rise_output_rises: flag(&session, &name("rise_output_rises"))?,
                    fall_output_rises: flag(&session, &name("fall_output_rises"))?,
                    stages_rise: stages("rise")?,
                    stages_fall: stages("fall")?,
                },
            );
        }
    }
    Ok((timed, session.warnings))
}

/// Arc delay of each stage of `path` (s), from the pins of `report_checks -format json`.
///
/// Each stage's delay is the arrival at its cell's output less the arrival at its input pin. A
/// report of another path, a stage missing from it, or a garbled arrival fails. A stage can
/// have a negative delay where a slow input edge meets a light load.
pub fn stage_delays(text: &str, path: &DesignPath) -> Result<Vec<f64>, String> {
    let json: Value = serde_json::from_str(text).map_err(|e| e.to_string())?;
    let checks = json
        .get("checks")
        .and_then(Value::as_array)
        .ok_or("the report has no checks")?;
    let [check] = checks.as_slice() else {
        return Err(format!("the report holds {} paths, not 1", checks.len()));
    };
    let points = check
        .get("source_path")
        .and_then(Value::as_array)
        .ok_or("the report's path has no pins")?;
    let mut pins = Vec::with_capacity(points.len());
    for point in points {
        let pin = point.get("pin").and_then(Value::as_str);
        let arrival = point.get("arrival").and_then(Value::as_f64);
        let (Some(pin), Some(arrival)) = (pin, arrival) else {
            return Err(format!("a pin of the report is garbled: {point}"));
        };
        pins.push((pin, arrival));
    }
    if pins.first().map(|(pin, _)| *pin) != Some(path.input.as_str())
        || pins.last().map(|(pin, _)| *pin) != Some(path.output.as_str())
    {
        return Err(format!(
            "the report runs from {:?} to {:?}, not along {}",
            pins.first().map(|(pin, _)| pin),
            pins.last().map(|(pin, _)| pin),
            path.name()
        ));
    }

    // each stage's input pin, then its cell's output pin
    let mut delays = Vec::with_capacity(path.stages.len());
    for stage in &path.stages {
        let name = format!("{}/{}", stage.instance, stage.pin);
        let at = pins
            .iter()
            .position(|(pin, _)| *pin == name)
            .ok_or_else(|| format!("the report of {} has no pin {name}", path.name()))?;
        let prefix = format!("{}/", stage.instance);
        let output = pins
            .get(at + 1)
            .filter(|(pin, _)| pin.starts_with(&prefix))
            .ok_or_else(|| format!("{name} is not followed by an output of {}", stage.instance))?;
        let delay = output.1 - pins[at].1;
        if !delay.is_finite() {
            return Err(format!(
                "the arc from {name} to {} has delay {delay}",
                output.0
            ));
        }
        delays.push(delay);
    }
    Ok(delays)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LISTING: &str = "a cout 0.40 u2/A u3/B\n\
                           a cout 0.68 u1/A u2/B u3/B\n\
                           b cout 0.30 u2/A u3/A\n";

    #[test]
    fn listing_keeps_each_pair_worst_first() {
        let pairs = read_listing(LISTING).unwrap();
        assert_eq!(pairs.len(), 2);
        assert_eq!(pairs[0].name(), "a-cout");
        let arrivals: Vec<f64> = pairs[0]
            .candidates
            .iter()
            .map(|c| c.arrival * 1e9)
            .collect();
        assert!((arrivals[0] - 0.68).abs() < 1e-12 && (arrivals[1] - 0.40).abs() < 1e-12);
        assert_eq!(pairs[0].candidates[0].path.stages.len(), 3);
        assert_eq!(pairs[1].candidates.len(), 1);

        // a pin sequence listed again keeps its latest arrival, in either order
        for text in [
            "a y 0.4 u2/A\na y 0.5 u2/A\n",
            "a y 0.5 u2/A\na y 0.4 u2/A\n",
        ] {
            let pairs = read_listing(text).unwrap();
            assert_eq!(pairs[0].candidates.len(), 1);
            assert!((pairs[0].candidates[0].arrival - 0.5e-9).abs() < 1e-21);
            assert_eq!(pairs[0].lines, 2);
        }
    }

    #[test]
    fn garbled_or_repeated_listing_fails() {
        let too_many: String = (0..=MOST_PATHS)
            .map(|index| format!("a y 0.1 u{index}/A\n"))
            .collect();
        for text in [
            "",
            "a cout u2/A\n",
            "a cout 0.4\n",
            "a cout x u2/A\n",
            "a cout -0.4 u2/A\n",
            "a cout 0.4 u2A\n",
            too_many.as_str(),
        ] {
            assert!(read_listing(text).is_err(), "{text:?}");
        }
    }

    fn report(pins: &[(&str, f64)]) -> String {
        let points: Vec<String> = pins
            .iter()
            .map(|(pin, arrival)| format!("{{\"pin\": \"{pin}\", \"arrival\": {arrival:e}}}"))
            .collect();
        format!(
            "{{\"checks\": [\n{{\"type\": \"unconstrained\", \"source_path\": [{}]}}\n]}}",
            points.join(",\n")
        )
    }

    fn path() -> DesignPath {
        read_listing("a[0] y 0.1 u1/A u2/B\n").unwrap()[0].candidates[0]
            .path
            .clone()
    }

    #[test]
    fn stage_delays_follow_the_pins() {
        let text = report(&[
            ("a[0]", 0.0),
            ("u1/A", 0.0),
            ("u1/Y", 5.073e-11),
            ("u2/B", 5.073e-11),
            ("u2/Y", 1.649e-10),
            ("y", 1.649e-10),
        ]);
        let delays = stage_delays(&text, &path()).unwrap();
        assert_eq!(delays.len(), 2);
        assert!((delays[0] - 50.73e-12).abs() < 1e-16, "{delays:?}");
        assert!((delays[1] - 114.17e-12).abs() < 1e-16, "{delays:?}");

        // an output that crosses before its input keeps its negative delay
        let mut early = pins_of_path();
        early[4].1 = 4.0e-11;
        let delays = stage_delays(&report(&early), &path()).unwrap();
        assert!((delays[1] + 10.73e-12).abs() < 1e-16, "{delays:?}");
    }

    fn pins_of_path() -> [(&'static str, f64); 6] {
        [
            ("a[0]", 0.0),
            ("u1/A", 0.0),
            ("u1/Y", 5.073e-11),
            ("u2/B", 5.073e-11),
            ("u2/Y", 1.649e-10),
            ("y", 1.649e-10),
        ]
    }

    #[test]
    fn report_of_another_path_fails() {
        let good = [
            ("a[0]", 0.0),
            ("u1/A", 0.0),
            ("u1/Y", 5.0e-11),
            ("u2/B", 5.0e-11),
            ("u2/Y", 1.6e-10),
            ("y", 1.6e-10),
        ];
        let mut other = good;
        other[3].0 = "u2/A";
        let mut start = good;
        start[0].0 = "b";
        let mut stranger = good;
        stranger[2].0 = "u9/Y";
        for pins in [other, start, stranger] {
            assert!(stage_delays(&report(&pins), &path()).is_err(), "{pins:?}");
        }
        let two = report(&good).replace("]}\n]}", "]},\n{\"source_path\": []}\n]}");
        assert!(stage_delays(&two, &path()).unwrap_err().contains("2 paths"));
        assert!(stage_delays("{\"checks\": ", &path()).is_err());
        assert!(stage_delays(&report(&good).replace("arrival", "time"), &path()).is_err());
    }
}
