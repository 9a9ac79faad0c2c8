// Stand-in for the mapping branch's Yosys runs, replaced at its merge

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::Failure;

pub struct Mapped {
    pub verilog: PathBuf,
    pub json: PathBuf,
    pub log: PathBuf,
    pub cells: BTreeMap<String, usize>,
}

pub fn map_design(library: &Path, rtl: &Path, top: &str, dir: &Path) -> Result<Mapped, Failure> {
    std::fs::create_dir_all(dir).map_err(|e| Failure::Run(e.to_string()))?;
    let library = library.canonicalize().map_err(|e| Failure::Input(e.to_string()))?;
    let rtl = rtl.canonicalize().map_err(|e| Failure::Input(e.to_string()))?;
    let lib = library.display();
    let script = format!(
        "read_liberty -lib {lib}\nread_verilog {}\nsynth -top {top}\nabc -liberty {lib}\n\
         opt_clean -purge\nrename -enumerate\nwrite_verilog -noattr mapped.v\nwrite_json mapped.json\n",
        rtl.display()
    );
    std::fs::write(dir.join("map.ys"), script).map_err(|e| Failure::Run(e.to_string()))?;
    let status = Command::new("yosys")
        .args(["-q", "-l", "map.log", "map.ys"])
        .current_dir(dir)
        .status()
        .map_err(|e| Failure::Run(e.to_string()))?;
    if !status.success() {
        return Err(Failure::Run("yosys failed".into()));
    }
    Ok(Mapped {
        verilog: dir.join("mapped.v"),
        json: dir.join("mapped.json"),
        log: dir.join("map.log"),
        cells: BTreeMap::new(),
    })
}
