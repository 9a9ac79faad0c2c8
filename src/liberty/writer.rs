// Liberty text of a library

use std::collections::{BTreeSet, HashSet};
use std::path::Path;

use super::{CellModel, Condition, InputPin, Library, OutputPin, PowerGroup, Table, TimingGroup};
use crate::error::Failure;
use crate::report::write_result;

/// Significant digits of every number written
const DIGITS: i32 = 6;

/// Liberty text of the library, or the first fault that keeps it from being written.
pub fn liberty_text(library: &Library) -> Result<String, Failure> {
    library_text(library)
        .map_err(|fault| Failure::Input(format!("can't write library {}: {fault}", library.name)))
}

/// Writes the library's Liberty to `path`, leaving no file when the model can't be written.
pub fn write_library(path: &Path, library: &Library) -> Result<(), Failure> {
    let text = liberty_text(library)?;
    write_result(path, &text)
}

/// Table kinds, each with its own template per shape.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    Delay,
    Energy,
}

impl Kind {
    fn template(&self, shape: (usize, usize)) -> String {
        let prefix = match self {
            Kind::Delay => "delay",
            Kind::Energy => "energy",
        };
        format!("{prefix}_{}x{}", shape.0, shape.1)
    }
}

fn library_text(library: &Library) -> Result<String, String> {
    identifier(&library.name, "library name")?;
    if library.cells.is_empty() {
        return Err("it has no cells".to_string());
    }
    let mut names = HashSet::new();
    for cell in &library.cells {
        if !names.insert(cell.name.as_str()) {
            return Err(format!("cell {} is in it twice", cell.name));
        }
    }

    let mut out = String::new();
    opening_comment(&mut out, &library.comment)?;
    line(&mut out, 0, &format!("library ({}) {{", library.name));
    units(&mut out);
    conditions(&mut out, library)?;
    templates(&mut out, &library.cells);
    for cell in &library.cells {
        cell_text(&mut out, cell).map_err(|fault| format!("cell {}: {fault}", cell.name))?;
    }
    line(&mut out, 0, "}");
    Ok(out)
}

/// Appends one line indented by `depth` steps of two spaces.
fn line(out: &mut String, depth: usize, text: &str) {
    for _ in 0..depth {
        out.push_str("  ");
    }
    out.push_str(text);
    out.push('\n');
}

fn opening_comment(out: &mut String, comment: &[String]) -> Result<(), String> {
    if comment.iter().all(|text| text.trim().is_empty()) {
        return Err("its comment does not name its generator and run".to_string());
    }
    line(out, 0, "/*");
    for text in comment.iter().flat_map(|text| text.lines()) {
        if text.contains("*/") {
            return Err(format!("its comment line \"{text}\" closes the comment"));
        }
        line(out, 1, text.trim_end());
    }
    line(out, 0, "");
    line(
        out,
        1,
        "Internal power is energy per event in pJ (pF times V squared).",
    );
    line(out, 0, "*/");
    line(out, 0, "");
    Ok(())
}

fn units(out: &mut String) {
    for text in [
        "delay_model : table_lookup;",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1uA\";",
        "capacitive_load_unit (1,pf);",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "input_threshold_pct_rise : 50;",
        "input_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_upper_threshold_pct_rise : 80;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_derate_from_library : 1;",
    ] {
        line(out, 1, text);
    }
}

fn conditions(out: &mut String, library: &Library) -> Result<(), String> {
    let conditions = &library.conditions;
    identifier(&conditions.name, "operating conditions name")?;
    let process = quoted(&conditions.process, "process")?;
    let temperature = number(conditions.temperature, "temperature")?;
    let voltage = positive(conditions.voltage, "voltage")?;

    // The process is a label, so its scale factor stays 1 as in the kit's libraries.
    line(out, 1, "nom_process : 1;");
    line(out, 1, &format!("nom_temperature : {temperature};"));
    line(out, 1, &format!("nom_voltage : {voltage};"));
    line(
        out,
        1,
        &format!("operating_conditions ({}) {{", conditions.name),
    );
    line(out, 2, "process : 1;");
    line(out, 2, &format!("process_label : {process};"));
    line(out, 2, &format!("temperature : {temperature};"));
    line(out, 2, &format!("voltage : {voltage};"));
    line(out, 1, "}");
    line(
        out,
        1,
        &format!("default_operating_conditions : {};", conditions.name),
    );
    Ok(())
}

