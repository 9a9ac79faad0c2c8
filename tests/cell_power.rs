// Leakage and pin capacitance against second simulations

mod common;

use std::path::PathBuf;
use std::sync::Mutex;

use wulex::cells::pin_cap::pin_charges;
use wulex::cells::{leakage_figures, leakage_spec, pin_cap_spec};
use wulex::drivers::cell;
use wulex::spice::{self, DeckSetup, RunOutput, RunSpec};

/// Nand2_1 outputs in the order of the input states, from !(A&B).
const NAND: [bool; 4] = [true, true, true, false];

// The tests run on threads of their own, so this lock keeps ngspice to two runs at once.
static NGSPICE: Mutex<()> = Mutex::new(());

fn folder(name: &str) -> PathBuf {
    common::folder("cell_power", name)
}

fn typ_setup(name: &str) -> DeckSetup {
    common::typ_setup(&folder(name))
}

fn simulate(specs: Vec<RunSpec>) -> Vec<RunOutput> {
    let _turn = NGSPICE
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner());
    spice::run_all(specs, 2).unwrap_or_else(|e| panic!("{e}"))
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

#[test]
fn leakage_matches_a_long_transient() {
    println!("cell_power: nand2_1 leakage at A=1 B=0, typ, op session against the mean of a 100 ns transient");
    let setup = typ_setup("leakage");
    let nand = cell("sg13g2_nand2_1").unwrap();
    let session = leakage_spec(&folder("leakage/op"), &setup, nand).unwrap();

    // the same state held for 100 ns
    let deck = format!(
        "Wulex leakage over a long transient\n.include {}\n.include {}\n\
         Vdd vdd 0 {{vdd}}\nVA in_A 0 {{vdd}}\nVB in_B 0 0\n{}\n\
         .control\nset num_threads=1\nset numdgt=12\ntran 0.1n 100n\n\
         let delivered = -v(vdd)*i(Vdd) - v(in_A)*i(VA)\n\
         meas tran mean_power avg delivered from=0 to=100n\nprint mean_power\n\
         .endc\n.end\n",
        setup.header.display(),
        setup.cells.display(),
        nand.instance_on(
            "dut",
            |port| match port {
                "Y" => "out".to_string(),
                _ => format!("in_{port}"),
            },
            1
        ),
    );
    let transient = RunSpec {
        dir: folder("leakage/tran"),
        deck,
        required: vec!["mean_power".into()],
        kit: Some(setup.kit.clone()),
        data: Vec::new(),
    };
    let outputs = simulate(vec![session, transient]);
    println!(
        "cell_power: op session of 4 states in {:.3} s",
        outputs[0].elapsed.as_secs_f64()
    );

    let states = leakage_figures(&outputs[0], nand, setup.vdd, &NAND).unwrap();
    for state in &states {
        println!(
            "cell_power: {:?} output {} leakage {:.2} pW",
            state.levels,
            state.output,
            1e3 * state.power_nw
        );
    }
    assert_eq!(states[2].levels, [("A", true), ("B", false)]);
    let held = outputs[1].values["mean_power"] * 1e9;
    let moved = relative(states[2].power_nw, held);
    println!(
        "cell_power: op {:.6} nW, transient mean {held:.6} nW, apart {:.4}%",
        states[2].power_nw,
        100.0 * moved
    );
    assert!(moved < 0.05, "apart by {:.3}%", 100.0 * moved);
}

#[test]
fn output_at_the_wrong_rail_fails() {
    println!("cell_power: nand2_1 op session at typ read as an AND gate");
    let setup = typ_setup("wrong_rail");
    let nand = cell("sg13g2_nand2_1").unwrap();
    let spec = leakage_spec(&folder("wrong_rail/op"), &setup, nand).unwrap();
    let output = simulate(vec![spec]).remove(0);
    let and = NAND.map(|high| !high);
    let error = leakage_figures(&output, nand, setup.vdd, &and).unwrap_err();
    println!("cell_power: {error}");
    assert!(error.to_string().contains("at the wrong rail"));
    assert!(error
        .to_string()
        .contains(&output.log.display().to_string()));
    assert!(leakage_figures(&output, nand, setup.vdd, &NAND).is_ok());
}

// The charge through the pin over a settled edge depends only on the node voltages before and
// after it, so a fixed 20 fF, near the fanout of four (about 23 fF), should give the same
// capacitance over the whole swing.
#[test]
fn pin_capacitance_matches_a_fixed_load() {
    println!("cell_power: xnor2_1 pin A at B=0, typ, fanout of 4 against 20 fF");
    let setup = typ_setup("pin_cap");
    let fanout = xnor_a_spec(&setup, "pin_cap/fanout");
    let mut lines: Vec<String> = fanout.deck.lines().map(str::to_string).collect();
    let load = only_line(&lines, "Xload ");
    lines[load] = "Cload out 0 20f".to_string();
    let fixed = RunSpec {
        dir: folder("pin_cap/fixed"),
        deck: lines.join("\n") + "\n",
        ..fanout.clone()
    };

    let outputs = simulate(vec![fanout, fixed]);
    println!(
        "cell_power: capacitance run in {:.3} s",
        outputs[0].elapsed.as_secs_f64()
    );
    let four = pin_charges(&outputs[0], setup.vdd, true).unwrap();
    let twenty = pin_charges(&outputs[1], setup.vdd, true).unwrap();
    for (edge, four, twenty) in [
        ("rise", four.rise_swing, twenty.rise_swing),
        ("fall", four.fall_swing, twenty.fall_swing),
    ] {
        let moved = relative(twenty, four);
        println!(
            "cell_power: {edge} {:.5} fF at fanout 4, {:.5} fF at 20 fF, apart {:.4}%",
            four * 1e15,
            twenty * 1e15,
            100.0 * moved
        );
        assert!(moved < 0.05, "{edge} apart by {:.3}%", 100.0 * moved);
    }
}

