// Driver decks against second simulations

mod common;

use std::collections::BTreeMap;
use std::path::PathBuf;

use wulex::bench::drivers::{fit_efforts, Sample, FIT_FANOUTS};
use wulex::cells::{
    self, ring_cells, ring_figure, ring_spec, ring_stages, simulate_cells, RingSettings,
};
use wulex::drivers::{cell, DriverCell};
use wulex::effort::{self, Effort};
use wulex::spice::{self, DeckSetup, RunSpec};

fn folder(name: &str) -> PathBuf {
    common::folder("drivers_bench", name)
}

fn typ_setup(name: &str) -> DeckSetup {
    common::typ_setup(&folder(name))
}

fn run(spec: &RunSpec) -> BTreeMap<String, f64> {
    spice::run(spec).unwrap_or_else(|e| panic!("{e}")).values
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

// Fit of the reference inverter at typ, from its own chains and capacitance run.
fn reference_effort(setup: &DeckSetup, name: &str) -> BTreeMap<&'static str, Effort> {
    let reference = cell("sg13g2_inv_1").unwrap();
    let sample = Sample {
        chains: FIT_FANOUTS.to_vec(),
        rings: Vec::new(),
        impedances: vec![25.0, 150.0],
    };
    let runs = simulate_cells(setup, &sample.plans(&[reference]), 2, &folder(name)).unwrap();
    fit_efforts(&runs)
        .unwrap()
        .into_iter()
        .map(|(name, (_, effort))| (name, effort))
        .collect()
}

#[test]
fn ring_settings_converge() {
    println!("drivers: inv_1 ring at h = 3, typ, CI step and periods against half the step and twice the periods");
    let setup = typ_setup("ring_convergence");
    let efforts = reference_effort(&setup, "ring_convergence/fit");
    let cells = ring_cells(cell("sg13g2_inv_1").unwrap()).unwrap();
    let predicted = effort::ring_frequency(&ring_stages(&cells, &efforts, 3).unwrap());

    let mut frequencies = Vec::new();
    for (name, settings) in [
        ("ci", RingSettings::CI),
        ("refined", RingSettings::CI.refined()),
    ] {
        let spec = ring_spec(
            &folder(&format!("ring_convergence/{name}")),
            &setup,
            &cells,
            3,
            predicted,
            settings,
        )
        .unwrap();
        run(&spec);
        frequencies.push(ring_figure(&spec.dir, setup.vdd, settings).unwrap());
    }
    let moved = relative(frequencies[1], frequencies[0]);
    println!(
        "drivers: {:.6} GHz and {:.6} GHz, moved {:.4}%",
        frequencies[0] * 1e-9,
        frequencies[1] * 1e-9,
        100.0 * moved
    );
    assert!(
        moved < 1e-3,
        "the ring frequency moved by {:.4}%",
        100.0 * moved
    );
}

// Replace each dummy of m = count by that many separate copies.
fn separate_dummies(deck: &str, cell: &DriverCell) -> String {
    let mut lines = Vec::new();
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.last().and_then(|w| w.strip_prefix("m=")) {
            Some(count) if words.first().is_some_and(|w| w.starts_with("Xd")) => {
                let count: usize = count.parse().unwrap();
                for copy in 0..count {
                    let mut instance = words[..words.len() - 1].to_vec();
                    let name = format!("{}_{copy}", instance[0]);
                    let output = format!("{}_{copy}", instance[1]);
                    instance[0] = &name;
                    instance[1] = &output;
                    lines.push(instance.join(" "));
                }
            }
            _ => lines.push(line.to_string()),
        }
    }
    assert_eq!(
        cell.ports[0], cell.output,
        "the output must be the first port"
    );
    lines.join("\n") + "\n"
}

#[test]
fn one_dummy_loads_as_separate_copies() {
    println!("drivers: nand2_1 chain at h = 4, typ, one dummy of m = 3 against three copies");
    let setup = typ_setup("dummies");
    let nand = cell("sg13g2_nand2_1").unwrap();
    let pulse = spice::Pulse {
        rise_at: 100e-12,
        fall_at: 2.1e-9,
        ramp: 50e-12,
        stop: 4.1e-9,
        step: 1e-12,
    };
    let single = spice::chain_spec(&folder("dummies/single"), &setup, nand, 4, &pulse).unwrap();
    let copies = RunSpec {
        dir: folder("dummies/copies"),
        deck: separate_dummies(&single.deck, nand),
        ..single.clone()
    };
    assert!(copies.deck.contains("Xd3_2 d3_out_2 n3"));
    assert!(!copies.deck.contains("m=3"));
    let (one, three) = (run(&single), run(&copies));
    for name in ["delay_rise", "delay_fall"] {
        let moved = relative(one[name], three[name]);
        println!(
            "drivers: {name} {:e} s and {:e} s, moved {:.5}%",
            one[name],
            three[name],
            100.0 * moved
        );
        assert!(moved < 1e-3, "{name} moved by {:.4}%", 100.0 * moved);
    }
}

