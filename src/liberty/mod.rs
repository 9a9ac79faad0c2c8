// Driver-cell Liberty: tables, interpolation, the grid study and the writer

pub mod area;
pub mod characterise;
pub mod grid;
pub mod run;
pub mod scan;
pub mod study;
pub mod summary;
pub mod table;
pub mod writer;

pub use area::cell_area;
pub use grid::{CellGrid, CornerScale, Grid};
pub use table::Table;
pub use writer::{liberty_text, write_library};

use std::collections::BTreeMap;
use std::path::Path;

use crate::drivers::Corner;
use crate::error::Failure;
use scan::Statement;

/// Sense of an arc, as Liberty's timing_sense names it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    /// Liberty's name of the sense.
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

/// A condition on the other inputs of a cell: the Liberty `when` and the SDF condition.
#[derive(Debug, Clone, PartialEq)]
pub struct Condition {
    /// Liberty boolean expression, as `A&!B`
    pub when: String,
    /// SDF condition, as `(A == 1'b1) && (B == 1'b0)`
    pub sdf_cond: String,
}

/// One timing group of the output pin. Tables are indexed by input_net_transition (ns) and
/// total_output_net_capacitance (pF), and hold ns.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub sense: Sense,
    /// None for the group that holds the slowest state at every point
    pub condition: Option<Condition>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// One internal_power group of the output pin, in pJ per event by the output's edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PowerGroup {
    pub related_pin: String,
    pub condition: Option<Condition>,
    pub rise_power: Table,
    pub fall_power: Table,
}

/// An input pin with its capacitance in pF and its max_transition in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
}

/// The output pin: its function, max_capacitance in pF, and timing and power groups.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub timing: Vec<TimingGroup>,
    pub power: Vec<PowerGroup>,
}

/// Leakage of one input state in nW, with its `when` over the inputs.
#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

/// One cell of the library.
#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    /// Area in um^2 from the kit's LEF
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub output: OutputPin,
    pub leakage: Vec<Leakage>,
}

impl CellModel {
    /// The mean of the leakage states in nW, Liberty's cell_leakage_power.
    pub fn cell_leakage(&self) -> Option<f64> {
        if self.leakage.is_empty() {
            return None;
        }
        Some(self.leakage.iter().map(|state| state.value).sum::<f64>() / self.leakage.len() as f64)
    }
}

/// Operating conditions of a library: the corner's name, process, supply and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Conditions {
    pub name: String,
    pub process: String,
    pub voltage: f64,
    pub temperature: f64,
}

/// One library: a corner's cells, with the comment that names its generator and run.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub comment: Vec<String>,
    pub conditions: Conditions,
    pub cells: Vec<CellModel>,
}

/// Largest difference between a library's voltage (V) or temperature (C) and its corner's.
pub const CONDITION_TOLERANCE: f64 = 1e-6;

/// A simple attribute of a Liberty header and the line that gives it.
#[derive(Debug, Clone)]
struct Attribute {
    value: String,
    line: usize,
}

/// The library group's attributes before its first cell, and each operating_conditions group.
#[derive(Debug, Default)]
struct Header {
    attributes: BTreeMap<String, Attribute>,
    groups: BTreeMap<String, BTreeMap<String, Attribute>>,
}

impl Header {
    /// Reads the header of a Liberty text, up to its first cell group or its end.
    fn scan(text: &str) -> Result<Header, String> {
        let mut header = Header::default();
        let mut conditions: Option<String> = None;
        for statement in scan::statements(text) {
            match statement? {
                Statement::Open {
                    kind,
                    names,
                    depth: 1,
                    line,
                } => match kind.as_str() {
                    "cell" => break,
                    "operating_conditions" => {
                        let Some(name) = names.into_iter().next().filter(|n| !n.is_empty()) else {
                            return Err(format!(
                                "line {line}: operating_conditions names no group"
                            ));
                        };
                        if header
                            .groups
                            .insert(name.clone(), Default::default())
                            .is_some()
                        {
                            return Err(format!(
                                "line {line}: operating_conditions ({name}) is given twice"
                            ));
                        }
                        conditions = Some(name);
                    }
                    _ => {}
                },
                Statement::Attribute { text, depth, line } => {
                    header.attribute(&text, line, depth, conditions.as_deref())?
                }
                Statement::Close { depth: 1, .. } => conditions = None,
                _ => {}
            }
        }
        Ok(header)
    }

