// wulex liberty: characterise and write the library of each corner

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::area::cell_area;
use super::characterise::{cell_model, simulate};
use super::grid::Grid;
use super::writer::write_library;
use super::{Conditions, Library};
use crate::cells::arc::STEPS;
use crate::cells::deck_setup;
use crate::drivers::{self, library_cells, Corner, DriverCell, Kit};
use crate::error::Failure;
use crate::pending::{self, LibertyPart};
use crate::report::ngspice_version;
use crate::spice;

/// Owner of signoff's keys for this project, the configuration's name.
pub const SIGNOFF_NAME: &str = "wulex";

/// What `wulex liberty` and the grid study read.
#[derive(Debug, Clone)]
pub struct GridInputs {
    pub grid: PathBuf,
    pub list: PathBuf,
    pub build: PathBuf,
    pub jobs: usize,
    pub kit: Kit,
    pub command: String,
}

/// Parts of the library that the pending list leaves out.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct LeftOut {
    /// (cell, corner) pairs
    pub cells: Vec<(String, String)>,
    pub corners: Vec<String>,
}

impl LeftOut {
    /// Keys `wulex:liberty:CELL/CORNER/present` and `wulex:liberty:CORNER/present` of the list,
    /// read as `wulex pending` reads them.
    pub fn read(list: &Path) -> Result<LeftOut, Failure> {
        let mut left_out = LeftOut::default();
        for row in pending::read(list)? {
            match pending::parse_liberty_key(&row.key) {
                None => {}
                Some(Ok(LibertyPart::Cell(cell, corner))) => {
                    left_out.cells.push((cell.to_string(), corner.to_string()))
                }
                Some(Ok(LibertyPart::Corner(corner))) => left_out.corners.push(corner.to_string()),
                Some(Err(why)) => return Err(Failure::Input(pending::refusal(list, &row, &why))),
            }
        }
        Ok(left_out)
    }

    /// Library cells written at `corner`.
    pub fn cells_at(&self, corner: &str) -> Vec<&'static DriverCell> {
        library_cells()
            .into_iter()
            .filter(|cell| {
                !self
                    .cells
                    .iter()
                    .any(|(name, at)| name == cell.name && at == corner)
            })
            .collect()
    }
}

/// Corners that a `--corner` value names.
pub fn corners_of(name: &str) -> Result<Vec<&'static Corner>, Failure> {
    if name == "all" {
        Ok(drivers::CORNERS.iter().collect())
    } else {
        Ok(vec![drivers::corner(name)?])
    }
}

/// File name of the library of a corner.
pub fn library_file(corner: &Corner) -> String {
    format!("wulex_{}.lib", corner.name)
}

