// Liberty report: arcs written, the grid study's worst centre and signoff's kit median

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use super::run::library_file;
use crate::drivers::{library_cells, CORNERS};
use crate::error::Failure;
use crate::report::{run_line, write_result};

/// How far the per-cell reading of signoff's CSV may lie from its own median, in percentage
/// points; the CSV holds six digits of each entry.
const MEDIAN_AGREEMENT: f64 = 0.01;

fn read(path: &Path) -> Result<String, Failure> {
    std::fs::read_to_string(path)
        .map_err(|e| Failure::Input(format!("can't read {}: {e}", path.display())))
}

/// Timing groups of each cell in a library that Wulex wrote.
pub fn timing_groups(text: &str) -> BTreeMap<String, usize> {
    let mut groups = BTreeMap::new();
    let mut cell = None;
    for line in text.lines().map(str::trim) {
        if let Some(name) = line
            .strip_prefix("cell (")
            .and_then(|rest| rest.strip_suffix(") {"))
        {
            cell = Some(name.trim_matches('"').to_string());
            groups.insert(name.trim_matches('"').to_string(), 0);
        } else if line.starts_with("timing ()") {
            if let Some(name) = &cell {
                *groups.get_mut(name).expect("the cell was inserted") += 1;
            }
        }
    }
    groups
}

/// The run that the opening comment of a written library names.
pub fn written_by(text: &str) -> Option<&str> {
    text.lines()
        .take_while(|line| !line.trim_start().starts_with("library ("))
        .find_map(|line| line.trim().strip_prefix("Run: "))
}

fn median(values: &mut [f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    Some(if values.len() % 2 == 1 {
        values[middle]
    } else {
        (values[middle - 1] + values[middle]) / 2.0
    })
}

/// Median error against the kit of each cell, and of all entries, from signoff's reference CSV.
pub fn kit_medians(text: &str, path: &Path) -> Result<(BTreeMap<String, f64>, f64), Failure> {
    let mut lines = text.lines();
    let header = lines.next().unwrap_or("");
    let columns: Vec<&str> = header.split(',').collect();
    let column = |name: &str| {
        columns
            .iter()
            .position(|c| *c == name)
            .ok_or_else(|| Failure::Input(format!("{} has no column {name}", path.display())))
    };
    let (cell, own, kit) = (column("cell")?, column("own_ps")?, column("kit_ps")?);
    let mut by_cell: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    let mut all = Vec::new();
    for (index, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        let number = |at: usize| -> Result<f64, Failure> {
            fields
                .get(at)
                .and_then(|f| f.parse::<f64>().ok())
                .filter(|v| v.is_finite())
                .ok_or_else(|| {
                    Failure::Input(format!("{} line {}: {line}", path.display(), index + 2))
                })
        };
        let (own, kit) = (number(own)?, number(kit)?);
        if kit == 0.0 {
            return Err(Failure::Input(format!(
                "{} line {}: the kit's entry is zero",
                path.display(),
                index + 2
            )));
        }
        let error = 100.0 * (own - kit).abs() / kit.abs();
        let name = fields.get(cell).copied().unwrap_or("").to_string();
        by_cell.entry(name).or_default().push(error);
        all.push(error);
    }
    let overall = median(&mut all)
        .ok_or_else(|| Failure::Input(format!("{} has no entry", path.display())))?;
    let medians = by_cell
        .into_iter()
        .map(|(name, mut errors)| {
            (
                name,
                median(&mut errors).expect("a listed cell has entries"),
            )
        })
        .collect();
    Ok((medians, overall))
}

/// Signoff's own kit median of a corner from its report.json.
fn signoff_median(report: &serde_json::Value, corner: &str, path: &Path) -> Result<f64, Failure> {
    let name = format!("kit_median_error_{corner}_plain_pct");
    report["figures"][&name]
        .as_f64()
        .ok_or_else(|| Failure::Input(format!("{} has no figure {name}", path.display())))
}

/// The worst centre of each cell from the grid study's CSV: error in % and ps, and where.
fn centres(text: &str, path: &Path) -> Result<BTreeMap<String, (f64, f64, String)>, Failure> {
    let mut found = BTreeMap::new();
    for (index, line) in text.lines().enumerate().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        let garbled = || Failure::Input(format!("{} line {}: {line}", path.display(), index + 1));
        if fields.len() != 9 {
            return Err(garbled());
        }
        let number = |at: usize| fields[at].parse::<f64>().map_err(|_| garbled());
        let (slew, load, pct, ps) = (number(3)?, number(4)?, number(7)?, number(8)?);
        let place = format!(
            "{} {} at {slew:.4} ns, {:.2} fF",
            fields[1],
            fields[2],
            1e3 * load
        );
        found.insert(fields[0].to_string(), (pct, ps, place));
    }
    Ok(found)
}