    /// Keeps a simple attribute of the library group or of an operating_conditions group.
    fn attribute(
        &mut self,
        statement: &str,
        line: usize,
        depth: usize,
        conditions: Option<&str>,
    ) -> Result<(), String> {
        let Some((name, value)) = scan::simple_attribute(statement) else {
            return Ok(());
        };
        let place = match (depth, conditions) {
            (1, _) => &mut self.attributes,
            (2, Some(group)) => self.groups.get_mut(group).expect("the group was inserted"),
            _ => return Ok(()),
        };
        let value = value.to_string();
        if place
            .insert(name.to_string(), Attribute { value, line })
            .is_some()
        {
            return Err(format!("line {line}: {name} is given twice"));
        }
        Ok(())
    }
}

/// Operating conditions of a Liberty text: the operating_conditions group that
/// default_operating_conditions names, whose voltage and temperature must equal nom_voltage and
/// nom_temperature.
///
/// A missing group or attribute, a value that is no number or a disagreement fails, with the
/// line where there is one.
pub fn read_conditions(text: &str) -> Result<Conditions, String> {
    let header = Header::scan(text)?;
    let library = |name: &str| {
        header
            .attributes
            .get(name)
            .ok_or_else(|| format!("has no {name} in its library group"))
    };
    let default = library("default_operating_conditions")?;
    if header.groups.is_empty() {
        return Err("has no operating_conditions group".to_string());
    }
    let group = header.groups.get(&default.value).ok_or_else(|| {
        format!(
            "line {}: default_operating_conditions names {}, which no operating_conditions \
             group is",
            default.line, default.value
        )
    })?;
    let number = |attribute: &Attribute, name: &str| {
        attribute
            .value
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| {
                format!(
                    "line {}: {name} '{}' is not a number",
                    attribute.line, attribute.value
                )
            })
    };
    let inside = |name: &str| {
        group
            .get(name)
            .ok_or_else(|| format!("has no {name} in operating_conditions ({})", default.value))
    };
    let process = inside("process_label")?;
    if process.value.is_empty() {
        return Err(format!("line {}: process_label is empty", process.line));
    }
    let conditions = Conditions {
        name: default.value.clone(),
        process: process.value.clone(),
        voltage: number(inside("voltage")?, "voltage")?,
        temperature: number(inside("temperature")?, "temperature")?,
    };

    // the nominal values must name the same corner
    for (name, own) in [
        ("nom_voltage", conditions.voltage),
        ("nom_temperature", conditions.temperature),
    ] {
        let attribute = library(name)?;
        let nominal = number(attribute, name)?;
        if (nominal - own).abs() > CONDITION_TOLERANCE {
            return Err(format!(
                "line {}: {name} {nominal} differs from the {} of operating_conditions ({}), {own}",
                attribute.line,
                name.trim_start_matches("nom_"),
                conditions.name
            ));
        }
    }
    Ok(conditions)
}

