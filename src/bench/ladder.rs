// Ladder DC bench

use std::fmt::Write as _;

use super::{
    clear_folder, cross_section_tag, printed, read_back, segments_per_section, write_result,
    BenchInputs, SECTIONS,
};
use crate::cases::{Configuration, Sweep};
use crate::error::Failure;
use crate::ladder;
use crate::line::{self, Line};
use crate::report;
use crate::spice;

/// A DC point with its model and ngspice levels.
#[derive(Debug, Clone)]
pub struct DcPoint {
    pub configuration: Configuration,
    pub model: f64,
    pub ngspice: f64,
}

impl DcPoint {
    pub fn error_pct(&self) -> f64 {
        (self.model - self.ngspice).abs() / self.ngspice.abs() * 100.0
    }
}

/// Point whose error is greatest; a NaN error or an empty list fails.
pub fn worst(points: &[DcPoint]) -> Result<&DcPoint, String> {
    let mut worst: Option<&DcPoint> = None;
    for point in points {
        let error = point.error_pct();
        if !error.is_finite() {
            return Err(format!(
                "no finite error for {}",
                point.configuration.label()
            ));
        }
        if worst.is_none_or(|w| error > w.error_pct()) {
            worst = Some(point);
        }
    }
    worst.ok_or_else(|| "no DC point to judge".to_string())
}

/// DC ladder bench: every DC point of the grid in ngspice against the V_max formula.
pub fn ladder(inputs: &BenchInputs) -> Result<(), Failure> {
    let (lef, jobs, build) = (inputs.lef.as_path(), inputs.jobs, inputs.build.as_path());
    let sweep = Sweep::read(&inputs.cases)?;
    let points = sweep.dc_points();
    let grid = sweep.grid();

    // one session per cross-section
    let mut specs = Vec::new();
    let mut sessions = Vec::new();
    for cross in &sweep.cross_section {
        let layer = line::read_layer(lef, &cross.layer)?;
        let base = Line::from_layer(&layer, cross.width_um, sweep.inductance(), 0.0)?;
        let own: Vec<&Configuration> = grid.iter().filter(|c| &c.cross_section == cross).collect();
        let longest = own.iter().map(|c| c.length).fold(0.0, f64::max);
        let fastest = own
            .iter()
            .map(|c| c.rise_time)
            .fold(f64::INFINITY, f64::min);
        let section = spice::CrossSection {
            rp: base.r,
            cp: base.c,
            lp: base.l,
            z0: base.z0(),
            nseg: segments_per_section(&base, longest, fastest),
        };
        let members: Vec<(usize, &Configuration)> = points
            .iter()
            .enumerate()
            .filter(|(_, p)| &p.cross_section == cross)
            .collect();
        let rows: Vec<spice::LadderConfiguration> = members
            .iter()
            .map(|(id, p)| spice::LadderConfiguration {
                id: *id,
                gp: p.conductance,
                rt: p.termination,
                len: p.length,
            })
            .collect();

        let dir = build.join("runs/ladder").join(cross_section_tag(cross));
        clear_folder(&dir)?;
        let spec = spice::ladder_spec(dir, &section, &rows)
            .map_err(|e| Failure::Input(format!("ladder deck for {}: {e}", cross.layer)))?;
        println!(
            "ladder: {} {} um, {} DC points, {} segments per section",
            cross.layer,
            cross.width_um,
            members.len(),
            section.nseg
        );
        specs.push(spec);
        sessions.push((base, section, members));
    }

    // simulate
    let before = spice::tally();
    let outputs = spice::run_all(specs, jobs).map_err(|e| Failure::Run(e.to_string()))?;
    println!("ladder: {}", spice::tally().since(before));

    // compare with the formula
    let mut compared = Vec::new();
    let mut dividers = Vec::new();
    for ((base, section, members), output) in sessions.iter().zip(&outputs) {
        for (id, point) in members {
            let [vfar, gshunt, rterm, rsegment] = spice::ladder_names(*id);
            // the elements must hold this configuration's own values
            let expected = [
                (&gshunt, point.conductance * point.length / 3.0),
                (&rterm, point.termination),
                (
                    &rsegment,
                    base.r * point.length / (SECTIONS * section.nseg) as f64,
                ),
            ];
            read_back(output, &expected, &point.label())?;

            let line = base.with_conductance(point.conductance)?;
            let model = ladder::vmax(&line, point.length, point.termination, line.z0());
            let ngspice = printed(output, &vfar)?;
            compared.push(DcPoint {
                configuration: (*point).clone(),
                model,
                ngspice,
            });

            // without G' the ladder is a plain divider
            if point.conductance == 0.0 {
                let divider =
                    point.termination / (base.z0() + base.r * point.length + point.termination);
                dividers.push(DcPoint {
                    configuration: (*point).clone(),
                    model: divider,
                    ngspice,
                });
            }
        }
    }

    // write every point, then the figure
    let mut csv = String::from(
        "layer,width_um,g_s_per_m,rt_ohm,length_mm,vmax_model,vmax_ngspice,error_pct\n",
    );
    for point in &compared {
        let c = &point.configuration;
        let _ = writeln!(
            csv,
            "{},{},{},{},{},{:.9e},{:.9e},{:.6}",
            c.cross_section.layer,
            c.cross_section.width_um,
            c.conductance,
            c.termination,
            c.length * 1e3,
            point.model,
            point.ngspice,
            point.error_pct()
        );
    }
    let csv_path = build.join("ladder/dc_points.csv");
    write_result(&csv_path, &csv)?;
    let worst = worst(&compared).map_err(Failure::Run)?;
    let worst_divider = self::worst(&dividers).map_err(Failure::Run)?;
    println!(
        "ladder: {} DC points written to {}",
        compared.len(),
        csv_path.display()
    );
    println!("ladder: worst at {}", worst.configuration.dc_label());

    // short report of the run
    let text = ladder_report(&compared, worst, worst_divider, &outputs, &inputs.command);
    for path in [build.join("ladder/report.md").as_path()]
        .into_iter()
        .chain(inputs.report.as_deref())
    {
        write_result(path, &text)?;
    }

    println!("dc_points = {}", compared.len());
    println!(
        "zero_conductance_error_pct = {:.3e}",
        worst_divider.error_pct()
    );
    println!("vmax_dc_error_pct = {:.3e}", worst.error_pct());
    Ok(())
}

