// Side-input levels that sensitise a path

use std::collections::{BTreeMap, BTreeSet};

use splr::Certificate;

use super::netlist::{Instance, Net, Netlist};
use crate::cells::side_states;
use crate::error::Failure;

/// One cell of a path: the instance and the input pin that the path enters.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Stage {
    pub instance: String,
    pub pin: String,
}

/// A path from an input port bit to an output port bit through cells, as OpenSTA reports it.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct DesignPath {
    pub input: String,
    pub output: String,
    pub stages: Vec<Stage>,
}

impl DesignPath {
    /// Name of the path in reports and pending keys, as `data_3-parity_n`.
    pub fn name(&self) -> String {
        format!(
            "{}-{}",
            super::netlist::spice_name(&self.input),
            super::netlist::spice_name(&self.output)
        )
    }
}

/// The state of one stage's other inputs, and whether its output follows its pin.
#[derive(Debug, Clone, PartialEq)]
pub struct StageState {
    pub instance: String,
    pub pin: String,
    pub levels: Vec<(&'static str, bool)>,
    pub positive: bool,
}

/// Levels of the other inputs, and the path's output rising with its input or not.
#[derive(Debug, Clone, PartialEq)]
pub struct Sensitised {
    pub states: Vec<StageState>,
    pub positive: bool,
}

fn level_text(levels: &BTreeMap<String, bool>) -> String {
    levels
        .iter()
        .map(|(name, level)| format!("{name}={}", u8::from(*level)))
        .collect::<Vec<_>>()
        .join(" ")
}

/// Checks that the other inputs at `levels` sensitise `path` alone.
///
/// With the input low and then high, every net along the path must switch, and every other
/// input of each cell on it must hold its level. Each cell's state is then one of the Boolean-
/// difference states of its pin, as the arcs of the library are.
pub fn sensitise(
    netlist: &Netlist,
    path: &DesignPath,
    levels: &BTreeMap<String, bool>,
) -> Result<Sensitised, Failure> {
    let unlike = |reason: String| {
        Failure::Input(format!(
            "the levels {} do not sensitise the path {} of {}: {reason}",
            level_text(levels),
            path.name(),
            netlist.top
        ))
    };
    if levels.contains_key(&path.input) {
        return Err(Failure::Input(format!(
            "the levels of path {} hold its own input {}",
            path.name(),
            path.input
        )));
    }
    let with_input = |level: bool| {
        let mut all = levels.clone();
        all.insert(path.input.clone(), level);
        netlist.evaluate(&all)
    };
    let (low, high) = (with_input(false)?, with_input(true)?);

    let mut net = netlist.port(&path.input)?;
    let mut states = Vec::with_capacity(path.stages.len());
    for stage in &path.stages {
        let instance = netlist
            .instance(&stage.instance)
            .map_err(|failure| on_path(path, failure))?;
        let pin_net = instance
            .net(&stage.pin)
            .map_err(|failure| on_path(path, failure))?;
        if pin_net != net {
            return Err(Failure::Input(format!(
                "path {}: {}/{} is not on net {}",
                path.name(),
                stage.instance,
                stage.pin,
                netlist.name(net)
            )));
        }
        let output = instance.output();
        if low[&output] == high[&output] {
            return Err(unlike(format!(
                "the output of {} stays at {}",
                stage.instance,
                u8::from(low[&output])
            )));
        }
        let mut sides = Vec::new();
        for &(pin, side) in &instance.pins {
            if pin == instance.cell.output || pin == stage.pin {
                continue;
            }
            if low[&side] != high[&side] {
                return Err(unlike(format!(
                    "{}/{pin} switches with the path's input",
                    stage.instance
                )));
            }
            sides.push((pin, low[&side]));
        }
        let positive = high[&output] == high[&net];
        let known =
            side_states(instance.cell, &stage.pin).map_err(|failure| on_path(path, failure))?;
        if !known.iter().any(|state| state.levels == sides) {
            return Err(unlike(format!(
                "{}/{} has a state that is not one of its Boolean-difference states",
                stage.instance, stage.pin
            )));
        }
        states.push(StageState {
            instance: stage.instance.clone(),
            pin: stage.pin.clone(),
            levels: sides,
            positive,
        });
        net = output;
    }
    if net != netlist.port(&path.output)? {
        return Err(Failure::Input(format!(
            "path {} ends on net {}, not on output {}",
            path.name(),
            netlist.name(net),
            path.output
        )));
    }
    Ok(Sensitised {
        states,
        positive: high[&net],
    })
}

/// One input switching with the other inputs held, and the paths from it that this sensitises.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub input: String,
    pub levels: BTreeMap<String, bool>,
    /// Indexes into the list of paths, with each one's states
    pub paths: Vec<(usize, Sensitised)>,
}

/// Cells in the fan-in cones of the side inputs along a path, by the net that each drives.
fn side_cones<'a>(
    netlist: &'a Netlist,
    path: &DesignPath,
) -> Result<BTreeMap<Net, &'a Instance>, Failure> {
    let drivers: BTreeMap<Net, &Instance> = netlist
        .instances
        .iter()
        .map(|instance| (instance.output(), instance))
        .collect();
    let mut cone = BTreeMap::new();
    let mut open = side_nets(netlist, path)?;
    while let Some(net) = open.pop() {
        let Some(&driver) = drivers.get(&net) else {
            continue;
        };
        if cone.insert(net, driver).is_none() {
            open.extend(
                driver
                    .pins
                    .iter()
                    .filter(|(pin, _)| *pin != driver.cell.output)
                    .map(|(_, net)| *net),
            );
        }
    }
    Ok(cone)
}

