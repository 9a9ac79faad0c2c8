// Mapped netlist of a design

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use serde_json::Value;

use crate::cells::Function;
use crate::drivers::{library_cell, DriverCell};
use crate::error::Failure;

/// A net of the netlist: a bit of Yosys's netlist, or a constant.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Net {
    Bit(u64),
    Low,
    High,
}

/// One cell instance, with each signal pin on its net.
#[derive(Debug, Clone)]
pub struct Instance {
    pub name: String,
    pub cell: &'static DriverCell,
    pub function: Function,
    /// Every signal pin of the cell in the kit's port order
    pub pins: Vec<(&'static str, Net)>,
}

impl Instance {
    pub fn net(&self, pin: &str) -> Result<Net, Failure> {
        self.pins
            .iter()
            .find(|(name, _)| *name == pin)
            .map(|(_, net)| *net)
            .ok_or_else(|| {
                Failure::Input(format!(
                    "{} ({}) has no pin {pin}",
                    self.name, self.cell.name
                ))
            })
    }

    pub fn output(&self) -> Net {
        self.pins
            .iter()
            .find(|(pin, _)| *pin == self.cell.output)
            .map(|(_, net)| *net)
            .expect("every instance is read with its output")
    }
}

/// A combinational netlist of the library's cells.
#[derive(Debug, Clone)]
pub struct Netlist {
    pub top: String,
    /// Input and output port bits in the order of the ports, as OpenSTA names them
    pub inputs: Vec<(String, Net)>,
    pub outputs: Vec<(String, Net)>,
    pub instances: Vec<Instance>,
    names: BTreeMap<Net, String>,
}

/// Levels of every net, by net.
pub type Levels = BTreeMap<Net, bool>;

fn json_error(path: &Path, reason: String) -> Failure {
    Failure::Input(format!("Yosys netlist {}: {reason}", path.display()))
}

/// Name of one bit of a port or wire as Verilog writes it: `data[3]`, or `flag` for one bit.
fn bit_name(name: &str, width: usize, index: usize, offset: i64, upto: bool) -> String {
    if width == 1 {
        return name.to_string();
    }
    let bit = if upto {
        offset + (width - 1 - index) as i64
    } else {
        offset + index as i64
    };
    format!("{name}[{bit}]")
}

fn bits(value: &Value) -> Option<Vec<Net>> {
    value
        .as_array()?
        .iter()
        .map(|bit| match bit {
            Value::Number(number) => number.as_u64().map(Net::Bit),
            Value::String(text) if text == "0" => Some(Net::Low),
            Value::String(text) if text == "1" => Some(Net::High),
            _ => None,
        })
        .collect()
}

impl Netlist {
    /// Reads module `top` of a netlist that Yosys wrote with `write_json`.
    pub fn read(path: &Path, top: &str) -> Result<Netlist, Failure> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Failure::Input(format!("can't read {}: {e}", path.display())))?;
        Netlist::parse(&text, top).map_err(|reason| json_error(path, reason))
    }

    /// Reads module `top` from the text of a JSON netlist.
    pub fn parse(text: &str, top: &str) -> Result<Netlist, String> {
        let json: Value = serde_json::from_str(text).map_err(|e| e.to_string())?;
        let module = json
            .get("modules")
            .and_then(|modules| modules.get(top))
            .ok_or_else(|| format!("it holds no module {top}"))?;
        Netlist::from_module(module, top)
    }

    fn from_module(module: &Value, top: &str) -> Result<Netlist, String> {
        let attributes = |value: &Value| {
            let offset = value.get("offset").and_then(Value::as_i64).unwrap_or(0);
            let upto = value.get("upto").and_then(Value::as_u64) == Some(1);
            (offset, upto)
        };

        // port bits
        let ports = module
            .get("ports")
            .and_then(Value::as_object)
            .ok_or("the module has no ports")?;
        let mut names = BTreeMap::new();
        let (mut inputs, mut outputs) = (Vec::new(), Vec::new());
        for (name, port) in ports {
            let port_bits = port
                .get("bits")
                .and_then(bits)
                .ok_or(format!("port {name} has garbled bits"))?;
            let (offset, upto) = attributes(port);
            let list = match port.get("direction").and_then(Value::as_str) {
                Some("input") => &mut inputs,
                Some("output") => &mut outputs,
                other => return Err(format!("port {name} has direction {other:?}")),
            };
            for (index, net) in port_bits.iter().enumerate() {
                let bit = bit_name(name, port_bits.len(), index, offset, upto);
                if let Net::Bit(_) = net {
                    names.entry(*net).or_insert_with(|| bit.clone());
                }
                list.push((bit, *net));
            }
        }

        // public wire names for the remaining bits
        if let Some(wires) = module.get("netnames").and_then(Value::as_object) {
            for (name, wire) in wires {
                let hidden = wire.get("hide_name").and_then(Value::as_u64) == Some(1);
                let Some(wire_bits) = wire.get("bits").and_then(bits) else {
                    return Err(format!("wire {name} has garbled bits"));
                };
                if hidden || name.starts_with('$') {
                    continue;
                }
                let (offset, upto) = attributes(wire);
                for (index, net) in wire_bits.iter().enumerate() {
                    if let Net::Bit(_) = net {
                        names.entry(*net).or_insert_with(|| {
                            bit_name(name, wire_bits.len(), index, offset, upto)
                        });
                    }
                }
            }
        }

        // instances
        let cells = module
            .get("cells")
            .and_then(Value::as_object)
            .ok_or("the module has no cells")?;
        let mut instances = Vec::new();
        for (name, cell) in cells {
            let kind = cell
                .get("type")
                .and_then(Value::as_str)
                .ok_or(format!("instance {name} has no type"))?;
            let library = library_cell(kind)
                .map_err(|_| format!("instance {name} is of the unknown cell {kind}"))?;
            let function = Function::parse(library.function).map_err(|e| e.to_string())?;
            let connections = cell
                .get("connections")
                .and_then(Value::as_object)
                .ok_or(format!("instance {name} has no connections"))?;
            let mut pins = Vec::new();
            for &port in library.ports {
                if port == "VDD" || port == "VSS" {
                    continue;
                }
                let net = match connections.get(port).and_then(bits).as_deref() {
                    Some([net]) => *net,
                    Some(_) => return Err(format!("pin {port} of instance {name} is garbled")),
                    None => return Err(format!("pin {port} of instance {name} is not connected")),
                };
                pins.push((port, net));
            }
            if let Some(extra) = connections
                .keys()
                .find(|pin| !pins.iter().any(|(port, _)| port == pin))
            {
                return Err(format!(
                    "instance {name} connects {extra}, which {kind} does not have"
                ));
            }
            instances.push(Instance {
                name: name.clone(),
                cell: library,
                function,
                pins,
            });
        }

        let netlist = Netlist {
            top: top.to_string(),
            inputs,
            outputs,
            instances,
            names,
        };
        netlist.check_connections()?;
        netlist.order().map_err(|e| e.to_string())?;
        Ok(netlist)
    }

    /// Verilog name of a net: its port bit, its wire, or `n` and its bit.
    pub fn name(&self, net: Net) -> String {
        match net {
            Net::Low => "1'b0".to_string(),
            Net::High => "1'b1".to_string(),
            Net::Bit(bit) => self
                .names
                .get(&net)
                .cloned()
                .unwrap_or_else(|| format!("n{bit}")),
        }
    }

    /// SPICE node of a net: the Verilog name with `[3]` written as `_3`, and the rails for
    /// constants.
    pub fn node(&self, net: Net) -> String {
        match net {
            Net::Low => "0".to_string(),
            Net::High => "vdd".to_string(),
            Net::Bit(_) => spice_name(&self.name(net)),
        }
    }

    /// The net of an input or output port bit, by its Verilog name.
    pub fn port(&self, name: &str) -> Result<Net, Failure> {
        self.inputs
            .iter()
            .chain(&self.outputs)
            .find(|(port, _)| port == name)
            .map(|(_, net)| *net)
            .ok_or_else(|| Failure::Input(format!("{} has no port {name}", self.top)))
    }

    pub fn instance(&self, name: &str) -> Result<&Instance, Failure> {
        self.instances
            .iter()
            .find(|instance| instance.name == name)
            .ok_or_else(|| Failure::Input(format!("{} has no instance {name}", self.top)))
    }

    /// Every port is a net of its own, every net has one driver and is read, and every output
    /// is driven.
    fn check_connections(&self) -> Result<(), String> {
        let mut seen = BTreeMap::new();
        for (name, net) in self.inputs.iter().chain(&self.outputs) {
            if let Some(other) = seen.insert(*net, name) {
                return Err(format!("ports {other} and {name} are the same net"));
            }
        }
        let mut drivers: BTreeMap<Net, Vec<String>> = BTreeMap::new();
        let mut readers: BTreeMap<Net, usize> = BTreeMap::new();
        for (name, net) in &self.inputs {
            drivers
                .entry(*net)
                .or_default()
                .push(format!("input {name}"));
        }
        for instance in &self.instances {
            for (pin, net) in &instance.pins {
                if *pin == instance.cell.output {
                    drivers
                        .entry(*net)
                        .or_default()
                        .push(format!("{}/{pin}", instance.name));
                } else {
                    *readers.entry(*net).or_default() += 1;
                }
            }
        }
        for (_, net) in &self.outputs {
            *readers.entry(*net).or_default() += 1;
        }
        for (net, driving) in &drivers {
            if matches!(net, Net::Low | Net::High) {
                return Err(format!("{} drives a constant", driving.join(" and ")));
            }
            if driving.len() > 1 {
                return Err(format!(
                    "net {} has {} drivers ({})",
                    self.name(*net),
                    driving.len(),
                    driving.join(", ")
                ));
            }
            if !readers.contains_key(net) {
                return Err(format!(
                    "net {} is dangling: {} drives it and nothing reads it",
                    self.name(*net),
                    driving[0]
                ));
            }
        }
        if let Some(net) = readers
            .keys()
            .find(|net| matches!(net, Net::Bit(_)) && !drivers.contains_key(net))
        {
            return Err(format!(
                "net {} is dangling: it is read and nothing drives it",
                self.name(*net)
            ));
        }
        Ok(())
    }

    /// Instances in an order in which each one's inputs are known before it.
    fn order(&self) -> Result<Vec<usize>, Failure> {
        let mut known: BTreeSet<Net> = self.inputs.iter().map(|(_, net)| *net).collect();
        known.extend([Net::Low, Net::High]);
        let mut order = Vec::with_capacity(self.instances.len());
        let mut left: Vec<usize> = (0..self.instances.len()).collect();
        while !left.is_empty() {
            let ready: Vec<usize> = left
                .iter()
                .copied()
                .filter(|&index| {
                    let instance = &self.instances[index];
                    instance
                        .pins
                        .iter()
                        .all(|(pin, net)| *pin == instance.cell.output || known.contains(net))
                })
                .collect();
            if ready.is_empty() {
                return Err(Failure::Input(format!(
                    "{} has a combinational loop through {}",
                    self.top, self.instances[left[0]].name
                )));
            }
            for index in ready {
                known.insert(self.instances[index].output());
                order.push(index);
            }
            left.retain(|index| !order.contains(index));
        }
        Ok(order)
    }

    /// Level of every net with each input port bit at its level, by the cells' functions.
    pub fn evaluate(&self, inputs: &BTreeMap<String, bool>) -> Result<Levels, Failure> {
        let mut levels = Levels::from([(Net::Low, false), (Net::High, true)]);
        for (name, net) in &self.inputs {
            let level = inputs.get(name).ok_or_else(|| {
                Failure::Input(format!("input {name} of {} has no level", self.top))
            })?;
            levels.insert(*net, *level);
        }
        if let Some(name) = inputs
            .keys()
            .find(|name| !self.inputs.iter().any(|(port, _)| port == *name))
        {
            return Err(Failure::Input(format!("{} has no input {name}", self.top)));
        }
        for index in self.order()? {
            let instance = &self.instances[index];
            let pins: Vec<(&str, bool)> = instance
                .pins
                .iter()
                .filter(|(pin, _)| *pin != instance.cell.output)
                .map(|(pin, net)| (*pin, levels[net]))
                .collect();
            let value = instance.function.evaluate(&pins)?;
            levels.insert(instance.output(), value);
        }
        Ok(levels)
    }

    /// The netlist as a SPICE subcircuit of the kit's cells, with the ports in order and the
    /// supply last.
    pub fn spice(&self) -> String {
        let ports: Vec<String> = self
            .inputs
            .iter()
            .chain(&self.outputs)
            .map(|(_, net)| self.node(*net))
            .collect();
        let mut text = format!(".subckt {} {} vdd\n", self.top, ports.join(" "));
        for instance in &self.instances {
            let line = instance.cell.instance_on(
                &spice_name(&instance.name),
                |port| self.node(instance.net(port).expect("pins come from the ports")),
                1,
            );
            writeln!(text, "{line}").unwrap();
        }
        writeln!(text, ".ends {}", self.top).unwrap();
        text
    }
}

