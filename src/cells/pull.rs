// DC sweeps of pull networks

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use super::topology::{reference_device, topology, Channel, Device, Network, Topology};
use super::{check_supply, run_specs, short, template};
use crate::drivers::DriverCell;
use crate::error::Failure;
use crate::spice::{self, DeckSetup, RunOutput, RunSpec};

const PULL_TEMPLATE: &str = include_str!("../../decks/pull_dc.sp");

/// Step of both sweeps in volts.
pub const PULL_STEP: f64 = 5e-3;
/// Files of the output sweep and the input sweep in a run folder.
pub const OUTPUT_DATA: &str = "output_sweep.txt";
pub const INPUT_DATA: &str = "input_sweep.txt";

/// Least current at the rail of a network that conducts, in amperes. The networks of the
/// driver cells carry 30 uA or more at every corner, and an off network leaks nanoamperes.
pub const CONDUCTING: f64 = 1e-6;

/// Largest share by which the two reads of the current at the rail may differ.
const RAIL_AGREEMENT: f64 = 0.01;

/// Output edge of a network: the pull-up drives the rising output, the pull-down the falling.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn name(&self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// Series devices of one channel with one of them switching, built from the reference
/// inverter's transistor of that channel.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Stack {
    pub channel: Channel,
    pub series: usize,
    /// Index of the switching device, 0 next to the output
    pub switching: usize,
}

impl Stack {
    /// The stack with the series count and switching position of a cell's network.
    pub fn of(network: &Network) -> Stack {
        Stack {
            channel: network.channel,
            series: network.series(),
            switching: network.switching,
        }
    }

    pub fn edge(&self) -> Edge {
        match self.channel {
            Channel::P => Edge::Rise,
            Channel::N => Edge::Fall,
        }
    }

    /// Short name, as `p3s2` for three PMOS with the switching one next to VDD.
    pub fn label(&self) -> String {
        let channel = match self.channel {
            Channel::N => "n",
            Channel::P => "p",
        };
        format!("{channel}{}s{}", self.series, self.switching)
    }
}

/// What a probe puts between its input and output nets.
#[derive(Debug, Clone)]
pub enum Circuit {
    /// The kit's cell with its side inputs at the drivers bench's levels
    Cell(&'static DriverCell),
    /// A stack of the given transistor
    Stack(Stack, Device),
}

/// One network of a session, swept twice.
#[derive(Debug, Clone)]
pub struct Probe {
    pub label: String,
    pub edge: Edge,
    /// Level of the switching input that turns the network fully on
    pub on_high: bool,
    pub circuit: Circuit,
}

impl Probe {
    /// The pull network of a kit cell that drives `edge`.
    pub fn cell(cell: &'static DriverCell, edge: Edge) -> Probe {
        let output_high = edge == Edge::Rise;
        Probe {
            label: edge.name().to_string(),
            edge,
            on_high: output_high != cell.inverting,
            circuit: Circuit::Cell(cell),
        }
    }

    /// A stack of the reference inverter's transistor of the stack's channel.
    pub fn stack(stack: Stack, device: Device) -> Result<Probe, Failure> {
        if device.channel != stack.channel {
            return Err(Failure::Input(format!(
                "stack {} needs a {:?} device, but {} is {:?}",
                stack.label(),
                stack.channel,
                device.name,
                device.channel
            )));
        }
        if stack.series == 0 || stack.switching >= stack.series {
            return Err(Failure::Input(format!(
                "stack {} has no switching device among its {} devices",
                stack.label(),
                stack.series
            )));
        }
        Ok(Probe {
            label: stack.label(),
            edge: stack.edge(),
            on_high: stack.channel == Channel::N,
            circuit: Circuit::Stack(stack, device),
        })
    }

