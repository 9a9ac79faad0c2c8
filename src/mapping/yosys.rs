// Yosys mapping, equivalence and OpenSTA read of a design

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use serde_json::Value;

use crate::error::Failure;
use crate::liberty::scan::{self, Statement};
use crate::spice::render;

const MAP_SCRIPT: (&str, &str) = ("map_design.ys", include_str!("../../yosys/map_design.ys"));
const PROOF_SCRIPT: (&str, &str) = (
    "prove_equivalent.ys",
    include_str!("../../yosys/prove_equivalent.ys"),
);

const YOSYS: &str = "yosys";
const MAP_LOG: &str = "map_design.log";
const PROOF_LOG: &str = "prove_equivalent.log";

/// A cell group of a Liberty file.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryCell {
    pub area: Option<f64>,
    /// One input pin and an output whose function is that pin
    pub buffer: bool,
}

/// A design mapped by Yosys, with its instances counted by cell type.
#[derive(Debug, Clone, PartialEq)]
pub struct Mapped {
    pub verilog: PathBuf,
    pub json: PathBuf,
    pub log: PathBuf,
    pub cells: BTreeMap<String, usize>,
}

impl Mapped {
    pub fn instances(&self) -> usize {
        self.cells.values().sum()
    }
}

/// Yosys's `equiv_status` of a mapped design against its RTL.
#[derive(Debug, Clone, PartialEq)]
pub struct Equivalence {
    /// Pairs of equally named nets that Yosys compared
    pub compared: usize,
    pub unproven: usize,
    pub log: PathBuf,
}

/// Cell groups of a Liberty file by name.
///
/// A file that can't be read, is garbled or holds no cell fails.
pub fn library_cells(library: &Path) -> Result<BTreeMap<String, LibraryCell>, Failure> {
    let text = fs::read_to_string(library)
        .map_err(|e| Failure::Input(format!("can't read Liberty {}: {e}", library.display())))?;
    scan_cells(&text).map_err(|e| Failure::Input(format!("Liberty {}: {e}", library.display())))
}

/// Maps `rtl` to `library` with `abc -liberty`, writing mapped.v, mapped.json and the log in `dir`.
///
/// A syntax error in the design or a `top` that it lacks fails as an input fault that names the
/// file, with the line of a syntax error.
pub fn map_design(library: &Path, rtl: &Path, top: &str, dir: &Path) -> Result<Mapped, Failure> {
    let cells = library_cells(library)?;
    let values = vec![
        ("liberty", script_path(library, "Liberty")?),
        ("rtl", script_path(rtl, "RTL")?),
        ("top", module_name(top)?),
    ];
    let verilog = dir.join("mapped.v");
    let json = dir.join("mapped.json");
    for stale in [&verilog, &json] {
        if stale.exists() {
            fs::remove_file(stale)
                .map_err(|e| Failure::Run(format!("can't remove {}: {e}", stale.display())))?;
        }
    }

    // ABC gives no reason of its own when the library lacks a buffer, so name it here
    if let Err(stopped) = run_yosys(YOSYS, dir, MAP_SCRIPT, &values, MAP_LOG, rtl, library) {
        let Failure::Run(reason) = stopped.failure else {
            return Err(stopped.failure);
        };
        let mut message = format!(
            "mapping {} to {}: {reason}",
            rtl.display(),
            library.display()
        );
        let in_abc = stopped.step.is_some_and(|step| step.command == "abc");
        if in_abc && !cells.values().any(|cell| cell.buffer) {
            message.push_str(&format!(
                ". {} holds no buffer cell, which `abc -liberty` needs",
                library.display()
            ));
        }
        return Err(Failure::Run(message));
    }

    let text = fs::read_to_string(&json)
        .map_err(|e| Failure::Run(format!("Yosys wrote no readable {}: {e}", json.display())))?;
    let cells =
        cell_counts(&text, top).map_err(|e| Failure::Run(format!("{}: {e}", json.display())))?;
    Ok(Mapped {
        verilog,
        json,
        log: dir.join(MAP_LOG),
        cells,
    })
}

/// Instances whose type is not a cell of the library, by type.
pub fn unmapped_cells(
    mapped: &Mapped,
    library: &BTreeMap<String, LibraryCell>,
) -> BTreeMap<String, usize> {
    mapped
        .cells
        .iter()
        .filter(|(kind, _)| !library.contains_key(*kind))
        .map(|(kind, count)| (kind.clone(), *count))
        .collect()
}

