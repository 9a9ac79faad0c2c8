// Eye sweep case file

use serde::Deserialize;
use std::path::Path;

use crate::eye::{self, AttenuationFrequency, Link, Region, ShuntForm};
use crate::line::{Layer, Line, LineError};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    /// L' of every cross-section (nH/mm)
    pub inductance_nh_per_mm: f64,
    /// t_r as a share of the bit time
    pub rise_share: f64,
    pub cross_section: Vec<CrossSection>,
    pub grid: Grid,
    pub region_set: RegionSet,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CrossSection {
    pub layer: String,
    pub width_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub conductance_s_per_m: Vec<f64>,
    pub termination_ohm: Vec<f64>,
    pub length_mm: Vec<f64>,
    pub rate_gbps: Vec<f64>,
}

/// Candidates for the region set, taken in file order by the model's own region rule.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RegionSet {
    pub cross_section: CrossSection,
    pub conductance_s_per_m: Vec<f64>,
    pub termination_ohm: Vec<f64>,
    pub length_mm: Vec<f64>,
    pub rate_gbps: Vec<f64>,
    /// Configurations wanted in each of Regions 2 and 3
    pub per_region: usize,
}

/// One configuration of the sweep, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Configuration {
    pub cross_section: CrossSection,
    pub conductance: f64,
    pub termination: f64,
    pub length: f64,
    pub bit_time: f64,
    pub rise_time: f64,
}

impl Configuration {
    /// Label of a DC point, which has no bit rate.
    pub fn dc_label(&self) -> String {
        format!(
            "{} {} um, G' {} S/m, R_t {} ohm, {} mm",
            self.cross_section.layer,
            self.cross_section.width_um,
            self.conductance,
            self.termination,
            self.length_mm(),
        )
    }

    /// Label by cross-section, G', R_t, length and bit rate.
    pub fn label(&self) -> String {
        format!("{}, {} Gb/s", self.dc_label(), self.rate_gbps())
    }

    /// Label without spaces, for keys and file names.
    pub fn key(&self) -> String {
        format!(
            "{}_{}um_g{}_rt{}_{}mm_{}gbps",
            self.cross_section.layer,
            self.cross_section.width_um,
            self.conductance,
            self.termination,
            self.length_mm(),
            self.rate_gbps()
        )
    }

    /// Length in mm, rounded to drop the conversion's last digits.
    pub fn length_mm(&self) -> f64 {
        round(self.length * 1e3)
    }

    /// Bit rate in Gb/s, rounded alike.
    pub fn rate_gbps(&self) -> f64 {
        round(1e-9 / self.bit_time)
    }
}

/// (G', R_t) pairs of the CI sample for each cross-section, length and bit rate.
pub const PAIRS_PER_STRATUM: usize = 2;

fn round(value: f64) -> f64 {
    (value * 1e9).round() / 1e9
}

fn bad<T>(message: impl Into<String>) -> Result<T, LineError> {
    Err(LineError(message.into()))
}

impl Sweep {
    pub fn parse(text: &str) -> Result<Sweep, LineError> {
        let sweep: Sweep =
            toml::from_str(text).map_err(|e| LineError(format!("eye sweep case file: {e}")))?;
        sweep.check()?;
        Ok(sweep)
    }

