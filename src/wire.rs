// Link wire as SPEF and SPICE

use std::fmt::Write;

use crate::error::Failure;
use crate::line::Line;

/// Longest segment of a timed wire (m).
pub const MAX_SEGMENT: f64 = 100e-6;

/// A uniform wire cut into equal R-L-C segments, each with its C at its far end.
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub line: Line,
    /// m
    pub length: f64,
    pub segments: usize,
}

/// An instance pin that the wire connects, as SPEF names it (`driver:Y`).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pin<'a> {
    pub instance: &'a str,
    pub pin: &'a str,
}

impl Wire {
    /// The wire of `length` on `line`, in the fewest segments of at most `max_segment`.
    ///
    /// SPEF has no resistor to ground, so a line with shunt conductance is refused.
    pub fn new(line: Line, length: f64, max_segment: f64) -> Result<Wire, Failure> {
        if line.g != 0.0 {
            return Err(Failure::Input(format!(
                "a timed wire has no shunt conductance, but G' is {} S/m",
                line.g
            )));
        }
        if !(length.is_finite() && length > 0.0 && max_segment.is_finite() && max_segment > 0.0) {
            return Err(Failure::Input(format!(
                "wire length {length:e} m and segment {max_segment:e} m must be positive"
            )));
        }
        let segments = (length / max_segment - 1e-9).ceil().max(1.0) as usize;
        Ok(Wire {
            line,
            length,
            segments,
        })
    }

    /// Resistance of one segment (ohm).
    pub fn segment_r(&self) -> f64 {
        self.line.r * self.length / self.segments as f64
    }

    /// Inductance of one segment (H).
    pub fn segment_l(&self) -> f64 {
        self.line.l * self.length / self.segments as f64
    }

    /// Capacitance of one segment (F).
    pub fn segment_c(&self) -> f64 {
        self.line.c * self.length / self.segments as f64
    }

    /// SPEF of the wire as net `net` of `design`, from the driver's pin to the load's.
    ///
    /// Each segment's L is written on the node pair of its R, where the SPICE subcircuit puts
    /// it in series. OpenSTA does not use *INDUC, and an inductor on a node pair of its own
    /// would cut the RC path that it times.
    pub fn spef(&self, design: &str, net: &str, driver: Pin, load: Pin) -> String {
        let node = |index: usize| match index {
            0 => format!("{}:{}", driver.instance, driver.pin),
            last if last == self.segments => format!("{}:{}", load.instance, load.pin),
            inner => format!("{net}:{inner}"),
        };
        let picofarads = self.segment_c() * 1e12;

        let mut text = String::new();
        for line in [
            "*SPEF \"IEEE 1481-1998\"".to_string(),
            format!("*DESIGN \"{design}\""),
            "*DATE \"none\"".to_string(),
            "*VENDOR \"Wulex\"".to_string(),
            "*PROGRAM \"wulex\"".to_string(),
            format!("*VERSION \"{}\"", env!("CARGO_PKG_VERSION")),
            "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"".to_string(),
            "*DIVIDER /".to_string(),
            "*DELIMITER :".to_string(),
            "*BUS_DELIMITER [ ]".to_string(),
            "*T_UNIT 1 NS".to_string(),
            "*C_UNIT 1 PF".to_string(),
            "*R_UNIT 1 OHM".to_string(),
            "*L_UNIT 1 HENRY".to_string(),
        ] {
            writeln!(text, "{line}").unwrap();
        }

        // net, its pins and its elements
        writeln!(
            text,
            "\n*D_NET {net} {:.6e}",
            picofarads * self.segments as f64
        )
        .unwrap();
        writeln!(text, "*CONN").unwrap();
        writeln!(text, "*I {}:{} O", driver.instance, driver.pin).unwrap();
        writeln!(text, "*I {}:{} I", load.instance, load.pin).unwrap();
        writeln!(text, "*CAP").unwrap();
        for index in 1..=self.segments {
            writeln!(text, "{index} {} {picofarads:.6e}", node(index)).unwrap();
        }
        for (section, value) in [("*RES", self.segment_r()), ("*INDUC", self.segment_l())] {
            writeln!(text, "{section}").unwrap();
            for index in 1..=self.segments {
                writeln!(
                    text,
                    "{index} {} {} {value:.6e}",
                    node(index - 1),
                    node(index)
                )
                .unwrap();
            }
        }
        writeln!(text, "*END").unwrap();
        text
    }

