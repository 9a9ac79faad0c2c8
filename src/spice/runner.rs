// ngspice batch runs

use std::collections::BTreeMap;
use std::fmt;
use std::fs::{self, File};
use std::io;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

use super::children;
use super::reuse::{self, Lookup, Store};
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
    /// Files in the folder that a measurement reads, kept with the log for reuse
    pub data: Vec<String>,
}

/// Every `name = value` line that the session printed, the path of its log and its run time.
#[derive(Debug, Clone)]
pub struct RunOutput {
    pub values: BTreeMap<String, f64>,
    pub log: PathBuf,
    pub elapsed: Duration,
    /// Taken from a kept run instead of simulated
    pub reused: bool,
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
    /// The started program could not be waited for.
    Wait(io::Error),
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
    /// A file that the deck includes or ngspice loads at start-up could not be hashed.
    Hash { path: PathBuf, reason: String },
    /// The program's `--version` failed or printed nothing.
    Version {
        program: String,
        status: Option<i32>,
    },
    /// A data file that the spec names was not written.
    NoData(String),
    /// The run could not be kept, or the store can't be written.
    Keep { path: PathBuf, error: io::Error },
    /// A run reused from the store at `folder` whose log failed.
    Reused {
        folder: PathBuf,
        failure: Box<Failure>,
    },
}

impl fmt::Display for Failure {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Failure::Folder(error) => write!(formatter, "cannot use the run folder: {error}"),
            Failure::Start { program, error } => {
                write!(formatter, "cannot start {program}: {error}")
            }
            Failure::Wait(error) => write!(formatter, "cannot wait for ngspice: {error}"),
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
            Failure::Hash { path, reason } => {
                write!(formatter, "cannot hash {}: {reason}", path.display())
            }
            Failure::Version { program, status } => {
                write!(
                    formatter,
                    "{program} --version printed no version (status {status:?})"
                )
            }
            Failure::NoData(name) => write!(formatter, "the run wrote no {name}"),
            Failure::Keep { path, error } => {
                write!(
                    formatter,
                    "can't keep the run in {}: {error}; make the folder writable or give another --build",
                    path.display()
                )
            }
            Failure::Reused { folder, failure } => {
                write!(
                    formatter,
                    "{failure} (the run was reused from {}, and --fresh runs it again)",
                    folder.display()
                )
            }
        }
    }
}

impl fmt::Display for RunError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        // name the store alone when the run itself went well
        if let Failure::Keep { .. } = self.failure {
            return write!(formatter, "{}", self.failure);
        }
        write!(
            formatter,
            "ngspice run in {} failed: {}",
            self.dir.display(),
            self.failure
        )
    }
}

impl std::error::Error for RunError {}

/// A value that the session printed, or a failure naming its log.
pub fn printed(output: &RunOutput, name: &str) -> Result<f64, crate::error::Failure> {
    output.values.get(name).copied().ok_or_else(|| {
        crate::error::Failure::Run(format!("{name} is missing from {}", output.log.display()))
    })
}

/// Runs `ngspice` from the search path on one deck.
pub fn run(spec: &RunSpec) -> Result<RunOutput, RunError> {
    run_with("ngspice", spec)
}

/// Runs `program` on one deck, reusing kept runs of the store that `keep_runs` set.
pub fn run_with(program: &str, spec: &RunSpec) -> Result<RunOutput, RunError> {
    run_kept(program, spec, reuse::current().as_ref())
}

/// Runs `program -b deck.sp` in the spec's folder and collects its printed values.
///
/// A transistor-level spec (one with a kit) is taken from `store` when a whole run of its key
/// is kept there and the store is not fresh, and a successful run of one is kept. A kept run
/// with a missing or changed file, or whose manifest names another key or deck, is discarded
/// and run again, with a printed line. A store that can't be written fails before ngspice
/// starts. The folder is created if needed, and its deck, log and data files are overwritten.
/// Other files in it are left alone.
pub fn run_kept(
    program: &str,
    spec: &RunSpec,
    store: Option<&Store>,
) -> Result<RunOutput, RunError> {
    let fail = |failure| RunError {
        dir: spec.dir.clone(),
        failure,
    };
    let kept = match (store, &spec.kit) {
        (Some(store), Some(_)) => Some((store, reuse::key(program, spec).map_err(fail)?)),
        _ => None,
    };

    // take a kept run
    if let Some((store, key)) = &kept {
        if !store.fresh {
            let start = Instant::now();
            match store.read(key, spec) {
                Lookup::Kept(files) => {
                    let output =
                        reuse_files(spec, files, start).map_err(|failure| match failure {
                            Failure::Folder(_) => fail(failure),
                            judged => fail(Failure::Reused {
                                folder: store.path(key),
                                failure: Box::new(judged),
                            }),
                        })?;
                    reuse::count(true);
                    return Ok(output);
                }
                Lookup::Damaged(damage) => {
                    println!(
                        "runs: kept run {key} is damaged ({damage}), so it is discarded and {} runs again",
                        spec.dir.display()
                    );
                    store.discard(key);
                }
                Lookup::Absent => {}
            }
        }
    }

    // simulate, and keep a transistor-level run
    if let Some((store, _)) = &kept {
        store.check_writable().map_err(fail)?;
    }
    let output = simulate(program, spec).map_err(fail)?;
    if let Some((store, key)) = &kept {
        store.keep(key, spec).map_err(fail)?;
    }
    reuse::count(false);
    Ok(output)
}

