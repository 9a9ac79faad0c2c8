// ngspice runner against real ngspice

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use wulex::drivers::Kit;
use wulex::spice::{
    deck_digest, key, ladder_names, ladder_spec, run, run_all, run_all_kept, run_each, run_kept,
    run_with, CrossSection, Failure, Key, LadderConfiguration, Lookup, RunError, RunSpec, Store,
    LOG_FILE, MANIFEST_FILE,
};

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("spice_runner")
        .join(name)
}

fn spec(name: &str, deck: &str, required: &[&str]) -> RunSpec {
    RunSpec {
        dir: folder(name),
        deck: deck.to_string(),
        required: required.iter().map(|r| r.to_string()).collect(),
        kit: None,
        data: Vec::new(),
    }
}

fn expect_failure<T: std::fmt::Debug>(result: Result<T, RunError>, name: &str) -> RunError {
    let error = result.expect_err("the run must fail");
    let message = error.to_string();
    println!("  {name}: {message}");
    assert!(
        message.contains(&folder(name).display().to_string()),
        "message lacks the folder: {message}"
    );
    error
}

fn top_metal1(nseg: usize) -> CrossSection {
    CrossSection {
        rp: 12_800.0,
        cp: 111e-12,
        lp: 0.5e-6,
        z0: 67.2,
        nseg,
    }
}

fn close(actual: f64, expected: f64) -> bool {
    (actual - expected).abs() <= 1e-9 * expected.abs()
}

const DIVIDER: &str = "divider
.param gp=1 len=1e-2
V1 a 0 DC 1
R1 a b 100
R2 b 0 {3/(gp*len)}
.control
set num_threads=1
op
let vout_1 = v(b)
print vout_1
$[second]
.endc
.end
";

#[test]
fn garbled_deck_fails() {
    println!("spice_runner: garbled deck");
    let deck = "garbled\nV1 a 0 DC 1\nR1 a\nXfoo a 0 nosub\n.control\nop\n.endc\n.end\n";
    let error = expect_failure(run(&spec("garbled", deck, &[])), "garbled");
    assert!(matches!(error.failure, Failure::ErrorLine { .. }));
}

#[test]
fn unknown_parameter_fails_although_ngspice_exits_zero() {
    println!("spice_runner: unknown parameter after reset");
    let second = "alterparam gp=0\nreset\nop\nlet vout_2 = v(b)\nprint vout_2";
    let deck = DIVIDER.replace("$[second]", second);
    let run_spec = spec("unknown_parameter", &deck, &["vout_1", "vout_2"]);

    // run the deck directly first
    std::fs::create_dir_all(&run_spec.dir).unwrap();
    std::fs::write(run_spec.dir.join("direct.sp"), &deck).unwrap();
    let direct = Command::new("ngspice")
        .arg("-b")
        .arg("direct.sp")
        .current_dir(&run_spec.dir)
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&direct.stdout).to_string()
        + &String::from_utf8_lossy(&direct.stderr);
    println!(
        "  plain ngspice exits with {:?} and prints \"unknown parameter\": {}",
        direct.status.code(),
        text.contains("unknown parameter")
    );
    assert_eq!(direct.status.code(), Some(0));
    assert!(text.contains("unknown parameter"));
    assert!(
        text.contains("vout_2 = "),
        "ngspice prints a stale value under the new name"
    );

    let error = expect_failure(run(&run_spec), "unknown_parameter");
    assert!(matches!(error.failure, Failure::ErrorLine { .. }));
}

#[test]
fn non_zero_exit_fails() {
    println!("spice_runner: quit with status 3");
    let deck = DIVIDER.replace("$[second]", "quit 3");
    let error = expect_failure(run(&spec("exit_status", &deck, &["vout_1"])), "exit_status");
    assert!(matches!(error.failure, Failure::Exit(Some(3))));
}

#[test]
fn missing_required_value_fails() {
    println!("spice_runner: required value not printed");
    let deck = DIVIDER.replace("$[second]", "");
    let error = expect_failure(
        run(&spec("missing", &deck, &["vout_1", "vout_2"])),
        "missing",
    );
    assert!(matches!(&error.failure, Failure::Missing(names) if names == &["vout_2".to_string()]));
}