    /// SPICE subcircuit `name` with ports `near` and `far`: R and L in series, then C to
    /// ground, for each segment.
    pub fn subcircuit(&self, name: &str) -> String {
        let node = |index: usize| match index {
            0 => "near".to_string(),
            last if last == self.segments => "far".to_string(),
            inner => format!("n{inner}"),
        };
        let (r, l, c) = (self.segment_r(), self.segment_l(), self.segment_c());
        let mut text = format!(".subckt {name} near far\n");
        for index in 1..=self.segments {
            let (from, to) = (node(index - 1), node(index));
            writeln!(text, "R{index} {from} m{index} {r:.6e}").unwrap();
            writeln!(text, "L{index} m{index} {to} {l:.6e}").unwrap();
            writeln!(text, "C{index} {to} 0 {c:.6e}").unwrap();
        }
        text.push_str(".ends\n");
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn top_metal2() -> Line {
        Line::new(7250.0, 0.5e-6, 0.0, 90.06e-12).unwrap()
    }

    fn totals(text: &str, section: &str, next: &str) -> (usize, f64) {
        let start = text.find(section).unwrap() + section.len();
        let end = start + text[start..].find(next).unwrap();
        let values: Vec<f64> = text[start..end]
            .lines()
            .filter(|line| !line.trim().is_empty())
            .map(|line| line.split_whitespace().last().unwrap().parse().unwrap())
            .collect();
        (values.len(), values.iter().sum())
    }

    #[test]
    fn segments_of_at_most_100_um() {
        let wire = Wire::new(top_metal2(), 0.3e-3, MAX_SEGMENT).unwrap();
        assert_eq!(wire.segments, 3);
        assert_eq!(
            Wire::new(top_metal2(), 0.301e-3, MAX_SEGMENT)
                .unwrap()
                .segments,
            4
        );
        assert_eq!(
            Wire::new(top_metal2(), 50e-6, MAX_SEGMENT)
                .unwrap()
                .segments,
            1
        );
    }

    #[test]
    fn spef_totals_equal_the_line() {
        let wire = Wire::new(top_metal2(), 0.3e-3, MAX_SEGMENT).unwrap();
        let driver = Pin {
            instance: "driver",
            pin: "Y",
        };
        let load = Pin {
            instance: "receiver",
            pin: "A",
        };
        let text = wire.spef("link", "wire", driver, load);
        assert!(text.contains("*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n"));

        // C in pF, R in ohm, L in H over three segments
        let (count, c) = totals(&text, "*CAP\n", "*RES");
        assert_eq!(count, 3);
        assert!((c - 90.06e-12 * 0.3e-3 * 1e12).abs() < 1e-9, "{c}");
        let (count, r) = totals(&text, "*RES\n", "*INDUC");
        assert_eq!(count, 3);
        assert!((r - 7250.0 * 0.3e-3).abs() < 1e-6, "{r}");
        let (count, l) = totals(&text, "*INDUC\n", "*END");
        assert_eq!(count, 3);
        assert!((l - 0.5e-6 * 0.3e-3).abs() < 1e-15, "{l}");

        // the path runs from the driver's pin to the load's
        assert!(text.contains("\n1 driver:Y wire:1 7.250000e-1\n"));
        assert!(text.contains("\n3 wire:2 receiver:A 7.250000e-1\n"));
        assert!(text.ends_with("*END\n"));
    }

    #[test]
    fn subcircuit_matches_the_spef() {
        let wire = Wire::new(top_metal2(), 0.3e-3, MAX_SEGMENT).unwrap();
        let text = wire.subcircuit("wire");
        assert!(text.starts_with(".subckt wire near far\n"));
        assert!(
            text.contains("R1 near m1 7.250000e-1\nL1 m1 n1 5.000000e-11\nC1 n1 0 9.006000e-15\n")
        );
        assert!(text.contains("L3 m3 far 5.000000e-11\nC3 far 0 9.006000e-15\n.ends\n"));
    }

    #[test]
    fn bad_wires_fail() {
        let conductive = Line::new(7250.0, 0.5e-6, 1.0, 90.06e-12).unwrap();
        assert!(Wire::new(conductive, 1e-3, MAX_SEGMENT).is_err());
        assert!(Wire::new(top_metal2(), 0.0, MAX_SEGMENT).is_err());
        assert!(Wire::new(top_metal2(), 1e-3, f64::NAN).is_err());
    }
}