/// Fails unless the Liberty file `path` holds the operating conditions of `corner`.
///
/// `reader` says who takes the file for the corner, as `the paths bench runs`.
pub fn check_corner(path: &Path, corner: &Corner, reader: &str) -> Result<(), Failure> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Failure::Input(format!("can't read Liberty {}: {e}", path.display())))?;
    let held = read_conditions(&text).map_err(|e| {
        Failure::Input(format!(
            "{} {e}, so the corner it holds can't be read",
            path.display()
        ))
    })?;
    let agrees = held.process == corner.process
        && (held.voltage - corner.vdd).abs() <= CONDITION_TOLERANCE
        && (held.temperature - corner.temp).abs() <= CONDITION_TOLERANCE;
    if !agrees {
        return Err(Failure::Input(format!(
            "{} holds corner {}, {} V, {} C, but {reader} {} ({}, {} V, {} C)",
            path.display(),
            held.process,
            held.voltage,
            held.temperature,
            corner.name,
            corner.process,
            corner.vdd,
            corner.temp
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drivers::{corner, CORNERS};

    const HEADER: &str = "/* a library */
library (small) {
  voltage_unit : \"1V\";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (small_typ) {
    process : 1;
    process_label : \"tt\";
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : small_typ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 (\"1, 2\");
  }
  cell (sg13g2_inv_1) {
    voltage : 3.3;
  }
}
";

    #[test]
    fn header_gives_the_default_conditions() {
        let conditions = read_conditions(HEADER).unwrap();
        assert_eq!(
            conditions,
            Conditions {
                name: "small_typ".to_string(),
                process: "tt".to_string(),
                voltage: 1.2,
                temperature: 25.0,
            }
        );

        // a second group that the default does not name is left alone
        let other = "  operating_conditions (small_slow) {\n    process_label : \"ss\";\n  }\n";
        let two = HEADER.replace(
            "  default_operating",
            &format!("{other}  default_operating"),
        );
        assert_eq!(read_conditions(&two).unwrap().process, "tt");
    }

    #[test]
    fn committed_libraries_hold_their_own_corner_alone() {
        for held in &CORNERS {
            let path = Path::new("lib").join(format!("wulex_{}.lib", held.name));
            for run in &CORNERS {
                let result = check_corner(&path, run, "the bench runs");
                println!(
                    "liberty: {} read as {}: {result:?}",
                    path.display(),
                    run.name
                );
                assert_eq!(result.is_ok(), held.name == run.name);
            }
        }
        let error = check_corner(
            Path::new("lib/wulex_slow.lib"),
            corner("typ").unwrap(),
            "the bench runs",
        )
        .unwrap_err();
        assert_eq!(
            error.to_string(),
            "lib/wulex_slow.lib holds corner ss, 1.08 V, 125 C, but the bench runs typ \
             (tt, 1.2 V, 25 C)"
        );
        assert!(check_corner(Path::new("lib/nokit.lib"), &CORNERS[0], "x").is_err());
    }

    #[test]
    fn conditions_just_past_the_tolerance_differ() {
        let dir = std::env::temp_dir().join(format!("wulex_conditions_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("small.lib");
        let typ = corner("typ").unwrap();
        let with = |voltage: f64, temperature: f64| {
            let text = HEADER
                .replace(": 1.2;", &format!(": {voltage};"))
                .replace(": 25;", &format!(": {temperature};"));
            std::fs::write(&path, text).unwrap();
            check_corner(&path, typ, "the bench runs").is_ok()
        };
        assert!(with(1.2, 25.0));
        for offset in [1.0, -1.0] {
            assert!(with(1.2 + offset * 0.5e-6, 25.0));
            assert!(!with(1.2 + offset * 2e-6, 25.0));
            assert!(with(1.2, 25.0 + offset * 0.5e-6));
            assert!(!with(1.2, 25.0 + offset * 2e-6));
        }
        std::fs::write(&path, HEADER.replace("\"tt\"", "\"ff\"")).unwrap();
        assert!(check_corner(&path, typ, "the bench runs").is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn unreadable_conditions_fail() {
        let group_start = HEADER.find("  operating_conditions").unwrap();
        let group_end = HEADER.find("  default_operating").unwrap();
        let without_group = format!("{}{}", &HEADER[..group_start], &HEADER[group_end..]);
        let cases = [
            (without_group, "has no operating_conditions group"),
            (
                HEADER.replace("  default_operating_conditions : small_typ;\n", ""),
                "has no default_operating_conditions",
            ),
            (
                HEADER.replace(": small_typ;", ": small_slow;"),
                "line 14: default_operating_conditions names small_slow",
            ),
            (
                HEADER.replace("    voltage : 1.2;", "    voltage : high;"),
                "line 12: voltage 'high' is not a number",
            ),
            (
                HEADER.replace("    temperature : 25;\n", ""),
                "has no temperature in operating_conditions (small_typ)",
            ),
            (
                HEADER.replace("    process_label : \"tt\";\n", ""),
                "has no process_label",
            ),
            (
                HEADER.replace("\"tt\"", "\"\""),
                "line 10: process_label is empty",
            ),
            (
                HEADER.replace("nom_voltage : 1.2", "nom_voltage : 1.08"),
                "line 7: nom_voltage 1.08 differs from the voltage",
            ),
            (
                HEADER.replace("  nom_temperature : 25;\n", ""),
                "has no nom_temperature",
            ),
            (
                HEADER.replace("nom_process : 1;", "nom_voltage : 1.2;"),
                "line 7: nom_voltage is given twice",
            ),
            (
                HEADER.replace("/* a library */", "/* a library"),
                "line 1: the comment never closes",
            ),
            (
                HEADER[..HEADER.find("  default_operating").unwrap()].to_string(),
                "the library group never closes",
            ),
            (
                HEADER.replace("library (small)", "libra ry (small)"),
                "opens no group",
            ),
            (String::new(), "holds no library group"),
            (
                HEADER.replace(
                    "operating_conditions (small_typ)",
                    "operating_conditions ()",
                ),
                "line 8: operating_conditions names no group",
            ),
            (
                HEADER.replace(
                    "  default_operating_conditions",
                    "  operating_conditions (small_typ) {\n  }\n  default_operating_conditions",
                ),
                "line 14: operating_conditions (small_typ) is given twice",
            ),
        ];
        for (text, words) in cases {
            let error = read_conditions(&text).unwrap_err();
            assert!(error.contains(words), "'{words}' is not in: {error}");
        }
    }
}
