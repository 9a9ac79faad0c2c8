// Wulex libraries and corners that the benches refuse before any run

mod common;

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::Command;

const TOOLS: [&str; 3] = ["ngspice", "sta", "yosys"];

/// A run folder with stand-ins for ngspice, OpenSTA and Yosys on its PATH, each of which notes
/// that it started in `started` and fails.
struct Sandbox {
    dir: PathBuf,
    path: String,
    started: PathBuf,
}

impl Sandbox {
    fn new(name: &str) -> Sandbox {
        let dir = common::fresh_folder("library_checks", name);
        let bin = dir.join("bin");
        fs::create_dir_all(&bin).unwrap();
        let started = dir.join("started");
        for tool in TOOLS {
            let script = bin.join(tool);
            fs::write(
                &script,
                format!(
                    "#!/bin/sh\necho {tool} >> '{}'\nexit 3\n",
                    started.display()
                ),
            )
            .unwrap();
            fs::set_permissions(&script, fs::Permissions::from_mode(0o755)).unwrap();
        }
        let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap());
        Sandbox { dir, path, started }
    }

    /// A folder of libraries: each corner's file holds the text that `text` gives for it.
    fn libraries(&self, name: &str, text: impl Fn(&str) -> String) -> PathBuf {
        let folder = self.dir.join(name);
        fs::create_dir_all(&folder).unwrap();
        for corner in ["typ", "slow", "fast"] {
            fs::write(folder.join(format!("wulex_{corner}.lib")), text(corner)).unwrap();
        }
        folder
    }

    /// Exit status, output and error of `wulex ARGS` with `SIGNOFF_CORNER` as given.
    fn wulex(&self, args: &[&str], signoff: Option<&str>) -> (i32, String, String) {
        let mut command = Command::new(env!("CARGO_BIN_EXE_wulex"));
        command
            .args(args)
            .env("PATH", &self.path)
            .env_remove("SIGNOFF_CORNER")
            .env_remove("SIGNOFF_VDD")
            .env_remove("SIGNOFF_HEADER");
        if std::env::var_os("PDK_ROOT").is_none() {
            command.env("PDK_ROOT", "/opt/pdk");
        }
        if let Some(value) = signoff {
            command.env("SIGNOFF_CORNER", value);
        }
        println!("library_checks: wulex {}", args.join(" "));
        let output = command.output().expect("wulex starts");
        (
            output.status.code().unwrap_or(-1),
            String::from_utf8_lossy(&output.stdout).into_owned(),
            String::from_utf8_lossy(&output.stderr).into_owned(),
        )
    }

    /// Runs a bench that must fail with `message` as an input fault before any tool starts.
    fn refused(&self, args: &[&str], signoff: Option<&str>, message: &str) {
        let (status, out, err) = self.wulex(args, signoff);
        println!("  {}", err.trim());
        assert_eq!(status, 2, "{out}\n{err}");
        assert_eq!(err.trim(), format!("wulex: {message}"), "{out}");
        assert!(
            !self.started.exists(),
            "{} started",
            fs::read_to_string(&self.started).unwrap_or_default().trim()
        );
    }

    fn build(&self) -> String {
        self.dir.join("build").display().to_string()
    }
}

fn committed(corner: &str) -> String {
    fs::read_to_string(format!("lib/wulex_{corner}.lib")).unwrap()
}

fn folder_of(path: &Path) -> &str {
    path.to_str().unwrap()
}

#[test]
fn wrong_corner_library_is_refused_before_any_run() {
    let sandbox = Sandbox::new("wrong_corner");
    let build = sandbox.build();

    // typ's file holds slow's library, and slow's file typ's
    let swapped = sandbox.libraries("swapped", |corner| match corner {
        "typ" => committed("slow"),
        "slow" => committed("typ"),
        other => committed(other),
    });
    let folder = folder_of(&swapped);
    let typ_file = swapped.join("wulex_typ.lib");
    let slow_file = swapped.join("wulex_slow.lib");
    let slow_at_typ = |reader: &str| {
        format!(
            "{} holds corner ss, 1.08 V, 125 C, but {reader} typ (tt, 1.2 V, 25 C)",
            typ_file.display()
        )
    };
    let typ_at_slow = |reader: &str| {
        format!(
            "{} holds corner tt, 1.2 V, 25 C, but {reader} slow (ss, 1.08 V, 125 C)",
            slow_file.display()
        )
    };

    println!("library_checks: the slow library at typ, and the typ library at slow");
    for bench in ["paths", "design"] {
        let reader = format!("the {bench} bench runs");
        let args = ["bench", bench, "--libraries", folder, "--build", &build];
        sandbox.refused(&args, None, &slow_at_typ(&reader));
        let mut at_slow = args.to_vec();
        at_slow.extend(["--corner", "slow"]);
        sandbox.refused(&at_slow, None, &typ_at_slow(&reader));
        sandbox.refused(&args, Some("slow"), &typ_at_slow(&reader));
    }

    println!("library_checks: the same folder in the mapping bench and the Liberty report");
    sandbox.refused(
        &["bench", "mapping", "--libraries", folder, "--build", &build],
        None,
        &slow_at_typ("the mapping bench reads it as"),
    );
    let report = sandbox.dir.join("liberty.md");
    sandbox.refused(
        &[
            "study",
            "liberty-report",
            "--libraries",
            folder,
            "--report",
            report.to_str().unwrap(),
        ],
        None,
        &slow_at_typ("the Liberty report reads it as"),
    );
    assert!(!report.exists());

    println!("library_checks: typ's own library, with slow's swapped for fast's");
    let late = sandbox.libraries("late", |corner| match corner {
        "slow" => committed("fast"),
        other => committed(other),
    });
    let slow_file = late.join("wulex_slow.lib");
    sandbox.refused(
        &[
            "bench",
            "mapping",
            "--libraries",
            folder_of(&late),
            "--build",
            &build,
        ],
        None,
        &format!(
            "{} holds corner ff, 1.32 V, -40 C, but the mapping bench reads it as slow \
             (ss, 1.08 V, 125 C)",
            slow_file.display()
        ),
    );
}

