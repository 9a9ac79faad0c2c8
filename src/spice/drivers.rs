// Driver-cell decks

use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::runner::RunSpec;
use super::template::{render, TemplateError};
use crate::drivers::{DriverCell, Kit};

const INPUT_CAP_TEMPLATE: &str = include_str!("../../decks/input_cap.sp");
const CHAIN_TEMPLATE: &str = include_str!("../../decks/fanout_chain.sp");
const RING_TEMPLATE: &str = include_str!("../../decks/ring.sp");
const LAUNCH_TEMPLATE: &str = include_str!("../../decks/launched_step.sp");

/// Stages of a fanout chain; the third is measured.
pub const CHAIN_STAGES: usize = 5;
/// Stages of a ring oscillator.
pub const RING_STAGES: usize = 11;
/// File that a ring run writes its waveform to, in its folder.
pub const RING_DATA: &str = "ring.txt";

/// What every driver deck includes: the corner's models and the kit's cells.
#[derive(Debug, Clone)]
pub struct DeckSetup {
    /// Model and corner lines ($SIGNOFF_HEADER under signoff)
    pub header: PathBuf,
    /// The kit's cell netlists
    pub cells: PathBuf,
    /// Supply of the corner in volts
    pub vdd: f64,
    pub kit: Kit,
}

/// Times of an input pulse: a rising edge, then a falling one, each a linear ramp.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    pub rise_at: f64,
    pub fall_at: f64,
    pub ramp: f64,
    pub stop: f64,
    /// Output step, which is also the largest time step
    pub step: f64,
}

impl Pulse {
    fn check(&self) -> Result<(), TemplateError> {
        let ordered = self.rise_at > 0.0
            && self.ramp > 0.0
            && self.rise_at + self.ramp < self.fall_at
            && self.fall_at + self.ramp < self.stop
            && self.step > 0.0
            && self.step < self.ramp;
        if ordered
            && [self.rise_at, self.fall_at, self.ramp, self.stop, self.step]
                .iter()
                .all(|t| t.is_finite())
        {
            Ok(())
        } else {
            Err(TemplateError::BadValue(format!(
                "pulse {self:?} must have 0 < rise_at, rise_at + ramp < fall_at, \
                 fall_at + ramp < stop and 0 < step < ramp"
            )))
        }
    }

    fn values(&self) -> Vec<(&'static str, String)> {
        vec![
            ("rise_at", format!("{:e}", self.rise_at)),
            ("rise_end", format!("{:e}", self.rise_at + self.ramp)),
            ("fall_at", format!("{:e}", self.fall_at)),
            ("fall_end", format!("{:e}", self.fall_at + self.ramp)),
            ("step", format!("{:e}", self.step)),
            ("stop", format!("{:e}", self.stop)),
            ("last", format!("{:e}", self.stop - 2.0 * self.step)),
        ]
    }
}

fn setup_values(setup: &DeckSetup) -> Vec<(&'static str, String)> {
    vec![
        ("header", setup.header.display().to_string()),
        ("cells", setup.cells.display().to_string()),
    ]
}

/// A transistor-level run of a rendered deck in `dir`, kept and reused by its key.
pub fn kit_spec(dir: &Path, deck: String, required: &[&str], setup: &DeckSetup) -> RunSpec {
    RunSpec {
        dir: dir.to_path_buf(),
        deck,
        required: required.iter().map(|name| name.to_string()).collect(),
        kit: Some(setup.kit.clone()),
        data: Vec::new(),
    }
}

fn fanout(h: usize) -> Result<(), TemplateError> {
    if h == 0 {
        return Err(TemplateError::BadValue(
            "fanout h must be at least 1".into(),
        ));
    }
    Ok(())
}

// Add a dummy of m = h - 1 to a net, or nothing at h = 1.
fn dummy(lines: &mut String, cell: &DriverCell, name: &str, net: &str, h: usize) {
    if h > 1 {
        writeln!(
            lines,
            "{}",
            cell.instance(name, &format!("{name}_out"), net, h - 1)
        )
        .unwrap();
    }
}

