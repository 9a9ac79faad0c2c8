// Index grid of the driver-cell Liberty

use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::drivers::REFERENCE;
use crate::error::Failure;
use crate::liberty::table::check_index;

/// Half of the specification's arc bound of 5% or 2 ps, as a share of the simulated value and
/// in ns.
const HALF_BOUND_SHARE: f64 = 0.025;
const HALF_BOUND_NS: f64 = 0.001;

/// Accepted values of a grid file: slews in ns, X1 loads in pF and k in ohm.
///
/// The kit's X1 index runs from 0.0186 to 2.5074 ns and from 0.001 to 0.3 pF, and k runs from
/// 372 ohm (inv_8 at fast) to 13.9 kohm (nor3_1 at slow). Each range leaves a decade or more
/// around these, and refuses a file written in ps, fF or kohm by its largest or smallest value.
pub const SLEW_RANGE_NS: (f64, f64) = (0.001, 10.0);
pub const LOAD_RANGE_PF: (f64, f64) = (0.0001, 10.0);
pub const K_RANGE_OHM: (f64, f64) = (50.0, 100_000.0);

/// The committed index grid: one index pair per cell and the drivers fit's k at each corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    /// The file that the grid was read from, for messages
    pub path: PathBuf,
    /// Leading comment lines of the file, without their "# "
    pub comment: Vec<String>,
    pub cells: Vec<CellGrid>,
    pub corners: Vec<CornerScale>,
}

/// Index values of one cell: input slew in ns and the load of an X1 cell in pF. A cell with
/// no drivers fit names the cell whose k it takes in `k_from`.
#[derive(Debug, Clone, PartialEq)]
pub struct CellGrid {
    pub name: String,
    pub slew: Vec<f64>,
    pub load_x1: Vec<f64>,
    pub k_from: Option<String>,
}

/// k in ohm of each cell at one corner, except the cells that take k_from another.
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
    k_from: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerEntry {
    name: String,
    k_ohm: BTreeMap<String, f64>,
}

/// Checks that every value lies in `range`, naming the value, the range and its unit.
fn check_range(name: &str, values: &[f64], range: (f64, f64), unit: &str) -> Result<(), String> {
    match values
        .iter()
        .find(|value| !(range.0..=range.1).contains(*value))
    {
        Some(value) => Err(format!(
            "{name} holds {value}, outside {} to {} {unit}",
            range.0, range.1
        )),
        None => Ok(()),
    }
}

