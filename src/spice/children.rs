// ngspice children and the stop signals

use std::collections::{BTreeMap, BTreeSet};
use std::io::{self, Read};
use std::process::{Child, Command, ExitStatus, Output, Stdio};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::{Mutex, MutexGuard};
use std::thread;

use signal_hook::consts::{SIGHUP, SIGINT, SIGTERM};
use signal_hook::iterator::Signals;
use signal_hook::low_level::signal_name;

// Signals after which every ngspice child is ended, and then the process
const STOP_SIGNALS: [i32; 3] = [SIGTERM, SIGINT, SIGHUP];

// Process ids of the children started and not yet reaped, with the program of each
static RUNNING: Mutex<BTreeMap<u32, &'static str>> = Mutex::new(BTreeMap::new());

// Set inside the signal handler itself, before the signal thread wakes
static STOPPING: AtomicBool = AtomicBool::new(false);

fn running() -> MutexGuard<'static, BTreeMap<u32, &'static str>> {
    RUNNING.lock().unwrap_or_else(|e| e.into_inner())
}

/// Starts a thread that, on SIGTERM, SIGINT or SIGHUP, kills every child started through this
/// module (ngspice, OpenSTA and Yosys sessions), waits for each to exit, prints one line on stderr and exits with 128 plus the signal.
pub fn end_children_on_signals() -> io::Result<()> {
    let mut signals = Signals::new(STOP_SIGNALS)?;
    thread::Builder::new()
        .name("stop signals".to_string())
        .spawn(move || {
            if let Some(signal) = signals.forever().next() {
                stop(signal);
            }
        })?;
    for signal in STOP_SIGNALS {
        signal_hook::flag::register(signal, &STOPPING)?;
    }
    Ok(())
}

// Kill the children and exit, holding the list to the end so that no worker starts another.
fn stop(signal: i32) -> ! {
    let running = running();
    for &id in running.keys() {
        // SAFETY: kill takes plain integers, and every listed id is a child not yet reaped.
        unsafe {
            libc::kill(id as libc::pid_t, libc::SIGKILL);
        }
    }
    for &id in running.keys() {
        let _ = exited(id);
    }
    let name = signal_name(signal).map_or_else(|| format!("signal {signal}"), str::to_string);
    eprintln!("wulex: stopped by {name} after {}", ended(&running));
    std::process::exit(128 + signal);
}

// Count and programs of the ended children, as "ending 2 child processes (ngspice, sta)".
fn ended(running: &BTreeMap<u32, &'static str>) -> String {
    let programs: BTreeSet<&str> = running.values().copied().collect();
    match running.len() {
        0 => "ending no child process".to_string(),
        1 => format!(
            "ending 1 child process ({})",
            running.values().next().unwrap()
        ),
        count => format!(
            "ending {count} child processes ({})",
            programs.into_iter().collect::<Vec<_>>().join(", ")
        ),
    }
}

fn stopping() -> bool {
    STOPPING.load(Ordering::SeqCst)
}

// Wait for the signal thread to end the process. The caller must not hold the list, which that
// thread takes.
fn halt() -> ! {
    loop {
        thread::park();
    }
}

/// Starts `command`, running `program`, and lists its process until `wait` reaps it.
pub(crate) fn spawn(command: &mut Command, program: &'static str) -> io::Result<Child> {
    let mut running = running();
    if stopping() {
        drop(running);
        halt();
    }
    let child = command.spawn()?;
    running.insert(child.id(), program);
    Ok(child)
}

/// Waits for a child of `spawn` to exit, takes it off the list and reaps it.
///
/// The exit is awaited without reaping, so that its process id can't go to another process
/// while it is still listed for the signal thread to kill.
pub(crate) fn wait(mut child: Child) -> io::Result<ExitStatus> {
    let id = child.id();
    let waited = exited(id);
    if stopping() {
        halt();
    }
    running().remove(&id);
    waited?;
    child.wait()
}

/// Runs `command` through `spawn` and `wait`, with its own standard streams.
pub(crate) fn status(command: &mut Command, program: &'static str) -> io::Result<ExitStatus> {
    wait(spawn(command, program)?)
}

/// Runs `command` through `spawn` and `wait`, and collects its standard output.
pub(crate) fn output(command: &mut Command, program: &'static str) -> io::Result<Output> {
    collect(
        command.stdout(Stdio::piped()).stderr(Stdio::null()),
        program,
    )
}

/// Runs `command` through `spawn` and `wait`, and collects its standard error.
pub(crate) fn error_output(command: &mut Command, program: &'static str) -> io::Result<Output> {
    collect(
        command.stdout(Stdio::null()).stderr(Stdio::piped()),
        program,
    )
}

// Run a command with one piped stream, read that stream to its end, then wait.
fn collect(command: &mut Command, program: &'static str) -> io::Result<Output> {
    let mut child = spawn(command.stdin(Stdio::null()), program)?;
    let mut stdout = Vec::new();
    let mut stderr = Vec::new();
    let read = match (child.stdout.take(), child.stderr.take()) {
        (Some(mut pipe), _) => pipe.read_to_end(&mut stdout).map(|_| ()),
        (None, Some(mut pipe)) => pipe.read_to_end(&mut stderr).map(|_| ()),
        (None, None) => Ok(()),
    };
    let status = wait(child)?;
    read?;
    Ok(Output {
        status,
        stdout,
        stderr,
    })
}

// Block until process `id` has exited, leaving it to be reaped.
fn exited(id: u32) -> io::Result<()> {
    loop {
        // SAFETY: siginfo_t is plain data, and waitid only writes into it.
        let result = unsafe {
            let mut info: libc::siginfo_t = std::mem::zeroed();
            libc::waitid(
                libc::P_PID,
                id as libc::id_t,
                &mut info,
                libc::WEXITED | libc::WNOWAIT,
            )
        };
        if result == 0 {
            return Ok(());
        }
        let error = io::Error::last_os_error();
        if error.kind() != io::ErrorKind::Interrupted {
            return Err(error);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn children_are_listed_until_reaped() {
        let child = spawn(Command::new("sh").args(["-c", "exit 3"]), "sh").unwrap();
        let id = child.id();
        assert_eq!(running().get(&id), Some(&"sh"));
        let status = wait(child).unwrap();
        assert_eq!(status.code(), Some(3));
        assert!(!running().contains_key(&id));
    }

    #[test]
    fn output_is_collected() {
        let output = output(Command::new("sh").args(["-c", "echo listed; exit 0"]), "sh").unwrap();
        assert!(output.status.success());
        assert_eq!(output.stdout, b"listed\n");

        let printed = error_output(
            Command::new("sh").args(["-c", "echo listed >&2; echo dropped; exit 4"]),
            "sh",
        )
        .unwrap();
        assert_eq!(printed.status.code(), Some(4));
        assert_eq!(printed.stderr, b"listed\n");
        assert!(printed.stdout.is_empty());
    }

    #[test]
    fn missing_program_fails_to_start() {
        assert!(spawn(&mut Command::new("/nokit/ngspice"), "ngspice").is_err());
    }

    #[test]
    fn ended_children_are_counted_with_their_programs() {
        let mut running = BTreeMap::new();
        assert_eq!(ended(&running), "ending no child process");
        running.insert(41, "ngspice");
        assert_eq!(ended(&running), "ending 1 child process (ngspice)");
        running.insert(7, "sta");
        running.insert(12, "ngspice");
        assert_eq!(ended(&running), "ending 3 child processes (ngspice, sta)");
    }
}
