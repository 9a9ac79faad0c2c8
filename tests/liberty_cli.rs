// Failures of wulex liberty

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

fn folder(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("liberty_cli")
        .join(name);
    if dir.exists() {
        fs::remove_dir_all(&dir).unwrap();
    }
    fs::create_dir_all(&dir).unwrap();
    dir
}

// An ngspice on PATH that gives a version and then prints `body` for every deck.
fn stand_in(dir: &Path, body: &str) -> String {
    let bin = dir.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let path = bin.join("ngspice");
    fs::write(
        &path,
        format!(
            "#!/bin/sh\n\
             if [ \"$1\" = --version ]; then echo 'ngspice-45 stand-in'; exit 0; fi\n\
             {body}\n"
        ),
    )
    .unwrap();
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    format!("{}:{}", bin.display(), std::env::var("PATH").unwrap())
}

fn liberty(dir: &Path, path: Option<&str>, extra: &[&str]) -> (i32, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wulex"));
    command
        .args(["liberty", "--corner", "typ", "--jobs", "2", "--fresh"])
        .arg("--out")
        .arg(dir.join("lib"))
        .arg("--build")
        .arg(dir.join("build"))
        .args(extra);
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

// A library left from an earlier run, which a failed run must not leave behind.
fn stale_library(dir: &Path) -> PathBuf {
    let path = dir.join("lib/wulex_typ.lib");
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(&path, "library (stale) {}\n").unwrap();
    path
}

#[test]
fn garbled_measurement_writes_no_library() {
    println!("liberty: an ngspice that prints a garbled value");
    let dir = folder("garbled");
    let library = stale_library(&dir);
    let path = stand_in(&dir, "echo 'supply = 1,2'");
    let (status, out, err) = liberty(&dir, Some(&path), &[]);
    println!("  {}", err.trim());
    assert_eq!(status, 1, "{out}\n{err}");
    assert!(err.contains("has no number"), "{err}");
    assert!(err.contains("runs/liberty/typ/"), "{err}");
    assert!(!library.exists(), "a failed run left {}", library.display());
}

#[test]
fn missing_measurement_writes_no_library() {
    println!("liberty: an ngspice that prints nothing");
    let dir = folder("missing");
    let library = stale_library(&dir);
    let path = stand_in(&dir, "exit 0");
    let (status, out, err) = liberty(&dir, Some(&path), &[]);
    println!("  {}", err.trim());
    assert_eq!(status, 1, "{out}\n{err}");
    assert!(err.contains("not printed"), "{err}");
    assert!(!library.exists(), "a failed run left {}", library.display());
}

#[test]
fn missing_grid_or_wrong_corner_fails() {
    println!("liberty: a grid file that does not exist, and corner nokit");
    let dir = folder("inputs");
    let (status, _, err) = liberty(&dir, None, &["--grid", "tests/cases/no_such_grid.toml"]);
    assert_eq!(status, 2, "{err}");
    assert!(err.contains("no_such_grid.toml"), "{err}");

    let mut command = Command::new(env!("CARGO_BIN_EXE_wulex"));
    let output = command
        .args(["liberty", "--corner", "nokit", "--out"])
        .arg(dir.join("lib"))
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("nokit"));
    assert!(!dir.join("lib").exists());
}
