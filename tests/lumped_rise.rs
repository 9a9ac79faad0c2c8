// Lumped rise voltage against a converged step

use std::path::PathBuf;

use wulex::bench::segments_per_section;
use wulex::cases::Sweep;
use wulex::eye::{self, AttenuationFrequency, Link, ShuntForm};
use wulex::line::{self, Line};
use wulex::measure::Waveform;
use wulex::spice::{self, eye_names, CrossSection, EyeConfiguration, Shunts};
use wulex::stimulus;

/// Settings tried before the step counts as unconverged.
const MAX_DOUBLINGS: usize = 4;

/// Far-end voltage of a unit step at t_tof + t_r past the edge, refined until it moves by under 1%.
///
/// Returns the kept level and the moves between settings (%).
fn converged_first_level(link: &Link, name: &str) -> (f64, Vec<f64>) {
    let line = Line {
        g: 0.0,
        ..link.line
    };
    let tof = line.time_of_flight(link.length);
    let rise = link.rise_time / link.bit_time;
    let edge = link.bit_time;
    let read_at = edge + tof + link.rise_time;
    let corners = stimulus::pwl_corners(&[false, true]);

    let mut levels: Vec<f64> = Vec::new();
    let mut moves = Vec::new();
    for doubling in 0..=MAX_DOUBLINGS {
        let factor = 1 << doubling;
        let section = CrossSection {
            rp: line.r,
            cp: line.c,
            lp: line.l,
            z0: line.z0(),
            nseg: factor * segments_per_section(&line, link.length, link.rise_time),
        };
        let configuration = EyeConfiguration {
            id: 0,
            gp: link.line.g,
            rt: link.termination,
            len: link.length,
            tbit: link.bit_time,
            tstep: link.bit_time / 50.0,
            tmax: link.bit_time / (100 * factor) as f64,
            tstop: read_at + link.bit_time,
        };
        let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
            .join("lumped_rise")
            .join(format!("{name}_{doubling}"));
        let spec = spice::eye_spec(
            dir.clone(),
            &section,
            Shunts::Three,
            rise,
            &corners,
            &[configuration],
        )
        .unwrap();
        spice::run(&spec).unwrap();
        let wave = Waveform::read_wrdata(&dir.join(eye_names(0).data)).unwrap();
        let level = wave.at(read_at).unwrap();
        println!(
            "  {} segments per section, maximum step T/{}: {level:.5} V",
            section.nseg,
            100 * factor
        );
        if let Some(previous) = levels.last() {
            let moved = 100.0 * (level - previous).abs() / level;
            moves.push(moved);
            if moved < 1.0 {
                return (level, moves);
            }
        }
        levels.push(level);
    }
    panic!("the step did not settle within {MAX_DOUBLINGS} doublings: moves {moves:?}");
}

#[test]
fn lumped_rise_voltage_against_the_first_level() {
    println!("lumped V_r: 20 mm of 1.64 um TopMetal1, G' = 3 S/m, R_t = 200 ohm, t_r = 20 ps");
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder");
    let lef = line::tech_lef_path(line::KIT, Some(&root)).unwrap();
    let sweep = Sweep::read(std::path::Path::new("tests/cases/eye_sweep.toml")).unwrap();
    let layer = line::read_layer(&lef, "TopMetal1").unwrap();
    let line = Line::from_layer(&layer, 1.64, sweep.inductance(), 3.0).unwrap();
    let link = Link::new(line, 20e-3, 200.0, 100e-12, 20e-12).unwrap();

    let (level, moves) = converged_first_level(&link, "topmetal1_20mm");
    let lumped = eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Lumped).v_rise;
    let published = eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published).v_rise;
    let error = |v: f64| 100.0 * (v - level) / level;
    println!(
        "  ngspice {level:.5} V after moves of {moves:.2?} %, lumped V_r {lumped:.5} V ({:+.1}%), published V_r {published:.5} V ({:+.1}%)",
        error(lumped),
        error(published)
    );

    // the lumped form within 15%, and the published one outside it
    assert!(
        error(lumped).abs() <= 15.0,
        "lumped V_r is {:+.1}% off the far-end level at t_tof + t_r",
        error(lumped)
    );
    assert!(
        error(published) < -15.0,
        "published V_r is {:+.1}%",
        error(published)
    );
}