    pub fn read(path: &Path) -> Result<Sweep, LineError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| LineError(format!("can't read {}: {e}", path.display())))?;
        Sweep::parse(&text).map_err(|e| LineError(format!("{}: {}", path.display(), e.0)))
    }

    fn check(&self) -> Result<(), LineError> {
        let positive = |v: f64| v.is_finite() && v > 0.0;
        if !positive(self.inductance_nh_per_mm) {
            return bad("inductance_nh_per_mm must be positive");
        }
        if !(positive(self.rise_share) && self.rise_share < 1.0) {
            return bad("rise_share must lie between 0 and 1");
        }
        if self.cross_section.is_empty() {
            return bad("no cross_section is given");
        }
        let lists = |name: &str, g: &[f64], rt: &[f64], len: &[f64], rate: &[f64]| {
            for (what, values, zero_ok) in [
                ("conductance_s_per_m", g, true),
                ("termination_ohm", rt, false),
                ("length_mm", len, false),
                ("rate_gbps", rate, false),
            ] {
                if values.is_empty() {
                    return bad(format!("{name}.{what} is empty"));
                }
                if values
                    .iter()
                    .any(|&v| !(v.is_finite() && (v > 0.0 || (zero_ok && v == 0.0))))
                {
                    return bad(format!("{name}.{what} holds a value out of range"));
                }
            }
            Ok(())
        };
        let grid = &self.grid;
        lists(
            "grid",
            &grid.conductance_s_per_m,
            &grid.termination_ohm,
            &grid.length_mm,
            &grid.rate_gbps,
        )?;
        let set = &self.region_set;
        lists(
            "region_set",
            &set.conductance_s_per_m,
            &set.termination_ohm,
            &set.length_mm,
            &set.rate_gbps,
        )?;
        if set.per_region == 0 {
            return bad("region_set.per_region must be at least 1");
        }
        Ok(())
    }

    /// L' in H/m.
    pub fn inductance(&self) -> f64 {
        self.inductance_nh_per_mm * 1e-9 / 1e-3
    }

    fn configuration(
        &self,
        cross: &CrossSection,
        g: f64,
        rt: f64,
        mm: f64,
        gbps: f64,
    ) -> Configuration {
        let bit_time = 1e-9 / gbps;
        Configuration {
            cross_section: cross.clone(),
            conductance: g,
            termination: rt,
            length: mm * 1e-3,
            bit_time,
            rise_time: self.rise_share * bit_time,
        }
    }

    /// The main grid, by cross-section, G', R_t, length and bit rate.
    pub fn grid(&self) -> Vec<Configuration> {
        let grid = &self.grid;
        let mut all = Vec::new();
        for cross in &self.cross_section {
            for &g in &grid.conductance_s_per_m {
                for &rt in &grid.termination_ohm {
                    for &mm in &grid.length_mm {
                        for &gbps in &grid.rate_gbps {
                            all.push(self.configuration(cross, g, rt, mm, gbps));
                        }
                    }
                }
            }
        }
        all
    }

    /// Distinct DC points of the grid; the bit rate has no bearing on them.
    pub fn dc_points(&self) -> Vec<Configuration> {
        let mut points: Vec<Configuration> = Vec::new();
        for point in self.grid() {
            let seen = points.iter().any(|p| {
                p.cross_section == point.cross_section
                    && p.conductance == point.conductance
                    && p.termination == point.termination
                    && p.length == point.length
            });
            if !seen {
                points.push(point);
            }
        }
        points
    }

    /// Stratified CI sample: two (G', R_t) pairs for each cross-section, length and bit rate.
    ///
    /// The pairs rotate through the G' and R_t lists together, pair j taking G'[j mod n_G] and
    /// R_t[j mod n_R], so every length and rate is reached and the pairs cycle over the lists.
    pub fn stratified(&self) -> Vec<Configuration> {
        let grid = &self.grid;
        let mut sample = Vec::new();
        let mut pair = 0;
        for cross in &self.cross_section {
            for &mm in &grid.length_mm {
                for &gbps in &grid.rate_gbps {
                    for _ in 0..PAIRS_PER_STRATUM {
                        let g = grid.conductance_s_per_m[pair % grid.conductance_s_per_m.len()];
                        let rt = grid.termination_ohm[pair % grid.termination_ohm.len()];
                        sample.push(self.configuration(cross, g, rt, mm, gbps));
                        pair += 1;
                    }
                }
            }
        }
        sample
    }

    /// CI sample of the eye bench: the stratified sample, then every region-set configuration
    /// that it does not hold already.
    pub fn ci_sample(&self, region_layer: &Layer) -> Result<Vec<Configuration>, LineError> {
        let mut sample = self.stratified();
        for configuration in self.region_set(region_layer)? {
            if !sample.contains(&configuration) {
                sample.push(configuration);
            }
        }
        Ok(sample)
    }

    /// Region set: candidates in file order, kept while Region 2 or 3 still lacks configurations.
    ///
    /// Only candidates with T - t_r < 2 t_tof count, because a settled bit puts V_T at V_max and
    /// gives zero jitter in every region.
    ///
    /// Fails when the candidates can't fill both regions, because the sample would then miss one.
    pub fn region_set(&self, layer: &Layer) -> Result<Vec<Configuration>, LineError> {
        let set = &self.region_set;
        if layer.name != set.cross_section.layer {
            return bad(format!(
                "region set wants layer {}, got {}",
                set.cross_section.layer, layer.name
            ));
        }
        let base = Line::from_layer(layer, set.cross_section.width_um, self.inductance(), 0.0)?;
        let mut chosen = Vec::new();
        let (mut two, mut three) = (0, 0);
        for &mm in &set.length_mm {
            for &gbps in &set.rate_gbps {
                for &rt in &set.termination_ohm {
                    for &g in &set.conductance_s_per_m {
                        if two >= set.per_region && three >= set.per_region {
                            return Ok(chosen);
                        }
                        let candidate = self.configuration(&set.cross_section, g, rt, mm, gbps);
                        let line = base.with_conductance(g)?;
                        let link = Link::new(
                            line,
                            candidate.length,
                            rt,
                            candidate.bit_time,
                            candidate.rise_time,
                        )?;
                        let eye =
                            eye::evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published);
                        if !eye.isi_branch {
                            continue;
                        }
                        match eye.region {
                            Region::Two if two < set.per_region => {
                                two += 1;
                                chosen.push(candidate);
                            }
                            Region::Three if three < set.per_region => {
                                three += 1;
                                chosen.push(candidate);
                            }
                            _ => {}
                        }
                    }
                }
            }
        }
        if two >= set.per_region && three >= set.per_region {
            Ok(chosen)
        } else {
            bad(format!(
                "region set candidates give {two} configurations in Region 2 and {three} in Region 3, \
                 fewer than the {} wanted in each",
                set.per_region
            ))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASES: &str = include_str!("../tests/cases/eye_sweep.toml");

    #[test]
    fn committed_case_file_reads() {
        let sweep = Sweep::parse(CASES).unwrap();
        assert_eq!(sweep.grid().len(), 1200);
        assert_eq!(sweep.dc_points().len(), 300);
    }

    #[test]
    fn stratified_sample_reaches_every_length_and_rate() {
        let sweep = Sweep::parse(CASES).unwrap();
        let sample = sweep.stratified();
        assert_eq!(sample.len(), 2 * 5 * 4 * PAIRS_PER_STRATUM);
        for cross in &sweep.cross_section {
            for &mm in &sweep.grid.length_mm {
                for &gbps in &sweep.grid.rate_gbps {
                    let count = sample
                        .iter()
                        .filter(|c| {
                            &c.cross_section == cross
                                && c.length_mm() == mm
                                && c.rate_gbps() == gbps
                        })
                        .count();
                    assert_eq!(
                        count, PAIRS_PER_STRATUM,
                        "{} {mm} mm {gbps} Gb/s",
                        cross.layer
                    );
                }
            }
        }

        // the rotation reaches every G' and every R_t, and every pair of them
        for &g in &sweep.grid.conductance_s_per_m {
            assert!(sample.iter().any(|c| c.conductance == g), "G' {g}");
        }
        for &rt in &sweep.grid.termination_ohm {
            assert!(sample.iter().any(|c| c.termination == rt), "R_t {rt}");
        }
        let pairs: std::collections::HashSet<(u64, u64)> = sample
            .iter()
            .map(|c| (c.conductance.to_bits(), c.termination.to_bits()))
            .collect();
        assert_eq!(pairs.len(), 30);
        assert_eq!((sample[0].conductance, sample[0].termination), (0.0, 50.0));
        assert_eq!((sample[7].conductance, sample[7].termination), (0.5, 100.0));
    }

    #[test]
    fn unknown_key_is_refused() {
        let text = CASES.replace("[grid]", "[grid]\nspeed_gbps = [1]");
        let error = Sweep::parse(&text).unwrap_err();
        assert!(error.0.contains("speed_gbps"), "{error}");
    }

    #[test]
    fn missing_key_is_refused() {
        let text = CASES.replace("rise_share", "# rise_share");
        assert!(Sweep::parse(&text).is_err());
    }

    #[test]
    fn garbled_file_is_refused() {
        assert!(Sweep::parse("inductance_nh_per_mm = [").is_err());
    }

    #[test]
    fn out_of_range_values_are_refused() {
        let text = CASES.replace("length_mm = [3,", "length_mm = [0,");
        assert!(Sweep::parse(&text).is_err());
        let text = CASES.replace("rise_share = 0.2", "rise_share = 1.0");
        assert!(Sweep::parse(&text).is_err());
    }
}
