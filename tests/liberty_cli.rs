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
    liberty_at(dir, "typ", path, extra)
}

fn liberty_at(
    dir: &Path,
    corner: &str,
    path: Option<&str>,
    extra: &[&str],
) -> (i32, String, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_wulex"));
    command
        .args(["liberty", "--corner", corner, "--jobs", "2", "--fresh"])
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

// A library left from an earlier run, which a failed run must leave as it was.
fn earlier_library(dir: &Path, corner: &str) -> (PathBuf, String) {
    let path = dir.join(format!("lib/wulex_{corner}.lib"));
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    let text = format!("library (earlier_{corner}) {{}}\n");
    fs::write(&path, &text).unwrap();
    (path, text)
}

fn assert_unchanged(libraries: &[(PathBuf, String)]) {
    for (path, text) in libraries {
        let now = fs::read_to_string(path)
            .unwrap_or_else(|e| panic!("{} is gone or unreadable: {e}", path.display()));
        assert_eq!(&now, text, "{} changed", path.display());
    }
}

// A grid of the seven driver cells and, with `buffer`, of sg13g2_buf_1 without k, on a 2 by 2
// index, with k at the given corners less the (cell, corner) left out.
fn test_grid(
    dir: &Path,
    corners: &[&str],
    missing: Option<(&str, &str)>,
    slews: &str,
    buffer: bool,
) -> PathBuf {
    let drivers = [
        "sg13g2_inv_1",
        "sg13g2_inv_8",
        "sg13g2_nand2_1",
        "sg13g2_nor3_1",
        "sg13g2_a21oi_1",
        "sg13g2_mux2_1",
        "sg13g2_xnor2_1",
    ];
    let buffers: &[&str] = if buffer { &["sg13g2_buf_1"] } else { &[] };
    let mut text = String::from("# Test grid\n");
    for cell in drivers.iter().chain(buffers) {
        text.push_str(&format!(
            "\n[[cell]]\nname = \"{cell}\"\nslew_ns = {slews}\nload_x1_pf = [0.001, 0.0234]\n"
        ));
    }
    for corner in corners {
        let k: Vec<String> = drivers
            .iter()
            .filter(|cell| missing != Some((**cell, *corner)))
            .map(|cell| format!("{cell} = 4620.5"))
            .collect();
        text.push_str(&format!(
            "\n[[corner]]\nname = \"{corner}\"\nk_ohm = {{ {} }}\n",
            k.join(", ")
        ));
    }
    let path = dir.join("grid.toml");
    fs::write(&path, text).unwrap();
    path
}

// A pending list of the given rows, below a comment line.
fn pending_list(dir: &Path, rows: &[&str]) -> PathBuf {
    let mut text = String::from("# open items\n");
    for row in rows {
        text.push_str(&format!("{row}  misses by 6.1% between points\n"));
    }
    let path = dir.join("pending");
    fs::write(&path, text).unwrap();
    path
}

#[test]
fn garbled_measurement_keeps_the_earlier_library() {
    println!("liberty: an ngspice that prints a garbled value");
    let dir = folder("garbled");
    let library = earlier_library(&dir, "typ");
    let path = stand_in(&dir, "echo 'supply = 1,2'");
    let (status, out, err) = liberty(&dir, Some(&path), &[]);
    println!("  {}", err.trim());
    assert_eq!(status, 1, "{out}\n{err}");
    assert!(err.contains("has no number"), "{err}");
    assert!(err.contains("runs/liberty/typ/"), "{err}");
    assert_unchanged(&[library]);
}

#[test]
fn missing_measurement_keeps_the_earlier_library() {
    println!("liberty: an ngspice that prints nothing");
    let dir = folder("missing");
    let library = earlier_library(&dir, "typ");
    let path = stand_in(&dir, "exit 0");
    let (status, out, err) = liberty(&dir, Some(&path), &[]);
    println!("  {}", err.trim());
    assert_eq!(status, 1, "{out}\n{err}");
    assert!(err.contains("not printed"), "{err}");
    assert_unchanged(&[library]);
}

#[test]
fn grid_errors_of_any_corner_stop_the_run_before_it_starts() {
    let all = ["typ", "slow", "fast"];
    let slews = "[0.0186, 0.174]";
    for (case, corners, missing, slews, buffer, expected) in [
        (
            "no_slow",
            &["typ", "fast"][..],
            None,
            slews,
            false,
            "there is no corner slow",
        ),
        (
            "no_k",
            &all[..],
            Some(("sg13g2_inv_8", "slow")),
            slews,
            false,
            "corner slow has no k_ohm of sg13g2_inv_8",
        ),
        (
            "buffer_without_k",
            &all[..],
            None,
            slews,
            true,
            "corner typ has no k_ohm of sg13g2_buf_1",
        ),
        (
            "slews_in_ps",
            &all[..],
            None,
            "[18.6, 174.0]",
            false,
            "slew_ns of sg13g2_inv_1 holds 18.6, outside 0.001 to 10 ns",
        ),
    ] {
        println!("liberty: --corner all on a grid with {case}");
        let dir = folder(case);
        let libraries: Vec<_> = all
            .iter()
            .map(|corner| earlier_library(&dir, corner))
            .collect();
        let grid = test_grid(&dir, corners, missing, slews, buffer);

        // a grid without the buffer needs the buffer left out
        let rows: Vec<String> = all
            .iter()
            .filter(|_| !buffer)
            .map(|corner| format!("wulex:liberty:sg13g2_buf_1/{corner}/present"))
            .collect();
        let rows: Vec<&str> = rows.iter().map(String::as_str).collect();
        let list = pending_list(&dir, &rows);
        let path = stand_in(&dir, "echo 'supply = 1,2'");
        let (status, out, err) = liberty_at(
            &dir,
            "all",
            Some(&path),
            &[
                "--grid",
                grid.to_str().unwrap(),
                "--list",
                list.to_str().unwrap(),
            ],
        );
        println!("  {}", err.trim());
        assert_eq!(status, 2, "{out}\n{err}");
        assert!(
            err.contains(&format!("index grid {}: {expected}", grid.display())),
            "{err}"
        );
        assert_unchanged(&libraries);
        assert!(!dir.join("build/runs/liberty").exists(), "a run started");
    }
}

#[test]
fn left_out_corner_loses_its_library_only_after_the_checks() {
    println!("liberty: slow left out by the list, on a grid without fast");
    let dir = folder("left_out_corner");
    let libraries: Vec<_> = ["typ", "slow", "fast"]
        .iter()
        .map(|corner| earlier_library(&dir, corner))
        .collect();
    let grid = test_grid(&dir, &["typ", "slow"], None, "[0.0186, 0.174]", false);
    let list = pending_list(
        &dir,
        &[
            "wulex:liberty:slow/present",
            "wulex:liberty:sg13g2_buf_1/typ/present",
            "wulex:liberty:sg13g2_buf_1/fast/present",
        ],
    );
    let path = stand_in(&dir, "echo 'supply = 1,2'");
    let options = [
        "--grid",
        grid.to_str().unwrap(),
        "--list",
        list.to_str().unwrap(),
    ];

    // the grid's fault is found before the slow library goes
    let (status, out, err) = liberty_at(&dir, "all", Some(&path), &options);
    println!("  {}", err.trim());
    assert_eq!(status, 2, "{out}\n{err}");
    assert!(err.contains("there is no corner fast"), "{err}");
    assert_unchanged(&libraries);

    // slow alone passes its checks, so its library is removed, once
    let (status, out, err) = liberty_at(&dir, "slow", Some(&path), &options);
    print!("{out}");
    assert_eq!(status, 0, "{out}\n{err}");
    let slow = &libraries[1].0;
    assert_eq!(
        out.trim(),
        format!(
            "liberty slow: left out by {}, removed the earlier {}",
            list.display(),
            slow.display()
        )
    );
    assert!(!slow.exists());
    let (status, out, _) = liberty_at(&dir, "slow", Some(&path), &options);
    print!("{out}");
    assert_eq!(status, 0);
    assert!(out.ends_with(", no library written\n"), "{out}");
    assert_unchanged(&[libraries[0].clone(), libraries[2].clone()]);
    assert!(!dir.join("build/runs/liberty").exists(), "a run started");
}

#[test]
fn unwritable_out_is_refused_before_any_run() {
    // A folder below a regular file, because root writes past permission bits
    println!("liberty: --out below a regular file");
    let dir = folder("unwritable");
    fs::write(dir.join("file"), "a file\n").unwrap();
    let path = stand_in(&dir, "echo 'supply = 1,2'");
    let out = dir.join("file/lib");
    let output = Command::new(env!("CARGO_BIN_EXE_wulex"))
        .args(["liberty", "--corner", "all", "--jobs", "2", "--out"])
        .arg(&out)
        .arg("--build")
        .arg(dir.join("build"))
        .env("PATH", &path)
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&output.stderr);
    println!("  {}", err.trim());
    assert_eq!(output.status.code(), Some(2), "{err}");
    assert!(
        err.contains(&format!("--out {}: can't create the folder", out.display())),
        "{err}"
    );
    assert!(!dir.join("build/runs/liberty").exists(), "a run started");
}

