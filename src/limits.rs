// Ranges of link inputs

use crate::error::Failure;
use crate::line::Layer;

/// Range of one input in the unit that it is typed in, both ends allowed.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Range {
    /// Option name without its dashes
    pub option: &'static str,
    pub unit: &'static str,
    pub low: f64,
    pub high: f64,
}

pub const RATE: Range = Range {
    option: "rate",
    unit: "Gb/s",
    low: 0.1,
    high: 100.0,
};

pub const LENGTH: Range = Range {
    option: "length",
    unit: "mm",
    low: 0.1,
    high: 100.0,
};

pub const RISE: Range = Range {
    option: "rise",
    unit: "T",
    low: 0.05,
    high: 0.5,
};

pub const INDUCTANCE: Range = Range {
    option: "inductance",
    unit: "nH/mm",
    low: 0.05,
    high: 5.0,
};

pub const CONDUCTANCE: Range = Range {
    option: "conductance",
    unit: "S/m",
    low: 0.0,
    high: 20.0,
};

pub const TERMINATION: Range = Range {
    option: "termination",
    unit: "ohm",
    low: 5.0,
    high: 4000.0,
};

pub const SWING: Range = Range {
    option: "swing",
    unit: "V",
    low: 0.1,
    high: 5.0,
};

/// Widest line where the technology LEF states no MAXWIDTH for the layer (um).
pub const WIDTH_MAX_UM: f64 = 30.0;

/// Bounds of the G' grid of `wulex optimum`.
pub const CONDUCTANCE_GRID: Range = Range {
    option: "conductances",
    ..CONDUCTANCE
};

/// Bounds of the R_t grid of `wulex optimum`.
pub const TERMINATION_GRID: Range = Range {
    option: "terminations",
    ..TERMINATION
};

/// Every range of a fixed figure, for the user guide's table.
pub const TABLE: [Range; 7] = [
    RATE,
    LENGTH,
    RISE,
    INDUCTANCE,
    CONDUCTANCE,
    TERMINATION,
    SWING,
];

/// Width range of a layer, from its WIDTH to its MAXWIDTH or WIDTH_MAX_UM.
pub fn width(layer: &Layer) -> Range {
    Range {
        option: "width",
        unit: "um",
        low: layer.min_width_um,
        high: layer.max_width_um.unwrap_or(WIDTH_MAX_UM),
    }
}

impl Range {
    pub fn contains(&self, value: f64) -> bool {
        value >= self.low && value <= self.high
    }

    /// The range as "LOW to HIGH UNIT".
    pub fn span(&self) -> String {
        format!("{} to {} {}", shown(self.low), shown(self.high), self.unit)
    }

    /// The value itself, or a one-line message naming the option, range and unit.
    pub fn check(&self, value: f64) -> Result<f64, Failure> {
        if self.contains(value) {
            Ok(value)
        } else {
            Err(Failure::Input(format!(
                "--{} {} is outside {}",
                self.option,
                shown(value),
                self.span()
            )))
        }
    }

    /// A finite number from its text, for a value parser. The range is checked later.
    pub fn number(&self, text: &str) -> Result<f64, String> {
        match text.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(format!("not a number, give {}", self.span())),
        }
    }

    /// Help text of the option: what it sets, then its range.
    pub fn help(&self, what: &str) -> String {
        format!("{what} ({})", self.span())
    }
}

// Parse the text on the command line, so that a garbled number is refused with its range.
impl clap::builder::TypedValueParser for Range {
    type Value = f64;

    fn parse_ref(
        &self,
        command: &clap::Command,
        arg: Option<&clap::Arg>,
        value: &std::ffi::OsStr,
    ) -> Result<f64, clap::Error> {
        let range = *self;
        (move |text: &str| range.number(text)).parse_ref(command, arg, value)
    }
}

