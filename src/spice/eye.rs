// Eye sweep deck

use std::fmt::Write;
use std::path::PathBuf;

use super::{check_ids, check_point, check_section, positive, render, section_values};
use super::{CrossSection, RunSpec, TemplateError};

const EYE_TEMPLATE: &str = include_str!("../../decks/eye_sweep.sp");

/// File name prefix of the far-end waveform that `wrdata` writes for each configuration.
pub const EYE_DATA_PREFIX: &str = "eye_";

/// One configuration of the eye bench, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct EyeConfiguration {
    pub id: usize,
    /// G' in S/m
    pub gp: f64,
    /// R_t in ohm
    pub rt: f64,
    /// line length in m
    pub len: f64,
    /// bit time T in s
    pub tbit: f64,
    /// output step of the transient in s
    pub tstep: f64,
    /// end of the transient in s
    pub tstop: f64,
}

/// Names that the eye deck prints for one configuration, and its waveform file.
///
/// | name | value |
/// |---|---|
/// | `vmax` | far-end DC voltage for a 1 V source, from `op` |
/// | `gshunt` | gain of the shunt at l/4, read back after `reset` (G'l/3) |
/// | `rterm` | resistance of R_t, read back after `reset` |
/// | `rsegment` | resistance of the first segment, read back after `reset` (R'l/(4 nseg)) |
/// | `tedge` | start of the first edge of the source, read back after `reset` |
#[derive(Debug, Clone, PartialEq)]
pub struct EyeNames {
    pub vmax: String,
    pub gshunt: String,
    pub rterm: String,
    pub rsegment: String,
    pub tedge: String,
    pub data: String,
}

pub fn eye_names(id: usize) -> EyeNames {
    EyeNames {
        vmax: format!("vmax_{id}"),
        gshunt: format!("gshunt_{id}"),
        rterm: format!("rterm_{id}"),
        rsegment: format!("rsegment_{id}"),
        tedge: format!("tedge_{id}"),
        data: format!("{EYE_DATA_PREFIX}{id}.txt"),
    }
}

/// Renders the eye deck for one cross-section, a stimulus and a list of configurations, in order.
///
/// `stimulus` holds the PWL corners in terms of `tbit` and `rise`. Each configuration sets gp,
/// rt, len and tbit with `alterparam`, runs one `reset`, an `op` for V_max and a `tran` whose
/// far-end voltage goes to its own `wrdata` file.
pub fn eye_deck(
    section: &CrossSection,
    rise: f64,
    stimulus: &str,
    configurations: &[EyeConfiguration],
) -> Result<String, TemplateError> {
    check_section(section)?;
    if !(rise.is_finite() && rise > 0.0 && rise < 1.0) {
        return Err(TemplateError::BadValue(format!(
            "rise = {rise} must lie between 0 and 1"
        )));
    }
    check_ids(configurations.iter().map(|c| c.id))?;
    for c in configurations {
        check_point(c.id, c.gp, c.rt, c.len)?;
        positive(&format!("tbit of configuration {}", c.id), c.tbit)?;
        positive(&format!("tstep of configuration {}", c.id), c.tstep)?;
        if !(c.tstop.is_finite() && c.tstop > c.tstep) {
            return Err(TemplateError::BadValue(format!(
                "tstop = {} of configuration {} must be finite and above tstep",
                c.tstop, c.id
            )));
        }
    }

    // one block per configuration
    // A plain `alter` is not used, because `reset` restores the deck's values and undoes it.
    // Each plot is destroyed once read, so that a failed analysis leaves nothing for the next
    // `let` or `wrdata` to read.
    let mut blocks = String::new();
    for c in configurations {
        let names = eye_names(c.id);
        writeln!(blocks, "alterparam gp={:e}", c.gp).unwrap();
        writeln!(blocks, "alterparam rt={:e}", c.rt).unwrap();
        writeln!(blocks, "alterparam len={:e}", c.len).unwrap();
        writeln!(blocks, "alterparam tbit={:e}", c.tbit).unwrap();
        writeln!(blocks, "reset").unwrap();
        writeln!(blocks, "op").unwrap();
        writeln!(blocks, "let {} = v(far)", names.vmax).unwrap();
        writeln!(blocks, "let {} = @g1[gain]", names.gshunt).unwrap();
        writeln!(blocks, "let {} = @rt[resistance]", names.rterm).unwrap();
        writeln!(blocks, "let {} = @r.x1.x1.r1[resistance]", names.rsegment).unwrap();
        writeln!(blocks, "let corners = @v1[pwl]").unwrap();
        writeln!(blocks, "let {} = corners[2]", names.tedge).unwrap();
        writeln!(
            blocks,
            "print {} {} {} {} {}",
            names.vmax, names.gshunt, names.rterm, names.rsegment, names.tedge
        )
        .unwrap();
        writeln!(blocks, "destroy all").unwrap();
        writeln!(blocks, "tran {:e} {:e}", c.tstep, c.tstop).unwrap();
        writeln!(blocks, "wrdata {} v(far)", names.data).unwrap();
        writeln!(blocks, "destroy all").unwrap();
    }

    let mut values = section_values(section);
    values.extend([
        ("rise", format!("{rise:e}")),
        ("stimulus", stimulus.to_string()),
        ("configurations", blocks.trim_end().to_string()),
    ]);
    render(EYE_TEMPLATE, &values)
}

