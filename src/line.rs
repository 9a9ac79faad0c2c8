// Top-metal line data

use std::fmt;
use std::path::{Path, PathBuf};

/// Kit whose technology LEF gives the top-metal data.
pub const KIT: &str = "ihp-sg13g2";

/// Technology LEF of the kit, below $PDK_ROOT.
pub const TECH_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";

/// Top-metal layers of the kit, the only layers that a link may use.
pub const TOP_METALS: [&str; 2] = ["TopMetal1", "TopMetal2"];

#[derive(Debug, Clone, PartialEq)]
pub struct LineError(pub String);

impl fmt::Display for LineError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for LineError {}

fn fail<T>(message: impl Into<String>) -> Result<T, LineError> {
    Err(LineError(message.into()))
}

/// Routing-layer figures from a technology LEF, in LEF units.
#[derive(Debug, Clone, PartialEq)]
pub struct Layer {
    pub name: String,
    /// RESISTANCE RPERSQ (ohm per square)
    pub ohm_per_square: f64,
    /// CAPACITANCE CPERSQDIST (pF/um^2)
    pub area_pf_per_um2: f64,
    /// EDGECAPACITANCE (pF/um)
    pub edge_pf_per_um: f64,
    /// WIDTH, the layer's minimum width (um)
    pub min_width_um: f64,
    /// MAXWIDTH, where the LEF states one (um)
    pub max_width_um: Option<f64>,
}

/// Path of the kit's technology LEF for a kit name and $PDK_ROOT.
pub fn tech_lef_path(kit: &str, pdk_root: Option<&str>) -> Result<PathBuf, LineError> {
    if kit != KIT {
        return fail(format!("kit '{kit}' is not supported (only {KIT})"));
    }
    match pdk_root {
        Some(root) if !root.is_empty() => Ok(Path::new(root).join(KIT).join(TECH_LEF)),
        _ => fail("PDK_ROOT is not set, so the kit's technology LEF can't be found"),
    }
}

/// Read one routing layer from LEF text.
pub fn parse_layer(lef: &str, name: &str) -> Result<Layer, LineError> {
    let mut inside = false;
    let mut found = false;
    let mut rpersq = None;
    let mut cpersqdist = None;
    let mut edge = None;
    let mut width = None;
    let mut max_width = None;

    for raw in lef.lines() {
        let line = raw.split('#').next().unwrap_or("").trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        if !inside {
            if words.len() >= 2 && words[0] == "LAYER" && words[1] == name {
                inside = true;
                found = true;
            }
            continue;
        }
        if words[0] == "END" && words.get(1) == Some(&name) {
            break;
        }

        // read the value of a known statement
        let value = |index: usize| -> Result<f64, LineError> {
            let text = words
                .get(index)
                .map(|w| w.trim_end_matches(';'))
                .unwrap_or("");
            text.parse::<f64>()
                .map_err(|_| LineError(format!("layer {name}: can't read '{line}'")))
        };
        match (words[0], words.get(1).copied()) {
            ("RESISTANCE", Some("RPERSQ")) => rpersq = Some(value(2)?),
            ("CAPACITANCE", Some("CPERSQDIST")) => cpersqdist = Some(value(2)?),
            ("EDGECAPACITANCE", _) => edge = Some(value(1)?),
            // take only a whole one-value statement, because spacing-table rows also begin with WIDTH
            ("WIDTH", _) if line.ends_with(';') && words.len() == 3 => width = Some(value(1)?),
            ("MAXWIDTH", _) => max_width = Some(value(1)?),
            _ => {}
        }
    }

    if !found {
        return fail(format!("the technology LEF has no layer '{name}'"));
    }
    let need = |value: Option<f64>, what: &str| -> Result<f64, LineError> {
        match value {
            Some(v) if v.is_finite() && v > 0.0 => Ok(v),
            Some(v) => fail(format!(
                "layer {name}: {what} is {v}, not a positive number"
            )),
            None => fail(format!("layer {name}: the LEF gives no {what}")),
        }
    };
    let min_width_um = need(width, "WIDTH")?;
    let max_width_um = match max_width {
        Some(_) => Some(need(max_width, "MAXWIDTH")?),
        None => None,
    };
    if let Some(max) = max_width_um {
        if max < min_width_um {
            return fail(format!(
                "layer {name}: MAXWIDTH {max} is below WIDTH {min_width_um}"
            ));
        }
    }
    Ok(Layer {
        name: name.to_string(),
        ohm_per_square: need(rpersq, "RESISTANCE RPERSQ")?,
        area_pf_per_um2: need(cpersqdist, "CAPACITANCE CPERSQDIST")?,
        edge_pf_per_um: need(edge, "EDGECAPACITANCE")?,
        min_width_um,
        max_width_um,
    })
}

