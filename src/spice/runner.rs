// ngspice batch runs

use std::collections::BTreeMap;
use std::fmt;
use std::fs::{self, File};
use std::io;
use std::path::PathBuf;
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use crate::drivers::Kit;

/// File name of the rendered deck in a run folder.
pub const DECK_FILE: &str = "deck.sp";
/// File name of the ngspice output (stdout and stderr) in a run folder.
pub const LOG_FILE: &str = "ngspice.log";

/// Output fragments that mark a failed run, matched without regard to case.
///
/// ngspice 45 exits 0 after many of these, for example "unknown parameter (inf)" after a
/// `reset`, after which the next `op` does not run and `let` reads the previous plot.
pub const ERROR_PATTERNS: &[&str] = &[
    "error",
    "unknown parameter",
    "undefined parameter",
    "cannot compute substitute",
    "singular matrix",
    "timestep too small",
    "aborted",
    "no simulations run",
    "not parsed",
    "no such",
    "not available",
    "could not find",
    "can't find",
    "cannot find",
    "not found",
    "no matching",
];

/// One ngspice session: its own folder, the deck text and the names it must print.
#[derive(Debug, Clone)]
pub struct RunSpec {
    pub dir: PathBuf,
    pub deck: String,
    pub required: Vec<String>,
    /// The kit whose models the deck loads, for a run that simulates transistors
    pub kit: Option<Kit>,
}

/// Every `name = value` line that the session printed, the path of its log and its run time.
#[derive(Debug, Clone)]
pub struct RunOutput {
    pub values: BTreeMap<String, f64>,
    pub log: PathBuf,
    pub elapsed: Duration,
}

/// A failed run and the folder it ran in.
#[derive(Debug)]
pub struct RunError {
    pub dir: PathBuf,
    pub failure: Failure,
}

#[derive(Debug)]
pub enum Failure {
    /// The folder, deck or log could not be written or read.
    Folder(io::Error),
    /// The program could not be started (for example, it is not installed).
    Start { program: String, error: io::Error },
    /// ngspice exited with a non-zero status, or `None` when a signal stopped it.
    Exit(Option<i32>),
    /// ngspice printed an error; `line` counts from 1 in the log.
    ErrorLine { line: usize, text: String },
    /// A `name = value` line whose value is not a finite number.
    Garbled { line: usize, text: String },
    /// A name printed more than once.
    Duplicate(String),
    /// Required names that were not printed.
    Missing(Vec<String>),
    /// Two jobs of one batch were given the same folder.
    SharedFolder,
}

impl fmt::Display for Failure {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Failure::Folder(error) => write!(formatter, "cannot use the run folder: {error}"),
            Failure::Start { program, error } => {
                write!(formatter, "cannot start {program}: {error}")
            }
            Failure::Exit(Some(code)) => write!(formatter, "ngspice exited with status {code}"),
            Failure::Exit(None) => write!(formatter, "ngspice was stopped by a signal"),
            Failure::ErrorLine { line, text } => {
                write!(formatter, "{LOG_FILE} line {line}: {text}")
            }
            Failure::Garbled { line, text } => {
                write!(formatter, "{LOG_FILE} line {line} has no number: {text}")
            }
            Failure::Duplicate(name) => write!(formatter, "{name} is printed more than once"),
            Failure::Missing(names) => {
                let shown: Vec<&str> = names.iter().take(5).map(String::as_str).collect();
                write!(
                    formatter,
                    "{} required value(s) not printed: {}",
                    names.len(),
                    shown.join(", ")
                )?;
                if names.len() > shown.len() {
                    write!(formatter, ", ...")?;
                }
                Ok(())
            }
            Failure::SharedFolder => write!(formatter, "the folder is given to more than one job"),
        }
    }
}

impl fmt::Display for RunError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(
            formatter,
            "ngspice run in {} failed: {}",
            self.dir.display(),
            self.failure
        )
    }
}

impl std::error::Error for RunError {}

/// Runs `ngspice` from the search path on one deck.
pub fn run(spec: &RunSpec) -> Result<RunOutput, RunError> {
    run_with("ngspice", spec)
}

/// Runs `program -b deck.sp` in the spec's folder and collects its printed values.
///
/// The folder is created if needed, and its deck and log are overwritten. Other files in it are
/// left alone.
pub fn run_with(program: &str, spec: &RunSpec) -> Result<RunOutput, RunError> {
    let fail = |failure| RunError {
        dir: spec.dir.clone(),
        failure,
    };
    let log = spec.dir.join(LOG_FILE);

    // write the deck
    fs::create_dir_all(&spec.dir).map_err(|e| fail(Failure::Folder(e)))?;
    fs::write(spec.dir.join(DECK_FILE), &spec.deck).map_err(|e| fail(Failure::Folder(e)))?;
    let log_file = File::create(&log).map_err(|e| fail(Failure::Folder(e)))?;
    let error_file = log_file.try_clone().map_err(|e| fail(Failure::Folder(e)))?;
    let mut command = Command::new(program);

    // load the kit's models through its own start-up file
    // That file names the OSDI models as $PDK_ROOT/$PDK/..., so both are set for this run.
    if let Some(kit) = &spec.kit {
        fs::copy(kit.spiceinit(), spec.dir.join(".spiceinit"))
            .map_err(|e| fail(Failure::Folder(e)))?;
        command
            .env("PDK_ROOT", kit.pdk_root())
            .env("PDK", kit.name());
    }

    // run ngspice
    let start = Instant::now();
    let status = command
        .arg("-b")
        .arg(DECK_FILE)
        .current_dir(&spec.dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log_file)
        .stderr(error_file)
        .status()
        .map_err(|error| {
            fail(Failure::Start {
                program: program.to_string(),
                error,
            })
        })?;

    // judge the output
    let bytes = fs::read(&log).map_err(|e| fail(Failure::Folder(e)))?;
    let text = String::from_utf8_lossy(&bytes);
    if let Some((line, _)) = find_error_line(&text) {
        return Err(fail(Failure::ErrorLine {
            line,
            text: error_text(&text, line),
        }));
    }
    if !status.success() {
        return Err(fail(Failure::Exit(status.code())));
    }
    let values = parse_values(&text).map_err(fail)?;
    let missing: Vec<String> = spec
        .required
        .iter()
        .filter(|name| !values.contains_key(*name))
        .cloned()
        .collect();
    if !missing.is_empty() {
        return Err(fail(Failure::Missing(missing)));
    }
    Ok(RunOutput {
        values,
        log,
        elapsed: start.elapsed(),
    })
}

