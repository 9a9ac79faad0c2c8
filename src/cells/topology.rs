// Pull networks of the kit's cells

use std::collections::{BTreeMap, BTreeSet};

use crate::drivers::{DriverCell, REFERENCE};
use crate::error::Failure;

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";
const SUPPLY: &str = "VDD";
const GROUND: &str = "VSS";

/// Channel of a transistor.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Channel {
    N,
    P,
}

/// One transistor of a cell's subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub channel: Channel,
    /// Everything after the model name, as "w=740.00n l=130.00n ng=1 ..."
    pub params: String,
    /// Width from w= (m)
    pub width: f64,
}

impl Device {
    fn is_on(&self, gate_high: bool) -> bool {
        gate_high == (self.channel == Channel::N)
    }

    fn other_end(&self, net: &str) -> Option<&str> {
        match net {
            _ if net == self.drain => Some(&self.source),
            _ if net == self.source => Some(&self.drain),
            _ => None,
        }
    }
}

/// The conducting network of one output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Network {
    /// P for the rising output, N for the falling one
    pub channel: Channel,
    /// In series order, the first next to the output, the last next to the rail
    pub devices: Vec<Device>,
    /// Index of the device whose gate moves with the switching input; the others are held on
    pub switching: usize,
    /// True when that gate is the switching input pin, false for an internal node
    pub gate_is_input: bool,
}

impl Network {
    pub fn series(&self) -> usize {
        self.devices.len()
    }
}

/// The networks of a cell's rising and falling output.
#[derive(Debug, Clone, PartialEq)]
pub struct Topology {
    pub rise: Network,
    pub fall: Network,
}

// Net levels by name, true for high
type Levels = BTreeMap<String, bool>;

// Devices from the output towards a rail
type Path<'a> = Vec<&'a Device>;

fn fault(cell: &str, text: String) -> Failure {
    Failure::Input(format!("cell {cell}: {text}"))
}

/// Lines of the netlist with continuations joined and comments left out.
fn statements(netlist: &str) -> Vec<String> {
    let mut statements: Vec<String> = Vec::new();
    for line in netlist.lines().map(str::trim) {
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), statements.last_mut()) {
            (Some(rest), Some(last)) => *last = format!("{last} {}", rest.trim()),
            _ => statements.push(line.to_string()),
        }
    }
    statements
}

/// Width from the text after w=, plain or with the suffix n or u.
fn width_of(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = match lower.as_bytes().last() {
        Some(b'n') => (&lower[..lower.len() - 1], 1e-9),
        Some(b'u') => (&lower[..lower.len() - 1], 1e-6),
        _ => (lower.as_str(), 1.0),
    };
    let value: f64 = digits.parse().ok()?;
    (value.is_finite() && value > 0.0).then_some(value * scale)
}

fn device(statement: &str, cell: &str) -> Result<Device, Failure> {
    let garbled = |reason: String| fault(cell, format!("\"{statement}\" is garbled: {reason}"));
    let fields: Vec<&str> = statement.split_whitespace().collect();
    let [name, drain, gate, source, _, model, params @ ..] = &fields[..] else {
        return Err(garbled("it has too few fields for a transistor".into()));
    };

    let channel = match model.to_ascii_lowercase().as_str() {
        NMOS => Channel::N,
        PMOS => Channel::P,
        _ => return Err(garbled(format!("{model} is neither {NMOS} nor {PMOS}"))),
    };
    let width_text = params
        .iter()
        .find_map(|field| field.strip_prefix("w=").or(field.strip_prefix("W=")))
        .ok_or_else(|| garbled("it has no w=".into()))?;
    let width = width_of(width_text)
        .ok_or_else(|| garbled(format!("w={width_text} is not a positive width")))?;

    Ok(Device {
        name: name.to_string(),
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        channel,
        params: params.join(" "),
        width,
    })
}

/// Transistors of the cell's subcircuit in the netlist, in the netlist's order.
pub fn read_cell(netlist: &str, cell: &str) -> Result<Vec<Device>, Failure> {
    let statements = statements(netlist);
    let is = |statement: &str, keyword: &str| {
        let first = statement.split_whitespace().next().unwrap_or("");
        first.eq_ignore_ascii_case(keyword)
    };
    let start = statements
        .iter()
        .position(|s| is(s, ".subckt") && s.split_whitespace().nth(1) == Some(cell))
        .ok_or_else(|| Failure::Input(format!("the netlist has no cell {cell}")))?;

    let mut devices = Vec::new();
    for statement in &statements[start + 1..] {
        if is(statement, ".ends") && devices.is_empty() {
            return Err(fault(cell, "it has no transistors".into()));
        } else if is(statement, ".ends") {
            return Ok(devices);
        } else if is(statement, ".subckt") {
            break;
        }
        devices.push(device(statement, cell)?);
    }
    Err(fault(cell, "it has no .ends".into()))
}