#[test]
fn garbled_value_fails() {
    println!("spice_runner: garbled printed number");
    let deck = DIVIDER.replace("$[second]", "echo vout_2 = 1.2.3");
    let error = expect_failure(
        run(&spec("garbled_value", &deck, &["vout_1"])),
        "garbled_value",
    );
    assert!(matches!(error.failure, Failure::Garbled { .. }));
}

#[test]
fn missing_program_fails() {
    println!("spice_runner: program not installed");
    let deck = DIVIDER.replace("$[second]", "");
    let error = expect_failure(
        run_with("wulex-no-such-ngspice", &spec("no_program", &deck, &[])),
        "no_program",
    );
    assert!(matches!(error.failure, Failure::Start { .. }));
}

#[test]
fn values_read_back_after_reset_in_both_orders() {
    println!("spice_runner: element values after reset, A then B and B then A");
    let section = top_metal1(4);
    let a = LadderConfiguration {
        id: 1,
        gp: 0.5,
        rt: 75.0,
        len: 6e-3,
    };
    let b = LadderConfiguration {
        id: 2,
        gp: 3.0,
        rt: 400.0,
        len: 20e-3,
    };
    let specs = vec![
        ladder_spec(folder("read_back_ab"), &section, &[a.clone(), b.clone()]).unwrap(),
        ladder_spec(folder("read_back_ba"), &section, &[b.clone(), a.clone()]).unwrap(),
    ];
    let outputs = run_all(specs, 2).unwrap();
    assert!(outputs[0].log.starts_with(folder("read_back_ab")));
    assert!(outputs[1].log.starts_with(folder("read_back_ba")));

    for (order, output) in ["A then B", "B then A"].iter().zip(&outputs) {
        for configuration in [&a, &b] {
            let [_, gshunt, rterm, rsegment] = ladder_names(configuration.id);
            let expected = [
                (gshunt, configuration.gp * configuration.len / 3.0),
                (rterm, configuration.rt),
                (
                    rsegment,
                    section.rp * configuration.len / (4.0 * section.nseg as f64),
                ),
            ];
            for (name, value) in expected {
                let actual = output.values[&name];
                println!("  {order}: {name} = {actual:e}, expected {value:e}");
                assert!(
                    close(actual, value),
                    "{order}: {name} = {actual}, expected {value}"
                );
            }
        }
    }
    for id in [a.id, b.id] {
        let name = &ladder_names(id)[0];
        assert!(
            close(outputs[0].values[name], outputs[1].values[name]),
            "{name} depends on the order"
        );
    }
}

#[test]
fn zero_shunt_gives_divider() {
    println!("spice_runner: G' = 0 against R_t/(Z0 + R'l + R_t)");
    let section = top_metal1(4);
    let configurations = [
        LadderConfiguration {
            id: 10,
            gp: 0.0,
            rt: 50.0,
            len: 20e-3,
        },
        LadderConfiguration {
            id: 11,
            gp: 0.0,
            rt: 400.0,
            len: 3e-3,
        },
    ];
    let output =
        run(&ladder_spec(folder("zero_shunt"), &section, &configurations).unwrap()).unwrap();
    for configuration in &configurations {
        let expected =
            configuration.rt / (section.z0 + section.rp * configuration.len + configuration.rt);
        let actual = output.values[&ladder_names(configuration.id)[0]];
        println!(
            "  configuration {}: {actual:e}, expected {expected:e}",
            configuration.id
        );
        assert!(close(actual, expected));
    }
}

#[test]
fn pool_names_the_failed_folder() {
    println!("spice_runner: pool with one failing job");
    let good = DIVIDER.replace("$[second]", "");
    let bad = DIVIDER.replace("$[second]", "print v(nowhere)");
    let specs = vec![
        spec("pool_0", &good, &["vout_1"]),
        spec("pool_1", &bad, &["vout_1"]),
        spec("pool_2", &good, &["vout_1"]),
    ];
    let error = expect_failure(run_all(specs, 2), "pool_1");
    assert!(matches!(error.failure, Failure::ErrorLine { .. }));

    println!("spice_runner: pool with two jobs in one folder");
    let specs = vec![
        spec("pool_shared", &good, &[]),
        spec("pool_shared", &good, &[]),
    ];
    let error = expect_failure(run_all(specs, 2), "pool_shared");
    assert!(matches!(error.failure, Failure::SharedFolder));
}

