// Open-item list guard

use serde::Deserialize;
use std::path::Path;

use crate::drivers;
use crate::error::Failure;
use crate::liberty::run::SIGNOFF_NAME;

/// Deepest chain of included files, which also stops an include cycle.
const INCLUDE_DEPTH: usize = 8;

/// Spec rows that are accuracy gates, which are never open items.
pub const ACCURACY_ROWS: &[&str] = &[
    "vmax_dc",
    "dc_points",
    "height_median",
    "opening_median",
    "kit_median",
    "ring_frequency",
    "resistance",
    "path_worst",
];

/// Key prefix of a part, cell or fault that is not built yet.
pub const UNBUILT: &str = "unbuilt:";

/// Rows of the drivers bench, each judged over the cells that the pending list does not name.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum DriverRow {
    RingFrequency,
    Resistance,
    KitMedian,
    RingStress,
    StackResistance,
}

impl DriverRow {
    pub const ALL: [DriverRow; 5] = [
        DriverRow::RingFrequency,
        DriverRow::Resistance,
        DriverRow::KitMedian,
        DriverRow::RingStress,
        DriverRow::StackResistance,
    ];

    /// Name in pending keys and the report.
    pub fn name(&self) -> &'static str {
        match self {
            DriverRow::RingFrequency => "ring_frequency",
            DriverRow::Resistance => "resistance",
            DriverRow::KitMedian => "kit_median",
            DriverRow::RingStress => "ring_stress",
            DriverRow::StackResistance => "stack_resistance",
        }
    }

    pub fn parse(name: &str) -> Option<DriverRow> {
        DriverRow::ALL.into_iter().find(|row| row.name() == name)
    }
}

/// Prefix of a pending key that leaves one cell out of one row at one corner:
/// `cell:CELL/CORNER/ROW`.
pub const CELL_PREFIX: &str = "cell:";

/// Key of a cell left out of a row at a corner.
pub fn cell_key(cell: &str, corner: &str, row: DriverRow) -> String {
    format!("{CELL_PREFIX}{cell}/{corner}/{}", row.name())
}

/// Cell, corner and row of a `cell:` key, or `None` for another key.
pub fn parse_cell_key(
    key: &str,
) -> Option<Result<(&'static str, &'static str, DriverRow), String>> {
    let rest = key.strip_prefix(CELL_PREFIX)?;
    let parts: Vec<&str> = rest.split('/').collect();
    let parsed = match parts.as_slice() {
        [cell, corner, row] => drivers::cell(cell)
            .map_err(|e| e.to_string())
            .and_then(|cell| {
                drivers::corner(corner)
                    .map(|corner| (cell.name, corner.name))
                    .map_err(|e| e.to_string())
            })
            .and_then(|(cell, corner)| {
                DriverRow::parse(row)
                    .map(|row| (cell, corner, row))
                    .ok_or_else(|| format!("'{row}' is not a row of the drivers bench"))
            }),
        _ => Err(format!("{key} is not {CELL_PREFIX}CELL/CORNER/ROW")),
    };
    Some(parsed.map_err(|e| format!("pending key {key}: {e}")))
}

/// Part of the Liberty library that a pending row leaves out.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LibertyPart {
    /// A cell at a corner
    Cell(&'static str, &'static str),
    Corner(&'static str),
}

/// The part that a key `wulex:liberty:CELL/CORNER/present` or `wulex:liberty:CORNER/present`
/// names, or `None` for another key.
pub fn parse_liberty_key(key: &str) -> Option<Result<LibertyPart, String>> {
    let item = key.strip_prefix(SIGNOFF_NAME)?.strip_prefix(":liberty:")?;
    let parts: Vec<&str> = item.split('/').collect();
    let parsed = match parts.as_slice() {
        [cell, corner, "present"] => drivers::library_cell(cell).and_then(|cell| {
            drivers::corner(corner).map(|corner| LibertyPart::Cell(cell.name, corner.name))
        }),
        [corner, "present"] => drivers::corner(corner).map(|corner| LibertyPart::Corner(corner.name)),
        _ => {
            return Some(Err(format!(
                "it names no cell or corner of the library, as {SIGNOFF_NAME}:liberty:CELL/CORNER/present or {SIGNOFF_NAME}:liberty:CORNER/present"
            )))
        }
    };
    Some(parsed.map_err(|e| e.to_string()))
}

