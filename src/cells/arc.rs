// Arc sessions: delays, transitions and energies over a grid

use std::fmt::Write;
use std::path::Path;

use super::{check_settled, check_supply, printed, template};
use crate::drivers::DriverCell;
use crate::error::Failure;
use crate::spice::{kit_spec, render, DeckSetup, RunOutput, RunSpec};

const ARC_TEMPLATE: &str = include_str!("../../decks/arc.sp");

/// Time step control of an arc session: the largest step as a share of each edge's window, and
/// ngspice's truncation-error tolerance.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Steps {
    /// Largest steps in each edge's window
    pub divisions: usize,
    pub trtol: f64,
}

impl Steps {
    /// Both halved, for the step check of the grid study.
    pub fn finer(&self) -> Steps {
        Steps {
            divisions: 2 * self.divisions,
            trtol: self.trtol / 2.0,
        }
    }
}

/// Steps of the library runs.
///
/// The kit's PSP devices give ngspice no truncation error, so without more the step stays at
/// its largest through a fast output edge, and a 25 ps edge of mux2_1 inside a 9 ns window read
/// 20% slow. A charge tolerance of 1e-18 C lets the load capacitor's truncation error shorten
/// the step on the edge, which reads that edge within 0.5% of a run at 1/16 of the step.
pub const STEPS: Steps = Steps {
    divisions: 500,
    trtol: 0.2,
};

/// Charge tolerance of the arc sessions (C).
const CHGTOL: f64 = 1e-18;

/// Start of the first input edge.
const FIRST_EDGE: f64 = 20e-12;

/// The input ramp runs from 0 to 100% in t_slew/0.6, so its 20% to 80% time is t_slew.
pub const RAMP_PER_SLEW: f64 = 1.0 / 0.6;

/// One pin of a cell in one state of its other inputs, over a list of (slew, load) points.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcSession {
    pub cell: &'static DriverCell,
    pub pin: &'static str,
    /// Levels of the other inputs, true for VDD
    pub levels: Vec<(&'static str, bool)>,
    /// The output follows the pin in this state
    pub positive: bool,
    /// Input slew (20% to 80%, s) and output load (F) of each point
    pub points: Vec<(f64, f64)>,
    /// Delay resistance of the cell at the corner (ohm), which sets each point's window
    pub k: f64,
}

/// Figures of one output edge at one point: delay and transition (s), and the energy drawn from
/// VDD over its window (J), of which the load stores C_L VDD^2 when the output rises.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeFigures {
    pub delay: f64,
    pub transition: f64,
    pub drawn: f64,
    pub window: f64,
    pub stored: f64,
}

impl EdgeFigures {
    /// Internal energy (J): the energy drawn, less the leakage of the state that the edge ends
    /// in over the window, less what the load stores.
    ///
    /// The leakage comes from the `op` of that state, because the supply current of the
    /// transient at the end of a window still holds a few nA of settling and solver noise.
    pub fn energy(&self, leakage: f64) -> f64 {
        self.drawn - leakage * self.window - self.stored
    }
}

/// Figures of one point by the output's edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcPoint {
    pub slew: f64,
    pub load: f64,
    pub rise: EdgeFigures,
    pub fall: EdgeFigures,
}

/// Times of one point: the edges, the end and the largest step.
#[derive(Debug, Clone, Copy, PartialEq)]
struct PointTimes {
    ramp: f64,
    first: f64,
    second: f64,
    stop: f64,
    step: f64,
}

impl PointTimes {
    fn new(slew: f64, load: f64, k: f64, steps: Steps) -> PointTimes {
        // Window: the ramp twice, then ten RC-like time constants of the load and the cell's own
        // output, long enough to settle to 1% (the run checks that it did).
        let ramp = slew * RAMP_PER_SLEW;
        let window = 2.0 * ramp + 10.0 * k * (load + 5e-15) + 100e-12;
        let first = FIRST_EDGE;
        let second = first + window;
        PointTimes {
            ramp,
            first,
            second,
            stop: second + window,
            step: window / steps.divisions as f64,
        }
    }
}