    /// Lines of one copy with its switching input on `input` and its output on `output`.
    fn lines(&self, copy: &str, input: &str, output: &str) -> String {
        match &self.circuit {
            Circuit::Cell(cell) => {
                cell.instance(&format!("{}_{copy}", self.label), output, input, 1)
            }
            Circuit::Stack(stack, device) => {
                let (rail, on, model) = match stack.channel {
                    Channel::N => ("0", "vdd", "sg13_lv_nmos"),
                    Channel::P => ("vdd", "0", "sg13_lv_pmos"),
                };
                let node = |index: usize| match index {
                    0 => output.to_string(),
                    last if last == stack.series => rail.to_string(),
                    inner => format!("{}_{copy}_{inner}", self.label),
                };
                let mut lines = String::new();
                for index in 0..stack.series {
                    let gate = if index == stack.switching { input } else { on };
                    writeln!(
                        lines,
                        "X{}_{copy}_{index} {} {gate} {} {rail} {model} {}",
                        self.label,
                        node(index),
                        node(index + 1),
                        device.params
                    )
                    .unwrap();
                }
                lines.trim_end().to_string()
            }
        }
    }

    /// Name in messages, as "the rise network of sg13g2_nor3_1".
    pub fn name(&self) -> String {
        match &self.circuit {
            Circuit::Cell(cell) => format!("the {} network of {}", self.edge.name(), cell.name),
            Circuit::Stack(stack, _) => {
                format!("the {:?}MOS stack {}", stack.channel, stack.label())
            }
        }
    }

    fn output_sense(&self) -> String {
        format!("vso_{}", self.label)
    }

    fn input_sense(&self) -> String {
        format!("vsi_{}", self.label)
    }

    /// Both copies: the output swept with the input on, and the input swept at the rail.
    fn circuits(&self) -> String {
        let label = &self.label;
        let on_rail = if self.on_high { "vdd" } else { "0" };
        let (start_rail, forced_output) = match self.edge {
            Edge::Rise => ("0", "out_level 0"),
            Edge::Fall => ("vdd", "vdd out_level"),
        };
        let input_level = if self.on_high {
            "in_level 0"
        } else {
            "vdd in_level"
        };
        let mut text = String::new();
        writeln!(text, "* {}", self.name()).unwrap();
        writeln!(text, "{}", self.lines("o", on_rail, &format!("{label}_o"))).unwrap();
        writeln!(text, "{} {label}_o {label}_of 0", self.output_sense()).unwrap();
        writeln!(text, "Eo_{label} {label}_of 0 {forced_output} 1").unwrap();
        writeln!(
            text,
            "{}",
            self.lines("i", &format!("{label}_ii"), &format!("{label}_i"))
        )
        .unwrap();
        writeln!(text, "Ei_{label} {label}_ii 0 {input_level} 1").unwrap();
        writeln!(text, "{} {label}_i {start_rail} 0", self.input_sense()).unwrap();
        text
    }
}

/// One session that sweeps every probe.
pub fn pull_spec(
    dir: &Path,
    setup: &DeckSetup,
    title: &str,
    probes: &[Probe],
) -> Result<RunSpec, Failure> {
    if probes.is_empty() {
        return Err(Failure::Input(format!(
            "the session of {title} has no network"
        )));
    }
    for (index, probe) in probes.iter().enumerate() {
        if probes[..index]
            .iter()
            .any(|other| other.label == probe.label)
        {
            return Err(Failure::Input(format!(
                "network {} is given twice in the session of {title}",
                probe.label
            )));
        }
    }
    let circuits: Vec<String> = probes.iter().map(Probe::circuits).collect();
    let vectors = |sense: fn(&Probe) -> String| {
        probes
            .iter()
            .map(|probe| format!("i({})", sense(probe)))
            .collect::<Vec<_>>()
            .join(" ")
    };
    let values = vec![
        ("title", title.to_string()),
        ("header", setup.header.display().to_string()),
        ("cells", setup.cells.display().to_string()),
        ("circuits", circuits.join("\n").trim_end().to_string()),
        ("half", format!("{:e}", setup.vdd / 2.0)),
        ("full", format!("{:e}", setup.vdd)),
        ("step", format!("{:e}", PULL_STEP)),
        ("output_data", OUTPUT_DATA.to_string()),
        ("output_vectors", vectors(Probe::output_sense)),
        ("input_data", INPUT_DATA.to_string()),
        ("input_vectors", vectors(Probe::input_sense)),
    ];
    let deck = spice::render(PULL_TEMPLATE, &values).map_err(template)?;
    let mut spec = spice::kit_spec(dir, deck, &["supply"], setup);
    spec.data = vec![OUTPUT_DATA.to_string(), INPUT_DATA.to_string()];
    Ok(spec)
}

/// The session of a kit cell: its rising and its falling network.
pub fn cell_pull_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &'static DriverCell,
) -> Result<RunSpec, Failure> {
    let probes = Edge::BOTH.map(|edge| Probe::cell(cell, edge));
    pull_spec(dir, setup, cell.name, &probes)
}