/// A refused row, as `LIST line N: KEY (reason)`.
pub fn refusal(list: &Path, row: &Row, why: &str) -> String {
    format!("{} line {}: {} ({why})", list.display(), row.line, row.key)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

#[derive(Debug, Deserialize)]
struct Configuration {
    name: Option<String>,
    include: Option<Include>,
    #[serde(default)]
    spec: Vec<SpecRow>,
}

#[derive(Debug, Deserialize)]
#[serde(untagged)]
enum Include {
    One(String),
    Many(Vec<String>),
}

#[derive(Debug, Deserialize)]
struct SpecRow {
    name: String,
    figure: String,
}

/// Rows of a pending list; a key without a reason fails.
pub fn parse(text: &str) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) if !reason.trim().is_empty() => (key, reason.trim()),
            _ => {
                return Err(format!(
                    "line {}: '{line}' has a key but no reason",
                    index + 1
                ))
            }
        };
        rows.push(Row {
            line: index + 1,
            key: key.to_string(),
            reason: reason.to_string(),
        });
    }
    Ok(rows)
}

/// Rows of the pending list at `list`.
pub fn read(list: &Path) -> Result<Vec<Row>, Failure> {
    let text = std::fs::read_to_string(list)
        .map_err(|e| Failure::Input(format!("can't read {}: {e}", list.display())))?;
    parse(&text).map_err(|e| Failure::Input(format!("{}: {e}", list.display())))
}

/// Accuracy row that a key names, matched on whole words of the key.
fn accuracy_word(key: &str) -> Option<&'static str> {
    let parts: Vec<String> = key
        .split([':', '/', '.'])
        .map(|part| format!("_{part}_"))
        .collect();
    ACCURACY_ROWS
        .iter()
        .copied()
        .find(|word| parts.iter().any(|part| part.contains(&format!("_{word}_"))))
}

/// Name and spec rows of a configuration and of every file that it includes.
///
/// Included paths are taken from the project's root, as `signoff` takes them.
fn read_configuration(
    text: &str,
    root: &Path,
    depth: usize,
) -> Result<(Option<String>, Vec<SpecRow>), String> {
    let config: Configuration =
        toml::from_str(text).map_err(|e| format!("sign-off configuration: {e}"))?;
    let mut spec = config.spec;
    let includes = match config.include {
        None => Vec::new(),
        Some(Include::One(path)) => vec![path],
        Some(Include::Many(paths)) => paths,
    };
    for include in includes {
        if depth >= INCLUDE_DEPTH {
            return Err(format!(
                "{include}: included more than {INCLUDE_DEPTH} files deep, which suggests a cycle"
            ));
        }
        let path = root.join(&include);
        let text = std::fs::read_to_string(&path)
            .map_err(|e| format!("can't read the included {}: {e}", path.display()))?;
        let (_, rows) =
            read_configuration(&text, root, depth + 1).map_err(|e| format!("{include}: {e}"))?;
        spec.extend(rows);
    }
    Ok((config.name, spec))
}

