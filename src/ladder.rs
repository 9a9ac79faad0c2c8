// Settled voltage of the RG ladder

use crate::line::Line;

/// Shunts of the paper's ladder (Fig. 3), at l/4, l/2 and 3l/4.
pub const PAPER_SHUNTS: usize = 3;

/// Far-end DC voltage per volt of source swing for the paper's three-shunt ladder.
pub fn vmax(line: &Line, length: f64, termination: f64, source_resistance: f64) -> f64 {
    vmax_with_shunts(line, length, termination, source_resistance, PAPER_SHUNTS)
}

/// Far-end DC voltage of a ladder with `shunts` equal shunts of G'l/shunts between
/// `shunts + 1` equal series sections, driven through `source_resistance`.
///
/// The ladder is solved in conductance form from the load towards the source, so G' = 0
/// needs no special case.
pub fn vmax_with_shunts(
    line: &Line,
    length: f64,
    termination: f64,
    source_resistance: f64,
    shunts: usize,
) -> f64 {
    let (ratio, admittance) = solve(line, length, termination, shunts);
    ratio / (1.0 + source_resistance * admittance)
}

/// DC current of the source per volt of swing for the paper's three-shunt ladder (A/V).
///
/// This is the static current of a driven 1. At G' = 0 it is V_max/R_t, and with shunts it
/// is larger, because the shunts draw current that never reaches R_t.
pub fn source_current(line: &Line, length: f64, termination: f64, source_resistance: f64) -> f64 {
    let (_, admittance) = solve(line, length, termination, PAPER_SHUNTS);
    admittance / (1.0 + source_resistance * admittance)
}

/// Far-end voltage per volt at the line input, and the input admittance of the line.
fn solve(line: &Line, length: f64, termination: f64, shunts: usize) -> (f64, f64) {
    let sections = shunts + 1;
    let series = line.r * length / sections as f64;
    let shunt = if shunts == 0 {
        0.0
    } else {
        line.g * length / shunts as f64
    };

    // walk from the load to the line input
    let mut admittance = 1.0 / termination;
    let mut ratio = 1.0;
    for section in 0..sections {
        ratio /= 1.0 + series * admittance;
        admittance /= 1.0 + series * admittance;
        if section + 1 < sections {
            admittance += shunt;
        }
    }
    (ratio, admittance)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn line(r: f64, g: f64) -> Line {
        Line::new(r, 0.5e-6, g, 90e-12).unwrap()
    }

    /// Eq. 6 to 8 as printed, with the shunt resistance 3/(G'l) where "Gl/3" is printed,
    /// Rl in eq. 7 and R_t in eq. 8 where "R_l" is printed.
    fn printed_form(z0: f64, rl: f64, gl: f64, rt: f64) -> f64 {
        let rsh = 3.0 / gl;
        let a = (rl / 2.0 + rl / 4.0 * ((rt + rl / 4.0) / rsh) + rt) / rsh;
        let b = (rl / 4.0 * (1.0 + (rt + rl / 4.0) / rsh + a) + a * rsh) / rsh;
        rt / ((z0 + rl / 4.0) * (1.0 + (rt + rl / 4.0) / rsh + a + b) + b * rsh)
    }

    #[test]
    fn hand_worked_point() {
        // Z0 = 50, R'l = 40 (10 per section), G'l = 0.03 (100 ohm per shunt), R_t = 100.
        // With 1 A in R_t: V3 = 110, V2 = 131, V1 = 165.1, source current 5.061 A,
        // V_src = 165.1 + 60 * 5.061 = 468.76 V, so V_max = 100 / 468.76.
        let expected = 100.0 / 468.76;
        let length = 1e-3;
        let model = vmax(&line(40.0 / length, 0.03 / length), length, 100.0, 50.0);
        assert!(
            (model - expected).abs() < 1e-12,
            "{model} against {expected}"
        );
        let printed = printed_form(50.0, 40.0, 0.03, 100.0);
        assert!(
            (printed - expected).abs() < 1e-12,
            "{printed} against {expected}"
        );
    }

    #[test]
    fn source_current_at_the_hand_worked_point() {
        // Same ladder and walk as above. 5.061 A flows for V_src = 468.76 V, so the source
        // draws 5.061/468.76 = 0.01079656967 A per volt.
        let length = 1e-3;
        let current = source_current(&line(40.0 / length, 0.03 / length), length, 100.0, 50.0);
        let expected = 0.010_796_569_67;
        assert!(
            (current / expected - 1.0).abs() < 1e-6,
            "{current} against {expected}"
        );
        assert!(((5.061 / 468.76) / expected - 1.0).abs() < 1e-9);
    }

    #[test]
    fn source_current_without_conductance_is_vmax_over_termination() {
        for &rt in &[25.0, 100.0, 1000.0] {
            for &length in &[3e-3, 20e-3] {
                let zero = line(12_800.0, 0.0);
                let current = source_current(&zero, length, rt, 67.2);
                let expected = vmax(&zero, length, rt, 67.2) / rt;
                assert!(
                    (current / expected - 1.0).abs() < 1e-12,
                    "{rt} ohm, {length} m: {current} against {expected}"
                );
            }
        }
    }

    #[test]
    fn shunts_draw_current_past_the_termination() {
        let length = 20e-3;
        let lossy = line(12_800.0, 2.0);
        let current = source_current(&lossy, length, 200.0, 67.2);
        let delivered = vmax(&lossy, length, 200.0, 67.2) / 200.0;
        assert!(current > 2.0 * delivered, "{current} against {delivered}");
    }

    #[test]
    fn agrees_with_printed_form_across_grid() {
        for &g in &[0.5, 1.0, 2.0, 4.0] {
            for &rt in &[50.0, 400.0] {
                for &length in &[3e-3, 20e-3] {
                    let model = vmax(&line(12_800.0, g), length, rt, 67.2);
                    let printed = printed_form(67.2, 12_800.0 * length, g * length, rt);
                    assert!((model / printed - 1.0).abs() < 1e-12);
                }
            }
        }
    }

    #[test]
    fn no_conductance_is_a_divider() {
        let length = 6e-3;
        let model = vmax(&line(7250.0, 0.0), length, 100.0, 74.5);
        let divider = 100.0 / (74.5 + 7250.0 * length + 100.0);
        assert!((model - divider).abs() < 1e-15);
    }

    #[test]
    fn conductance_lowers_the_level() {
        let length = 10e-3;
        let without = vmax(&line(7250.0, 0.0), length, 200.0, 74.5);
        let with = vmax(&line(7250.0, 1.0), length, 200.0, 74.5);
        assert!(with < without);
    }

    #[test]
    fn shunt_count_matters_only_with_conductance() {
        let length = 20e-3;
        let zero = line(12_800.0, 0.0);
        let three = vmax_with_shunts(&zero, length, 50.0, 67.2, 3);
        let many = vmax_with_shunts(&zero, length, 50.0, 67.2, 160);
        assert!((three - many).abs() < 1e-15);

        // 4 S/m over 20 mm of TopMetal1 into 400 ohm: the three shunts read about 75% high
        let lossy = line(12_800.0, 4.0);
        let three = vmax_with_shunts(&lossy, length, 400.0, 67.2, 3);
        let many = vmax_with_shunts(&lossy, length, 400.0, 67.2, 160);
        assert!(three > 1.7 * many, "{three} against {many}");
    }
}
