// Arc sessions against second simulations

mod common;

use std::path::PathBuf;

use wulex::cells::arc::{arc_figures, arc_spec, ArcSession, STEPS};
use wulex::drivers::cell;
use wulex::spice::{self, DeckSetup};

fn folder(name: &str) -> PathBuf {
    common::folder("liberty_arcs", name)
}

fn typ_setup(name: &str) -> DeckSetup {
    common::typ_setup(&folder(name))
}

/// Fails unless two (rise, fall) energy pairs agree within 5% each.
fn energies_agree(written: (f64, f64), second: (f64, f64)) -> Result<(), String> {
    for (edge, a, b) in [("rise", written.0, second.0), ("fall", written.1, second.1)] {
        let error = (a - b).abs() / b.abs();
        // a NaN error fails too
        if error.is_nan() || error > 0.05 {
            return Err(format!(
                "{edge} energy {a:e} J against {b:e} J by the supply power ({:.1}%)",
                100.0 * error
            ));
        }
    }
    Ok(())
}

// Energy of each output edge from the integral of the supply's power over a window twice as long
// as the session's, less the settled supply power over it and C_L VDD^2 on the rising output.
fn energy_by_power(setup: &DeckSetup, slew: f64, load: f64, name: &str) -> (f64, f64) {
    let vdd = setup.vdd;
    let ramp = slew / 0.6;
    let (first, window) = (50e-12, 6e-9);
    let second = first + window;
    let stop = second + window;
    let deck = format!(
        "energy by the supply's power\n\
         .include {header}\n.include {cells}\n\
         Vdd vdd 0 {{vdd}}\n\
         Vin in 0 pwl(0 0 {first:e} 0 {rise_end:e} {{vdd}} {second:e} {{vdd}} {fall_end:e} 0)\n\
         Xdut out in vdd vdd 0 sg13g2_nand2_1\n\
         Cload out 0 {load:e}\n\
         .control\nset num_threads=1\nset numdgt=12\n\
         tran 2e-12 {stop:e} 0 2e-12\n\
         let power = -v(vdd)*i(Vdd)\n\
         meas tran energy_fall integ power from={first:e} to={second:e}\n\
         meas tran energy_rise integ power from={second:e} to={last:e}\n\
         meas tran power_fall avg power from={quiet_fall:e} to={second:e}\n\
         meas tran power_rise avg power from={quiet_rise:e} to={last:e}\n\
         print energy_fall energy_rise power_fall power_rise\n.endc\n.end\n",
        header = setup.header.display(),
        cells = setup.cells.display(),
        rise_end = first + ramp,
        fall_end = second + ramp,
        last = stop - 4e-12,
        quiet_fall = second - 1e-9,
        quiet_rise = stop - 1e-9,
    );
    let spec = spice::RunSpec {
        dir: folder(name),
        deck,
        required: ["energy_fall", "energy_rise", "power_fall", "power_rise"]
            .map(String::from)
            .to_vec(),
        kit: Some(common::kit()),
        data: Vec::new(),
    };
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    let value = |name: &str| output.values[name];
    let fall = value("energy_fall") - value("power_fall") * window;
    let rise =
        value("energy_rise") - value("power_rise") * (stop - 4e-12 - second) - load * vdd * vdd;
    (rise, fall)
}

// Supply power at op of nand2_1 with B = 1 and A = 0 (output high) and A = 1 (output low).
fn leakage_by_op(setup: &DeckSetup, name: &str) -> (f64, f64) {
    let deck = format!(
        "leakage by op\n.include {header}\n.include {cells}\n\
         Vdd vdd 0 {{vdd}}\nVin in 0 0\n\
         Xdut out in vdd vdd 0 sg13g2_nand2_1\n\
         .control\nset num_threads=1\nset numdgt=12\n\
         op\nlet power_high = -v(vdd)*i(Vdd)\nprint power_high\n\
         alter Vin dc = {vdd}\nop\nlet power_low = -v(vdd)*i(Vdd)\nprint power_low\n.endc\n.end\n",
        header = setup.header.display(),
        cells = setup.cells.display(),
        vdd = setup.vdd,
    );
    let spec = spice::RunSpec {
        dir: folder(name),
        deck,
        required: vec!["power_high".into(), "power_low".into()],
        kit: Some(common::kit()),
        data: Vec::new(),
    };
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    (output.values["power_high"], output.values["power_low"])
}

#[test]
fn energy_against_the_supply_power() {
    println!("liberty arcs: nand2_1 pin A energies against the integral of supply power");
    let setup = typ_setup("energy");
    let (slew, load) = (0.3294e-9, 0.0648e-12);
    let session = ArcSession {
        cell: cell("sg13g2_nand2_1").unwrap(),
        pin: "A",
        levels: vec![("B", true)],
        positive: false,
        points: vec![(slew, load)],
        k: 5933.0,
    };
    let spec = arc_spec(&folder("energy/session"), &setup, &session, STEPS).unwrap();
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    let point = arc_figures(&output, &session, setup.vdd, STEPS).unwrap()[0];
    let (high, low) = leakage_by_op(&setup, "energy/leakage");
    println!("  leakage {high:e} W with the output high, {low:e} W low");
    let written = (point.rise.energy(high), point.fall.energy(low));
    let second = energy_by_power(&setup, slew, load, "energy/power");
    println!("  written rise {:e} J, fall {:e} J", written.0, written.1);
    println!("  by power    rise {:e} J, fall {:e} J", second.0, second.1);
    energies_agree(written, second).unwrap();

    // rising and falling energies swapped must fail
    assert!(energies_agree((written.1, written.0), second).is_err());
}

#[test]
fn energy_comparison_just_past_five_percent() {
    assert!(energies_agree((1.049, 2.0), (1.0, 2.0)).is_ok());
    assert!(energies_agree((1.051, 2.0), (1.0, 2.0)).is_err());
    assert!(energies_agree((1.0, 1.899), (1.0, 2.0)).is_err());
    assert!(energies_agree((f64::NAN, 2.0), (1.0, 2.0)).is_err());
}