#[test]
fn unknown_pending_rows_are_refused_with_file_and_line() {
    for (case, key) in [
        ("unknown_cell", "wulex:liberty:nokit_inv_1/typ/present"),
        ("unknown_corner", "wulex:liberty:sg13g2_inv_1/nokit/present"),
        ("unknown_left_out_corner", "wulex:liberty:nokit/present"),
    ] {
        println!("liberty and pending: a list with {key}");
        let dir = folder(case);
        let list = pending_list(&dir, &[key]);
        let expected = format!("{} line 2: {key} (", list.display());

        let path = stand_in(&dir, "echo 'supply = 1,2'");
        let (status, out, err) = liberty(&dir, Some(&path), &["--list", list.to_str().unwrap()]);
        println!("  liberty: {}", err.trim());
        assert_eq!(status, 2, "{out}\n{err}");
        assert!(err.contains(&expected), "{err}");
        assert!(err.contains("nokit"), "{err}");

        let output = Command::new(env!("CARGO_BIN_EXE_wulex"))
            .args(["pending", "--list"])
            .arg(&list)
            .output()
            .unwrap();
        let err = String::from_utf8_lossy(&output.stderr);
        println!("  pending: {}", err.trim());
        assert_eq!(output.status.code(), Some(1), "{err}");
        assert!(err.contains(&expected), "{err}");
    }
}

