// Yosys mapping of designs to Wulex's libraries

mod common;

use std::path::{Path, PathBuf};

use wulex::bench::mapping::map_library;
use wulex::error::Failure;
use wulex::mapping::yosys::{map_design, prove_equivalent};

const DESIGN: &str = "tests/cases/mapping_design.v";
const TOP: &str = "mapping_design";
const TYP: &str = "lib/wulex_typ.lib";
const BAD_SYNTAX: &str = "tests/cases/bad_syntax.v";
const UNUSED_CELLS: &str = "tests/cases/unused_cells.v";

fn folder(name: &str) -> PathBuf {
    common::fresh_folder("mapping", name)
}

fn bench(args: &[&str]) -> (i32, String, String) {
    let words: Vec<&str> = ["bench", "mapping"].iter().chain(args).copied().collect();
    common::wulex(&words)
}

fn value(out: &str, name: &str) -> Option<String> {
    out.lines()
        .find_map(|line| line.strip_prefix(&format!("{name} = ")))
        .map(str::to_string)
}

/// The typ library without the group of `cell`.
fn without_cell(cell: &str) -> String {
    let text = std::fs::read_to_string(TYP).unwrap();
    common::without_group(&text, &format!("  cell ({cell}) {{"))
}

#[test]
fn committed_design_maps_to_every_library() {
    let dir = folder("committed");
    let copy = dir.join("copy.md");
    println!("mapping: wulex bench mapping over lib/");
    let (status, out, err) = bench(&[
        "--build",
        dir.to_str().unwrap(),
        "--report",
        copy.to_str().unwrap(),
    ]);
    assert_eq!(status, 0, "{out}\n{err}");
    for corner in ["typ", "slow", "fast"] {
        println!("mapping: figures of {corner}");
        for (name, expected) in [
            ("unmapped_cells", "0"),
            ("equivalence_failures", "0"),
            ("sta_warnings", "0"),
            ("mapped_cell_kinds", "8"),
            ("design_paths", "30"),
        ] {
            let figure = format!("{name}_{corner}");
            assert_eq!(
                value(&out, &figure).as_deref(),
                Some(expected),
                "{figure} in {out}"
            );
        }
        assert!(
            value(&out, &format!("mapped_cells_{corner}")).is_some(),
            "{out}"
        );
        assert!(dir.join("mapping").join(corner).join("mapped.v").is_file());
    }
    let report = std::fs::read_to_string(dir.join("mapping/report.md")).unwrap();
    assert_eq!(std::fs::read_to_string(&copy).unwrap(), report);
    assert!(report.contains("## Library lib/wulex_fast.lib"), "{report}");
    assert!(report.contains("| sg13g2_buf_1 | 1 |"), "{report}");
}

#[test]
fn changed_cell_fails_the_proof() {
    let dir = folder("changed_cell");
    println!("mapping: the design mapped to {TYP} and proved");
    let mapped = map_design(Path::new(TYP), Path::new(DESIGN), TOP, &dir).unwrap();
    assert_eq!(mapped.cells["sg13g2_nand2_1"], 1);
    let proof = dir.join("proof");
    let equal = prove_equivalent(
        Path::new(TYP),
        Path::new(DESIGN),
        &mapped.verilog,
        TOP,
        &proof,
    )
    .unwrap();
    assert_eq!(equal.unproven, 0);
    assert!(equal.compared > 0);

    println!("mapping: its nand2_1 instance changed to xnor2_1, which has the same pins");
    let text = std::fs::read_to_string(&mapped.verilog).unwrap();
    assert_eq!(text.matches("sg13g2_nand2_1 ").count(), 1);
    let changed = dir.join("changed.v");
    std::fs::write(&changed, text.replace("sg13g2_nand2_1 ", "sg13g2_xnor2_1 ")).unwrap();
    let unequal =
        prove_equivalent(Path::new(TYP), Path::new(DESIGN), &changed, TOP, &proof).unwrap();
    println!(
        "mapping: {} of {} nets unproven",
        unequal.unproven, unequal.compared
    );
    assert!(unequal.unproven > 0);
}

