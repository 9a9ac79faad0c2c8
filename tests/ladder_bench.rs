// Failures of the ladder bench

use std::path::PathBuf;
use std::process::Command;

fn build_folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("ladder_bench")
        .join(name)
}

fn bench(args: &[&str], path: Option<&str>) -> (i32, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wulex"));
    command.args(["bench", "ladder"]).args(args);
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
    println!("ladder bench: case file that does not exist");
    let build = build_folder("missing_cases");
    let (status, out, err) = bench(
        &[
            "--cases",
            "tests/cases/no_such_sweep.toml",
            "--build",
            build.to_str().unwrap(),
        ],
        None,
    );
    assert_ne!(status, 0, "{out}");
    assert!(err.contains("no_such_sweep.toml"), "{err}");
    assert!(!out.contains("vmax_dc_error_pct"));
}

#[test]
fn missing_simulator_fails_with_its_folder() {
    println!("ladder bench: no ngspice on PATH");
    let build = build_folder("no_ngspice");
    let (status, out, err) = bench(
        &["--build", build.to_str().unwrap(), "--jobs", "1"],
        Some(""),
    );
    assert_eq!(status, 1, "{out}\n{err}");
    assert!(err.contains("runs/ladder/"), "{err}");
    assert!(!out.contains("vmax_dc_error_pct"), "{out}");
}

#[test]
fn bad_job_count_fails() {
    let (status, _, err) = bench(&["--jobs", "0"], None);
    assert_eq!(status, 2);
    assert!(err.contains("--jobs"), "{err}");
}