/// Parameters of the reference inverter's transistor of one channel, for building stacks of
/// its devices.
pub fn reference_device(netlist: &str, channel: Channel) -> Result<Device, Failure> {
    let mut devices = read_cell(netlist, REFERENCE)?;
    devices.retain(|device| device.channel == channel);
    if devices.len() != 1 {
        let text = format!("it has {} {channel:?} transistors, not one", devices.len());
        return Err(fault(REFERENCE, text));
    }
    Ok(devices.remove(0))
}

/// Nets held from outside: the rails, the side inputs and the switching input.
fn held(cell: &DriverCell, input_high: bool) -> Levels {
    let inputs = cell.sides.iter().copied().chain([(cell.input, input_high)]);
    [(SUPPLY, true), (GROUND, false)]
        .into_iter()
        .chain(inputs)
        .map(|(net, high)| (net.to_string(), high))
        .collect()
}

fn on_devices<'a>(devices: &'a [Device], levels: &Levels) -> Vec<&'a Device> {
    let on = |device: &&Device| levels.get(&device.gate).is_some_and(|&h| device.is_on(h));
    devices.iter().filter(on).collect()
}

/// Nets reached from `rail` through on devices, without passing a held net.
fn reached(on: &[&Device], rail: &str, held: &Levels) -> BTreeSet<String> {
    let mut found = BTreeSet::new();
    let mut frontier = vec![rail.to_string()];
    while let Some(net) = frontier.pop() {
        for next in on.iter().filter_map(|device| device.other_end(&net)) {
            if !held.contains_key(next) && found.insert(next.to_string()) {
                frontier.push(next.to_string());
            }
        }
    }
    found
}

/// Level of every driven net with the switching input at `input_high`.
fn settle(devices: &[Device], cell: &DriverCell, input_high: bool) -> Result<Levels, Failure> {
    let held = held(cell, input_high);
    let state = format!("{} {}", cell.input, if input_high { "high" } else { "low" });

    // Fixed point
    let mut levels = held.clone();
    loop {
        let on = on_devices(devices, &levels);
        let (high, low) = (reached(&on, SUPPLY, &held), reached(&on, GROUND, &held));
        if let Some(net) = high.intersection(&low).next() {
            let text = format!("net {net} is driven to both rails at {state}");
            return Err(fault(cell.name, text));
        }
        let mut next = held.clone();
        next.extend(high.into_iter().map(|net| (net, true)));
        next.extend(low.into_iter().map(|net| (net, false)));
        if next == levels {
            break;
        }
        levels = next;
    }

    // Undriven gates and output
    // A node inside an off stack may float; only a gate or the output must have a level.
    let gates = devices.iter().map(|device| device.gate.as_str());
    if let Some(net) = gates
        .chain([cell.output])
        .find(|net| !levels.contains_key(*net))
    {
        let text = format!("net {net} is driven to neither rail at {state}");
        return Err(fault(cell.name, text));
    }
    Ok(levels)
}

/// Every simple path from `output` to `rail` through on devices, without passing a held net.
fn paths<'a>(on: &[&'a Device], output: &'a str, rail: &str, held: &Levels) -> Vec<Path<'a>> {
    let mut found = Vec::new();
    let mut open = vec![(vec![output], Vec::new())];
    while let Some((nets, path)) = open.pop() {
        let net = nets[nets.len() - 1];
        for (device, next) in on.iter().filter_map(|&d| Some((d, d.other_end(net)?))) {
            let longer: Path = path.iter().copied().chain([device]).collect();
            if next == rail {
                found.push(longer);
            } else if !held.contains_key(next) && !nets.contains(&next) {
                open.push((nets.iter().copied().chain([next]).collect(), longer));
            }
        }
    }
    found
}

/// The network that drives the output to the rail of `channel` in `state`.
fn network(
    devices: &[Device],
    cell: &DriverCell,
    channel: Channel,
    (state, other): (&Levels, &Levels),
) -> Result<Network, Failure> {
    let (rail, edge) = match channel {
        Channel::P => (SUPPLY, "rising"),
        Channel::N => (GROUND, "falling"),
    };
    let names = |path: &Path| {
        let names: Vec<&str> = path.iter().map(|device| device.name.as_str()).collect();
        names.join("-")
    };

    // Single conducting path
    // Held nets block a path at either input level, so either level's set will do.
    let on = on_devices(devices, state);
    let mut found = paths(&on, cell.output, rail, &held(cell, false));
    if found.len() != 1 {
        let listed: Vec<String> = found.iter().map(names).collect();
        let text = format!(
            "{} paths to {rail} conduct for the {edge} output",
            found.len()
        );
        return Err(fault(
            cell.name,
            format!("{text} ({}), not one", listed.join(", ")),
        ));
    }
    let path = found.remove(0);
    if let Some(device) = path.iter().find(|device| device.channel != channel) {
        let text = format!(
            "the {edge} output's path {} passes {}",
            names(&path),
            device.name
        );
        return Err(fault(
            cell.name,
            format!("{text}, not of channel {channel:?}"),
        ));
    }

    // Switching device
    let moving: Vec<usize> = (0..path.len())
        .filter(|&i| state.get(&path[i].gate) != other.get(&path[i].gate))
        .collect();
    let [switching] = moving[..] else {
        let text = format!("{} devices of the {edge} output's path", moving.len());
        let text = format!("{text} {} switch with {}", names(&path), cell.input);
        return Err(fault(cell.name, format!("{text}, not one")));
    };

    Ok(Network {
        channel,
        gate_is_input: path[switching].gate == cell.input,
        devices: path.into_iter().cloned().collect(),
        switching,
    })
}