/// Input capacitance: the switching input driven by `pulse` and the output loaded by h copies.
///
/// The deck prints `charge_rise` and `charge_fall`, the charge through the input (C) over each
/// edge, `charge_rise_half` and `charge_fall_half`, the same charges up to the input's crossing
/// of mid-rail, `supply`, and `settled_rise` and `settled_fall`, the output at the end of each
/// edge's window.
pub fn input_cap_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    h: usize,
    pulse: &Pulse,
) -> Result<RunSpec, TemplateError> {
    pin_cap_spec(dir, setup, cell, cell.input, cell.sides, h, pulse)
}

/// Input capacitance of any input `pin` of the cell, with every other input at its level in
/// `levels` (true for VDD), in the cell under test and in its h copies of load alike.
///
/// The deck is that of `input_cap_spec` and prints the same names.
pub fn pin_cap_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    pin: &str,
    levels: &[(&str, bool)],
    h: usize,
    pulse: &Pulse,
) -> Result<RunSpec, TemplateError> {
    pulse.check()?;
    fanout(h)?;
    check_levels(cell, pin, levels)?;

    // the pin on the given net, the output on its own and the other inputs at their rails
    let instance = |name: &str, output: &str, input: &str, multiplier: usize| {
        let net_of = |port: &str| {
            if port == pin {
                return input.to_string();
            }
            if port == cell.output {
                return output.to_string();
            }
            match levels.iter().find(|(side, _)| *side == port) {
                Some((_, true)) => "vdd".to_string(),
                Some((_, false)) => "0".to_string(),
                None => unreachable!("every input of {} has a level", cell.name),
            }
        };
        cell.instance_on(name, net_of, multiplier)
    };

    let mut values = setup_values(setup);
    values.extend(pulse.values());
    values.extend([
        ("start", "0".to_string()),
        ("end", format!("{:e}", setup.vdd)),
        ("half", format!("{:e}", setup.vdd / 2.0)),
        ("cell", instance("dut", "out", "in", 1)),
        ("load", instance("load", "load_out", "out", h)),
    ]);
    let deck = render(INPUT_CAP_TEMPLATE, &values)?;
    Ok(kit_spec(
        dir,
        deck,
        &[
            "charge_rise",
            "charge_fall",
            "charge_rise_half",
            "charge_fall_half",
            "supply",
            "settled_rise",
            "settled_fall",
        ],
        setup,
    ))
}

// Fail unless `pin` is an input of the cell and `levels` sets each other input exactly once.
fn check_levels(
    cell: &DriverCell,
    pin: &str,
    levels: &[(&str, bool)],
) -> Result<(), TemplateError> {
    let inputs = cell.inputs();
    if !inputs.contains(&pin) {
        return Err(TemplateError::BadValue(format!(
            "{pin} is not an input of {} (its inputs are {})",
            cell.name,
            inputs.join(", ")
        )));
    }
    let mut named: Vec<&str> = levels.iter().map(|(port, _)| *port).collect();
    let others: Vec<&str> = inputs.into_iter().filter(|&port| port != pin).collect();
    let mut expected = others.clone();
    named.sort_unstable();
    expected.sort_unstable();
    if named != expected {
        return Err(TemplateError::BadValue(format!(
            "levels of {} for pin {pin} name [{}], but its other inputs are [{}]",
            cell.name,
            named.join(", "),
            others.join(", ")
        )));
    }
    Ok(())
}

/// Names that a chain deck prints, by the third stage's output edge.
pub const CHAIN_NAMES: [&str; 7] = [
    "delay_rise",
    "delay_fall",
    "input_slew_rise",
    "input_slew_fall",
    "supply",
    "settled_first",
    "settled_second",
];