/// Proves the mapped netlist equal to the RTL in a fresh Yosys session in `dir`.
///
/// The library is read with its cells' functions, both designs are flattened, and every pair of
/// equally named nets is proved. A session whose log lacks the summary of `equiv_status`, or that
/// compared nothing, fails.
pub fn prove_equivalent(
    library: &Path,
    rtl: &Path,
    mapped: &Path,
    top: &str,
    dir: &Path,
) -> Result<Equivalence, Failure> {
    let values = vec![
        ("liberty", script_path(library, "Liberty")?),
        ("rtl", script_path(rtl, "RTL")?),
        ("mapped", script_path(mapped, "mapped netlist")?),
        ("top", module_name(top)?),
    ];
    let text = run_yosys(YOSYS, dir, PROOF_SCRIPT, &values, PROOF_LOG, rtl, library)
        .map_err(|stopped| stopped.failure)?;
    let log = dir.join(PROOF_LOG);
    let (compared, unproven) =
        equivalence_summary(&text).map_err(|e| Failure::Run(format!("{}: {e}", log.display())))?;
    Ok(Equivalence {
        compared,
        unproven,
        log,
    })
}

/// First line of `yosys -V`.
pub fn yosys_version() -> String {
    crate::spice::child_output(Command::new(YOSYS).arg("-V"), "yosys")
        .ok()
        .and_then(|output| {
            String::from_utf8_lossy(&output.stdout)
                .lines()
                .next()
                .map(|line| line.trim().to_string())
        })
        .filter(|line| line.starts_with("Yosys"))
        .unwrap_or_else(|| "Yosys (version not read)".to_string())
}

/// A Yosys session that failed, with the step that it stopped in where its log names one.
#[derive(Debug)]
struct Stopped {
    failure: Failure,
    step: Option<Step>,
}

/// Runs a script with `program -q -l LOG` in `dir` and returns the log.
///
/// A program that can't start, exits non-zero or logs an ERROR fails with that line and the
/// step that logged it. An ERROR at a line of a Verilog file, a top module missing from `rtl`,
/// or a module that neither `rtl` nor `library` defines fails as an input fault.
fn run_yosys(
    program: &str,
    dir: &Path,
    script: (&str, &str),
    values: &[(&str, String)],
    log_name: &str,
    rtl: &Path,
    library: &Path,
) -> Result<String, Stopped> {
    let (script_name, template) = script;
    let log = dir.join(log_name);
    let fail = |reason: String| Stopped {
        failure: Failure::Run(format!(
            "Yosys script {script_name} in {} failed: {reason}",
            dir.display()
        )),
        step: None,
    };
    let text = render(template, values).map_err(|e| fail(e.to_string()))?;
    let write = |error: std::io::Error| fail(format!("can't write the folder: {error}"));
    fs::create_dir_all(dir).map_err(write)?;
    fs::write(dir.join(script_name), text).map_err(write)?;
    if log.exists() {
        fs::remove_file(&log).map_err(write)?;
    }

    let output = crate::spice::child_error_output(
        Command::new(program)
            .args(["-q", "-l", log_name, "-s", script_name])
            .current_dir(dir),
        "yosys",
    )
    .map_err(|error| fail(format!("can't start {program}: {error}")))?;
    let logged = fs::read(&log)
        .ok()
        .map(|bytes| String::from_utf8_lossy(&bytes).into_owned());
    let printed = String::from_utf8_lossy(&output.stderr);
    let step = logged.as_deref().and_then(stopped_step);
    let error = logged
        .as_deref()
        .and_then(logged_error)
        .or_else(|| logged_error(&printed));
    if let Some(error) = error {
        let session = Session {
            rtl,
            library,
            log: &log,
            step: step.as_ref(),
        };
        let described = error.describe(&session);
        let failure = match error {
            LoggedError::Other(_) => fail(described).failure,
            _ => Failure::Input(described),
        };
        return Err(Stopped { failure, step });
    }
    if !output.status.success() {
        return Err(fail(format!(
            "{program} exited with {} (log {})",
            output.status,
            log.display()
        )));
    }
    match logged {
        Some(text) if !text.is_empty() => Ok(text),
        _ => Err(fail(format!("{program} wrote no log {}", log.display()))),
    }
}

/// A command of a Yosys script and the pass inside it, as `synth` and its `hierarchy` pass.
#[derive(Debug, Clone, PartialEq)]
struct Step {
    command: String,
    pass: Option<String>,
}

impl Step {
    fn words(&self) -> String {
        match &self.pass {
            Some(pass) => format!("`{}` in its `{pass}` pass", self.command),
            None => format!("`{}`", self.command),
        }
    }
}