/// Currents of one network in the direction that moves its output, in amperes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PullFigures {
    pub edge: Edge,
    /// At the output's starting rail with the input fully on
    pub rail: f64,
    /// Mean over the output's swing from its rail to mid-rail, the input fully on
    pub swing_mean: f64,
    /// Mean over the input's swing from off to fully on, the output held at its rail
    pub ramp_mean: f64,
}

impl PullFigures {
    pub fn swing_ratio(&self) -> f64 {
        self.swing_mean / self.rail
    }

    pub fn ramp_ratio(&self) -> f64 {
        self.ramp_mean / self.rail
    }
}

/// Swept level and the sensed currents of one sweep, as ngspice's wrdata wrote them.
#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub level: Vec<f64>,
    /// One column for each vector, in the order asked for
    pub currents: Vec<Vec<f64>>,
}

/// Reads a wrdata file of one scale and the named vectors, with their names on the first line.
pub fn parse_sweep(text: &str, vectors: &[String]) -> Result<Sweep, String> {
    let mut lines = text.lines().filter(|line| !line.trim().is_empty());
    let header: Vec<String> = lines
        .next()
        .ok_or("the sweep file is empty")?
        .split_whitespace()
        .map(str::to_ascii_lowercase)
        .collect();
    let wanted: Vec<String> = vectors.iter().map(|v| v.to_ascii_lowercase()).collect();
    if header.len() != wanted.len() + 1 || header[1..] != wanted[..] {
        return Err(format!(
            "the sweep file names [{}], not a scale and [{}]",
            header.join(" "),
            wanted.join(" ")
        ));
    }

    let mut sweep = Sweep {
        level: Vec::new(),
        currents: vec![Vec::new(); wanted.len()],
    };
    for (index, line) in lines.enumerate() {
        let numbers: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
        let numbers = match numbers {
            Ok(numbers) if numbers.len() == wanted.len() + 1 => numbers,
            _ => return Err(format!("row {} of the sweep is garbled: {line}", index + 1)),
        };
        if numbers.iter().any(|value| !value.is_finite()) {
            return Err(format!(
                "row {} of the sweep is not finite: {line}",
                index + 1
            ));
        }
        if sweep.level.last().is_some_and(|&last| numbers[0] <= last) {
            return Err(format!(
                "row {} of the sweep does not rise: {line}",
                index + 1
            ));
        }
        sweep.level.push(numbers[0]);
        for (column, value) in sweep.currents.iter_mut().zip(&numbers[1..]) {
            column.push(*value);
        }
    }
    if sweep.level.len() < 2 {
        return Err("the sweep has fewer than two rows".to_string());
    }
    Ok(sweep)
}

// Mean of a column over the whole sweep by the trapezoidal rule.
fn mean(level: &[f64], values: &[f64]) -> f64 {
    let area: f64 = level
        .windows(2)
        .zip(values.windows(2))
        .map(|(x, y)| (x[1] - x[0]) * (y[0] + y[1]) / 2.0)
        .sum();
    area / (level[level.len() - 1] - level[0])
}