#[test]
fn one_cell_run_prints_its_progress_and_replaces_the_library() {
    // inv_1 alone on a 2 by 2 grid, the other cells left out at typ
    println!("liberty: inv_1 alone at typ in ngspice");
    let dir = folder("one_cell");
    let (library, earlier) = earlier_library(&dir, "typ");
    let grid = dir.join("grid.toml");
    fs::write(
        &grid,
        "[[cell]]\nname = \"sg13g2_inv_1\"\nslew_ns = [0.0186, 0.174]\nload_x1_pf = [0.001, 0.0234]\n\n\
         [[corner]]\nname = \"typ\"\nk_ohm = { sg13g2_inv_1 = 4620.5 }\n",
    )
    .unwrap();
    let others: Vec<String> = [
        "sg13g2_inv_8",
        "sg13g2_nand2_1",
        "sg13g2_nor3_1",
        "sg13g2_a21oi_1",
        "sg13g2_mux2_1",
        "sg13g2_xnor2_1",
        "sg13g2_buf_1",
    ]
    .iter()
    .map(|cell| format!("wulex:liberty:{cell}/typ/present"))
    .collect();
    let others: Vec<&str> = others.iter().map(String::as_str).collect();
    let list = pending_list(&dir, &others);
    let (status, out, err) = liberty(
        &dir,
        None,
        &[
            "--grid",
            grid.to_str().unwrap(),
            "--list",
            list.to_str().unwrap(),
        ],
    );
    print!("{out}");
    assert_eq!(status, 0, "{out}\n{err}");
    let lines: Vec<&str> = out.lines().collect();
    assert_eq!(
        lines[0],
        "liberty typ: 1/1 sessions, sg13g2_inv_1 A, reused 0 runs, ran 1"
    );
    assert!(
        lines[1]
            .starts_with("liberty typ: 1 cells, 1 arc sessions, 4 points, reused 0 runs, ran 3"),
        "{out}"
    );

    // the new library took the earlier one's place, and nothing else is left beside it
    let text = fs::read_to_string(&library).unwrap();
    assert_ne!(text, earlier);
    assert!(text.contains("cell (sg13g2_inv_1)"), "{text}");
    let names: Vec<_> = fs::read_dir(dir.join("lib"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name())
        .collect();
    assert_eq!(names, ["wulex_typ.lib"]);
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