/// The step whose heading last precedes the first ERROR of a log.
///
/// Yosys heads each command with its number, as `3. Executing SYNTH pass.`, and each pass that
/// a command runs with a longer number, as `3.1. Executing HIERARCHY pass (...)`.
fn stopped_step(text: &str) -> Option<Step> {
    let before = &text[..text.find("ERROR:")?];
    let mut step: Option<Step> = None;
    for line in before.lines() {
        let Some((number, rest)) = line.trim().split_once(". Executing ") else {
            continue;
        };
        if number.is_empty() || !number.chars().all(|c| c.is_ascii_digit() || c == '.') {
            continue;
        }
        let name = if let Some((name, _)) = rest.split_once(" frontend") {
            match name {
                "Liberty" => "read_liberty".to_string(),
                _ if name.starts_with("Verilog") => "read_verilog".to_string(),
                _ => format!("read_{}", name.to_lowercase()),
            }
        } else if let Some((name, _)) = rest.split_once(" pass") {
            name.to_lowercase()
        } else {
            continue;
        };
        if number.contains('.') {
            if let Some(step) = step.as_mut() {
                step.pass = Some(name);
            }
        } else {
            step = Some(Step {
                command: name,
                pass: None,
            });
        }
    }
    step
}

/// What a failed session read and logged, for its message.
struct Session<'a> {
    rtl: &'a Path,
    library: &'a Path,
    log: &'a Path,
    step: Option<&'a Step>,
}

impl Session<'_> {
    /// Who stopped, as Yosys's `synth` in its `hierarchy` pass, or Yosys alone where the log
    /// names no step.
    fn stopper(&self) -> String {
        match self.step {
            Some(step) => format!("Yosys's {}", step.words()),
            None => "Yosys".to_string(),
        }
    }
}

/// An ERROR that Yosys logged.
#[derive(Debug, Clone, PartialEq)]
enum LoggedError {
    /// A fault at a line of a Verilog file, such as a syntax error
    Located {
        file: String,
        line: usize,
        message: String,
    },
    /// The top module that the design lacks, with Yosys's message
    NoModule { module: String, message: String },
    /// A module that an instance names and nothing defines, with the module and instance that
    /// name it where Yosys gives them
    Undefined {
        module: String,
        instance: Option<(String, String)>,
    },
    /// Any other ERROR line, whole
    Other(String),
}

impl LoggedError {
    /// The fault in Wulex's words.
    fn describe(&self, session: &Session) -> String {
        let log = session.log.display();
        match self {
            LoggedError::Located {
                file,
                line,
                message,
            } => {
                let kind = if message.starts_with("syntax error") {
                    "syntax error"
                } else {
                    "error"
                };
                format!("{kind} in {file} line {line}: {message} (Yosys log {log})")
            }
            LoggedError::NoModule { module, message } => format!(
                "the design {} has no module {module}; give its top module with --top (Yosys: \"{message}\" in {log})",
                session.rtl.display(),
            ),
            LoggedError::Undefined { module, instance } => {
                let place = match instance {
                    Some((parent, name)) => format!(" (instance {name} of module {parent})"),
                    None => String::new(),
                };
                format!(
                    "the design {} instantiates {module}{place}, which neither the design nor \
                     the library {} defines, so {} stopped (log {log})",
                    session.rtl.display(),
                    session.library.display(),
                    session.stopper()
                )
            }
            LoggedError::Other(line) => format!("{} stopped: {line} (log {log})", session.stopper()),
        }
    }
}

/// The first ERROR that Yosys logged.
///
/// Yosys puts the file and line of a Verilog fault before the word, as in
/// `/path/design.v:8: ERROR: syntax error, unexpected TOK_ENDMODULE`.
fn logged_error(text: &str) -> Option<LoggedError> {
    let start = text.find("ERROR:")?;
    let line_start = text[..start].rfind('\n').map_or(0, |at| at + 1);
    let prefix = text[line_start..start].trim();
    let rest = text[start + "ERROR:".len()..].lines().next().unwrap_or("");

    // cut a repeat that Yosys writes onto the same line
    let message = rest[..rest.find("ERROR:").unwrap_or(rest.len())].trim();

    if let Some((file, line)) = location(prefix) {
        return Some(LoggedError::Located {
            file,
            line,
            message: message.to_string(),
        });
    }
    let missing = message
        .strip_prefix("Module `")
        .and_then(|rest| rest.strip_suffix("' not found!"));
    if let Some(module) = missing {
        return Some(LoggedError::NoModule {
            module: module.trim_start_matches('\\').to_string(),
            message: message.to_string(),
        });
    }
    if let Some(undefined) = undefined_module(message) {
        return Some(undefined);
    }
    Some(LoggedError::Other(format!("ERROR: {message}")))
}

