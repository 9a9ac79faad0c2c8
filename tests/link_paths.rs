// Link paths in OpenSTA against hand calculations and ngspice

use std::path::{Path, PathBuf};

use wulex::bench::paths::{path_delays, path_spec, time_link, Link, PathTimes, TimingSet};
use wulex::cells::deck_setup;
use wulex::drivers::{cell, corner, Kit, CORNERS};
use wulex::liberty::{Grid, Table};
use wulex::line::{self, Line};
use wulex::spice;
use wulex::sta;
use wulex::wire::{Wire, MAX_SEGMENT};

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("link_paths")
        .join(name)
}

fn kit() -> Kit {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Kit::new(line::KIT, Some(&root)).unwrap()
}

fn timing_set() -> TimingSet {
    TimingSet::read(Path::new("tests/cases/timing_set.toml")).unwrap()
}

fn top_metal2(set: &TimingSet) -> Line {
    let lef = kit().root.join(line::TECH_LEF);
    set.line(&lef).unwrap()
}

fn link(name: &str, length_mm: f64) -> (Link, Wire) {
    let link = Link {
        cell: cell(name).unwrap(),
        length_mm,
    };
    let wire = Wire::new(top_metal2(&timing_set()), length_mm * 1e-3, MAX_SEGMENT).unwrap();
    (link, wire)
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

#[test]
fn three_segment_spef_reads_cleanly_and_matches_elmore() {
    println!("paths: nand2_1 on 0.3 mm at typ, three segments, and on 1 mm against Elmore");
    let set = timing_set();
    let (link, wire) = link("sg13g2_nand2_1", 0.3);
    assert_eq!(wire.segments, 3);
    let liberty = kit().liberty(corner("typ").unwrap());
    let timed = time_link(
        "sta",
        &folder("three_segments"),
        &liberty,
        &link,
        &wire,
        &set,
    )
    .unwrap();
    assert!(timed.warnings.is_empty(), "{:?}", timed.warnings);
    assert_eq!(timed.violations, 0);

    // Elmore delay of a 1 mm wire into the receiver's pin, long enough that the 1 fs
    // resolution of OpenSTA's arrival times is 0.03% of it
    let (link, wire) = self::link("sg13g2_nand2_1", 1.0);
    let timed = time_link("sta", &folder("elmore"), &liberty, &link, &wire, &set).unwrap();
    let (r, c) = (wire.segment_r(), wire.segment_c());
    let segments = wire.segments as f64;
    let elmore = r * c * segments * (segments + 1.0) / 2.0 + segments * r * timed.receiver_cap;
    println!(
        "paths: OpenSTA wire delay {:.4} fs rising, {:.4} fs falling, Elmore {:.4} fs",
        timed.wire_rise * 1e15,
        timed.wire_fall * 1e15,
        elmore * 1e15
    );
    for wire_delay in [timed.wire_rise, timed.wire_fall] {
        assert!(relative(wire_delay, elmore) < 0.01);
    }

    // the fresh session reads back what was written, to the SDF's six digits in ns
    println!(
        "paths: SDF read back within {:.3} fs",
        timed.sdf_difference() * 1e15
    );
    assert!(timed.sdf_warnings.is_empty(), "{:?}", timed.sdf_warnings);
    assert!(timed.sdf_difference() <= 1.01e-15);
}

#[test]
fn garbled_spef_or_a_warning_fails() {
    println!("paths: dangling node and missing *END in a SPEF, then a log with one warning");
    let set = timing_set();
    let (link, wire) = link("sg13g2_inv_1", 0.3);
    let liberty = kit().liberty(corner("typ").unwrap());
    let dir = folder("garbled");
    time_link("sta", &dir, &liberty, &link, &wire, &set).unwrap();
    let written = std::fs::read_to_string(dir.join("link.spef")).unwrap();
    let script = std::fs::read_to_string("sta/time_link.tcl").unwrap();
    let inputs = std::fs::read_to_string(dir.join("inputs.tcl"))
        .unwrap()
        .replace("set annotation {sdf}", "set annotation {spef}");
    assert!(inputs.contains("set annotation {spef}"));

    let dangling = written.replace("2 link_wire:1 link_wire:2", "2 link_wire:7 link_wire:2");
    let unended = written.replace("*END\n", "");
    for (name, text) in [("dangling", dangling), ("unended", unended)] {
        assert_ne!(text, written);
        std::fs::write(dir.join("link.spef"), text).unwrap();
        let session = sta::run_session(
            "sta",
            &dir,
            ("time_link.tcl", &script),
            &inputs,
            &format!("{name}.log"),
        );
        println!("paths: {name} gives {session:?}");
        assert!(session.is_err() || !session.unwrap().warnings.is_empty());
    }

    // a session whose log holds one warning line reports it
    let fake = dir.join("fake_sta");
    std::fs::write(
        &fake,
        "#!/bin/sh\necho 'Warning: liberty cell not found.'\necho 'rise_delay_ns = 0.1'\n",
    )
    .unwrap();
    let mode = std::os::unix::fs::PermissionsExt::from_mode(0o755);
    std::fs::set_permissions(&fake, mode).unwrap();
    let session = sta::run_session(
        fake.to_str().unwrap(),
        &dir,
        ("fake.tcl", ""),
        &inputs,
        "fake.log",
    )
    .unwrap();
    assert_eq!(session.warnings.len(), 1);
    assert!(sta::run_session("nokit-sta", &dir, ("fake.tcl", ""), &inputs, "none.log").is_err());
}

#[test]
fn rising_input_gives_the_falling_driver_output() {
    println!("paths: nand2_1 on 0.5 mm at typ in ngspice against OpenSTA, by input edge");
    let set = timing_set();
    let (link, wire) = link("sg13g2_nand2_1", 0.5);
    let typ = corner("typ").unwrap();
    let dir = folder("edges");
    std::fs::create_dir_all(&dir).unwrap();
    let timed = time_link(
        "sta",
        &dir.join("sta"),
        &kit().liberty(typ),
        &link,
        &wire,
        &set,
    )
    .unwrap();
    let setup = deck_setup(typ, &kit(), &dir).unwrap();
    let times = PathTimes {
        ramp: set.ramp_ps * 1e-12,
        window: 2e-9,
        step: 1e-12,
    };
    let spec = path_spec(
        &dir.join("ngspice"),
        &setup,
        link.cell,
        &wire,
        set.load_ff * 1e-15,
        times,
    )
    .unwrap();
    let output = spice::run(&spec).unwrap();
    let delays = path_delays(&output, link.cell, setup.vdd).unwrap();
    println!(
        "paths: rising input {:.1} ps (OpenSTA {:.1} ps), falling input {:.1} ps (OpenSTA {:.1} ps)",
        delays.rise * 1e12,
        timed.rise * 1e12,
        delays.fall * 1e12,
        timed.fall * 1e12
    );

    // each edge matches its own OpenSTA delay, and a swapped pair would not
    assert!(relative(timed.rise, delays.rise) < 0.1);
    assert!(relative(timed.fall, delays.fall) < 0.1);
    assert!(relative(timed.fall, delays.rise) > 0.1);
    assert!(relative(timed.rise, delays.fall) > 0.1);

    // the driver's output falls first, then the receiver's output rises
    assert!(delays.near_rise < delays.rise);

    // With Wulex's library, OpenSTA's driver arc alone must match the library's own cell_fall
    // at the run's slew and load, and the ngspice driver output of the same run. The wire's
    // 3.6 ohm hardly shields its capacitance from the driver.
    let liberty = PathBuf::from("lib/wulex_typ.lib");
    let own = time_link("sta", &dir.join("sta_wulex"), &liberty, &link, &wire, &set).unwrap();
    let text = std::fs::read_to_string(&liberty).unwrap();
    let load_pf = (wire.segment_c() * wire.segments as f64 + own.receiver_cap) * 1e12;
    let at_run = |table: &str| {
        liberty_table(&text, "sg13g2_nand2_1", "A", table)
            .bilinear(set.slew_ns(), load_pf)
            .unwrap()
            * 1e-9
    };
    let (cell_fall, cell_rise) = (at_run("cell_fall"), at_run("cell_rise"));
    println!(
        "paths: Wulex's library at {} ns and {load_pf:.5} pF: OpenSTA driver arc {:.2} ps, \
         cell_fall {:.2} ps, cell_rise {:.2} ps, ngspice driver output {:.2} ps",
        set.slew_ns(),
        own.driver_fall * 1e12,
        cell_fall * 1e12,
        cell_rise * 1e12,
        delays.near_rise * 1e12
    );
    assert!(relative(own.driver_fall, cell_fall) < 0.005);
    assert!(relative(own.driver_fall, delays.near_rise) < 0.03);

    // a swapped edge or a factor of 2 would be far outside both bounds
    assert!(relative(cell_rise, delays.near_rise) > 0.1);
}

// A table of one arc from a Liberty file: the first group named `table` after the line
// `related_pin : "PIN";` within the cell.
fn liberty_table(text: &str, cell: &str, related_pin: &str, table: &str) -> Table {
    let start = text.find(&format!("cell ({cell}) {{")).unwrap();
    let rest = &text[start..];
    let rest = &rest[rest
        .find(&format!("related_pin : \"{related_pin}\";"))
        .unwrap()..];
    let rest = &rest[rest.find(&format!("{table} (")).unwrap()..];
    let values = rest.find("values (").unwrap();
    let rest = &rest[..values + rest[values..].find(");").unwrap()];
    let numbers = |quoted: &str| -> Vec<f64> {
        quoted
            .split(',')
            .map(|value| value.trim().parse::<f64>().unwrap())
            .collect()
    };
    let quoted: Vec<&str> = rest.split('"').skip(1).step_by(2).collect();
    let (index_1, index_2) = (numbers(quoted[0]), numbers(quoted[1]));
    let values = quoted[2..].iter().map(|row| numbers(row)).collect();
    Table::new(index_1, index_2, values).unwrap()
}

#[test]
fn timing_set_is_legal_at_every_corner() {
    let set = timing_set();
    let line = top_metal2(&set);
    for corner in &CORNERS {
        let liberty = kit().liberty(corner);
        for link in set.links().unwrap() {
            println!("paths: {} at {}", link.name(), corner.name);
            let wire = Wire::new(line, link.length_mm * 1e-3, MAX_SEGMENT).unwrap();
            let dir = folder(&format!("legal/{}/{}", corner.name, link.name()));
            let timed = time_link("sta", &dir, &liberty, &link, &wire, &set).unwrap();
            assert_eq!(timed.violations, 0, "{} at {}", link.name(), corner.name);
            assert!(timed.warnings.is_empty(), "{:?}", timed.warnings);
        }
    }

    // the longest length of each X1 cell is the last legal step of 0.25 mm
    for entry in &set.path {
        let longest = entry.lengths_mm.iter().copied().fold(0.0, f64::max);
        if entry.cell == "sg13g2_inv_8" {
            assert!(longest <= 8.0);
            continue;
        }
        let next = Link {
            cell: cell(&entry.cell).unwrap(),
            length_mm: longest + 0.25,
        };
        let wire = Wire::new(line, next.length_mm * 1e-3, MAX_SEGMENT).unwrap();
        let violated = CORNERS.iter().any(|corner| {
            let dir = folder(&format!("legal/next/{}/{}", corner.name, next.name()));
            time_link("sta", &dir, &kit().liberty(corner), &next, &wire, &set)
                .unwrap()
                .violations
                > 0
        });
        println!(
            "paths: {} is illegal at one corner or more: {violated}",
            next.name()
        );
        assert!(violated, "{} is legal everywhere", next.name());
    }
}

#[test]
fn timing_set_is_legal_with_wulex_libraries() {
    let set = timing_set();
    let line = top_metal2(&set);
    for corner in &CORNERS {
        let liberty = PathBuf::from(format!("lib/wulex_{}.lib", corner.name));
        for link in set.links().unwrap() {
            println!(
                "paths: {} at {} with {}",
                link.name(),
                corner.name,
                liberty.display()
            );
            let wire = Wire::new(line, link.length_mm * 1e-3, MAX_SEGMENT).unwrap();
            let dir = folder(&format!("legal_wulex/{}/{}", corner.name, link.name()));
            let timed = time_link("sta", &dir, &liberty, &link, &wire, &set).unwrap();
            assert_eq!(timed.violations, 0, "{} at {}", link.name(), corner.name);
            assert!(timed.warnings.is_empty(), "{:?}", timed.warnings);
        }
    }
}

#[test]
fn inv_8_load_index_covers_its_longest_link() {
    // the wire of the longest inv_8 link and a receiver of 5 fF, above any inv_1 input
    let set = timing_set();
    let grid = Grid::read(Path::new("tests/cases/liberty_grid.toml")).unwrap();
    let longest = set
        .path
        .iter()
        .find(|entry| entry.cell == "sg13g2_inv_8")
        .unwrap()
        .lengths_mm
        .iter()
        .copied()
        .fold(0.0, f64::max);
    let load = top_metal2(&set).c * longest * 1e-3 + 5e-15;
    for corner in &CORNERS {
        let largest = *grid
            .load_index("sg13g2_inv_8", corner.name)
            .unwrap()
            .last()
            .unwrap();
        println!(
            "paths: inv_8 at {}: largest load index {largest:.4} pF, {longest} mm link {:.4} pF",
            corner.name,
            load * 1e12
        );
        assert!(largest * 1e-12 > load, "{largest} pF at {}", corner.name);
    }
}

#[test]
fn garbled_timing_sets_fail() {
    let dir = folder("sets");
    std::fs::create_dir_all(&dir).unwrap();
    let good = std::fs::read_to_string("tests/cases/timing_set.toml").unwrap();
    for (name, text) in [
        (
            "unknown_key",
            good.replace("load_ff = 10", "load_ff = 10\nload_pf = 1"),
        ),
        ("zero_ramp", good.replace("ramp_ps = 100", "ramp_ps = 0")),
        ("wrong_cell", good.replace("sg13g2_nor3_1", "nokit_nor3_1")),
        ("twice", good.replace("[0.5, 1.0, 1.25]", "[0.5, 1.0, 1.0]")),
        ("no_length", good.replace("[0.5, 1.0, 1.25]", "[]")),
    ] {
        assert_ne!(text, good, "{name}");
        let path = dir.join(format!("{name}.toml"));
        std::fs::write(&path, text).unwrap();
        println!("paths: timing set with {name}");
        assert!(TimingSet::read(&path).is_err(), "{name}");
    }
}