#[test]
fn library_without_the_buffer_fails() {
    let dir = folder("no_buffer");
    let library = dir.join("wulex_typ.lib");
    std::fs::write(&library, without_cell("sg13g2_buf_1")).unwrap();

    // The design instantiates the buffer by name, so Yosys stops before ABC runs.
    println!("mapping: the design to the typ library without sg13g2_buf_1");
    let error = map_design(&library, Path::new(DESIGN), TOP, &dir.join("design")).unwrap_err();
    let message = error.to_string();
    println!("mapping: {message}");
    assert!(matches!(error, Failure::Input(_)), "{message}");
    let stop = format!(
        "the design {DESIGN} instantiates sg13g2_buf_1 (instance idle_driver of module \
         mapping_design), which neither the design nor the library {} defines, so Yosys's \
         `synth` in its `hierarchy` pass stopped (log {})",
        library.display(),
        dir.join("design/map_design.log").display()
    );
    assert_eq!(message, stop);

    println!("mapping: the design with its buffer as a plain assignment, so that ABC meets it");
    let design = std::fs::read_to_string(DESIGN).unwrap();
    let line = "  sg13g2_buf_1 idle_driver (.A(quiet), .X(idle));\n";
    assert!(design.contains(line));
    let rtl = dir.join("assigned.v");
    std::fs::write(&rtl, design.replace(line, "  assign idle = quiet;\n")).unwrap();
    let message = map_design(&library, &rtl, TOP, &dir.join("assigned"))
        .unwrap_err()
        .to_string();
    println!("mapping: {message}");
    assert!(message.contains("`abc` stopped"), "{message}");
    assert!(message.contains("ABC failed"), "{message}");
    assert!(
        message.ends_with(&format!(
            "{} holds no buffer cell, which `abc -liberty` needs",
            library.display()
        )),
        "{message}"
    );

    println!("mapping: the bench with that library at typ");
    let libraries = dir.join("libraries");
    std::fs::create_dir_all(&libraries).unwrap();
    std::fs::copy(&library, libraries.join("wulex_typ.lib")).unwrap();
    for corner in ["slow", "fast"] {
        let name = format!("wulex_{corner}.lib");
        std::fs::copy(Path::new("lib").join(&name), libraries.join(&name)).unwrap();
    }
    let build = dir.join("build");
    let (status, out, err) = bench(&[
        "--libraries",
        libraries.to_str().unwrap(),
        "--build",
        build.to_str().unwrap(),
    ]);
    assert_eq!(status, 1, "{out}\n{err}");
    let stop = format!(
        "instantiates sg13g2_buf_1 (instance idle_driver of module mapping_design), which \
         neither the design nor the library {} defines, so Yosys's `synth` in its `hierarchy` \
         pass stopped (log {})",
        libraries.join("wulex_typ.lib").display(),
        build.join("mapping/typ/map_design.log").display()
    );
    assert!(err.contains(&stop), "{err}");
    assert!(!err.contains("`abc`") && !err.contains("ABC"), "{err}");
    assert_eq!(value(&out, "unmapped_cells_typ"), None, "{out}");
    assert_eq!(
        value(&out, "mapped_cell_kinds_slow").as_deref(),
        Some("8"),
        "{out}"
    );
    assert_eq!(
        value(&out, "equivalence_failures_fast").as_deref(),
        Some("0"),
        "{out}"
    );
}

#[test]
fn missing_or_garbled_inputs_fail() {
    let dir = folder("bad_inputs");
    let typ = Path::new(TYP);
    let design = Path::new(DESIGN);

    println!("mapping: a library and a design that do not exist");
    let error = map_design(&dir.join("nokit.lib"), design, TOP, &dir.join("a")).unwrap_err();
    assert!(matches!(error, Failure::Input(_)), "{error}");
    assert!(error.to_string().contains("nokit.lib"), "{error}");
    let error = map_design(typ, &dir.join("nokit.v"), TOP, &dir.join("b")).unwrap_err();
    assert!(matches!(error, Failure::Input(_)), "{error}");
    assert!(error.to_string().contains("nokit.v"), "{error}");
    let error = prove_equivalent(typ, design, &dir.join("nokit.v"), TOP, &dir.join("c"));
    assert!(error.unwrap_err().to_string().contains("nokit.v"));

    println!("mapping: a library cut in half, and one with no cell");
    let text = std::fs::read_to_string(typ).unwrap();
    let cut = dir.join("cut.lib");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    let error = map_design(&cut, design, TOP, &dir.join("d")).unwrap_err();
    assert!(error.to_string().contains("never closes"), "{error}");
    let empty = dir.join("empty.lib");
    let opening = &text[..text.find("  cell (").unwrap()];
    std::fs::write(&empty, format!("{opening}}}\n")).unwrap();
    let error = map_design(&empty, design, TOP, &dir.join("e")).unwrap_err();
    assert!(error.to_string().contains("no cell"), "{error}");

    println!("mapping: a design with a syntax error");
    let garbled = dir.join("garbled.v");
    let rtl = std::fs::read_to_string(design).unwrap();
    std::fs::write(&garbled, rtl.replace("wire quiet;", "wire quiet")).unwrap();
    let error = map_design(typ, &garbled, TOP, &dir.join("f")).unwrap_err();
    assert!(matches!(error, Failure::Input(_)), "{error}");
    assert!(error.to_string().contains("garbled.v line "), "{error}");

    println!("mapping: the bench with a design that does not exist");
    let build = dir.join("build");
    let (status, out, err) = bench(&[
        "--design",
        dir.join("nokit.v").to_str().unwrap(),
        "--build",
        build.to_str().unwrap(),
    ]);
    assert_eq!(status, 2, "{out}");
    assert!(err.contains("nokit.v"), "{err}");
    assert!(!out.contains("unmapped_cells"), "{out}");
}

