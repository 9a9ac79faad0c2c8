// Failures of the benches

use std::path::PathBuf;
use std::process::Command;

/// Each bench and a figure that it prints only after a whole run.
const BENCHES: [(&str, &str); 2] = [
    ("ladder", "vmax_dc_error_pct"),
    ("eye", "height_median_error_pct"),
];

fn build_folder(bench: &str, name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("bench_failures")
        .join(bench)
        .join(name)
}

fn bench(name: &str, args: &[&str], path: Option<&str>) -> (i32, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wulex"));
    command.args(["bench", name]).args(args);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    let output = command.output().expect("wulex starts");
    (
        output.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

#[test]
fn missing_case_file_fails() {
    for (name, figure) in BENCHES {
        println!("{name} bench: case file that does not exist");
        let build = build_folder(name, "missing_cases");
        let (status, out, err) = bench(
            name,
            &[
                "--cases",
                "tests/cases/no_such_sweep.toml",
                "--build",
                build.to_str().unwrap(),
            ],
            None,
        );
        assert_eq!(status, 2, "{out}");
        assert!(err.contains("no_such_sweep.toml"), "{err}");
        assert!(!out.contains(figure), "{out}");
    }
}

#[test]
fn missing_simulator_fails_with_its_folder() {
    for (name, figure) in BENCHES {
        println!("{name} bench: no ngspice on PATH");
        let build = build_folder(name, "no_ngspice");
        let (status, out, err) = bench(
            name,
            &["--build", build.to_str().unwrap(), "--jobs", "1"],
            Some(""),
        );
        assert_eq!(status, 1, "{out}\n{err}");
        assert!(err.contains(&format!("runs/{name}/")), "{err}");
        assert!(!out.contains(figure), "{out}");
    }
}

#[test]
fn bad_job_count_fails() {
    for (name, _) in BENCHES {
        let (status, _, err) = bench(name, &["--jobs", "0"], None);
        assert_eq!(status, 2);
        assert!(err.contains("--jobs"), "{err}");
    }
}

#[test]
fn unknown_bench_fails() {
    let (status, _, err) = bench("nokit", &[], None);
    assert_eq!(status, 2);
    assert!(err.contains("unrecognized subcommand 'nokit'"), "{err}");
}

#[test]
fn missing_or_garbled_reference_fails() {
    println!("eye bench: converged reference that is missing or garbled");
    let build = build_folder("eye", "reference");
    let garbled = build.join("garbled.csv");
    std::fs::create_dir_all(&build).unwrap();
    std::fs::write(
        &garbled,
        "key,segment_factor,steps_per_bit,v_max,height,opening_s,closed\nx,1,100,0.2\n",
    )
    .unwrap();
    for (reference, says) in [
        ("tests/cases/no_such_reference.csv", "no_such_reference.csv"),
        (garbled.to_str().unwrap(), "seven cells wanted"),
    ] {
        let (status, out, err) = bench(
            "eye",
            &["--reference", reference, "--build", build.to_str().unwrap()],
            None,
        );
        assert_eq!(status, 2, "{out}\n{err}");
        assert!(err.contains(says), "{err}");
        assert!(!out.contains("height_median_error_pct"), "{out}");
    }
}
