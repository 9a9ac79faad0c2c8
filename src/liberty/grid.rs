// Index grid of the driver-cell Liberty

use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::drivers::REFERENCE;
use crate::error::Failure;
use crate::liberty::table::check_index;

/// Half of the specification's arc bound of 5% or 2 ps, as a share of the simulated value and
/// in ns.
const HALF_BOUND_SHARE: f64 = 0.025;
const HALF_BOUND_NS: f64 = 0.001;

/// The committed index grid: one index pair per cell and the drivers fit's k at each corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    /// Leading comment lines of the file, without their "# "
    pub comment: Vec<String>,
    pub cells: Vec<CellGrid>,
    pub corners: Vec<CornerScale>,
}

/// Index values of one cell: input slew in ns and the load of an X1 cell in pF.
#[derive(Debug, Clone, PartialEq)]
pub struct CellGrid {
    pub name: String,
    pub slew: Vec<f64>,
    pub load_x1: Vec<f64>,
}

/// k in ohm of each driver cell at one corner. A cell with no drivers fit has no entry.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerScale {
    pub name: String,
    pub k: BTreeMap<String, f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct GridFile {
    cell: Vec<CellEntry>,
    corner: Vec<CornerEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellEntry {
    name: String,
    slew_ns: Vec<f64>,
    load_x1_pf: Vec<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerEntry {
    name: String,
    k_ohm: BTreeMap<String, f64>,
}

impl Grid {
    /// Reads and checks a grid file. Every failure names the path.
    pub fn read(path: &Path) -> Result<Grid, Failure> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Failure::Input(format!("index grid {}: {e}", path.display())))?;
        Grid::parse(&text)
            .map_err(|message| Failure::Input(format!("index grid {}: {message}", path.display())))
    }

    fn parse(text: &str) -> Result<Grid, String> {
        let comment = text
            .lines()
            .map_while(|line| line.strip_prefix('#'))
            .map(|line| line.strip_prefix(' ').unwrap_or(line).to_string())
            .collect();
        let file: GridFile = toml::from_str(text).map_err(|e| e.to_string())?;

        // Check the cells
        let mut cells: Vec<CellGrid> = Vec::new();
        for entry in file.cell {
            if cells.iter().any(|cell| cell.name == entry.name) {
                return Err(format!("cell {} is named twice", entry.name));
            }
            check_index(&format!("slew_ns of {}", entry.name), &entry.slew_ns)?;
            check_index(&format!("load_x1_pf of {}", entry.name), &entry.load_x1_pf)?;
            cells.push(CellGrid {
                name: entry.name,
                slew: entry.slew_ns,
                load_x1: entry.load_x1_pf,
            });
        }

        // Check the corners
        let mut corners: Vec<CornerScale> = Vec::new();
        for entry in file.corner {
            let name = entry.name;
            if corners.iter().any(|corner| corner.name == name) {
                return Err(format!("corner {name} is named twice"));
            }
            if !entry.k_ohm.contains_key(REFERENCE) {
                return Err(format!(
                    "corner {name} has no k_ohm of the reference {REFERENCE}"
                ));
            }
            for (cell, k) in &entry.k_ohm {
                if !cells.iter().any(|known| known.name == *cell) {
                    return Err(format!(
                        "corner {name} gives k_ohm of {cell}, which has no [[cell]]"
                    ));
                }
                if !k.is_finite() || *k <= 0.0 {
                    return Err(format!(
                        "k_ohm of {cell} at corner {name} is {k}, it must be finite and above zero"
                    ));
                }
            }
            corners.push(CornerScale {
                name,
                k: entry.k_ohm,
            });
        }

        Ok(Grid {
            comment,
            cells,
            corners,
        })
    }

    /// The input slew index of a cell in ns.
    pub fn slew_index(&self, cell: &str) -> Result<Vec<f64>, Failure> {
        Ok(self.cell(cell)?.slew.clone())
    }

    /// The load index of a cell at a corner in pF: the X1 index scaled by k of the reference
    /// inverter over k of the cell, and never below the X1 index. A cell with no k at the corner
    /// keeps the X1 index.
    ///
    /// The floor keeps the weaker X1 cells on the kit's range: scaled down, nand2_1 would end at
    /// 0.23 pF and a21oi_1 and xnor2_1 at 0.18 pF, below the 3 mm and 2 mm links of the timing
    /// set that the kit's tables allow.
    pub fn load_index(&self, cell: &str, corner: &str) -> Result<Vec<f64>, Failure> {
        let grid = self.cell(cell)?;
        let scale = self.corner(corner)?;
        let Some(k) = scale.k.get(cell) else {
            return Ok(grid.load_x1.clone());
        };
        let reference = scale.k.get(REFERENCE).ok_or_else(|| {
            Failure::Input(format!(
                "corner {corner} of the index grid has no k of {REFERENCE}"
            ))
        })?;
        let scale = (reference / k).max(1.0);
        Ok(grid.load_x1.iter().map(|load| load * scale).collect())
    }

    /// k in ohm of a cell at a corner, if the grid has one.
    pub fn k(&self, cell: &str, corner: &str) -> Option<f64> {
        self.corners
            .iter()
            .find(|scale| scale.name == corner)?
            .k
            .get(cell)
            .copied()
    }

    /// The grid in the file format that `read` takes.
    pub fn render(&self) -> String {
        let mut text = String::new();
        for line in &self.comment {
            if line.is_empty() {
                text.push_str("#\n");
            } else {
                writeln!(text, "# {line}").unwrap();
            }
        }
        for cell in &self.cells {
            writeln!(text, "\n[[cell]]").unwrap();
            writeln!(text, "name = {}", quoted(&cell.name)).unwrap();
            writeln!(text, "slew_ns = [{}]", numbers(&cell.slew)).unwrap();
            writeln!(text, "load_x1_pf = [{}]", numbers(&cell.load_x1)).unwrap();
        }
        for corner in &self.corners {
            let k: Vec<String> = corner
                .k
                .iter()
                .map(|(cell, k)| format!("{} = {k:?}", key(cell)))
                .collect();
            writeln!(text, "\n[[corner]]").unwrap();
            writeln!(text, "name = {}", quoted(&corner.name)).unwrap();
            writeln!(text, "k_ohm = {{ {} }}", k.join(", ")).unwrap();
        }
        text
    }

    fn cell(&self, name: &str) -> Result<&CellGrid, Failure> {
        self.cells
            .iter()
            .find(|cell| cell.name == name)
            .ok_or_else(|| Failure::Input(format!("the index grid has no cell {name}")))
    }

    fn corner(&self, name: &str) -> Result<&CornerScale, Failure> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| Failure::Input(format!("the index grid has no corner {name}")))
    }
}