fn ladder_report(
    compared: &[DcPoint],
    worst: &DcPoint,
    worst_divider: &DcPoint,
    outputs: &[spice::RunOutput],
    command: &str,
) -> String {
    let mut text = String::from("# Ladder DC check\n\n");
    let _ = writeln!(text, "{}", report::run_line("bench ladder", command));
    let _ = writeln!(
        text,
        "Each DC point of the eye sweep grid is simulated with `op` on the three-shunt ladder, in \
         one ngspice session per cross-section, and compared with the V_max formula. The \
         specification's limit is 1%.\n"
    );
    text.push_str("| figure | value | configuration |\n|---|---|---|\n");
    let _ = writeln!(text, "| DC points | {} | |", compared.len());
    let _ = writeln!(
        text,
        "| worst V_max error (%) | {:.3e} | {} |",
        worst.error_pct(),
        worst.configuration.dc_label()
    );
    let _ = writeln!(
        text,
        "| worst error at G' = 0 against R_t/(Z0 + R'l + R_t) (%) | {:.3e} | {} |",
        worst_divider.error_pct(),
        worst_divider.configuration.dc_label()
    );
    text.push_str("\nThe logs of the sessions were:\n\n");
    for output in outputs {
        let _ = writeln!(text, "- {}", output.log.display());
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cases::CrossSection;

    fn point(model: f64, ngspice: f64) -> DcPoint {
        let configuration = Configuration {
            cross_section: CrossSection {
                layer: "TopMetal2".into(),
                width_um: 2.0,
            },
            inductance: None,
            conductance: 1.0,
            termination: 100.0,
            length: 6e-3,
            bit_time: 100e-12,
            rise_time: 20e-12,
        };
        DcPoint {
            configuration,
            model,
            ngspice,
        }
    }

    #[test]
    fn worst_in_both_orders() {
        let small = point(0.1001, 0.1);
        let large = point(0.103, 0.1);
        let forward = [small.clone(), large.clone()];
        let backward = [large, small];
        assert!((worst(&forward).unwrap().error_pct() - 3.0).abs() < 1e-9);
        assert!((worst(&backward).unwrap().error_pct() - 3.0).abs() < 1e-9);
    }

    #[test]
    fn worst_counts_low_and_high_alike() {
        let low = point(0.097, 0.1);
        let high = point(0.102, 0.1);
        assert!((worst(&[high.clone(), low.clone()]).unwrap().model - 0.097).abs() < 1e-15);
        assert!((worst(&[low, high]).unwrap().model - 0.097).abs() < 1e-15);
    }

    #[test]
    fn worst_of_nothing_or_nan_fails() {
        assert!(worst(&[]).is_err());
        assert!(worst(&[point(0.1, 0.1), point(f64::NAN, 0.1)]).is_err());
        assert!(worst(&[point(0.1, 0.0)]).is_err());
    }
}
