// ngspice runner against real ngspice

use std::path::PathBuf;
use std::process::Command;

use wulex::spice::{
    ladder_names, ladder_spec, run, run_all, run_with, CrossSection, Failure, LadderConfiguration,
    RunError, RunSpec,
};

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("spice_runner")
        .join(name)
}

fn spec(name: &str, deck: &str, required: &[&str]) -> RunSpec {
    RunSpec {
        dir: folder(name),
        deck: deck.to_string(),
        required: required.iter().map(|r| r.to_string()).collect(),
        kit: None,
    }
}

fn expect_failure<T: std::fmt::Debug>(result: Result<T, RunError>, name: &str) -> RunError {
    let error = result.expect_err("the run must fail");
    let message = error.to_string();
    println!("  {name}: {message}");
    assert!(
        message.contains(&folder(name).display().to_string()),
        "message lacks the folder: {message}"
    );
    error
}

fn top_metal1(nseg: usize) -> CrossSection {
    CrossSection {
        rp: 12_800.0,
        cp: 111e-12,
        lp: 0.5e-6,
        z0: 67.2,
        nseg,
    }
}

fn close(actual: f64, expected: f64) -> bool {
    (actual - expected).abs() <= 1e-9 * expected.abs()
}

const DIVIDER: &str = "divider
.param gp=1 len=1e-2
V1 a 0 DC 1
R1 a b 100
R2 b 0 {3/(gp*len)}
.control
set num_threads=1
op
let vout_1 = v(b)
print vout_1
$[second]
.endc
.end
";

#[test]
fn garbled_deck_fails() {
    println!("spice_runner: garbled deck");
    let deck = "garbled\nV1 a 0 DC 1\nR1 a\nXfoo a 0 nosub\n.control\nop\n.endc\n.end\n";
    let error = expect_failure(run(&spec("garbled", deck, &[])), "garbled");
    assert!(matches!(error.failure, Failure::ErrorLine { .. }));
}

#[test]
fn unknown_parameter_fails_although_ngspice_exits_zero() {
    println!("spice_runner: unknown parameter after reset");
    let second = "alterparam gp=0\nreset\nop\nlet vout_2 = v(b)\nprint vout_2";
    let deck = DIVIDER.replace("$[second]", second);
    let run_spec = spec("unknown_parameter", &deck, &["vout_1", "vout_2"]);

    // run the deck directly first
    std::fs::create_dir_all(&run_spec.dir).unwrap();
    std::fs::write(run_spec.dir.join("direct.sp"), &deck).unwrap();
    let direct = Command::new("ngspice")
        .arg("-b")
        .arg("direct.sp")
        .current_dir(&run_spec.dir)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&direct.stdout).to_string()
        + &String::from_utf8_lossy(&direct.stderr);
    println!(
        "  plain ngspice exits with {:?} and prints \"unknown parameter\": {}",
        direct.status.code(),
        text.contains("unknown parameter")
    );
    assert_eq!(direct.status.code(), Some(0));
    assert!(text.contains("unknown parameter"));
    assert!(
        text.contains("vout_2 = "),
        "ngspice prints a stale value under the new name"
    );

    let error = expect_failure(run(&run_spec), "unknown_parameter");
    assert!(matches!(error.failure, Failure::ErrorLine { .. }));
}

#[test]
fn non_zero_exit_fails() {
    println!("spice_runner: quit with status 3");
    let deck = DIVIDER.replace("$[second]", "quit 3");
    let error = expect_failure(run(&spec("exit_status", &deck, &["vout_1"])), "exit_status");
    assert!(matches!(error.failure, Failure::Exit(Some(3))));
}

#[test]
fn missing_required_value_fails() {
    println!("spice_runner: required value not printed");
    let deck = DIVIDER.replace("$[second]", "");
    let error = expect_failure(
        run(&spec("missing", &deck, &["vout_1", "vout_2"])),
        "missing",
    );
    assert!(matches!(&error.failure, Failure::Missing(names) if names == &["vout_2".to_string()]));
}

