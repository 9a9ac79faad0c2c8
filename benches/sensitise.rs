// Listing and sensitising the paths of the 16-bit ripple-carry adder

use std::path::Path;
use std::time::Instant;

use wulex::bench::design::choose;
use wulex::mapping::netlist::Netlist;
use wulex::mapping::sensitise::{sat_levels, stimuli, DesignPath};
use wulex::mapping::timing::{list_paths, Conditions, MappedDesign};
use wulex::mapping::yosys::map_design;

const LIBRARY: &str = "lib/wulex_typ.lib";
const DESIGN: &str = "tests/cases/ripple_adder.v";
const TOP: &str = "ripple_adder16";

fn main() {
    let folder = Path::new("target/bench/sensitise");
    println!(
        "sensitise: {TOP} of {DESIGN} mapped to {LIBRARY}, in {}",
        folder.display()
    );

    // map the design and list each pair's paths in OpenSTA
    let started = Instant::now();
    let mapped = map_design(
        Path::new(LIBRARY),
        Path::new(DESIGN),
        TOP,
        &folder.join("yosys"),
    )
    .unwrap_or_else(|e| panic!("{e}"));
    let netlist = Netlist::read(&mapped.json, TOP).unwrap_or_else(|e| panic!("{e}"));
    let mapping = started.elapsed().as_secs_f64();
    let started = Instant::now();
    let design = MappedDesign {
        liberty: Path::new(LIBRARY),
        verilog: &mapped.verilog,
        top: TOP,
    };
    let conditions = Conditions {
        slew_ns: 0.06,
        load_pf: 0.01,
    };
    let listed = list_paths("sta", &folder.join("sta"), design, conditions)
        .unwrap_or_else(|e| panic!("{e}"));
    let listing = started.elapsed().as_secs_f64();

    // pick each pair's sensitisable path and group the paths into stimuli
    let started = Instant::now();
    let mut queries = 0;
    let choices = choose(&listed.pairs, |path| {
        queries += 1;
        Ok(sat_levels(&netlist, path)?.is_some())
    })
    .unwrap_or_else(|e| panic!("{e}"));
    let paths: Vec<DesignPath> = choices
        .iter()
        .filter_map(|choice| choice.timed.as_ref().map(|c| c.path.clone()))
        .collect();
    let stimuli = stimuli(&netlist, &paths).unwrap_or_else(|e| panic!("{e}"));
    let sensitising = started.elapsed().as_secs_f64();

    let listed_paths: usize = listed.pairs.iter().map(|pair| pair.candidates.len()).sum();
    let false_paths: usize = choices.iter().map(|c| c.false_paths.len()).sum();
    let unsensitised = choices.iter().filter(|c| c.timed.is_none()).count();
    println!(
        "sensitise: {} inputs, {} outputs, {} cells, {} pairs, {listed_paths} paths listed",
        netlist.inputs.len(),
        netlist.outputs.len(),
        netlist.instances.len(),
        listed.pairs.len()
    );
    println!(
        "sensitise: {} paths sensitised, {false_paths} false, {unsensitised} pairs without a \
         sensitised path, {queries} path queries, {} stimuli",
        paths.len(),
        stimuli.len()
    );
    println!(
        "sensitise: Yosys {mapping:.2} s, OpenSTA listing {listing:.2} s, SAT and stimuli \
         {sensitising:.2} s, total {:.2} s",
        mapping + listing + sensitising
    );
}
