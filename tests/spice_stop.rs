// Stop signals and an unwritable store through wulex liberty and the mapping bench

use std::collections::BTreeMap;
use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::thread::sleep;
use std::time::{Duration, SystemTime};

// Polls of 50 ms while waiting for ngspice to start or wulex to exit
const POLLS: usize = 2400;
const POLL: Duration = Duration::from_millis(50);
// Polls of 100 ms over which the run folders must stay unchanged
const QUIET_POLLS: usize = 20;

fn folder(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("spice_stop")
        .join(name);
    if dir.exists() {
        fs::remove_dir_all(&dir).unwrap();
    }
    fs::create_dir_all(&dir).unwrap();
    dir
}

// Start a transistor-level Liberty run at typ on one job, with its stderr in a file.
fn start_liberty(dir: &Path, extra: &[&str]) -> Child {
    Command::new(env!("CARGO_BIN_EXE_wulex"))
        .args(["liberty", "--corner", "typ", "--jobs", "1"])
        .args(extra)
        .arg("--build")
        .arg(dir.join("build"))
        .arg("--out")
        .arg(dir.join("lib"))
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(File::create(dir.join("stderr.txt")).unwrap())
        .spawn()
        .expect("wulex starts")
}

// Start the mapping bench with a stand-in Yosys on PATH that answers -V and then sleeps in its
// session folder, with the bench's stderr in a file.
fn start_mapping(dir: &Path) -> Child {
    let bin = dir.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let yosys = bin.join("yosys");
    fs::write(
        &yosys,
        "#!/bin/sh\ncase \"$1\" in -V) echo 'Yosys 0.0 (stand-in)'; exit 0;; esac\nexec sleep 600\n",
    )
    .unwrap();
    Command::new("chmod")
        .arg("755")
        .arg(&yosys)
        .status()
        .unwrap();
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap());
    Command::new(env!("CARGO_BIN_EXE_wulex"))
        .args(["bench", "mapping", "--build"])
        .arg(dir.join("build"))
        .env("PATH", path)
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(File::create(dir.join("stderr.txt")).unwrap())
        .spawn()
        .expect("wulex starts")
}

// Parent process id and command name of process `id`, from /proc.
fn parent_and_name(id: u32) -> Option<(u32, String)> {
    let stat = fs::read_to_string(format!("/proc/{id}/stat")).ok()?;
    let open = stat.find('(')?;
    let close = stat.rfind(')')?;
    let name = stat[open + 1..close].to_string();
    let parent = stat[close + 1..].split_whitespace().nth(1)?.parse().ok()?;
    Some((parent, name))
}

// Every live process whose working folder lies inside `folder`, with its parent and name.
fn processes_in(folder: &Path) -> Vec<(u32, u32, String)> {
    let mut found = Vec::new();
    for entry in fs::read_dir("/proc").unwrap().flatten() {
        let Some(id) = entry
            .file_name()
            .to_str()
            .and_then(|n| n.parse::<u32>().ok())
        else {
            continue;
        };
        let Ok(cwd) = fs::read_link(entry.path().join("cwd")) else {
            continue;
        };
        if !cwd.starts_with(folder) {
            continue;
        }
        if let Some((parent, name)) = parent_and_name(id) {
            found.push((id, parent, name));
        }
    }
    found
}

// Length and time of every file below `folder`.
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, (u64, SystemTime)> {
    let mut files = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(dir) = pending.pop() {
        for entry in fs::read_dir(&dir).unwrap().flatten() {
            let meta = entry.metadata().unwrap();
            if meta.is_dir() {
                pending.push(entry.path());
            } else {
                files.insert(entry.path(), (meta.len(), meta.modified().unwrap()));
            }
        }
    }
    files
}

fn wait_bounded(wulex: &mut Child) -> Option<ExitStatus> {
    for _ in 0..POLLS {
        if let Some(status) = wulex.try_wait().unwrap() {
            return Some(status);
        }
        sleep(POLL);
    }
    None
}

// Kill what a failed test left running: wulex, then each process in its build folder.
fn clean_up(wulex: &mut Child, build: &Path) {
    let _ = wulex.kill();
    let _ = wulex.wait();
    for (id, _, _) in processes_in(build) {
        // SAFETY: kill takes plain integers.
        unsafe {
            libc::kill(id as libc::pid_t, libc::SIGKILL);
        }
    }
}

