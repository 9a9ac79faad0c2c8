// Mapping bench

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use super::design::{DESIGN, TOP};
use super::{clear_folder, finish};
use crate::drivers::CORNERS;
use crate::error::Failure;
use crate::liberty::{self, run::library_file};
use crate::mapping::timing::{list_paths, Conditions, Listed, MappedDesign};
use crate::mapping::yosys::{self, Equivalence, LibraryCell, Mapped};
use crate::report::run_line;

/// Input transition (ns) on every input and load (pF) on every output of the OpenSTA read.
pub const INPUT_SLEW_NS: f64 = 0.06;
pub const OUTPUT_LOAD_PF: f64 = 0.01;

/// What the mapping bench reads and where it writes.
#[derive(Debug, Clone)]
pub struct MappingInputs {
    /// RTL of the design
    pub design: PathBuf,
    /// Its top module
    pub top: String,
    /// Folder of wulex_CORNER.lib
    pub libraries: PathBuf,
    pub build: PathBuf,
    /// Second place for the short report
    pub report: Option<PathBuf>,
    /// Command line, for the report
    pub command: String,
}

/// The design mapped to one library, with every step that finished and the failures of the rest.
#[derive(Debug, Clone)]
pub struct LibraryMapping {
    pub corner: &'static str,
    pub library: PathBuf,
    pub folder: PathBuf,
    pub cells: BTreeMap<String, LibraryCell>,
    pub mapped: Option<Mapped>,
    pub equivalence: Option<Equivalence>,
    pub paths: Option<Listed>,
    pub failures: Vec<String>,
    /// The project's own design, whose mapped netlist must hold every library cell
    pub own_design: bool,
}

impl LibraryMapping {
    /// Instances whose cell is not in the library, by cell.
    pub fn unmapped(&self) -> Option<BTreeMap<String, usize>> {
        let mapped = self.mapped.as_ref()?;
        Some(yosys::unmapped_cells(mapped, &self.cells))
    }

    /// Library cells that the mapped netlist uses.
    pub fn kinds(&self) -> Option<usize> {
        let mapped = self.mapped.as_ref()?;
        Some(
            mapped
                .cells
                .keys()
                .filter(|kind| self.cells.contains_key(*kind))
                .count(),
        )
    }

    /// Instances of each cell in the mapped netlist, as `3 sg13g2_inv_1, 4 sg13g2_nand2_1`.
    pub fn cells_used(&self) -> Option<String> {
        let mapped = self.mapped.as_ref()?;
        let list: Vec<String> = mapped
            .cells
            .iter()
            .map(|(kind, count)| format!("{count} {kind}"))
            .collect();
        Some(list.join(", "))
    }

    /// Why the library fails although its figures may be printed: a step that failed, or a count
    /// that misses.
    ///
    /// Only the project's own design must use every library cell.
    pub fn fault(&self) -> Option<String> {
        let mut reasons = self.failures.clone();
        if let Some(unmapped) = self.unmapped().filter(|unmapped| !unmapped.is_empty()) {
            let list: Vec<String> = unmapped
                .iter()
                .map(|(kind, count)| format!("{count} {kind}"))
                .collect();
            reasons.push(format!("cells outside the library: {}", list.join(", ")));
        }
        if let Some(mapped) = self.mapped.as_ref().filter(|_| self.own_design) {
            let absent: Vec<&str> = self
                .cells
                .keys()
                .filter(|cell| !mapped.cells.contains_key(*cell))
                .map(String::as_str)
                .collect();
            if !absent.is_empty() {
                reasons.push(format!(
                    "library cells absent from the mapped netlist: {}",
                    absent.join(", ")
                ));
            }
        }
        if let Some(equivalence) = self.equivalence.as_ref().filter(|e| e.unproven > 0) {
            reasons.push(format!(
                "{} of {} nets not proved equal to the RTL ({})",
                equivalence.unproven,
                equivalence.compared,
                equivalence.log.display()
            ));
        }
        if let Some(paths) = &self.paths {
            if let Some(first) = paths.warnings.first() {
                reasons.push(format!(
                    "{} OpenSTA warnings, the first '{first}' ({})",
                    paths.warnings.len(),
                    paths.log.display()
                ));
            }
            if paths.pairs.is_empty() {
                reasons.push(format!("OpenSTA found no path ({})", paths.log.display()));
            }
        }
        (!reasons.is_empty()).then(|| format!("{}: {}", self.corner, reasons.join("; ")))
    }

