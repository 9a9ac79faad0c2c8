pub mod bench;
pub mod cases;
pub mod cli;
pub mod eye;
pub mod ladder;
pub mod line;
pub mod report;
pub mod spice;