/// Resistance through which the second run drives the pin.
const DRIVE_OHM: f64 = 10e3;

// The capacitance up to mid-rail against a second simulation: the same pin and load driven by a
// 1 ps step through 10 kohm reach mid-rail after R C ln 2 for a linear C. The two weight the
// voltages below mid-rail differently (the step through the resistor weighs those near mid-rail
// more), so they agree to a few per cent and not closely; 10% still catches a factor of 2 or the
// half swing taken as the whole. The two edges of this pin read within 1% of each other, so a
// swap of the edges is left to the hand-worked unit test in src/cells/pin_cap.rs.
#[test]
fn capacitance_up_to_mid_rail_matches_the_time_through_a_resistor() {
    println!(
        "cell_power: xnor2_1 pin A at B=0, typ, charge up to mid-rail against a step through \
         10 kohm"
    );
    let setup = typ_setup("pin_half");
    let ramp = xnor_a_spec(&setup, "pin_half/ramp");
    let mut lines: Vec<String> = ramp.deck.lines().map(str::to_string).collect();

    // a step of 1 ps at the same times, through the resistor, and the crossings of mid-rail
    let source = only_line(&lines, "Vin source 0 pwl(");
    let times: Vec<String> = lines[source]
        .trim_start_matches("Vin source 0 pwl(")
        .trim_end_matches(')')
        .split_whitespace()
        .map(str::to_string)
        .collect();
    assert_eq!(times.len(), 10, "{}", lines[source]);
    let at = |index: usize| -> f64 { times[index].parse().unwrap() };
    let (rise_at, fall_at) = (at(2), at(6));
    lines[source] = format!(
        "Vin source 0 pwl(0 0 {rise_at:e} 0 {:e} {{vdd}} {fall_at:e} {{vdd}} {:e} 0)",
        rise_at + 1e-12,
        fall_at + 1e-12
    );
    let sense = only_line(&lines, "Vsense source in 0");
    lines[sense] = format!("Vsense source drive 0\nRdrive drive in {DRIVE_OHM:e}");
    let end = only_line(&lines, ".endc");
    lines.insert(
        end,
        format!(
            "meas tran mid_rise when v(in)={0:e} rise=1\n\
             meas tran mid_fall when v(in)={0:e} fall=1\n\
             let time_rise = mid_rise - {1:e}\n\
             let time_fall = mid_fall - {2:e}\n\
             print time_rise time_fall",
            setup.vdd / 2.0,
            rise_at + 0.5e-12,
            fall_at + 0.5e-12
        ),
    );
    let mut required = ramp.required.clone();
    required.extend(["time_rise".to_string(), "time_fall".to_string()]);
    let step = RunSpec {
        dir: folder("pin_half/step"),
        deck: lines.join("\n") + "\n",
        required,
        ..ramp.clone()
    };

    let outputs = simulate(vec![ramp, step]);
    let parts = pin_charges(&outputs[0], setup.vdd, true).unwrap();
    let printed = |name: &str| outputs[1].values[name];
    for (edge, half, time) in [
        ("rise", parts.rise_half, printed("time_rise")),
        ("fall", parts.fall_half, printed("time_fall")),
    ] {
        let through = time / (DRIVE_OHM * std::f64::consts::LN_2);
        let apart = relative(half, through);
        println!(
            "cell_power: {edge} {:.4} fF up to mid-rail, {:.4} fF from {:.2} ps through 10 kohm, \
             apart {:.2}%",
            half * 1e15,
            through * 1e15,
            time * 1e12,
            100.0 * apart
        );
        assert!(apart < 0.10, "{edge} apart by {:.2}%", 100.0 * apart);
    }
}

fn xnor_a_spec(setup: &DeckSetup, name: &str) -> RunSpec {
    let xnor = cell("sg13g2_xnor2_1").unwrap();
    pin_cap_spec(&folder(name), setup, xnor, "A", &[("B", false)]).unwrap()
}

fn only_line(lines: &[String], start: &str) -> usize {
    let found: Vec<usize> = (0..lines.len())
        .filter(|&index| lines[index].starts_with(start))
        .collect();
    assert_eq!(found.len(), 1, "{start}: {}", lines.join("\n"));
    found[0]
}