/// Five stages of the cell at fanout h, each loaded by the next stage and one dummy of
/// m = h - 1, the last by one instance of m = h.
///
/// `delay_rise` and `delay_fall` are the third stage's 50% delays by its output edge.
/// `input_slew_rise` and `input_slew_fall` are the 20% to 80% times of its input for the edges
/// that cause them. `settled_first` and `settled_second` are the third stage's output at the
/// end of each half of the pulse.
pub fn chain_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    h: usize,
    pulse: &Pulse,
) -> Result<RunSpec, TemplateError> {
    pulse.check()?;
    fanout(h)?;

    // stages and their loads
    let mut stages = String::new();
    for stage in 1..=CHAIN_STAGES {
        let (input, output) = (format!("n{}", stage - 1), format!("n{stage}"));
        writeln!(
            stages,
            "{}",
            cell.instance(&stage.to_string(), &output, &input, 1)
        )
        .unwrap();
        dummy(&mut stages, cell, &format!("d{stage}"), &output, h);
    }
    writeln!(
        stages,
        "{}",
        cell.instance("last", "last_out", &format!("n{CHAIN_STAGES}"), 1)
    )
    .unwrap();

    // third-stage delays by output edge, and the input slews that cause them
    let half = setup.vdd / 2.0;
    let (low, high) = (0.2 * setup.vdd, 0.8 * setup.vdd);
    let cause = |output_rises: bool| match (output_rises, cell.inverting) {
        (true, true) | (false, false) => "fall",
        _ => "rise",
    };
    let mut measures = String::new();
    for (name, output_edge, rises) in [("delay_rise", "rise", true), ("delay_fall", "fall", false)]
    {
        writeln!(
            measures,
            "meas tran m_{name} trig v(n2) val={half:e} {}=1 targ v(n3) val={half:e} {output_edge}=1",
            cause(rises)
        )
        .unwrap();
    }
    for (name, edge, from, to) in [
        ("input_slew_rise", cause(true), high, low),
        ("input_slew_fall", cause(false), high, low),
    ] {
        let (from, to) = if edge == "rise" {
            (to, from)
        } else {
            (from, to)
        };
        writeln!(
            measures,
            "meas tran m_{name} trig v(n2) val={from:e} {edge}=1 targ v(n2) val={to:e} {edge}=1"
        )
        .unwrap();
    }

    // print bare values, because a trig-targ measure line also prints its two times
    let timed = [
        "delay_rise",
        "delay_fall",
        "input_slew_rise",
        "input_slew_fall",
    ];
    for name in timed {
        writeln!(measures, "let {name} = m_{name}").unwrap();
    }
    writeln!(measures, "print {}", timed.join(" ")).unwrap();

    let mut values = setup_values(setup);
    values.extend(pulse.values());
    values.push(("stages", stages.trim_end().to_string()));
    values.push(("measures", measures.trim_end().to_string()));
    let deck = render(CHAIN_TEMPLATE, &values)?;
    Ok(kit_spec(dir, deck, &CHAIN_NAMES, setup))
}

/// An eleven-stage ring of `stages` (from n0 round to n0), each stage loaded by the next one
/// and one dummy of the next cell with m = h - 1.
///
/// The run starts from alternating levels and writes v(n0) to `RING_DATA` at an output and
/// largest step of `step` until `stop`.
pub fn ring_spec(
    dir: &Path,
    setup: &DeckSetup,
    stages: &[&DriverCell],
    h: usize,
    step: f64,
    stop: f64,
) -> Result<RunSpec, TemplateError> {
    fanout(h)?;
    if stages.len() != RING_STAGES {
        return Err(TemplateError::BadValue(format!(
            "a ring has {RING_STAGES} stages, got {}",
            stages.len()
        )));
    }
    let inverting = stages.iter().filter(|cell| cell.inverting).count();
    if inverting % 2 == 0 {
        return Err(TemplateError::BadValue(format!(
            "a ring needs an odd count of inverting stages, got {inverting}"
        )));
    }
    if !(step > 0.0 && step.is_finite() && stop > step && stop.is_finite()) {
        return Err(TemplateError::BadValue(format!(
            "ring step {step:e} and stop {stop:e} must have 0 < step < stop"
        )));
    }

    // stages and dummies
    let mut lines = String::new();
    for (index, cell) in stages.iter().enumerate() {
        let next = (index + 1) % RING_STAGES;
        let (input, output) = (format!("n{index}"), format!("n{next}"));
        writeln!(
            lines,
            "{}",
            cell.instance(&index.to_string(), &output, &input, 1)
        )
        .unwrap();
        dummy(&mut lines, stages[next], &format!("d{index}"), &output, h);
    }
    let start: Vec<String> = (0..RING_STAGES)
        .map(|index| {
            let level = if index % 2 == 1 { setup.vdd } else { 0.0 };
            format!("v(n{index})={level}")
        })
        .collect();

    let mut values = setup_values(setup);
    values.extend([
        ("stages", lines.trim_end().to_string()),
        ("start", start.join(" ")),
        ("step", format!("{step:e}")),
        ("stop", format!("{stop:e}")),
        ("last", format!("{:e}", stop - 2.0 * step)),
        ("data", RING_DATA.to_string()),
    ]);
    let deck = render(RING_TEMPLATE, &values)?;
    Ok(RunSpec {
        data: vec![RING_DATA.to_string()],
        ..kit_spec(dir, deck, &["supply"], setup)
    })
}