fn templates(out: &mut String, cells: &[CellModel]) {
    let mut shapes = BTreeSet::new();
    for cell in cells {
        for group in &cell.output.timing {
            for (_, table) in timing_tables(group) {
                shapes.insert((Kind::Delay, shape(table)));
            }
        }
        for group in &cell.output.power {
            for table in [&group.rise_power, &group.fall_power] {
                shapes.insert((Kind::Energy, shape(table)));
            }
        }
    }

    for (kind, (rows, columns)) in shapes {
        let (group, variable_1) = match kind {
            Kind::Delay => ("lu_table_template", "input_net_transition"),
            Kind::Energy => ("power_lut_template", "input_transition_time"),
        };
        let name = kind.template((rows, columns));
        line(out, 1, &format!("{group} ({name}) {{"));
        line(out, 2, &format!("variable_1 : {variable_1};"));
        line(out, 2, "variable_2 : total_output_net_capacitance;");
        line(out, 2, &format!("index_1 (\"{}\");", placeholder(rows)));
        line(out, 2, &format!("index_2 (\"{}\");", placeholder(columns)));
        line(out, 1, "}");
    }
}

fn timing_tables(group: &TimingGroup) -> [(&'static str, &Table); 4] {
    [
        ("cell_rise", &group.cell_rise),
        ("rise_transition", &group.rise_transition),
        ("cell_fall", &group.cell_fall),
        ("fall_transition", &group.fall_transition),
    ]
}

fn shape(table: &Table) -> (usize, usize) {
    (table.index_1.len(), table.index_2.len())
}

/// Index of a template, which every table overrides with its own.
fn placeholder(count: usize) -> String {
    (1..=count)
        .map(|value| value.to_string())
        .collect::<Vec<_>>()
        .join(", ")
}

fn cell_text(out: &mut String, cell: &CellModel) -> Result<(), String> {
    identifier(&cell.name, "cell name")?;
    let mut pins = HashSet::new();
    for name in cell
        .inputs
        .iter()
        .map(|pin| pin.name.as_str())
        .chain([cell.output.name.as_str()])
    {
        identifier(name, "pin name")?;
        if !pins.insert(name) {
            return Err(format!("pin {name} is in it twice"));
        }
    }
    if cell.inputs.is_empty() {
        return Err("it has no input pin".to_string());
    }
    if cell.output.timing.is_empty() {
        return Err("it has no timing group".to_string());
    }
    let Some(mean) = cell.cell_leakage() else {
        return Err("it has no leakage state".to_string());
    };
    let area = number(cell.area, "area")?;
    if cell.area < 0.0 {
        return Err(format!("its area {area} is negative"));
    }

    // Area and leakage
    line(out, 1, &format!("cell ({}) {{", cell.name));
    line(out, 2, &format!("area : {area};"));
    line(
        out,
        2,
        &format!(
            "cell_leakage_power : {};",
            number(mean, "cell_leakage_power")?
        ),
    );
    for state in &cell.leakage {
        let when = quoted(&state.when, "leakage when")?;
        let value = number(state.value, &format!("leakage when {when}"))?;
        line(out, 2, "leakage_power () {");
        line(out, 3, &format!("when : {when};"));
        line(out, 3, &format!("value : {value};"));
        line(out, 2, "}");
    }

    // Pins
    output_pin(out, &cell.output, &cell.inputs)
        .map_err(|fault| format!("pin {}: {fault}", cell.output.name))?;
    for pin in &cell.inputs {
        input_pin(out, pin).map_err(|fault| format!("pin {}: {fault}", pin.name))?;
    }
    line(out, 1, "}");
    Ok(())
}

fn output_pin(out: &mut String, pin: &OutputPin, inputs: &[InputPin]) -> Result<(), String> {
    let function = quoted(&pin.function, "function")?;
    let max_capacitance = positive(pin.max_capacitance, "max_capacitance")?;
    line(out, 2, &format!("pin ({}) {{", pin.name));
    line(out, 3, "direction : output;");
    line(out, 3, &format!("function : {function};"));
    line(out, 3, &format!("max_capacitance : {max_capacitance};"));

    let related = |name: &str| -> Result<String, String> {
        if inputs.iter().any(|input| input.name == name) {
            quoted(name, "related_pin")
        } else {
            Err(format!("related_pin {name} is not an input of the cell"))
        }
    };

    // Timing groups
    for group in &pin.timing {
        let place = arc_name("timing", &group.related_pin, &group.condition);
        timing_group(out, group, &related(&group.related_pin)?)
            .map_err(|fault| format!("{place}: {fault}"))?;
    }

    // Power groups
    for group in &pin.power {
        let place = arc_name("internal_power", &group.related_pin, &group.condition);
        power_group(out, group, &related(&group.related_pin)?)
            .map_err(|fault| format!("{place}: {fault}"))?;
    }

    line(out, 2, "}");
    Ok(())
}

fn arc_name(group: &str, related_pin: &str, condition: &Option<Condition>) -> String {
    match condition {
        Some(condition) => format!("{group} from {related_pin} when {}", condition.when),
        None => format!("{group} from {related_pin}"),
    }
}

fn timing_group(out: &mut String, group: &TimingGroup, related_pin: &str) -> Result<(), String> {
    line(out, 3, "timing () {");
    line(out, 4, &format!("related_pin : {related_pin};"));
    line(
        out,
        4,
        &format!("timing_sense : {};", group.sense.liberty()),
    );
    line(out, 4, "timing_type : combinational;");
    if let Some(condition) = &group.condition {
        line(
            out,
            4,
            &format!("when : {};", quoted(&condition.when, "when")?),
        );
        let sdf_cond = quoted(&condition.sdf_cond, "sdf_cond")?;
        line(out, 4, &format!("sdf_cond : {sdf_cond};"));
    }
    for (name, table) in timing_tables(group) {
        table_text(out, name, Kind::Delay, table)?;
    }
    line(out, 3, "}");
    Ok(())
}

fn power_group(out: &mut String, group: &PowerGroup, related_pin: &str) -> Result<(), String> {
    line(out, 3, "internal_power () {");
    line(out, 4, &format!("related_pin : {related_pin};"));
    if let Some(condition) = &group.condition {
        line(
            out,
            4,
            &format!("when : {};", quoted(&condition.when, "when")?),
        );
    }
    table_text(out, "rise_power", Kind::Energy, &group.rise_power)?;
    table_text(out, "fall_power", Kind::Energy, &group.fall_power)?;
    line(out, 3, "}");
    Ok(())
}

fn table_text(out: &mut String, name: &str, kind: Kind, table: &Table) -> Result<(), String> {
    let fail = |fault: String| format!("{name} {fault}");

    // Indices
    let index_1 = index(&table.index_1).map_err(|fault| fail(format!("index_1 {fault}")))?;
    let index_2 = index(&table.index_2).map_err(|fault| fail(format!("index_2 {fault}")))?;
    if table.values.len() != table.index_1.len() {
        return Err(fail(format!(
            "has {} rows for {} index_1 values",
            table.values.len(),
            table.index_1.len()
        )));
    }

    // Rows
    let mut rows = Vec::with_capacity(table.values.len());
    for (i, row) in table.values.iter().enumerate() {
        if row.len() != table.index_2.len() {
            return Err(fail(format!(
                "row {i} has {} values for {} index_2 values",
                row.len(),
                table.index_2.len()
            )));
        }
        let texts = row
            .iter()
            .enumerate()
            .map(|(j, &value)| number(value, &format!("value [{i}][{j}]")))
            .collect::<Result<Vec<_>, _>>()
            .map_err(fail)?;
        rows.push(format!("\"{}\"", texts.join(", ")));
    }

    line(
        out,
        4,
        &format!("{name} ({}) {{", kind.template(shape(table))),
    );
    line(out, 5, &format!("index_1 (\"{index_1}\");"));
    line(out, 5, &format!("index_2 (\"{index_2}\");"));
    line(out, 5, "values ( \\");
    for (i, row) in rows.iter().enumerate() {
        let end = if i + 1 < rows.len() { ", \\" } else { " \\" };
        line(out, 6, &format!("{row}{end}"));
    }
    line(out, 5, ");");
    line(out, 4, "}");
    Ok(())
}

/// Text of an index, which must hold two or more values that rise as written.
fn index(values: &[f64]) -> Result<String, String> {
    if values.len() < 2 {
        return Err(format!("has {} values, fewer than 2", values.len()));
    }
    let texts = values
        .iter()
        .enumerate()
        .map(|(i, &value)| number(value, &format!("value {i}")))
        .collect::<Result<Vec<_>, _>>()?;
    if values[0] < 0.0 {
        return Err(format!("starts below 0 at {}", texts[0]));
    }
    for pair in texts.windows(2) {
        let (low, high) = (&pair[0], &pair[1]);
        let rises = matches!(
            (low.parse::<f64>(), high.parse::<f64>()),
            (Ok(low), Ok(high)) if low < high
        );
        if !rises {
            return Err(format!(
                "does not rise from {low} to {high} at {DIGITS} digits"
            ));
        }
    }
    Ok(texts.join(", "))
}

fn input_pin(out: &mut String, pin: &InputPin) -> Result<(), String> {
    let rise = number(pin.rise_capacitance, "rise_capacitance")?;
    let fall = number(pin.fall_capacitance, "fall_capacitance")?;
    if pin.rise_capacitance < 0.0 || pin.fall_capacitance < 0.0 {
        return Err(format!(
            "its capacitance {rise} rising, {fall} falling is negative"
        ));
    }
    let mean = (pin.rise_capacitance + pin.fall_capacitance) / 2.0;
    let max_transition = positive(pin.max_transition, "max_transition")?;
    line(out, 2, &format!("pin ({}) {{", pin.name));
    line(out, 3, "direction : input;");
    line(
        out,
        3,
        &format!("capacitance : {};", number(mean, "capacitance")?),
    );
    line(out, 3, &format!("rise_capacitance : {rise};"));
    line(out, 3, &format!("fall_capacitance : {fall};"));
    line(out, 3, &format!("max_transition : {max_transition};"));
    line(out, 2, "}");
    Ok(())
}

fn positive(value: f64, what: &str) -> Result<String, String> {
    let text = number(value, what)?;
    if value > 0.0 {
        Ok(text)
    } else {
        Err(format!("{what} {text} is not positive"))
    }
}

/// A name that Liberty takes without quotes.
fn identifier(name: &str, what: &str) -> Result<(), String> {
    let mut characters = name.chars();
    let starts = characters
        .next()
        .is_some_and(|first| first.is_ascii_alphabetic() || first == '_');
    if starts && characters.all(|rest| rest.is_ascii_alphanumeric() || rest == '_') {
        Ok(())
    } else {
        Err(format!("{what} \"{name}\" is not a Liberty identifier"))
    }
}

/// A Liberty string in quotes.
fn quoted(text: &str, what: &str) -> Result<String, String> {
    if text.trim().is_empty() {
        return Err(format!("{what} is empty"));
    }
    if text.contains(['"', '\\', '\n', '\r']) {
        return Err(format!(
            "{what} {text:?} holds a quote, backslash or line break"
        ));
    }
    Ok(format!("\"{text}\""))
}

/// A number at six significant digits in the form of C's %g, which keeps small values.
fn number(value: f64, what: &str) -> Result<String, String> {
    if !value.is_finite() {
        return Err(format!("{what} is {value}"));
    }
    if value == 0.0 {
        return Ok("0".to_string());
    }

    // Round first, so the exponent is that of the rounded value.
    let scientific = format!("{:.*e}", (DIGITS - 1) as usize, value);
    let (mantissa, exponent) = scientific
        .split_once('e')
        .expect("scientific form has an exponent");
    let exponent: i32 = exponent.parse().expect("exponent is an integer");
    if (-4..DIGITS).contains(&exponent) {
        let fixed = format!("{:.*}", (DIGITS - 1 - exponent) as usize, value);
        Ok(trimmed(&fixed).to_string())
    } else {
        Ok(format!("{}e{exponent}", trimmed(mantissa)))
    }
}

/// A decimal without trailing zeros after its point.
fn trimmed(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{Conditions, Leakage, Sense};

    fn table(base: f64) -> Table {
        Table {
            index_1: vec![0.01, 0.5],
            index_2: vec![0.001, 0.1],
            values: vec![vec![base, base + 0.2], vec![base + 0.1, base + 0.4]],
        }
    }

    fn inverter() -> CellModel {
        CellModel {
            name: "unit_inv".to_string(),
            area: 3.6288,
            inputs: vec![InputPin {
                name: "A".to_string(),
                rise_capacitance: 0.0031,
                fall_capacitance: 0.0029,
                max_transition: 2.5,
            }],
            output: OutputPin {
                name: "Y".to_string(),
                function: "!A".to_string(),
                max_capacitance: 0.1,
                timing: vec![TimingGroup {
                    related_pin: "A".to_string(),
                    sense: Sense::Negative,
                    condition: None,
                    cell_rise: table(0.02),
                    cell_fall: table(0.03),
                    rise_transition: table(0.04),
                    fall_transition: table(0.05),
                }],
                power: vec![PowerGroup {
                    related_pin: "A".to_string(),
                    condition: None,
                    rise_power: table(0.000123456),
                    fall_power: Table {
                        index_1: vec![0.01, 0.5, 1.0],
                        index_2: vec![0.001, 0.1],
                        values: vec![vec![0.001; 2]; 3],
                    },
                }],
            },
            leakage: vec![
                Leakage {
                    when: "A&!Y".to_string(),
                    value: 10.0,
                },
                Leakage {
                    when: "!A&Y".to_string(),
                    value: 20.0,
                },
            ],
        }
    }

    fn library() -> Library {
        Library {
            name: "unit_typ".to_string(),
            comment: vec!["Generated by a unit test.".to_string()],
            conditions: Conditions {
                name: "typ".to_string(),
                process: "tt".to_string(),
                voltage: 1.2,
                temperature: -40.0,
            },
            cells: vec![inverter()],
        }
    }

    fn fault(library: &Library) -> String {
        let error = liberty_text(library).expect_err("the library must not be written");
        assert!(matches!(error, Failure::Input(_)), "{error:?}");
        error.to_string()
    }

    #[test]
    fn numbers_keep_six_digits() {
        let cases = [
            (0.000123456, "0.000123456"),
            (0.0000123456, "1.23456e-5"),
            (-0.00001234564, "-1.23456e-5"),
            (1.2, "1.2"),
            (-40.0, "-40"),
            (123456.4, "123456"),
            (1234567.0, "1.23457e6"),
            (9.999996, "10"),
            (0.0, "0"),
        ];
        for (value, text) in cases {
            assert_eq!(number(value, "value").unwrap(), text, "{value}");
        }
        for value in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(number(value, "value").is_err());
        }
    }

    #[test]
    fn text_opens_with_the_comment_and_units() {
        let text = liberty_text(&library()).unwrap();
        assert!(
            text.starts_with("/*\n  Generated by a unit test.\n"),
            "{text}"
        );
        let library_line = text.find("library (unit_typ) {").unwrap();
        assert!(text[..library_line].contains("pJ"));
        for line in [
            "  delay_model : table_lookup;",
            "  leakage_power_unit : \"1nW\";",
            "  capacitive_load_unit (1,pf);",
            "  slew_upper_threshold_pct_fall : 80;",
            "  nom_temperature : -40;",
            "  operating_conditions (typ) {",
            "    process_label : \"tt\";",
            "  default_operating_conditions : typ;",
        ] {
            assert!(text.lines().any(|text_line| text_line == line), "{line}");
        }
        assert!(text.ends_with("  }\n}\n"));
        assert_eq!(text.matches('{').count(), text.matches('}').count());
    }

    #[test]
    fn templates_are_one_per_shape() {
        let text = liberty_text(&library()).unwrap();
        assert_eq!(text.matches("lu_table_template (delay_2x2)").count(), 1);
        assert_eq!(text.matches("power_lut_template (energy_2x2)").count(), 1);
        assert_eq!(text.matches("power_lut_template (energy_3x2)").count(), 1);
        assert!(!text.contains("lu_table_template (delay_3x2)"));
        assert_eq!(text.matches("cell_rise (delay_2x2)").count(), 1);
        assert_eq!(text.matches("fall_power (energy_3x2)").count(), 1);
        assert_eq!(text.matches("index_1 (\"0.01, 0.5\");").count(), 5);
        assert!(text.contains("\"0.000123456, 0.200123\""));
    }

    #[test]
    fn cell_holds_leakage_pins_and_groups() {
        let text = liberty_text(&library()).unwrap();
        for line in [
            "    cell_leakage_power : 15;",
            "      when : \"!A&Y\";",
            "      function : \"!A\";",
            "      max_capacitance : 0.1;",
            "        related_pin : \"A\";",
            "        timing_sense : negative_unate;",
            "        timing_type : combinational;",
            "      capacitance : 0.003;",
            "      rise_capacitance : 0.0031;",
            "      max_transition : 2.5;",
        ] {
            assert!(text.lines().any(|text_line| text_line == line), "{line}");
        }
        assert!(!text.contains("sdf_cond"));
    }

    #[test]
    fn condition_writes_when_and_sdf_cond() {
        let mut library = library();
        let condition = Condition {
            when: "A".to_string(),
            sdf_cond: "(A == 1'b1)".to_string(),
        };
        library.cells[0].output.timing[0].condition = Some(condition.clone());
        library.cells[0].output.power[0].condition = Some(condition);
        let text = liberty_text(&library).unwrap();
        assert_eq!(text.matches("        when : \"A\";").count(), 2);
        assert_eq!(
            text.matches("        sdf_cond : \"(A == 1'b1)\";").count(),
            1
        );
    }

    #[test]
    fn unwritable_numbers_fail() {
        let mut nan = library();
        nan.cells[0].output.timing[0].cell_fall.values[1][0] = f64::NAN;
        assert!(fault(&nan).contains("cell_fall value [1][0] is NaN"));

        let mut infinite = library();
        infinite.cells[0].inputs[0].rise_capacitance = f64::INFINITY;
        assert!(fault(&infinite).contains("rise_capacitance is inf"));

        let mut leakage = library();
        leakage.cells[0].leakage[1].value = f64::NAN;
        fault(&leakage);

        let mut voltage = library();
        voltage.conditions.voltage = 0.0;
        fault(&voltage);
    }

    #[test]
    fn shape_faults_fail() {
        let mut rows = library();
        rows.cells[0].output.timing[0].rise_transition.values.pop();
        assert!(fault(&rows).contains("has 1 rows for 2 index_1 values"));

        let mut columns = library();
        columns.cells[0].output.power[0].rise_power.values[1].push(0.1);
        assert!(fault(&columns).contains("row 1 has 3 values for 2 index_2 values"));

        let mut falling = library();
        falling.cells[0].output.timing[0].cell_rise.index_2 = vec![0.1, 0.001];
        assert!(fault(&falling).contains("does not rise"));

        // Two values a part in ten million apart are one value at six digits.
        let mut merged = library();
        merged.cells[0].output.timing[0].cell_rise.index_1 = vec![0.1, 0.10000001];
        assert!(fault(&merged).contains("does not rise from 0.1 to 0.1"));

        let mut single = library();
        single.cells[0].output.timing[0].cell_rise = Table {
            index_1: vec![0.1],
            index_2: vec![0.001, 0.1],
            values: vec![vec![0.1, 0.2]],
        };
        assert!(fault(&single).contains("fewer than 2"));
    }

    #[test]
    fn incomplete_models_fail() {
        let mut empty = library();
        empty.cells.clear();
        assert!(fault(&empty).contains("no cells"));

        let mut untimed = library();
        untimed.cells[0].output.timing.clear();
        assert!(fault(&untimed).contains("no timing group"));

        let mut unrelated = library();
        unrelated.cells[0].output.timing[0].related_pin = "B".to_string();
        assert!(fault(&unrelated).contains("related_pin B is not an input"));

        let mut twice = library();
        twice.cells.push(inverter());
        assert!(fault(&twice).contains("in it twice"));

        let mut unnamed = library();
        unnamed.comment.clear();
        fault(&unnamed);

        let mut closing = library();
        closing.comment.push("ends */ here".to_string());
        fault(&closing);

        let mut quote = library();
        quote.cells[0].output.function = "!\"A".to_string();
        fault(&quote);

        let mut name = library();
        name.cells[0].name = "unit inv".to_string();
        fault(&name);

        let mut leakless = library();
        leakless.cells[0].leakage.clear();
        assert!(fault(&leakless).contains("no leakage state"));
    }
}