/// The module of Yosys's "Module `\X' referenced in module `\M' in cell `\C' is not part of
/// the design.", or of its short form without the module and cell.
fn undefined_module(message: &str) -> Option<LoggedError> {
    let rest = message
        .strip_prefix("Module `")?
        .strip_suffix(" is not part of the design.")?;
    let name = |quoted: &str| quoted.trim_start_matches('\\').to_string();
    let (module, rest) = rest.split_once('\'')?;
    if rest.is_empty() {
        return Some(LoggedError::Undefined {
            module: name(module),
            instance: None,
        });
    }
    let (parent, rest) = rest
        .strip_prefix(" referenced in module `")?
        .split_once('\'')?;
    let instance = rest.strip_prefix(" in cell `")?.strip_suffix('\'')?;
    Some(LoggedError::Undefined {
        module: name(module),
        instance: Some((name(parent), name(instance))),
    })
}

/// File and line of a prefix such as `/path/design.v:8:` or `/path/design.v:8.3-8.9:`.
fn location(prefix: &str) -> Option<(String, usize)> {
    let (file, place) = prefix.strip_suffix(':')?.rsplit_once(':')?;
    let digits: String = place.chars().take_while(char::is_ascii_digit).collect();
    let line = digits.parse::<usize>().ok()?;
    let rest = &place[digits.len()..];
    let plain = rest.is_empty() || rest.starts_with(['.', '-']);
    (!file.trim().is_empty() && plain).then(|| (file.trim().to_string(), line))
}

/// Compared and unproven pairs from the last `equiv_status` of a log.
fn equivalence_summary(text: &str) -> Result<(usize, usize), String> {
    let missing = || "the log holds no summary of equiv_status".to_string();
    let start = text
        .rfind("Executing EQUIV_STATUS pass")
        .ok_or_else(missing)?;
    let mut found = None;
    let mut split = None;
    for line in text[start..].lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["Found", count, "$equiv", "cells", "in", ..] => found = count.parse::<usize>().ok(),
            ["Of", "those", "cells", proven, "are", "proven", "and", unproven, "are", "unproven."] => {
                split = proven
                    .parse::<usize>()
                    .ok()
                    .zip(unproven.parse::<usize>().ok())
            }
            _ => {}
        }
    }
    let (Some(compared), Some((proven, unproven))) = (found, split) else {
        return Err(missing());
    };
    if compared == 0 {
        return Err("equiv_status compared no net of the two designs".to_string());
    }
    if proven + unproven != compared {
        return Err(format!(
            "equiv_status found {compared} $equiv cells but {proven} proven and {unproven} unproven"
        ));
    }
    Ok((compared, unproven))
}

/// Instances of the module `top` of a Yosys JSON netlist, by cell type.
fn cell_counts(text: &str, top: &str) -> Result<BTreeMap<String, usize>, String> {
    let json: Value = serde_json::from_str(text).map_err(|e| e.to_string())?;
    let cells = json
        .get("modules")
        .and_then(|modules| modules.get(top))
        .ok_or_else(|| format!("no module {top}"))?
        .get("cells")
        .and_then(Value::as_object)
        .ok_or_else(|| format!("module {top} has no cell list"))?;
    let mut counts = BTreeMap::new();
    for (name, cell) in cells {
        let kind = cell
            .get("type")
            .and_then(Value::as_str)
            .ok_or_else(|| format!("instance {name} has no type"))?;
        *counts.entry(kind.to_string()).or_insert(0) += 1;
    }
    Ok(counts)
}

/// A path for a Yosys script, which takes it in double quotes.
fn script_path(path: &Path, what: &str) -> Result<String, Failure> {
    let path = path
        .canonicalize()
        .map_err(|e| Failure::Input(format!("can't read {what} {}: {e}", path.display())))?;
    let text = path.display().to_string();
    if text.contains(['"', '\n']) {
        return Err(Failure::Input(format!(
            "the path of {what} {text} holds a character that a Yosys script can't quote"
        )));
    }
    Ok(text)
}

fn module_name(top: &str) -> Result<String, Failure> {
    let mut characters = top.chars();
    let first_ok = characters
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if first_ok && characters.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        Ok(top.to_string())
    } else {
        Err(Failure::Input(format!(
            "'{top}' is not a plain Verilog module name"
        )))
    }
}

/// A pin group being read, with the names that it lists.
#[derive(Default)]
struct PinScan {
    names: Vec<String>,
    direction: Option<String>,
    function: Option<String>,
}

