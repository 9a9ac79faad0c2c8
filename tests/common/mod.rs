// Helpers of the integration tests that run the kit's cells

use std::path::{Path, PathBuf};

use wulex::cells;
use wulex::drivers::{corner, Kit};
use wulex::spice::DeckSetup;

/// Run folder `name` of the test file `test`, below Cargo's temporary folder.
pub fn folder(test: &str, name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join(test)
        .join(name)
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