/// A SPICE node or instance name from a Verilog one: `data[3]` as `data_3`.
pub fn spice_name(name: &str) -> String {
    name.trim_start_matches('\\')
        .replace('[', "_")
        .replace(']', "")
}

/// Checks a subcircuit written by `Netlist::spice`: every node other than the supplies must
/// reach two pins or more, counting the subcircuit's ports.
pub fn check_spice(text: &str) -> Result<(), Failure> {
    let mut lines = text
        .lines()
        .map(str::trim)
        .filter(|line| !line.is_empty() && !line.starts_with('*'));
    let header = lines
        .next()
        .filter(|line| line.to_ascii_lowercase().starts_with(".subckt "))
        .ok_or_else(|| Failure::Input("the design's SPICE netlist has no .subckt line".into()))?;
    let mut words = header.split_whitespace().skip(1);
    let name = words
        .next()
        .ok_or_else(|| Failure::Input("the .subckt line names no subcircuit".into()))?;
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for port in words {
        *count.entry(port.to_ascii_lowercase()).or_default() += 1;
    }
    let mut ended = false;
    for line in lines {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".ends") {
            ended = true;
            break;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if !lower.starts_with('x') || words.len() < 3 {
            return Err(Failure::Input(format!(
                "line '{line}' of subcircuit {name} is not a cell instance"
            )));
        }
        for node in &words[1..words.len() - 1] {
            *count.entry(node.to_ascii_lowercase()).or_default() += 1;
        }
    }
    if !ended {
        return Err(Failure::Input(format!("subcircuit {name} has no .ends")));
    }
    let dangling: Vec<&str> = count
        .iter()
        .filter(|(node, &uses)| uses < 2 && node.as_str() != "vdd" && node.as_str() != "0")
        .map(|(node, _)| node.as_str())
        .collect();
    if !dangling.is_empty() {
        return Err(Failure::Input(format!(
            "subcircuit {name} has dangling nets, each on one pin only: {}",
            dangling.join(", ")
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // A nand2 into an inverter and a buffer: y = !(a & b), z = a & b.
    const JSON: &str = r#"{"modules": {"pair": {
        "ports": {
            "a": {"direction": "input", "bits": [2]},
            "b": {"direction": "input", "bits": [3]},
            "y": {"direction": "output", "bits": [4]},
            "z": {"direction": "output", "bits": [6]}
        },
        "cells": {
            "_1_": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
            "_2_": {"type": "sg13g2_buf_1", "connections": {"A": [5], "X": [4]}},
            "_3_": {"type": "sg13g2_inv_1", "connections": {"A": [5], "Y": [6]}}
        },
        "netnames": {
            "inner": {"hide_name": 0, "bits": [5]},
            "$abc$7": {"hide_name": 1, "bits": [5]}
        }
    }}}"#;

    fn module(text: &str) -> Result<Netlist, String> {
        Netlist::parse(text, "pair")
    }

    fn levels(a: bool, b: bool) -> BTreeMap<String, bool> {
        BTreeMap::from([("a".to_string(), a), ("b".to_string(), b)])
    }

    #[test]
    fn netlist_reads_and_evaluates() {
        let netlist = module(JSON).unwrap();
        assert_eq!(netlist.instances.len(), 3);
        assert_eq!(netlist.name(Net::Bit(5)), "inner");
        for (a, b) in [(false, false), (false, true), (true, false), (true, true)] {
            let levels = netlist.evaluate(&levels(a, b)).unwrap();
            assert_eq!(levels[&netlist.port("y").unwrap()], !(a && b));
            assert_eq!(levels[&netlist.port("z").unwrap()], a && b);
        }
        assert!(netlist
            .evaluate(&BTreeMap::from([("a".to_string(), true)]))
            .is_err());
    }

    #[test]
    fn spice_follows_the_kit_port_order() {
        let text = module(JSON).unwrap().spice();
        assert!(text.starts_with(".subckt pair a b y z vdd\n"), "{text}");
        assert!(
            text.contains("X_1_ inner a b vdd 0 sg13g2_nand2_1\n"),
            "{text}"
        );
        assert!(text.contains("X_2_ y inner vdd 0 sg13g2_buf_1\n"), "{text}");
        check_spice(&text).unwrap();
    }

    #[test]
    fn unknown_cell_fails() {
        let text = JSON.replace("sg13g2_buf_1", "nokit_buf_1");
        let error = module(&text).unwrap_err();
        assert!(error.contains("unknown cell nokit_buf_1"), "{error}");
    }

    #[test]
    fn dangling_or_doubly_driven_nets_fail() {
        // the inverter's output goes nowhere
        let text = JSON.replace(r#""Y": [6]"#, r#""Y": [7]"#);
        let error = module(&text).unwrap_err();
        assert!(error.contains("dangling"), "{error}");
        // the buffer reads a net that nothing drives
        let text = JSON.replace(r#""A": [5], "X""#, r#""A": [8], "X""#);
        let error = module(&text).unwrap_err();
        assert!(error.contains("nothing drives it"), "{error}");
        let text = JSON.replace(r#""Y": [6]"#, r#""Y": [4]"#);
        let error = module(&text).unwrap_err();
        assert!(error.contains("2 drivers"), "{error}");
    }

    #[test]
    fn garbled_netlists_fail() {
        for (from, to) in [
            (r#""A": [2], "B": [3]"#, r#""A": [2]"#),
            (r#""B": [3], "Y": [5]"#, r#""B": [3, 9], "Y": [5]"#),
            (
                r#""direction": "input", "bits": [2]"#,
                r#""direction": "inout", "bits": [2]"#,
            ),
            (r#""bits": [3]"#, r#""bits": ["x"]"#),
            (r#""Y": [5]}"#, r#""Y": [5], "C": [2]}"#),
        ] {
            assert!(JSON.contains(from), "{from}");
            assert!(module(&JSON.replace(from, to)).is_err(), "{to}");
        }
        let missing = Path::new("tests/cases/no_such_netlist.json");
        assert!(Netlist::read(missing, "pair").is_err());
    }

    #[test]
    fn dangling_spice_net_fails() {
        let text = module(JSON).unwrap().spice();
        let cut: String = text
            .lines()
            .filter(|line| !line.starts_with("X_3_"))
            .map(|line| format!("{line}\n"))
            .collect();
        let error = check_spice(&cut).unwrap_err().to_string();
        assert!(
            error.contains("dangling nets") && error.contains(": z"),
            "{error}"
        );
        assert!(check_spice(&text.replace(".ends pair\n", "")).is_err());
        assert!(check_spice("Xone a b sg13g2_inv_1\n").is_err());
        assert!(check_spice(&text.replace("X_2_", "R_2_")).is_err());
    }

    #[test]
    fn bus_bits_are_named_as_verilog_writes_them() {
        assert_eq!(bit_name("data", 8, 3, 0, false), "data[3]");
        assert_eq!(bit_name("data", 8, 0, 0, true), "data[7]");
        assert_eq!(bit_name("flag", 1, 0, 0, false), "flag");
        assert_eq!(spice_name("data[3]"), "data_3");
    }
}
