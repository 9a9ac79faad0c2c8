// Cell area from a LEF

use std::path::Path;

use crate::error::Failure;

/// Area in um^2 of `MACRO cell` in a LEF, from its SIZE W BY H in um.
pub fn cell_area(lef: &Path, cell: &str) -> Result<f64, Failure> {
    let fail = |reason: String| Failure::Input(format!("{}: {reason}", lef.display()));
    let text = std::fs::read_to_string(lef).map_err(|e| fail(format!("can't read it: {e}")))?;

    // Split into words without comments
    let words: Vec<&str> = text
        .lines()
        .flat_map(|line| {
            line.split_once('#')
                .map_or(line, |(code, _)| code)
                .split_whitespace()
        })
        .collect();

    // Find the macro's body
    let named = |at: usize, keyword: &str| words[at] == keyword && words.get(at + 1) == Some(&cell);
    let start = (0..words.len())
        .find(|&at| named(at, "MACRO"))
        .ok_or_else(|| fail(format!("there is no MACRO {cell}")))?;
    let end = (start + 2..words.len())
        .find(|&at| named(at, "END"))
        .ok_or_else(|| fail(format!("MACRO {cell} has no END {cell}")))?;
    let body = &words[start + 2..end];

    // Read the one SIZE statement
    let sizes: Vec<usize> = (0..body.len()).filter(|&at| body[at] == "SIZE").collect();
    let at = match sizes[..] {
        [at] => at,
        [] => return Err(fail(format!("MACRO {cell} has no SIZE"))),
        _ => {
            return Err(fail(format!(
                "MACRO {cell} has {} SIZE statements",
                sizes.len()
            )))
        }
    };
    let words_to_end = body[at..]
        .iter()
        .position(|&word| word == ";")
        .map_or(5, |end| end + 1);
    let statement: Vec<&str> = body[at..]
        .iter()
        .take(words_to_end.min(5))
        .copied()
        .collect();
    let garbled = || {
        fail(format!(
            "the SIZE of MACRO {cell} reads \"{}\"",
            statement.join(" ")
        ))
    };
    let length = |word: &str| {
        word.parse::<f64>()
            .ok()
            .filter(|value| value.is_finite() && *value > 0.0)
    };
    match statement[..] {
        ["SIZE", width, "BY", height, ";"] => match (length(width), length(height)) {
            (Some(width), Some(height)) => Ok(width * height),
            _ => Err(garbled()),
        },
        _ => Err(garbled()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drivers::Kit;
    use crate::line::KIT;
    use std::path::PathBuf;

    fn folder(test: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("wulex_area_{test}_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn lef_file(folder: &Path, name: &str, text: &str) -> PathBuf {
        let path = folder.join(format!("{name}.lef"));
        std::fs::write(&path, text).unwrap();
        path
    }

    fn macro_text(cell: &str, size: &str) -> String {
        format!("MACRO {cell}\n  CLASS CORE ;\n{size}  PIN A\n  END A\nEND {cell}\n")
    }

    fn failure(path: &Path, cell: &str) -> String {
        let error = cell_area(path, cell).expect_err(cell);
        assert!(matches!(error, Failure::Input(_)));
        let message = error.to_string();
        assert!(message.contains(&path.display().to_string()), "{message}");
        println!("  {message}");
        message
    }

    #[test]
    fn kit_inverter_area() {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let lef = Kit::new(KIT, Some(&root)).unwrap().cell_lef();
        println!(
            "area: sg13g2_inv_1 and sg13g2_xnor2_1 from {}",
            lef.display()
        );
        assert!((cell_area(&lef, "sg13g2_inv_1").unwrap() - 5.4432).abs() < 1e-9);
        assert!((cell_area(&lef, "sg13g2_xnor2_1").unwrap() - 14.5152).abs() < 1e-9);
    }

    #[test]
    fn macro_is_found_by_its_whole_name() {
        println!("area: a longer name and a site SIZE come first");
        let text = format!(
            "SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n{}{}",
            macro_text("cell_16", "  SIZE 9.6 BY 3.78 ; # wide\n"),
            macro_text("cell_1", "  SIZE 1.44 BY 3.78 ;\n"),
        );
        let folder = folder("names");
        let path = lef_file(&folder, "names", &text);
        assert!((cell_area(&path, "cell_1").unwrap() - 5.4432).abs() < 1e-9);
        assert!((cell_area(&path, "cell_16").unwrap() - 36.288).abs() < 1e-9);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_or_garbled_lef_fails() {
        println!("area: failures");
        let missing = std::env::temp_dir().join("wulex_area_absent/cells.lef");
        failure(&missing, "cell_1");
        let folder = folder("failures");

        let path = lef_file(
            &folder,
            "other",
            &macro_text("cell_2", "  SIZE 1.44 BY 3.78 ;\n"),
        );
        assert!(failure(&path, "cell_1").contains("no MACRO cell_1"));

        let site_only = "SITE CoreSite\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n";
        let path = lef_file(
            &folder,
            "no_size",
            &format!("{site_only}{}", macro_text("cell_1", "")),
        );
        assert!(failure(&path, "cell_1").contains("no SIZE"));

        let path = lef_file(&folder, "open", "MACRO cell_1\n  SIZE 1.44 BY 3.78 ;\n");
        assert!(failure(&path, "cell_1").contains("no END"));

        let twice = "  SIZE 1.44 BY 3.78 ;\n  SIZE 2.88 BY 3.78 ;\n";
        let path = lef_file(&folder, "twice", &macro_text("cell_1", twice));
        failure(&path, "cell_1");

        for (index, size) in [
            "SIZE 1.44 3.78 ;",
            "SIZE 1.44 BY x ;",
            "SIZE 1.44 BY 3.78",
            "SIZE -1.44 BY 3.78 ;",
            "SIZE 0 BY 3.78 ;",
            "SIZE 1.44 BY inf ;",
        ]
        .iter()
        .enumerate()
        {
            let path = lef_file(
                &folder,
                &format!("garbled_{index}"),
                &macro_text("cell_1", &format!("  {size}\n")),
            );
            assert!(failure(&path, "cell_1").contains("the SIZE"));
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