/// Nets on the side inputs of each stage along a path.
fn side_nets(netlist: &Netlist, path: &DesignPath) -> Result<Vec<Net>, Failure> {
    let mut nets = Vec::new();
    for stage in &path.stages {
        let instance = netlist.instance(&stage.instance)?;
        for &(pin, net) in &instance.pins {
            if pin != instance.cell.output && pin != stage.pin {
                nets.push(net);
            }
        }
    }
    Ok(nets)
}

/// Input ports that reach a side input along `path`, directly or through the side cones: the
/// only inputs whose levels the path's delay depends on.
pub fn side_ports(netlist: &Netlist, path: &DesignPath) -> Result<BTreeSet<String>, Failure> {
    let mut nets: BTreeSet<Net> = side_nets(netlist, path)?.into_iter().collect();
    for instance in side_cones(netlist, path)?.values() {
        nets.extend(instance.pins.iter().map(|(_, net)| *net));
    }
    Ok(netlist
        .inputs
        .iter()
        .filter(|(_, net)| nets.contains(net))
        .map(|(port, _)| port.clone())
        .collect())
}

/// Whether the side cones of `path` are free of reconvergence at `levels`: no cell in them
/// holds its output while two or more of its inputs switch with the path's input. A side input
/// can then only glitch by coupling, never by a static hazard.
pub fn hazard_free(
    netlist: &Netlist,
    path: &DesignPath,
    levels: &BTreeMap<String, bool>,
) -> Result<bool, Failure> {
    let with_input = |level: bool| {
        let mut all = levels.clone();
        all.insert(path.input.clone(), level);
        netlist.evaluate(&all)
    };
    let (low, high) = (with_input(false)?, with_input(true)?);
    for (net, driver) in side_cones(netlist, path)? {
        let switching = driver
            .pins
            .iter()
            .filter(|(pin, input)| *pin != driver.cell.output && low[input] != high[input])
            .count();
        if low[&net] == high[&net] && switching > 1 {
            return Ok(false);
        }
    }
    Ok(true)
}

/// Puts the path's name in front of a failure's message.
fn on_path(path: &DesignPath, failure: Failure) -> Failure {
    match failure {
        Failure::Input(message) => Failure::Input(format!("path {}: {message}", path.name())),
        Failure::Run(message) => Failure::Run(format!("path {}: {message}", path.name())),
    }
}

/// Clauses over two copies of a netlist, with the path's input low in copy 0 and high in
/// copy 1 and every other input shared.
///
/// Variable 1 is held true, so the constants and the path's input are its literals.
struct Query {
    clauses: Vec<Vec<i32>>,
    variables: i32,
    nets: [BTreeMap<Net, i32>; 2],
    switching: BTreeMap<Net, i32>,
}

impl Query {
    fn new(netlist: &Netlist, input: Net) -> Result<Query, Failure> {
        let mut query = Query {
            clauses: vec![vec![1]],
            variables: 1,
            nets: [
                BTreeMap::from([(Net::Low, -1), (Net::High, 1), (input, -1)]),
                BTreeMap::from([(Net::Low, -1), (Net::High, 1), (input, 1)]),
            ],
            switching: BTreeMap::new(),
        };

        // share the other inputs
        for (_, net) in &netlist.inputs {
            if *net != input {
                let variable = query.variable();
                query.nets[0].insert(*net, variable);
                query.nets[1].insert(*net, variable);
            }
        }

        // give every cell output a variable in each copy
        for instance in &netlist.instances {
            let (low, high) = (query.variable(), query.variable());
            query.nets[0].insert(instance.output(), low);
            query.nets[1].insert(instance.output(), high);
        }
        for instance in &netlist.instances {
            query.tie(instance, 0)?;
            query.tie(instance, 1)?;
        }
        Ok(query)
    }

    fn variable(&mut self) -> i32 {
        self.variables += 1;
        self.variables
    }

    /// Adds a clause for each row of the cell's truth table, tying its output to its inputs.
    fn tie(&mut self, instance: &Instance, copy: usize) -> Result<(), Failure> {
        let inputs: Vec<(&str, i32)> = instance
            .pins
            .iter()
            .filter(|(pin, _)| *pin != instance.cell.output)
            .map(|(pin, net)| (*pin, self.nets[copy][net]))
            .collect();
        let output = self.nets[copy][&instance.output()];
        for row in 0..1usize << inputs.len() {
            let levels: Vec<(&str, bool)> = inputs
                .iter()
                .enumerate()
                .map(|(bit, (pin, _))| (*pin, row >> bit & 1 == 1))
                .collect();
            let mut clause: Vec<i32> = inputs
                .iter()
                .zip(&levels)
                .map(|((_, literal), (_, level))| if *level { -literal } else { *literal })
                .collect();
            let high = instance.function.evaluate(&levels)?;
            clause.push(if high { output } else { -output });
            self.clauses.push(clause);
        }
        Ok(())
    }