#[test]
fn syntax_error_names_its_file_and_line() {
    let dir = folder("bad_syntax");
    let typ = Path::new(TYP);
    let design = Path::new(BAD_SYNTAX);

    println!("mapping: {BAD_SYNTAX}, whose line 7 lacks an operand");
    let error = map_design(typ, design, "bad_syntax", &dir.join("map")).unwrap_err();
    let message = error.to_string();
    println!("mapping: {message}");
    assert!(matches!(error, Failure::Input(_)), "{message}");
    assert!(message.starts_with("syntax error in "), "{message}");
    assert!(
        message.contains("bad_syntax.v line 7: syntax error"),
        "{message}"
    );
    assert!(message.contains("map/map_design.log"), "{message}");

    println!("mapping: the same design in the proof");
    let message = prove_equivalent(typ, design, design, "bad_syntax", &dir.join("proof"))
        .unwrap_err()
        .to_string();
    assert!(
        message.contains("bad_syntax.v line 7: syntax error"),
        "{message}"
    );
    assert!(message.contains("prove_equivalent.log"), "{message}");

    println!("mapping: the bench with that design");
    let build = dir.join("build");
    let (status, out, err) = bench(&[
        "--design",
        BAD_SYNTAX,
        "--top",
        "bad_syntax",
        "--build",
        build.to_str().unwrap(),
    ]);
    assert_eq!(status, 1, "{out}\n{err}");
    assert!(err.contains("bad_syntax.v line 7"), "{err}");
    assert!(!out.contains("unmapped_cells"), "{out}");
}

#[test]
fn missing_top_names_the_module_and_design() {
    let dir = folder("missing_top");
    let typ = Path::new(TYP);
    let design = Path::new(DESIGN);

    println!("mapping: {DESIGN} with top nosuch");
    let error = map_design(typ, design, "nosuch", &dir.join("map")).unwrap_err();
    let message = error.to_string();
    println!("mapping: {message}");
    assert!(matches!(error, Failure::Input(_)), "{message}");
    assert!(
        message.contains(&format!("the design {DESIGN} has no module nosuch")),
        "{message}"
    );
    assert!(message.contains("not found"), "{message}");
    assert!(message.contains("map_design.log"), "{message}");

    println!("mapping: the same top in the proof");
    let message = prove_equivalent(typ, design, design, "nosuch", &dir.join("proof"))
        .unwrap_err()
        .to_string();
    assert!(message.contains("has no module nosuch"), "{message}");
}

#[test]
fn design_with_unused_cells_passes() {
    let dir = folder("unused_cells");

    println!("mapping: {UNUSED_CELLS} to {TYP}");
    let result = map_library(
        "typ",
        Path::new(TYP),
        Path::new(UNUSED_CELLS),
        "unused_cells",
        &dir.join("typ"),
    );
    let used = result.cells_used().unwrap();
    println!("mapping: cells used: {used}");
    assert!(!result.own_design);
    assert_eq!(result.fault(), None, "{:?}", result.failures);
    let kinds = result.kinds().unwrap();
    assert!(kinds > 0 && kinds < result.cells.len(), "{used}");
    assert_eq!(result.equivalence.as_ref().unwrap().unproven, 0);

    println!("mapping: the bench with that design over lib/");
    let build = dir.join("build");
    let (status, out, err) = bench(&[
        "--design",
        UNUSED_CELLS,
        "--top",
        "unused_cells",
        "--build",
        build.to_str().unwrap(),
    ]);
    assert_eq!(status, 0, "{out}\n{err}");
    for corner in ["typ", "slow", "fast"] {
        assert!(
            out.contains(&format!("mapping {corner}: cells used: ")),
            "{out}"
        );
        assert!(out.contains(&format!("mapping {corner}: passes")), "{out}");
    }
    let report = std::fs::read_to_string(build.join("mapping/report.md")).unwrap();
    assert!(
        report.contains("applies only to the project's own design"),
        "{report}"
    );
}
