// Eye sweep and hold-out case files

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
    /// L' that the link states for itself (H/m), or None for the sweep file's
    pub inductance: Option<f64>,
    pub conductance: f64,
    pub termination: f64,
    pub length: f64,
    pub bit_time: f64,
    pub rise_time: f64,
}

impl Configuration {
    /// Label of a DC point, which has no bit rate.
    pub fn dc_label(&self) -> String {
        let inductance = match self.inductance_nh_per_mm() {
            Some(nh) => format!(", L' {nh} nH/mm"),
            None => String::new(),
        };
        format!(
            "{} {} um{inductance}, G' {} S/m, R_t {} ohm, {} mm",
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
    ///
    /// A link's own L' enters after the width, so that it never shares a key with a sweep
    /// configuration of the same cross-section.
    pub fn key(&self) -> String {
        let inductance = match self.inductance_nh_per_mm() {
            Some(nh) => format!("_l{nh}nh"),
            None => String::new(),
        };
        format!(
            "{}_{}um{inductance}_g{}_rt{}_{}mm_{}gbps",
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

    /// t_r as a share of the bit time, rounded alike.
    pub fn rise_share(&self) -> f64 {
        round(self.rise_time / self.bit_time)
    }

    /// The link's own L' in nH/mm, rounded alike.
    pub fn inductance_nh_per_mm(&self) -> Option<f64> {
        self.inductance.map(|l| round(l * 1e6))
    }

    /// L' of the link (H/m): its own, else the sweep file's.
    pub fn inductance_in(&self, sweep: &Sweep) -> f64 {
        self.inductance.unwrap_or_else(|| sweep.inductance())
    }

    /// The link's line, from its layer's LEF figures, its width, L' and G'.
    pub fn line(&self, layer: &Layer, sweep: &Sweep) -> Result<Line, LineError> {
        if layer.name != self.cross_section.layer {
            return bad(format!(
                "{} wants layer {}, got {}",
                self.label(),
                self.cross_section.layer,
                layer.name
            ));
        }
        Line::from_layer(
            layer,
            self.cross_section.width_um,
            self.inductance_in(sweep),
            self.conductance,
        )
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

/// Reads a case file with its parser, naming the file in any error.
fn read_with<T>(path: &Path, parse: impl Fn(&str) -> Result<T, LineError>) -> Result<T, LineError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| LineError(format!("can't read {}: {e}", path.display())))?;
    parse(&text).map_err(|e| LineError(format!("{}: {}", path.display(), e.0)))
}

impl Sweep {
    pub fn parse(text: &str) -> Result<Sweep, LineError> {
        let sweep: Sweep =
            toml::from_str(text).map_err(|e| LineError(format!("eye sweep case file: {e}")))?;
        sweep.check()?;
        Ok(sweep)
    }

    pub fn read(path: &Path) -> Result<Sweep, LineError> {
        read_with(path, Sweep::parse)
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
            inductance: None,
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

/// Links of the eye model off the sweep's grid, each with its own cross-section and L'.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Holdout {
    /// Doublings of segments and step tried before a link counts as not settled
    pub doublings: usize,
    pub link: Vec<HoldoutLink>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct HoldoutLink {
    pub layer: String,
    pub width_um: f64,
    pub inductance_nh_per_mm: f64,
    pub conductance_s_per_m: f64,
    pub termination_ohm: f64,
    pub length_mm: f64,
    pub rate_gbps: f64,
    /// t_r as a share of the bit time
    pub rise_share: f64,
}

impl Holdout {
    pub fn parse(text: &str) -> Result<Holdout, LineError> {
        let holdout: Holdout =
            toml::from_str(text).map_err(|e| LineError(format!("hold-out case file: {e}")))?;
        holdout.check()?;
        Ok(holdout)
    }

    pub fn read(path: &Path) -> Result<Holdout, LineError> {
        read_with(path, Holdout::parse)
    }

    fn check(&self) -> Result<(), LineError> {
        if self.link.is_empty() {
            return bad("no link is given");
        }
        if self.doublings == 0 {
            return bad("doublings must be at least 1");
        }
        for (index, link) in self.link.iter().enumerate() {
            let number = index + 1;
            if link.layer.trim().is_empty() {
                return bad(format!("link {number}: layer is empty"));
            }
            for (what, value) in [
                ("width_um", link.width_um),
                ("inductance_nh_per_mm", link.inductance_nh_per_mm),
                ("termination_ohm", link.termination_ohm),
                ("length_mm", link.length_mm),
                ("rate_gbps", link.rate_gbps),
            ] {
                if !(value.is_finite() && value > 0.0) {
                    return bad(format!(
                        "link {number}: {what} must be positive, got {value}"
                    ));
                }
            }
            let g = link.conductance_s_per_m;
            if !(g.is_finite() && g >= 0.0) {
                return bad(format!(
                    "link {number}: conductance_s_per_m must be zero or positive, got {g}"
                ));
            }
            let share = link.rise_share;
            if !(share.is_finite() && share > 0.0 && share < 1.0) {
                return bad(format!(
                    "link {number}: rise_share must lie between 0 and 1, got {share}"
                ));
            }
        }

        // a repeated link would be run and listed twice
        let keys: Vec<String> = self.links().iter().map(Configuration::key).collect();
        for (index, key) in keys.iter().enumerate() {
            if keys[..index].contains(key) {
                return bad(format!("link {} repeats {key}", index + 1));
            }
        }
        Ok(())
    }

    /// The links in file order, in SI units.
    pub fn links(&self) -> Vec<Configuration> {
        self.link
            .iter()
            .map(|link| {
                let bit_time = 1e-9 / link.rate_gbps;
                Configuration {
                    cross_section: CrossSection {
                        layer: link.layer.clone(),
                        width_um: link.width_um,
                    },
                    inductance: Some(link.inductance_nh_per_mm * 1e-9 / 1e-3),
                    conductance: link.conductance_s_per_m,
                    termination: link.termination_ohm,
                    length: link.length_mm * 1e-3,
                    bit_time,
                    rise_time: link.rise_share * bit_time,
                }
            })
            .collect()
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

    const HOLDOUT: &str = include_str!("../tests/cases/eye_holdout.toml");

    #[test]
    fn committed_holdout_file_reads() {
        let links = Holdout::parse(HOLDOUT).unwrap().links();
        let keys: Vec<String> = links.iter().map(Configuration::key).collect();
        assert_eq!(
            keys,
            [
                "TopMetal2_5um_l0.3nh_g4_rt50_20mm_20gbps",
                "TopMetal1_3um_l0.3nh_g0_rt400_20mm_10gbps",
                "TopMetal2_10um_l0.8nh_g4_rt400_15mm_10gbps",
            ]
        );
        let first = &links[0];
        assert!((first.inductance.unwrap() - 0.3e-6).abs() < 1e-18);
        assert_eq!(first.rise_share(), 0.2);
        assert!((first.rise_time - 10e-12).abs() < 1e-24);
        assert_eq!(
            first.label(),
            "TopMetal2 5 um, L' 0.3 nH/mm, G' 4 S/m, R_t 50 ohm, 20 mm, 20 Gb/s"
        );
    }

    #[test]
    fn holdout_link_with_a_missing_or_garbled_field_fails() {
        let missing = HOLDOUT.replacen("inductance_nh_per_mm = 0.3\n", "", 1);
        let error = Holdout::parse(&missing).unwrap_err();
        assert!(error.0.contains("inductance_nh_per_mm"), "{error}");
        for (from, to) in [
            ("length_mm = 20\n", "length_mm = \"twenty\"\n"),
            ("rate_gbps = 20\n", "rate_gbps = [20]\n"),
            ("width_um = 5.0", "width_um = -5.0"),
            ("inductance_nh_per_mm = 0.3", "inductance_nh_per_mm = 0"),
            ("conductance_s_per_m = 4", "conductance_s_per_m = -1"),
            ("rise_share = 0.2", "rise_share = 1.0"),
            ("layer = \"TopMetal2\"", "layer = \" \""),
            (
                "termination_ohm = 50",
                "termination_ohm = 50\nspeed_gbps = 1",
            ),
        ] {
            let text = HOLDOUT.replacen(from, to, 1);
            assert_ne!(text, HOLDOUT, "{from}");
            assert!(Holdout::parse(&text).is_err(), "{to}");
        }
        for doublings in ["doublings = 0", "doublings = -1", "doublings = 2.5"] {
            let text = HOLDOUT.replacen("doublings = 5", doublings, 1);
            assert!(Holdout::parse(&text).is_err(), "{doublings}");
        }
        assert!(Holdout::parse(&HOLDOUT.replacen("doublings = 5\n", "", 1)).is_err());
        assert!(Holdout::parse("").is_err());
        assert!(Holdout::parse("[[link]\n").is_err());
        assert!(Holdout::read(Path::new("tests/cases/no_such_holdout.toml")).is_err());
    }

    #[test]
    fn repeated_holdout_link_fails() {
        let first = &HOLDOUT[HOLDOUT.find("[[link]]").unwrap()..];
        let first = &first[..first[1..].find("[[link]]").unwrap() + 1];
        let text = format!("{HOLDOUT}\n{first}");
        let error = Holdout::parse(&text).unwrap_err();
        assert!(error.0.contains("repeats"), "{error}");
    }

    #[test]
    fn holdout_key_holds_its_inductance() {
        let sweep = Sweep::parse(CASES).unwrap();
        let grid = sweep.grid().remove(0);
        assert_eq!(grid.key(), "TopMetal2_2um_g0_rt50_3mm_2.5gbps");

        // the same link stating its own L', at the sweep's value and at another
        let mut own = grid.clone();
        own.inductance = Some(sweep.inductance());
        assert_eq!(own.key(), "TopMetal2_2um_l0.5nh_g0_rt50_3mm_2.5gbps");
        assert_ne!(own.key(), grid.key());
        own.inductance = Some(0.3e-6);
        assert_eq!(own.key(), "TopMetal2_2um_l0.3nh_g0_rt50_3mm_2.5gbps");
        assert!(own.label().contains("L' 0.3 nH/mm"));
        assert!(!grid.label().contains("L'"));
    }

    #[test]
    fn own_inductance_reaches_the_line() {
        // TopMetal2 figures of the kit's LEF
        let layer = Layer {
            name: "TopMetal2".into(),
            ohm_per_square: 0.0145,
            area_pf_per_um2: 3.23e-6,
            edge_pf_per_um: 4.18e-5,
            min_width_um: 2.0,
            max_width_um: None,
        };
        let sweep = Sweep::parse(CASES).unwrap();
        let link = Holdout::parse(HOLDOUT).unwrap().links().remove(0);

        // C' = 3.23e-6 x 5 + 2 x 4.18e-5 = 9.975e-5 pF/um, L' = 0.3 nH/mm
        let line = link.line(&layer, &sweep).unwrap();
        let (l, c): (f64, f64) = (0.3e-6, 9.975e-11);
        assert!((line.z0() - (l / c).sqrt()).abs() < 1e-9);
        assert!((line.z0() - 54.8408).abs() < 1e-4);
        assert!((line.time_of_flight(link.length) - 109.4075e-12).abs() < 1e-16);
        assert_eq!(line.g, 4.0);

        // a sweep configuration takes the file's 0.5 nH/mm
        let mut grid = link.clone();
        grid.inductance = None;
        let line = grid.line(&layer, &sweep).unwrap();
        assert!((line.z0() - (0.5e-6 / c).sqrt()).abs() < 1e-9);

        // a layer other than the link's fails
        let other = Layer {
            name: "TopMetal1".into(),
            ..layer
        };
        assert!(link.line(&other, &sweep).is_err());
    }

    #[test]
    fn out_of_range_values_are_refused() {
        let text = CASES.replace("length_mm = [3,", "length_mm = [0,");
        assert!(Sweep::parse(&text).is_err());
        let text = CASES.replace("rise_share = 0.2", "rise_share = 1.0");
        assert!(Sweep::parse(&text).is_err());
    }
}