    /// Figures of the steps that finished, as `name_CORNER = value` lines for signoff.
    pub fn figure_lines(&self) -> String {
        let corner = self.corner;
        let mut text = String::new();
        if let Some(unmapped) = self.unmapped() {
            let count: usize = unmapped.values().sum();
            writeln!(text, "unmapped_cells_{corner} = {count}").unwrap();
        }
        if let Some(equivalence) = &self.equivalence {
            writeln!(
                text,
                "equivalence_failures_{corner} = {}",
                equivalence.unproven
            )
            .unwrap();
        }
        if let Some(paths) = &self.paths {
            writeln!(text, "sta_warnings_{corner} = {}", paths.warnings.len()).unwrap();
        }
        if let (Some(kinds), Some(mapped)) = (self.kinds(), &self.mapped) {
            writeln!(text, "mapped_cell_kinds_{corner} = {kinds}").unwrap();
            writeln!(text, "mapped_cells_{corner} = {}", mapped.instances()).unwrap();
        }
        if let Some(paths) = &self.paths {
            writeln!(text, "design_paths_{corner} = {}", paths.pairs.len()).unwrap();
        }
        text
    }
}

/// Maps the design to one library in `folder`, proves it and reads it in OpenSTA.
///
/// The proof and the OpenSTA read both run once the mapping has finished, whatever the other
/// gives.
pub fn map_library(
    corner: &'static str,
    library: &Path,
    design: &Path,
    top: &str,
    folder: &Path,
) -> LibraryMapping {
    let mut result = LibraryMapping {
        corner,
        library: library.to_path_buf(),
        folder: folder.to_path_buf(),
        cells: BTreeMap::new(),
        mapped: None,
        equivalence: None,
        paths: None,
        failures: Vec::new(),
        own_design: own_design(design, top),
    };
    match yosys::library_cells(library) {
        Ok(cells) => result.cells = cells,
        Err(failure) => {
            result.failures.push(failure.to_string());
            return result;
        }
    }
    let mapped = match yosys::map_design(library, design, top, folder) {
        Ok(mapped) => mapped,
        Err(failure) => {
            result.failures.push(failure.to_string());
            return result;
        }
    };

    // prove and time the same netlist
    match yosys::prove_equivalent(library, design, &mapped.verilog, top, folder) {
        Ok(equivalence) => result.equivalence = Some(equivalence),
        Err(failure) => result.failures.push(failure.to_string()),
    }
    let design = MappedDesign {
        liberty: library,
        verilog: &mapped.verilog,
        top,
    };
    let conditions = Conditions {
        slew_ns: INPUT_SLEW_NS,
        load_pf: OUTPUT_LOAD_PF,
    };
    match list_paths("sta", folder, design, conditions) {
        Ok(paths) => result.paths = Some(paths),
        Err(failure) => result.failures.push(failure.to_string()),
    }
    result.mapped = Some(mapped);
    result
}

/// Whether `design` and `top` are the project's own design, compared by canonical path.
pub fn own_design(design: &Path, top: &str) -> bool {
    let own = Path::new(DESIGN).canonicalize();
    top == TOP && matches!((design.canonicalize(), own), (Ok(path), Ok(own)) if path == own)
}

