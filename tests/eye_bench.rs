// Eye bench against real ngspice

use std::path::PathBuf;

use wulex::bench::{self, max_delay, EyeRun, Refinement};
use wulex::cases::{Configuration, CrossSection, Sweep};
use wulex::line::{self, Line};
use wulex::measure::Waveform;
use wulex::spice::{self, eye_names, RunSpec, Shunts, DECK_FILE};
use wulex::stimulus;

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("eye_bench")
        .join(name)
}

fn sweep() -> Sweep {
    Sweep::read(std::path::Path::new("tests/cases/eye_sweep.toml")).unwrap()
}

fn lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT names the kits' folder");
    line::tech_lef_path(line::KIT, Some(&root)).unwrap()
}

fn configuration(layer: &str, width_um: f64, g: f64, rt: f64, mm: f64, gbps: f64) -> Configuration {
    let bit_time = 1e-9 / gbps;
    Configuration {
        cross_section: CrossSection {
            layer: layer.into(),
            width_um,
        },
        inductance: None,
        conductance: g,
        termination: rt,
        length: mm * 1e-3,
        bit_time,
        rise_time: 0.2 * bit_time,
    }
}

/// Simulates configurations on the three-shunt line at the CI setting, one job.
fn simulate(sweep: &Sweep, configurations: &[Configuration], dir: &std::path::Path) -> Vec<EyeRun> {
    let simulation = bench::simulate(
        sweep,
        &lef(),
        configurations,
        Shunts::Three,
        &vec![Refinement::CI; configurations.len()],
        1,
        dir,
    )
    .unwrap();
    bench::eye_runs(sweep, &lef(), &simulation.runs).unwrap()
}

/// Simulates the hand-checked link, 20 mm of 1.64 um TopMetal1 at 20 Gb/s, in its own folder,
/// and returns it with its run and session folder.
fn checked_link(name: &str) -> (Sweep, Configuration, EyeRun, PathBuf) {
    let sweep = sweep();
    let link = configuration("TopMetal1", 1.64, 0.5, 400.0, 20.0, 20.0);
    let dir = folder(name);
    let mut runs = simulate(&sweep, std::slice::from_ref(&link), &dir);
    (sweep, link, runs.remove(0), dir.join("session_000"))
}

#[test]
fn height_matches_the_isolated_pulses() {
    println!("eye bench: height of one link against its isolated-pulse samples");
    let (sweep, link, run, session) = checked_link("isolated_pulses");
    assert!(run.published.isi_branch);

    // peak of the isolated 1 and trough of the isolated 0 within the delays searched
    let wave = Waveform::read_wrdata(&session.join(eye_names(0).data)).unwrap();
    let layer = line::read_layer(&lef(), "TopMetal1").unwrap();
    let base = Line::from_layer(&layer, 1.64, sweep.inductance(), 0.0).unwrap();
    let span = max_delay(link.bit_time, base.time_of_flight(link.length));
    let (one, zero) = stimulus::isolated_bits();
    let window = |bit: usize| {
        let start = bit as f64 * link.bit_time;
        wave.time()
            .iter()
            .zip(wave.value())
            .filter(move |(&t, _)| t >= start && t <= start + span)
            .map(|(_, &v)| v)
    };
    let peak = window(one).fold(f64::NEG_INFINITY, f64::max);
    let trough = window(zero).fold(f64::INFINITY, f64::min);
    let hand = peak - trough;
    println!(
        "  V_max {:.5}, isolated 1 peak {peak:.5}, isolated 0 trough {trough:.5}, measured height {:.5}",
        run.ngspice.v_max, run.ngspice.height
    );

    // the line is linear, so the isolated 0 mirrors the isolated 1 about V_max
    assert!(((2.0 * peak - run.ngspice.v_max) - hand).abs() < 0.01 * hand);

    // the isolated bits set this link's eye
    assert!(hand > 0.1 * run.ngspice.v_max && hand < 0.9 * run.ngspice.v_max);
    assert!(
        (run.ngspice.height - hand).abs() < 0.01 * hand,
        "measured {} against {hand} from the isolated pulses",
        run.ngspice.height
    );
}

