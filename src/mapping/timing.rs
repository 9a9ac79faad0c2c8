// OpenSTA sessions of a mapped design

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::sensitise::{read_paths, DesignPath, Stimulus};
use crate::error::Failure;
use crate::report::write_result;
use crate::sta::{self, Session};

const PATHS_SCRIPT: (&str, &str) = (
    "design_paths.tcl",
    include_str!("../../sta/design_paths.tcl"),
);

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

/// Every input-to-output path that OpenSTA reports, with the port counts and the session's
/// warnings.
#[derive(Debug, Clone, PartialEq)]
pub struct Listed {
    pub paths: Vec<DesignPath>,
    pub inputs: usize,
    pub outputs: usize,
    pub warnings: Vec<String>,
    pub log: PathBuf,
}

/// OpenSTA's delays of one path by the input's edge (s), and its output's edge after each.
///
/// `merged_rise` and `merged_fall` are timed with case analysis alone, so each pin carries the
/// worst slew of every arc into it, also of the conditional arcs that case analysis disables.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StaPath {
    pub rise: f64,
    pub fall: f64,
    pub merged_rise: f64,
    pub merged_fall: f64,
    pub rise_output_rises: bool,
    pub fall_output_rises: bool,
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
    ])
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
    let paths = read_paths(&text)?;
    let listed = count(&session, "paths_listed")?;
    if listed != paths.len() {
        return Err(Failure::Run(format!(
            "{} says {listed} paths, but {} holds {}",
            session.log.display(),
            file.display(),
            paths.len()
        )));
    }
    Ok(Listed {
        paths,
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
            timed.insert(
                *index,
                StaPath {
                    rise: session.value(&name("rise_ns"))? * 1e-9,
                    fall: session.value(&name("fall_ns"))? * 1e-9,
                    merged_rise: session.value(&name("rise_merged_ns"))? * 1e-9,
                    merged_fall: session.value(&name("fall_merged_ns"))? * 1e-9,
                    rise_output_rises: flag(&session, &name("rise_output_rises"))?,
                    fall_output_rises: flag(&session, &name("fall_output_rises"))?,
                },
            );
        }
    }
    Ok((timed, session.warnings))
}
