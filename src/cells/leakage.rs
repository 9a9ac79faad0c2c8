// Leakage at every input state

use std::fmt::Write;
use std::path::Path;

use super::logic::input_states;
use super::{check_supply, printed, template};
use crate::drivers::DriverCell;
use crate::error::Failure;
use crate::spice::{self, kit_spec, DeckSetup, RunOutput, RunSpec};

const LEAKAGE_TEMPLATE: &str = include_str!("../../decks/leakage.sp");

/// An output within this share of the supply of its rail is at that rail.
const RAIL_SHARE: f64 = 0.1;

/// Leakage of a cell in one input state.
#[derive(Debug, Clone, PartialEq)]
pub struct StateLeakage {
    /// Inputs in the order of the kit's subcircuit, true for VDD
    pub levels: Vec<(&'static str, bool)>,
    pub output: bool,
    /// Power delivered by VDD and the inputs' sources (nW)
    pub power_nw: f64,
}

/// Levels of every assignment of the cell's inputs, counting in binary with the first input
/// most significant.
fn state_levels(cell: &DriverCell) -> Result<Vec<Vec<(&'static str, bool)>>, Failure> {
    Ok(input_states(cell)?
        .into_iter()
        .map(|state| state.levels)
        .collect())
}

fn names(state: usize) -> [String; 2] {
    [format!("static_power_{state}"), format!("output_{state}")]
}

fn bit(port: &str) -> String {
    format!("bit_{}", port.to_ascii_lowercase())
}

fn describe(levels: &[(&str, bool)]) -> String {
    let levels: Vec<String> = levels
        .iter()
        .map(|(port, high)| format!("{port}={}", u8::from(*high)))
        .collect();
    levels.join(" ")
}

/// One `op` session of the cell at every state of `input_states`, each set with `alterparam`
/// and one `reset`.
///
/// The deck prints `supply` once and, for state s, `static_power_s`, the power that VDD and the
/// inputs' sources deliver (W), and `output_s`, the output (V). A high input's gate leakage
/// comes from its own source, so the inputs count as well as VDD.
pub fn leakage_spec(dir: &Path, setup: &DeckSetup, cell: &DriverCell) -> Result<RunSpec, Failure> {
    let inputs = cell.inputs();
    let bits: Vec<String> = inputs
        .iter()
        .map(|port| format!("{}=0", bit(port)))
        .collect();
    let mut sources = String::new();
    for port in &inputs {
        writeln!(sources, "V{port} in_{port} 0 {{{}*vdd}}", bit(port)).unwrap();
    }
    let net_of = |port: &str| {
        if port == cell.output {
            "out".to_string()
        } else {
            format!("in_{port}")
        }
    };

    // set, solve and print each state in turn
    // Each block destroys its plot after printing, so a failed `op` can't leave the previous
    // plot for `let` to read.
    let mut blocks = String::new();
    let mut required = vec!["supply".to_string()];
    let delivered: String = inputs
        .iter()
        .map(|port| format!(" - v(in_{port})*i(V{port})"))
        .collect();
    for (state, levels) in state_levels(cell)?.iter().enumerate() {
        for (port, high) in levels {
            writeln!(blocks, "alterparam {}={}", bit(port), u8::from(*high)).unwrap();
        }
        let [current, output] = names(state);
        writeln!(blocks, "reset\nop").unwrap();
        writeln!(blocks, "let {current} = -v(vdd)*i(Vdd){delivered}").unwrap();
        writeln!(blocks, "let {output} = v(out)").unwrap();
        if state == 0 {
            writeln!(
                blocks,
                "let supply = v(vdd)\nprint supply {current} {output}"
            )
            .unwrap();
        } else {
            writeln!(blocks, "print {current} {output}").unwrap();
        }
        writeln!(blocks, "destroy all").unwrap();
        required.extend([current, output]);
    }

    let values = [
        ("header", setup.header.display().to_string()),
        ("cells", setup.cells.display().to_string()),
        ("bits", bits.join(" ")),
        ("inputs", sources.trim_end().to_string()),
        ("cell", cell.instance_on("dut", net_of, 1)),
        ("states", blocks.trim_end().to_string()),
    ];
    let deck = spice::render(LEAKAGE_TEMPLATE, &values).map_err(template)?;
    let required: Vec<&str> = required.iter().map(String::as_str).collect();
    Ok(kit_spec(dir, deck, &required, setup))
}

/// Leakage power of every input state, in the order of `input_states`.
///
/// `expected` holds the output level that the cell's function gives in each state. The reading
/// fails, naming the log, when an output is not within 10% of the supply of that rail or a
/// current is negative or not finite.
pub fn leakage_figures(
    output: &RunOutput,
    cell: &DriverCell,
    vdd: f64,
    expected: &[bool],
) -> Result<Vec<StateLeakage>, Failure> {
    let states = state_levels(cell)?;
    if expected.len() != states.len() {
        return Err(Failure::Input(format!(
            "{} has {} input states, but {} expected outputs were given",
            cell.name,
            states.len(),
            expected.len()
        )));
    }
    check_supply(output, vdd)?;
    let log = output.log.display();

    let mut figures = Vec::new();
    for (state, (levels, &high)) in states.into_iter().zip(expected).enumerate() {
        let [power_name, output_name] = names(state);
        let power = printed(output, &power_name)?;
        let level = printed(output, &output_name)?;

        // check the output against the function's rail
        let (target, other) = if high { (vdd, 0.0) } else { (0.0, vdd) };
        let band = RAIL_SHARE * vdd;
        if !level.is_finite() || (level - target).abs() > band {
            let place = if (level - other).abs() <= band {
                "at the wrong rail"
            } else {
                "between the rails"
            };
            return Err(Failure::Run(format!(
                "{} output {output_name} = {level} V at {} in {log} is {place}; the function gives {target} V",
                cell.name,
                describe(&levels)
            )));
        }

        if !(power.is_finite() && power >= 0.0) {
            return Err(Failure::Run(format!(
                "{} reads {power_name} = {power:e} W at {} in {log}, but a leakage power \
                 must be finite and not negative",
                cell.name,
                describe(&levels)
            )));
        }
        figures.push(StateLeakage {
            levels,
            output: high,
            power_nw: power * 1e9,
        });
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::super::{output, setup};
    use super::*;
    use crate::drivers::cell;
    use crate::spice::parse_values;

    // A nand2_1 session: 48 pW to 108 pW delivered, the output high but in the last state.
    fn nand_values() -> Vec<(String, f64)> {
        let mut values = vec![("supply".to_string(), 1.2)];
        for (state, (current, level)) in [
            (48e-12, 1.2),
            (40.8e-12, 1.2),
            (38.4e-12, 1.2),
            (108e-12, 0.0),
        ]
        .into_iter()
        .enumerate()
        {
            let [current_name, output_name] = names(state);
            values.push((current_name, current));
            values.push((output_name, level));
        }
        values
    }

    fn figures(values: &[(String, f64)], expected: &[bool]) -> Result<Vec<StateLeakage>, Failure> {
        let values: Vec<(&str, f64)> = values.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        leakage_figures(
            &output(&values),
            cell("sg13g2_nand2_1").unwrap(),
            1.2,
            expected,
        )
    }

    fn set(values: &mut [(String, f64)], name: &str, value: f64) {
        values.iter_mut().find(|(n, _)| n == name).unwrap().1 = value;
    }

    const NAND: [bool; 4] = [true, true, true, false];

    #[test]
    fn states_count_with_the_first_input_most_significant() {
        let states = state_levels(cell("sg13g2_a21oi_1").unwrap()).unwrap();
        assert_eq!(states.len(), 8);
        assert_eq!(states[0], [("A1", false), ("A2", false), ("B1", false)]);
        assert_eq!(states[5], [("A1", true), ("A2", false), ("B1", true)]);
        assert_eq!(states[7], [("A1", true), ("A2", true), ("B1", true)]);
        assert_eq!(
            state_levels(cell("sg13g2_inv_1").unwrap()).unwrap().len(),
            2
        );
    }

    #[test]
    fn deck_sets_every_state_in_order() {
        let nand = cell("sg13g2_nand2_1").unwrap();
        let spec = leakage_spec(Path::new("run"), &setup(), nand).unwrap();
        let deck = &spec.deck;
        assert!(deck.starts_with("Wulex leakage bench\n"));
        assert!(deck.contains(".param bit_a=0 bit_b=0\n"));
        assert!(deck.contains("VA in_A 0 {bit_a*vdd}\nVB in_B 0 {bit_b*vdd}\n"));
        assert!(deck.contains("Xdut out in_A in_B vdd 0 sg13g2_nand2_1\n"));
        assert!(deck.contains(
            "alterparam bit_a=1\nalterparam bit_b=0\nreset\nop\n\
             let static_power_2 = -v(vdd)*i(Vdd) - v(in_A)*i(VA) - v(in_B)*i(VB)\n"
        ));
        assert_eq!(deck.matches("\nreset\nop\n").count(), 4);
        assert_eq!(deck.matches("destroy all\n").count(), 4);
        assert!(!deck.contains("$["));
        assert_eq!(spec.required.len(), 1 + 2 * 4);
        assert!(spec.kit.is_some());
    }

    #[test]
    fn power_is_read_in_nw() {
        let states = figures(&nand_values(), &NAND).unwrap();
        assert_eq!(states.len(), 4);
        assert_eq!(states[2].levels, [("A", true), ("B", false)]);
        assert!(states[2].output && !states[3].output);
        assert!(
            (states[3].power_nw - 0.108).abs() < 1e-12,
            "{}",
            states[3].power_nw
        );
    }

    #[test]
    fn output_just_past_ten_percent_of_its_rail_fails() {
        for (state, level) in [(0, 1.081), (3, 0.119), (3, -0.119)] {
            let mut values = nand_values();
            set(&mut values, &format!("output_{state}"), level);
            assert!(figures(&values, &NAND).is_ok(), "{level}");
        }
        for (state, level) in [(0, 1.079), (3, 0.121), (3, -0.121), (3, f64::NAN)] {
            let mut values = nand_values();
            set(&mut values, &format!("output_{state}"), level);
            assert!(figures(&values, &NAND).is_err(), "{level}");
        }
    }

    #[test]
    fn output_at_the_wrong_rail_fails() {
        // an AND read as a NAND
        let error = figures(&nand_values(), &[false, false, false, true]).unwrap_err();
        let message = error.to_string();
        assert!(message.contains("at the wrong rail"), "{message}");
        assert!(message.contains("at A=0 B=0 in ngspice.log"), "{message}");
        let mut values = nand_values();
        set(&mut values, "output_1", 0.6);
        let message = figures(&values, &NAND).unwrap_err().to_string();
        assert!(message.contains("between the rails"), "{message}");
    }

    #[test]
    fn missing_garbled_or_negative_leakage_fails() {
        for missing in ["supply", "static_power_3", "output_0"] {
            let values: Vec<(String, f64)> = nand_values()
                .into_iter()
                .filter(|(name, _)| name != missing)
                .collect();
            assert!(figures(&values, &NAND).is_err(), "{missing}");
        }
        for power in [-1e-15, f64::NAN, f64::INFINITY] {
            let mut values = nand_values();
            set(&mut values, "static_power_1", power);
            assert!(figures(&values, &NAND).is_err(), "{power}");
        }
        assert!(figures(&nand_values(), &NAND[..3]).is_err());
        assert!(parse_values("static_power_0 = 4.0e-11\nstatic_power_1 = 3,4e-11\n").is_err());
    }
}