/// SHA-256 of a file as lower-case hex.
fn file_hash(path: &Path) -> Result<String, Failure> {
    use sha2::{Digest, Sha256};
    let bytes = std::fs::read(path)
        .map_err(|e| Failure::Input(format!("can't read {}: {e}", path.display())))?;
    Ok(Sha256::digest(&bytes)
        .iter()
        .map(|byte| format!("{byte:02x}"))
        .collect())
}

/// Writes the Liberty report from the committed libraries in `libraries`, the grid study's
/// centres and a signoff run's folder. It fails unless that run judged these very libraries.
pub fn liberty_report(
    libraries: &Path,
    centres_csv: &Path,
    signoff: &Path,
    command: &str,
    out: &Path,
) -> Result<(), Failure> {
    for corner in &CORNERS {
        let path = libraries.join(library_file(corner));
        super::check_corner(&path, corner, "the Liberty report reads it as")?;
    }
    let worst = centres(&read(centres_csv)?, centres_csv)?;
    let report_path = signoff.join("report.json");
    let report: serde_json::Value = serde_json::from_str(&read(&report_path)?)
        .map_err(|e| Failure::Input(format!("{}: {e}", report_path.display())))?;
    for corner in &CORNERS {
        let path = libraries.join(library_file(corner));
        let judged = report["inputs"][path.display().to_string()].as_str();
        if judged != Some(file_hash(&path)?.as_str()) {
            return Err(Failure::Input(format!(
                "the signoff run in {} did not judge {} as it is now",
                signoff.display(),
                path.display()
            )));
        }
    }
    let passed: Vec<&str> = ["logic", "liberty", "arcs", "reference"]
        .into_iter()
        .filter(|check| report["checks"][check]["status"].as_str() == Some("pass"))
        .collect();

    let mut text = String::from("# Driver-cell Liberty\n\n");
    text.push_str(&run_line("study liberty-report", command));
    writeln!(
        text,
        "\nThe libraries in {} were read for their timing groups. The signoff run in {} judged these same files (their SHA-256 are its inputs), and its verdict was {} with these models checks passed: {}. The kit medians are the median errors of delay and slew against the kit's tables that its reference check wrote, by cell and over each corner. The worst centre of each cell is from the last round of the grid study at typ ({}).\n",
        libraries.display(),
        signoff.display(),
        report["verdict"].as_str().unwrap_or("not given"),
        if passed.is_empty() { "none".to_string() } else { passed.join(", ") },
        centres_csv.display(),
    )
    .unwrap();

    text.push_str("| library | written by |\n|---|---|\n");
    for corner in &CORNERS {
        let path = libraries.join(library_file(corner));
        let library = read(&path)?;
        let run = written_by(&library)
            .ok_or_else(|| Failure::Input(format!("{} names no run", path.display())))?;
        writeln!(text, "| {} | {run} |", path.display()).unwrap();
    }
    text.push('\n');

    let mut medians = BTreeMap::new();
    let mut groups = BTreeMap::new();
    text.push_str("| corner | signoff's kit median | median of its CSV |\n|---|---|---|\n");
    for corner in &CORNERS {
        let csv = signoff.join(format!("models/reference.{}.csv", corner.name));
        let (cells, overall) = kit_medians(&read(&csv)?, &csv)?;
        let reported = signoff_median(&report, corner.name, &report_path)?;
        if (overall - reported).abs() > MEDIAN_AGREEMENT {
            return Err(Failure::Run(format!(
                "the median of {} is {overall:.4}%, but signoff reports {reported:.4}%",
                csv.display()
            )));
        }
        writeln!(text, "| {} | {reported:.2}% | {overall:.2}% |", corner.name).unwrap();
        medians.insert(corner.name, cells);
        groups.insert(
            corner.name,
            timing_groups(&read(&libraries.join(library_file(corner)))?),
        );
    }

    text.push_str("\n| cell | timing groups at typ, slow, fast | kit median at typ, slow, fast | worst centre of the grid study (typ) |\n|---|---|---|---|\n");
    for cell in library_cells() {
        let mut written = Vec::new();
        let mut median = Vec::new();
        for corner in &CORNERS {
            written.push(match groups[corner.name].get(cell.name) {
                Some(count) => count.to_string(),
                None => "left out".to_string(),
            });
            median.push(
                medians[corner.name]
                    .get(cell.name)
                    .map_or("not judged".to_string(), |m| format!("{m:.2}%")),
            );
        }
        let centre = match worst.get(cell.name) {
            Some((pct, ps, place)) => format!("{pct:+.2}% ({ps:+.2} ps), {place}"),
            None => "not in the study".to_string(),
        };
        writeln!(
            text,
            "| {} | {} | {} | {centre} |",
            cell.name,
            written.join(", "),
            median.join(", ")
        )
        .unwrap();
    }
    write_result(out, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn groups_are_counted_by_cell() {
        let text = "library (x) {\n  cell (a) {\n    timing () {\n    }\n    timing () {\n  }\n  cell (b) {\n    timing () {\n";
        let groups = timing_groups(text);
        assert_eq!(groups["a"], 2);
        assert_eq!(groups["b"], 1);
    }

    #[test]
    fn run_is_read_from_the_opening_comment() {
        let text = "/*\n  Generated by wulex liberty.\n  Run: `wulex liberty --corner all`, ngspice-45.\n*/\nlibrary (x) {\n";
        assert_eq!(
            written_by(text),
            Some("`wulex liberty --corner all`, ngspice-45.")
        );
        assert_eq!(written_by("library (x) {\n  /* Run: late */\n"), None);
    }

    #[test]
    fn kit_median_of_each_cell() {
        let text = "cell,arc,timing_type,table,index,own_ps,kit_ps\n\
                    a,A-Y,combinational,cell_rise,0 0,110,100\n\
                    a,A-Y,combinational,cell_rise,0 1,97,100\n\
                    a,A-Y,combinational,cell_rise,0 2,100,100\n\
                    b,A-Y,combinational,cell_rise,0 0,50,100\n";
        let (cells, overall) = kit_medians(text, Path::new("r.csv")).unwrap();
        assert_eq!(cells["a"], 3.0);
        assert_eq!(cells["b"], 50.0);
        assert_eq!(overall, 6.5);
    }

    #[test]
    fn garbled_csv_fails() {
        let path = Path::new("r.csv");
        assert!(kit_medians("cell,own_ps\na,1\n", path).is_err());
        assert!(kit_medians("cell,own_ps,kit_ps\na,1,x\n", path).is_err());
        assert!(kit_medians("cell,own_ps,kit_ps\na,1,0\n", path).is_err());
        assert!(kit_medians("cell,own_ps,kit_ps\n", path).is_err());
        assert!(centres("head\na,b,c\n", path).is_err());
        assert!(centres("head\na,b,c,1,2,3,4,x,5\n", path).is_err());
    }
}