/// A number as typed where it is of ordinary size, in exponent form where plain digits would
/// run long (1e10 rather than 10000000000).
pub fn shown(value: f64) -> String {
    let size = value.abs();
    if value == 0.0 || (1e-4..1e7).contains(&size) || !value.is_finite() {
        format!("{value}")
    } else {
        format!("{value:e}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn layer(min: f64, max: Option<f64>) -> Layer {
        Layer {
            name: "TopMetal2".into(),
            ohm_per_square: 0.0145,
            area_pf_per_um2: 3.23e-6,
            edge_pf_per_um: 4.18e-5,
            min_width_um: min,
            max_width_um: max,
        }
    }

    /// Values just inside and just outside both ends, one part in 1e9 away.
    fn edges(range: &Range) -> ([f64; 2], [f64; 2]) {
        let step = |value: f64| {
            if value == 0.0 {
                1e-12
            } else {
                value.abs() * 1e-9
            }
        };
        (
            [range.low + step(range.low), range.high - step(range.high)],
            [range.low - step(range.low), range.high + step(range.high)],
        )
    }

    #[test]
    fn every_range_takes_its_ends_and_refuses_just_past_them() {
        let mut ranges = TABLE.to_vec();
        ranges.extend([
            CONDUCTANCE_GRID,
            TERMINATION_GRID,
            width(&layer(2.0, None)),
            width(&layer(1.64, Some(12.0))),
        ]);
        for range in &ranges {
            println!("limits: --{} {}", range.option, range.span());
            let (inside, outside) = edges(range);
            for value in [range.low, range.high, inside[0], inside[1]] {
                assert_eq!(range.check(value).unwrap(), value, "{range:?} {value}");
            }
            for value in outside {
                let message = range.check(value).unwrap_err().to_string();
                assert!(
                    message.starts_with(&format!("--{} ", range.option))
                        && message.ends_with(&format!(" is outside {}", range.span())),
                    "{message}"
                );
            }
            assert!(range.check(f64::NAN).is_err());
        }
    }

    #[test]
    fn stated_ranges() {
        let span = |range: Range| range.span();
        assert_eq!(span(RATE), "0.1 to 100 Gb/s");
        assert_eq!(span(LENGTH), "0.1 to 100 mm");
        assert_eq!(span(RISE), "0.05 to 0.5 T");
        assert_eq!(span(INDUCTANCE), "0.05 to 5 nH/mm");
        assert_eq!(span(CONDUCTANCE), "0 to 20 S/m");
        assert_eq!(span(TERMINATION), "5 to 4000 ohm");
        assert_eq!(span(SWING), "0.1 to 5 V");
        assert_eq!(span(CONDUCTANCE_GRID), span(CONDUCTANCE));
        assert_eq!(span(TERMINATION_GRID), span(TERMINATION));
    }

    #[test]
    fn width_runs_from_the_layer_minimum_to_maxwidth_or_the_stated_figure() {
        assert_eq!(width(&layer(2.0, None)).span(), "2 to 30 um");
        assert_eq!(width(&layer(1.64, Some(12.0))).span(), "1.64 to 12 um");
        assert_eq!(
            width(&layer(2.0, None))
                .check(1.999)
                .unwrap_err()
                .to_string(),
            "--width 1.999 is outside 2 to 30 um"
        );
    }

    #[test]
    fn unit_slips_of_a_thousand_are_refused() {
        // the test chip's extremes, typed a thousand times too large or too small
        for (range, low, high) in [
            (RATE, 1.0, 20.0),
            (LENGTH, 3.0, 30.0),
            (INDUCTANCE, 0.3, 0.8),
            (TERMINATION, 50.0, 400.0),
            (SWING, 1.2, 3.3),
        ] {
            for value in [low, high] {
                assert!(range.check(value).is_ok(), "{range:?} {value}");
                assert!(range.check(value * 1e3).is_err(), "{range:?} {value}");
                assert!(range.check(value / 1e3).is_err(), "{range:?} {value}");
            }
        }

        // G' may be zero, so only a slip upwards can be caught
        assert!(CONDUCTANCE.check(4.0).is_ok());
        assert!(CONDUCTANCE.check(0.5e3).is_err());

        // a share in per cent
        assert!(RISE.check(20.0).is_err());
    }

    #[test]
    fn messages_show_the_value_in_a_readable_form() {
        assert_eq!(
            RATE.check(10e9).unwrap_err().to_string(),
            "--rate 1e10 is outside 0.1 to 100 Gb/s"
        );
        assert_eq!(
            RATE.check(1e-9).unwrap_err().to_string(),
            "--rate 1e-9 is outside 0.1 to 100 Gb/s"
        );
        assert_eq!(
            LENGTH.check(-3.0).unwrap_err().to_string(),
            "--length -3 is outside 0.1 to 100 mm"
        );
        assert_eq!(shown(6000.0), "6000");
        assert_eq!(shown(0.0005), "0.0005");
    }

    #[test]
    fn garbled_numbers_are_refused_with_the_range() {
        assert_eq!(RATE.number(" 10 "), Ok(10.0));
        for text in ["ten", "", "1,5", "nan", "inf", "10e"] {
            let message = RATE.number(text).unwrap_err();
            assert_eq!(message, "not a number, give 0.1 to 100 Gb/s", "'{text}'");
        }
    }

    #[test]
    fn user_guide_states_each_range_once() {
        let guide = std::fs::read_to_string(
            std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/eye_model.md"),
        )
        .unwrap();
        for range in TABLE {
            let cells = format!(
                "| {} | {} to {} |",
                range.unit,
                shown(range.low),
                shown(range.high)
            );
            let rows: Vec<&str> = guide
                .lines()
                .filter(|line| {
                    line.contains(&format!("`--{}`", range.option)) && line.contains(&cells)
                })
                .collect();
            assert_eq!(
                rows.len(),
                1,
                "--{}: no single row with '{cells}'",
                range.option
            );
        }
        let width = format!(
            "| um | the layer's WIDTH to its MAXWIDTH, or to {} |",
            shown(WIDTH_MAX_UM)
        );
        assert_eq!(guide.matches(&width).count(), 1, "no row with '{width}'");
    }
}
