// Paths of the mapped design in OpenSTA and ngspice

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use wulex::bench::design::{design_delays, design_spec, DESIGN, FIRST_STEP, TOP};
use wulex::bench::paths::TimingSet;
use wulex::cells::arc::{arc_figures, arc_spec, ArcSession, STEPS};
use wulex::cells::{pin_cap_spec, pin_capacitance};
use wulex::drivers::{cell, library_cell};
use wulex::mapping::netlist::Netlist;
use wulex::mapping::sensitise::{sensitise, stimuli, DesignPath, Stage};
use wulex::mapping::yosys::map_design;
use wulex::spice;

fn folder(name: &str) -> PathBuf {
    common::folder("design_paths", name)
}

/// Fails unless a path delay lies within 10% of the sum of its cells' delays.
fn sum_agrees(path: f64, sum: f64) -> Result<(), String> {
    let error = (path - sum).abs() / path;
    if error.is_nan() || error > 0.10 {
        return Err(format!(
            "path {:.1} ps against a sum of {:.1} ps ({:.1}%)",
            path * 1e12,
            sum * 1e12,
            100.0 * error
        ));
    }
    Ok(())
}

// sel[0] through idle_detect (nor3_1, B and C low) and idle_driver (buf_1) to idle, whose net
// quiet also drives flag_logic/B1 (a21oi_1, A1 = parity and A2 = enable).
#[test]
fn path_delay_is_the_sum_of_its_cells() {
    println!("design_paths: sel[0] to idle at typ, mapped path against single-cell runs");
    let set = TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap();
    let setup = common::typ_setup(&folder("sum"));
    let vdd = setup.vdd;
    let mapped = map_design(
        Path::new("lib/wulex_typ.lib"),
        Path::new(DESIGN),
        TOP,
        &folder("sum/yosys"),
    )
    .unwrap();
    let netlist = Netlist::read(&mapped.json, TOP).unwrap();
    let netlist_file = folder("sum/design.sp");
    std::fs::write(&netlist_file, netlist.spice()).unwrap();
    let stage = |instance: &str, pin: &str| Stage {
        instance: instance.to_string(),
        pin: pin.to_string(),
    };
    let paths = vec![DesignPath {
        input: "sel[0]".to_string(),
        output: "idle".to_string(),
        stages: vec![stage("idle_detect", "A"), stage("idle_driver", "A")],
    }];
    let stimuli = stimuli(&netlist, &paths).unwrap();
    assert_eq!(stimuli.len(), 1);
    let levels = &stimuli[0].levels;
    println!("design_paths: other inputs {levels:?}");

    // the mapped path in ngspice
    let design = design_spec(
        &folder("sum/design"),
        &setup,
        &netlist_file,
        &netlist,
        &paths,
        &stimuli,
        &[3e-9],
        &set,
        FIRST_STEP / 2.0,
    )
    .unwrap();

    // the load of idle_detect: the input capacitance of both cells on its output
    let a21oi_levels = [
        ("A1", levels_of(&netlist, levels, "parity")),
        ("A2", levels["enable"]),
    ];
    let buffer = library_cell("sg13g2_buf_1").unwrap();
    let a21oi = cell("sg13g2_a21oi_1").unwrap();
    let caps = vec![
        pin_cap_spec(&folder("sum/cap_buf"), &setup, buffer, "A", &[]).unwrap(),
        pin_cap_spec(&folder("sum/cap_a21oi"), &setup, a21oi, "B1", &a21oi_levels).unwrap(),
    ];
    let mut specs = vec![design];
    specs.extend(caps);
    let outputs = spice::run_all(specs, 2).unwrap_or_else(|e| panic!("{e}"));
    let path =
        design_delays(&outputs[0], &netlist, &paths, &stimuli, &[3e-9], vdd).unwrap()[&0].clone();
    let (buf_rise, buf_fall) = pin_capacitance(&outputs[1], vdd, false).unwrap();
    let (a21oi_rise, a21oi_fall) = pin_capacitance(&outputs[2], vdd, true).unwrap();
    let (load_rise, load_fall) = (buf_rise + a21oi_rise, buf_fall + a21oi_fall);
    println!(
        "design_paths: path {:.1} ps rise, {:.1} ps fall; quiet loaded by {:.3} fF rising, {:.3} fF falling",
        path.rise * 1e12,
        path.fall * 1e12,
        load_rise * 1e15,
        load_fall * 1e15
    );

    // nor3_1 from the input's ramp into each load, then buf_1 from the nor3's output edge
    let slew = set.slew_ns() * 1e-9;
    let nor3 = ArcSession {
        cell: cell("sg13g2_nor3_1").unwrap(),
        pin: "A",
        levels: vec![("B", false), ("C", false)],
        positive: false,
        points: vec![(slew, load_fall), (slew, load_rise)],
        k: 20e3,
    };
    let spec = arc_spec(&folder("sum/nor3"), &setup, &nor3, STEPS).unwrap();
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    let nor3_points = arc_figures(&output, &nor3, vdd, STEPS).unwrap();
    // a rising input makes quiet fall into load_fall, a falling one makes it rise into load_rise
    let (first_fall, first_rise) = (nor3_points[0].fall, nor3_points[1].rise);
    let buf = ArcSession {
        cell: buffer,
        pin: "A",
        levels: Vec::new(),
        positive: true,
        points: vec![
            (first_fall.transition, set.load_ff * 1e-15),
            (first_rise.transition, set.load_ff * 1e-15),
        ],
        k: 20e3,
    };
    let spec = arc_spec(&folder("sum/buf"), &setup, &buf, STEPS).unwrap();
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    let buf_points = arc_figures(&output, &buf, vdd, STEPS).unwrap();
    let rising_input = first_fall.delay + buf_points[0].fall.delay;
    let falling_input = first_rise.delay + buf_points[1].rise.delay;
    println!(
        "design_paths: sum of cells {:.1} ps rise, {:.1} ps fall",
        rising_input * 1e12,
        falling_input * 1e12
    );

    sum_agrees(path.rise, rising_input).unwrap();
    sum_agrees(path.fall, falling_input).unwrap();

    // print each stage of the mapped path beside its own cell's run, which it need not match,
    // because the cell runs drive each stage with a ramp instead of the previous stage's edge
    println!(
        "design_paths: stages {:.1} and {:.1} ps rise, {:.1} and {:.1} ps fall; cells {:.1} and {:.1} ps rise, {:.1} and {:.1} ps fall",
        path.stages_rise[0] * 1e12,
        path.stages_rise[1] * 1e12,
        path.stages_fall[0] * 1e12,
        path.stages_fall[1] * 1e12,
        first_fall.delay * 1e12,
        buf_points[0].fall.delay * 1e12,
        first_rise.delay * 1e12,
        buf_points[1].rise.delay * 1e12
    );

    // each input edge against the other edge's sum must fail
    assert!(sum_agrees(path.rise, falling_input).is_err());
    assert!(sum_agrees(path.fall, rising_input).is_err());
}