// Fail unless the sweep runs from 0 to `end` within half a step.
fn check_span(sweep: &Sweep, end: f64, what: &str) -> Result<(), String> {
    let first = sweep.level[0];
    let last = sweep.level[sweep.level.len() - 1];
    if first.abs() > PULL_STEP / 2.0 || (last - end).abs() > PULL_STEP / 2.0 {
        return Err(format!(
            "the {what} sweep runs from {first} V to {last} V, not from 0 V to {end} V"
        ));
    }
    Ok(())
}

/// Figures of every probe from the two sweeps, with the currents signed so that a current
/// that moves the output away from its rail is positive.
pub fn sweep_figures(
    output: &Sweep,
    input: &Sweep,
    probes: &[Probe],
    vdd: f64,
) -> Result<Vec<PullFigures>, String> {
    check_span(output, vdd / 2.0, "output")?;
    check_span(input, vdd, "input")?;
    if output.currents.len() != probes.len() || input.currents.len() != probes.len() {
        return Err(format!(
            "the sweeps hold {} and {} networks, not {}",
            output.currents.len(),
            input.currents.len(),
            probes.len()
        ));
    }

    let mut figures = Vec::new();
    for (index, probe) in probes.iter().enumerate() {
        let sign = match probe.edge {
            Edge::Rise => 1.0,
            Edge::Fall => -1.0,
        };
        let swing: Vec<f64> = output.currents[index].iter().map(|i| sign * i).collect();
        let ramp: Vec<f64> = input.currents[index].iter().map(|i| sign * i).collect();
        let rail = swing[0];
        if !(rail >= CONDUCTING) {
            return Err(format!(
                "{} carries {rail:e} A at its rail, below {CONDUCTING:e} A, so it does not \
                 conduct and its switching input is not on",
                probe.name()
            ));
        }
        let on = ramp[ramp.len() - 1];
        if (on - rail).abs() > RAIL_AGREEMENT * rail {
            return Err(format!(
                "{} carries {rail:e} A at its rail in the output sweep but {on:e} A at the end \
                 of the input sweep",
                probe.name()
            ));
        }
        figures.push(PullFigures {
            edge: probe.edge,
            rail,
            swing_mean: mean(&output.level, &swing),
            ramp_mean: mean(&input.level, &ramp),
        });
    }
    Ok(figures)
}

/// Figures of every probe of a finished session in `dir`.
pub fn pull_figures(
    dir: &Path,
    run: &RunOutput,
    probes: &[Probe],
    vdd: f64,
) -> Result<Vec<PullFigures>, Failure> {
    check_supply(run, vdd)?;
    let read = |file: &str, sense: fn(&Probe) -> String| {
        let path = dir.join(file);
        let text = std::fs::read_to_string(&path)
            .map_err(|e| Failure::Run(format!("can't read {}: {e}", path.display())))?;
        let vectors: Vec<String> = probes
            .iter()
            .map(|probe| format!("i({})", sense(probe)))
            .collect();
        parse_sweep(&text, &vectors).map_err(|e| Failure::Run(format!("{}: {e}", path.display())))
    };
    let output = read(OUTPUT_DATA, Probe::output_sense)?;
    let input = read(INPUT_DATA, Probe::input_sense)?;
    sweep_figures(&output, &input, probes, vdd)
        .map_err(|e| Failure::Run(format!("{}: {e}", dir.display())))
}

/// Sweeps of one corner: each cell's own networks, and the stacks of the reference
/// inverter's transistors that match them.
#[derive(Debug, Clone)]
pub struct PullRuns {
    pub topologies: BTreeMap<&'static str, Topology>,
    /// Rising and falling network of each cell
    pub cells: BTreeMap<&'static str, [PullFigures; 2]>,
    pub stacks: BTreeMap<Stack, PullFigures>,
}

