// Kit delays against the kit's Liberty

use std::path::PathBuf;
use std::time::Instant;

use wulex::drivers::{cell, corner, DriverCell, Kit};
use wulex::error::Failure;
use wulex::line::KIT;
use wulex::sta::{kit_delay, kit_delay_with};

fn liberty() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Kit::new(KIT, Some(&root))
        .unwrap()
        .liberty(corner("typ").unwrap())
}

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("kit_delays")
        .join(name)
}

fn run_failure(result: Result<wulex::sta::KitDelay, Failure>, name: &str) -> String {
    let error = result.expect_err("the run must fail");
    let message = error.to_string();
    eprintln!("  {name}: {message}");
    assert!(matches!(error, Failure::Run(_)), "{error:?}");
    assert!(
        message.contains(&folder(name).display().to_string()),
        "message lacks the folder: {message}"
    );
    message
}

// Liberty scanning

/// The text from `start` to the brace that closes the first group opened after it.
fn group(text: &str, start: usize) -> &str {
    let open = start + text[start..].find('{').expect("group opens");
    let mut depth = 0;
    for (offset, character) in text[open..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => depth -= 1,
            _ => {}
        }
        if depth == 0 {
            return &text[start..=open + offset];
        }
    }
    panic!("group at {start} does not close");
}

/// The timing group of `cell` from `pin` under `when`.
fn timing_group<'a>(text: &'a str, cell: &str, pin: &str, when: &str) -> &'a str {
    let start = [format!("cell ({cell})"), format!("cell (\"{cell}\")")]
        .iter()
        .find_map(|header| text.find(header.as_str()))
        .unwrap_or_else(|| panic!("{cell} is in the Liberty"));
    let body = group(text, start);
    let groups: Vec<&str> = body
        .match_indices("timing ()")
        .map(|(index, _)| group(body, index))
        .filter(|timing| {
            timing.contains(&format!("related_pin : \"{pin}\";"))
                && timing.contains(&format!("when : \"{when}\";"))
        })
        .collect();
    assert_eq!(
        groups.len(),
        1,
        "{cell} has one timing group from {pin} when {when}"
    );
    groups[0]
}

struct Table {
    slews: Vec<f64>,
    loads: Vec<f64>,
    values: Vec<Vec<f64>>,
}

/// The table `name` of a timing group, whose template must index input slew, then load.
fn table(text: &str, timing: &str, name: &str) -> Table {
    let start = timing
        .find(&format!("{name} ("))
        .unwrap_or_else(|| panic!("{name} is in the timing group"));
    let body = group(timing, start);
    let template = body[name.len() + 2..body.find(')').unwrap()].to_string();
    let template_start = text
        .find(&format!("lu_table_template ({template})"))
        .unwrap_or_else(|| panic!("template {template} is in the Liberty"));
    let template_body = group(text, template_start);
    assert!(template_body.contains("variable_1 : input_net_transition;"));
    assert!(template_body.contains("variable_2 : total_output_net_capacitance;"));

    let rows: Vec<Vec<f64>> = body
        .split('"')
        .skip(1)
        .step_by(2)
        .map(|row| {
            row.split(',')
                .map(|value| value.trim().parse::<f64>().unwrap())
                .collect()
        })
        .collect();
    Table {
        slews: rows[0].clone(),
        loads: rows[1].clone(),
        values: rows[2..].to_vec(),
    }
}

fn xnor_tables() -> (Table, Table) {
    let text = std::fs::read_to_string(liberty()).unwrap();
    let timing = timing_group(&text, "sg13g2_xnor2_1", "A", "!B");
    (
        table(&text, timing, "cell_rise"),
        table(&text, timing, "cell_fall"),
    )
}

fn position(index: &[f64], value: f64) -> usize {
    index
        .iter()
        .position(|entry| *entry == value)
        .unwrap_or_else(|| panic!("{value} is a grid point of {index:?}"))
}

/// Index of the grid point below `value`, with the next one above it.
fn bracket(index: &[f64], value: f64) -> usize {
    index
        .windows(2)
        .position(|pair| pair[0] < value && value < pair[1])
        .unwrap_or_else(|| panic!("{value} lies inside {index:?}"))
}

// Kit delays