    /// Adds the clauses of a stage that the path enters on `net`, and gives the net it drives.
    fn stage(&mut self, netlist: &Netlist, stage: &Stage, net: Net) -> Result<Net, Failure> {
        let instance = netlist.instance(&stage.instance)?;
        if instance.net(&stage.pin)? != net {
            return Err(Failure::Input(format!(
                "{}/{} is not on net {}",
                stage.instance,
                stage.pin,
                netlist.name(net)
            )));
        }

        // hold every side input between the copies
        for &(pin, side) in &instance.pins {
            if pin == instance.cell.output || pin == stage.pin {
                continue;
            }
            let (low, high) = (self.nets[0][&side], self.nets[1][&side]);
            self.clauses.extend([vec![-low, high], vec![low, -high]]);
        }

        // select a Boolean-difference state of the side inputs
        let states = side_states(instance.cell, &stage.pin)?;
        let mut selectors = Vec::with_capacity(states.len());
        for state in &states {
            let selector = self.variable();
            for &(pin, level) in &state.levels {
                let literal = self.nets[0][&instance.net(pin)?];
                self.clauses
                    .push(vec![-selector, if level { literal } else { -literal }]);
            }
            selectors.push(selector);
        }
        self.clauses.push(selectors);

        // switch the output between the copies
        let output = instance.output();
        let (low, high) = (self.nets[0][&output], self.nets[1][&output]);
        self.clauses.extend([vec![low, high], vec![-low, -high]]);
        Ok(output)
    }

    /// A literal that is true where a net differs between the copies.
    fn switches(&mut self, net: Net) -> i32 {
        if let Some(&literal) = self.switching.get(&net) {
            return literal;
        }
        let (low, high) = (self.nets[0][&net], self.nets[1][&net]);
        let literal = self.variable();
        self.clauses.extend([
            vec![-literal, low, high],
            vec![-literal, -low, -high],
            vec![literal, -low, high],
            vec![literal, low, -high],
        ]);
        self.switching.insert(net, literal);
        literal
    }

    /// Forbids reconvergence in the side cones of a path: a cell there holds its output only
    /// while at most one of its inputs switches.
    fn hold_cones(&mut self, netlist: &Netlist, path: &DesignPath) -> Result<(), Failure> {
        for (net, driver) in side_cones(netlist, path)? {
            let inputs: Vec<Net> = driver
                .pins
                .iter()
                .filter(|(pin, _)| *pin != driver.cell.output)
                .map(|(_, input)| *input)
                .collect();
            let output = self.switches(net);
            for (first, a) in inputs.iter().enumerate() {
                for b in &inputs[first + 1..] {
                    let (a, b) = (self.switches(*a), self.switches(*b));
                    self.clauses.push(vec![output, -a, -b]);
                }
            }
        }
        Ok(())
    }

    /// Level of a net of copy 0 in a model.
    fn level(&self, model: &[i32], net: Net) -> bool {
        let literal = self.nets[0][&net];
        // A variable that no clause holds may be left out of the model, and either level serves.
        let index = literal.unsigned_abs() as usize - 1;
        let high = model.get(index).is_some_and(|&found| found > 0);
        high == (literal > 0)
    }
}

/// Solves the clauses of a path, giving a model, or None when no assignment satisfies them.
fn solve(clauses: Vec<Vec<i32>>, path: &DesignPath) -> Result<Option<Vec<i32>>, Failure> {
    // splr itself gives UNSAT for an empty clause or a conflict at the root level
    match Certificate::try_from(clauses) {
        Ok(Certificate::SAT(model)) => Ok(Some(model)),
        Ok(Certificate::UNSAT) => Ok(None),
        Err(error) => Err(Failure::Run(format!(
            "the SAT solver failed on path {}: {error}",
            path.name()
        ))),
    }
}

/// Levels of every input except the path's own that sensitise the path, found by SAT queries,
/// or None when a query proves that no levels do.
///
/// Each query holds two copies of the netlist that share the other inputs, with the path's input
/// low in one and high in the other. Every stage's side inputs must hold one of the Boolean-
/// difference states of its pin in both, and its output must differ. The first query also keeps
/// the cones of the side inputs free of reconvergence (`hazard_free`), and the second, asked
/// only when the first finds nothing, leaves them free. The levels found are checked again by
/// `sensitise`.
pub fn sat_levels(
    netlist: &Netlist,
    path: &DesignPath,
) -> Result<Option<BTreeMap<String, bool>>, Failure> {
    Ok(levels_and_cones(netlist, path)?.map(|(levels, _)| levels))
}

/// Levels of the other inputs by name.
type Levels = BTreeMap<String, bool>;

/// The levels of `sat_levels`, and whether they keep the side cones free of reconvergence.
fn levels_and_cones(
    netlist: &Netlist,
    path: &DesignPath,
) -> Result<Option<(Levels, bool)>, Failure> {
    if let Some(levels) = joint_levels(netlist, &[path], true)? {
        return Ok(Some((levels, true)));
    }
    Ok(joint_levels(netlist, &[path], false)?.map(|levels| (levels, false)))
}