/// Rows that stand for an unmet accuracy figure, or whose key names a cell, corner or row that
/// does not exist, each with the reason for refusing it.
///
/// An unbuilt row may name an accuracy figure only while the configuration, with the files
/// that it includes from `root`, has no spec row for it, and a row of the configuration's own
/// name may not cover its spec rows.
pub fn refused(
    rows: &[Row],
    config_text: &str,
    config_name: &str,
    root: &Path,
) -> Result<Vec<String>, String> {
    let (name, spec) = read_configuration(config_text, root, 0)?;
    let name = name.unwrap_or_else(|| config_name.to_string());
    let judged = |word: &str| {
        spec.iter().any(|row| {
            accuracy_word(&row.name) == Some(word) || accuracy_word(&row.figure) == Some(word)
        })
    };

    let mut refused = Vec::new();
    for row in rows {
        let mut parts = row.key.splitn(3, ':');
        let owner = parts.next().unwrap_or("");
        let check = parts.next().unwrap_or("");
        let item = parts.next().unwrap_or("");
        let own = owner == name || owner.contains('*');
        let word = accuracy_word(&row.key);

        let cell_row = parse_cell_key(&row.key);
        let liberty_row = parse_liberty_key(&row.key);
        let why = if let Some(parsed) = liberty_row {
            parsed.err()
        } else if let Some(parsed) = cell_row {
            // a cell left out of a row is listed, while the row itself still gates
            match parsed {
                Ok(_) if has_percent(&row.reason) => None,
                Ok(_) => Some(
                    "a cell left out of a row must give its measured error in percent".to_string(),
                ),
                Err(error) => Some(error),
            }
        } else if row.key.starts_with(UNBUILT) {
            word.filter(|w| judged(w))
                .map(|w| format!("a spec row judges {w}, so it is built"))
        } else if own && check == "spec" && (item.is_empty() || item.contains('*')) {
            Some("it covers every spec row, accuracy rows too".to_string())
        } else {
            word.map(|w| format!("{w} is an accuracy figure"))
        };
        if let Some(why) = why {
            refused.push(format!("line {}: {} ({why})", row.line, row.key));
        }
    }
    Ok(refused)
}

/// Whether a reason gives a figure in percent, such as -18.2%.
pub fn has_percent(reason: &str) -> bool {
    reason.split_whitespace().any(|word| {
        let word = word.trim_end_matches([',', '.', ';', ')']);
        word.strip_suffix('%').is_some_and(|number| {
            number
                .trim_start_matches(['(', '+', '-'])
                .parse::<f64>()
                .is_ok()
        })
    })
}

