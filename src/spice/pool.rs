// Worker pool for ngspice runs

use std::collections::HashSet;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::mpsc;
use std::thread;

use super::reuse::{self, Store};
use super::runner::{run_kept, Failure, RunError, RunOutput, RunSpec};

/// Runs every spec with `ngspice`, `jobs` at a time, and returns the outputs in spec order.
pub fn run_all(specs: Vec<RunSpec>, jobs: usize) -> Result<Vec<RunOutput>, RunError> {
    run_all_with("ngspice", specs, jobs)
}

/// Runs every spec with `program`, `jobs` at a time, reusing kept runs of the store that
/// `keep_runs` set.
pub fn run_all_with(
    program: &str,
    specs: Vec<RunSpec>,
    jobs: usize,
) -> Result<Vec<RunOutput>, RunError> {
    run_all_kept(program, specs, jobs, reuse::current().as_ref())
}

/// Runs every spec with `ngspice`, `jobs` at a time, like `run_all`, and calls `done` with the
/// index and output of each successful run as it finishes.
pub fn run_each(
    specs: Vec<RunSpec>,
    jobs: usize,
    done: &mut dyn FnMut(usize, &RunOutput),
) -> Result<Vec<RunOutput>, RunError> {
    run_all_noting("ngspice", specs, jobs, reuse::current().as_ref(), done)
}

/// Runs every spec with `program`, `jobs` at a time (at least one), and returns the outputs in
/// spec order, each transistor-level spec taken from or kept in `store`.
pub fn run_all_kept(
    program: &str,
    specs: Vec<RunSpec>,
    jobs: usize,
    store: Option<&Store>,
) -> Result<Vec<RunOutput>, RunError> {
    run_all_noting(program, specs, jobs, store, &mut |_, _| {})
}

/// Runs every spec as `run_all_kept` does, and calls `done` with the index and output of each
/// successful run, in the order in which the runs finish.
///
/// After the first failure no further job is started, and the jobs already running are allowed
/// to finish. The error returned is that of the earliest failed job in spec order. Two specs
/// with the same folder fail the batch before anything runs.
fn run_all_noting(
    program: &str,
    specs: Vec<RunSpec>,
    jobs: usize,
    store: Option<&Store>,
    done: &mut dyn FnMut(usize, &RunOutput),
) -> Result<Vec<RunOutput>, RunError> {
    let mut folders = HashSet::new();
    for spec in &specs {
        if !folders.insert(&spec.dir) {
            return Err(RunError {
                dir: spec.dir.clone(),
                failure: Failure::SharedFolder,
            });
        }
    }

    // hand out jobs by index
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let (sender, receiver) = mpsc::channel();
    let mut slots: Vec<Option<Result<RunOutput, RunError>>> = specs.iter().map(|_| None).collect();
    thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, specs.len().max(1)) {
            let sender = sender.clone();
            let (next, failed, specs) = (&next, &failed, &specs);
            scope.spawn(move || {
                while !failed.load(Ordering::SeqCst) {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(spec) = specs.get(index) else { break };
                    let result = run_kept(program, spec, store);
                    if result.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    sender
                        .send((index, result))
                        .expect("the collector outlives every worker");
                }
            });
        }
        drop(sender);

        // gather as the runs finish
        for (index, result) in receiver {
            if let Ok(output) = &result {
                done(index, output);
            }
            slots[index] = Some(result);
        }
    });

    // return in spec order
    let mut outputs = Vec::with_capacity(specs.len());
    for slot in slots.iter_mut() {
        match slot.take() {
            Some(Ok(output)) => outputs.push(output),
            Some(Err(error)) => return Err(error),
            None => {}
        }
    }
    assert_eq!(
        outputs.len(),
        specs.len(),
        "a job was not run although none failed"
    );
    Ok(outputs)
}
