// Eye sweep deck

use std::fmt::Write;
use std::path::PathBuf;

use super::{check_ids, check_point, check_section, positive, render, section_values};
use super::{CrossSection, RunSpec, TemplateError};

const EYE_TEMPLATE: &str = include_str!("../../decks/eye_sweep.sp");

/// File name prefix of the far-end waveform that `wrdata` writes for each configuration.
pub const EYE_DATA_PREFIX: &str = "eye_";

/// Where the deck places the shunt conductance G'l.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Shunts {
    /// Three shunts of G'l/3 at l/4, l/2 and 3l/4, the circuit of the V_max formula
    Three,
    /// G'l/(4 nseg) at the far node of every segment
    Spread,
}

impl Shunts {
    fn segment_line(&self) -> &'static str {
        match self {
            Shunts::Three => "",
            Shunts::Spread => "G1 b 0 b 0 {gp*len/(4*nseg)}",
        }
    }

    fn line_shunts(&self) -> &'static str {
        match self {
            Shunts::Three => {
                "G1 j1 0 j1 0 {gp*len/3}\nG2 j2 0 j2 0 {gp*len/3}\nG3 j3 0 j3 0 {gp*len/3}"
            }
            Shunts::Spread => "",
        }
    }

    /// Instance whose gain the deck reads back after `reset`.
    fn probe(&self) -> &'static str {
        match self {
            Shunts::Three => "@g1[gain]",
            Shunts::Spread => "@g.x1.x1.g1[gain]",
        }
    }

    /// Conductance of the probed instance.
    pub fn probed_conductance(&self, gp: f64, len: f64, nseg: usize) -> f64 {
        match self {
            Shunts::Three => gp * len / 3.0,
            Shunts::Spread => gp * len / (4 * nseg) as f64,
        }
    }
}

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
    /// maximum time step of the transient in s
    pub tmax: f64,
    /// end of the transient in s
    pub tstop: f64,
}

/// Names that the eye deck prints for one configuration, and its waveform file.
///
/// | name | value |
/// |---|---|
/// | `vmax` | far-end DC voltage for a 1 V source, from `op` |
/// | `isource` | DC current that the 1 V source delivers, from `op` |
/// | `gshunt` | gain of the shunt at l/4 (G'l/3), or of the first segment's shunt when spread, read back after `reset` |
/// | `rterm` | resistance of R_t, read back after `reset` |
/// | `rsegment` | resistance of the first segment, read back after `reset` (R'l/(4 nseg)) |
/// | `tedge` | start of the first edge of the source, read back after `reset` |
#[derive(Debug, Clone, PartialEq)]
pub struct EyeNames {
    pub vmax: String,
    pub isource: String,
    pub gshunt: String,
    pub rterm: String,
    pub rsegment: String,
    pub tedge: String,
    pub data: String,
}