/// Finds the first line, counted from 1, that holds one of `ERROR_PATTERNS`.
///
/// Lines that are `name = value` measurements are not searched, so a measurement may be named
/// `error_rate`.
pub fn find_error_line(text: &str) -> Option<(usize, &str)> {
    text.lines().enumerate().find_map(|(index, line)| {
        if measurement(line).is_some() {
            return None;
        }
        let lower = line.to_ascii_lowercase();
        ERROR_PATTERNS
            .iter()
            .any(|pattern| lower.contains(pattern))
            .then_some((index + 1, line))
    })
}

// Add the line after a header such as "Error on line 5 or its substitute:", as it holds the cause.
fn error_text(text: &str, line: usize) -> String {
    let lines: Vec<&str> = text.lines().collect();
    let first = lines[line - 1].trim();
    match lines.get(line) {
        Some(next) if first.ends_with(':') && !next.trim().is_empty() => {
            format!("{first} {}", next.trim())
        }
        _ => first.to_string(),
    }
}

/// Collects every `name = value` line into a map.
///
/// A line counts as a measurement when the text before the first `=` is one token (letters,
/// digits and `_ . @ [ ] ( ) #`, starting with a letter, `_` or `@`) and the text after it is
/// one token. That value must be a finite number. Other lines, such as
/// `Doing analysis at TEMP = 27.000000 and TNOM = 27.000000`, are ignored.
pub fn parse_values(text: &str) -> Result<BTreeMap<String, f64>, Failure> {
    let mut values = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let Some((name, value)) = measurement(line) else {
            continue;
        };
        let number = match value.parse::<f64>() {
            Ok(number) if number.is_finite() => number,
            _ => {
                return Err(Failure::Garbled {
                    line: index + 1,
                    text: line.trim().to_string(),
                })
            }
        };
        if values.insert(name.to_string(), number).is_some() {
            return Err(Failure::Duplicate(name.to_string()));
        }
    }
    Ok(values)
}

fn measurement(line: &str) -> Option<(&str, &str)> {
    let (name, value) = line.split_once('=')?;
    let name = name.trim();
    let value = value.trim();
    let mut characters = name.chars();
    let first = characters.next()?;
    let name_ok = (first.is_ascii_alphabetic() || first == '_' || first == '@')
        && characters.all(|c| c.is_ascii_alphanumeric() || "_.@[]()#".contains(c));
    let value_ok = !value.is_empty() && !value.contains(char::is_whitespace);
    (name_ok && value_ok).then_some((name, value))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_printed_values() {
        let text = "Circuit: ladder\n\
                    Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
                    No. of Data Rows : 1\n\
                    vfar_17 = 1.283532e-01\n\
                    @g1[gain] = 6.666667e-03\n\
                    t3                  =  1.234478e-09\n\
                    Stack = 0 bytes.\n";
        let values = parse_values(text).unwrap();
        assert_eq!(values.len(), 3);
        assert_eq!(values["vfar_17"], 1.283532e-01);
        assert_eq!(values["@g1[gain]"], 6.666667e-03);
        assert_eq!(values["t3"], 1.234478e-09);
    }

    #[test]
    fn garbled_number_fails() {
        for bad in [
            "vfar_1 = 1.2.3e-1",
            "vfar_1 = 0,5",
            "vfar_1 = nan",
            "vfar_1 = inf",
            "vfar_1 = failed",
        ] {
            let text = format!("vfar_0 = 1\n{bad}\n");
            match parse_values(&text) {
                Err(Failure::Garbled { line: 2, .. }) => {}
                other => panic!("{bad:?} gave {other:?}"),
            }
        }
    }

    #[test]
    fn repeated_name_fails() {
        let result = parse_values("vfar_1 = 1\nvfar_1 = 2\n");
        assert!(matches!(result, Err(Failure::Duplicate(name)) if name == "vfar_1"));
    }

    #[test]
    fn error_lines_are_found() {
        let lines = [
            "Error: unknown subckt: xfoo n2 0 nosub",
            "  unknown parameter (inf) ",
            "Undefined parameter [foo]",
            "Warning: singular matrix:  check node n4",
            "doAnalyses: TRAN:  Timestep too small; time = 1.002e-09",
            "Warning from checkvalid: vector n9 is not available or has zero length.",
            "frobnicate: no such command available in ngspice",
            "No matching instances or models",
            "warning, can't find model 'junk' from line",
        ];
        for line in lines {
            let text = format!("Circuit: test\nvfar_1 = 1\n{line}\n");
            assert_eq!(find_error_line(&text), Some((3, line)), "{line:?}");
        }
    }

    #[test]
    fn clean_output_has_no_error_line() {
        let text = "Note: No compatibility mode selected!\nCircuit: ladder\nReset re-loads circuit ladder\n\
                    Using SPARSE 1.3 as Direct Linear Solver\nerror_rate = 1e-3\n";
        assert_eq!(find_error_line(text), None);
    }
}
