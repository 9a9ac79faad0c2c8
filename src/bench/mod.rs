// Benches run for sign-off

pub mod design;
pub mod drivers;
mod eye;
pub mod holdout;
mod ladder;
pub mod mapping;
mod measured;
pub mod paths;
pub mod reference;
pub mod study;

use std::path::{Path, PathBuf};

use crate::cases::CrossSection;
use crate::error::Failure;
use crate::line::Line;
use crate::report::write_result;
use crate::spice::printed;
use crate::spice::RunOutput;

pub use eye::{
    configuration_cells, eye, eye_figures, eye_runs, figure_lines, max_delay,
    measure_configuration, plan_sessions, simulate, stop_time, EyeFigures, EyeRun, GroupFigures,
    Simulation, CONFIGURATION_COLUMNS, MISS_PCT,
};
pub use ladder::{ladder, worst, DcPoint};
pub use measured::{Measured, Refinement, Simulated};

/// What a bench reads and where it writes.
#[derive(Debug, Clone)]
pub struct BenchInputs {
    /// Eye sweep case file
    pub cases: PathBuf,
    /// Technology LEF of the kit
    pub lef: PathBuf,
    /// ngspice processes at once
    pub jobs: usize,
    /// Folder of run folders and results
    pub build: PathBuf,
    /// Second place for the short report
    pub report: Option<PathBuf>,
    /// Command line, for the report
    pub command: String,
    /// Converged figures of the eye bench's CI sample
    pub reference: PathBuf,
    /// Open-item list
    pub pending: PathBuf,
}

/// Line sections of the link, between and around the three shunts.
pub const SECTIONS: usize = 4;

/// Relative mismatch allowed between an element value read back from ngspice and its own.
const READ_BACK_TOLERANCE: f64 = 1e-9;

/// Segments per section so that one segment's delay is at most a tenth of the fastest edge.
pub fn segments_per_section(line: &Line, longest: f64, fastest_rise: f64) -> usize {
    let section_delay = line.time_of_flight(longest / SECTIONS as f64);
    let segments = (section_delay / (fastest_rise / 10.0) - 1e-9).ceil();
    segments.max(1.0) as usize
}

fn cross_section_tag(cross: &CrossSection) -> String {
    format!("{}_{}um", cross.layer, cross.width_um).replace('.', "p")
}

// Start a session from an empty folder, so that no earlier output is read.
fn clear_folder(dir: &Path) -> Result<(), Failure> {
    if dir.exists() {
        std::fs::remove_dir_all(dir)
            .map_err(|e| Failure::Run(format!("can't clear {}: {e}", dir.display())))?;
    }
    Ok(())
}

/// Writes a bench's short report to BUILD/BENCH/report.md and to `copy`, then fails with every
/// fault found, so that the figures and the report come out before the bench fails.
fn finish(
    build: &Path,
    bench: &str,
    report: &str,
    copy: Option<&PathBuf>,
    faults: &[String],
) -> Result<(), Failure> {
    write_result(&build.join(bench).join("report.md"), report)?;
    if let Some(copy) = copy {
        write_result(copy, report)?;
    }
    if !faults.is_empty() {
        return Err(Failure::Run(faults.join("; ")));
    }
    Ok(())
}

/// Keys of the open-item list that begin with `prefix`, without it.
pub fn listed_keys(list: &Path, prefix: &str) -> Result<Vec<String>, Failure> {
    let text = std::fs::read_to_string(list)
        .map_err(|e| Failure::Input(format!("can't read {}: {e}", list.display())))?;
    let rows = crate::pending::parse(&text)
        .map_err(|e| Failure::Input(format!("{}: {e}", list.display())))?;
    Ok(rows
        .into_iter()
        .filter_map(|row| row.key.strip_prefix(prefix).map(str::to_string))
        .collect())
}

/// Fails unless each value read back from ngspice equals the configuration's own.
fn read_back(output: &RunOutput, expected: &[(&String, f64)], label: &str) -> Result<(), Failure> {
    for &(name, want) in expected {
        let got = printed(output, name)?;
        if (got - want).abs() > READ_BACK_TOLERANCE * want.abs().max(1e-30) {
            return Err(Failure::Run(format!(
                "{name} reads {got:e} in {}, but {label} wants {want:e}",
                output.log.display()
            )));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::RunOutput;
    use std::collections::BTreeMap;
    use std::path::PathBuf;

    #[test]
    fn segments_follow_the_fastest_edge() {
        // TopMetal1 at 1.64 um: 20 mm at 20 Gb/s wants about 40 segments per section
        let line = Line::new(12_804.9, 0.5e-6, 0.0, 110.85e-12).unwrap();
        let segments = segments_per_section(&line, 20e-3, 10e-12);
        assert!((37..=40).contains(&segments), "{segments}");
        let delay = line.time_of_flight(5e-3) / segments as f64;
        assert!(delay <= 1e-12);
        assert!(line.time_of_flight(5e-3) / (segments - 1) as f64 > 1e-12);
    }

    #[test]
    fn read_back_just_past_its_tolerance() {
        let name = "rterm_1".to_string();
        let output = |value: f64| RunOutput {
            values: BTreeMap::from([(name.clone(), value)]),
            log: PathBuf::from("ngspice.log"),
            elapsed: std::time::Duration::ZERO,
            reused: false,
        };
        assert!(read_back(&output(100.0 * (1.0 + 0.5e-9)), &[(&name, 100.0)], "x").is_ok());
        assert!(read_back(&output(100.0 * (1.0 + 2e-9)), &[(&name, 100.0)], "x").is_err());
        assert!(read_back(&output(100.0 * (1.0 - 2e-9)), &[(&name, 100.0)], "x").is_err());
        let other = "rterm_2".to_string();
        assert!(read_back(&output(100.0), &[(&other, 100.0)], "x").is_err());
    }
}