// Level of an inner net with the other inputs at `levels` and sel[0] low.
fn levels_of(netlist: &Netlist, levels: &BTreeMap<String, bool>, net: &str) -> bool {
    let mut all = levels.clone();
    all.insert("sel[0]".to_string(), false);
    let values = netlist.evaluate(&all).unwrap();
    let found = netlist
        .instances
        .iter()
        .map(|instance| instance.output())
        .find(|&output| netlist.name(output) == net)
        .unwrap();
    values[&found]
}

#[test]
fn sum_check_fails_past_ten_percent() {
    assert!(sum_agrees(100e-12, 90.5e-12).is_ok());
    assert!(sum_agrees(100e-12, 89.5e-12).is_err());
    assert!(sum_agrees(100e-12, 110.5e-12).is_err());
    assert!(sum_agrees(100e-12, f64::NAN).is_err());
}

// With hold high, idle_detect's output stays low, so the path's output never switches. The
// levels check refuses them, and a deck forced to run with them fails instead of reading a delay.
#[test]
fn levels_that_block_the_path_fail() {
    println!("design_paths: sel[0] to idle at typ with hold high");
    let set = TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap();
    let setup = common::typ_setup(&folder("blocked"));
    let mapped = map_design(
        Path::new("lib/wulex_typ.lib"),
        Path::new(DESIGN),
        TOP,
        &folder("blocked/yosys"),
    )
    .unwrap();
    let netlist = Netlist::read(&mapped.json, TOP).unwrap();
    let netlist_file = folder("blocked/design.sp");
    std::fs::write(&netlist_file, netlist.spice()).unwrap();
    let path = DesignPath {
        input: "sel[0]".to_string(),
        output: "idle".to_string(),
        stages: vec![
            Stage {
                instance: "idle_detect".to_string(),
                pin: "A".to_string(),
            },
            Stage {
                instance: "idle_driver".to_string(),
                pin: "A".to_string(),
            },
        ],
    };
    let mut stimulus = stimuli(&netlist, std::slice::from_ref(&path))
        .unwrap()
        .remove(0);
    stimulus.levels.insert("hold".to_string(), true);
    let error = sensitise(&netlist, &path, &stimulus.levels)
        .unwrap_err()
        .to_string();
    println!("design_paths: {error}");
    assert!(error.contains("idle_detect stays at 0"), "{error}");

    let spec = design_spec(
        &folder("blocked/design"),
        &setup,
        &netlist_file,
        &netlist,
        &[path],
        &[stimulus],
        &[3e-9],
        &set,
        FIRST_STEP,
    )
    .unwrap();
    let error = spice::run(&spec).unwrap_err().to_string();
    println!("design_paths: {error}");
    assert!(error.contains("rise_0"), "{error}");
}