/// Rising and falling networks of the cell with its side inputs held, by switch-level
/// evaluation of its subcircuit.
pub fn topology(netlist: &str, cell: &DriverCell) -> Result<Topology, Failure> {
    let devices = read_cell(netlist, cell.name)?;
    let low = settle(&devices, cell, false)?;
    let high = settle(&devices, cell, true)?;

    // Output state of each edge
    if low[cell.output] == high[cell.output] {
        let text = format!("the input {} does not switch the output", cell.input);
        return Err(fault(cell.name, text));
    }
    let (rising, falling) = if low[cell.output] {
        (&low, &high)
    } else {
        (&high, &low)
    };

    Ok(Topology {
        rise: network(&devices, cell, Channel::P, (rising, falling))?,
        fall: network(&devices, cell, Channel::N, (falling, rising))?,
    })
}

#[cfg(test)]
mod tests {
    use std::fmt::Write;

    use super::*;
    use crate::drivers::{cell, library_cells, Kit};

    fn kit_netlist() -> String {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let kit = Kit::new(crate::line::KIT, Some(&root)).unwrap();
        std::fs::read_to_string(kit.cells()).unwrap()
    }

    /// A made-up nand2_1 of lines split by `;`, where "N drain gate source" is an NMOS 1 um wide.
    fn made_up(devices: &str) -> String {
        let mut text = String::from(".subckt sg13g2_nand2_1 Y A B VDD VSS\n");
        for (i, device) in devices.split(';').map(str::trim).enumerate() {
            match device.split_once(' ') {
                Some(("N", nets)) => writeln!(text, "XN{i} {nets} VSS {NMOS} w=1u"),
                Some(("P", nets)) => writeln!(text, "XP{i} {nets} VDD {PMOS} w=1u"),
                _ => writeln!(text, "{device}"),
            }
            .unwrap();
        }
        text + ".ends\n"
    }

    fn error<T: std::fmt::Debug>(result: Result<T, Failure>) -> String {
        result.unwrap_err().to_string()
    }

    fn check(network: &Network, channel: Channel, expected: (usize, usize, &str), input: bool) {
        let (series, switching, gate) = expected;
        let found = (network.series(), network.switching, network.gate_is_input);
        assert_eq!(found, (series, switching, input), "{network:?}");
        assert_eq!(network.devices[switching].gate, gate, "{network:?}");
        let mut channels = network.devices.iter().map(|device| device.channel);
        assert!(network.channel == channel && channels.all(|each| each == channel));
    }

    #[test]
    fn read_cell_gives_inverter_devices() {
        let netlist = kit_netlist();
        let devices = read_cell(&netlist, "sg13g2_inv_1").unwrap();
        assert_eq!(devices.len(), 2);
        let widths = [(Channel::N, 0.74e-6), (Channel::P, 1.12e-6)];
        for (device, (channel, width)) in devices.iter().zip(widths) {
            assert_eq!((device.channel, device.drain.as_str()), (channel, "Y"));
            assert!((device.width - width).abs() < 1e-15, "{}", device.width);
            assert_eq!(&reference_device(&netlist, channel).unwrap(), device);
        }
        assert!(devices[0].params.starts_with("w=740.00n l=130.00n"));
        assert!(reference_device(&made_up("N Y A VSS"), Channel::N).is_err());
    }

    #[test]
    fn continuation_and_comment_lines_are_read() {
        let text = "* nokit\n.SUBCKT nokit_inv_1 Y A\n+ VDD VSS\nXN0 Y A VSS VSS\n* width\n\
                    + sg13_lv_nmos w=7.4e-7\n+ l=130n\n\
                    XP0 Y A VDD VDD sg13_lv_pmos W=1.12U\n.ENDS\n";
        let devices = read_cell(text, "nokit_inv_1").unwrap();
        assert_eq!(devices[0].params, "w=7.4e-7 l=130n");
        assert!((devices[0].width - 0.74e-6).abs() < 1e-15);
        assert!((devices[1].width - 1.12e-6).abs() < 1e-15);
    }

