// SPICE templates, runner, worker pool and run reuse

mod children;
mod drivers;
mod eye;
mod pool;
mod reuse;
mod runner;
mod template;

use std::collections::HashSet;
use std::fmt::Write;
use std::path::PathBuf;

pub use children::end_children_on_signals;
pub(crate) use children::{
    error_output as child_error_output, output as child_output, status as child_status,
};
pub use drivers::{
    chain_spec, input_cap_spec, kit_spec, launch_names, launch_spec, pin_cap_spec, ring_spec,
    DeckSetup, Pulse, CHAIN_NAMES, CHAIN_STAGES, RING_DATA, RING_STAGES,
};
pub use eye::{eye_deck, eye_names, eye_spec, EyeConfiguration, EyeNames, Shunts, EYE_DATA_PREFIX};
pub use pool::{run_all, run_all_kept, run_all_with, run_each};
pub use reuse::{
    deck_digest, keep_runs, key, tally, Key, Lookup, Store, Tally, KEPT_FOLDER, MANIFEST_FILE,
};
pub use runner::{
    find_error_line, parse_values, printed, run, run_kept, run_with, Failure, RunError, RunOutput,
    RunSpec, DECK_FILE, ERROR_PATTERNS, LOG_FILE,
};
pub use template::{render, TemplateError};

const LADDER_TEMPLATE: &str = include_str!("../../decks/ladder_dc.sp");

/// Per-length values of one line cross-section, and the segments in each quarter of the line.
#[derive(Debug, Clone, PartialEq)]
pub struct CrossSection {
    /// R' in ohm/m
    pub rp: f64,
    /// C' in F/m
    pub cp: f64,
    /// L' in H/m
    pub lp: f64,
    /// source resistance in ohm
    pub z0: f64,
    /// segments in each quarter of the line
    pub nseg: usize,
}

/// One DC point of the ladder bench.
#[derive(Debug, Clone, PartialEq)]
pub struct LadderConfiguration {
    pub id: usize,
    /// G' in S/m
    pub gp: f64,
    /// R_t in ohm
    pub rt: f64,
    /// line length in m
    pub len: f64,
}

/// Names that the ladder deck prints for configuration `id`.
///
/// | name | value |
/// |---|---|
/// | `vfar_ID` | far-end voltage for a 1 V source |
/// | `gshunt_ID` | gain of the shunt at l/4, read back after `reset` (G'l/3) |
/// | `rterm_ID` | resistance of R_t, read back after `reset` |
/// | `rsegment_ID` | resistance of the first segment, read back after `reset` (R'l/(4 nseg)) |
pub fn ladder_names(id: usize) -> [String; 4] {
    [
        format!("vfar_{id}"),
        format!("gshunt_{id}"),
        format!("rterm_{id}"),
        format!("rsegment_{id}"),
    ]
}

/// Renders the ladder DC deck for one cross-section and a list of configurations, in order.
///
/// Each configuration sets gp, rt and len with `alterparam`, then runs one `reset` and one `op`.
pub fn ladder_deck(
    section: &CrossSection,
    configurations: &[LadderConfiguration],
) -> Result<String, TemplateError> {
    check_ladder(section, configurations)?;

    // one block per configuration
    // A plain `alter` is not used here, because `reset` restores the deck's values and undoes it.
    // Each block destroys its plot after printing. Kept plots make a session of 150 blocks five
    // times slower, and a failed `op` would leave the previous plot for `let` to read.
    let mut blocks = String::new();
    for configuration in configurations {
        let [vfar, gshunt, rterm, rsegment] = ladder_names(configuration.id);
        writeln!(blocks, "alterparam gp={:e}", configuration.gp).unwrap();
        writeln!(blocks, "alterparam rt={:e}", configuration.rt).unwrap();
        writeln!(blocks, "alterparam len={:e}", configuration.len).unwrap();
        writeln!(blocks, "reset").unwrap();
        writeln!(blocks, "op").unwrap();
        writeln!(blocks, "let {vfar} = v(far)").unwrap();
        writeln!(blocks, "let {gshunt} = @g1[gain]").unwrap();
        writeln!(blocks, "let {rterm} = @rt[resistance]").unwrap();
        writeln!(blocks, "let {rsegment} = @r.x1.x1.r1[resistance]").unwrap();
        writeln!(blocks, "print {vfar} {gshunt} {rterm} {rsegment}").unwrap();
        writeln!(blocks, "destroy all").unwrap();
    }

    let mut values = section_values(section);
    values.push(("configurations", blocks.trim_end().to_string()));
    render(LADDER_TEMPLATE, &values)
}

/// Template values of a cross-section: per-length constants, source and segment chain.
fn section_values(section: &CrossSection) -> Vec<(&'static str, String)> {
    vec![
        ("rp", format!("{:e}", section.rp)),
        ("lp", format!("{:e}", section.lp)),
        ("cp", format!("{:e}", section.cp)),
        ("z0", format!("{:e}", section.z0)),
        ("nseg", section.nseg.to_string()),
        ("segments", section_chain(section.nseg)),
    ]
}

/// Chain of `nseg` segment instances from node a to node b of one section.
fn section_chain(nseg: usize) -> String {
    let node = |index: usize| match index {
        0 => "a".to_string(),
        last if last == nseg => "b".to_string(),
        inner => format!("s{inner}"),
    };
    let mut segments = String::new();
    for index in 1..=nseg {
        writeln!(
            segments,
            "X{index} {} {} segment",
            node(index - 1),
            node(index)
        )
        .unwrap();
    }
    segments.trim_end().to_string()
}