/// Time of the first 50% crossing of one column of a wrdata file in the given direction,
/// interpolated linearly between the two samples around it.
fn crossing(rows: &[Vec<f64>], column: usize, half: f64, rising: bool) -> f64 {
    for pair in rows.windows(2) {
        let (t0, v0) = (pair[0][2 * column], pair[0][2 * column + 1]);
        let (t1, v1) = (pair[1][2 * column], pair[1][2 * column + 1]);
        let crosses = if rising {
            v0 < half && v1 >= half
        } else {
            v0 > half && v1 <= half
        };
        if crosses {
            return t0 + (half - v0) * (t1 - t0) / (v1 - v0);
        }
    }
    panic!("column {column} never crosses {half} V");
}

// sel[0] rises, idle_detect (nor3_1) pulls quiet low, and idle_driver (buf_1) follows. The
// stage delays that the deck measures are read again by hand from the same session's waveform.
#[test]
fn stage_delays_match_a_hand_reading() {
    println!("design_paths: stages of sel[0] to idle at typ against the waveform");
    let set = TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap();
    let setup = common::typ_setup(&folder("hand"));
    let vdd = setup.vdd;
    let mapped = map_design(
        Path::new("lib/wulex_typ.lib"),
        Path::new(DESIGN),
        TOP,
        &folder("hand/yosys"),
    )
    .unwrap();
    let netlist = Netlist::read(&mapped.json, TOP).unwrap();
    let netlist_file = folder("hand/design.sp");
    std::fs::write(&netlist_file, netlist.spice()).unwrap();
    let stage = |instance: &str| Stage {
        instance: instance.to_string(),
        pin: "A".to_string(),
    };
    let paths = vec![DesignPath {
        input: "sel[0]".to_string(),
        output: "idle".to_string(),
        stages: vec![stage("idle_detect"), stage("idle_driver")],
    }];
    let stimuli = stimuli(&netlist, &paths).unwrap();
    let mut spec = design_spec(
        &folder("hand/design"),
        &setup,
        &netlist_file,
        &netlist,
        &paths,
        &stimuli,
        &[2e-9],
        &set,
        FIRST_STEP / 2.0,
    )
    .unwrap();
    let wave = folder("hand/design").join("wave.txt");
    spec.deck = spec.deck.replacen(
        "destroy all",
        "wrdata wave.txt v(sel_0) v(xdesign.quiet) v(idle)\ndestroy all",
        1,
    );
    let output = spice::run(&spec).unwrap_or_else(|e| panic!("{e}"));
    let delays =
        design_delays(&output, &netlist, &paths, &stimuli, &[2e-9], vdd).unwrap()[&0].clone();

    // the crossings of the input, quiet and idle after the rising input
    let rows: Vec<Vec<f64>> = std::fs::read_to_string(&wave)
        .unwrap()
        .lines()
        .map(|line| {
            line.split_whitespace()
                .map(|word| word.parse::<f64>().unwrap())
                .collect()
        })
        .filter(|row: &Vec<f64>| row.len() == 6)
        .collect();
    let half = vdd / 2.0;
    let input = crossing(&rows, 0, half, true);
    let quiet = crossing(&rows, 1, half, false);
    let idle = crossing(&rows, 2, half, false);
    let by_hand = [quiet - input, idle - quiet];
    println!(
        "design_paths: by hand {:.2} ps and {:.2} ps, measured {:.2} ps and {:.2} ps",
        by_hand[0] * 1e12,
        by_hand[1] * 1e12,
        delays.stages_rise[0] * 1e12,
        delays.stages_rise[1] * 1e12
    );
    for (hand, measured) in by_hand.iter().zip(&delays.stages_rise) {
        let error = (measured - hand).abs() / hand;
        assert!(error < 0.002, "hand {hand:e} s against {measured:e} s");
    }

    // the other edge's stages, or the two stages swapped, are far off the hand reading
    for (hand, other) in by_hand.iter().zip(delays.stages_fall.iter().rev()) {
        assert!(
            (other - hand).abs() / hand > 0.05,
            "{hand:e} s and {other:e} s"
        );
    }
}

