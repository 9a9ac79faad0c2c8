// Helpers of the integration tests

// Each test binary uses only some of these.
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

use wulex::cells;
use wulex::drivers::{corner, Kit};
use wulex::spice::DeckSetup;

/// Run folder `name` of the test file `test`, below Cargo's temporary folder.
pub fn folder(test: &str, name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join(test)
        .join(name)
}

/// Run folder `name` of the test file `test`, emptied.
pub fn fresh_folder(test: &str, name: &str) -> PathBuf {
    let dir = folder(test, name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// Exit status, standard output and standard error of `wulex ARGS`.
pub fn wulex(args: &[&str]) -> (i32, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_wulex"))
        .args(args)
        .output()
        .expect("wulex starts");
    (
        output.status.code().unwrap_or(-1),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

/// The kit below $PDK_ROOT, or below /opt/pdk where it is unset.
pub fn kit() -> Kit {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Kit::new("ihp-sg13g2", Some(&root)).unwrap()
}

/// Models of the typ corner, with the header written in `dir`.
pub fn typ_setup(dir: &Path) -> DeckSetup {
    std::fs::create_dir_all(dir).unwrap();
    cells::deck_setup(corner("typ").unwrap(), &kit(), dir).unwrap()
}

/// A Liberty text with the group that opens with `opening` removed, as far as its closing brace.
pub fn without_group(text: &str, opening: &str) -> String {
    let start = text
        .find(opening)
        .unwrap_or_else(|| panic!("{opening} is not in the text"));
    let mut depth = 0;
    for (offset, c) in text[start..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    let end = start + offset + 1;
                    return format!("{}{}", &text[..start], &text[end..]);
                }
            }
            _ => {}
        }
    }
    panic!("{opening} never closes");
}