impl ArcSession {
    fn check(&self) -> Result<(), Failure> {
        if self.points.is_empty() {
            return Err(Failure::Input(format!(
                "the arc session of {} pin {} has no point",
                self.cell.name, self.pin
            )));
        }
        let positive = |value: f64| value.is_finite() && value > 0.0;
        if !positive(self.k) {
            return Err(Failure::Input(format!(
                "k = {} ohm of {} must be above zero",
                self.k, self.cell.name
            )));
        }
        if let Some((slew, load)) = self
            .points
            .iter()
            .find(|(slew, load)| !positive(*slew) || !positive(*load))
        {
            return Err(Failure::Input(format!(
                "the point ({slew:e} s, {load:e} F) of {} pin {} must be above zero",
                self.cell.name, self.pin
            )));
        }
        Ok(())
    }

    /// Side levels as `B=1 C=0`, for the deck's title.
    pub fn state(&self) -> String {
        self.levels
            .iter()
            .map(|(pin, high)| format!("{pin}={}", u8::from(*high)))
            .collect::<Vec<_>>()
            .join(" ")
    }

    fn net(&self, port: &str) -> String {
        if port == self.pin {
            return "in".to_string();
        }
        if port == self.cell.output {
            return "out".to_string();
        }
        match self.levels.iter().find(|(side, _)| *side == port) {
            Some((_, true)) => "vdd".to_string(),
            Some((_, false)) => "0".to_string(),
            None => format!("open_{port}"),
        }
    }
}

fn names(index: usize) -> [String; 9] {
    [
        "delay_a", "delay_b", "slew_a", "slew_b", "charge_a", "charge_b", "start", "end_a", "end_b",
    ]
    .map(|name| format!("{name}_{index}"))
}

/// The session of one pin and state, run with `steps`.
pub fn arc_spec(
    dir: &Path,
    setup: &DeckSetup,
    session: &ArcSession,
    steps: Steps,
) -> Result<RunSpec, Failure> {
    session.check()?;
    if let Some(port) =
        session.cell.inputs().into_iter().find(|&port| {
            port != session.pin && !session.levels.iter().any(|(side, _)| *side == port)
        })
    {
        return Err(Failure::Input(format!(
            "input {port} of {} has no level in the session of pin {}",
            session.cell.name, session.pin
        )));
    }
    let vdd = setup.vdd;
    let half = vdd / 2.0;
    let (low, high) = (0.2 * vdd, 0.8 * vdd);

    // Edge a is the rising input, edge b the falling one.
    let (edge_a, edge_b) = if session.positive {
        ("rise", "fall")
    } else {
        ("fall", "rise")
    };
    let transition = |name: &str, edge: &str| match edge {
        "rise" => format!(
            "meas tran {name} trig v(out) val={low:e} rise=1 targ v(out) val={high:e} rise=1"
        ),
        _ => format!(
            "meas tran {name} trig v(out) val={high:e} fall=1 targ v(out) val={low:e} fall=1"
        ),
    };

    let mut points = String::new();
    let mut required = vec!["supply".to_string()];
    for (index, &(slew, load)) in session.points.iter().enumerate() {
        let times = PointTimes::new(slew, load, session.k, steps);
        let [delay_a, delay_b, slew_a, slew_b, charge_a, charge_b, start, end_a, end_b] =
            names(index);
        // read the settled state two steps before the next edge, which the ramp's start disturbs
        let last = times.stop - 2.0 * times.step;
        let before_second = times.second - 2.0 * times.step;
        let lines = [
            format!("* point {index}: slew {slew:e} s, load {load:e} F"),
            format!("alterparam ramp={:e}", times.ramp),
            format!("alterparam cload={load:e}"),
            format!("alterparam t1={:e}", times.first),
            format!("alterparam t2={:e}", times.second),
            "reset".to_string(),
            format!("tran {:e} {:e} 0 {:e}", times.step, times.stop, times.step),
            format!("meas tran {delay_a} trig v(in) val={half:e} rise=1 targ v(out) val={half:e} {edge_a}=1"),
            format!("meas tran {delay_b} trig v(in) val={half:e} fall=1 targ v(out) val={half:e} {edge_b}=1"),
            transition(&slew_a, edge_a),
            transition(&slew_b, edge_b),
            format!("meas tran {charge_a} integ i(Vdd) from={:e} to={:e}", times.first, times.second),
            format!("meas tran {charge_b} integ i(Vdd) from={:e} to={last:e}", times.second),
            format!("meas tran {start} find v(out) at={:e}", times.first),
            format!("meas tran {end_a} find v(out) at={before_second:e}"),
            format!("meas tran {end_b} find v(out) at={last:e}"),
            // `find` prints its own name = value line, and trig, targ and integ lines carry more
            format!("print {delay_a} {delay_b} {slew_a} {slew_b} {charge_a} {charge_b}"),
        ];
        for line in lines {
            writeln!(points, "{line}").unwrap();
        }
        if index + 1 == session.points.len() {
            writeln!(points, "meas tran supply find v(vdd) at={last:e}").unwrap();
        }
        writeln!(points, "destroy all").unwrap();
        required.extend(names(index));
    }

    let first = PointTimes::new(session.points[0].0, session.points[0].1, session.k, steps);
    let state = match session.levels.is_empty() {
        true => String::new(),
        false => format!(", {}", session.state()),
    };
    let values = [
        ("cell", session.cell.name.to_string()),
        ("pin", session.pin.to_string()),
        ("state", state),
        ("header", setup.header.display().to_string()),
        ("cells", setup.cells.display().to_string()),
        ("ramp", format!("{:e}", first.ramp)),
        ("cload", format!("{:e}", session.points[0].1)),
        ("t1", format!("{:e}", first.first)),
        ("t2", format!("{:e}", first.second)),
        ("chgtol", format!("{CHGTOL:e}")),
        ("trtol", format!("{}", steps.trtol)),
        (
            "dut",
            session.cell.instance_on("dut", |port| session.net(port), 1),
        ),
        ("points", points.trim_end().to_string()),
    ];
    let deck = render(ARC_TEMPLATE, &values).map_err(template)?;
    let required: Vec<&str> = required.iter().map(String::as_str).collect();
    Ok(kit_spec(dir, deck, &required, setup))
}