// Create the spec's folder with its deck, and the kit's start-up file for a transistor-level run.
fn write_deck(spec: &RunSpec) -> Result<(), Failure> {
    fs::create_dir_all(&spec.dir).map_err(Failure::Folder)?;
    fs::write(spec.dir.join(DECK_FILE), &spec.deck).map_err(Failure::Folder)?;
    if let Some(kit) = &spec.kit {
        fs::copy(kit.spiceinit(), spec.dir.join(".spiceinit")).map_err(Failure::Folder)?;
    }
    Ok(())
}

// Write the deck and the kept files into the spec's folder, and judge the log as if it were new.
fn reuse_files(
    spec: &RunSpec,
    files: Vec<(String, Vec<u8>)>,
    start: Instant,
) -> Result<RunOutput, Failure> {
    write_deck(spec)?;
    for (name, bytes) in &files {
        fs::write(spec.dir.join(name), bytes).map_err(Failure::Folder)?;
    }
    let log = spec.dir.join(LOG_FILE);
    let bytes = fs::read(&log).map_err(Failure::Folder)?;
    let values = judge(spec, &String::from_utf8_lossy(&bytes), Ok(()))?;
    Ok(RunOutput {
        values,
        log,
        elapsed: start.elapsed(),
        reused: true,
    })
}

fn simulate(program: &str, spec: &RunSpec) -> Result<RunOutput, Failure> {
    let log = spec.dir.join(LOG_FILE);

    // write the deck and remove old data
    write_deck(spec)?;
    for name in &spec.data {
        match fs::remove_file(spec.dir.join(name)) {
            Err(error) if error.kind() != io::ErrorKind::NotFound => {
                return Err(Failure::Folder(error))
            }
            _ => {}
        }
    }
    let log_file = File::create(&log).map_err(Failure::Folder)?;
    let error_file = log_file.try_clone().map_err(Failure::Folder)?;

    // Run ngspice with its output line-buffered, because a note that it writes to stderr, such
    // as "Starting dynamic gmin stepping", otherwise lands inside a printed line of the log.
    let found = find_program(program).ok_or_else(|| Failure::Start {
        program: program.to_string(),
        error: io::Error::new(io::ErrorKind::NotFound, "not found on PATH"),
    })?;
    let line_buffer = find_program(LINE_BUFFER).ok_or_else(|| Failure::Start {
        program: LINE_BUFFER.to_string(),
        error: io::Error::new(io::ErrorKind::NotFound, "not found on PATH"),
    })?;
    let mut command = Command::new(line_buffer);
    command.arg("-oL").arg(found);

    // load the kit's models through its own start-up file
    // That file names the OSDI models as $PDK_ROOT/$PDK/..., so both are set for this run.
    if let Some(kit) = &spec.kit {
        command
            .env("PDK_ROOT", kit.pdk_root())
            .env("PDK", kit.name());
    }

    // run ngspice as a listed child, which a stop signal ends
    let start = Instant::now();
    command
        .arg("-b")
        .arg(DECK_FILE)
        .current_dir(&spec.dir)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log_file)
        .stderr(error_file);
    let child = children::spawn(&mut command, "ngspice").map_err(|error| Failure::Start {
        program: program.to_string(),
        error,
    })?;
    let status = children::wait(child).map_err(Failure::Wait)?;

    // judge the output
    let bytes = fs::read(&log).map_err(Failure::Folder)?;
    let exit = if status.success() {
        Ok(())
    } else {
        Err(status.code())
    };
    let values = judge(spec, &String::from_utf8_lossy(&bytes), exit)?;
    if let Some(name) = spec.data.iter().find(|name| !spec.dir.join(name).is_file()) {
        return Err(Failure::NoData(name.clone()));
    }
    Ok(RunOutput {
        values,
        log,
        elapsed: start.elapsed(),
        reused: false,
    })
}

// Values of a log: no error line, a clean exit, finite numbers and every required name.
fn judge(
    spec: &RunSpec,
    text: &str,
    exit: Result<(), Option<i32>>,
) -> Result<BTreeMap<String, f64>, Failure> {
    if let Some((line, _)) = find_error_line(text) {
        return Err(Failure::ErrorLine {
            line,
            text: error_text(text, line),
        });
    }
    exit.map_err(Failure::Exit)?;
    let values = parse_values(text)?;
    let missing: Vec<String> = spec
        .required
        .iter()
        .filter(|name| !values.contains_key(*name))
        .cloned()
        .collect();
    if !missing.is_empty() {
        return Err(Failure::Missing(missing));
    }
    Ok(values)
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

/// Program that runs ngspice with its standard output line-buffered.
const LINE_BUFFER: &str = "stdbuf";

/// Executable file of `program`: the path itself when it holds a slash, else the first match
/// on PATH.
fn find_program(program: &str) -> Option<PathBuf> {
    use std::os::unix::fs::PermissionsExt;
    let executable = |path: &Path| {
        fs::metadata(path)
            .is_ok_and(|meta| meta.is_file() && meta.permissions().mode() & 0o111 != 0)
    };
    if program.contains('/') {
        let path = PathBuf::from(program);
        return executable(&path).then_some(path);
    }
    std::env::var_os("PATH")?
        .to_str()?
        .split(':')
        .map(|folder| Path::new(folder).join(program))
        .find(|path| executable(path))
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
    fn programs_are_found_on_the_path_or_by_their_own_path() {
        let shell = find_program("sh").unwrap();
        assert!(shell.ends_with("sh"), "{}", shell.display());
        assert_eq!(find_program(shell.to_str().unwrap()), Some(shell.clone()));
        assert_eq!(find_program("wulex-no-such-ngspice"), None);
        assert_eq!(find_program("/nokit/ngspice"), None);
        assert!(find_program(LINE_BUFFER).is_some());
    }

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