impl PullRuns {
    /// The reference stacks of a cell's rising and falling network.
    pub fn cell_stacks(&self, cell: &str) -> Result<[PullFigures; 2], Failure> {
        let topology = self
            .topologies
            .get(cell)
            .ok_or_else(|| Failure::Run(format!("{cell} has no topology")))?;
        let figures = |network: &Network| {
            let stack = Stack::of(network);
            self.stacks.get(&stack).copied().ok_or_else(|| {
                Failure::Run(format!(
                    "the stack {} of {cell} was not swept",
                    stack.label()
                ))
            })
        };
        Ok([figures(&topology.rise)?, figures(&topology.fall)?])
    }
}

/// The conducting networks of each cell, read from the kit's netlist of the deck setup.
pub fn read_topologies(
    setup: &DeckSetup,
    cells: &[&'static DriverCell],
) -> Result<BTreeMap<&'static str, Topology>, Failure> {
    let netlist = read_netlist(setup)?;
    cells
        .iter()
        .map(|cell| Ok((cell.name, topology(&netlist, cell)?)))
        .collect()
}

fn read_netlist(setup: &DeckSetup) -> Result<String, Failure> {
    std::fs::read_to_string(&setup.cells)
        .map_err(|e| Failure::Input(format!("can't read {}: {e}", setup.cells.display())))
}