#[test]
fn pool_notes_each_run_as_it_finishes() {
    println!("spice_runner: pool noting three runs and a failing fourth");
    let good = DIVIDER.replace("$[second]", "");
    let bad = DIVIDER.replace("$[second]", "print v(nowhere)");
    let specs: Vec<RunSpec> = (0..3)
        .map(|index| spec(&format!("noted_{index}"), &good, &["vout_1"]))
        .collect();
    let mut noted = Vec::new();
    let outputs = run_each(specs, 2, &mut |index, output| {
        noted.push((index, output.log.clone()))
    })
    .unwrap();
    noted.sort();
    assert_eq!(noted.len(), 3);
    for ((index, log), output) in noted.iter().zip(&outputs) {
        assert!(
            log.starts_with(folder(&format!("noted_{index}"))),
            "{log:?}"
        );
        assert_eq!(log, &output.log);
    }

    let specs = vec![
        spec("noted_bad", &bad, &["vout_1"]),
        spec("noted_good", &good, &["vout_1"]),
    ];
    let mut noted = Vec::new();
    expect_failure(
        run_each(specs, 1, &mut |index, _| noted.push(index)),
        "noted_bad",
    );
    assert!(noted.is_empty(), "a failed run was noted: {noted:?}");
}

// Run reuse

fn kit() -> Kit {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Kit::new("ihp-sg13g2", Some(&root)).unwrap()
}