/// `wulex bench mapping`: the design mapped to the library of each corner.
pub fn mapping(inputs: &MappingInputs) -> Result<(), Failure> {
    if !inputs.design.is_file() {
        return Err(Failure::Input(format!(
            "can't read the design {}",
            inputs.design.display()
        )));
    }

    // check each library's corner before the first run
    for corner in &CORNERS {
        let library = inputs.libraries.join(library_file(corner));
        liberty::check_corner(&library, corner, "the mapping bench reads it as")?;
    }

    let mut results = Vec::new();
    let mut faults = Vec::new();
    for corner in &CORNERS {
        let library = inputs.libraries.join(library_file(corner));
        let folder = inputs.build.join("mapping").join(corner.name);
        clear_folder(&folder)?;
        println!(
            "mapping {}: {} to {}",
            corner.name,
            inputs.design.display(),
            library.display()
        );
        let result = map_library(corner.name, &library, &inputs.design, &inputs.top, &folder);
        print!("{}", result.figure_lines());
        if let Some(cells) = result.cells_used() {
            println!("mapping {}: cells used: {cells}", corner.name);
        }
        match result.fault() {
            Some(fault) => {
                println!("mapping {}: fails, see {}", corner.name, folder.display());
                faults.push(fault);
            }
            None => println!(
                "mapping {}: passes, logs in {}",
                corner.name,
                folder.display()
            ),
        }
        results.push(result);
    }

    let report = report(&results, inputs);
    finish(
        &inputs.build,
        "mapping",
        &report,
        inputs.report.as_ref(),
        &faults,
    )
}

