// wulex liberty: characterise and write the library of each corner

use std::path::{Path, PathBuf};

use super::area::cell_area;
use super::characterise::{cell_model, simulate};
use super::grid::Grid;
use super::writer::write_library;
use super::{Conditions, Library};
use crate::cells::arc::DIVISIONS;
use crate::cells::deck_setup;
use crate::drivers::{self, library_cells, Corner, DriverCell, Kit};
use crate::error::Failure;
use crate::pending;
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
    /// Keys `wulex:liberty:CELL/CORNER/present` and `wulex:liberty:CORNER/present` of the list.
    pub fn read(list: &Path) -> Result<LeftOut, Failure> {
        let prefix = format!("{SIGNOFF_NAME}:liberty:");
        let mut left_out = LeftOut::default();
        for row in pending::read(list)? {
            let Some(item) = row.key.strip_prefix(&prefix) else {
                continue;
            };
            let parts: Vec<&str> = item.split('/').collect();
            match parts.as_slice() {
                [cell, corner, "present"] => {
                    drivers::library_cell(cell)?;
                    drivers::corner(corner)?;
                    left_out.cells.push((cell.to_string(), corner.to_string()));
                }
                [corner, "present"] => {
                    drivers::corner(corner)?;
                    left_out.corners.push(corner.to_string());
                }
                _ => {
                    return Err(Failure::Input(format!(
                        "{} line {}: {} names no cell or corner of the library",
                        list.display(),
                        row.line,
                        row.key
                    )))
                }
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

/// Characterises and writes the library of each corner, or fails and writes none for it.
pub fn liberty(inputs: &GridInputs, corner: &str, out: &Path) -> Result<(), Failure> {
    let corners = corners_of(corner)?;
    let grid = Grid::read(&inputs.grid)?;
    let left_out = LeftOut::read(&inputs.list)?;
    let lef = inputs.kit.cell_lef();

    for corner in corners {
        let path = out.join(library_file(corner));
        remove_old(&path)?;
        if left_out.corners.iter().any(|name| name == corner.name) {
            println!(
                "liberty {}: left out by the pending list, no library written",
                corner.name
            );
            continue;
        }
        let cells = left_out.cells_at(corner.name);
        let folder = inputs.build.join("runs/liberty").join(corner.name);
        std::fs::create_dir_all(&folder)
            .map_err(|e| Failure::Run(format!("can't create {}: {e}", folder.display())))?;
        let setup = deck_setup(corner, &inputs.kit, &folder)?;
        let before = spice::tally();
        let runs = simulate(
            &setup,
            &cells,
            &grid,
            corner,
            DIVISIONS,
            inputs.jobs,
            &folder,
        )?;
        let tally = spice::tally().since(before);

        let mut models = Vec::new();
        for cell_runs in &runs {
            models.push(cell_model(
                cell_runs,
                cell_area(&lef, cell_runs.cell.name)?,
            )?);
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

fn remove_old(path: &Path) -> Result<(), Failure> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(e) => Err(Failure::Run(format!(
            "can't remove {}: {e}",
            path.display()
        ))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn left_out(text: &str) -> Result<LeftOut, Failure> {
        let path = std::env::temp_dir().join(format!(
            "wulex_left_out_{}_{}.txt",
            std::process::id(),
            text.len()
        ));
        std::fs::write(&path, text).unwrap();
        let read = LeftOut::read(&path);
        std::fs::remove_file(&path).unwrap();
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
            assert!(
                left_out(&format!("{key}  misses by 6%\n")).is_err(),
                "{key}"
            );
        }
        assert!(left_out("wulex:liberty:typ/present\n").is_err());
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