/// A cell group being read.
#[derive(Default)]
struct CellScan {
    name: String,
    area: Option<f64>,
    pins: Vec<PinScan>,
}

impl CellScan {
    fn finish(self) -> (String, LibraryCell) {
        let inputs: Vec<&String> = self
            .pins
            .iter()
            .filter(|pin| pin.direction.as_deref() == Some("input"))
            .flat_map(|pin| &pin.names)
            .collect();
        let buffer = inputs.len() == 1
            && self.pins.iter().any(|pin| {
                pin.direction.as_deref() == Some("output")
                    && pin
                        .function
                        .as_deref()
                        .is_some_and(|function| bare(function) == *inputs[0])
            });
        (
            self.name,
            LibraryCell {
                area: self.area,
                buffer,
            },
        )
    }
}

/// A function without spaces and enclosing parentheses.
fn bare(function: &str) -> String {
    let mut text: String = function.chars().filter(|c| !c.is_whitespace()).collect();
    while text.starts_with('(') && text.ends_with(')') {
        text = text[1..text.len() - 1].to_string();
    }
    text
}

/// Cell groups of a Liberty text: the groups directly inside the library group.
fn scan_cells(text: &str) -> Result<BTreeMap<String, LibraryCell>, String> {
    let mut cells = BTreeMap::new();
    let mut cell: Option<CellScan> = None;
    let mut pin: Option<PinScan> = None;
    for statement in scan::statements(text) {
        match statement? {
            Statement::Open {
                kind,
                names,
                depth,
                line,
            } => {
                let names: Vec<String> =
                    names.into_iter().filter(|name| !name.is_empty()).collect();
                match (depth, kind.as_str()) {
                    (1, "cell") => {
                        let [name] = names.as_slice() else {
                            return Err(format!("line {line}: a cell group names one cell"));
                        };
                        cell = Some(CellScan {
                            name: name.clone(),
                            ..CellScan::default()
                        });
                    }

                    // a pin directly inside the cell
                    (2, "pin") if cell.is_some() => {
                        pin = Some(PinScan {
                            names,
                            ..PinScan::default()
                        })
                    }
                    _ => {}
                }
            }
            Statement::Attribute { text, line, .. } => {
                attribute(&text, line, cell.as_mut(), pin.as_mut())?
            }
            Statement::Close { kind, depth, .. } => match (depth, kind.as_str()) {
                (2, "pin") => {
                    if let (Some(cell), Some(pin)) = (cell.as_mut(), pin.take()) {
                        cell.pins.push(pin);
                    }
                }
                (1, "cell") => {
                    if let Some(scan) = cell.take() {
                        let (name, found) = scan.finish();
                        if cells.insert(name.clone(), found).is_some() {
                            return Err(format!("cell {name} is given twice"));
                        }
                    }
                }
                _ => {}
            },
        }
    }
    if cells.is_empty() {
        return Err("the library holds no cell".to_string());
    }
    Ok(cells)
}

