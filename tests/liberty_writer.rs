// Written Liberty read by OpenSTA and Yosys

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use wulex::error::Failure;
use wulex::liberty::{
    write_library, CellModel, Condition, Conditions, InputPin, Leakage, Library, OutputPin,
    PowerGroup, Sense, Table, TimingGroup,
};

/// Slews (ns) and loads (pF) of every table
const SLEWS: [f64; 3] = [0.02, 0.25, 1.2];
const LOADS: [f64; 4] = [0.0015, 0.012, 0.045, 0.16];

/// Point between the grid lines of both indices, for the delay check
const SLEW: f64 = 0.61;
const LOAD: f64 = 0.027;

fn folder(name: &str) -> PathBuf {
    common::fresh_folder("liberty_writer", name)
}

// Synthetic library

/// A 3 by 4 table that bends in both indices, so its corners all differ and bilinear
/// interpolation is not exact between them.
fn table(offset: f64, scale: f64) -> Table {
    let values = SLEWS
        .iter()
        .map(|slew| {
            LOADS
                .iter()
                .map(|load| {
                    offset + scale * (0.3 * slew.powf(0.7) + 4.0 * load + 2.5 * slew * load.sqrt())
                })
                .collect()
        })
        .collect();
    Table {
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
        values,
    }
}

fn timing(
    related_pin: &str,
    sense: Sense,
    condition: Option<&Condition>,
    offset: f64,
) -> TimingGroup {
    TimingGroup {
        related_pin: related_pin.to_string(),
        sense,
        condition: condition.cloned(),
        cell_rise: table(0.011 + offset, 1.0),
        cell_fall: table(0.008 + offset, 0.8),
        rise_transition: table(0.006 + offset, 1.4),
        fall_transition: table(0.005 + offset, 1.1),
    }
}

fn power(related_pin: &str, condition: Option<&Condition>, offset: f64) -> PowerGroup {
    PowerGroup {
        related_pin: related_pin.to_string(),
        condition: condition.cloned(),
        rise_power: table(0.0012 + offset, 0.001),
        fall_power: table(0.0009 + offset, 0.0008),
    }
}

fn input(name: &str, rise_capacitance: f64) -> InputPin {
    InputPin {
        name: name.to_string(),
        rise_capacitance,
        fall_capacitance: rise_capacitance * 0.96,
        max_transition: 1.2,
    }
}

fn leakage(states: &[(&str, f64)]) -> Vec<Leakage> {
    states
        .iter()
        .map(|&(when, value)| Leakage {
            when: when.to_string(),
            value,
        })
        .collect()
}

fn inverter() -> CellModel {
    CellModel {
        name: "synthetic_inv".to_string(),
        area: 3.6,
        inputs: vec![input("A", 0.0031)],
        output: OutputPin {
            name: "Y".to_string(),
            function: "!A".to_string(),
            max_capacitance: 0.16,
            timing: vec![timing("A", Sense::Negative, None, 0.0)],
            power: vec![PowerGroup {
                related_pin: "A".to_string(),
                condition: None,
                rise_power: table(0.0012, 0.001),
                // Small enough to be written with an exponent
                fall_power: table(0.00002, 0.00001),
            }],
        },
        leakage: leakage(&[("A&!Y", 98.5), ("!A&Y", 131.25)]),
    }
}