    #[test]
    fn missing_cell_fails() {
        let netlist = kit_netlist();
        for name in ["nokit_inv_1", "sg13g2_inv", "SG13G2_INV_1"] {
            assert!(error(read_cell(&netlist, name)).contains(name));
        }
        let open = made_up("N Y A VSS").replace(".ends", "");
        assert!(error(read_cell(&open, "sg13g2_nand2_1")).ends_with("no .ends"));
        assert!(error(read_cell(&made_up(""), "sg13g2_nand2_1")).ends_with("no transistors"));
    }

    #[test]
    fn garbled_transistor_lines_fail() {
        let good = made_up("XN0 Y A VSS VSS sg13_lv_nmos w=1u");
        assert!(read_cell(&good, "sg13g2_nand2_1").is_ok());
        for line in [
            "XN0 Y A VSS VSS sg13_lv_nmos",
            "XN0 Y A VSS VSS",
            "XN0 Y A VSS VSS nokit_nmos w=1u",
            "XN0 Y A VSS VSS sg13_lv_nmos l=130n",
            "XN0 Y A VSS VSS sg13_lv_nmos w=1.12q",
            "XN0 Y A VSS VSS sg13_lv_nmos w=",
            "XN0 Y A VSS VSS sg13_lv_nmos w=0",
            "XN0 Y A VSS VSS sg13_lv_nmos w=-1u",
        ] {
            let message = error(read_cell(&made_up(line), "sg13g2_nand2_1"));
            assert!(message.starts_with("cell sg13g2_nand2_1:") && message.contains(line));
        }
    }

    #[test]
    fn kit_cells_have_their_networks() {
        // Rise and fall as (series, switching index, its gate)
        let expected = [
            ("sg13g2_inv_1", (1, 0, "A"), (1, 0, "A"), true),
            ("sg13g2_inv_8", (1, 0, "A"), (1, 0, "A"), true),
            ("sg13g2_nand2_1", (1, 0, "A"), (2, 0, "A"), true),
            ("sg13g2_nor3_1", (3, 2, "A"), (1, 0, "A"), true),
            ("sg13g2_a21oi_1", (2, 1, "A1"), (2, 0, "A1"), true),
            ("sg13g2_mux2_1", (1, 0, "net6"), (1, 0, "net6"), false),
            ("sg13g2_xnor2_1", (2, 1, "A"), (2, 1, "A"), true),
        ];
        let netlist = kit_netlist();
        for (name, rise, fall, input) in expected {
            let topology = topology(&netlist, cell(name).unwrap()).unwrap();
            check(&topology.rise, Channel::P, rise, input);
            check(&topology.fall, Channel::N, fall, input);
        }
        let xnor2 = topology(&netlist, cell("sg13g2_xnor2_1").unwrap()).unwrap();
        assert_eq!(xnor2.fall.devices[0].gate, "net1");
        for cell in library_cells() {
            assert!(topology(&netlist, cell).is_ok(), "{}", cell.name);
        }
    }

    #[test]
    fn netlist_order_does_not_matter() {
        let netlist = kit_netlist();
        let block = netlist.split(".subckt sg13g2_nand2_1 ").nth(1).unwrap();
        let mut lines: Vec<&str> = block.lines().skip(1).take(4).collect();
        lines.reverse();
        let nand2 = cell("sg13g2_nand2_1").unwrap();
        let reversed = topology(&made_up(&lines.join(";")), nand2).unwrap();
        assert_eq!(reversed, topology(&netlist, nand2).unwrap());
    }

    #[test]
    fn made_up_faults_fail() {
        let nand2 = cell("sg13g2_nand2_1").unwrap();
        assert!(topology(&made_up("N Y A VSS; P Y A VDD"), nand2).is_ok());
        for (devices, words) in [
            ("N Y A VSS; P Y A VDD; P Y A VDD", "2 paths to VDD"),
            ("N Y A VSS; N Y A VSS; P Y A VDD", "2 paths to VSS"),
            ("N Y A VSS; P Y A VDD; N Y B VSS", "Y is driven to both"),
            ("N Y B VSS; P Y B VDD; N VSS A VSS", "does not switch"),
            ("N Y net9 VSS; P Y A VDD", "net9 is driven to neither"),
            ("N Y A net1; N net1 A VSS; P Y A VDD", "2 devices"),
            ("N Y A VDD; P Y A VSS", "passes XN0"),
        ] {
            let message = error(topology(&made_up(devices), nand2));
            assert!(message.starts_with("cell sg13g2_nand2_1:"), "{message}");
            assert!(message.contains(words), "{devices}: {message}");
        }
    }
}