/// Read one routing layer from a LEF file.
pub fn read_layer(path: &Path, name: &str) -> Result<Layer, LineError> {
    let text = std::fs::read_to_string(path).map_err(|e| {
        LineError(format!(
            "can't read the technology LEF {}: {e}",
            path.display()
        ))
    })?;
    parse_layer(&text, name)
}

/// Per-length line constants in SI units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    /// R' (ohm/m)
    pub r: f64,
    /// L' (H/m)
    pub l: f64,
    /// G' (S/m)
    pub g: f64,
    /// C' (F/m)
    pub c: f64,
}

impl Line {
    /// Line of a layer at a width, with L' and G' stated.
    ///
    /// C' counts the area term and both edges, which is an isolated line over substrate.
    pub fn from_layer(layer: &Layer, width_um: f64, l: f64, g: f64) -> Result<Line, LineError> {
        if !(width_um.is_finite() && width_um > 0.0) {
            return fail(format!("width must be positive, got {width_um} um"));
        }
        if width_um < layer.min_width_um * (1.0 - 1e-9) {
            return fail(format!(
                "width {width_um} um is below the minimum {} um of {}",
                layer.min_width_um, layer.name
            ));
        }
        let r = layer.ohm_per_square / (width_um * 1e-6);
        let pf_per_um = layer.area_pf_per_um2 * width_um + 2.0 * layer.edge_pf_per_um;
        let c = pf_per_um * 1e-12 / 1e-6;
        Line::new(r, l, g, c)
    }

    pub fn new(r: f64, l: f64, g: f64, c: f64) -> Result<Line, LineError> {
        let positive = |v: f64, what: &str| -> Result<(), LineError> {
            if v.is_finite() && v > 0.0 {
                Ok(())
            } else {
                fail(format!("{what} must be positive, got {v}"))
            }
        };
        positive(r, "R'")?;
        positive(l, "L'")?;
        positive(c, "C'")?;
        if !(g.is_finite() && g >= 0.0) {
            return fail(format!("G' must be zero or positive, got {g} S/m"));
        }
        Ok(Line { r, l, g, c })
    }

    /// Same line with another inserted conductance.
    pub fn with_conductance(&self, g: f64) -> Result<Line, LineError> {
        Line::new(self.r, self.l, g, self.c)
    }

    /// Characteristic impedance sqrt(L'/C') of the lossless line.
    pub fn z0(&self) -> f64 {
        (self.l / self.c).sqrt()
    }