/// Check a pending list against its configuration; the error lists every refused row.
pub fn check(list: &Path, config: &Path) -> Result<Vec<Row>, String> {
    let read = |path: &Path| {
        std::fs::read_to_string(path).map_err(|e| format!("can't read {}: {e}", path.display()))
    };
    let rows = parse(&read(list)?).map_err(|e| format!("{}: {e}", list.display()))?;
    let stem = config.file_stem().and_then(|s| s.to_str()).unwrap_or("");
    let refused = refused(&rows, &read(config)?, stem, Path::new("."))?;
    if refused.is_empty() {
        Ok(rows)
    } else {
        let lines: Vec<String> = refused
            .iter()
            .map(|line| format!("{} {line}", list.display()))
            .collect();
        Err(format!(
            "{} has rows that are not accepted:\n  {}",
            list.display(),
            lines.join("\n  ")
        ))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CONFIG: &str = r#"
kind = "models"
[[spec]]
name = "vmax_dc"
figure = "ladder.vmax_dc_error_pct"
max = 1
"#;

    fn rows(text: &str) -> Vec<Row> {
        parse(text).unwrap()
    }

    fn refused_keys(text: &str) -> Vec<String> {
        refused(&rows(text), CONFIG, "wulex", Path::new(".")).unwrap()
    }

    #[test]
    fn unbuilt_parts_stand() {
        let text = "# open items\n\nunbuilt:eye_sweep:height_median  no eye bench yet\nunbuilt:driver_resistance  no drivers bench yet\n";
        assert!(refused_keys(text).is_empty());
    }

    #[test]
    fn unbuilt_row_of_a_judged_figure_is_refused() {
        let refused = refused_keys("unbuilt:vmax_dc  the ladder is not built\n");
        assert_eq!(refused.len(), 1, "{refused:?}");
    }

    #[test]
    fn unmet_accuracy_rows_are_refused() {
        for key in [
            "wulex:spec:vmax_dc",
            "wulex:spec:height_median",
            "other:kit_median",
            "wulex:spec:ring_frequency",
        ] {
            let refused = refused_keys(&format!("{key}  measured 1.5%\n"));
            assert_eq!(refused.len(), 1, "{key}: {refused:?}");
        }
    }

    #[test]
    fn wildcards_over_spec_rows_are_refused() {
        assert_eq!(refused_keys("wulex:spec  everything open\n").len(), 1);
        assert_eq!(refused_keys("wulex:spec:*  everything open\n").len(), 1);
        assert_eq!(refused_keys("*:spec:*  everything open\n").len(), 1);
    }

    #[test]
    fn other_rows_stand() {
        let text = "wulex:liberty:sg13g2_nor3_1/typ/present  left out, 17% off\nleft_out:drivers:sg13g2_nor3_1  17% below\nwulex:spec:eye_area  a recorded figure\n";
        assert!(refused_keys(text).is_empty());
    }

    #[test]
    fn cells_left_out_of_a_row_stand() {
        let text = "cell:sg13g2_nor3_1/typ/resistance  The resistance model misses by -17.4%.\n\
                    cell:sg13g2_mux2_1/slow/ring_frequency  reads (+6.2% at h = 8)\n";
        assert!(refused_keys(text).is_empty());
        for bad in [
            "cell:sg13g2_nor3_1/typ/resistance  misses badly\n",
            "cell:nokit_inv_1/typ/resistance  misses by 17%\n",
            "cell:sg13g2_nor3_1/nokit/resistance  misses by 17%\n",
            "cell:sg13g2_nor3_1/typ/vmax_dc  misses by 17%\n",
            "cell:sg13g2_nor3_1/resistance  misses by 17%\n",
        ] {
            assert_eq!(refused_keys(bad).len(), 1, "{bad}");
        }
    }

    #[test]
    fn liberty_rows_name_a_cell_or_corner_of_the_library() {
        assert_eq!(
            parse_liberty_key("wulex:liberty:sg13g2_buf_1/slow/present"),
            Some(Ok(LibertyPart::Cell("sg13g2_buf_1", "slow")))
        );
        assert_eq!(
            parse_liberty_key("wulex:liberty:fast/present"),
            Some(Ok(LibertyPart::Corner("fast")))
        );
        assert_eq!(parse_liberty_key("cell:sg13g2_nor3_1/typ/resistance"), None);
        let text = "wulex:liberty:sg13g2_buf_1/slow/present  misses by 6.1%\n\
                    wulex:liberty:fast/present  misses by 7.0%\n";
        assert!(refused_keys(text).is_empty());
        for (bad, word) in [
            ("wulex:liberty:nokit_inv_1/typ/present", "nokit_inv_1"),
            ("wulex:liberty:sg13g2_inv_1/nokit/present", "nokit"),
            ("wulex:liberty:nokit/present", "nokit"),
            ("wulex:liberty:sg13g2_inv_1/typ", "names no cell or corner"),
            (
                "wulex:liberty:sg13g2_inv_1/typ/absent",
                "names no cell or corner",
            ),
        ] {
            let refused = refused_keys(&format!("# open items\n{bad}  misses by 6%\n"));
            assert_eq!(refused.len(), 1, "{bad}");
            assert!(
                refused[0].starts_with(&format!("line 2: {bad} (")),
                "{refused:?}"
            );
            assert!(refused[0].contains(word), "{refused:?}");
        }
    }

    #[test]
    fn cell_keys_read_back() {
        for row in DriverRow::ALL {
            let key = cell_key("sg13g2_nor3_1", "slow", row);
            let parsed = parse_cell_key(&key).unwrap().unwrap();
            assert_eq!(parsed, ("sg13g2_nor3_1", "slow", row), "{key}");
        }
        assert!(parse_cell_key("path:nor3_1_1.25mm/slow").is_none());
        assert!(parse_cell_key("cell:sg13g2_nor3_1/slow/resistance/extra")
            .unwrap()
            .is_err());
        assert!(parse_cell_key("cell:").unwrap().is_err());
    }

    #[test]
    fn missing_list_fails_to_read() {
        assert!(read(Path::new("signoff/no_such_pending")).is_err());
        assert!(read(Path::new("signoff/pending")).is_ok());
    }

    #[test]
    fn percent_figures_are_found() {
        assert!(has_percent("misses by -17.4%."));
        assert!(has_percent("(+6.2% at h = 8)"));
        assert!(!has_percent("misses by 17 percent"));
        assert!(!has_percent("%"));
    }

    #[test]
    fn names_match_whole_parts_only() {
        assert_eq!(
            accuracy_word("unbuilt:driver_resistance"),
            Some("resistance")
        );
        assert_eq!(accuracy_word("unbuilt:resistances"), None);
        assert_eq!(accuracy_word("wulex:spec:vmax_dc_extra"), Some("vmax_dc"));
        assert_eq!(accuracy_word("wulex:spec:vmax"), None);
    }

    #[test]
    fn figure_names_match() {
        assert_eq!(accuracy_word("ladder.vmax_dc_error_pct"), Some("vmax_dc"));
        assert_eq!(accuracy_word("ladder.dc_points"), Some("dc_points"));
        assert_eq!(accuracy_word("ladder.zero_conductance_error_pct"), None);
    }

    #[test]
    fn key_without_reason_fails() {
        assert!(parse("unbuilt:eye_sweep\n").is_err());
        assert!(parse("unbuilt:eye_sweep   \n").is_err());
    }

    #[test]
    fn garbled_configuration_fails() {
        assert!(refused(
            &rows("unbuilt:x  reason\n"),
            "kind = [",
            "wulex",
            Path::new(".")
        )
        .is_err());
    }

    #[test]
    fn missing_files_fail() {
        assert!(check(
            Path::new("signoff/no_such_pending"),
            Path::new("signoff/wulex.toml")
        )
        .is_err());
        assert!(check(
            Path::new("signoff/pending"),
            Path::new("signoff/no_such.toml")
        )
        .is_err());
    }

    fn include_folder(name: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("wulex_pending_{name}_{}", std::process::id()));
        std::fs::create_dir_all(dir.join("signoff")).unwrap();
        dir
    }

    #[test]
    fn accuracy_rows_of_an_included_file_are_judged() {
        let root = include_folder("included");
        std::fs::write(root.join("signoff/locked.toml"), CONFIG).unwrap();
        let config = "include = \"signoff/locked.toml\"\n";
        let refused = refused(
            &rows("unbuilt:vmax_dc  the ladder is not built\nunbuilt:paths  no paths bench\n"),
            config,
            "wulex",
            &root,
        )
        .unwrap();
        assert_eq!(refused.len(), 1, "{refused:?}");
        assert!(refused[0].contains("vmax_dc"), "{refused:?}");

        // a list of includes reads alike
        let config = "include = [\"signoff/locked.toml\"]\n";
        let refused = self::refused(&rows("unbuilt:vmax_dc  x\n"), config, "wulex", &root).unwrap();
        assert_eq!(refused.len(), 1);
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn missing_or_cyclic_include_fails() {
        let root = include_folder("cycle");
        let missing = "include = \"signoff/no_such.limits.toml\"\n";
        let error = refused(&rows("unbuilt:x  reason\n"), missing, "wulex", &root).unwrap_err();
        assert!(error.contains("no_such.limits.toml"), "{error}");

        std::fs::write(
            root.join("signoff/a.toml"),
            "include = \"signoff/a.toml\"\n",
        )
        .unwrap();
        let cycle = "include = \"signoff/a.toml\"\n";
        let error = refused(&rows("unbuilt:x  reason\n"), cycle, "wulex", &root).unwrap_err();
        assert!(error.contains("deep"), "{error}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn committed_configuration_reads_its_lock() {
        let text = std::fs::read_to_string("signoff/wulex.toml").unwrap();
        let refused = refused(
            &rows("unbuilt:dc_points  not simulated\n"),
            &text,
            "wulex",
            Path::new("."),
        )
        .unwrap();
        assert_eq!(refused.len(), 1, "{refused:?}");
    }
}