// The design instantiates sg13g2_buf_1 by name, so Yosys stops in synth's hierarchy pass
// before ABC runs, and the bench must say so.
#[test]
fn library_without_the_buffer_names_the_instance() {
    let dir = common::fresh_folder("design_paths", "no_buffer");
    let libraries = dir.join("libraries");
    std::fs::create_dir_all(&libraries).unwrap();
    let typ = std::fs::read_to_string("lib/wulex_typ.lib").unwrap();
    std::fs::write(
        libraries.join("wulex_typ.lib"),
        common::without_group(&typ, "  cell (sg13g2_buf_1) {"),
    )
    .unwrap();
    let build = dir.join("build");
    println!("design_paths: wulex bench design with the typ library without sg13g2_buf_1");
    let (status, out, err) = common::wulex(&[
        "bench",
        "design",
        "--corner",
        "typ",
        "--libraries",
        libraries.to_str().unwrap(),
        "--build",
        build.to_str().unwrap(),
    ]);
    println!("  {}", err.trim());
    assert_eq!(status, 2, "{out}\n{err}");
    let log = build.join("design/typ/mapping_design/yosys/map_design.log");
    assert_eq!(
        err.trim(),
        format!(
            "wulex: the design {DESIGN} instantiates sg13g2_buf_1 (instance idle_driver of \
             module mapping_design), which neither the design nor the library {} defines, so \
             Yosys's `synth` in its `hierarchy` pass stopped (log {})",
            libraries.join("wulex_typ.lib").display(),
            log.display()
        )
    );
    assert!(log.is_file());
    assert!(!build.join("design/typ/mapping_design/sta").exists());
}