/// Names that a launched-step deck prints for copy `index`: the near end at the read time and
/// a quarter of the settling time earlier, for the rising and the falling output.
pub fn launch_names(index: usize) -> [String; 4] {
    [
        format!("near_up_{index}"),
        format!("early_up_{index}"),
        format!("near_down_{index}"),
        format!("early_down_{index}"),
    ]
}

/// Copies of the cell, one per Z0 and output edge, each driving an ideal line of Z0 that is
/// terminated in Z0 to VSS for the rising output and to VDD for the falling output.
///
/// The inputs switch at `edge_at` in `ramp`, and the near ends are read at `read_at` and at
/// `early_at`. The lines are twice the run long, so nothing returns from the far end.
#[allow(clippy::too_many_arguments)]
pub fn launch_spec(
    dir: &Path,
    setup: &DeckSetup,
    cell: &DriverCell,
    impedances: &[f64],
    edge_at: f64,
    ramp: f64,
    early_at: f64,
    read_at: f64,
    step: f64,
) -> Result<RunSpec, TemplateError> {
    let ordered = edge_at > 0.0 && ramp > 0.0 && edge_at + ramp < early_at && early_at < read_at;
    if !(ordered && step > 0.0 && step < ramp && read_at.is_finite()) {
        return Err(TemplateError::BadValue(format!(
            "launched step times edge {edge_at:e}, ramp {ramp:e}, early {early_at:e}, \
             read {read_at:e} and step {step:e} are out of order"
        )));
    }
    if impedances.is_empty() || impedances.iter().any(|z| !(z.is_finite() && *z > 0.0)) {
        return Err(TemplateError::BadValue(format!(
            "line impedances {impedances:?} must be a list of positive values"
        )));
    }

    // input levels: the rising output's input falls when the cell inverts
    let (low, high) = (0.0, setup.vdd);
    let (up_start, up_end) = if cell.inverting {
        (high, low)
    } else {
        (low, high)
    };
    let stop = read_at + step;
    let delay = 2.0 * stop;

    let mut copies = String::new();
    let mut measures = String::new();
    let mut required = vec!["supply".to_string()];
    for (index, z0) in impedances.iter().enumerate() {
        for (edge, input, rail) in [("up", "up", "0"), ("down", "down", "vdd")] {
            let near = format!("{edge}_near_{index}");
            let far = format!("{edge}_far_{index}");
            writeln!(
                copies,
                "{}",
                cell.instance(&format!("{edge}{index}"), &near, input, 1)
            )
            .unwrap();
            writeln!(
                copies,
                "T{edge}{index} {near} 0 {far} 0 Z0={z0:e} TD={delay:e}"
            )
            .unwrap();
            writeln!(copies, "R{edge}{index} {far} {rail} {z0:e}").unwrap();
        }
        let [near_up, early_up, near_down, early_down] = launch_names(index);
        for (name, node, at) in [
            (&near_up, "up", read_at),
            (&early_up, "up", early_at),
            (&near_down, "down", read_at),
            (&early_down, "down", early_at),
        ] {
            writeln!(
                measures,
                "meas tran {name} find v({node}_near_{index}) at={at:e}"
            )
            .unwrap();
        }
        required.extend(launch_names(index));
    }

    let mut values = setup_values(setup);
    values.extend([
        ("up_start", format!("{up_start:e}")),
        ("up_end", format!("{up_end:e}")),
        ("down_start", format!("{up_end:e}")),
        ("down_end", format!("{up_start:e}")),
        ("edge_at", format!("{edge_at:e}")),
        ("edge_end", format!("{:e}", edge_at + ramp)),
        ("copies", copies.trim_end().to_string()),
        ("measures", measures.trim_end().to_string()),
        ("step", format!("{step:e}")),
        ("stop", format!("{stop:e}")),
        ("last", format!("{read_at:e}")),
    ]);
    let deck = render(LAUNCH_TEMPLATE, &values)?;
    let required: Vec<&str> = required.iter().map(String::as_str).collect();
    Ok(kit_spec(dir, deck, &required, setup))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drivers::cell;

    fn setup() -> DeckSetup {
        DeckSetup {
            header: PathBuf::from("/kit/header.spice"),
            cells: PathBuf::from("/kit/cells.spice"),
            vdd: 1.2,
            kit: Kit::new("ihp-sg13g2", Some("/pdk")).unwrap(),
        }
    }

    fn pulse() -> Pulse {
        Pulse {
            rise_at: 100e-12,
            fall_at: 1.1e-9,
            ramp: 50e-12,
            stop: 2.1e-9,
            step: 1e-12,
        }
    }

    #[test]
    fn chain_loads_each_stage_with_one_dummy() {
        let nand = cell("sg13g2_nand2_1").unwrap();
        let spec = chain_spec(Path::new("run"), &setup(), nand, 4, &pulse()).unwrap();
        let deck = &spec.deck;
        assert!(deck.starts_with("Wulex fanout-of-h chain bench\n"));
        assert!(deck.contains(".include /kit/header.spice\n.include /kit/cells.spice\n"));
        assert!(deck.contains("X3 n3 n2 vdd vdd 0 sg13g2_nand2_1\n"));
        assert!(deck.contains("Xd3 d3_out n3 vdd vdd 0 sg13g2_nand2_1 m=3\n"));
        assert!(deck.contains("Xlast last_out n5 vdd vdd 0 sg13g2_nand2_1\n"));
        assert_eq!(deck.matches(" m=3\n").count(), CHAIN_STAGES);
        assert!(!deck.contains("$["));
        assert_eq!(spec.required, CHAIN_NAMES);
        assert!(spec.kit.is_some());

        // an inverting stage's output rises after its input falls
        assert!(deck.contains(
            "meas tran m_delay_rise trig v(n2) val=6e-1 fall=1 targ v(n3) val=6e-1 rise=1"
        ));
        assert!(deck.contains(
            "meas tran m_input_slew_rise trig v(n2) val=9.6e-1 fall=1 targ v(n2) val=2.4e-1 fall=1"
        ));
    }

    #[test]
    fn chain_of_a_buffer_keeps_the_edge() {
        let mux = cell("sg13g2_mux2_1").unwrap();
        let spec = chain_spec(Path::new("run"), &setup(), mux, 1, &pulse()).unwrap();
        assert!(spec.deck.contains(
            "meas tran m_delay_rise trig v(n2) val=6e-1 rise=1 targ v(n3) val=6e-1 rise=1"
        ));
        assert!(spec.deck.contains(
            "meas tran m_input_slew_rise trig v(n2) val=2.4e-1 rise=1 targ v(n2) val=9.6e-1 rise=1"
        ));
        assert!(!spec.deck.contains("Xd"), "h = 1 has no dummy");
    }

    #[test]
    fn pulse_just_out_of_order_fails() {
        let nand = cell("sg13g2_nand2_1").unwrap();
        let good = pulse();
        for bad in [
            Pulse {
                rise_at: 0.0,
                ..good
            },
            Pulse {
                fall_at: good.rise_at + good.ramp,
                ..good
            },
            Pulse {
                stop: good.fall_at + good.ramp,
                ..good
            },
            Pulse {
                step: good.ramp,
                ..good
            },
            Pulse {
                ramp: f64::NAN,
                ..good
            },
        ] {
            assert!(
                chain_spec(Path::new("run"), &setup(), nand, 2, &bad).is_err(),
                "{bad:?}"
            );
        }
        assert!(chain_spec(Path::new("run"), &setup(), nand, 0, &good).is_err());
        assert!(input_cap_spec(Path::new("run"), &setup(), nand, 4, &good).is_ok());
    }

    #[test]
    fn pin_capacitance_sets_the_other_inputs() {
        let xnor = cell("sg13g2_xnor2_1").unwrap();
        let spec = pin_cap_spec(
            Path::new("run"),
            &setup(),
            xnor,
            "B",
            &[("A", true)],
            4,
            &pulse(),
        )
        .unwrap();
        assert!(spec.deck.contains("Xdut out vdd in vdd 0 sg13g2_xnor2_1\n"));
        assert!(spec
            .deck
            .contains("Xload load_out vdd out vdd 0 sg13g2_xnor2_1 m=4\n"));

        // the cell's own input and sides give the drivers bench's lines
        let a21oi = cell("sg13g2_a21oi_1").unwrap();
        let spec = input_cap_spec(Path::new("run"), &setup(), a21oi, 4, &pulse()).unwrap();
        assert!(spec
            .deck
            .contains("Xdut out in vdd 0 vdd 0 sg13g2_a21oi_1\n"));

        // an output pin, and a missing, repeated, unknown or extra level fail
        for (pin, levels) in [
            ("Y", &[("A", true), ("B", true)][..]),
            ("A", &[][..]),
            ("A", &[("B", true), ("B", false)][..]),
            ("A", &[("C", true)][..]),
            ("A", &[("A", true), ("B", true)][..]),
        ] {
            assert!(
                pin_cap_spec(Path::new("run"), &setup(), xnor, pin, levels, 4, &pulse()).is_err(),
                "{pin} {levels:?}"
            );
        }
    }

    #[test]
    fn ring_closes_on_itself() {
        let mux = cell("sg13g2_mux2_1").unwrap();
        let inverter = cell("sg13g2_inv_1").unwrap();
        let mut stages = vec![mux; RING_STAGES];
        stages[RING_STAGES - 1] = inverter;
        let spec = ring_spec(Path::new("run"), &setup(), &stages, 3, 1e-12, 1e-9).unwrap();
        assert!(spec.deck.contains("X10 n0 n10 vdd 0 sg13g2_inv_1\n"));
        assert!(spec
            .deck
            .contains("Xd9 d9_out n10 vdd 0 sg13g2_inv_1 m=2\n"));
        assert!(spec
            .deck
            .contains("Xd10 d10_out n0 0 0 vdd 0 sg13g2_mux2_1 m=2\n"));
        assert!(spec.deck.contains("tran 1e-12 1e-9 0 1e-12 uic"));

        // ten buffers and no inverter, or a short ring, cannot oscillate
        assert!(ring_spec(
            Path::new("run"),
            &setup(),
            &[mux; RING_STAGES],
            3,
            1e-12,
            1e-9
        )
        .is_err());
        assert!(ring_spec(Path::new("run"), &setup(), &stages[1..], 3, 1e-12, 1e-9).is_err());
        assert!(ring_spec(Path::new("run"), &setup(), &stages, 3, 1e-9, 1e-9).is_err());
    }

    #[test]
    fn launched_step_terminates_each_line_at_the_other_rail() {
        let nor = cell("sg13g2_nor3_1").unwrap();
        let spec = launch_spec(
            Path::new("run"),
            &setup(),
            nor,
            &[25.0, 150.0],
            100e-12,
            50e-12,
            1.2e-9,
            1.6e-9,
            5e-12,
        )
        .unwrap();
        let deck = &spec.deck;
        assert!(deck.contains("Rup0 up_far_0 0 2.5e1\n"));
        assert!(deck.contains("Rdown1 down_far_1 vdd 1.5e2\n"));
        assert!(deck.contains("Tup1 up_near_1 0 up_far_1 0 Z0=1.5e2 TD="));

        // the rising output's input falls for an inverting cell
        assert!(deck.contains("Vup up 0 pwl(0 1.2e0 1e-10 1.2e0 1.5e-10 0e0)"));
        assert_eq!(spec.required.len(), 1 + 2 * 4);
        for bad in [&[][..], &[0.0][..], &[f64::INFINITY][..]] {
            assert!(launch_spec(
                Path::new("run"),
                &setup(),
                nor,
                bad,
                100e-12,
                50e-12,
                1.2e-9,
                1.6e-9,
                5e-12
            )
            .is_err());
        }
        assert!(launch_spec(
            Path::new("run"),
            &setup(),
            nor,
            &[50.0],
            100e-12,
            50e-12,
            1.6e-9,
            1.2e-9,
            5e-12
        )
        .is_err());
    }
}