/// Levels that sensitise every one of `paths` at once, all from the same input, by one SAT
/// query, or None when no levels do. With `held_cones` the cones of the paths' side inputs must
/// also be free of reconvergence.
pub fn joint_levels(
    netlist: &Netlist,
    paths: &[&DesignPath],
    held_cones: bool,
) -> Result<Option<BTreeMap<String, bool>>, Failure> {
    let Some(first) = paths.first() else {
        return Err(Failure::Input("a SAT query needs a path".into()));
    };
    if let Some(other) = paths.iter().find(|path| path.input != first.input) {
        return Err(Failure::Input(format!(
            "paths {} and {} start at different inputs",
            first.name(),
            other.name()
        )));
    }
    let Some(&(_, input)) = netlist.inputs.iter().find(|(name, _)| *name == first.input) else {
        return Err(Failure::Input(format!(
            "path {} starts at {}, which is not an input of {}",
            first.name(),
            first.input,
            netlist.top
        )));
    };

    // encode the netlist and each stage of each path
    let mut query = Query::new(netlist, input).map_err(|failure| on_path(first, failure))?;
    for path in paths {
        let mut net = input;
        for stage in &path.stages {
            net = query
                .stage(netlist, stage, net)
                .map_err(|failure| on_path(path, failure))?;
        }
        let output = netlist
            .port(&path.output)
            .map_err(|failure| on_path(path, failure))?;
        if net != output {
            return Err(Failure::Input(format!(
                "path {} ends on net {}, not on output {}",
                path.name(),
                netlist.name(net),
                path.output
            )));
        }
        if held_cones {
            query
                .hold_cones(netlist, path)
                .map_err(|failure| on_path(path, failure))?;
        }
    }

    // solve and read the other inputs
    let Some(model) = solve(std::mem::take(&mut query.clauses), first)? else {
        return Ok(None);
    };
    let levels: BTreeMap<String, bool> = netlist
        .inputs
        .iter()
        .filter(|(name, _)| *name != first.input)
        .map(|(name, net)| (name.clone(), query.level(&model, *net)))
        .collect();

    // confirm by evaluating the netlist
    for path in paths {
        sensitise(netlist, path, &levels).map_err(|failure| {
            Failure::Run(format!(
                "the SAT query of path {} gave the levels {}, which fail to sensitise it: \
                 {failure}",
                path.name(),
                level_text(&levels)
            ))
        })?;
        if held_cones && !hazard_free(netlist, path, &levels)? {
            return Err(Failure::Run(format!(
                "the SAT query of path {} gave the levels {}, under which a cell in the cone of \
                 a side input holds its output while two of its inputs switch",
                path.name(),
                level_text(&levels)
            )));
        }
    }
    Ok(Some(levels))
}

/// Stimuli that sensitise every path, input by input.
///
/// The inputs are taken in port order and their paths in list order. Each stimulus starts from
/// the first path not yet covered, with its side cones free of reconvergence where some levels
/// allow it, and
/// takes in turn every later path of the input that one query can sensitise as strictly
/// together with those already taken. A path that no levels sensitise fails.
pub fn stimuli(netlist: &Netlist, paths: &[DesignPath]) -> Result<Vec<Stimulus>, Failure> {
    if let Some(path) = paths
        .iter()
        .find(|path| !netlist.inputs.iter().any(|(name, _)| *name == path.input))
    {
        return Err(Failure::Input(format!(
            "path {} starts at {}, which is not an input of {}",
            path.name(),
            path.input,
            netlist.top
        )));
    }

    let mut stimuli = Vec::new();
    for (input, _) in &netlist.inputs {
        let mut left: Vec<usize> = (0..paths.len())
            .filter(|&index| paths[index].input == *input)
            .collect();
        while let Some(&first) = left.first() {
            let path = &paths[first];
            let (mut levels, held_cones) = levels_and_cones(netlist, path)?.ok_or_else(|| {
                Failure::Input(format!(
                    "no levels of the other inputs of {} sensitise the path {}",
                    netlist.top,
                    path.name()
                ))
            })?;

            // take each later path that the levels serve, or that one query serves with the
            // rest, as strictly as the first path was taken
            let mut taken = vec![first];
            for &index in &left[1..] {
                let serves = sensitise(netlist, &paths[index], &levels).is_ok()
                    && (!held_cones || hazard_free(netlist, &paths[index], &levels)?);
                if serves {
                    taken.push(index);
                    continue;
                }
                let mut group: Vec<&DesignPath> = taken.iter().map(|&i| &paths[i]).collect();
                group.push(&paths[index]);
                if let Some(joint) = joint_levels(netlist, &group, held_cones)? {
                    levels = joint;
                    taken.push(index);
                }
            }
            let mut covered = Vec::with_capacity(taken.len());
            for &index in &taken {
                covered.push((index, sensitise(netlist, &paths[index], &levels)?));
            }
            left.retain(|index| !taken.contains(index));
            stimuli.push(Stimulus {
                input: input.clone(),
                levels,
                paths: covered,
            });
        }
    }
    Ok(stimuli)
}