/// Takes the area of a cell and the direction and function of a pin from a simple attribute.
fn attribute(
    statement: &str,
    line: usize,
    cell: Option<&mut CellScan>,
    pin: Option<&mut PinScan>,
) -> Result<(), String> {
    let Some((name, value)) = scan::simple_attribute(statement) else {
        return Ok(());
    };
    let value = value.to_string();
    match (name, pin, cell) {
        ("direction", Some(pin), _) => pin.direction = Some(value),
        ("function", Some(pin), _) => pin.function = Some(value),
        ("area", None, Some(cell)) => {
            let area = value
                .parse::<f64>()
                .ok()
                .filter(|area| area.is_finite() && *area >= 0.0)
                .ok_or_else(|| {
                    format!(
                        "line {line}: area '{value}' of {} is not a number",
                        cell.name
                    )
                })?;
            cell.area = Some(area);
        }
        _ => {}
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = r#"/* two cells
   and a comment */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_buf_1) {
    area : 7.2576;
    pin (X) {
      direction : output;
      function : "A";
    }
    pin (A) {
      direction : input;
    }
  }
  cell ("sg13g2_nand2_1") {
    area : 7.2576;
    pin (A, B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        values ( \
          "0.1, 0.2", \
          "0.3, 0.4");
      }
    }
  }
}
"#;

    #[test]
    fn scan_finds_cells_areas_and_the_buffer() {
        let cells = scan_cells(LIBRARY).unwrap();
        assert_eq!(cells.len(), 2);
        assert!(cells["sg13g2_buf_1"].buffer);
        assert!(!cells["sg13g2_nand2_1"].buffer);
        assert_eq!(cells["sg13g2_nand2_1"].area, Some(7.2576));
    }

    #[test]
    fn inverter_and_two_input_cells_are_no_buffer() {
        let inverter = LIBRARY.replace("function : \"A\"", "function : \"!A\"");
        assert!(!scan_cells(&inverter).unwrap()["sg13g2_buf_1"].buffer);
        let bracketed = LIBRARY.replace("function : \"A\"", "function : \"( A )\"");
        assert!(scan_cells(&bracketed).unwrap()["sg13g2_buf_1"].buffer);
        let gated = LIBRARY.replace("    pin (A) {", "    pin (A, EN) {");
        assert!(!scan_cells(&gated).unwrap()["sg13g2_buf_1"].buffer);
    }

    #[test]
    fn garbled_libraries_fail() {
        let cut = &LIBRARY[..LIBRARY.len() / 2];
        let cases = [
            (cut.to_string(), "never closes"),
            (format!("{LIBRARY}}}\n"), "not open"),
            (
                LIBRARY.replace("*/", ""),
                "line 1: the comment never closes",
            ),
            (LIBRARY.replace("\"!(A&B)\";", "\"!(A&B);"), "never closes"),
            (
                LIBRARY.replace("area : 7.2576;\n    pin (X)", "area : big;\n    pin (X)"),
                "area 'big'",
            ),
            (
                LIBRARY.replace("sg13g2_nand2_1", "sg13g2_buf_1"),
                "given twice",
            ),
            (
                "library (empty) {\n  time_unit : \"1ns\";\n}\n".to_string(),
                "no cell",
            ),
            (String::new(), "holds no library group"),
            ("cell (lost) {\n}\n".to_string(), "outside a library"),
            (
                format!("{LIBRARY}library (second) {{\n}}\n"),
                "a second library group opens",
            ),
            (format!("{LIBRARY}trailing"), "follows the last group"),
        ];
        for (text, words) in cases {
            let error = scan_cells(&text).unwrap_err();
            assert!(error.contains(words), "'{words}' is not in: {error}");
        }
    }

    #[test]
    fn missing_library_fails_with_its_path() {
        let error = library_cells(Path::new("/nokit/wulex_typ.lib")).unwrap_err();
        assert!(matches!(error, Failure::Input(_)));
        assert!(
            error.to_string().contains("/nokit/wulex_typ.lib"),
            "{error}"
        );
    }

    const STATUS: &str = "12. Executing EQUIV_INDUCT pass.
Proved 0 previously unproven $equiv cells.

13. Executing EQUIV_STATUS pass.
Found 22 $equiv cells in equiv:
  Of those cells 20 are proven and 2 are unproven.
  Unproven $equiv $auto$equiv_make.cc:295:find_same_wires$102: \\select_gate.Y_gold \\select_gate.Y_gate
