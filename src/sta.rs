// Kit delays through OpenSTA

use std::collections::BTreeMap;
use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::drivers::DriverCell;
use crate::error::Failure;

const SCRIPT: &str = include_str!("../sta/kit_delays.tcl");
const SCRIPT_FILE: &str = "kit_delays.tcl";
const INPUTS_FILE: &str = "inputs.tcl";
const LOG_FILE: &str = "sta.log";

/// Figures the script prints, in ns
const NAMES: [&str; 4] = [
    "rise_delay_ns",
    "rise_input_slew_ns",
    "fall_delay_ns",
    "fall_input_slew_ns",
];

/// Delays of a kit arc read from the kit's Liberty, for the output rising and falling.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KitDelay {
    pub rise_s: f64,
    pub fall_s: f64,
}

/// Figures of one run, in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Figures {
    rise_delay: f64,
    rise_input_slew: f64,
    fall_delay: f64,
    fall_input_slew: f64,
}

/// The kit's delay of the cell's arc, read by `sta` from the search path.
///
/// The slews are those of a rising and a falling input, 20%-80%, and the load is in farads.
/// The run's script, inputs, netlist and log are left in `dir`.
pub fn kit_delay(
    liberty: &Path,
    cell: &DriverCell,
    rise_slew_s: f64,
    fall_slew_s: f64,
    load_f: f64,
    dir: &Path,
) -> Result<KitDelay, Failure> {
    kit_delay_with("sta", liberty, cell, rise_slew_s, fall_slew_s, load_f, dir)
}

/// The kit's delay of the cell's arc, read by `program` run as OpenSTA in `dir`.
pub fn kit_delay_with(
    program: &str,
    liberty: &Path,
    cell: &DriverCell,
    rise_slew_s: f64,
    fall_slew_s: f64,
    load_f: f64,
    dir: &Path,
) -> Result<KitDelay, Failure> {
    let fail = |reason: String| {
        Failure::Run(format!(
            "OpenSTA run of {} in {} failed: {reason}",
            cell.name,
            dir.display()
        ))
    };

    // inputs
    for (name, value) in [
        ("rise slew", rise_slew_s),
        ("fall slew", fall_slew_s),
        ("load", load_f),
    ] {
        if !(value.is_finite() && value > 0.0) {
            return Err(Failure::Input(format!(
                "the {name} of {} must be a positive number, not {value}",
                cell.name
            )));
        }
    }
    let liberty = liberty.canonicalize().map_err(|error| {
        Failure::Input(format!("can't read Liberty {}: {error}", liberty.display()))
    })?;
    let (rise_slew_ns, fall_slew_ns) = (rise_slew_s * 1e9, fall_slew_s * 1e9);
    let inputs = inputs(
        &liberty.to_string_lossy(),
        cell,
        rise_slew_ns,
        fall_slew_ns,
        load_f * 1e12,
    )?;

    // run OpenSTA; a warning fails here, because the arc's value is taken as the kit's
    let session = run_session(program, dir, (SCRIPT_FILE, SCRIPT), &inputs, LOG_FILE)?;
    if let Some(line) = session.warnings.first() {
        return Err(fail(line.clone()));
    }
    let figures = figures(&session.values).map_err(fail)?;

    // input slews against those set
    let (rise_input, fall_input) = if cell.inverting {
        (fall_slew_ns, rise_slew_ns)
    } else {
        (rise_slew_ns, fall_slew_ns)
    };
    for (used, set) in [
        (figures.rise_input_slew, rise_input),
        (figures.fall_input_slew, fall_input),
    ] {
        if (used - set).abs() > 1e-6 * set {
            return Err(fail(format!(
                "an arc used an input slew of {used} ns where {set} ns was set"
            )));
        }
    }

    Ok(KitDelay {
        rise_s: figures.rise_delay * 1e-9,
        fall_s: figures.fall_delay * 1e-9,
    })
}