/// Stages of a path from words `INSTANCE/PIN`, or None when a word lacks its slash or there is
/// no word.
pub fn read_stages(words: &[&str]) -> Option<Vec<Stage>> {
    words
        .iter()
        .map(|word| {
            word.rsplit_once('/').map(|(instance, pin)| Stage {
                instance: instance.to_string(),
                pin: pin.to_string(),
            })
        })
        .collect::<Option<Vec<Stage>>>()
        .filter(|stages| !stages.is_empty())
}

#[cfg(test)]
mod tests {
    use super::*;

    // a and b into a21oi A1 and A2, c into B1 through an inverter; y = !(a & b | !c)
    const JSON: &str = r#"{"modules": {"small": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "c": {"direction": "input", "bits": [4]},
            "y": {"direction": "output", "bits": [5]}
        },
        "cells": {
            "u1": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [6]}},
            "u2": {"type": "sg13g2_a21oi_1",
                   "connections": {"A1": [2], "A2": [3], "B1": [6], "Y": [5]}}
        },
        "netnames": {}
    }}}"#;

    fn netlist() -> Netlist {
        Netlist::parse(JSON, "small").unwrap()
    }

    fn path(input: &str, stages: &[(&str, &str)]) -> DesignPath {
        path_to(input, "y", stages)
    }

    fn path_to(input: &str, output: &str, stages: &[(&str, &str)]) -> DesignPath {
        DesignPath {
            input: input.to_string(),
            output: output.to_string(),
            stages: stages
                .iter()
                .map(|(instance, pin)| Stage {
                    instance: instance.to_string(),
                    pin: pin.to_string(),
                })
                .collect(),
        }
    }

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(n, l)| (n.to_string(), *l)).collect()
    }

    #[test]
    fn side_ports_reach_the_side_inputs_directly_or_through_cones() {
        let netlist = netlist();
        let names = |ports: BTreeSet<String>| ports.into_iter().collect::<Vec<_>>();

        // a into A1: b on A2 directly, c on B1 through the inverter
        let through_a = path("a", &[("u2", "A1")]);
        assert_eq!(names(side_ports(&netlist, &through_a).unwrap()), ["b", "c"]);

        // c through the inverter into B1: a and b on A1 and A2, and c is not its own side
        let through_c = path("c", &[("u1", "A"), ("u2", "B1")]);
        assert_eq!(names(side_ports(&netlist, &through_c).unwrap()), ["a", "b"]);

        // an input that reaches no side input is left out
        let apart = Netlist::parse(APART, "apart").unwrap();
        let through_a = path("a", &[("u1", "A")]);
        assert_eq!(names(side_ports(&apart, &through_a).unwrap()), ["b"]);

        // a stage off the netlist fails
        assert!(side_ports(&netlist, &path("a", &[("u9", "A")])).is_err());
    }

    // a nand2 of a and b to y, and an inverter of c to z that no path of a touches
    const APART: &str = r#"{"modules": {"apart": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "c": {"direction": "input", "bits": [4]},
            "y": {"direction": "output", "bits": [5]},
            "z": {"direction": "output", "bits": [6]}
        },
        "cells": {
            "u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
            "u2": {"type": "sg13g2_inv_1", "connections": {"A": [4], "Y": [6]}}
        },
        "netnames": {}
    }}}"#;

    #[test]
    fn states_follow_the_boolean_difference() {
        let netlist = netlist();
        let through_c = path("c", &[("u1", "A"), ("u2", "B1")]);
        let found = sensitise(&netlist, &through_c, &levels(&[("a", true), ("b", false)])).unwrap();
        // c high drives B1 low, so y rises: the path is positive through two inversions
        assert!(found.positive);
        assert_eq!(found.states[1].levels, vec![("A1", true), ("A2", false)]);
        assert!(!found.states[1].positive);
    }

    #[test]
    fn a_state_that_blocks_the_path_fails() {
        let netlist = netlist();
        let through_c = path("c", &[("u1", "A"), ("u2", "B1")]);
        let error = sensitise(&netlist, &through_c, &levels(&[("a", true), ("b", true)]))
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("do not sensitise") && error.contains("stays at 0"),
            "{error}"
        );
        let broken = path("c", &[("u2", "B1")]);
        assert!(sensitise(&netlist, &broken, &levels(&[("a", false), ("b", false)])).is_err());
        assert!(sensitise(&netlist, &through_c, &levels(&[("c", false), ("b", false)])).is_err());
    }

    #[test]
    fn stimuli_cover_every_path() {
        let netlist = netlist();
        let paths = vec![
            path("a", &[("u2", "A1")]),
            path("b", &[("u2", "A2")]),
            path("c", &[("u1", "A"), ("u2", "B1")]),
        ];
        let stimuli = stimuli(&netlist, &paths).unwrap();
        assert_eq!(stimuli.len(), 3);
        // a needs b high and B1 low, so c high, and nothing else serves
        assert_eq!(stimuli[0].levels, levels(&[("b", true), ("c", true)]));
        for (index, stimulus) in stimuli.iter().enumerate() {
            assert_eq!(stimulus.paths.len(), 1);
            assert_eq!(stimulus.paths[0].0, index);
            sensitise(&netlist, &paths[index], &stimulus.levels).unwrap();
        }
        let outside = vec![path("q", &[("u2", "A1")])];
        assert!(super::stimuli(&netlist, &outside).is_err());
    }

    // a into nand2 u1 A and, inverted, into its B; b through nand2 u3 A then nand2 u5 A, with
    // x on u3 B and !x on u5 B
    const CLASH: &str = r#"{"modules": {"clash": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [7]},
            "x": {"direction": "input", "bits": [3]},
            "y": {"direction": "output", "bits": [4]},
            "z": {"direction": "output", "bits": [5]}
        },
        "cells": {
            "u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [6], "Y": [4]}},
            "u2": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [6]}},
            "u3": {"type": "sg13g2_nand2_1", "connections": {"A": [7], "B": [3], "Y": [8]}},
            "u4": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [9]}},
            "u5": {"type": "sg13g2_nand2_1", "connections": {"A": [8], "B": [9], "Y": [5]}}
        },
        "netnames": {}
    }}}"#;

    // a into mux2 u1 on both A0 and S, with b on A1
    const SELECT: &str = r#"{"modules": {"select": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "y": {"direction": "output", "bits": [4]}
        },
        "cells": {
            "u1": {"type": "sg13g2_mux2_1",
                   "connections": {"A0": [2], "A1": [3], "S": [2], "X": [4]}}
        },
        "netnames": {}
    }}}"#;

    // a through nand2 u1 A (b on B) then nor3 u2 A (c and d on B and C)
    const SIDES: &str = r#"{"modules": {"sides": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "c": {"direction": "input", "bits": [4]},
            "d": {"direction": "input", "bits": [5]},
            "y": {"direction": "output", "bits": [6]}
        },
        "cells": {
            "u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [7]}},
            "u2": {"type": "sg13g2_nor3_1",
                   "connections": {"A": [7], "B": [4], "C": [5], "Y": [6]}}
        },
        "netnames": {}
    }}}"#;

    // a through nand2 u4 A then nor3 u5 A; the side nets are b xnor d, !(b & c) and the mux
    // of b and e on c, so only b = c = d = 1 and e = 0 sensitise the path
    const RECONVERGE: &str = r#"{"modules": {"reconverge": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "c": {"direction": "input", "bits": [4]},
            "d": {"direction": "input", "bits": [5]},
            "e": {"direction": "input", "bits": [6]},
            "y": {"direction": "output", "bits": [7]}
        },
        "cells": {
            "u1": {"type": "sg13g2_xnor2_1", "connections": {"A": [3], "B": [5], "Y": [8]}},
            "u2": {"type": "sg13g2_nand2_1", "connections": {"A": [3], "B": [4], "Y": [9]}},
            "u3": {"type": "sg13g2_mux2_1",
                   "connections": {"A0": [3], "A1": [6], "S": [4], "X": [10]}},
            "u4": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [8], "Y": [11]}},
            "u5": {"type": "sg13g2_nor3_1",
                   "connections": {"A": [11], "B": [9], "C": [10], "Y": [7]}}
        },
        "netnames": {}
    }}}"#;

    // a into nand2 u1 and u2 with b on B, and into nand2 u4 with !b on B
    const GROUP: &str = r#"{"modules": {"group": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "y": {"direction": "output", "bits": [4]},
            "z": {"direction": "output", "bits": [5]},
            "w": {"direction": "output", "bits": [6]}
        },
        "cells": {
            "u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [4]}},
            "u2": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
            "u3": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [7]}},
            "u4": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [7], "Y": [6]}}
        },
        "netnames": {}
    }}}"#;

    /// A chain of `length` nand2 gates from input a to output y, each with the xnor of its own
    /// inputs p and q on B.
    fn chain(length: usize) -> (Netlist, DesignPath) {
        let mut ports = vec![r#""a": {"direction": "input", "bits": [2]}"#.to_string()];
        let mut cells = Vec::new();
        let mut stages = Vec::new();
        for index in 0..length {
            let (p, q, side, gate) = (1000 + index, 2000 + index, 3000 + index, 4000 + index);
            let from = if index == 0 { 2 } else { gate - 1 };
            ports.push(format!(
                r#""p{index}": {{"direction": "input", "bits": [{p}]}}"#
            ));
            ports.push(format!(
                r#""q{index}": {{"direction": "input", "bits": [{q}]}}"#
            ));
            cells.push(format!(
                r#""x{index}": {{"type": "sg13g2_xnor2_1",
                    "connections": {{"A": [{p}], "B": [{q}], "Y": [{side}]}}}}"#
            ));
            cells.push(format!(
                r#""g{index}": {{"type": "sg13g2_nand2_1",
                    "connections": {{"A": [{from}], "B": [{side}], "Y": [{gate}]}}}}"#
            ));
            stages.push((format!("g{index}"), "A"));
        }
        ports.push(format!(
            r#""y": {{"direction": "output", "bits": [{}]}}"#,
            4000 + length - 1
        ));
        let text = format!(
            r#"{{"modules": {{"chain": {{"ports": {{{}}}, "cells": {{{}}}, "netnames": {{}}}}}}}}"#,
            ports.join(", "),
            cells.join(", ")
        );
        let stages: Vec<(&str, &str)> = stages
            .iter()
            .map(|(instance, pin)| (instance.as_str(), *pin))
            .collect();
        (Netlist::parse(&text, "chain").unwrap(), path("a", &stages))
    }

    #[test]
    fn contradicting_side_conditions_are_proved_false() {
        println!("sensitise: a side input that follows the path's input");
        let netlist = Netlist::parse(CLASH, "clash").unwrap();
        let own = path("a", &[("u1", "A")]);
        assert_eq!(sat_levels(&netlist, &own).unwrap(), None);
        println!("sensitise: two side inputs that need x at 1 and at 0");
        let split = path_to("b", "z", &[("u3", "A"), ("u5", "A")]);
        assert_eq!(sat_levels(&netlist, &split).unwrap(), None);
        for x in [false, true] {
            let levels = levels(&[("a", false), ("x", x)]);
            assert!(sensitise(&netlist, &split, &levels).is_err());
        }

        // with b high the output switches, but through S as well as A0
        println!("sensitise: a select pin that follows the path's input");
        let netlist = Netlist::parse(SELECT, "select").unwrap();
        let both = path("a", &[("u1", "A0")]);
        assert_eq!(sat_levels(&netlist, &both).unwrap(), None);
    }

    #[test]
    fn side_inputs_get_both_levels() {
        println!("sensitise: nand2 B at 1, then nor3 B and C at 0");
        let netlist = Netlist::parse(SIDES, "sides").unwrap();
        let through = path("a", &[("u1", "A"), ("u2", "A")]);
        let found = sat_levels(&netlist, &through).unwrap().unwrap();
        assert_eq!(found, levels(&[("b", true), ("c", false), ("d", false)]));
    }

    #[test]
    fn reconvergent_path_finds_its_one_assignment() {
        println!("sensitise: reconvergent side nets with one assignment");
        let netlist = Netlist::parse(RECONVERGE, "reconverge").unwrap();
        let through = path("a", &[("u4", "A"), ("u5", "A")]);
        let found = sat_levels(&netlist, &through).unwrap().unwrap();
        let only = levels(&[("b", true), ("c", true), ("d", true), ("e", false)]);
        assert_eq!(found, only);
        let states = sensitise(&netlist, &through, &found).unwrap();
        assert_eq!(states.states[1].levels, vec![("B", false), ("C", false)]);
        assert!(states.positive);
    }

    #[test]
    fn broken_paths_and_netlists_fail() {
        println!("sensitise: stages off the netlist");
        let netlist = Netlist::parse(SIDES, "sides").unwrap();
        let broken = [
            (path("a", &[("u9", "A"), ("u2", "A")]), "no instance u9"),
            (path("a", &[("u1", "Q"), ("u2", "A")]), "has no pin Q"),
            (path("a", &[("u1", "A"), ("u2", "B")]), "is not on net"),
            (path("a", &[("u1", "A")]), "not on output y"),
            (path("y", &[("u2", "A")]), "not an input"),
        ];
        for (broken, reason) in &broken {
            let error = sat_levels(&netlist, broken).unwrap_err();
            let text = error.to_string();
            assert!(matches!(error, Failure::Input(_)), "{text}");
            assert!(text.contains("a-y") || text.contains("y-y"), "{text}");
            assert!(text.contains(reason), "{text}");
        }
        let held = levels(&[("b", true), ("c", false), ("d", false)]);
        let error = sensitise(&netlist, &broken[0].0, &held)
            .unwrap_err()
            .to_string();
        assert!(
            error.contains("path a-y") && error.contains("u9"),
            "{error}"
        );

        println!("sensitise: garbled and missing netlists");
        assert!(Netlist::parse(&SIDES[..SIDES.len() / 2], "sides").is_err());
        assert!(Netlist::parse(&SIDES.replace(r#""C": [5]"#, r#""Q": [5]"#), "sides").is_err());
        let missing = std::path::Path::new("tests/cases/no_such_design.json");
        let error = Netlist::read(missing, "sides").unwrap_err().to_string();
        assert!(error.contains("no_such_design.json"), "{error}");
    }

    #[test]
    fn solver_edge_cases_are_told_apart() {
        println!("sensitise: empty clause, root conflict and a bad literal");
        let named = path("a", &[("u1", "A")]);
        assert_eq!(solve(vec![vec![]], &named).unwrap(), None);
        assert_eq!(solve(vec![vec![1], vec![-1]], &named).unwrap(), None);
        assert_eq!(
            solve(vec![vec![1], vec![-1, 2], vec![-2]], &named).unwrap(),
            None
        );
        assert_eq!(
            solve(vec![vec![1], vec![-2]], &named).unwrap(),
            Some(vec![1, -2])
        );
        let error = solve(vec![vec![1, 0]], &named).unwrap_err();
        assert!(
            matches!(&error, Failure::Run(text) if text.contains("a-y")),
            "{error}"
        );
    }

    #[test]
    fn stimuli_group_the_paths_that_share_levels() {
        println!("sensitise: two paths of a on one stimulus, then a conflict");
        let netlist = Netlist::parse(GROUP, "group").unwrap();
        let both = vec![
            path_to("a", "y", &[("u1", "A")]),
            path_to("a", "z", &[("u2", "A")]),
        ];
        let found = stimuli(&netlist, &both).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].levels, levels(&[("b", true)]));
        let indexes: Vec<usize> = found[0].paths.iter().map(|(index, _)| *index).collect();
        assert_eq!(indexes, [0, 1]);

        let conflict = vec![
            path_to("a", "y", &[("u1", "A")]),
            path_to("a", "w", &[("u4", "A")]),
            path_to("a", "z", &[("u2", "A")]),
        ];
        let found = stimuli(&netlist, &conflict).unwrap();
        assert_eq!(found.len(), 2);
        let indexes: Vec<usize> = found[0].paths.iter().map(|(index, _)| *index).collect();
        assert_eq!(indexes, [0, 2]);
        assert_eq!(found[1].levels, levels(&[("b", false)]));
        assert_eq!(found[1].paths[0].0, 1);
    }

    #[test]
    fn stimuli_have_no_cap_on_inputs() {
        println!("sensitise: a chain of 20 gates with 41 inputs");
        let (netlist, through) = chain(20);
        assert_eq!(netlist.inputs.len(), 41);
        let found = stimuli(&netlist, std::slice::from_ref(&through)).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].levels.len(), 40);
        for index in 0..20 {
            let level = |name: &str| found[0].levels[&format!("{name}{index}")];
            assert_eq!(level("p"), level("q"), "side {index}");
        }
        sensitise(&netlist, &through, &found[0].levels).unwrap();
    }

    #[test]
    fn stimuli_fail_on_a_path_that_nothing_sensitises() {
        println!("sensitise: stimuli for a path proved false");
        let netlist = Netlist::parse(CLASH, "clash").unwrap();
        let paths = vec![
            path("a", &[("u1", "A")]),
            path_to("b", "z", &[("u3", "A"), ("u5", "A")]),
        ];
        let error = stimuli(&netlist, &paths[1..]).unwrap_err();
        let text = error.to_string();
        assert!(matches!(error, Failure::Input(_)), "{text}");
        assert!(text.contains("b-z") && text.contains("no levels"), "{text}");
        let error = stimuli(&netlist, &paths).unwrap_err().to_string();
        assert!(error.contains("a-y"), "{error}");
    }

    // a into nand2 u1/A to y, whose B comes from a cone that reads a twice: n1 = !(a & c),
    // n2 = !(!a & d) and h = !(n1 & n2). With `gated` B = !(h & e), else B = h.
    fn reconvergent(gated: bool) -> Netlist {
        let side = if gated {
            r#""u5": {"type": "sg13g2_nand2_1", "connections": {"A": [10], "B": [5], "Y": [11]}},"#
        } else {
            ""
        };
        let (b_net, e_port) = if gated {
            (11, r#""e": {"direction": "input", "bits": [5]},"#)
        } else {
            (10, "")
        };
        let text = format!(
            r#"{{"modules": {{"cone": {{
            "ports": {{
                "a": {{"direction": "input", "bits": [2]}},
                "c": {{"direction": "input", "bits": [3]}},
                "d": {{"direction": "input", "bits": [4]}},
                {e_port}
                "y": {{"direction": "output", "bits": [6]}}
            }},
            "cells": {{
                "u0": {{"type": "sg13g2_inv_1", "connections": {{"A": [2], "Y": [7]}}}},
                "u2": {{"type": "sg13g2_nand2_1", "connections": {{"A": [2], "B": [3], "Y": [8]}}}},
                "u3": {{"type": "sg13g2_nand2_1", "connections": {{"A": [7], "B": [4], "Y": [9]}}}},
                "u4": {{"type": "sg13g2_nand2_1", "connections": {{"A": [8], "B": [9], "Y": [10]}}}},
                {side}
                "u1": {{"type": "sg13g2_nand2_1", "connections": {{"A": [2], "B": [{b_net}], "Y": [6]}}}}
            }},
            "netnames": {{}}
        }}}}}}"#
        );
        Netlist::parse(&text, "cone").unwrap()
    }

    #[test]
    fn levels_keep_the_side_cones_free_of_reconvergence_where_they_can() {
        println!("sensitise: a to y with a side cone that reads a twice");
        let path = DesignPath {
            input: "a".to_string(),
            output: "y".to_string(),
            stages: vec![Stage {
                instance: "u1".to_string(),
                pin: "A".to_string(),
            }],
        };

        // c = d = 1 holds B high with n1 and n2 both switching, and e = 0 is a quiet way
        let gated = reconvergent(true);
        let hazard = levels(&[("c", true), ("d", true), ("e", false)]);
        assert!(sensitise(&gated, &path, &hazard).is_ok());
        assert!(!hazard_free(&gated, &path, &hazard).unwrap());
        let found = sat_levels(&gated, &path).unwrap().unwrap();
        println!("sensitise: gated cone at {}", level_text(&found));
        assert!(hazard_free(&gated, &path, &found).unwrap());
        assert_ne!(found, hazard);

        // without the gate only c = d = 1 holds B, so those levels are taken all the same
        let plain = reconvergent(false);
        assert!(joint_levels(&plain, &[&path], true).unwrap().is_none());
        let found = sat_levels(&plain, &path).unwrap().unwrap();
        println!("sensitise: plain cone at {}", level_text(&found));
        assert_eq!(found, levels(&[("c", true), ("d", true)]));
        assert!(!hazard_free(&plain, &path, &found).unwrap());
    }
}