Found a total of 2 unproven $equiv cells.
";

    #[test]
    fn summary_gives_the_unproven_count() {
        assert_eq!(equivalence_summary(STATUS).unwrap(), (22, 2));
        let proven = STATUS.replace("20 are proven and 2", "22 are proven and 0");
        assert_eq!(equivalence_summary(&proven).unwrap(), (22, 0));
    }

    #[test]
    fn log_without_a_summary_fails() {
        let cases = [
            ("", "no summary"),
            ("13. Executing EQUIV_SIMPLE pass.\n", "no summary"),
            (&STATUS[..STATUS.find("  Of those").unwrap()], "no summary"),
            (
                &STATUS.replace("20 are proven", "x are proven"),
                "no summary",
            ),
            (
                &STATUS
                    .replace("Found 22", "Found 0")
                    .replace("20 are proven and 2", "0 are proven and 0"),
                "compared no net",
            ),
            (&STATUS.replace("Found 22", "Found 23"), "23 $equiv cells"),
        ];
        for (text, words) in cases {
            let error = equivalence_summary(text).unwrap_err();
            assert!(error.contains(words), "'{words}' is not in: {error}");
        }
    }

    #[test]
    fn counts_read_from_json() {
        let text = r#"{"modules": {"top": {"cells": {
            "a": {"type": "sg13g2_xnor2_1"}, "b": {"type": "sg13g2_xnor2_1"},
            "c": {"type": "$_XOR_"}}}}}"#;
        let counts = cell_counts(text, "top").unwrap();
        assert_eq!(counts["sg13g2_xnor2_1"], 2);
        let mapped = Mapped {
            verilog: PathBuf::from("mapped.v"),
            json: PathBuf::from("mapped.json"),
            log: PathBuf::from("map_design.log"),
            cells: counts,
        };
        assert_eq!(mapped.instances(), 3);
        let library = scan_cells(&LIBRARY.replace("sg13g2_nand2_1", "sg13g2_xnor2_1")).unwrap();
        assert_eq!(
            unmapped_cells(&mapped, &library),
            BTreeMap::from([("$_XOR_".to_string(), 1)])
        );

        assert!(cell_counts(text, "other")
            .unwrap_err()
            .contains("no module other"));
        assert!(cell_counts(&text.replace("\"type\"", "\"kind\""), "top").is_err());
        assert!(cell_counts(&text[..40], "top").is_err());
    }

    // A session of the design in tests/cases that logged into map.log
    fn session<'a>(rtl: &'a str, step: Option<&'a Step>) -> Session<'a> {
        Session {
            rtl: Path::new(rtl),
            library: Path::new("lib/wulex_typ.lib"),
            log: Path::new("map.log"),
            step,
        }
    }

    #[test]
    fn error_line_stands_alone() {
        let log = "3. Executing ABC pass.\nERROR: ABC failed with status B\nERROR: ABC failed with status B\n";
        let error = logged_error(log).unwrap();
        assert_eq!(
            error,
            LoggedError::Other("ERROR: ABC failed with status B".to_string())
        );
        let step = stopped_step(log).unwrap();
        assert_eq!(
            error.describe(&session("design.v", Some(&step))),
            "Yosys's `abc` stopped: ERROR: ABC failed with status B (log map.log)"
        );
        assert_eq!(
            error.describe(&session("design.v", None)),
            "Yosys stopped: ERROR: ABC failed with status B (log map.log)"
        );
        assert_eq!(
            logged_error("ABC: Warning: The network is combinational.\n"),
            None
        );
    }

    const UNDEFINED_LOG: &str = "1. Executing Liberty frontend: /tmp/wulex_typ.lib.
Imported 7 cell types from liberty file.

2. Executing Verilog-2005 frontend: tests/cases/mapping_design.v

3. Executing SYNTH pass.

3.1. Executing HIERARCHY pass (managing design hierarchy).

ERROR: Module `\\sg13g2_buf_1' referenced in module `\\mapping_design' in cell `\\idle_driver' is not part of the design.
";

    #[test]
    fn undefined_cell_names_the_instance_and_the_step() {
        let step = stopped_step(UNDEFINED_LOG).unwrap();
        assert_eq!(
            step,
            Step {
                command: "synth".to_string(),
                pass: Some("hierarchy".to_string()),
            }
        );
        let error = logged_error(UNDEFINED_LOG).unwrap();
        assert_eq!(
            error,
            LoggedError::Undefined {
                module: "sg13g2_buf_1".to_string(),
                instance: Some(("mapping_design".to_string(), "idle_driver".to_string())),
            }
        );
        assert_eq!(
            error.describe(&session("tests/cases/mapping_design.v", Some(&step))),
            "the design tests/cases/mapping_design.v instantiates sg13g2_buf_1 (instance \
             idle_driver of module mapping_design), which neither the design nor the library \
             lib/wulex_typ.lib defines, so Yosys's `synth` in its `hierarchy` pass stopped (log \
             map.log)"
        );

        println!("yosys: the short form of the message");
        let short = "ERROR: Module `\\sg13g2_buf_1' is not part of the design.ERROR: Module `\\sg13g2_buf_1' is not part of the design.\n";
        assert_eq!(
            logged_error(short).unwrap(),
            LoggedError::Undefined {
                module: "sg13g2_buf_1".to_string(),
                instance: None,
            }
        );
        let garbled =
            "ERROR: Module `\\sg13g2_buf_1' referenced somewhere is not part of the design.\n";
        assert!(matches!(
            logged_error(garbled).unwrap(),
            LoggedError::Other(_)
        ));
    }

    #[test]
    fn step_is_the_last_heading_before_the_error() {
        let step = |text: &str| stopped_step(text).map(|step| step.words());
        let read = "1. Executing Liberty frontend: /tmp/x.lib.\nERROR: Failed to open\n";
        assert_eq!(step(read).as_deref(), Some("`read_liberty`"));
        let verilog = "1. Executing Verilog-2005 frontend: x.v\nERROR: x\n";
        assert_eq!(step(verilog).as_deref(), Some("`read_verilog`"));
        let later = "3. Executing SYNTH pass.\n3.1. Executing HIERARCHY pass (x).\n\
                     4. Executing ABC pass (technology mapping using ABC).\nERROR: ABC failed\n";
        assert_eq!(step(later).as_deref(), Some("`abc`"));
        let inner = "3. Executing SYNTH pass.\n3.1. Executing HIERARCHY pass.\n\
                     3.24. Executing ABC pass.\nERROR: ABC failed\n";
        assert_eq!(step(inner).as_deref(), Some("`synth` in its `abc` pass"));
        let after = "3. Executing SYNTH pass.\nERROR: x\n4. Executing ABC pass.\n";
        assert_eq!(step(after).as_deref(), Some("`synth`"));
        assert_eq!(step("ERROR: no heading\n"), None);
        assert_eq!(step("3. Executing SYNTH pass.\n"), None);
        assert_eq!(step("x. Executing SYNTH pass.\nERROR: x\n"), None);
    }

    const SYNTAX_LOG: &str = "2. Executing Verilog-2005 frontend: designs/bad_syntax.v