fn fresh_folder(name: &str) -> PathBuf {
    let dir = folder(name);
    if dir.exists() {
        fs::remove_dir_all(&dir).unwrap();
    }
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn write(path: &Path, text: &str) -> PathBuf {
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(path, text).unwrap();
    path.to_path_buf()
}

// Typical MOS models of `models` and the supply, as the drivers bench's header.
fn header_text(models: &Path, vdd: &str) -> String {
    format!(
        "* typ\n.lib {} mos_tt\n.param vdd={vdd}\n",
        models.join("cornerMOSlv.lib").display()
    )
}

fn kit_models() -> PathBuf {
    kit().root.join("libs.tech/ngspice/models")
}

const KIT_DECK: &str = "reuse
.include $[header]
V1 a 0 DC {vdd}
R1 a b 100
R2 b 0 300
.control
set num_threads=1
op
let vout_1 = v(b)
print vout_1
wrdata divider.txt v(b)
.endc
.end
";

fn kit_spec(dir: PathBuf, header: &Path) -> RunSpec {
    RunSpec {
        dir,
        deck: KIT_DECK.replace("$[header]", &header.display().to_string()),
        required: vec!["vout_1".to_string()],
        kit: Some(kit()),
        data: vec!["divider.txt".to_string()],
    }
}

// A fresh folder for one test, with a typical header in it.
fn reuse_case(name: &str) -> (PathBuf, PathBuf) {
    let root = fresh_folder(name);
    let header = write(
        &root.join("header.spice"),
        &header_text(&kit_models(), "1.2"),
    );
    (root, header)
}

fn key_of(spec: &RunSpec) -> String {
    key("ngspice", spec).unwrap_or_else(|e| panic!("{e}")).0
}

// Names in a folder, sorted.
fn listing(dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(dir)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

#[test]
fn one_header_at_two_paths_gives_one_key() {
    println!("spice_runner: reuse key of one header at the two paths that signoff gives it");
    let root = fresh_folder("key_paths");
    let text = header_text(&kit_models(), "1.2");
    let near = write(&root.join("spec/drivers/typ/header.spice"), &text);
    let far = write(
        &root.join("faults/k_doubled/run/spec/drivers/typ/header.spice"),
        &text,
    );
    let near_key = key_of(&kit_spec(root.join("near_run"), &near));
    let far_key = key_of(&kit_spec(root.join("far/run"), &far));
    println!("  {near_key}\n  {far_key}");
    assert_eq!(near_key, far_key);

    println!("spice_runner: a header with another supply");
    let changed = write(
        &root.join("changed/header.spice"),
        &header_text(&kit_models(), "1.21"),
    );
    assert_ne!(key_of(&kit_spec(root.join("near_run"), &changed)), near_key);

    println!("spice_runner: copies of the kit's models, one of them with one line changed");
    for copy in ["same", "edited"] {
        let folder = root.join(copy).join("models");
        fs::create_dir_all(&folder).unwrap();
        for entry in fs::read_dir(kit_models()).unwrap() {
            let path = entry.unwrap().path();
            fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
        }
    }
    let model = root.join("edited/models/sg13g2_moslv_mod.lib");
    let text = fs::read_to_string(&model).unwrap();
    let line = text
        .lines()
        .find(|line| line.trim_start().starts_with('+'))
        .unwrap();
    fs::write(&model, text.replacen(line, &format!("{line} "), 1)).unwrap();
    let keys: Vec<String> = ["same", "edited"]
        .iter()
        .map(|copy| {
            let models = root.join(copy).join("models");
            let header = write(
                &root.join(copy).join("header.spice"),
                &header_text(&models, "1.2"),
            );
            key_of(&kit_spec(root.join("near_run"), &header))
        })
        .collect();
    assert_eq!(
        keys[0], near_key,
        "an equal copy of the models gives the same key"
    );
    assert_ne!(
        keys[1], near_key,
        "a changed line of an included model gives another key"
    );
}

#[test]
fn missing_include_fails_with_its_path() {
    println!("spice_runner: a header that includes a file that does not exist");
    let root = fresh_folder("key_missing");
    let header = write(
        &root.join("header.spice"),
        ".include nokit_models.lib\n.param vdd=1.2\n",
    );
    let spec = kit_spec(root.join("run"), &header);
    let missing = root.join("nokit_models.lib").display().to_string();
    match key("ngspice", &spec) {
        Err(Failure::Hash { path, .. }) => assert_eq!(path.display().to_string(), missing),
        other => panic!("the key must fail, got {other:?}"),
    }
    let store = Store::new(&root.join("build"), false);
    let error = run_kept("ngspice", &spec, Some(&store)).expect_err("the run must fail");
    println!("  {error}");
    assert!(error.to_string().contains(&missing), "{error}");
    assert!(!spec.dir.join(LOG_FILE).exists(), "ngspice must not run");
}

#[test]
fn kept_run_is_reused_and_one_character_is_not() {
    println!(
        "spice_runner: a kit deck run, run again in another folder, and changed by one character"
    );
    let (root, header) = reuse_case("reuse_deck");
    let store = Store::new(&root.join("build"), false);

    let first = run_kept(
        "ngspice",
        &kit_spec(root.join("first"), &header),
        Some(&store),
    )
    .unwrap();
    assert!(!first.reused);
    let key = key_of(&kit_spec(root.join("first"), &header));
    assert_eq!(
        listing(&store.path(&wulex::spice::Key(key.clone()))),
        ["divider.txt", MANIFEST_FILE, LOG_FILE]
    );

    let again = kit_spec(root.join("again"), &header);
    let second = run_kept("ngspice", &again, Some(&store)).unwrap();
    println!(
        "  vout_1 = {} and {}",
        first.values["vout_1"], second.values["vout_1"]
    );
    assert!(second.reused);
    assert_eq!(second.values, first.values);
    assert_eq!(second.log, again.dir.join(LOG_FILE));
    assert_eq!(
        fs::read(again.dir.join("divider.txt")).unwrap(),
        fs::read(root.join("first/divider.txt")).unwrap()
    );
    assert_eq!(
        fs::read_to_string(again.dir.join("deck.sp")).unwrap(),
        again.deck
    );

    let mut changed = kit_spec(root.join("changed"), &header);
    changed.deck = changed.deck.replace("R1 a b 100", "R1 a b 101");
    let third = run_kept("ngspice", &changed, Some(&store)).unwrap();
    println!(
        "  one character changed: vout_1 = {}",
        third.values["vout_1"]
    );
    assert!(!third.reused);
    assert_ne!(third.values["vout_1"], first.values["vout_1"]);
}

#[test]
fn failed_run_is_not_kept() {
    println!("spice_runner: a kit deck that prints an error");
    let (root, header) = reuse_case("reuse_failed");
    let mut spec = kit_spec(root.join("run"), &header);
    spec.deck = spec.deck.replace("print vout_1", "print vout_1 v(nowhere)");
    let store = Store::new(&root.join("build"), false);
    let error = expect_failure(run_kept("ngspice", &spec, Some(&store)), "reuse_failed/run");
    assert!(matches!(error.failure, Failure::ErrorLine { .. }));
    let kept = store.folder.exists().then(|| listing(&store.folder));
    assert!(
        kept.as_ref().is_none_or(|names| names.is_empty()),
        "{kept:?}"
    );
}

#[test]
fn truncated_kept_file_runs_again() {
    println!("spice_runner: a kept run whose data file lost its last byte");
    let (root, header) = reuse_case("reuse_truncated");
    let store = Store::new(&root.join("build"), false);
    let spec = kit_spec(root.join("run"), &header);
    run_kept("ngspice", &spec, Some(&store)).unwrap();

    let key = wulex::spice::Key(key_of(&spec));
    let data = store.path(&key).join("divider.txt");
    let bytes = fs::read(&data).unwrap();
    fs::write(&data, &bytes[..bytes.len() - 1]).unwrap();
    match store.read(&key, &spec) {
        Lookup::Damaged(damage) => {
            println!("  {damage}");
            assert!(damage.starts_with("divider.txt has"), "{damage}");
        }
        other => panic!("a truncated file must be damage, got {other:?}"),
    }
    let output = run_kept("ngspice", &spec, Some(&store)).unwrap();
    assert!(!output.reused, "a damaged kept run must run again");
    assert_eq!(fs::read(&data).unwrap(), bytes, "the new run is kept whole");
    assert!(run_kept("ngspice", &spec, Some(&store)).unwrap().reused);

    println!("spice_runner: a kept run without its manifest");
    fs::remove_file(store.path(&key).join(MANIFEST_FILE)).unwrap();
    assert!(matches!(store.read(&key, &spec), Lookup::Damaged(_)));
    assert!(!run_kept("ngspice", &spec, Some(&store)).unwrap().reused);
}

#[test]
fn fresh_store_runs_everything_and_keeps_it() {
    println!("spice_runner: a fresh store beside a kept run");
    let (root, header) = reuse_case("reuse_fresh");
    let spec = kit_spec(root.join("run"), &header);
    let build = root.join("build");
    let kept = Store::new(&build, false);
    let fresh = Store::new(&build, true);
    assert!(!run_kept("ngspice", &spec, Some(&kept)).unwrap().reused);
    assert!(!run_kept("ngspice", &spec, Some(&fresh)).unwrap().reused);
    assert!(!run_kept("ngspice", &spec, Some(&fresh)).unwrap().reused);
    assert!(run_kept("ngspice", &spec, Some(&kept)).unwrap().reused);
    assert_eq!(
        listing(&kept.folder).len(),
        1,
        "one kept run, no partial folder"
    );
}

#[test]
fn two_workers_keep_one_run() {
    println!("spice_runner: one deck in two folders on two jobs");
    let (root, header) = reuse_case("reuse_workers");
    let store = Store::new(&root.join("build"), false);
    let specs = vec![
        kit_spec(root.join("a"), &header),
        kit_spec(root.join("b"), &header),
    ];
    let outputs = run_all_kept("ngspice", specs.clone(), 2, Some(&store)).unwrap();
    println!(
        "  reused: {:?}",
        outputs.iter().map(|o| o.reused).collect::<Vec<_>>()
    );
    assert_eq!(
        listing(&store.folder).len(),
        1,
        "one kept run, no partial folder"
    );
    let key = wulex::spice::Key(key_of(&specs[0]));
    assert!(matches!(store.read(&key, &specs[0]), Lookup::Kept(_)));
    let again = run_all_kept("ngspice", specs, 2, Some(&store)).unwrap();
    assert!(again.iter().all(|output| output.reused));
}

// A program that prints another version and otherwise runs ngspice.
fn stand_in(root: &Path) -> String {
    use std::os::unix::fs::PermissionsExt;
    let path = write(
        &root.join("stand_in_ngspice"),
        "#!/bin/sh\n\
         if [ \"$1\" = --version ]; then echo 'ngspice-0 stand-in'; exit 0; fi\n\
         exec ngspice \"$@\"\n",
    );
    fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
    path.display().to_string()
}

#[test]
fn versions_are_kept_apart_in_both_orders() {
    let (root, header) = reuse_case("reuse_versions");
    let other = stand_in(&root);
    for (order, programs) in [
        ("ngspice_first", ["ngspice", other.as_str()]),
        ("stand_in_first", [other.as_str(), "ngspice"]),
    ] {
        println!("spice_runner: {} then {}", programs[0], programs[1]);
        let store = Store::new(&root.join(order).join("build"), false);
        let spec = kit_spec(root.join(order).join("run"), &header);
        for program in programs {
            let output = run_kept(program, &spec, Some(&store)).unwrap();
            assert!(
                !output.reused,
                "{program} must not reuse the other version's run"
            );
        }
        assert_eq!(listing(&store.folder).len(), 2);
        for program in programs {
            assert!(run_kept(program, &spec, Some(&store)).unwrap().reused);
        }
    }
}

// The manifest of the run kept for `spec`, as lines.
fn manifest_lines(store: &Store, spec: &RunSpec) -> Vec<String> {
    let path = store.path(&Key(key_of(spec))).join(MANIFEST_FILE);
    fs::read_to_string(path)
        .unwrap()
        .lines()
        .map(str::to_string)
        .collect()
}

fn rewrite_manifest(store: &Store, spec: &RunSpec, lines: &[String]) {
    let path = store.path(&Key(key_of(spec))).join(MANIFEST_FILE);
    fs::write(path, lines.join("\n") + "\n").unwrap();
}

// The damage that the store finds in the run kept for `spec`.
fn damage(store: &Store, spec: &RunSpec) -> String {
    match store.read(&Key(key_of(spec)), spec) {
        Lookup::Damaged(damage) => {
            println!("  {damage}");
            damage
        }
        other => panic!("the kept run must be damaged, got {other:?}"),
    }
}

#[test]
fn manifest_gives_key_and_deck() {
    println!("spice_runner: the manifest of a kept run begins with its key and deck");
    let (root, header) = reuse_case("reuse_manifest");
    let store = Store::new(&root.join("build"), false);
    let spec = kit_spec(root.join("run"), &header);
    run_kept("ngspice", &spec, Some(&store)).unwrap();
    let lines = manifest_lines(&store, &spec);
    assert_eq!(lines[0], format!("key {}", key_of(&spec)));
    assert_eq!(lines[1], format!("deck {}", deck_digest(&spec).unwrap()));
    assert_eq!(lines.len(), 4, "{lines:?}");
}

#[test]
fn run_copied_under_another_key_runs_again() {
    println!("spice_runner: a kept run copied into the folder of another key");
    let (root, header) = reuse_case("reuse_copied");
    let store = Store::new(&root.join("build"), false);
    let first = kit_spec(root.join("first"), &header);
    let mut second = kit_spec(root.join("second"), &header);
    second.deck = second.deck.replace("R1 a b 100", "R1 a b 200");
    let first_value = run_kept("ngspice", &first, Some(&store)).unwrap().values["vout_1"];
    let second_value = run_kept("ngspice", &second, Some(&store)).unwrap().values["vout_1"];
    assert_ne!(first_value, second_value);

    // copy the first run over the second
    let from = store.path(&Key(key_of(&first)));
    let to = store.path(&Key(key_of(&second)));
    for name in listing(&to) {
        fs::copy(from.join(&name), to.join(&name)).unwrap();
    }
    let found = damage(&store, &second);
    assert!(
        found.contains(&key_of(&first)) && found.contains("another key"),
        "{found}"
    );
    let output = run_kept("ngspice", &second, Some(&store)).unwrap();
    assert!(
        !output.reused,
        "a run kept under another key must run again"
    );
    assert_eq!(output.values["vout_1"], second_value);
    assert!(run_kept("ngspice", &second, Some(&store)).unwrap().reused);
}

#[test]
fn manifest_of_another_deck_runs_again() {
    println!("spice_runner: a manifest whose deck SHA-256 differs in its last digit");
    let (root, header) = reuse_case("reuse_deck_digest");
    let store = Store::new(&root.join("build"), false);
    let spec = kit_spec(root.join("run"), &header);
    run_kept("ngspice", &spec, Some(&store)).unwrap();
    let mut lines = manifest_lines(&store, &spec);
    let last = if lines[1].ends_with('0') { '1' } else { '0' };
    lines[1].pop();
    lines[1].push(last);
    rewrite_manifest(&store, &spec, &lines);
    assert!(damage(&store, &spec).contains("another deck"));
    assert!(!run_kept("ngspice", &spec, Some(&store)).unwrap().reused);
    assert!(run_kept("ngspice", &spec, Some(&store)).unwrap().reused);
}

#[test]
fn older_manifest_runs_again() {
    println!("spice_runner: a manifest of the older format, without key and deck");
    let (root, header) = reuse_case("reuse_older");
    let store = Store::new(&root.join("build"), false);
    let spec = kit_spec(root.join("run"), &header);
    run_kept("ngspice", &spec, Some(&store)).unwrap();
    let lines = manifest_lines(&store, &spec);

    // without both lines, without the deck, and with the key twice
    rewrite_manifest(&store, &spec, &lines[2..]);
    assert!(damage(&store, &spec).contains("gives no key"));
    let no_deck: Vec<String> = lines
        .iter()
        .filter(|l| !l.starts_with("deck "))
        .cloned()
        .collect();
    rewrite_manifest(&store, &spec, &no_deck);
    assert!(damage(&store, &spec).contains("no SHA-256 of the deck"));
    let twice: Vec<String> = [&lines[..1], &lines[..]].concat();
    rewrite_manifest(&store, &spec, &twice);
    assert!(damage(&store, &spec).contains("garbled line: key "));

    rewrite_manifest(&store, &spec, &lines[2..]);
    assert!(!run_kept("ngspice", &spec, Some(&store)).unwrap().reused);
    assert_eq!(manifest_lines(&store, &spec)[..2], lines[..2]);
    assert!(run_kept("ngspice", &spec, Some(&store)).unwrap().reused);
}

#[test]
fn store_that_is_a_file_fails_before_ngspice() {
    // Tests run as root, whom permission bits don't stop, so the store is a file instead.
    println!("spice_runner: a store whose folder is a file");
    let (root, header) = reuse_case("reuse_unwritable");
    let store = Store::new(&root.join("build"), false);
    write(&store.folder, "not a folder\n");
    let spec = kit_spec(root.join("run"), &header);
    let error = run_kept("ngspice", &spec, Some(&store)).expect_err("the run must fail");
    let message = error.to_string();
    println!("  {message}");
    assert!(matches!(error.failure, Failure::Keep { .. }));
    assert!(
        message.starts_with(&format!(
            "can't keep the run in {}: ",
            store.folder.display()
        )),
        "{message}"
    );
    assert!(message.ends_with("; make the folder writable or give another --build"));
    assert!(!message.contains("ngspice run"), "{message}");
    assert!(!spec.dir.join(LOG_FILE).exists(), "ngspice must not run");

    println!("spice_runner: the same store made a folder");
    fs::remove_file(&store.folder).unwrap();
    assert!(!run_kept("ngspice", &spec, Some(&store)).unwrap().reused);
    assert_eq!(listing(&store.folder).len(), 1, "no probe file is left");
}

#[test]
fn failing_reused_run_names_the_store_and_fresh() {
    println!("spice_runner: a kept run reused for a spec that requires one more value");
    let (root, header) = reuse_case("reuse_failing");
    let store = Store::new(&root.join("build"), false);
    let spec = kit_spec(root.join("run"), &header);
    run_kept("ngspice", &spec, Some(&store)).unwrap();

    let mut more = kit_spec(root.join("more"), &header);
    more.required.push("vout_2".to_string());
    assert_eq!(key_of(&more), key_of(&spec), "required names are not keyed");
    let error = run_kept("ngspice", &more, Some(&store)).expect_err("the run must fail");
    let message = error.to_string();
    println!("  {message}");
    let folder = store.path(&Key(key_of(&spec))).display().to_string();
    assert!(message.contains("not printed: vout_2"), "{message}");
    assert!(
        message.contains(&format!("reused from {folder}")) && message.contains("--fresh"),
        "{message}"
    );
    match &error.failure {
        Failure::Reused { failure, .. } => assert!(matches!(**failure, Failure::Missing(_))),
        other => panic!("the failure must name the reuse, got {other:?}"),
    }

    println!("spice_runner: the same spec run afresh");
    let fresh = Store::new(&root.join("build"), true);
    let error = run_kept("ngspice", &more, Some(&fresh)).expect_err("the run must fail");
    println!("  {error}");
    assert!(matches!(error.failure, Failure::Missing(_)), "{error}");
}