/// One OpenSTA session: the figures it printed as `name = value` and its warning lines.
#[derive(Debug, Clone)]
pub struct Session {
    pub values: BTreeMap<String, f64>,
    pub warnings: Vec<String>,
    pub log: PathBuf,
}

impl Session {
    /// A figure that the session printed.
    pub fn value(&self, name: &str) -> Result<f64, Failure> {
        self.values
            .get(name)
            .copied()
            .ok_or_else(|| Failure::Run(format!("{name} is missing from {}", self.log.display())))
    }
}

/// Runs `script` with `program` in `dir`, after `inputs` written as inputs.tcl.
///
/// A session that cannot start, exits non-zero, prints an error or prints a garbled or repeated
/// figure fails. Warning lines are returned for the caller to count.
pub fn run_session(
    program: &str,
    dir: &Path,
    script: (&str, &str),
    inputs: &str,
    log_name: &str,
) -> Result<Session, Failure> {
    let (script_name, script_text) = script;
    let log = dir.join(log_name);
    let fail = |reason: String| {
        Failure::Run(format!(
            "OpenSTA session {script_name} in {} failed: {reason}",
            dir.display()
        ))
    };
    let write = |error: std::io::Error| fail(format!("can't write the folder: {error}"));
    fs::create_dir_all(dir).map_err(write)?;
    fs::write(dir.join(script_name), script_text).map_err(write)?;
    fs::write(dir.join(INPUTS_FILE), inputs).map_err(write)?;
    let log_file = File::create(&log).map_err(write)?;
    let error_file = log_file.try_clone().map_err(write)?;

    let status = crate::spice::child_status(
        Command::new(program)
            .args(["-no_init", "-no_splash", "-exit", script_name])
            .current_dir(dir)
            .stdin(Stdio::null())
            .stdout(log_file)
            .stderr(error_file),
        "sta",
    )
    .map_err(|error| fail(format!("can't start {program}: {error}")))?;

    let bytes = fs::read(&log).map_err(write)?;
    let text = String::from_utf8_lossy(&bytes);
    if let Some(line) = text.lines().find(|line| line.contains("Error")) {
        return Err(fail(line.trim().to_string()));
    }
    if !status.success() {
        return Err(fail(format!("{program} exited with {status}")));
    }
    let values = crate::spice::parse_values(&text).map_err(|e| fail(e.to_string()))?;
    let warnings = text
        .lines()
        .filter(|line| line.contains("Warning"))
        .map(|line| line.trim().to_string())
        .collect();
    Ok(Session {
        values,
        warnings,
        log,
    })
}

/// `set` lines of a session's inputs; a value that Tcl would read as syntax fails.
pub fn tcl_inputs(values: &[(&str, String)]) -> Result<String, Failure> {
    let mut text = String::new();
    for (name, value) in values {
        if value.contains(['{', '}', '\\', '\n']) {
            return Err(Failure::Input(format!(
                "the {name} '{value}' holds a character that Tcl would read"
            )));
        }
        text.push_str(&format!("set {name} {{{value}}}\n"));
    }
    Ok(text)
}

/// The `set` lines that the script sources, with times in ns and the load in pF.
fn inputs(
    liberty: &str,
    cell: &DriverCell,
    rise_slew_ns: f64,
    fall_slew_ns: f64,
    load_pf: f64,
) -> Result<String, Failure> {
    let sides: Vec<String> = cell
        .sides
        .iter()
        .map(|(pin, level)| format!("{pin} {}", u8::from(*level)))
        .collect();
    let mut text = String::new();
    for (name, value) in [
        ("liberty", liberty.to_string()),
        ("cell", cell.name.to_string()),
        ("input", cell.input.to_string()),
        ("output", cell.output.to_string()),
        ("sides", sides.join(" ")),
        ("when", cell.when.to_string()),
        ("rise_slew", rise_slew_ns.to_string()),
        ("fall_slew", fall_slew_ns.to_string()),
        ("load", load_pf.to_string()),
    ] {
        if value.contains(['{', '}', '\\', '\n']) {
            return Err(Failure::Input(format!(
                "the {name} '{value}' of {} holds a character that Tcl would read",
                cell.name
            )));
        }
        text.push_str(&format!("set {name} {{{value}}}\n"));
    }
    Ok(text)
}