impl Grid {
    /// Reads and checks a grid file. Every failure names the path.
    pub fn read(path: &Path) -> Result<Grid, Failure> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Failure::Input(format!("index grid {}: {e}", path.display())))?;
        Grid::parse(path, &text)
            .map_err(|message| Failure::Input(format!("index grid {}: {message}", path.display())))
    }

    fn parse(path: &Path, text: &str) -> Result<Grid, String> {
        let comment = text
            .lines()
            .map_while(|line| line.strip_prefix('#'))
            .map(|line| line.strip_prefix(' ').unwrap_or(line).to_string())
            .collect();
        let file: GridFile = toml::from_str(text).map_err(|e| e.to_string())?;

        // Check the cells
        let mut cells: Vec<CellGrid> = Vec::new();
        for entry in file.cell {
            let name = entry.name;
            if cells.iter().any(|cell| cell.name == name) {
                return Err(format!("cell {name} is named twice"));
            }
            let slew_name = format!("slew_ns of {name}");
            check_index(&slew_name, &entry.slew_ns)?;
            check_range(&slew_name, &entry.slew_ns, SLEW_RANGE_NS, "ns")?;
            let load_name = format!("load_x1_pf of {name}");
            check_index(&load_name, &entry.load_x1_pf)?;
            check_range(&load_name, &entry.load_x1_pf, LOAD_RANGE_PF, "pF")?;
            cells.push(CellGrid {
                name,
                slew: entry.slew_ns,
                load_x1: entry.load_x1_pf,
                k_from: entry.k_from,
            });
        }

        // Check that k_from names a cell with k of its own
        for cell in &cells {
            let Some(from) = &cell.k_from else { continue };
            match cells.iter().find(|other| other.name == *from) {
                None => {
                    return Err(format!(
                        "k_from of {} names {from}, which has no [[cell]]",
                        cell.name
                    ))
                }
                Some(other) if other.k_from.is_some() => {
                    return Err(format!(
                        "k_from of {} names {from}, which takes its own k from a cell",
                        cell.name
                    ))
                }
                Some(_) => {}
            }
        }

        // Check the corners
        let mut corners: Vec<CornerScale> = Vec::new();
        for entry in file.corner {
            let name = entry.name;
            if corners.iter().any(|corner| corner.name == name) {
                return Err(format!("corner {name} is named twice"));
            }
            for (cell, k) in &entry.k_ohm {
                let Some(known) = cells.iter().find(|known| known.name == *cell) else {
                    return Err(format!(
                        "corner {name} gives k_ohm of {cell}, which has no [[cell]]"
                    ));
                };
                if let Some(from) = &known.k_from {
                    return Err(format!(
                        "corner {name} gives k_ohm of {cell}, which takes its k from {from}"
                    ));
                }
                check_range(
                    &format!("k_ohm of {cell} at corner {name}"),
                    &[*k],
                    K_RANGE_OHM,
                    "ohm",
                )?;
            }
            if !entry.k_ohm.contains_key(REFERENCE) {
                return Err(format!(
                    "corner {name} has no k_ohm of the reference {REFERENCE}"
                ));
            }
            if let Some(cell) = cells
                .iter()
                .find(|cell| cell.k_from.is_none() && !entry.k_ohm.contains_key(&cell.name))
            {
                return Err(format!(
                    "corner {name} has no k_ohm of {}, and the cell has no k_from",
                    cell.name
                ));
            }
            corners.push(CornerScale {
                name,
                k: entry.k_ohm,
            });
        }

        Ok(Grid {
            path: path.to_path_buf(),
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
    /// inverter over k of the cell, and never below the X1 index.
    ///
    /// The floor keeps the weaker X1 cells on the kit's range: scaled down, nand2_1 would end at
    /// 0.23 pF and a21oi_1 and xnor2_1 at 0.18 pF, below the 3 mm and 2 mm links of the timing
    /// set that the kit's tables allow.
    pub fn load_index(&self, cell: &str, corner: &str) -> Result<Vec<f64>, Failure> {
        let grid = self.cell(cell)?;
        let scale = (self.k(REFERENCE, corner)? / self.k(cell, corner)?).max(1.0);
        Ok(grid.load_x1.iter().map(|load| load * scale).collect())
    }

    /// k in ohm of a cell at a corner, its own or that of the cell that its k_from names.
    pub fn k(&self, cell: &str, corner: &str) -> Result<f64, Failure> {
        let from = self.cell(cell)?.k_from.as_deref().unwrap_or(cell);
        self.corner(corner)?
            .k
            .get(from)
            .copied()
            .ok_or_else(|| self.fail(format!("corner {corner} has no k_ohm of {from}")))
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
            if let Some(from) = &cell.k_from {
                writeln!(text, "k_from = {}", quoted(from)).unwrap();
            }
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

    fn fail(&self, message: String) -> Failure {
        Failure::Input(format!("index grid {}: {message}", self.path.display()))
    }

    fn cell(&self, name: &str) -> Result<&CellGrid, Failure> {
        self.cells
            .iter()
            .find(|cell| cell.name == name)
            .ok_or_else(|| self.fail(format!("there is no cell {name}")))
    }

    fn corner(&self, name: &str) -> Result<&CornerScale, Failure> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| self.fail(format!("there is no corner {name}")))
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

    const BUFFER: &str = "k_from = \"sg13g2_inv_1\"\n\n";

    fn small_grid(corner: &str) -> String {
        let cells: String = ["sg13g2_inv_1", "sg13g2_inv_8"]
            .iter()
            .map(|name| cell_text(name))
            .collect();
        let buffer = cell_text("sg13g2_buf_1");
        format!(
            "# Small grid\n\n{cells}{}\n{BUFFER}{corner}",
            buffer.trim_end()
        )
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
                    load_x1: vec![1e-4, 0.1 + 0.2, 1.0 / 3.0, 4.0, 10.0],
                    k_from: None,
                },
                CellGrid {
                    name: "sg13g2_inv_8".into(),
                    slew: vec![0.0186, 2.0 / 3.0],
                    load_x1: LOAD.to_vec(),
                    k_from: None,
                },
                CellGrid {
                    name: "sg13g2_buf_1".into(),
                    slew: vec![0.001, 10.0],
                    load_x1: LOAD.to_vec(),
                    k_from: Some("sg13g2_inv_1".into()),
                },
            ],
            corners: vec![CornerScale {
                name: "slow".into(),
                k: BTreeMap::from([
                    ("sg13g2_inv_1".to_string(), 7477.9),
                    ("sg13g2_inv_8".to_string(), 938.2),
                ]),
            }],
            path: PathBuf::new(),
        };
        let text = grid.render();
        println!("{text}");
        assert!(text.starts_with("# Index grid\n#\n# second line\n"));
        assert!(text.contains("k_from = \"sg13g2_inv_1\"\n"));
        let mut read = read_text("round_trip", &text).unwrap();
        read.path = PathBuf::new();
        assert_eq!(read, grid);
    }

    #[test]
    fn load_index_scales_by_k() {
        let grid = read_text("scaled", &small_grid(TYP)).unwrap();
        assert_eq!(grid.slew_index("sg13g2_inv_8").unwrap(), SLEW);
        assert_eq!(grid.k("sg13g2_inv_8", "typ").unwrap(), 580.0);
        assert!(grid.k("sg13g2_inv_8", "slow").is_err());

        // inv_8 reaches about 2.39 pF, and the reference and the buffer, with its k, keep the X1
        // index
        let inv_8 = grid.load_index("sg13g2_inv_8", "typ").unwrap();
        println!("inv_8 load index {inv_8:?}");
        assert!((inv_8[6] - 2.3897).abs() < 1e-4, "{inv_8:?}");
        for (scaled, x1) in inv_8.iter().zip(LOAD) {
            assert!((scaled / x1 - 4620.0 / 580.0).abs() < 1e-12);
        }
        assert_eq!(grid.load_index("sg13g2_inv_1", "typ").unwrap(), LOAD);
        assert_eq!(grid.load_index("sg13g2_buf_1", "typ").unwrap(), LOAD);
        assert_eq!(grid.k("sg13g2_buf_1", "typ").unwrap(), 4620.0);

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
        assert!(grid.k("nokit_inv_1", "typ").is_err());
        let missing = grid
            .load_index("sg13g2_buf_1", "slow")
            .unwrap_err()
            .to_string();
        println!("{missing}");
        assert!(missing.contains("corner slow") && missing.contains("wulex_grid_"));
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
                "nan_k",
                small_grid("[[corner]]\nname = \"typ\"\nk_ohm = { sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = nan }\n"),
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
                "k_of_a_cell_with_k_from",
                small_grid("[[corner]]\nname = \"typ\"\nk_ohm = { sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = 580.0, sg13g2_buf_1 = 4620.0 }\n"),
            ),
            (
                "k_from_an_unlisted_cell",
                small_grid(TYP).replace(BUFFER, "k_from = \"nokit_inv_1\"\n\n"),
            ),
            (
                "k_from_a_cell_with_k_from",
                small_grid(TYP).replace(BUFFER, "k_from = \"sg13g2_buf_1\"\n\n"),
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
    fn missing_k_names_cell_corner_and_file() {
        let slow = "[[corner]]\nname = \"slow\"\nk_ohm = { sg13g2_inv_1 = 7477.9 }\n";
        let failure = read_text("missing_k", &small_grid(&format!("{TYP}\n{slow}"))).unwrap_err();
        let message = failure.to_string();
        assert!(
            message.contains("corner slow has no k_ohm of sg13g2_inv_8"),
            "{message}"
        );
    }

    #[test]
    fn buffer_states_whose_k_it_takes() {
        // without k_from and without k of its own, the buffer is refused
        let bare = small_grid(TYP).replace(BUFFER, "\n");
        let message = read_text("bare_buffer", &bare).unwrap_err().to_string();
        assert!(
            message.contains("corner typ has no k_ohm of sg13g2_buf_1"),
            "{message}"
        );

        // with k_from it takes inv_1's k for its windows and keeps the X1 index
        let grid = read_text("buffer", &small_grid(TYP)).unwrap();
        assert_eq!(
            grid.k("sg13g2_buf_1", "typ").unwrap(),
            grid.k("sg13g2_inv_1", "typ").unwrap()
        );
        assert_eq!(grid.load_index("sg13g2_buf_1", "typ").unwrap(), LOAD);
    }

    #[test]
    fn grid_in_ps_is_refused() {
        let ps = [18.6, 96.6, 174.0, 329.4, 640.8, 1263.0, 2507.4];
        let text = format!(
            "[[cell]]\nname = \"sg13g2_nand2_1\"\nslew_ns = {ps:?}\nload_x1_pf = {LOAD:?}\n\n{}",
            small_grid(TYP)
        );
        let message = read_text("ps", &text).unwrap_err().to_string();
        assert!(
            message.contains("slew_ns of sg13g2_nand2_1 holds 18.6, outside 0.001 to 10 ns"),
            "{message}"
        );
    }

    #[test]
    fn values_at_each_range_limit() {
        // each limit just inside, then just outside
        let slews = |low: f64, high: f64| format!("slew_ns = [{low:?}, 0.1, {high:?}]");
        let loads = |low: f64, high: f64| format!("load_x1_pf = [{low:?}, 0.1, {high:?}]");
        let k = |value: f64| {
            format!("[[corner]]\nname = \"typ\"\nk_ohm = {{ sg13g2_inv_1 = 4620.0, sg13g2_inv_8 = {value:?} }}\n")
        };
        let cell = |slew: String, load: String| {
            format!("[[cell]]\nname = \"sg13g2_nand2_1\"\n{slew}\n{load}\nk_from = \"sg13g2_inv_1\"\n\n")
        };
        let cases = [
            (
                "slew_low",
                cell(slews(0.001, 2.5), loads(0.001, 0.3)),
                cell(slews(0.00099, 2.5), loads(0.001, 0.3)),
                "0.001 to 10 ns",
            ),
            (
                "slew_high",
                cell(slews(0.0186, 10.0), loads(0.001, 0.3)),
                cell(slews(0.0186, 10.01), loads(0.001, 0.3)),
                "0.001 to 10 ns",
            ),
            (
                "load_low",
                cell(slews(0.0186, 2.5), loads(0.0001, 0.3)),
                cell(slews(0.0186, 2.5), loads(0.000099, 0.3)),
                "0.0001 to 10 pF",
            ),
            (
                "load_high",
                cell(slews(0.0186, 2.5), loads(0.001, 10.0)),
                cell(slews(0.0186, 2.5), loads(0.001, 10.01)),
                "0.0001 to 10 pF",
            ),
        ];
        for (case, inside, outside, range) in cases {
            assert!(
                read_text(case, &format!("{inside}{}", small_grid(TYP))).is_ok(),
                "{case}"
            );
            let message = read_text(case, &format!("{outside}{}", small_grid(TYP)))
                .unwrap_err()
                .to_string();
            assert!(
                message.contains("of sg13g2_nand2_1 holds") && message.contains(range),
                "{message}"
            );
        }
        for (case, inside, outside) in [("k_low", 50.0, 49.9), ("k_high", 100_000.0, 100_001.0)] {
            assert!(read_text(case, &small_grid(&k(inside))).is_ok(), "{case}");
            let message = read_text(case, &small_grid(&k(outside)))
                .unwrap_err()
                .to_string();
            assert!(
                message.contains("k_ohm of sg13g2_inv_8 at corner typ holds")
                    && message.contains("outside 50 to 100000 ohm"),
                "{message}"
            );
        }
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
            for cell in library_cells() {
                let k = grid.k(cell.name, corner.name).unwrap();
                let own = CELLS.iter().any(|driver| driver.name == cell.name);
                let from = &grid
                    .cells
                    .iter()
                    .find(|c| c.name == cell.name)
                    .unwrap()
                    .k_from;
                // the buffer alone has no drivers fit, and takes the reference's k
                assert_eq!(from.is_none(), own, "{}", cell.name);
                if !own {
                    assert_eq!(k, grid.k(REFERENCE, corner.name).unwrap());
                }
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
