// Shared command-line arguments

use std::path::PathBuf;

use clap::builder::{PossibleValuesParser, TypedValueParser};
use clap::Args;

use crate::error::Failure;
use crate::eye::{AttenuationFrequency, ShuntForm};
use crate::limits;
use crate::line;

/// Where the technology LEF comes from.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct KitArgs {
    /// Technology LEF [default: the kit's, below $PDK_ROOT]
    #[arg(long, value_name = "PATH")]
    pub lef: Option<PathBuf>,

    /// Process kit
    #[arg(long, value_name = "NAME", default_value = line::KIT)]
    pub kit: String,
}

impl KitArgs {
    /// Technology LEF from --lef, or the kit's below $PDK_ROOT.
    pub fn lef(&self) -> Result<PathBuf, Failure> {
        if let Some(path) = &self.lef {
            return Ok(path.clone());
        }
        let root = std::env::var("PDK_ROOT").ok();
        Ok(line::tech_lef_path(&self.kit, root.as_deref())?)
    }
}

/// The link of `wulex eye` and `wulex optimum`, without G' and R_t.
#[derive(Args, Debug, Clone, PartialEq)]
pub struct LinkArgs {
    #[arg(long, value_name = "NAME", default_value = "TopMetal2", help = layer_help())]
    pub layer: String,

    #[arg(long, value_name = "UM", default_value = "2", help = width_help())]
    #[arg(value_parser = width, allow_negative_numbers = true)]
    pub width: f64,

    #[arg(long, value_name = "MM", default_value = "6")]
    #[arg(value_parser = limits::LENGTH, allow_negative_numbers = true)]
    #[arg(help = limits::LENGTH.help("Line length"))]
    pub length: f64,

    #[arg(long, value_name = "NH_MM", default_value = "0.5")]
    #[arg(value_parser = limits::INDUCTANCE, allow_negative_numbers = true)]
    #[arg(help = limits::INDUCTANCE.help("L'"))]
    pub inductance: f64,

    #[arg(long, value_name = "GBPS", default_value = "10")]
    #[arg(value_parser = limits::RATE, allow_negative_numbers = true)]
    #[arg(help = limits::RATE.help("Bit rate"))]
    pub rate: f64,

    #[arg(long, value_name = "SHARE", default_value = "0.2")]
    #[arg(value_parser = limits::RISE, allow_negative_numbers = true)]
    #[arg(help = limits::RISE.help("Input edge t_r as a share of the bit time T"))]
    pub rise: f64,

    /// Attenuation at 0.34/t_r, at half the bit rate, or its high-frequency limit
    #[arg(
        long,
        value_name = "FREQUENCY",
        default_value = "edge",
        value_parser = PossibleValuesParser::new(["edge", "nyquist", "limit"])
            .try_map(|text| AttenuationFrequency::parse(&text)),
    )]
    pub at: AttenuationFrequency,

    /// G' spread along the line in V_r as published, or the transmission past the three lumped
    /// shunts
    #[arg(
        long,
        value_name = "FORM",
        default_value = "published",
        value_parser = PossibleValuesParser::new(["published", "lumped"])
            .try_map(|text| ShuntForm::parse(&text)),
    )]
    pub shunts: ShuntForm,

    #[command(flatten)]
    pub kit: KitArgs,
}

fn layer_help() -> String {
    format!(
        "Top-metal layer of the kit's technology LEF ({})",
        line::TOP_METALS.join(" or ")
    )
}

fn width_help() -> String {
    format!(
        "Line width (the layer's minimum to its MAXWIDTH in the LEF, or to {} um)",
        limits::WIDTH_MAX_UM
    )
}

/// A finite width, for a value parser. Its range depends on the layer and is checked later.
fn width(text: &str) -> Result<f64, String> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!(
            "not a number, give um from the layer's minimum to its MAXWIDTH, or to {} um",
            limits::WIDTH_MAX_UM
        )),
    }
}
