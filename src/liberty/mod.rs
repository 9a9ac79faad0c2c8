// Driver-cell Liberty: tables, interpolation, the grid study and the writer

pub mod area;
pub mod characterise;
pub mod grid;
pub mod run;
pub mod study;
pub mod summary;
pub mod table;
pub mod writer;

pub use area::cell_area;
pub use grid::{CellGrid, CornerScale, Grid};
pub use table::Table;
pub use writer::{liberty_text, write_library};

/// Sense of an arc, as Liberty's timing_sense names it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    /// Liberty's name of the sense.
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

/// A condition on the other inputs of a cell: the Liberty `when` and the SDF condition.
#[derive(Debug, Clone, PartialEq)]
pub struct Condition {
    /// Liberty boolean expression, as `A&!B`
    pub when: String,
    /// SDF condition, as `(A == 1'b1) && (B == 1'b0)`
    pub sdf_cond: String,
}

/// One timing group of the output pin. Tables are indexed by input_net_transition (ns) and
/// total_output_net_capacitance (pF), and hold ns.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub sense: Sense,
    /// None for the group that holds the slowest state at every point
    pub condition: Option<Condition>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// One internal_power group of the output pin, in pJ per event by the output's edge.
#[derive(Debug, Clone, PartialEq)]
pub struct PowerGroup {
    pub related_pin: String,
    pub condition: Option<Condition>,
    pub rise_power: Table,
    pub fall_power: Table,
}

/// An input pin with its capacitance in pF and its max_transition in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
}

/// The output pin: its function, max_capacitance in pF, and timing and power groups.
#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub timing: Vec<TimingGroup>,
    pub power: Vec<PowerGroup>,
}

/// Leakage of one input state in nW, with its `when` over the inputs.
#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

/// One cell of the library.
#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    /// Area in um^2 from the kit's LEF
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub output: OutputPin,
    pub leakage: Vec<Leakage>,
}

impl CellModel {
    /// The mean of the leakage states in nW, Liberty's cell_leakage_power.
    pub fn cell_leakage(&self) -> Option<f64> {
        if self.leakage.is_empty() {
            return None;
        }
        Some(self.leakage.iter().map(|state| state.value).sum::<f64>() / self.leakage.len() as f64)
    }
}

/// Operating conditions of a library: the corner's name, process, supply and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Conditions {
    pub name: String,
    pub process: String,
    pub voltage: f64,
    pub temperature: f64,
}

/// One library: a corner's cells, with the comment that names its generator and run.
#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub comment: Vec<String>,
    pub conditions: Conditions,
    pub cells: Vec<CellModel>,
}
