// Designs mapped to Wulex's libraries

pub mod yosys;