#[test]
fn jitter_matches_crossings_from_ngspice_measures() {
    println!("eye bench: jitter of one link against ngspice's own crossing measures");
    let (_, link, run, session) = checked_link("crossings");

    // same deck, with one `meas` for each crossing of V_max/2 in place of the waveform file
    let deck = std::fs::read_to_string(session.join(DECK_FILE)).unwrap();
    let level = run.ngspice.v_max / 2.0;
    let count = run.ngspice.crossings;
    let mut measures = String::new();
    for n in 1..=count {
        measures.push_str(&format!(
            "meas tran tc{n} when v(far)={level:e} cross={n}\n"
        ));
    }
    measures.push_str(&format!(
        "meas tran tclast when v(far)={level:e} cross=LAST"
    ));
    let wrdata = format!("wrdata {} v(far)", eye_names(0).data);
    assert!(deck.contains(&wrdata));
    let mut required: Vec<String> = (1..=count).map(|n| format!("tc{n}")).collect();
    required.push("tclast".to_string());
    let spec = RunSpec {
        dir: folder("crossings_measured"),
        deck: deck.replace(&wrdata, &measures),
        required,
        kit: None,
        data: Vec::new(),
    };
    let output = spice::run(&spec).unwrap();

    // the last crossing is the count-th, so ngspice sees no crossing that Wulex missed
    let crossings: Vec<f64> = (1..=count)
        .map(|n| output.values[&format!("tc{n}")])
        .collect();
    assert_eq!(output.values["tclast"], crossings[count - 1]);

    // jitter: T less the widest gap between phases, wrap-around included
    let bit = link.bit_time;
    let mut phases: Vec<f64> = crossings.iter().map(|t| t.rem_euclid(bit)).collect();
    phases.sort_by(f64::total_cmp);
    let mut widest = bit - (phases[phases.len() - 1] - phases[0]);
    for pair in phases.windows(2) {
        widest = widest.max(pair[1] - pair[0]);
    }
    let jitter = bit - widest;
    println!(
        "  {count} crossings, jitter {:.3} ps from ngspice's measures, {:.3} ps from Wulex",
        jitter * 1e12,
        run.ngspice.jitter * 1e12
    );
    assert!(jitter > 0.05 * bit);
    assert!((run.ngspice.jitter - jitter).abs() < 0.05e-12);
    assert!((run.ngspice.opening - (bit - jitter)).abs() < 0.05e-12);
}

#[test]
fn configurations_read_back_in_both_orders() {
    println!("eye bench: two configurations of one segment count, each after the other");
    let sweep = sweep();
    let short = configuration("TopMetal2", 2.0, 0.0, 50.0, 3.0, 20.0);
    let long = configuration("TopMetal2", 2.0, 4.0, 400.0, 6.0, 10.0);

    // eight runs of near-equal cost make sessions of two or more on one job
    let pairs: Vec<Configuration> = (0..4).flat_map(|_| [short.clone(), long.clone()]).collect();
    let runs = simulate(&sweep, &pairs, &folder("orders"));
    assert!(runs.iter().all(|r| r.nseg == runs[0].nseg));
    let shared = runs[1..].iter().any(|r| r.log == runs[0].log)
        || runs.windows(2).any(|w| w[0].log == w[1].log);
    assert!(shared, "no session holds two configurations");

    // each configuration measures alike wherever it stands
    for (index, run) in runs.iter().enumerate() {
        let first = &runs[index % 2];
        assert_eq!(run.configuration, first.configuration);
        assert!((run.ngspice.v_max - first.ngspice.v_max).abs() < 1e-9 * first.ngspice.v_max);
        assert!((run.ngspice.height - first.ngspice.height).abs() < 1e-6 * first.ngspice.height);
        assert!((run.ngspice.opening - first.ngspice.opening).abs() < 1e-6 * first.ngspice.opening);
    }
    assert!((runs[0].ngspice.v_max - runs[1].ngspice.v_max).abs() > 0.01);
}

#[test]
fn isolation_runs_outlast_the_settling_time() {
    println!("eye bench: 40-bit runs against 3 (2 t_tof + R'C'l^2/2)");
    let sweep = sweep();
    let mut candidates = sweep.grid();
    let set = &sweep.region_set;
    for &g in &set.conductance_s_per_m {
        for &rt in &set.termination_ohm {
            for &mm in &set.length_mm {
                for &gbps in &set.rate_gbps {
                    let cross = &set.cross_section;
                    candidates.push(configuration(&cross.layer, cross.width_um, g, rt, mm, gbps));
                }
            }
        }
    }
    let mut closest = f64::INFINITY;
    for c in &candidates {
        let layer = line::read_layer(&lef(), &c.cross_section.layer).unwrap();
        let line =
            Line::from_layer(&layer, c.cross_section.width_um, sweep.inductance(), 0.0).unwrap();
        let settling =
            2.0 * line.time_of_flight(c.length) + line.r * line.c * c.length.powi(2) / 2.0;
        let run = stimulus::ISOLATION_BITS as f64 * c.bit_time;
        closest = closest.min(run / (3.0 * settling));
        assert!(run > 3.0 * settling, "{}", c.label());
    }
    println!(
        "  {} configurations, least margin {closest:.3}",
        candidates.len()
    );
}