// Send `signal` to wulex while its first session of `program` runs, and check that wulex ends it.
fn stop_with(name: &str, signal: i32, signal_name: &str) {
    println!("spice_stop: {signal_name} to wulex liberty while ngspice runs");
    let dir = folder(name);
    let wulex = start_liberty(&dir, &["--fresh"]);
    stop_session(&dir, wulex, signal, signal_name, "ngspice");
}

fn stop_session(dir: &Path, mut wulex: Child, signal: i32, signal_name: &str, program: &str) {
    let build = dir.join("build");
    let id = wulex.id();

    // wait for an ngspice session in the build folder
    let mut session = None;
    for _ in 0..POLLS {
        session = processes_in(&build)
            .into_iter()
            .find(|(_, parent, _)| *parent == id);
        if session.is_some() || wulex.try_wait().unwrap().is_some() {
            break;
        }
        sleep(POLL);
    }
    let Some((child, _, child_name)) = session else {
        clean_up(&mut wulex, &build);
        panic!("no {program} session of wulex started");
    };
    println!("  {child_name} {child} runs for wulex {id}");

    // stop wulex, and look at what is left
    // SAFETY: kill takes plain integers.
    unsafe {
        libc::kill(id as libc::pid_t, signal);
    }
    let status = wait_bounded(&mut wulex);
    let left = processes_in(&build);
    let before = snapshot(&build);
    for _ in 0..QUIET_POLLS {
        sleep(POLL * 2);
    }
    let after = snapshot(&build);
    clean_up(&mut wulex, &build);

    let stderr = fs::read_to_string(dir.join("stderr.txt")).unwrap();
    println!("  status {status:?}, stderr {}", stderr.trim());
    println!("  left running in the build folder: {left:?}");
    let status = status.expect("wulex exits after the signal");
    assert_eq!(status.code(), Some(128 + signal), "{status:?}\n{stderr}");
    assert!(
        left.is_empty(),
        "still running in the build folder: {left:?}"
    );
    assert_eq!(before, after, "a run folder changed after wulex exited");
    assert_eq!(
        stderr.lines().last(),
        Some(
            format!("wulex: stopped by {signal_name} after ending 1 child process ({program})")
                .as_str()
        ),
        "{stderr}"
    );
}

#[test]
fn sigterm_ends_the_ngspice_session() {
    stop_with("sigterm", libc::SIGTERM, "SIGTERM");
}

#[test]
fn sigint_ends_the_ngspice_session() {
    stop_with("sigint", libc::SIGINT, "SIGINT");
}

#[test]
fn sighup_ends_the_ngspice_session() {
    stop_with("sighup", libc::SIGHUP, "SIGHUP");
}

#[test]
fn sigterm_ends_the_yosys_session_of_the_mapping_bench() {
    println!("spice_stop: SIGTERM to wulex bench mapping while Yosys runs");
    let dir = folder("yosys");
    let wulex = start_mapping(&dir);
    stop_session(&dir, wulex, libc::SIGTERM, "SIGTERM", "yosys");
}

#[test]
fn store_that_is_a_file_stops_liberty_before_ngspice() {
    // Tests run as root, whom permission bits don't stop, so the store is a file instead.
    println!("spice_stop: wulex liberty with a store folder that is a file");
    let dir = folder("store_file");
    let store = dir.join("build/runs/reuse");
    fs::create_dir_all(store.parent().unwrap()).unwrap();
    fs::write(&store, "not a folder\n").unwrap();
    let mut wulex = start_liberty(&dir, &[]);
    let status = wait_bounded(&mut wulex);
    let stderr = fs::read_to_string(dir.join("stderr.txt")).unwrap();
    println!("  status {status:?}, stderr {}", stderr.trim());
    if status.is_none() {
        clean_up(&mut wulex, &dir.join("build"));
    }
    assert_eq!(status.and_then(|s| s.code()), Some(1), "{stderr}");
    assert_eq!(
        stderr.trim(),
        format!(
            "wulex: can't keep the run in {}: it is a file, not a folder; \
             make the folder writable or give another --build",
            store.display()
        )
    );
    let logs: Vec<PathBuf> = snapshot(&dir.join("build"))
        .into_keys()
        .filter(|path| path.ends_with("ngspice.log"))
        .collect();
    assert!(logs.is_empty(), "ngspice ran: {logs:?}");
    // the writability check of --out may leave its folder, but no library
    let written: Vec<PathBuf> = match fs::read_dir(dir.join("lib")) {
        Ok(entries) => entries.flatten().map(|entry| entry.path()).collect(),
        Err(_) => Vec::new(),
    };
    assert!(written.is_empty(), "written to --out: {written:?}");
}