/// The script's figures among the values that a session printed.
fn figures(values: &BTreeMap<String, f64>) -> Result<Figures, String> {
    let found: Vec<Option<f64>> = NAMES
        .iter()
        .map(|name| values.get(*name).copied())
        .collect();
    match found[..] {
        [Some(rise_delay), Some(rise_input_slew), Some(fall_delay), Some(fall_input_slew)] => {
            Ok(Figures {
                rise_delay,
                rise_input_slew,
                fall_delay,
                fall_input_slew,
            })
        }
        _ => {
            let missing: Vec<&str> = NAMES
                .iter()
                .zip(&found)
                .filter(|(_, value)| value.is_none())
                .map(|(name, _)| *name)
                .collect();
            Err(format!("{} not printed", missing.join(", ")))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drivers::cell;

    const PRINTED: &str = "rise_delay_ns = 0.218583003
rise_input_slew_ns = 0.096600004
fall_delay_ns = 0.180533007
fall_input_slew_ns = 0.096600004
";

    fn parse(text: &str) -> Result<Figures, String> {
        let values = crate::spice::parse_values(text).map_err(|e| e.to_string())?;
        figures(&values)
    }

    #[test]
    fn parse_reads_the_printed_figures() {
        let figures = parse(PRINTED).unwrap();
        assert_eq!(figures.rise_delay, 0.218583003);
        assert_eq!(figures.fall_delay, 0.180533007);
        assert_eq!(figures.fall_input_slew, 0.096600004);
    }

    #[test]
    fn missing_line_fails() {
        let text = PRINTED.replace("fall_delay_ns = 0.180533007\n", "");
        let message = parse(&text).unwrap_err();
        assert!(message.contains("fall_delay_ns"), "{message}");
    }

    #[test]
    fn garbled_number_fails() {
        for garbled in ["0.18x", "nan", "inf", ""] {
            let text = PRINTED.replace("0.180533007", garbled);
            let message = parse(&text).unwrap_err();
            assert!(message.contains("fall_delay_ns"), "{message}");
        }
    }

    #[test]
    fn duplicate_name_fails() {
        let text = format!("{PRINTED}rise_delay_ns = 0.2\n");
        let message = parse(&text).unwrap_err();
        assert!(message.contains("more than once"), "{message}");
    }

    #[test]
    fn inputs_name_the_arc() {
        let xnor = cell("sg13g2_xnor2_1").unwrap();
        let text = inputs("/kit/typ.lib", xnor, 0.0966, 0.174, 0.0234).unwrap();
        assert!(text.contains("set sides {B 0}\n"), "{text}");
        assert!(text.contains("set when {!B}\n"), "{text}");
        assert!(text.contains("set fall_slew {0.174}\n"), "{text}");
        assert!(inputs("/kit/{typ}.lib", xnor, 0.0966, 0.174, 0.0234).is_err());
    }

    #[test]
    fn bad_values_fail_before_the_run() {
        let inv = cell("sg13g2_inv_1").unwrap();
        let dir = std::env::temp_dir().join(format!("wulex_sta_{}", std::process::id()));
        for (rise, fall, load) in [
            (0.0, 1e-10, 1e-14),
            (1e-10, f64::NAN, 1e-14),
            (1e-10, 1e-10, -1e-14),
        ] {
            let result = kit_delay(Path::new("/kit/typ.lib"), inv, rise, fall, load, &dir);
            assert!(matches!(result, Err(Failure::Input(_))), "{result:?}");
        }
        assert!(!dir.exists());
    }
}