pub fn eye_names(id: usize) -> EyeNames {
    EyeNames {
        vmax: format!("vmax_{id}"),
        isource: format!("isource_{id}"),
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
    shunts: Shunts,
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
        positive(&format!("tmax of configuration {}", c.id), c.tmax)?;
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
    // `let` or `wrdata` to read. The saved vectors are named after each `reset`, which clears
    // them, because a fine run of every node fills the memory.
    let mut blocks = String::new();
    for c in configurations {
        let names = eye_names(c.id);
        writeln!(blocks, "alterparam gp={:e}", c.gp).unwrap();
        writeln!(blocks, "alterparam rt={:e}", c.rt).unwrap();
        writeln!(blocks, "alterparam len={:e}", c.len).unwrap();
        writeln!(blocks, "alterparam tbit={:e}", c.tbit).unwrap();
        writeln!(blocks, "reset").unwrap();
        writeln!(blocks, "save far v1#branch").unwrap();
        writeln!(blocks, "op").unwrap();
        writeln!(blocks, "let {} = v(far)", names.vmax).unwrap();
        writeln!(blocks, "let {} = -v1#branch", names.isource).unwrap();
        writeln!(blocks, "let {} = {}", names.gshunt, shunts.probe()).unwrap();
        writeln!(blocks, "let {} = @rt[resistance]", names.rterm).unwrap();
        writeln!(blocks, "let {} = @r.x1.x1.r1[resistance]", names.rsegment).unwrap();
        writeln!(blocks, "let corners = @v1[pwl]").unwrap();
        writeln!(blocks, "let {} = corners[2]", names.tedge).unwrap();
        writeln!(
            blocks,
            "print {} {} {} {} {} {}",
            names.vmax, names.isource, names.gshunt, names.rterm, names.rsegment, names.tedge
        )
        .unwrap();
        writeln!(blocks, "destroy all").unwrap();
        writeln!(blocks, "tran {:e} {:e} 0 {:e}", c.tstep, c.tstop, c.tmax).unwrap();
        writeln!(blocks, "wrdata {} v(far)", names.data).unwrap();
        writeln!(blocks, "destroy all").unwrap();
    }

    let mut values = section_values(section);
    values.extend([
        ("segment_shunt", shunts.segment_line().to_string()),
        ("line_shunts", shunts.line_shunts().to_string()),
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
    shunts: Shunts,
    rise: f64,
    stimulus: &str,
    configurations: &[EyeConfiguration],
) -> Result<RunSpec, TemplateError> {
    let deck = eye_deck(section, shunts, rise, stimulus, configurations)?;
    let required = configurations
        .iter()
        .flat_map(|c| {
            let names = eye_names(c.id);
            [
                names.vmax,
                names.isource,
                names.gshunt,
                names.rterm,
                names.rsegment,
                names.tedge,
            ]
        })
        .collect();
    let data = configurations
        .iter()
        .map(|c| eye_names(c.id).data)
        .collect();
    Ok(RunSpec {
        dir,
        deck,
        required,
        kit: None,
        data,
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
            tmax: 0.5e-12,
            tstop: 40e-9,
        }
    }

    #[test]
    fn eye_deck_holds_blocks_in_order() {
        let configurations = [configuration(5), configuration(2)];
        let deck = eye_deck(
            &top_metal2(),
            Shunts::Three,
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
        assert_eq!(deck.matches("\nreset\nsave far v1#branch\nop\n").count(), 2);
        assert_eq!(deck.matches("\nalterparam tbit=1e-10\n").count(), 2);
        assert!(deck.contains("\ntran 2e-12 4e-8 0 5e-13\n"));
        assert!(!deck.contains("\nalter "));
        assert!(deck.contains("\nG3 j3 0 j3 0 {gp*len/3}\n"));
        assert!(deck.contains("let gshunt_5 = @g1[gain]\n"));
        assert!(!deck.contains("{gp*len/(4*nseg)}"));
    }

    #[test]
    fn spread_deck_has_a_shunt_in_every_segment() {
        let deck = eye_deck(
            &top_metal2(),
            Shunts::Spread,
            0.2,
            "0 0",
            &[configuration(1)],
        )
        .unwrap();
        assert!(deck.contains("C1 b 0 {cp*len/(4*nseg)}\nG1 b 0 b 0 {gp*len/(4*nseg)}\n.ends"));
        assert!(!deck.contains("{gp*len/3}"));
        assert!(deck.contains("let gshunt_1 = @g.x1.x1.g1[gain]\n"));
        assert_eq!(
            Shunts::Spread.probed_conductance(2.0, 6e-3, 3),
            2.0 * 6e-3 / 12.0
        );
        assert_eq!(
            Shunts::Three.probed_conductance(2.0, 6e-3, 3),
            2.0 * 6e-3 / 3.0
        );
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
                    tmax: 0.0,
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
            let result = eye_deck(&top_metal2(), Shunts::Three, rise, "0 0", &configurations);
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
            Shunts::Three,
            0.2,
            "0 0",
            &[configuration(3)],
        )
        .unwrap();
        assert_eq!(
            spec.required,
            [
                "vmax_3",
                "isource_3",
                "gshunt_3",
                "rterm_3",
                "rsegment_3",
                "tedge_3"
            ]
        );
    }
}
