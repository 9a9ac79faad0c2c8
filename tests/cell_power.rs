// Leakage and pin capacitance against second simulations

mod common;

use std::path::PathBuf;
use std::sync::Mutex;

use wulex::cells::{leakage_figures, leakage_spec, pin_cap_spec, pin_capacitance};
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
// capacitance.
#[test]
fn pin_capacitance_matches_a_fixed_load() {
    println!("cell_power: xnor2_1 pin A at B=0, typ, fanout of 4 against 20 fF");
    let setup = typ_setup("pin_cap");
    let xnor = cell("sg13g2_xnor2_1").unwrap();
    let fanout = pin_cap_spec(
        &folder("pin_cap/fanout"),
        &setup,
        xnor,
        "A",
        &[("B", false)],
    )
    .unwrap();
    let mut lines: Vec<String> = fanout.deck.lines().map(str::to_string).collect();
    let load: Vec<usize> = (0..lines.len())
        .filter(|&index| lines[index].starts_with("Xload "))
        .collect();
    assert_eq!(load.len(), 1, "{}", fanout.deck);
    lines[load[0]] = "Cload out 0 20f".to_string();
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
    let (rise, fall) = pin_capacitance(&outputs[0], setup.vdd, true).unwrap();
    let (fixed_rise, fixed_fall) = pin_capacitance(&outputs[1], setup.vdd, true).unwrap();
    for (edge, four, twenty) in [("rise", rise, fixed_rise), ("fall", fall, fixed_fall)] {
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
