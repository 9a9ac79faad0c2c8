// ngspice children and the stop signals

use std::collections::BTreeSet;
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

// Process ids of the children started and not yet reaped
static RUNNING: Mutex<BTreeSet<u32>> = Mutex::new(BTreeSet::new());

// Set inside the signal handler itself, before the signal thread wakes
static STOPPING: AtomicBool = AtomicBool::new(false);

fn running() -> MutexGuard<'static, BTreeSet<u32>> {
    RUNNING.lock().unwrap_or_else(|e| e.into_inner())
}

/// Starts a thread that, on SIGTERM, SIGINT or SIGHUP, kills every child started through this
/// module, waits for each to exit, prints one line on stderr and exits with 128 plus the signal.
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
    for &id in running.iter() {
        // SAFETY: kill takes plain integers, and every listed id is a child not yet reaped.
        unsafe {
            libc::kill(id as libc::pid_t, libc::SIGKILL);
        }
    }
    for &id in running.iter() {
        let _ = exited(id);
    }
    let name = signal_name(signal).map_or_else(|| format!("signal {signal}"), str::to_string);
    let runs = if running.len() == 1 { "run" } else { "runs" };
    eprintln!(
        "wulex: stopped by {name} after ending {} ngspice {runs}",
        running.len()
    );
    std::process::exit(128 + signal);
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

/// Starts `command` and lists its process until `wait` reaps it.
pub(super) fn spawn(command: &mut Command) -> io::Result<Child> {
    let mut running = running();
    if stopping() {
        drop(running);
        halt();
    }
    let child = command.spawn()?;
    running.insert(child.id());
    Ok(child)
}

/// Waits for a child of `spawn` to exit, takes it off the list and reaps it.
///
/// The exit is awaited without reaping, so that its process id can't go to another process
/// while it is still listed for the signal thread to kill.
pub(super) fn wait(mut child: Child) -> io::Result<ExitStatus> {
    let id = child.id();
    let waited = exited(id);
    if stopping() {
        halt();
    }
    running().remove(&id);
    waited?;
    child.wait()
}

/// Runs `command` through `spawn` and `wait`, and collects its standard output.
pub(super) fn output(command: &mut Command) -> io::Result<Output> {
    let mut child = spawn(
        command
            .stdin(Stdio::null())
            .stdout(Stdio::piped())
            .stderr(Stdio::null()),
    )?;
    let mut stdout = Vec::new();
    let read = match child.stdout.take() {
        Some(mut pipe) => pipe.read_to_end(&mut stdout).map(|_| ()),
        None => Ok(()),
    };
    let status = wait(child)?;
    read?;
    Ok(Output {
        status,
        stdout,
        stderr: Vec::new(),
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
        let child = spawn(Command::new("sh").args(["-c", "exit 3"])).unwrap();
        let id = child.id();
        assert!(running().contains(&id));
        let status = wait(child).unwrap();
        assert_eq!(status.code(), Some(3));
        assert!(!running().contains(&id));
    }

    #[test]
    fn output_is_collected() {
        let output = output(Command::new("sh").args(["-c", "echo listed; exit 0"])).unwrap();
        assert!(output.status.success());
        assert_eq!(output.stdout, b"listed\n");
    }

    #[test]
    fn missing_program_fails_to_start() {
        assert!(spawn(&mut Command::new("/nokit/ngspice")).is_err());
    }
}