#[test]
fn garbled_value_fails() {
    println!("spice_runner: garbled printed number");
    let deck = DIVIDER.replace("$[second]", "echo vout_2 = 1.2.3");
    let error = expect_failure(
        run(&spec("garbled_value", &deck, &["vout_1"])),
        "garbled_value",
    );
    assert!(matches!(error.failure, Failure::Garbled { .. }));
}

#[test]
fn missing_program_fails() {
    println!("spice_runner: program not installed");
    let deck = DIVIDER.replace("$[second]", "");
    let error = expect_failure(
        run_with("wulex-no-such-ngspice", &spec("no_program", &deck, &[])),
        "no_program",
    );
    assert!(matches!(error.failure, Failure::Start { .. }));
}

#[test]
fn values_read_back_after_reset_in_both_orders() {
    println!("spice_runner: element values after reset, A then B and B then A");
    let section = top_metal1(4);
    let a = LadderConfiguration {
        id: 1,
        gp: 0.5,
        rt: 75.0,
        len: 6e-3,
    };
    let b = LadderConfiguration {
        id: 2,
        gp: 3.0,
        rt: 400.0,
        len: 20e-3,
    };
    let specs = vec![
        ladder_spec(folder("read_back_ab"), &section, &[a.clone(), b.clone()]).unwrap(),
        ladder_spec(folder("read_back_ba"), &section, &[b.clone(), a.clone()]).unwrap(),
    ];
    let outputs = run_all(specs, 2).unwrap();
    assert!(outputs[0].log.starts_with(folder("read_back_ab")));
    assert!(outputs[1].log.starts_with(folder("read_back_ba")));

    for (order, output) in ["A then B", "B then A"].iter().zip(&outputs) {
        for configuration in [&a, &b] {
            let [_, gshunt, rterm, rsegment] = ladder_names(configuration.id);
            let expected = [
                (gshunt, configuration.gp * configuration.len / 3.0),
                (rterm, configuration.rt),
                (
                    rsegment,
                    section.rp * configuration.len / (4.0 * section.nseg as f64),
                ),
            ];
            for (name, value) in expected {
                let actual = output.values[&name];
                println!("  {order}: {name} = {actual:e}, expected {value:e}");
                assert!(
                    close(actual, value),
                    "{order}: {name} = {actual}, expected {value}"
                );
            }
        }
    }
    for id in [a.id, b.id] {
        let name = &ladder_names(id)[0];
        assert!(
            close(outputs[0].values[name], outputs[1].values[name]),
            "{name} depends on the order"
        );
    }
}

#[test]
fn zero_shunt_gives_divider() {
    println!("spice_runner: G' = 0 against R_t/(Z0 + R'l + R_t)");
    let section = top_metal1(4);
    let configurations = [
        LadderConfiguration {
            id: 10,
            gp: 0.0,
            rt: 50.0,
            len: 20e-3,
        },
        LadderConfiguration {
            id: 11,
            gp: 0.0,
            rt: 400.0,
            len: 3e-3,
        },
    ];
    let output =
        run(&ladder_spec(folder("zero_shunt"), &section, &configurations).unwrap()).unwrap();
    for configuration in &configurations {
        let expected =
            configuration.rt / (section.z0 + section.rp * configuration.len + configuration.rt);
        let actual = output.values[&ladder_names(configuration.id)[0]];
        println!(
            "  configuration {}: {actual:e}, expected {expected:e}",
            configuration.id
        );
        assert!(close(actual, expected));
    }
}

#[test]
fn pool_names_the_failed_folder() {
    println!("spice_runner: pool with one failing job");
    let good = DIVIDER.replace("$[second]", "");
    let bad = DIVIDER.replace("$[second]", "print v(nowhere)");
    let specs = vec![
        spec("pool_0", &good, &["vout_1"]),
        spec("pool_1", &bad, &["vout_1"]),
        spec("pool_2", &good, &["vout_1"]),
    ];
    let error = expect_failure(run_all(specs, 2), "pool_1");
    assert!(matches!(error.failure, Failure::ErrorLine { .. }));

    println!("spice_runner: pool with two jobs in one folder");
    let specs = vec![
        spec("pool_shared", &good, &[]),
        spec("pool_shared", &good, &[]),
    ];
    let error = expect_failure(run_all(specs, 2), "pool_shared");
    assert!(matches!(error.failure, Failure::SharedFolder));
}
