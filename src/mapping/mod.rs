// Designs mapped to Wulex's libraries

pub mod netlist;
pub mod sensitise;
pub mod timing;
pub mod yosys;