/// Builds the run of one ladder session in `dir`, requiring every name of `ladder_names`.
pub fn ladder_spec(
    dir: PathBuf,
    section: &CrossSection,
    configurations: &[LadderConfiguration],
) -> Result<RunSpec, TemplateError> {
    let deck = ladder_deck(section, configurations)?;
    let required = configurations
        .iter()
        .flat_map(|c| ladder_names(c.id))
        .collect();
    Ok(RunSpec {
        dir,
        deck,
        required,
        kit: None,
        data: Vec::new(),
    })
}

fn check_ladder(
    section: &CrossSection,
    configurations: &[LadderConfiguration],
) -> Result<(), TemplateError> {
    check_section(section)?;
    check_ids(configurations.iter().map(|c| c.id))?;
    for configuration in configurations {
        check_point(
            configuration.id,
            configuration.gp,
            configuration.rt,
            configuration.len,
        )?;
    }
    Ok(())
}

fn positive(name: &str, value: f64) -> Result<(), TemplateError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        Err(TemplateError::BadValue(format!(
            "{name} = {value} must be finite and above zero"
        )))
    }
}

fn check_section(section: &CrossSection) -> Result<(), TemplateError> {
    positive("rp", section.rp)?;
    positive("cp", section.cp)?;
    positive("lp", section.lp)?;
    positive("z0", section.z0)?;
    if section.nseg == 0 {
        return Err(TemplateError::BadValue(
            "nseg must be at least 1".to_string(),
        ));
    }
    Ok(())
}

fn check_ids(ids: impl Iterator<Item = usize>) -> Result<(), TemplateError> {
    let mut seen = HashSet::new();
    for id in ids {
        if !seen.insert(id) {
            return Err(TemplateError::BadValue(format!(
                "configuration id {id} is repeated"
            )));
        }
    }
    Ok(())
}

// Check the values that every configuration of the line sets.
fn check_point(id: usize, gp: f64, rt: f64, len: f64) -> Result<(), TemplateError> {
    if !(gp.is_finite() && gp >= 0.0) {
        return Err(TemplateError::BadValue(format!(
            "gp = {gp} of configuration {id} must be finite and not negative"
        )));
    }
    positive(&format!("rt of configuration {id}"), rt)?;
    positive(&format!("len of configuration {id}"), len)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn top_metal2() -> CrossSection {
        CrossSection {
            rp: 7250.0,
            cp: 90e-12,
            lp: 0.5e-6,
            z0: 74.5,
            nseg: 3,
        }
    }

    #[test]
    fn ladder_deck_holds_blocks_in_order() {
        let configurations = [
            LadderConfiguration {
                id: 7,
                gp: 0.0,
                rt: 50.0,
                len: 0.01,
            },
            LadderConfiguration {
                id: 3,
                gp: 2.0,
                rt: 400.0,
                len: 0.02,
            },
        ];
        let deck = ladder_deck(&top_metal2(), &configurations).unwrap();
        assert!(deck.starts_with("Wulex ladder DC bench\n"));
        assert!(deck.contains(".param rp=7.25e3 lp=5e-7 cp=9e-11 z0=7.45e1 nseg=3\n"));
        assert!(deck.contains("X1 a s1 segment\nX2 s1 s2 segment\nX3 s2 b segment\n"));
        assert!(!deck.contains("$["));
        let first = deck.find("let vfar_7 = v(far)").unwrap();
        let second = deck.find("let vfar_3 = v(far)").unwrap();
        assert!(first < second);
        assert_eq!(deck.matches("\nreset\n").count(), 2);
        assert!(!deck.contains("\nalter "));
    }

    #[test]
    fn single_segment_section() {
        let section = CrossSection {
            nseg: 1,
            ..top_metal2()
        };
        let deck = ladder_deck(&section, &[]).unwrap();
        assert!(deck.contains("X1 a b segment\n"));
    }

    #[test]
    fn bad_ladder_inputs_fail() {
        let good = LadderConfiguration {
            id: 1,
            gp: 0.0,
            rt: 50.0,
            len: 0.01,
        };
        let cases = [
            (
                CrossSection {
                    nseg: 0,
                    ..top_metal2()
                },
                vec![good.clone()],
            ),
            (
                CrossSection {
                    z0: f64::NAN,
                    ..top_metal2()
                },
                vec![good.clone()],
            ),
            (
                top_metal2(),
                vec![LadderConfiguration {
                    gp: -1e-9,
                    ..good.clone()
                }],
            ),
            (
                top_metal2(),
                vec![LadderConfiguration {
                    rt: 0.0,
                    ..good.clone()
                }],
            ),
            (
                top_metal2(),
                vec![LadderConfiguration {
                    len: f64::INFINITY,
                    ..good.clone()
                }],
            ),
            (
                top_metal2(),
                vec![
                    good.clone(),
                    LadderConfiguration {
                        gp: 1.0,
                        ..good.clone()
                    },
                ],
            ),
        ];
        for (section, configurations) in cases {
            let result = ladder_deck(&section, &configurations);
            assert!(
                matches!(result, Err(TemplateError::BadValue(_))),
                "{section:?} {configurations:?} gave {result:?}"
            );
        }
    }
}