fn xnor() -> CellModel {
    let mut timing_groups = Vec::new();
    let mut power_groups = Vec::new();
    for (pin, other) in [("A", "B"), ("B", "A")] {
        let high = Condition {
            when: other.to_string(),
            sdf_cond: format!("({other} == 1'b1)"),
        };
        let low = Condition {
            when: format!("!{other}"),
            sdf_cond: format!("({other} == 1'b0)"),
        };
        timing_groups.extend([
            timing(pin, Sense::Positive, Some(&high), 0.004),
            timing(pin, Sense::Non, None, 0.006),
            timing(pin, Sense::Negative, Some(&low), 0.005),
        ]);
        power_groups.extend([
            power(pin, Some(&high), 0.0002),
            power(pin, Some(&low), 0.0003),
            power(pin, None, 0.0003),
        ]);
    }
    CellModel {
        name: "synthetic_xnor".to_string(),
        area: 14.5,
        inputs: vec![input("A", 0.0056), input("B", 0.0051)],
        output: OutputPin {
            name: "Y".to_string(),
            function: "!(A^B)".to_string(),
            max_capacitance: 0.16,
            timing: timing_groups,
            power: power_groups,
        },
        leakage: leakage(&[
            ("A&B&Y", 220.4),
            ("!A&B&!Y", 214.9),
            ("A&!B&!Y", 207.3),
            ("!A&!B&Y", 118.6),
        ]),
    }
}

fn library() -> Library {
    Library {
        name: "synthetic_typ".to_string(),
        comment: vec![
            "Written by the liberty_writer test of wulex.".to_string(),
            "Run: cargo test --test liberty_writer, with synthetic tables.".to_string(),
        ],
        conditions: Conditions {
            name: "typ".to_string(),
            process: "tt".to_string(),
            voltage: 1.2,
            temperature: 25.0,
        },
        cells: vec![inverter(), xnor()],
    }
}

// Tools

/// Output and error of a tool, which must be on PATH and exit with success.
fn run(program: &str, arguments: &[&str], dir: &Path) -> String {
    let output = Command::new(program)
        .args(arguments)
        .current_dir(dir)
        .stdin(Stdio::null())
        .output()
        .unwrap_or_else(|e| panic!("{program} can't be run: {e}"));
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    std::fs::write(dir.join(format!("{program}.out")), &text).unwrap();
    assert!(output.status.success(), "{program} failed:\n{text}");
    text
}

/// Lines that report a warning or an error, in any case.
fn complaints(text: &str) -> Vec<&str> {
    text.lines()
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect()
}

/// Delay that `report_dcalc` gives for the arc headed `arc`, as `A ^ -> Y v`.
fn reported_delay(report: &str, arc: &str) -> f64 {
    let start = report
        .find(arc)
        .unwrap_or_else(|| panic!("no arc {arc} in:\n{report}"));
    report[start..]
        .lines()
        .find_map(|line| line.strip_prefix("Delay = "))
        .unwrap_or_else(|| panic!("no delay after {arc}"))
        .trim()
        .parse()
        .unwrap_or_else(|e| panic!("delay after {arc} does not parse: {e}"))
}

/// Bilinear value of the table at SLEW and LOAD from the four entries around it.
fn bilinear(table: &Table) -> f64 {
    let (i, j) = (1, 1);
    assert!(SLEWS[i] < SLEW && SLEW < SLEWS[i + 1] && LOADS[j] < LOAD && LOAD < LOADS[j + 1]);
    let along_slew = (SLEW - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i]);
    let along_load = (LOAD - LOADS[j]) / (LOADS[j + 1] - LOADS[j]);
    let values = &table.values;
    (1.0 - along_slew) * (1.0 - along_load) * values[i][j]
        + along_slew * (1.0 - along_load) * values[i + 1][j]
        + (1.0 - along_slew) * along_load * values[i][j + 1]
        + along_slew * along_load * values[i + 1][j + 1]
}

