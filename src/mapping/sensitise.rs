// Side-input levels that sensitise a path

use std::collections::BTreeMap;

use super::netlist::Netlist;
use crate::cells::side_states;
use crate::error::Failure;

/// Most inputs of a design whose levels are tried one assignment at a time.
pub const MOST_INPUTS: usize = 16;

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
        let instance = netlist.instance(&stage.instance)?;
        if instance.net(&stage.pin)? != net {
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
        let known = side_states(instance.cell, &stage.pin)?;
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

/// Stimuli that sensitise every path, input by input.
///
/// The other inputs are tried in binary counting order, the first input of the port list the
/// most significant, and each stimulus takes the first assignment that sensitises the most of
/// the input's paths not yet covered. A path that no assignment sensitises fails.
pub fn stimuli(netlist: &Netlist, paths: &[DesignPath]) -> Result<Vec<Stimulus>, Failure> {
    let names: Vec<&String> = netlist.inputs.iter().map(|(name, _)| name).collect();
    if names.len() > MOST_INPUTS {
        return Err(Failure::Input(format!(
            "{} has {} inputs, more than the {MOST_INPUTS} whose levels are tried one by one",
            netlist.top,
            names.len()
        )));
    }
    if let Some(path) = paths.iter().find(|path| !names.contains(&&path.input)) {
        return Err(Failure::Input(format!(
            "path {} starts at {}, which is not an input of {}",
            path.name(),
            path.input,
            netlist.top
        )));
    }

    let mut stimuli = Vec::new();
    for input in &names {
        let mut left: Vec<usize> = (0..paths.len())
            .filter(|&index| &paths[index].input == *input)
            .collect();
        let others: Vec<&String> = names.iter().copied().filter(|name| name != input).collect();
        while !left.is_empty() {
            let mut best: Option<Stimulus> = None;
            for index in 0..1usize << others.len() {
                let levels: BTreeMap<String, bool> = others
                    .iter()
                    .enumerate()
                    .map(|(bit, name)| {
                        let shift = others.len() - 1 - bit;
                        ((*name).clone(), index >> shift & 1 == 1)
                    })
                    .collect();
                let covered: Vec<(usize, Sensitised)> = left
                    .iter()
                    .filter_map(|&path| {
                        sensitise(netlist, &paths[path], &levels)
                            .ok()
                            .map(|states| (path, states))
                    })
                    .collect();
                if covered.len() > best.as_ref().map_or(0, |best| best.paths.len()) {
                    best = Some(Stimulus {
                        input: (*input).clone(),
                        levels,
                        paths: covered,
                    });
                }
            }
            let Some(best) = best else {
                let names: Vec<String> = left.iter().map(|&path| paths[path].name()).collect();
                return Err(Failure::Input(format!(
                    "no level of the other inputs of {} sensitises the path {} alone",
                    netlist.top,
                    names.join(", ")
                )));
            };
            left.retain(|path| !best.paths.iter().any(|(covered, _)| covered == path));
            stimuli.push(best);
        }
    }
    Ok(stimuli)
}

/// Reads the paths that the design's OpenSTA session lists, one per line:
/// `INPUT OUTPUT INSTANCE/PIN ...` from the input to the output.
pub fn read_paths(text: &str) -> Result<Vec<DesignPath>, Failure> {
    let mut paths = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        let garbled = || {
            Failure::Input(format!(
                "line {} of the path list is garbled: '{line}'",
                number + 1
            ))
        };
        let [input, output, stages @ ..] = words.as_slice() else {
            return Err(garbled());
        };
        let stages = stages
            .iter()
            .map(|word| {
                word.rsplit_once('/').map(|(instance, pin)| Stage {
                    instance: instance.to_string(),
                    pin: pin.to_string(),
                })
            })
            .collect::<Option<Vec<Stage>>>()
            .filter(|stages| !stages.is_empty())
            .ok_or_else(garbled)?;
        let path = DesignPath {
            input: input.to_string(),
            output: output.to_string(),
            stages,
        };
        if paths
            .iter()
            .any(|known: &DesignPath| known.name() == path.name())
        {
            return Err(Failure::Input(format!(
                "the path list gives {} twice",
                path.name()
            )));
        }
        paths.push(path);
    }
    if paths.is_empty() {
        return Err(Failure::Input("the path list holds no path".into()));
    }
    Ok(paths)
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
        DesignPath {
            input: input.to_string(),
            output: "y".to_string(),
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
        // a needs b high and B1 low, so c high; the first such assignment in counting order
        assert_eq!(stimuli[0].levels, levels(&[("b", true), ("c", true)]));
        // c's first assignment with A1 & A2 low is a = b = 0
        assert_eq!(stimuli[2].levels, levels(&[("a", false), ("b", false)]));
        let outside = vec![path("q", &[("u2", "A1")])];
        assert!(super::stimuli(&netlist, &outside).is_err());
    }

    #[test]
    fn path_lists_read_and_garbled_ones_fail() {
        let paths = read_paths("c y u1/A u2/B1\n\na y u2/A1\n").unwrap();
        assert_eq!(paths.len(), 2);
        assert_eq!(paths[0].stages[1].pin, "B1");
        assert_eq!(paths[0].name(), "c-y");
        for text in ["", "c y\n", "c y u1A\n", "a y u2/A1\na y u2/A1\n"] {
            assert!(read_paths(text).is_err(), "{text:?}");
        }
    }
}