/// Runs the session of each cell and one session of every distinct stack, `jobs` at a time
/// in folders under `folder`.
pub fn simulate_pulls(
    setup: &DeckSetup,
    cells: &[&'static DriverCell],
    topologies: BTreeMap<&'static str, Topology>,
    jobs: usize,
    folder: &Path,
) -> Result<PullRuns, Failure> {
    let netlist = read_netlist(setup)?;
    let mut stacks = BTreeSet::new();
    for cell in cells {
        let found = topologies
            .get(cell.name)
            .ok_or_else(|| Failure::Input(format!("{} has no topology", cell.name)))?;
        stacks.insert(Stack::of(&found.rise));
        stacks.insert(Stack::of(&found.fall));
    }

    // sessions: one for each cell, then the stacks
    let mut specs = Vec::new();
    let mut sessions = Vec::new();
    for cell in cells {
        let dir = folder.join(format!("pull_{}", short(cell.name)));
        specs.push(cell_pull_spec(&dir, setup, cell)?);
        sessions.push((dir, Edge::BOTH.map(|edge| Probe::cell(cell, edge)).to_vec()));
    }
    let mut stack_probes = Vec::new();
    for stack in &stacks {
        let device = reference_device(&netlist, stack.channel)?;
        stack_probes.push(Probe::stack(*stack, device)?);
    }
    let dir = folder.join("pull_stacks");
    specs.push(pull_spec(
        &dir,
        setup,
        &format!("stacks of {}", crate::drivers::REFERENCE),
        &stack_probes,
    )?);
    sessions.push((dir, stack_probes));
    let outputs = run_specs(specs, jobs)?;

    let mut runs = PullRuns {
        topologies,
        cells: BTreeMap::new(),
        stacks: BTreeMap::new(),
    };
    for ((dir, probes), output) in sessions.iter().zip(&outputs) {
        let figures = pull_figures(dir, output, probes, setup.vdd)?;
        match probes[0].circuit {
            Circuit::Cell(cell) => {
                runs.cells.insert(cell.name, [figures[0], figures[1]]);
            }
            Circuit::Stack(..) => {
                for (probe, figure) in probes.iter().zip(figures) {
                    if let Circuit::Stack(stack, _) = probe.circuit {
                        runs.stacks.insert(stack, figure);
                    }
                }
            }
        }
    }
    Ok(runs)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drivers;

    fn nor3() -> &'static DriverCell {
        drivers::cell("sg13g2_nor3_1").unwrap()
    }

    fn sweep(levels: &[f64], columns: &[Vec<f64>]) -> Sweep {
        Sweep {
            level: levels.to_vec(),
            currents: columns.to_vec(),
        }
    }

    fn levels(end: f64) -> Vec<f64> {
        let count = (end / PULL_STEP).round() as usize;
        (0..=count).map(|i| i as f64 * PULL_STEP).collect()
    }

    #[test]
    fn cell_probes_turn_their_network_on() {
        let rise = Probe::cell(nor3(), Edge::Rise);
        let fall = Probe::cell(nor3(), Edge::Fall);
        assert!(!rise.on_high && fall.on_high);
        let mux = Probe::cell(drivers::cell("sg13g2_mux2_1").unwrap(), Edge::Rise);
        assert!(mux.on_high);

        // the rising copy with its output forced from VSS, the falling one from VDD
        let text = rise.circuits();
        assert!(
            text.contains("Xrise_o rise_o 0 0 0 vdd 0 sg13g2_nor3_1"),
            "{text}"
        );
        assert!(text.contains("Eo_rise rise_of 0 out_level 0 1"), "{text}");
        assert!(text.contains("Ei_rise rise_ii 0 vdd in_level 1"), "{text}");
        assert!(text.contains("vsi_rise rise_i 0 0"), "{text}");
        let text = fall.circuits();
        assert!(text.contains("Eo_fall fall_of 0 vdd out_level 1"), "{text}");
        assert!(text.contains("Ei_fall fall_ii 0 in_level 0 1"), "{text}");
        assert!(text.contains("vsi_fall fall_i vdd 0"), "{text}");
    }

    fn device(channel: Channel) -> Device {
        Device {
            name: "XP0".to_string(),
            drain: "Y".to_string(),
            gate: "A".to_string(),
            source: "VDD".to_string(),
            channel,
            params: "w=1.12u l=130.00n".to_string(),
            width: 1.12e-6,
        }
    }

    #[test]
    fn stack_places_its_switching_device() {
        let stack = Stack {
            channel: Channel::P,
            series: 3,
            switching: 2,
        };
        let probe = Probe::stack(stack, device(Channel::P)).unwrap();
        assert_eq!(probe.label, "p3s2");
        assert_eq!(probe.edge, Edge::Rise);
        let text = probe.lines("o", "in", "out");
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(
            lines[0],
            "Xp3s2_o_0 out 0 p3s2_o_1 vdd sg13_lv_pmos w=1.12u l=130.00n"
        );
        assert_eq!(
            lines[2],
            "Xp3s2_o_2 p3s2_o_2 in vdd vdd sg13_lv_pmos w=1.12u l=130.00n"
        );

        // a device of the other channel, or a switching index past the stack, fails
        assert!(Probe::stack(stack, device(Channel::N)).is_err());
        let past = Stack {
            switching: 3,
            ..stack
        };
        assert!(Probe::stack(past, device(Channel::P)).is_err());
    }

    fn probes() -> Vec<Probe> {
        Edge::BOTH
            .iter()
            .map(|&edge| Probe::cell(nor3(), edge))
            .collect()
    }

    #[test]
    fn figures_of_straight_currents() {
        // rising current falls linearly from 100 uA to 80 uA over the swing, falling is -200 uA
        let out = levels(0.6);
        let rise: Vec<f64> = out.iter().map(|v| 100e-6 - 20e-6 * v / 0.6).collect();
        let fall = vec![-200e-6; out.len()];
        let input = levels(1.2);
        let ramp_rise: Vec<f64> = input.iter().map(|v| 100e-6 * v / 1.2).collect();
        let ramp_fall: Vec<f64> = input.iter().map(|v| -200e-6 * v / 1.2).collect();
        let figures = sweep_figures(
            &sweep(&out, &[rise, fall]),
            &sweep(&input, &[ramp_rise, ramp_fall]),
            &probes(),
            1.2,
        )
        .unwrap();
        assert!((figures[0].rail - 100e-6).abs() < 1e-12);
        assert!((figures[0].swing_ratio() - 0.9).abs() < 1e-9);
        assert!((figures[0].ramp_ratio() - 0.5).abs() < 1e-9);
        assert!((figures[1].rail - 200e-6).abs() < 1e-12);
        assert!((figures[1].swing_ratio() - 1.0).abs() < 1e-9);
    }

    #[test]
    fn network_left_off_fails() {
        // leakage only, as with the switching input left off
        let out = levels(0.6);
        let input = levels(1.2);
        let leak = |count: usize| vec![3e-11; count];
        let error = sweep_figures(
            &sweep(&out, &[leak(out.len()), vec![-1e-4; out.len()]]),
            &sweep(&input, &[leak(input.len()), vec![-1e-4; input.len()]]),
            &probes(),
            1.2,
        )
        .unwrap_err();
        assert!(error.contains("does not conduct"), "{error}");

        // just above and just below the floor
        for (rail, passes) in [(1.01e-6, true), (0.99e-6, false)] {
            let result = sweep_figures(
                &sweep(&out, &[vec![rail; out.len()], vec![-1e-4; out.len()]]),
                &sweep(&input, &[vec![rail; input.len()], vec![-1e-4; input.len()]]),
                &probes(),
                1.2,
            );
            assert_eq!(result.is_ok(), passes, "{rail}");
        }
    }

    #[test]
    fn current_of_the_wrong_sense_fails() {
        let out = levels(0.6);
        let input = levels(1.2);
        let result = sweep_figures(
            &sweep(&out, &[vec![1e-4; out.len()], vec![1e-4; out.len()]]),
            &sweep(&input, &[vec![1e-4; input.len()], vec![1e-4; input.len()]]),
            &probes(),
            1.2,
        );
        assert!(result.is_err());
    }

    #[test]
    fn short_or_disagreeing_sweeps_fail() {
        let out = levels(0.6);
        let input = levels(1.2);
        let flat = |count: usize, value: f64| vec![value; count];

        // an output sweep that stops short of mid-rail
        let short = levels(0.5);
        assert!(sweep_figures(
            &sweep(&short, &[flat(short.len(), 1e-4), flat(short.len(), -1e-4)]),
            &sweep(&input, &[flat(input.len(), 1e-4), flat(input.len(), -1e-4)]),
            &probes(),
            1.2,
        )
        .is_err());

        // the input sweep ends 2% away from the output sweep's rail current
        assert!(sweep_figures(
            &sweep(&out, &[flat(out.len(), 1e-4), flat(out.len(), -1e-4)]),
            &sweep(
                &input,
                &[flat(input.len(), 1.02e-4), flat(input.len(), -1e-4)]
            ),
            &probes(),
            1.2,
        )
        .is_err());
    }

    #[test]
    fn sweep_file_is_read_by_its_names() {
        let names = vec!["i(vso_rise)".to_string(), "i(vso_fall)".to_string()];
        let text = " v-sweep  i(vso_rise)  i(vso_fall)\n 0.0 1e-4 -2e-4\n 5e-3 0.9e-4 -2e-4\n";
        let sweep = parse_sweep(text, &names).unwrap();
        assert_eq!(sweep.level, vec![0.0, 5e-3]);
        assert_eq!(sweep.currents[1], vec![-2e-4, -2e-4]);

        // other names, a garbled row, a row that goes back, no rows and an empty file fail
        let swapped = vec![names[1].clone(), names[0].clone()];
        assert!(parse_sweep(text, &swapped).is_err());
        assert!(parse_sweep(
            " v-sweep i(vso_rise) i(vso_fall)\n 0.0 1e-4\n 5e-3 1e-4 1e-4\n",
            &names
        )
        .is_err());
        assert!(parse_sweep(
            " v-sweep i(vso_rise) i(vso_fall)\n 0.0 1e-4 x\n 5e-3 1e-4 1e-4\n",
            &names
        )
        .is_err());
        assert!(parse_sweep(
            " v-sweep i(vso_rise) i(vso_fall)\n 5e-3 1e-4 1e-4\n 0.0 1e-4 1e-4\n",
            &names
        )
        .is_err());
        assert!(parse_sweep(" v-sweep i(vso_rise) i(vso_fall)\n", &names).is_err());
        assert!(parse_sweep("", &names).is_err());
    }
}