#[test]
fn launched_step_matches_a_resistor_at_dc() {
    println!(
        "drivers: nor3_1 launched step into 50 ohm, typ, against an operating point into 50 ohm"
    );
    let setup = typ_setup("launch_dc");
    let nor = cell("sg13g2_nor3_1").unwrap();
    let spec = cells::launch_spec(&folder("launch_dc/step"), &setup, nor, &[50.0]).unwrap();
    let output = spice::run(&spec).unwrap();
    let launch = cells::launch_figures(&output, &[50.0], setup.vdd).unwrap()[0];

    // the rising output pulls up through its stack, much more weakly than it pulls down
    println!(
        "drivers: rising {:.1} ohm, falling {:.1} ohm",
        launch.rise, launch.fall
    );
    assert!(launch.rise > 2.0 * launch.fall);

    // operating points with the input at its final level and 50 ohm to the other rail
    let deck = format!(
        "Wulex driver into a resistor\n.include {}\n.include {}\nVdd vdd 0 {{vdd}}\n\
         {}\nRup up 0 50\n{}\nVdown vdd_in 0 {{vdd}}\nRdown down vdd 50\n\
         .control\nop\nlet up_level = v(up)\nlet down_level = v(down)\nprint up_level down_level\n.endc\n.end\n",
        setup.header.display(),
        setup.cells.display(),
        nor.instance("up", "up", "0", 1),
        nor.instance("down", "down", "vdd_in", 1),
    );
    let values = run(&RunSpec {
        dir: folder("launch_dc/op"),
        deck,
        required: vec!["up_level".into(), "down_level".into()],
        kit: Some(setup.kit.clone()),
        data: Vec::new(),
    });
    let rise = effort::launched_resistance(50.0, setup.vdd, values["up_level"]).unwrap();
    let fall =
        effort::launched_resistance(50.0, setup.vdd, setup.vdd - values["down_level"]).unwrap();
    println!("drivers: operating point rising {rise:.1} ohm, falling {fall:.1} ohm");
    assert!(relative(launch.rise, rise) < 0.02);
    assert!(relative(launch.fall, fall) < 0.02);
}

#[test]
fn input_capacitance_near_small_signal() {
    println!(
        "drivers: inv_1 input capacitance, typ, charge over a swing against an AC run at mid-rail"
    );
    let setup = typ_setup("input_cap");
    let inverter = cell("sg13g2_inv_1").unwrap();
    let sample = Sample {
        chains: vec![1, 2],
        rings: Vec::new(),
        impedances: vec![25.0, 150.0],
    };
    let runs = simulate_cells(
        &setup,
        &sample.plans(&[inverter]),
        2,
        &folder("input_cap/charge"),
    )
    .unwrap();
    let charge = runs[0].c_in;

    // drive the output at mid-rail against the input, as a full edge swings it, so that C_gd
    // counts twice as in the charge; a free output would multiply C_gd by the cell's gain of
    // about 20 there (19.7 fF in a trial run), and a held one reads 2.74 fF
    let deck = format!(
        "Wulex input capacitance at mid-rail\n.include {}\n.include {}\nVdd vdd 0 {{vdd}}\n\
         Vin in 0 dc {{vdd/2}} ac 1\nVout out 0 dc {{vdd/2}} ac 1 180\n{}\n{}\n\
         .control\nac lin 1 1e6 1e6\nlet c_small = -imag(i(Vin))/(2*pi*1e6)\nprint c_small\n.endc\n.end\n",
        setup.header.display(),
        setup.cells.display(),
        inverter.instance("dut", "out", "in", 1),
        inverter.instance("load", "load_out", "out", 4),
    );
    let values = run(&RunSpec {
        dir: folder("input_cap/ac"),
        deck,
        required: vec!["c_small".into()],
        kit: Some(setup.kit.clone()),
        data: Vec::new(),
    });
    let small = values["c_small"];
    println!(
        "drivers: charge {:.3} fF, small signal {:.3} fF",
        charge * 1e15,
        small * 1e15
    );
    assert!(relative(charge, small) < 0.3);
}

#[test]
fn chain_step_converges() {
    // the fastest stage of the fit, where a step of 1 ps is the largest share of a delay
    println!("drivers: inv_8 chain at h = 1, typ, the bench's 1 ps step against 0.5 ps");
    let setup = typ_setup("chain_step");
    let inverter = cell("sg13g2_inv_8").unwrap();
    let mut delays = Vec::new();
    for (name, step) in [("bench", 1e-12), ("half", 0.5e-12)] {
        let pulse = spice::Pulse {
            rise_at: 100e-12,
            fall_at: 1.35e-9,
            ramp: 50e-12,
            stop: 2.6e-9,
            step,
        };
        let spec = spice::chain_spec(
            &folder(&format!("chain_step/{name}")),
            &setup,
            inverter,
            1,
            &pulse,
        )
        .unwrap();
        let values = run(&spec);
        delays.push((values["delay_rise"], values["delay_fall"]));
    }
    for (edge, bench, half) in [
        ("rise", delays[0].0, delays[1].0),
        ("fall", delays[0].1, delays[1].1),
    ] {
        let moved = relative(bench, half);
        println!(
            "drivers: delay_{edge} {bench:e} s and {half:e} s, moved {:.4}%",
            100.0 * moved
        );
        assert!(moved < 1e-3, "delay_{edge} moved by {:.4}%", 100.0 * moved);
    }
}