/// Builds the run of one eye session in `dir`, requiring every printed name of `eye_names`.
pub fn eye_spec(
    dir: PathBuf,
    section: &CrossSection,
    rise: f64,
    stimulus: &str,
    configurations: &[EyeConfiguration],
) -> Result<RunSpec, TemplateError> {
    let deck = eye_deck(section, rise, stimulus, configurations)?;
    let required = configurations
        .iter()
        .flat_map(|c| {
            let names = eye_names(c.id);
            [
                names.vmax,
                names.gshunt,
                names.rterm,
                names.rsegment,
                names.tedge,
            ]
        })
        .collect();
    Ok(RunSpec {
        dir,
        deck,
        required,
    })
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
            nseg: 2,
        }
    }

    fn configuration(id: usize) -> EyeConfiguration {
        EyeConfiguration {
            id,
            gp: 1.0,
            rt: 100.0,
            len: 6e-3,
            tbit: 100e-12,
            tstep: 2e-12,
            tstop: 40e-9,
        }
    }

    #[test]
    fn eye_deck_holds_blocks_in_order() {
        let configurations = [configuration(5), configuration(2)];
        let deck = eye_deck(
            &top_metal2(),
            0.2,
            "0 0 {1*tbit} 0 {(1+rise)*tbit} 1",
            &configurations,
        )
        .unwrap();
        assert!(deck.starts_with("Wulex eye sweep bench\n"));
        assert!(deck.contains("rise=2e-1\n"));
        assert!(deck.contains("V1 source 0 DC 1 PWL(0 0 {1*tbit} 0 {(1+rise)*tbit} 1)\n"));
        assert!(deck.contains("X1 a s1 segment\nX2 s1 b segment\n"));
        assert!(!deck.contains("$["));
        let first = deck.find("wrdata eye_5.txt v(far)").unwrap();
        let second = deck.find("wrdata eye_2.txt v(far)").unwrap();
        assert!(first < second);
        assert_eq!(deck.matches("\nreset\n").count(), 2);
        assert_eq!(deck.matches("\nalterparam tbit=1e-10\n").count(), 2);
        assert!(deck.contains("\ntran 2e-12 4e-8\n"));
        assert!(!deck.contains("\nalter "));
    }

    #[test]
    fn bad_eye_inputs_fail() {
        let good = configuration(1);
        let cases = [
            (0.0, vec![good.clone()]),
            (1.0, vec![good.clone()]),
            (0.2, vec![good.clone(), good.clone()]),
            (
                0.2,
                vec![EyeConfiguration {
                    tbit: 0.0,
                    ..good.clone()
                }],
            ),
            (
                0.2,
                vec![EyeConfiguration {
                    tstep: -1e-12,
                    ..good.clone()
                }],
            ),
            (
                0.2,
                vec![EyeConfiguration {
                    tstop: 1e-12,
                    ..good.clone()
                }],
            ),
            (
                0.2,
                vec![EyeConfiguration {
                    gp: f64::NAN,
                    ..good.clone()
                }],
            ),
            (
                0.2,
                vec![EyeConfiguration {
                    rt: 0.0,
                    ..good.clone()
                }],
            ),
        ];
        for (rise, configurations) in cases {
            let result = eye_deck(&top_metal2(), rise, "0 0", &configurations);
            assert!(
                matches!(result, Err(TemplateError::BadValue(_))),
                "{rise} {configurations:?} gave {result:?}"
            );
        }
    }

    #[test]
    fn spec_requires_every_printed_name() {
        let spec = eye_spec(
            PathBuf::from("run"),
            &top_metal2(),
            0.2,
            "0 0",
            &[configuration(3)],
        )
        .unwrap();
        assert_eq!(
            spec.required,
            ["vmax_3", "gshunt_3", "rterm_3", "rsegment_3", "tedge_3"]
        );
    }
}