#[test]
fn library_without_conditions_is_refused() {
    let sandbox = Sandbox::new("no_conditions");
    let build = sandbox.build();
    let bare = sandbox.libraries("bare", |corner| {
        common::without_group(
            &committed(corner),
            &format!("  operating_conditions (wulex_{corner}) {{"),
        )
    });
    let folder = folder_of(&bare);
    let typ_file = bare.join("wulex_typ.lib");
    let unread = format!(
        "{} has no operating_conditions group, so the corner it holds can't be read",
        typ_file.display()
    );
    for bench in ["paths", "design", "mapping"] {
        sandbox.refused(
            &["bench", bench, "--libraries", folder, "--build", &build],
            None,
            &unread,
        );
    }

    println!("library_checks: a voltage that is no number");
    let garbled = sandbox.libraries("garbled", |corner| {
        committed(corner).replacen("    voltage : ", "    voltage : x", 1)
    });
    let (status, _, err) = sandbox.wulex(
        &[
            "bench",
            "paths",
            "--libraries",
            folder_of(&garbled),
            "--build",
            &build,
        ],
        None,
    );
    assert_eq!(status, 2, "{err}");
    assert!(
        err.contains("wulex_typ.lib line 34: voltage 'x1.2' is not a number"),
        "{err}"
    );
    assert!(!sandbox.started.exists());
}

#[test]
fn library_without_a_timed_cell_is_refused() {
    let sandbox = Sandbox::new("no_inv_8");
    let build = sandbox.build();
    let short = sandbox.libraries("short", |corner| {
        common::without_group(&committed(corner), "  cell (sg13g2_inv_8) {")
    });
    sandbox.refused(
        &[
            "bench",
            "paths",
            "--libraries",
            folder_of(&short),
            "--build",
            &build,
        ],
        None,
        &format!(
            "{} has no cell sg13g2_inv_8, which the timing set tests/cases/timing_set.toml needs",
            short.join("wulex_typ.lib").display()
        ),
    );

    println!("library_checks: the receiver sg13g2_inv_1 missing too");
    let shorter = sandbox.libraries("shorter", |corner| {
        let text = common::without_group(&committed(corner), "  cell (sg13g2_inv_8) {");
        common::without_group(&text, "  cell (sg13g2_inv_1) {")
    });
    let (status, _, err) = sandbox.wulex(
        &[
            "bench",
            "paths",
            "--libraries",
            folder_of(&shorter),
            "--build",
            &build,
        ],
        None,
    );
    assert_eq!(status, 2, "{err}");
    assert!(
        err.contains("has no cell sg13g2_inv_1, sg13g2_inv_8, which the timing set"),
        "{err}"
    );
}

#[test]
fn signoff_corner_faults_name_the_variable() {
    let sandbox = Sandbox::new("signoff_corner");
    let build = sandbox.build();
    for bench in ["drivers", "paths", "design"] {
        let args = ["bench", bench, "--build", &build];
        sandbox.refused(
            &args,
            Some("nokit"),
            "SIGNOFF_CORNER 'nokit' is not one of the corners typ, slow, fast",
        );
        sandbox.refused(
            &args,
            Some(""),
            "SIGNOFF_CORNER is set but empty, and it must name one of the corners typ, slow, \
             fast",
        );
        let mut given = args.to_vec();
        given.extend(["--corner", "typ"]);
        sandbox.refused(
            &given,
            Some(""),
            "SIGNOFF_CORNER is set but empty, and it must name one of the corners typ, slow, \
             fast",
        );
        let mut full = args.to_vec();
        full.push("--full");
        sandbox.refused(
            &full,
            Some("nokit"),
            "SIGNOFF_CORNER 'nokit' is not one of the corners typ, slow, fast",
        );

        println!("library_checks: --corner faults keep naming --corner");
        let mut wrong = args.to_vec();
        wrong.extend(["--corner", "nokit"]);
        sandbox.refused(
            &wrong,
            None,
            "--corner 'nokit' is not one of the corners typ, slow, fast",
        );
        sandbox.refused(
            &wrong,
            Some("typ"),
            "--corner 'nokit' is not one of the corners typ, slow, fast",
        );
        let mut other = args.to_vec();
        other.extend(["--corner", "slow"]);
        sandbox.refused(
            &other,
            Some("fast"),
            "--corner slow differs from SIGNOFF_CORNER fast",
        );
    }
}