/// What one corner of a run does: leave its library out, or write these cells.
enum Plan {
    LeftOut,
    Cells(Vec<&'static DriverCell>),
}

/// Checks that `out` is a folder that takes a new file, by creating it and a probe file.
pub fn check_out(out: &Path) -> Result<(), Failure> {
    let fail = |what: &str, e: std::io::Error| {
        Failure::Input(format!("--out {}: can't {what}: {e}", out.display()))
    };
    std::fs::create_dir_all(out).map_err(|e| fail("create the folder", e))?;
    let probe = out.join(format!(".wulex_probe_{}", std::process::id()));
    std::fs::write(&probe, "probe\n").map_err(|e| fail("write a file in it", e))?;
    std::fs::remove_file(&probe).map_err(|e| fail("remove its probe file", e))
}

/// Characterises and writes the library of each corner.
///
/// Every corner's grid, the pending list, the cells' areas and `out` are checked before the
/// first run. A library is written whole beside its target and then renamed over it, so that a
/// failed or stopped run leaves the earlier library as it was.
pub fn liberty(inputs: &GridInputs, corner: &str, out: &Path) -> Result<(), Failure> {
    let corners = corners_of(corner)?;
    let grid = Grid::read(&inputs.grid)?;
    let left_out = LeftOut::read(&inputs.list)?;
    let lef = inputs.kit.cell_lef();

    // Check every corner's inputs
    let mut plans = Vec::new();
    let mut areas = BTreeMap::new();
    for corner in corners {
        if left_out.corners.iter().any(|name| name == corner.name) {
            plans.push((corner, Plan::LeftOut));
            continue;
        }
        let cells = left_out.cells_at(corner.name);
        if cells.is_empty() {
            return Err(Failure::Input(format!(
                "{} leaves out every cell at {}, so list the corner as {SIGNOFF_NAME}:liberty:{}/present",
                inputs.list.display(),
                corner.name,
                corner.name
            )));
        }
        for cell in &cells {
            grid.slew_index(cell.name)?;
            grid.load_index(cell.name, corner.name)?;
            if !areas.contains_key(cell.name) {
                areas.insert(cell.name, cell_area(&lef, cell.name)?);
            }
        }
        plans.push((corner, Plan::Cells(cells)));
    }
    check_out(out)?;

    for (corner, plan) in plans {
        let path = out.join(library_file(corner));
        let cells = match plan {
            Plan::LeftOut => {
                println!(
                    "liberty {}: left out by {}, {}",
                    corner.name,
                    inputs.list.display(),
                    remove_old(&path)?
                );
                continue;
            }
            Plan::Cells(cells) => cells,
        };
        let folder = inputs.build.join("runs/liberty").join(corner.name);
        std::fs::create_dir_all(&folder)
            .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
        let setup = deck_setup(corner, &inputs.kit, &folder)?;
        let before = spice::tally();
        let runs = simulate(&setup, &cells, &grid, corner, STEPS, inputs.jobs, &folder)?;
        let tally = spice::tally().since(before);

        let mut models = Vec::new();
        for cell_runs in &runs {
            models.push(cell_model(cell_runs, areas[cell_runs.cell.name])?);
        }
        let sessions: usize = runs.iter().map(|r| r.arcs.len()).sum();
        let points: usize = runs
            .iter()
            .map(|r| r.arcs.len() * r.slews.len() * r.loads.len())
            .sum();
        let library = Library {
            name: format!("wulex_{}", corner.name),
            comment: vec![
                format!("Generated by wulex liberty from its own ngspice runs; do not edit by hand."),
                format!("Run: `{}`, {}.", inputs.command, ngspice_version()),
                format!(
                    "Corner {}: {} models, {} V, {} C; the kit's plain netlists; grid {}.",
                    corner.name,
                    corner.process,
                    corner.vdd,
                    corner.temp,
                    inputs.grid.display()
                ),
                format!(
                    "{} cells, {sessions} arc sessions of {points} points, each with both input edges.",
                    models.len()
                ),
            ],
            conditions: Conditions {
                name: format!("wulex_{}", corner.name),
                process: corner.process.to_string(),
                voltage: corner.vdd,
                temperature: corner.temp,
            },
            cells: models,
        };
        write_library(&path, &library)?;
        println!(
            "liberty {}: {} cells, {sessions} arc sessions, {points} points, reused {} runs, ran {}, written to {}",
            corner.name,
            library.cells.len(),
            tally.reused,
            tally.ran,
            path.display()
        );
    }
    Ok(())
}

/// Removes the library of a corner that the pending list leaves out, so that no stale library
/// stands beside the new ones, and says what it did.
fn remove_old(path: &Path) -> Result<String, Failure> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(format!("removed the earlier {}", path.display())),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok("no library written".to_string()),
        Err(e) => Err(Failure::Run(format!(
            "can't remove {}: {e}",
            path.display()
        ))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // Reads a list of its own, and checks that a refusal names it, its line and the key
    fn left_out(text: &str) -> Result<LeftOut, Failure> {
        let path = std::env::temp_dir().join(format!(
            "wulex_left_out_{}_{}.txt",
            std::process::id(),
            text.len()
        ));
        std::fs::write(&path, text).unwrap();
        let read = LeftOut::read(&path);
        std::fs::remove_file(&path).unwrap();
        if let Err(failure) = &read {
            println!("{failure}");
            assert!(failure.to_string().starts_with(&path.display().to_string()));
        }
        read
    }

    #[test]
    fn listed_cells_and_corners_are_left_out() {
        let read = left_out(
            "# open items\n\
             wulex:liberty:sg13g2_nor3_1/slow/present  misses by 6.1% between points\n\
             wulex:liberty:fast/present  misses by 7.0%\n\
             cell:sg13g2_nor3_1/typ/resistance  misses by -17.4%\n",
        )
        .unwrap();
        assert_eq!(
            read.cells,
            [("sg13g2_nor3_1".to_string(), "slow".to_string())]
        );
        assert_eq!(read.corners, ["fast"]);
        assert_eq!(read.cells_at("slow").len(), 7);
        assert!(read
            .cells_at("slow")
            .iter()
            .all(|c| c.name != "sg13g2_nor3_1"));
        assert_eq!(read.cells_at("typ").len(), 8);
    }

    #[test]
    fn garbled_liberty_keys_fail() {
        for key in [
            "wulex:liberty:nokit_inv_1/typ/present",
            "wulex:liberty:sg13g2_inv_1/nokit/present",
            "wulex:liberty:sg13g2_inv_1/typ",
            "wulex:liberty:sg13g2_inv_1/typ/absent",
            "wulex:liberty:nokit/present",
        ] {
            let failure = left_out(&format!("# open items\n{key}  misses by 6%\n")).unwrap_err();
            assert!(
                failure.to_string().contains(&format!(" line 2: {key} (")),
                "{failure}"
            );
        }
        assert!(left_out("wulex:liberty:typ/present\n").is_err());
    }

    #[test]
    fn out_below_a_file_is_refused() {
        // a folder below a regular file, which root can't write either
        let file = std::env::temp_dir().join(format!("wulex_out_{}", std::process::id()));
        std::fs::write(&file, "a file\n").unwrap();
        let message = check_out(&file.join("lib")).unwrap_err().to_string();
        println!("{message}");
        assert!(message.starts_with(&format!("--out {}/lib: can't create", file.display())));
        std::fs::remove_file(&file).unwrap();

        let folder = std::env::temp_dir().join(format!("wulex_out_folder_{}", std::process::id()));
        check_out(&folder.join("lib")).unwrap();
        assert_eq!(std::fs::read_dir(folder.join("lib")).unwrap().count(), 0);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn corner_names() {
        assert_eq!(corners_of("all").unwrap().len(), 3);
        assert_eq!(corners_of("slow").unwrap()[0].name, "slow");
        assert!(corners_of("nokit").is_err());
        assert_eq!(
            library_file(drivers::corner("fast").unwrap()),
            "wulex_fast.lib"
        );
    }
}
