// Hold-out links of the eye model

use std::path::{Path, PathBuf};

use wulex::bench::{self, Measured, Refinement, Simulated};
use wulex::cases::{Configuration, Holdout, Sweep};
use wulex::line;
use wulex::spice::{Shunts, DECK_FILE};

fn lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder");
    line::tech_lef_path(line::KIT, Some(&root)).unwrap()
}

fn sweep() -> Sweep {
    Sweep::read(Path::new("tests/cases/eye_sweep.toml")).unwrap()
}

fn links() -> Vec<Configuration> {
    Holdout::read(Path::new("tests/cases/eye_holdout.toml"))
        .unwrap()
        .links()
}

#[test]
fn own_inductance_reaches_the_model() {
    println!("holdout: Z0 and time of flight of 20 mm of 5 um TopMetal2 at L' = 0.3 nH/mm");
    let link = links().remove(0);
    let ngspice = Measured {
        v_max: 0.05,
        height: 0.03,
        delay: 0.0,
        jitter: 0.0,
        opening: 50e-12,
        crossings: 10,
        closed: false,
    };
    let simulated = Simulated {
        configuration: link.clone(),
        ngspice,
        source_current: 1e-3,
        nseg: 28,
        log: PathBuf::from("ngspice.log"),
        session_seconds: 1.0,
    };
    let run = bench::eye_runs(&sweep(), &lef(), &[simulated])
        .unwrap()
        .remove(0);

    // C' = 3.23e-6 pF/um^2 x 5 um + 2 x 4.18e-5 pF/um = 99.75 fF/mm
    let (l, c): (f64, f64) = (0.3e-6, 99.75e-15 / 1e-3);
    for eye in [&run.published, &run.lumped] {
        assert!((eye.z0 - (l / c).sqrt()).abs() < 1e-9, "{}", eye.z0);
        assert!((eye.z0 - 54.8408).abs() < 1e-4);
        let tof = 20e-3 * (l * c).sqrt();
        assert!((eye.time_of_flight - tof).abs() < 1e-18);
        assert!((eye.time_of_flight - 109.4075e-12).abs() < 1e-16);
    }
}

#[test]
fn own_inductance_reaches_the_deck() {
    println!("holdout: 20 mm of 3 um TopMetal1 at L' = 0.3 nH/mm in ngspice, coarsest setting");
    let link = links().remove(1);
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("eye_holdout/deck");
    let simulation = bench::simulate(
        &sweep(),
        &lef(),
        std::slice::from_ref(&link),
        Shunts::Three,
        &[Refinement::COARSEST],
        1,
        &dir,
    )
    .unwrap();
    let run = bench::eye_runs(&sweep(), &lef(), &simulation.runs)
        .unwrap()
        .remove(0);

    // t_tof = 20 mm x sqrt(0.3 nH/mm x 118.52 fF/mm) = 119.26 ps, a quarter of it over
    // t_r/10 = 2 ps needs 15 segments; L' = 0.5 nH/mm would need 20
    let deck = std::fs::read_to_string(dir.join("session_000").join(DECK_FILE)).unwrap();
    assert!(deck.contains("lp=3e-7"), "{deck}");
    assert!(deck.contains("nseg=15"), "{deck}");
    assert_eq!(simulation.runs[0].nseg, 15);

    // the source resistance is the link's Z0, so V_max = R_t/(Z0 + R'l + R_t) holds it
    let hand = 400.0 / ((0.3e-6f64 / (118.52e-15 / 1e-3)).sqrt() + 140.0 + 400.0);
    println!(
        "  V_max {:.6} in ngspice, {:.6} by the model, {hand:.6} by hand",
        run.ngspice.v_max, run.published.v_max
    );
    assert!((run.ngspice.v_max - hand).abs() < 1e-6 * hand);
    assert!((run.published.v_max - hand).abs() < 1e-9 * hand);
}
