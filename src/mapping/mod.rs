// Designs mapped to the library

pub mod netlist;
pub mod sensitise;
pub mod yosys;