/// Numbers as TOML floats that read back to the same f64.
fn numbers(values: &[f64]) -> String {
    values
        .iter()
        .map(|value| format!("{value:?}"))
        .collect::<Vec<_>>()
        .join(", ")
}

/// A TOML basic string.
fn quoted(text: &str) -> String {
    let mut out = String::from("\"");
    for c in text.chars() {
        match c {
            '"' => out.push_str("\\\""),
            '\\' => out.push_str("\\\\"),
            c if c.is_control() => write!(out, "\\u{:04X}", c as u32).unwrap(),
            c => out.push(c),
        }
    }
    out.push('"');
    out
}

/// A TOML key, bare where the name allows it.
fn key(name: &str) -> String {
    let bare = !name.is_empty()
        && name
            .chars()
            .all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-');
    if bare {
        name.to_string()
    } else {
        quoted(name)
    }
}

/// True when an interpolated value misses the simulated one by more than both 2.5% and 1 ps,
/// half of the arc bound. A value that is not finite counts as a miss, so it never passes.
pub fn half_bound_miss(simulated_ns: f64, interpolated_ns: f64) -> bool {
    if !simulated_ns.is_finite() || !interpolated_ns.is_finite() {
        return true;
    }
    let error = (interpolated_ns - simulated_ns).abs();
    error > HALF_BOUND_SHARE * simulated_ns.abs() && error > HALF_BOUND_NS
}

/// The midpoint of each interval of an index.
pub fn centres(index: &[f64]) -> Vec<f64> {
    index
        .windows(2)
        .map(|pair| (pair[0] + pair[1]) / 2.0)
        .collect()
}