/// Short report of every library.
pub fn report(results: &[LibraryMapping], inputs: &MappingInputs) -> String {
    let mut text = String::from("# Design mapping\n\n");
    text.push_str(&run_line("bench mapping", &inputs.command));
    writeln!(
        text,
        "\n{} maps {} (top {}) to each library with `abc -liberty`. A fresh session reads the \
         library with its cells' functions and proves the mapped netlist equal to the RTL, net by \
         net. OpenSTA reads the mapped netlist with the same library and finds the worst path of \
         every input and output pair, with an input transition of {INPUT_SLEW_NS} ns and a load \
         of {OUTPUT_LOAD_PF} pF on every output.",
        yosys::yosys_version(),
        inputs.design.display(),
        inputs.top
    )
    .unwrap();

    // state which rule on unused cells applied
    if results.iter().any(|result| result.own_design) {
        writeln!(
            text,
            "\nThe design instantiates every library cell by name, so each library cell must \
             appear in its mapped netlist."
        )
        .unwrap();
    } else {
        writeln!(
            text,
            "\nThe rule that every library cell must appear in the mapped netlist applies only to \
             the project's own design ({DESIGN}, top {TOP}), so this design passes with \
             the cells it uses."
        )
        .unwrap();
    }
    for result in results {
        writeln!(text, "\n## Library {}\n", result.library.display()).unwrap();
        for failure in &result.failures {
            writeln!(text, "Failed: {failure}\n").unwrap();
        }
        let Some(mapped) = &result.mapped else {
            continue;
        };
        text.push_str("| figure | value |\n|---|---|\n");
        if let Some(unmapped) = result.unmapped() {
            let count: usize = unmapped.values().sum();
            writeln!(text, "| instances of cells outside the library | {count} |").unwrap();
        }
        if let Some(kinds) = result.kinds() {
            writeln!(
                text,
                "| library cells used | {kinds} of {} |",
                result.cells.len()
            )
            .unwrap();
        }
        if let Some(equivalence) = &result.equivalence {
            writeln!(
                text,
                "| nets not proved equal to the RTL | {} of {} |",
                equivalence.unproven, equivalence.compared
            )
            .unwrap();
        }
        if let Some(paths) = &result.paths {
            writeln!(text, "| OpenSTA warnings | {} |", paths.warnings.len()).unwrap();
            writeln!(
                text,
                "| input and output pairs with a path | {} ({} inputs, {} outputs) |",
                paths.pairs.len(),
                paths.inputs,
                paths.outputs
            )
            .unwrap();
        }
        text.push_str("\n| cell | instances | area (um²) |\n|---|---|---|\n");
        let mut total = Some(0.0);
        for (kind, count) in &mapped.cells {
            let area = result
                .cells
                .get(kind)
                .and_then(|cell| cell.area)
                .map(|area| area * *count as f64);
            total = total.zip(area).map(|(sum, area)| sum + area);
            let shown = match (result.cells.contains_key(kind), area) {
                (false, _) => "outside the library".to_string(),
                (true, None) => "not given".to_string(),
                (true, Some(area)) => format!("{area:.3}"),
            };
            writeln!(text, "| {kind} | {count} | {shown} |").unwrap();
        }
        let total = total.map_or("not known".to_string(), |area| format!("{area:.3}"));
        writeln!(text, "| total | {} | {total} |", mapped.instances()).unwrap();
        writeln!(
            text,
            "\nThe scripts and logs are in {}.",
            result.folder.display()
        )
        .unwrap();
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::mapping::timing::read_listing;

    fn cell(area: f64) -> LibraryCell {
        LibraryCell {
            area: Some(area),
            buffer: false,
        }
    }

    /// A library of two cells mapped with one instance of each and every check passing.
    fn passing() -> LibraryMapping {
        let folder = PathBuf::from("build/mapping/typ");
        LibraryMapping {
            corner: "typ",
            library: PathBuf::from("lib/wulex_typ.lib"),
            folder: folder.clone(),
            cells: BTreeMap::from([
                ("sg13g2_inv_1".to_string(), cell(5.4432)),
                ("sg13g2_xnor2_1".to_string(), cell(14.5152)),
            ]),
            mapped: Some(Mapped {
                verilog: folder.join("mapped.v"),
                json: folder.join("mapped.json"),
                log: folder.join("map_design.log"),
                cells: BTreeMap::from([
                    ("sg13g2_inv_1".to_string(), 1),
                    ("sg13g2_xnor2_1".to_string(), 2),
                ]),
            }),
            equivalence: Some(Equivalence {
                compared: 5,
                unproven: 0,
                log: folder.join("prove_equivalent.log"),
            }),
            paths: Some(Listed {
                pairs: read_listing("a y 0.1 u1/A\nb y 0.1 u1/B\nc y 0.2 u2/A u1/C\n").unwrap(),
                inputs: 3,
                outputs: 1,
                warnings: Vec::new(),
                log: folder.join("list_paths.log"),
            }),
            failures: Vec::new(),
            own_design: true,
        }
    }

    fn inputs() -> MappingInputs {
        MappingInputs {
            design: PathBuf::from("tests/cases/mapping_design.v"),
            top: "mapping_design".to_string(),
            libraries: PathBuf::from("lib"),
            build: PathBuf::from("build"),
            report: None,
            command: "wulex bench mapping".to_string(),
        }
    }

    #[test]
    fn passing_library_prints_every_figure() {
        let result = passing();
        assert_eq!(result.fault(), None);
        assert_eq!(
            result.figure_lines(),
            "unmapped_cells_typ = 0\nequivalence_failures_typ = 0\nsta_warnings_typ = 0\n\
             mapped_cell_kinds_typ = 2\nmapped_cells_typ = 3\ndesign_paths_typ = 3\n"
        );
        let report = report(&[result], &inputs());
        assert!(
            report.contains("| sg13g2_xnor2_1 | 2 | 29.030 |"),
            "{report}"
        );
        assert!(report.contains("| total | 3 | 34.474 |"), "{report}");
    }

    #[test]
    fn one_count_past_its_bound_fails() {
        let mut unmapped = passing();
        let cells = &mut unmapped.mapped.as_mut().unwrap().cells;
        cells.insert("$_XOR_".to_string(), 1);
        assert!(unmapped.figure_lines().contains("unmapped_cells_typ = 1\n"));
        assert!(unmapped.fault().unwrap().contains("1 $_XOR_"));
        assert!(report(&[unmapped], &inputs()).contains("| $_XOR_ | 1 | outside the library |"));

        let mut unproven = passing();
        unproven.equivalence.as_mut().unwrap().unproven = 1;
        assert!(unproven
            .figure_lines()
            .contains("equivalence_failures_typ = 1\n"));
        assert!(unproven.fault().unwrap().contains("1 of 5 nets"));

        let mut warned = passing();
        let warning = "Warning: mapped.v line 3, module nokit not found.".to_string();
        warned.paths.as_mut().unwrap().warnings.push(warning);
        assert!(warned.figure_lines().contains("sta_warnings_typ = 1\n"));
        assert!(warned.fault().unwrap().contains("1 OpenSTA warnings"));

        let mut narrow = passing();
        narrow.mapped.as_mut().unwrap().cells.remove("sg13g2_inv_1");
        assert!(narrow
            .figure_lines()
            .contains("mapped_cell_kinds_typ = 1\n"));
        assert!(narrow
            .fault()
            .unwrap()
            .contains("absent from the mapped netlist: sg13g2_inv_1"));
        assert!(report(&[narrow], &inputs()).contains("each library cell must appear"));

        let mut pathless = passing();
        pathless.paths.as_mut().unwrap().pairs.clear();
        assert!(pathless.fault().unwrap().contains("no path"));
    }

    #[test]
    fn other_design_passes_with_unused_cells() {
        let mut other = passing();
        other.own_design = false;
        other.mapped.as_mut().unwrap().cells.remove("sg13g2_inv_1");
        println!("mapping: another design that leaves sg13g2_inv_1 unused");
        assert_eq!(other.fault(), None);
        assert_eq!(other.cells_used().as_deref(), Some("2 sg13g2_xnor2_1"));
        assert!(other.figure_lines().contains("mapped_cell_kinds_typ = 1\n"));
        let mut design = inputs();
        design.design = PathBuf::from("tests/cases/unused_cells.v");
        design.top = "unused_cells".to_string();
        let report = report(&[other], &design);
        assert!(
            report.contains("applies only to the project's own design"),
            "{report}"
        );
        assert!(
            report.contains("| library cells used | 1 of 2 |"),
            "{report}"
        );

        println!("mapping: unmapped cells still fail another design");
        let mut unmapped = passing();
        unmapped.own_design = false;
        let cells = &mut unmapped.mapped.as_mut().unwrap().cells;
        cells.insert("$_XOR_".to_string(), 1);
        assert!(unmapped.fault().unwrap().contains("1 $_XOR_"));
    }

    #[test]
    fn own_design_is_the_committed_path_and_top() {
        assert!(own_design(Path::new(DESIGN), TOP));
        assert!(own_design(
            Path::new("tests/../tests/cases/./mapping_design.v"),
            TOP
        ));
        assert!(!own_design(Path::new(DESIGN), "parity"));
        assert!(!own_design(Path::new("tests/cases/unused_cells.v"), TOP));
        assert!(!own_design(Path::new("tests/cases/nokit.v"), TOP));
    }

    #[test]
    fn failed_step_prints_only_what_finished() {
        let mut unread = passing();
        unread.paths = None;
        unread.failures.push("OpenSTA session failed".to_string());
        let lines = unread.figure_lines();
        assert!(lines.contains("equivalence_failures_typ = 0\n"), "{lines}");
        assert!(!lines.contains("sta_warnings_typ"), "{lines}");
        assert!(!lines.contains("design_paths_typ"), "{lines}");
        assert!(unread.fault().unwrap().contains("OpenSTA session failed"));

        let mut unmapped = passing();
        unmapped.mapped = None;
        unmapped.equivalence = None;
        unmapped.paths = None;
        unmapped.failures.push("ABC failed".to_string());
        assert_eq!(unmapped.figure_lines(), "");
        assert!(unmapped.fault().unwrap().contains("ABC failed"));
        assert!(report(&[unmapped], &inputs()).contains("Failed: ABC failed"));
    }
}