#[test]
fn grid_point_equals_the_table() {
    eprintln!("kit_delays: sg13g2_xnor2_1 when !B at a grid point");
    let (rise, fall) = xnor_tables();
    let (slew_ns, load_pf) = (0.0966, 0.0234);
    let (row, column) = (
        position(&rise.slews, slew_ns),
        position(&rise.loads, load_pf),
    );
    assert_eq!(
        (row, column),
        (
            position(&fall.slews, slew_ns),
            position(&fall.loads, load_pf)
        )
    );

    let xnor = cell("sg13g2_xnor2_1").unwrap();
    let start = Instant::now();
    let delay = kit_delay(
        &liberty(),
        xnor,
        slew_ns * 1e-9,
        slew_ns * 1e-9,
        load_pf * 1e-12,
        &folder("grid_point"),
    )
    .unwrap();
    eprintln!(
        "  rise {:.6} ns, fall {:.6} ns in {:.2} s",
        delay.rise_s * 1e9,
        delay.fall_s * 1e9,
        start.elapsed().as_secs_f64()
    );

    // OpenSTA keeps table entries as 32-bit floats.
    for (actual_s, expected_ns) in [
        (delay.rise_s, rise.values[row][column]),
        (delay.fall_s, fall.values[row][column]),
    ] {
        assert!(
            (actual_s * 1e9 - expected_ns).abs() <= 1e-6 * expected_ns,
            "{} ns against {expected_ns} ns",
            actual_s * 1e9
        );
    }
}

#[test]
fn off_grid_lies_between_the_surrounding_entries() {
    eprintln!("kit_delays: sg13g2_xnor2_1 when !B between grid points");
    let (rise, fall) = xnor_tables();
    let (slew_ns, load_pf) = (0.13, 0.03);
    let xnor = cell("sg13g2_xnor2_1").unwrap();
    let delay = kit_delay(
        &liberty(),
        xnor,
        slew_ns * 1e-9,
        slew_ns * 1e-9,
        load_pf * 1e-12,
        &folder("off_grid"),
    )
    .unwrap();

    for (actual_s, table) in [(delay.rise_s, &rise), (delay.fall_s, &fall)] {
        let (row, column) = (
            bracket(&table.slews, slew_ns),
            bracket(&table.loads, load_pf),
        );
        let corners = [
            table.values[row][column],
            table.values[row][column + 1],
            table.values[row + 1][column],
            table.values[row + 1][column + 1],
        ];
        let low = corners.iter().cloned().fold(f64::INFINITY, f64::min);
        let high = corners.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        let actual_ns = actual_s * 1e9;
        eprintln!("  {actual_ns:.6} ns within {low} to {high} ns");
        assert!(low <= actual_ns && actual_ns <= high);
    }
}

#[test]
fn single_arc_cell_reads_both_edges() {
    eprintln!("kit_delays: sg13g2_nand2_1 with one arc");
    let nand = cell("sg13g2_nand2_1").unwrap();
    assert_eq!(nand.when, "");
    let delay = kit_delay(&liberty(), nand, 0.1e-9, 0.1e-9, 0.02e-12, &folder("nand")).unwrap();
    eprintln!(
        "  rise {:.6} ns, fall {:.6} ns",
        delay.rise_s * 1e9,
        delay.fall_s * 1e9
    );
    assert!(delay.rise_s > 0.0 && delay.fall_s > 0.0);
    assert_ne!(delay.rise_s, delay.fall_s);
}

// Failures

#[test]
fn missing_liberty_fails() {
    eprintln!("kit_delays: missing Liberty");
    let path = liberty().with_file_name("nokit.lib");
    let result = kit_delay(
        &path,
        cell("sg13g2_inv_1").unwrap(),
        0.1e-9,
        0.1e-9,
        0.02e-12,
        &folder("missing_liberty"),
    );
    let error = result.expect_err("the run must fail");
    eprintln!("  {error}");
    assert!(error.to_string().contains("nokit.lib"), "{error}");
}

#[test]
fn wrong_when_fails() {
    eprintln!("kit_delays: wrong when");
    let xnor = DriverCell {
        when: "A&B",
        ..*cell("sg13g2_xnor2_1").unwrap()
    };
    let result = kit_delay(
        &liberty(),
        &xnor,
        0.1e-9,
        0.1e-9,
        0.02e-12,
        &folder("wrong_when"),
    );
    let message = run_failure(result, "wrong_when");
    assert!(message.contains("sg13g2_xnor2_1"), "{message}");
}

#[test]
fn missing_program_fails() {
    eprintln!("kit_delays: missing program");
    let result = kit_delay_with(
        "nokit-sta",
        &liberty(),
        cell("sg13g2_inv_1").unwrap(),
        0.1e-9,
        0.1e-9,
        0.02e-12,
        &folder("missing_program"),
    );
    let message = run_failure(result, "missing_program");
    assert!(message.contains("nokit-sta"), "{message}");
}