fn positive_figure(output: &RunOutput, name: &str) -> Result<f64, Failure> {
    let value = printed(output, name)?;
    if value > 0.0 {
        Ok(value)
    } else {
        Err(Failure::Run(format!(
            "{name} = {value:e} in {} is not above zero",
            output.log.display()
        )))
    }
}

/// Figures of every point of a session, by the output's edge.
pub fn arc_figures(
    output: &RunOutput,
    session: &ArcSession,
    vdd: f64,
    steps: Steps,
) -> Result<Vec<ArcPoint>, Failure> {
    check_supply(output, vdd)?;
    let mut figures = Vec::with_capacity(session.points.len());
    for (index, &(slew, load)) in session.points.iter().enumerate() {
        let times = PointTimes::new(slew, load, session.k, steps);
        let [delay_a, delay_b, slew_a, slew_b, charge_a, charge_b, start, end_a, end_b] =
            names(index);

        // the output starts at the rail of a low input and flips at each edge
        let rises_first = session.positive;
        check_settled(output, &start, !rises_first, vdd)?;
        check_settled(output, &end_a, rises_first, vdd)?;
        check_settled(output, &end_b, !rises_first, vdd)?;

        // energy drawn from VDD over each window; the source's current is negative as it delivers
        let last = times.stop - 2.0 * times.step;
        let stored = load * vdd * vdd;
        let edge_a = EdgeFigures {
            delay: printed(output, &delay_a)?,
            transition: positive_figure(output, &slew_a)?,
            drawn: -vdd * printed(output, &charge_a)?,
            window: times.second - times.first,
            stored: if rises_first { stored } else { 0.0 },
        };
        let edge_b = EdgeFigures {
            delay: printed(output, &delay_b)?,
            transition: positive_figure(output, &slew_b)?,
            drawn: -vdd * printed(output, &charge_b)?,
            window: last - times.second,
            stored: if rises_first { 0.0 } else { stored },
        };
        let (rise, fall) = if rises_first {
            (edge_a, edge_b)
        } else {
            (edge_b, edge_a)
        };
        figures.push(ArcPoint {
            slew,
            load,
            rise,
            fall,
        });
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::super::{output, setup};
    use super::*;
    use crate::drivers::cell;

    fn nand_session() -> ArcSession {
        ArcSession {
            cell: cell("sg13g2_nand2_1").unwrap(),
            pin: "A",
            levels: vec![("B", true)],
            positive: false,
            points: vec![(0.1e-9, 10e-15)],
            k: 5933.0,
        }
    }

    // One point of nand2_1's A: the output starts high, falls on the rising input and rises again.
    fn values() -> Vec<(&'static str, f64)> {
        vec![
            ("supply", 1.2),
            ("delay_a_0", 40e-12),
            ("delay_b_0", 55e-12),
            ("slew_a_0", 30e-12),
            ("slew_b_0", 45e-12),
            ("charge_a_0", -1e-16),
            ("charge_b_0", -2e-14),
            ("start_0", 1.2),
            ("end_a_0", 0.0),
            ("end_b_0", 1.2),
        ]
    }

    fn figures(values: &[(&str, f64)]) -> Result<Vec<ArcPoint>, Failure> {
        arc_figures(&output(values), &nand_session(), 1.2, STEPS)
    }

    #[test]
    fn deck_sets_each_point_and_reads_both_edges() {
        let spec = arc_spec(Path::new("run"), &setup(), &nand_session(), STEPS).unwrap();
        assert!(spec.deck.contains("Xdut out in vdd vdd 0 sg13g2_nand2_1\n"));
        assert!(spec.deck.contains("alterparam cload=1e-14\n"));
        assert!(
            spec.deck.contains("targ v(out) val=6e-1 fall=1"),
            "{}",
            spec.deck
        );
        assert_eq!(spec.deck.matches("\nreset\n").count(), 1);
        assert_eq!(spec.required.len(), 1 + 9);
        assert!(!spec.deck.contains("$["));
    }

    #[test]
    fn output_edges_follow_the_sense() {
        let point = figures(&values()).unwrap()[0];
        assert_eq!(point.fall.delay, 40e-12);
        assert_eq!(point.rise.delay, 55e-12);
        assert_eq!(point.rise.transition, 45e-12);
        // the rising output's window holds C_L VDD^2 of stored energy
        assert!((point.rise.stored - 10e-15 * 1.44).abs() < 1e-27);
        assert_eq!(point.fall.stored, 0.0);
        assert!((point.rise.drawn - 1.2 * 2e-14).abs() < 1e-27);
        let energy = point.rise.energy(1e-10);
        let expected = 1.2 * 2e-14 - 1e-10 * point.rise.window - 10e-15 * 1.44;
        assert!((energy - expected).abs() < 1e-27, "{energy:e}");
    }

    #[test]
    fn output_just_past_one_percent_of_its_rail_fails() {
        for (name, value) in [
            ("start_0", 1.1885),
            ("end_a_0", 0.0115),
            ("end_b_0", 1.1885),
        ] {
            let mut case = values();
            case.iter_mut().find(|(n, _)| *n == name).unwrap().1 = value;
            assert!(figures(&case).is_ok(), "{name} = {value}");
        }
        for (name, value) in [
            ("start_0", 1.1875),
            ("end_a_0", 0.0125),
            ("end_b_0", 1.1875),
        ] {
            let mut case = values();
            case.iter_mut().find(|(n, _)| *n == name).unwrap().1 = value;
            assert!(figures(&case).is_err(), "{name} = {value}");
        }
    }

    #[test]
    fn missing_or_bad_figures_fail() {
        for missing in ["supply", "delay_b_0", "slew_a_0", "charge_b_0", "end_b_0"] {
            let case: Vec<_> = values()
                .into_iter()
                .filter(|(n, _)| *n != missing)
                .collect();
            assert!(figures(&case).is_err(), "{missing}");
        }
        let mut negative = values();
        negative[3].1 = -30e-12;
        assert!(figures(&negative).is_err());
    }

    #[test]
    fn bad_sessions_fail() {
        let mut no_side = nand_session();
        no_side.levels.clear();
        assert!(arc_spec(Path::new("run"), &setup(), &no_side, STEPS).is_err());
        let mut no_point = nand_session();
        no_point.points.clear();
        assert!(arc_spec(Path::new("run"), &setup(), &no_point, STEPS).is_err());
        let mut zero_load = nand_session();
        zero_load.points[0].1 = 0.0;
        assert!(arc_spec(Path::new("run"), &setup(), &zero_load, STEPS).is_err());
        let mut zero_k = nand_session();
        zero_k.k = 0.0;
        assert!(arc_spec(Path::new("run"), &setup(), &zero_k, STEPS).is_err());
    }
}
