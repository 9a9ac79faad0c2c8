// Kept runs through a bench

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const ONE_LINK: &str = "layer = \"TopMetal2\"
width_um = 2.0
inductance_nh_per_mm = 0.5
ramp_ps = 100
load_ff = 10

[[path]]
cell = \"sg13g2_inv_1\"
lengths_mm = [0.5]
";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bench_reuse")
}

// Run the paths bench on one link at typ, and return its output after checking its status.
fn paths_bench(extra: &[&str]) -> String {
    let root = root();
    let set = root.join("one_link.toml");
    let build = root.join("build");
    let output = Command::new(env!("CARGO_BIN_EXE_wulex"))
        .args(["bench", "paths", "--corner", "typ", "--jobs", "2"])
        .arg("--build")
        .arg(&build)
        .arg("--set")
        .arg(&set)
        .args(extra)
        .env_remove("SIGNOFF_HEADER")
        .output()
        .expect("wulex starts");
    let out = String::from_utf8_lossy(&output.stdout).into_owned();
    let err = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(0), "{out}\n{err}");
    out
}

fn figures(out: &str) -> Vec<&str> {
    out.lines().filter(|line| line.contains(" = ")).collect()
}

fn tally(out: &str) -> &str {
    out.lines()
        .find(|line| line.starts_with("paths typ: reused"))
        .unwrap_or_else(|| panic!("no tally in:\n{out}"))
}

// The one kept run's folder.
fn kept(build: &Path) -> PathBuf {
    let folders: Vec<PathBuf> = fs::read_dir(build.join("runs/reuse"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .collect();
    assert_eq!(folders.len(), 1, "{folders:?}");
    folders[0].clone()
}

#[test]
fn paths_bench_reuses_its_run() {
    let root = root();
    if root.exists() {
        fs::remove_dir_all(&root).unwrap();
    }
    fs::create_dir_all(&root).unwrap();
    fs::write(root.join("one_link.toml"), ONE_LINK).unwrap();

    println!("bench_reuse: paths bench on one link, from an empty build folder");
    let first = paths_bench(&[]);
    println!("  {}", tally(&first));
    assert_eq!(tally(&first), "paths typ: reused 0 runs, ran 1");
    assert!(!figures(&first).is_empty());

    println!("bench_reuse: the same bench again");
    let second = paths_bench(&[]);
    println!("  {}", tally(&second));
    assert_eq!(tally(&second), "paths typ: reused 1 run, ran 0");
    assert_eq!(figures(&second), figures(&first));

    println!("bench_reuse: the kept log cut to half its length");
    let folder = kept(&root.join("build"));
    let log = folder.join("ngspice.log");
    let text = fs::read(&log).unwrap();
    fs::write(&log, &text[..text.len() / 2]).unwrap();
    let third = paths_bench(&[]);
    let key = folder.file_name().unwrap().to_string_lossy();
    let message = third
        .lines()
        .find(|line| line.contains("is damaged"))
        .unwrap_or_else(|| panic!("no message about the damaged run in:\n{third}"));
    println!("  {message}");
    assert!(message.contains(key.as_ref()) && message.contains("ngspice.log has"));
    assert_eq!(tally(&third), "paths typ: reused 0 runs, ran 1");
    assert_eq!(figures(&third), figures(&first));
    let again = fs::read_to_string(&log).unwrap();
    assert!(
        again.len() > text.len() / 2 && again.contains("delay_rise = "),
        "the run kept again is whole"
    );

    println!("bench_reuse: --fresh beside the kept run");
    let fresh = paths_bench(&["--fresh"]);
    println!("  {}", tally(&fresh));
    assert_eq!(tally(&fresh), "paths typ: reused 0 runs, ran 1");
    assert_eq!(figures(&fresh), figures(&first));
    assert_eq!(kept(&root.join("build")), folder);
    assert_eq!(tally(&paths_bench(&[])), "paths typ: reused 1 run, ran 0");

    println!("bench_reuse: the kept manifest in the older format, without key and deck");
    let manifest = folder.join("manifest.txt");
    let lines = fs::read_to_string(&manifest).unwrap();
    assert!(lines.starts_with(&format!("key {key}\ndeck ")), "{lines}");
    let older: String = lines
        .lines()
        .filter(|line| !line.starts_with("key ") && !line.starts_with("deck "))
        .map(|line| format!("{line}\n"))
        .collect();
    fs::write(&manifest, older).unwrap();
    let fourth = paths_bench(&[]);
    let message = fourth
        .lines()
        .find(|line| line.contains("is damaged"))
        .unwrap_or_else(|| panic!("no message about the older manifest in:\n{fourth}"));
    println!("  {message}");
    assert!(message.contains(key.as_ref()) && message.contains("gives no key"));
    assert_eq!(tally(&fourth), "paths typ: reused 0 runs, ran 1");
    assert_eq!(figures(&fourth), figures(&first));
    let again = fs::read_to_string(&manifest).unwrap();
    assert_eq!(
        again.lines().take(2).collect::<Vec<_>>(),
        lines.lines().take(2).collect::<Vec<_>>(),
        "the run kept again gives its key and deck"
    );
}