#[test]
fn opensta_reads_cells_and_delays() {
    let dir = folder("opensta");
    let library = library();
    write_library(&dir.join("synthetic.lib"), &library).unwrap();
    eprintln!("wrote {}", dir.join("synthetic.lib").display());
    let written = std::fs::read_to_string(dir.join("synthetic.lib")).unwrap();
    assert!(
        written.contains("e-5, "),
        "no value is written with an exponent"
    );

    // Inverter between two ports
    std::fs::write(
        dir.join("top.v"),
        "module top (in, out);\n  input in;\n  output out;\n  \
         synthetic_inv u1 (.A(in), .Y(out));\nendmodule\n",
    )
    .unwrap();
    std::fs::write(
        dir.join("read.tcl"),
        format!(
            "read_liberty synthetic.lib\n\
             foreach cell [get_lib_cells */*] {{\n  puts \"cell [get_full_name $cell]\"\n}}\n\
             report_lib_cell synthetic_typ/synthetic_xnor\n\
             read_verilog top.v\n\
             link_design top\n\
             set_input_transition {SLEW} [get_ports in]\n\
             set_load {LOAD} [get_ports out]\n\
             report_dcalc -from u1/A -to u1/Y -digits 6\n\
             exit\n"
        ),
    )
    .unwrap();
    let text = run(
        "sta",
        &["-no_init", "-no_splash", "-exit", "read.tcl"],
        &dir,
    );
    eprintln!("OpenSTA printed {} lines", text.lines().count());
    assert_eq!(complaints(&text), Vec::<&str>::new(), "{text}");

    // Cells and arcs
    let cells: Vec<&str> = text
        .lines()
        .filter_map(|line| line.strip_prefix("cell "))
        .collect();
    eprintln!("OpenSTA cells: {}", cells.join(", "));
    assert_eq!(
        cells,
        [
            "synthetic_typ/synthetic_inv",
            "synthetic_typ/synthetic_xnor"
        ]
    );
    for line in [
        " A -> Y",
        " B -> Y",
        "  when B",
        "  when !B",
        "  when A",
        "  when !A",
    ] {
        assert!(
            text.lines().any(|text_line| text_line == line),
            "no \"{line}\":\n{text}"
        );
    }
    assert_eq!(text.matches(" A -> Y\n").count(), 3);

    // Delays against the tables
    let group = &library.cells[0].output.timing[0];
    for (arc, table, name) in [
        ("A ^ -> Y v", &group.cell_fall, "cell_fall"),
        ("A v -> Y ^", &group.cell_rise, "cell_rise"),
    ] {
        let reported = reported_delay(&text, arc);
        let expected = bilinear(table);
        let error = (reported / expected - 1.0).abs();
        eprintln!(
            "{name} at {SLEW} ns, {LOAD} pF: OpenSTA {reported} ns, bilinear {expected:.6} ns, \
             {:.4}% apart",
            100.0 * error
        );
        assert!(error <= 0.005, "{name}: {reported} against {expected}");
    }
}

#[test]
fn yosys_reads_cells() {
    let dir = folder("yosys");
    write_library(&dir.join("synthetic.lib"), &library()).unwrap();
    eprintln!("wrote {}", dir.join("synthetic.lib").display());

    let text = run("yosys", &["-p", "read_liberty -lib synthetic.lib"], &dir);
    eprintln!("Yosys printed {} lines", text.lines().count());
    assert_eq!(complaints(&text), Vec::<&str>::new(), "{text}");
    let imported = text
        .lines()
        .find(|line| line.starts_with("Imported "))
        .unwrap_or_else(|| panic!("Yosys names no imported cells:\n{text}"));
    eprintln!("Yosys: {imported}");
    assert_eq!(imported, "Imported 2 cell types from liberty file.");
}

#[test]
fn unwritable_libraries_leave_no_file() {
    let dir = folder("unwritable");
    let mut nan = library();
    nan.cells[1].output.timing[2].rise_transition.values[2][3] = f64::NAN;
    let mut empty = library();
    empty.cells.clear();

    for (name, library) in [("nan", nan), ("empty", empty)] {
        let path = dir.join(format!("{name}.lib"));
        let error = write_library(&path, &library).expect_err("the library must not be written");
        eprintln!("{name}: {error}");
        assert!(matches!(error, Failure::Input(_)), "{error:?}");
        assert!(!path.exists() && !path.with_extension("partial").exists());
    }
    assert_eq!(std::fs::read_dir(&dir).unwrap().count(), 0);
}