/// The index with the midpoint of each listed interval inserted. Interval n runs from index[n]
/// to index[n + 1].
pub fn refine(index: &[f64], intervals: &BTreeSet<usize>) -> Result<Vec<f64>, Failure> {
    check_index("index", index).map_err(Failure::Input)?;
    if let Some(last) = intervals.last() {
        if *last + 1 >= index.len() {
            return Err(Failure::Input(format!(
                "interval {last} is past the {} intervals of the index",
                index.len() - 1
            )));
        }
    }

    let mut refined = Vec::with_capacity(index.len() + intervals.len());
    for (n, value) in index.iter().enumerate() {
        refined.push(*value);
        if intervals.contains(&n) {
            refined.push((index[n] + index[n + 1]) / 2.0);
        }
    }
    Ok(refined)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drivers::{library_cells, CELLS, CORNERS};
    use std::path::PathBuf;

    const SLEW: [f64; 7] = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074];
    const LOAD: [f64; 7] = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3];

    fn cell_text(name: &str) -> String {
        format!("[[cell]]\nname = \"{name}\"\nslew_ns = {SLEW:?}\nload_x1_pf = {LOAD:?}\n\n")
    }

    fn small_grid(corner: &str) -> String {
        let cells: String = ["sg13g2_inv_1", "sg13g2_inv_8", "sg13g2_buf_1"]
            .iter()
            .map(|name| cell_text(name))
            .collect();
        format!("# Small grid\n\n{cells}{corner}")
    }

    const TYP: &str = "[[corner]]\nname = \"typ\"\n\
                       k_ohm = { sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = 580.0 }\n";

    // Writes a case file of its own, so that a failure names a real path
    fn read_text(case: &str, text: &str) -> Result<Grid, Failure> {
        let path =
            std::env::temp_dir().join(format!("wulex_grid_{}_{case}.toml", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let grid = Grid::read(&path);
        std::fs::remove_file(&path).unwrap();
        if let Err(failure) = &grid {
            println!("{case}: {failure}");
            assert!(failure.to_string().contains(&path.display().to_string()));
        }
        grid
    }

    #[test]
    fn render_reads_back() {
        let grid = Grid {
            comment: vec!["Index grid".into(), String::new(), "second line".into()],
            cells: vec![
                CellGrid {
                    name: "sg13g2_inv_1".into(),
                    slew: SLEW.to_vec(),
                    load_x1: vec![1e-7, 0.1 + 0.2, 1.0 / 3.0, 4.0, 1e17],
                },
                CellGrid {
                    name: "sg13g2_buf_1".into(),
                    slew: vec![0.0186, 2.0 / 3.0],
                    load_x1: LOAD.to_vec(),
                },
            ],
            corners: vec![CornerScale {
                name: "slow".into(),
                k: BTreeMap::from([
                    ("sg13g2_inv_1".to_string(), 7477.9),
                    ("sg13g2_buf_1".to_string(), 4620.0),
                ]),
            }],
        };
        let text = grid.render();
        println!("{text}");
        assert!(text.starts_with("# Index grid\n#\n# second line\n"));
        assert_eq!(read_text("round_trip", &text).unwrap(), grid);
    }

    #[test]
    fn load_index_scales_by_k() {
        let grid = read_text("scaled", &small_grid(TYP)).unwrap();
        assert_eq!(grid.slew_index("sg13g2_inv_8").unwrap(), SLEW);
        assert_eq!(grid.k("sg13g2_inv_8", "typ"), Some(580.0));
        assert_eq!(grid.k("sg13g2_buf_1", "typ"), None);
        assert_eq!(grid.k("sg13g2_inv_8", "slow"), None);

        // inv_8 reaches about 2.39 pF, and the reference and the buffer keep the X1 index
        let inv_8 = grid.load_index("sg13g2_inv_8", "typ").unwrap();
        println!("inv_8 load index {inv_8:?}");
        assert!((inv_8[6] - 2.3897).abs() < 1e-4, "{inv_8:?}");
        for (scaled, x1) in inv_8.iter().zip(LOAD) {
            assert!((scaled / x1 - 4620.0 / 580.0).abs() < 1e-12);
        }
        assert_eq!(grid.load_index("sg13g2_inv_1", "typ").unwrap(), LOAD);
        assert_eq!(grid.load_index("sg13g2_buf_1", "typ").unwrap(), LOAD);

        // a cell weaker than the reference keeps the X1 index, one just stronger grows
        let weaker = small_grid(
            "[[corner]]\nname = \"typ\"\n\
             k_ohm = { sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = 4620.5 }\n",
        );
        let grid = read_text("weaker", &weaker).unwrap();
        assert_eq!(grid.load_index("sg13g2_inv_8", "typ").unwrap(), LOAD);
        let stronger = small_grid(
            "[[corner]]\nname = \"typ\"\n\
             k_ohm = { sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = 4619.5 }\n",
        );
        let grid = read_text("stronger", &stronger).unwrap();
        let grown = grid.load_index("sg13g2_inv_8", "typ").unwrap();
        assert!(grown[6] > 0.3 && grown[6] < 0.30004, "{grown:?}");
    }

    #[test]
    fn missing_cell_or_corner_fails() {
        let grid = read_text("lookups", &small_grid(TYP)).unwrap();
        assert!(grid.slew_index("nokit_inv_1").is_err());
        assert!(grid.load_index("nokit_inv_1", "typ").is_err());
        assert!(grid.load_index("sg13g2_inv_8", "nokit").is_err());
        assert_eq!(grid.k("nokit_inv_1", "typ"), None);
    }

    #[test]
    fn garbled_grids_fail() {
        let swapped = LOAD.iter().rev().copied().collect::<Vec<_>>();
        let cases = [
            ("duplicate_cell", format!("{}{}", cell_text("sg13g2_inv_8"), small_grid(TYP))),
            (
                "duplicate_corner",
                small_grid(&format!("{TYP}\n{TYP}")),
            ),
            (
                "zero_k",
                small_grid("[[corner]]\nname = \"typ\"\nk_ohm = { sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = 0.0 }\n"),
            ),
            (
                "infinite_k",
                small_grid("[[corner]]\nname = \"typ\"\nk_ohm = { sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = inf }\n"),
            ),
            (
                "no_reference",
                small_grid("[[corner]]\nname = \"typ\"\nk_ohm = { sg13g2_inv_8 = 580.0 }\n"),
            ),
            (
                "k_of_unlisted_cell",
                small_grid("[[corner]]\nname = \"typ\"\nk_ohm = { sg13g2_inv_1 = 4620.0, nokit_inv_1 = 580.0 }\n"),
            ),
            (
                "unknown_key",
                small_grid(&format!("{TYP}vdd = 1.2\n")),
            ),
            (
                "unknown_top_key",
                format!("corner_count = 1\n{}", small_grid(TYP)),
            ),
            (
                "unsorted_index",
                format!(
                    "[[cell]]\nname = \"sg13g2_nand2_1\"\nslew_ns = {SLEW:?}\nload_x1_pf = {swapped:?}\n\n{}",
                    small_grid(TYP)
                ),
            ),
            (
                "short_index",
                format!(
                    "[[cell]]\nname = \"sg13g2_nand2_1\"\nslew_ns = [0.0186]\nload_x1_pf = {LOAD:?}\n\n{}",
                    small_grid(TYP)
                ),
            ),
            ("no_corner", small_grid("")),
            ("not_toml", "[[cell]\nname = ".to_string()),
        ];
        for (case, text) in cases {
            assert!(read_text(case, &text).is_err(), "{case} was read");
        }
        assert!(Grid::read(Path::new("tests/cases/no_such_grid.toml")).is_err());
    }

    #[test]
    fn half_bound_miss_at_each_limit() {
        // 100 ps, where 2.5% is the larger limit
        assert!(!half_bound_miss(0.1, 0.10249));
        assert!(half_bound_miss(0.1, 0.10251));
        assert!(!half_bound_miss(0.1, 0.09751));
        assert!(half_bound_miss(0.1, 0.09749));

        // 20 ps, where 1 ps is the larger limit
        assert!(!half_bound_miss(0.02, 0.02099));
        assert!(half_bound_miss(0.02, 0.02101));
        assert!(!half_bound_miss(0.02, 0.01901));
        assert!(half_bound_miss(0.02, 0.01899));

        assert!(half_bound_miss(f64::NAN, 0.02));
        assert!(half_bound_miss(0.02, f64::INFINITY));
    }

    #[test]
    fn refine_inserts_midpoints() {
        let index = [0.001, 0.0234, 0.039, 0.3];
        let same = |got: &[f64], expected: &[f64]| {
            assert_eq!(got.len(), expected.len(), "{got:?}");
            for (value, wanted) in got.iter().zip(expected) {
                assert!((value - wanted).abs() < 1e-15, "{got:?}");
            }
        };
        same(&centres(&index), &[0.0122, 0.0312, 0.1695]);
        same(
            &refine(&index, &BTreeSet::from([0, 2])).unwrap(),
            &[0.001, 0.0122, 0.0234, 0.039, 0.1695, 0.3],
        );
        assert_eq!(refine(&index, &BTreeSet::new()).unwrap(), index);

        // Interval 3 would run past the last value
        assert!(refine(&index, &BTreeSet::from([3])).is_err());
        assert!(refine(&index, &BTreeSet::from([1, 7])).is_err());
        assert!(refine(&[0.3, 0.1], &BTreeSet::from([0])).is_err());
    }

    #[test]
    fn committed_grid_holds_every_cell_and_corner() {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty_grid.toml");
        let grid = Grid::read(&path).unwrap();
        println!(
            "{}: {} cells, {} corners",
            path.display(),
            grid.cells.len(),
            grid.corners.len()
        );
        for cell in library_cells() {
            assert!(
                grid.slew_index(cell.name).is_ok(),
                "{} has no grid",
                cell.name
            );
        }
        for corner in CORNERS {
            for cell in CELLS {
                assert!(
                    grid.k(cell.name, corner.name).is_some(),
                    "{} has no k at {}",
                    cell.name,
                    corner.name
                );
                let load = grid.load_index(cell.name, corner.name).unwrap();
                println!(
                    "{} {}: loads up to {:.4} pF",
                    corner.name,
                    cell.name,
                    load[load.len() - 1]
                );
            }
        }

        // The file is in the form that render writes
        assert_eq!(grid.render(), std::fs::read_to_string(&path).unwrap());
    }
}
