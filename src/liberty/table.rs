// Tables of two indices and their bilinear interpolation

/// A table over input_net_transition (index_1, ns) and total_output_net_capacitance
/// (index_2, pF). `values[i][j]` is the entry at index_1[i] and index_2[j].
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}