Parsing Verilog input from `designs/bad_syntax.v' to AST representation.
designs/bad_syntax.v:8: ERROR: syntax error, unexpected TOK_ENDMODULE";

    #[test]
    fn syntax_error_keeps_its_file_and_line() {
        let error = logged_error(SYNTAX_LOG).unwrap();
        assert_eq!(
            error,
            LoggedError::Located {
                file: "designs/bad_syntax.v".to_string(),
                line: 8,
                message: "syntax error, unexpected TOK_ENDMODULE".to_string(),
            }
        );
        assert_eq!(
            error.describe(&session("tests/cases/bad_syntax.v", None)),
            "syntax error in designs/bad_syntax.v line 8: syntax error, unexpected \
             TOK_ENDMODULE (Yosys log map.log)"
        );

        let repeated = format!(
            "{SYNTAX_LOG}{}\n",
            &SYNTAX_LOG[SYNTAX_LOG.rfind('\n').unwrap()..]
        );
        assert_eq!(logged_error(&repeated).unwrap(), error);
        let spanned = SYNTAX_LOG.replace(".v:8:", ".v:8.3-8.12:");
        assert_eq!(logged_error(&spanned).unwrap(), error);

        println!("yosys: a located fault other than a syntax error");
        let undeclared = "designs/undeclared.v:5: ERROR: Identifier `\\missing' is implicitly \
                          declared and `default_nettype is set to none.\n";
        let message = logged_error(undeclared)
            .unwrap()
            .describe(&session("undeclared.v", None));
        assert!(
            message.starts_with("error in designs/undeclared.v line 5: Identifier"),
            "{message}"
        );

        println!("yosys: text before ERROR that is no file and line");
        for prefix in ["Executing:", "design.v:x8:", ":8:", "design.v 8:"] {
            let text = format!("{prefix} ERROR: syntax error, unexpected ';'\n");
            assert_eq!(
                logged_error(&text).unwrap(),
                LoggedError::Other("ERROR: syntax error, unexpected ';'".to_string()),
                "{prefix}"
            );
        }
    }

    #[test]
    fn missing_top_names_the_design_and_module() {
        let log = "3. Executing SYNTH pass.

3.1. Executing HIERARCHY pass (managing design hierarchy).
ERROR: Module `nosuch' not found!ERROR: Module `nosuch' not found!
";
        let error = logged_error(log).unwrap();
        assert_eq!(
            error,
            LoggedError::NoModule {
                module: "nosuch".to_string(),
                message: "Module `nosuch' not found!".to_string(),
            }
        );
        assert_eq!(
            error.describe(&session("tests/cases/mapping_design.v", None)),
            "the design tests/cases/mapping_design.v has no module nosuch; give its top module \
             with --top (Yosys: \"Module `nosuch' not found!\" in map.log)"
        );

        let escaped = log.replace("`nosuch'", "`\\nosuch'");
        let LoggedError::NoModule { module, .. } = logged_error(&escaped).unwrap() else {
            panic!("not a missing module");
        };
        assert_eq!(module, "nosuch");
    }

    #[test]
    fn yosys_that_cannot_start_fails() {
        let dir = std::env::temp_dir().join(format!("wulex_yosys_{}", std::process::id()));
        let error = run_yosys(
            "nokit-yosys",
            &dir,
            ("empty.ys", "\n"),
            &[],
            "empty.log",
            Path::new("empty.v"),
            Path::new("empty.lib"),
        )
        .unwrap_err()
        .failure;
        assert!(
            error.to_string().contains("can't start nokit-yosys"),
            "{error}"
        );
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn odd_names_fail_before_a_run() {
        assert!(module_name("mapping_design").is_ok());
        for name in ["", "1top", "top; exit", "a b", "top\n"] {
            assert!(module_name(name).is_err(), "{name}");
        }
    }
}
