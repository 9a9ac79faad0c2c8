// Pull-network sweeps against second simulations

mod common;

use std::path::PathBuf;

use wulex::cells::pull::{
    cell_pull_spec, pull_figures, pull_spec, Edge, Probe, PullFigures, Stack,
};
use wulex::cells::topology::{reference_device, topology, Channel};
use wulex::drivers::{cell, DriverCell};
use wulex::spice::{self, DeckSetup, RunSpec};

fn folder(name: &str) -> PathBuf {
    common::folder("pull_networks", name)
}

fn typ_setup(name: &str) -> DeckSetup {
    common::typ_setup(&folder(name))
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

// Sweep both networks of a cell in one session.
fn cell_figures(setup: &DeckSetup, cell: &'static DriverCell, name: &str) -> [PullFigures; 2] {
    let dir = folder(name);
    let spec = cell_pull_spec(&dir, setup, cell).unwrap();
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    let probes = Edge::BOTH.map(|edge| Probe::cell(cell, edge));
    let figures = pull_figures(&dir, &output, &probes, setup.vdd).unwrap();
    [figures[0], figures[1]]
}

// Run a deck of the cell's own lines and read the named values.
fn second_run(
    setup: &DeckSetup,
    name: &str,
    body: &str,
    control: &str,
    names: &[&str],
) -> Vec<f64> {
    let deck = format!(
        "Wulex pull-network second simulation\n.include {}\n.include {}\nVdd vdd 0 {{vdd}}\n\
         {body}\n.control\nset num_threads=1\nset numdgt=12\n{control}\n.endc\n.end\n",
        setup.header.display(),
        setup.cells.display(),
    );
    let spec = RunSpec {
        dir: folder(name),
        deck,
        required: names.iter().map(|n| n.to_string()).collect(),
        kit: Some(setup.kit.clone()),
        data: Vec::new(),
    };
    let values = spice::run(&spec).unwrap_or_else(|e| panic!("{e}")).values;
    names.iter().map(|n| values[*n]).collect()
}

#[test]
fn rail_current_matches_an_operating_point_into_z0() {
    println!("pull: nor3_1 at typ, current at the rail against an operating point into 50 ohm");
    let setup = typ_setup("rail");
    let nor = cell("sg13g2_nor3_1").unwrap();
    let [rise, fall] = cell_figures(&setup, nor, "rail/sweep");

    // the cell into 50 ohm to the rail that each edge starts from
    let body = format!(
        "{}\nRup up 0 50\n{}\nRdown down vdd 50",
        nor.instance("up", "up", "0", 1),
        nor.instance("down", "down", "vdd", 1)
    );
    let control = "op\nlet up_level = v(up)\nlet down_level = v(down)\nprint up_level down_level";
    let levels = second_run(
        &setup,
        "rail/op",
        &body,
        control,
        &["up_level", "down_level"],
    );
    let up = levels[0] / 50.0;
    let down = (setup.vdd - levels[1]) / 50.0;
    println!(
        "pull: rising {:.3} uA against {:.3} uA, falling {:.3} uA against {:.3} uA",
        rise.rail * 1e6,
        up * 1e6,
        fall.rail * 1e6,
        down * 1e6
    );
    assert!(relative(rise.rail, up) < 0.01);
    assert!(relative(fall.rail, down) < 0.01);

    // a swapped edge would read four times off
    assert!(relative(rise.rail, down) > 0.5);
}

#[test]
fn means_match_slow_transients() {
    println!("pull: nor3_1 at typ, mean currents against transients of slow linear ramps");
    let setup = typ_setup("means");
    let nor = cell("sg13g2_nor3_1").unwrap();
    let [rise, _] = cell_figures(&setup, nor, "means/sweep");

    // output ramped from VSS to mid-rail with the input on, and input ramped from off to on
    // with the output at VSS, each over 1 us, so the currents follow their DC curves
    let vdd = setup.vdd;
    let body = format!(
        "{}\nVsout out_s forced 0\nVforce forced 0 pwl(0 0 1u {half})\n\
         {}\nVin in 0 pwl(0 {vdd} 1u 0)\nVsin out_r 0 0",
        nor.instance("swing", "out_s", "0", 1),
        nor.instance("ramp", "out_r", "in", 1),
        half = vdd / 2.0,
    );
    let control = "tran 1n 1u\nmeas tran swing_avg avg i(vsout) from=0 to=1u\n\
                   meas tran ramp_avg avg i(vsin) from=0 to=1u\nlet swing_mean = swing_avg\n\
                   let ramp_mean = ramp_avg\nprint swing_mean ramp_mean";
    let means = second_run(
        &setup,
        "means/tran",
        &body,
        control,
        &["swing_mean", "ramp_mean"],
    );
    println!(
        "pull: swing mean {:.3} uA against {:.3} uA, input-ramp mean {:.3} uA against {:.3} uA",
        rise.swing_mean * 1e6,
        means[0] * 1e6,
        rise.ramp_mean * 1e6,
        means[1] * 1e6
    );
    assert!(relative(rise.swing_mean, means[0]) < 0.01);
    assert!(relative(rise.ramp_mean, means[1]) < 0.01);

    // the two means of one network differ by far more than the bound, so a swap shows
    assert!(relative(rise.swing_mean, rise.ramp_mean) > 0.5);
}

#[test]
fn input_left_off_fails() {
    println!("pull: nor3_1 at typ with its switching input left off");
    let setup = typ_setup("off");
    let nor = cell("sg13g2_nor3_1").unwrap();
    let mut probe = Probe::cell(nor, Edge::Rise);
    probe.on_high = !probe.on_high;
    let dir = folder("off/sweep");
    let spec = pull_spec(&dir, &setup, nor.name, std::slice::from_ref(&probe)).unwrap();
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    let error = pull_figures(&dir, &output, &[probe], setup.vdd).unwrap_err();
    println!("pull: {error}");
    assert!(error.to_string().contains("does not conduct"), "{error}");
}

#[test]
fn reference_stacks_equal_the_cells_of_the_same_devices() {
    println!("pull: stacks of inv_1's transistors against nand2_1 and a21oi_1, whose devices are the same");
    let setup = typ_setup("stacks");
    let netlist = std::fs::read_to_string(&setup.cells).unwrap();
    let nand = cell("sg13g2_nand2_1").unwrap();
    let aoi = cell("sg13g2_a21oi_1").unwrap();
    let nand_fall = Stack::of(&topology(&netlist, nand).unwrap().fall);
    let aoi_rise = Stack::of(&topology(&netlist, aoi).unwrap().rise);

    // the same stacks with the switching device at the other end
    let moved = |stack: Stack| Stack {
        switching: stack.series - 1 - stack.switching,
        ..stack
    };
    let stacks = [nand_fall, aoi_rise, moved(nand_fall), moved(aoi_rise)];
    let probes: Vec<Probe> = stacks
        .iter()
        .map(|stack| {
            Probe::stack(*stack, reference_device(&netlist, stack.channel).unwrap()).unwrap()
        })
        .collect();
    let dir = folder("stacks/sweep");
    let output = spice::run(&pull_spec(&dir, &setup, "stacks", &probes).unwrap()).unwrap();
    let figures = pull_figures(&dir, &output, &probes, setup.vdd).unwrap();
    assert_eq!(nand_fall.channel, Channel::N);

    let [_, nand_own] = cell_figures(&setup, nand, "stacks/nand2");
    let [aoi_own, _] = cell_figures(&setup, aoi, "stacks/a21oi");
    for (stack, own, other) in [
        (&figures[0], &nand_own, &figures[2]),
        (&figures[1], &aoi_own, &figures[3]),
    ] {
        println!(
            "pull: input-ramp mean {:.3} uA against the cell's {:.3} uA, {:.3} uA with the switching device moved",
            stack.ramp_mean * 1e6,
            own.ramp_mean * 1e6,
            other.ramp_mean * 1e6
        );
        assert!(relative(stack.rail, own.rail) < 1e-3);
        assert!(relative(stack.ramp_mean, own.ramp_mean) < 1e-3);
        assert!(relative(other.ramp_mean, own.ramp_mean) > 0.02);
    }
}