    /// Time of flight over a length (m).
    pub fn time_of_flight(&self, length: f64) -> f64 {
        length * (self.l * self.c).sqrt()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "
LAYER TopMetal2
  TYPE ROUTING ;
  WIDTH 2 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00   50.00
  WIDTH 0.00         2.0    2.0 ;
  RESISTANCE RPERSQ 0.0145 ;
  CAPACITANCE  CPERSQDIST 3.23E-06 ;
  EDGECAPACITANCE  4.18E-05 ;
END TopMetal2
";

    #[test]
    fn topmetal2_at_two_microns() {
        let layer = parse_layer(LEF, "TopMetal2").unwrap();
        let line = Line::from_layer(&layer, 2.0, 0.5e-6, 0.0).unwrap();
        assert!((line.r - 7250.0).abs() < 1e-9);
        assert!((line.c - 90.06e-12).abs() < 1e-16);
        assert!((line.z0() - 74.51).abs() < 0.01);
        assert!((line.time_of_flight(1e-3) - 6.710e-12).abs() < 1e-15);
    }

    #[test]
    fn spacing_table_width_does_not_replace_layer_width() {
        let layer = parse_layer(LEF, "TopMetal2").unwrap();
        assert_eq!(layer.min_width_um, 2.0);
    }

    #[test]
    fn spacing_row_without_semicolon_is_not_the_width() {
        let text = LEF.replace(
            "  WIDTH 0.00         2.0    2.0 ;",
            "  WIDTH 1.5 2.0\n  WIDTH 0.00 2.0 2.0 ;",
        );
        assert_eq!(parse_layer(&text, "TopMetal2").unwrap().min_width_um, 2.0);
    }

    #[test]
    fn maxwidth_is_read_where_stated() {
        assert_eq!(parse_layer(LEF, "TopMetal2").unwrap().max_width_um, None);
        let text = LEF.replace("  WIDTH 2 ;\n", "  WIDTH 2 ;\n  MAXWIDTH 30 ;\n");
        assert_eq!(
            parse_layer(&text, "TopMetal2").unwrap().max_width_um,
            Some(30.0)
        );

        // a garbled MAXWIDTH or one below WIDTH fails
        let garbled = LEF.replace("  WIDTH 2 ;\n", "  WIDTH 2 ;\n  MAXWIDTH 3x ;\n");
        assert!(parse_layer(&garbled, "TopMetal2").is_err());
        let narrow = LEF.replace("  WIDTH 2 ;\n", "  WIDTH 2 ;\n  MAXWIDTH 1.5 ;\n");
        let error = parse_layer(&narrow, "TopMetal2").unwrap_err();
        assert!(error.0.contains("MAXWIDTH 1.5 is below WIDTH 2"), "{error}");
    }

    #[test]
    fn unknown_layer_fails() {
        let error = parse_layer(LEF, "nokit_metal").unwrap_err();
        assert!(error.0.contains("no layer"), "{error}");
    }

    #[test]
    fn missing_statement_fails() {
        let text = LEF.replace("  EDGECAPACITANCE  4.18E-05 ;\n", "");
        let error = parse_layer(&text, "TopMetal2").unwrap_err();
        assert!(error.0.contains("EDGECAPACITANCE"), "{error}");
    }

    #[test]
    fn garbled_value_fails() {
        let text = LEF.replace("0.0145", "0.0x45");
        assert!(parse_layer(&text, "TopMetal2").is_err());
    }

    #[test]
    fn width_below_layer_minimum_fails() {
        let layer = parse_layer(LEF, "TopMetal2").unwrap();
        assert!(Line::from_layer(&layer, 1.999, 0.5e-6, 0.0).is_err());
        assert!(Line::from_layer(&layer, 2.0, 0.5e-6, 0.0).is_ok());
        assert!(Line::from_layer(&layer, 0.0, 0.5e-6, 0.0).is_err());
        assert!(Line::from_layer(&layer, -2.0, 0.5e-6, 0.0).is_err());
    }

    #[test]
    fn bad_line_constants_fail() {
        let layer = parse_layer(LEF, "TopMetal2").unwrap();
        assert!(Line::from_layer(&layer, 2.0, 0.0, 0.0).is_err());
        assert!(Line::from_layer(&layer, 2.0, -1e-7, 0.0).is_err());
        assert!(Line::from_layer(&layer, 2.0, 0.5e-6, -1e-9).is_err());
        assert!(Line::from_layer(&layer, 2.0, 0.5e-6, f64::NAN).is_err());
    }

    #[test]
    fn wrong_kit_name_fails() {
        let error = tech_lef_path("nokit", Some("/opt/pdk")).unwrap_err();
        assert!(error.0.contains("nokit"), "{error}");
        assert!(tech_lef_path(KIT, None).is_err());
    }
}
