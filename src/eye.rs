// Closed-form eye of a terminated line

use crate::ladder;
use crate::line::{Line, LineError};

/// Frequency at which the attenuation constant is taken.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum AttenuationFrequency {
    /// Significant frequency of the input edge, 0.34/t_r
    Edge,
    /// Half the bit rate
    Nyquist,
    /// High-frequency limit, R'/(2 Z0) + G' Z0/2
    Limit,
}

impl AttenuationFrequency {
    pub fn parse(text: &str) -> Result<Self, LineError> {
        match text {
            "edge" => Ok(Self::Edge),
            "nyquist" => Ok(Self::Nyquist),
            "limit" => Ok(Self::Limit),
            _ => Err(LineError(format!(
                "attenuation frequency '{text}' is not one of edge, nyquist, limit"
            ))),
        }
    }

    /// Frequency in Hz, or None for the high-frequency limit.
    pub fn hertz(&self, bit_time: f64, rise_time: f64) -> Option<f64> {
        match self {
            Self::Edge => Some(0.34 / rise_time),
            Self::Nyquist => Some(0.5 / bit_time),
            Self::Limit => None,
        }
    }
}

/// Form of the rise voltage's loss along the line.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ShuntForm {
    /// G' spread along the line in the attenuation constant, as published
    Published,
    /// Attenuation with G' = 0 times the wavefront's transmission past each lumped shunt
    Lumped,
}

impl ShuntForm {
    pub const ALL: [ShuntForm; 2] = [ShuntForm::Published, ShuntForm::Lumped];

    pub fn parse(text: &str) -> Result<Self, LineError> {
        match text {
            "published" => Ok(Self::Published),
            "lumped" => Ok(Self::Lumped),
            _ => Err(LineError(format!(
                "shunt form '{text}' is not one of published, lumped"
            ))),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Self::Published => "published",
            Self::Lumped => "lumped",
        }
    }
}

/// Share of a wavefront that passes one shunt of conductance `shunt` on a line of impedance z0.
pub fn shunt_transmission(shunt: f64, z0: f64) -> f64 {
    2.0 / (2.0 + shunt * z0)
}

/// Share of the first wavefront that passes the paper's three shunts of G'l/3 each.
pub fn lumped_transmission(line: &Line, length: f64) -> f64 {
    let shunt = line.g * length / ladder::PAPER_SHUNTS as f64;
    shunt_transmission(shunt, line.z0()).powi(ladder::PAPER_SHUNTS as i32)
}

/// Attenuation constant Re sqrt((R' + jwL')(G' + jwC')) in Np/m.
pub fn attenuation(line: &Line, omega: f64) -> f64 {
    let real = line.r * line.g - omega * omega * line.l * line.c;
    let imaginary = omega * (line.r * line.c + line.l * line.g);
    let magnitude = (line.r.hypot(omega * line.l)) * (line.g.hypot(omega * line.c));

    // take the imaginary part first where the real part would cancel
    if real >= 0.0 {
        ((magnitude + real) / 2.0).sqrt()
    } else {
        let phase = ((magnitude - real) / 2.0).sqrt();
        imaginary / (2.0 * phase)
    }
}

/// The printed G-free attenuation, kept to compare with the full form.
pub fn attenuation_printed(line: &Line, omega: f64) -> f64 {
    let inner = omega * line.c * (omega * omega * line.l * line.l + line.r * line.r).sqrt();
    ((-omega * omega * line.c * line.l + inner) / 2.0).sqrt()
}

/// Attenuation constant as the frequency goes to infinity.
pub fn attenuation_limit(line: &Line) -> f64 {
    line.r / (2.0 * line.z0()) + line.g * line.z0() / 2.0
}

/// Rise voltage from the attenuation parameter and the reflection coefficient.
pub fn rise_voltage(n: f64, termination: f64, z0: f64) -> f64 {
    let normalised = termination / z0;
    n / 2.0 * 2.0 * normalised / (normalised + 1.0)
}

/// Voltage at the end of the first bit of the PWL waveform.
///
/// The ramp from V_r reaches V_max at 2 t_tof and is held there, and the result never
/// exceeds V_max, which matters when a low R_t puts V_r above V_max.
pub fn voltage_at_bit_end(v_rise: f64, v_max: f64, bit_time: f64, rise_time: f64, tof: f64) -> f64 {
    let fraction = ((bit_time - rise_time) / (2.0 * tof)).min(1.0);
    (v_rise + (v_max - v_rise) * fraction).min(v_max)
}

/// True when the bit is shorter than the settling ramp (first branch of eq. 1).
pub fn in_isi_branch(bit_time: f64, rise_time: f64, tof: f64) -> bool {
    bit_time - rise_time < 2.0 * tof
}

/// Eye height, eq. 1.
pub fn eye_height(v_t: f64, v_max: f64, bit_time: f64, rise_time: f64, tof: f64) -> f64 {
    if in_isi_branch(bit_time, rise_time, tof) {
        (2.0 * v_t - v_max).max(0.0)
    } else {
        v_max
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Region {
    One,
    Two,
    Three,
}

impl Region {
    pub fn number(&self) -> u8 {
        match self {
            Region::One => 1,
            Region::Two => 2,
            Region::Three => 3,
        }
    }
}

/// Jitter region of eq. 10. A tie goes to the lower-numbered region.
pub fn region(v_rise: f64, v_max: f64, v_t: f64) -> Region {
    if v_rise >= v_max / 2.0 {
        Region::One
    } else if v_max - v_t + v_rise >= v_max / 2.0 {
        Region::Two
    } else {
        Region::Three
    }
}

/// Jitter of eq. 10 in seconds.
pub fn jitter(v_rise: f64, v_max: f64, v_t: f64, rise_time: f64, tof: f64) -> f64 {
    match region(v_rise, v_max, v_t) {
        Region::One => (v_max - v_t) / v_rise * rise_time,
        Region::Two => {
            (v_max - 2.0 * v_rise) / (v_max - v_rise) * tof
                + (v_max - 2.0 * v_t + 2.0 * v_rise) / (2.0 * v_rise) * rise_time
        }
        Region::Three => (v_max - v_t) / (v_max - v_rise) * 2.0 * tof,
    }
}

/// Share of a configuration's V_max, or of its bit time, below which an eye counts as closed.
pub const CLOSURE_SHARE: f64 = 0.01;

/// Closure rule, the same for the model and for ngspice.
pub fn is_closed(height: f64, v_max: f64, opening: f64, bit_time: f64) -> bool {
    height < CLOSURE_SHARE * v_max || opening < CLOSURE_SHARE * bit_time
}

/// Relative error of a model figure against ngspice, with the closure of each side.
///
/// Two closed eyes agree, and an eye closed on one side only is an infinite error.
pub fn figure_error(model: f64, model_closed: bool, reference: f64, reference_closed: bool) -> f64 {
    match (model_closed, reference_closed) {
        (true, true) => 0.0,
        (true, false) | (false, true) => f64::INFINITY,
        (false, false) => (model - reference).abs() / reference.abs(),
    }
}

/// A driven, terminated link.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Link {
    pub line: Line,
    /// Length (m)
    pub length: f64,
    /// Termination R_t (ohm)
    pub termination: f64,
    /// Bit time T (s)
    pub bit_time: f64,
    /// Input edge t_r, 0 to 100% (s)
    pub rise_time: f64,
}

impl Link {
    pub fn new(
        line: Line,
        length: f64,
        termination: f64,
        bit_time: f64,
        rise_time: f64,
    ) -> Result<Link, LineError> {
        let check = |ok: bool, message: String| if ok { Ok(()) } else { Err(LineError(message)) };
        check(
            length.is_finite() && length > 0.0,
            format!("length must be positive, got {length} m"),
        )?;
        check(
            termination.is_finite() && termination > 0.0,
            format!("R_t must be positive, got {termination} ohm"),
        )?;
        check(
            bit_time.is_finite() && bit_time > 0.0,
            format!("bit time must be positive, got {bit_time} s"),
        )?;
        check(
            rise_time.is_finite() && rise_time > 0.0,
            format!("t_r must be positive, got {rise_time} s"),
        )?;
        check(
            rise_time < bit_time,
            format!("t_r ({rise_time} s) must be shorter than the bit time T ({bit_time} s)"),
        )?;
        Ok(Link {
            line,
            length,
            termination,
            bit_time,
            rise_time,
        })
    }
}

/// Every figure of the closed-form eye, per volt of swing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Eye {
    pub z0: f64,
    pub time_of_flight: f64,
    /// Attenuation frequency (Hz), None for the high-frequency limit
    pub frequency: Option<f64>,
    pub alpha: f64,
    pub n: f64,
    pub v_rise: f64,
    pub v_max: f64,
    pub v_t: f64,
    pub isi_branch: bool,
    pub height: f64,
    pub region: Region,
    pub jitter: f64,
    /// Time opening (s)
    pub opening: f64,
    pub closed: bool,
}

impl Eye {
    /// Time opening normalised by the bit time, 1 - jitter/T, at least 0.
    pub fn opening_share(&self, bit_time: f64) -> f64 {
        self.opening / bit_time
    }

    /// Eye height times the normalised time opening.
    pub fn area(&self, bit_time: f64) -> f64 {
        self.height * self.opening_share(bit_time)
    }
}

/// Evaluate the closed-form eye of a link driven through Z0.
///
/// In the lumped form `alpha` is the attenuation with G' = 0, and `n` also holds the three
/// shunts' transmission.
pub fn evaluate(link: &Link, at: AttenuationFrequency, form: ShuntForm) -> Eye {
    let line = &link.line;
    let z0 = line.z0();
    let tof = line.time_of_flight(link.length);

    // attenuation and rise voltage
    let frequency = at.hertz(link.bit_time, link.rise_time);
    let lossy = match form {
        ShuntForm::Published => *line,
        ShuntForm::Lumped => Line { g: 0.0, ..*line },
    };
    let alpha = match frequency {
        Some(f) => attenuation(&lossy, 2.0 * std::f64::consts::PI * f),
        None => attenuation_limit(&lossy),
    };
    let n = match form {
        ShuntForm::Published => (-alpha * link.length).exp(),
        ShuntForm::Lumped => (-alpha * link.length).exp() * lumped_transmission(line, link.length),
    };
    let v_rise = rise_voltage(n, link.termination, z0);

    // settled level and level at T
    let v_max = ladder::vmax(line, link.length, link.termination, z0);
    let v_t = voltage_at_bit_end(v_rise, v_max, link.bit_time, link.rise_time, tof);

    // height and jitter
    let height = eye_height(v_t, v_max, link.bit_time, link.rise_time, tof);
    let jitter = jitter(v_rise, v_max, v_t, link.rise_time, tof);
    let opening = (link.bit_time - jitter).max(0.0);

    Eye {
        z0,
        time_of_flight: tof,
        frequency,
        alpha,
        n,
        v_rise,
        v_max,
        v_t,
        isi_branch: in_isi_branch(link.bit_time, link.rise_time, tof),
        height,
        region: region(v_rise, v_max, v_t),
        jitter,
        opening,
        closed: is_closed(height, v_max, opening, link.bit_time),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::f64::consts::PI;

    const PS: f64 = 1e-12;

    fn topmetal2(g: f64) -> Line {
        Line::new(7250.0, 0.5e-6, g, 90.06e-12).unwrap()
    }

    fn close(a: f64, b: f64, relative: f64) -> bool {
        (a - b).abs() <= relative * b.abs()
    }

    #[test]
    fn full_and_printed_attenuation_agree_without_conductance() {
        let line = topmetal2(0.0);
        for &f in &[1e8, 1.7e9, 3.4e10, 1e12] {
            let omega = 2.0 * PI * f;
            let full = attenuation(&line, omega);
            let printed = attenuation_printed(&line, omega);
            assert!(
                close(full, printed, 1e-9),
                "{f} Hz: {full} against {printed}"
            );
        }
    }

    #[test]
    fn distortionless_line_attenuates_by_sqrt_rg() {
        let base = topmetal2(0.0);
        let line = base.with_conductance(base.r * base.c / base.l).unwrap();
        let expected = (line.r * line.g).sqrt();
        for &f in &[1e8, 5e9, 1e11] {
            let omega = 2.0 * PI * f;
            assert!(
                close(attenuation(&line, omega), expected, 1e-9),
                "full form at {f} Hz"
            );
            let printed = attenuation_printed(&line, omega);
            assert!(
                !close(printed, expected, 1e-3),
                "printed form at {f} Hz: {printed}"
            );
        }
    }

    #[test]
    fn conductance_raises_full_attenuation() {
        let line = topmetal2(2.0);
        let omega = 2.0 * PI * 17e9;
        assert!(attenuation(&line, omega) > attenuation_printed(&line, omega));
    }

    #[test]
    fn high_frequency_limit_is_approached() {
        let line = topmetal2(1.0);
        let far = attenuation(&line, 2.0 * PI * 1e15);
        assert!(close(far, attenuation_limit(&line), 1e-6));
    }

    #[test]
    fn rise_voltage_of_matched_and_open_ends() {
        assert!(close(rise_voltage(0.8, 50.0, 50.0), 0.4, 1e-15));
        assert!(close(rise_voltage(0.8, 1e12, 50.0), 0.8, 1e-9));
    }

    #[test]
    fn jitter_hand_worked_points() {
        let (rise, tof) = (10.0 * PS, 20.0 * PS);

        // region 1: (0.8 - 0.7)/0.6 * 10 ps
        assert_eq!(region(0.6, 0.8, 0.7), Region::One);
        let one = jitter(0.6, 0.8, 0.7, rise, tof);
        assert!(
            close(one, 10.0 / 6.0 * PS, 1e-12),
            "hand-worked point of Region 1: {one:e} s"
        );

        // region 2: 0.2/0.5 * 20 ps + 0.2/0.6 * 10 ps
        assert_eq!(region(0.3, 0.8, 0.6), Region::Two);
        let two = jitter(0.3, 0.8, 0.6, rise, tof);
        assert!(
            close(two, (8.0 + 10.0 / 3.0) * PS, 1e-12),
            "hand-worked point of Region 2: {two:e} s"
        );

        // region 3: 0.1/0.6 * 40 ps
        assert_eq!(region(0.2, 0.8, 0.7), Region::Three);
        let three = jitter(0.2, 0.8, 0.7, rise, tof);
        assert!(
            close(three, 40.0 / 6.0 * PS, 1e-12),
            "hand-worked point of Region 3: {three:e} s"
        );
    }

    #[test]
    fn region_boundaries() {
        let tiny = 1e-9;

        // V_r against V_max/2
        assert_eq!(region(0.4 + tiny, 0.8, 0.7), Region::One);
        assert_eq!(region(0.4, 0.8, 0.7), Region::One);
        assert_eq!(region(0.4 - tiny, 0.8, 0.7), Region::Two);

        // V_max - V_T + V_r against V_max/2, with V_r = 0.2
        assert_eq!(region(0.2, 0.8, 0.6 - tiny), Region::Two);
        assert_eq!(region(0.2, 0.8, 0.6), Region::Two);
        assert_eq!(region(0.2, 0.8, 0.6 + tiny), Region::Three);
    }

    #[test]
    fn jitter_is_continuous_across_boundaries() {
        let (rise, tof) = (10.0 * PS, 20.0 * PS);
        let tiny = 1e-9;
        let step = |a: f64, b: f64| (a - b).abs() < 1e-6 * PS;
        assert!(step(
            jitter(0.4 + tiny, 0.8, 0.7, rise, tof),
            jitter(0.4 - tiny, 0.8, 0.7, rise, tof)
        ));
        assert!(step(
            jitter(0.2, 0.8, 0.6 - tiny, rise, tof),
            jitter(0.2, 0.8, 0.6 + tiny, rise, tof)
        ));
    }

    #[test]
    fn bit_end_voltage_around_twice_the_flight_time() {
        let (rise, tof) = (10.0 * PS, 20.0 * PS);
        let tiny = 1e-6 * PS;
        let bit = rise + 2.0 * tof;

        // below: still on the ramp and in the ISI branch
        let v_t = voltage_at_bit_end(0.3, 0.8, bit - tiny, rise, tof);
        assert!(v_t < 0.8 && v_t > 0.8 - 1e-6);
        assert!(in_isi_branch(bit - tiny, rise, tof));
        assert!(eye_height(v_t, 0.8, bit - tiny, rise, tof) < 0.8);

        // at and above: held at V_max
        assert_eq!(voltage_at_bit_end(0.3, 0.8, bit, rise, tof), 0.8);
        assert_eq!(voltage_at_bit_end(0.3, 0.8, bit + tiny, rise, tof), 0.8);
        assert!(!in_isi_branch(bit + tiny, rise, tof));
        assert_eq!(eye_height(0.8, 0.8, bit + tiny, rise, tof), 0.8);
    }

    #[test]
    fn bit_end_voltage_on_the_ramp() {
        // V_r + (V_max - V_r)(T - t_r)/(2 t_tof) = 0.3 + 0.5 * 0.25
        let v_t = voltage_at_bit_end(0.3, 0.8, 20.0 * PS, 10.0 * PS, 20.0 * PS);
        assert!(close(v_t, 0.425, 1e-12));
        assert!(close(
            eye_height(v_t, 0.8, 20.0 * PS, 10.0 * PS, 20.0 * PS),
            0.05,
            1e-9
        ));
    }

    #[test]
    fn rise_above_settled_level_is_capped() {
        let v_t = voltage_at_bit_end(0.7, 0.6, 20.0 * PS, 10.0 * PS, 20.0 * PS);
        assert_eq!(v_t, 0.6);
    }

    #[test]
    fn closure_rule_just_past_its_limits() {
        let (v_max, bit) = (0.2, 100.0 * PS);
        let edge = CLOSURE_SHARE * v_max;
        assert!(is_closed(edge * (1.0 - 1e-6), v_max, bit, bit));
        assert!(!is_closed(edge * (1.0 + 1e-6), v_max, bit, bit));

        let edge = CLOSURE_SHARE * bit;
        assert!(is_closed(v_max, v_max, edge * (1.0 - 1e-6), bit));
        assert!(!is_closed(v_max, v_max, edge * (1.0 + 1e-6), bit));
    }

    #[test]
    fn closure_follows_own_settled_level() {
        // 0.5% of the swing is open when V_max is 0.66% of it
        assert!(!is_closed(0.005, 0.0066, 1.0, 1.0));
    }

    #[test]
    fn figure_error_with_closure() {
        assert_eq!(figure_error(0.0, true, 0.0, true), 0.0);
        assert_eq!(figure_error(0.1, false, 0.0, true), f64::INFINITY);
        assert_eq!(figure_error(0.0, true, 0.1, false), f64::INFINITY);
        assert!(close(figure_error(0.12, false, 0.1, false), 0.2, 1e-12));
        assert!(close(figure_error(0.08, false, 0.1, false), 0.2, 1e-12));
    }

    #[test]
    fn bad_links_fail() {
        let line = topmetal2(0.0);
        assert!(Link::new(line, 0.0, 100.0, 100.0 * PS, 20.0 * PS).is_err());
        assert!(Link::new(line, -1e-3, 100.0, 100.0 * PS, 20.0 * PS).is_err());
        assert!(Link::new(line, 6e-3, 0.0, 100.0 * PS, 20.0 * PS).is_err());
        assert!(Link::new(line, 6e-3, 100.0, 100.0 * PS, 100.0 * PS).is_err());
        assert!(Link::new(line, 6e-3, 100.0, 100.0 * PS, 120.0 * PS).is_err());
        assert!(Link::new(line, 6e-3, 100.0, 100.0 * PS, 20.0 * PS).is_ok());
    }

    #[test]
    fn lumped_form_without_conductance_is_the_published_one() {
        let line = topmetal2(0.0);
        let link = Link::new(line, 20e-3, 200.0, 50.0 * PS, 10.0 * PS).unwrap();
        for at in [AttenuationFrequency::Edge, AttenuationFrequency::Limit] {
            let published = evaluate(&link, at, ShuntForm::Published);
            let lumped = evaluate(&link, at, ShuntForm::Lumped);
            assert_eq!(published, lumped);
        }
    }

    #[test]
    fn shunt_transmission_at_its_ends() {
        assert_eq!(shunt_transmission(0.0, 74.5), 1.0);
        assert!(close(shunt_transmission(2.0 / 74.5, 74.5), 0.5, 1e-15));

        // three shunts of G_s Z0 = 2 pass one eighth
        let line = topmetal2(0.0);
        let length = 6e-3;
        let conductance = 3.0 * 2.0 / (line.z0() * length);
        let shunted = line.with_conductance(conductance).unwrap();
        assert!(close(lumped_transmission(&shunted, length), 0.125, 1e-12));
    }

    #[test]
    fn lumped_form_loses_less_than_the_published_one() {
        // 20 mm of TopMetal2 at G' = 3 S/m: the spread shunts lose exp(-G' Z0 l/2)
        let line = topmetal2(3.0);
        let link = Link::new(line, 20e-3, 200.0, 100.0 * PS, 20.0 * PS).unwrap();
        let published = evaluate(&link, AttenuationFrequency::Limit, ShuntForm::Published);
        let lumped = evaluate(&link, AttenuationFrequency::Limit, ShuntForm::Lumped);
        let z0 = line.z0();
        let spread = (-3.0 * z0 * 20e-3 / 2.0).exp();
        let shunts = (2.0 / (2.0 + 3.0 * 20e-3 * z0 / 3.0)).powi(3);
        assert!(close(lumped.n / published.n, shunts / spread, 1e-12));
        assert!(lumped.v_rise > 1.4 * published.v_rise);
        assert_eq!(lumped.v_max, published.v_max);
    }

    #[test]
    fn shunt_forms_by_name() {
        assert_eq!(ShuntForm::parse("lumped").unwrap(), ShuntForm::Lumped);
        assert_eq!(ShuntForm::parse("published").unwrap(), ShuntForm::Published);
        assert!(ShuntForm::parse("spread").is_err());
        assert!(ShuntForm::parse("").is_err());
    }

    #[test]
    fn lossless_matched_line_has_a_clean_eye() {
        let line = Line::new(1e-9, 0.5e-6, 0.0, 90e-12).unwrap();
        let link = Link::new(line, 6e-3, line.z0(), 100.0 * PS, 20.0 * PS).unwrap();
        let eye = evaluate(&link, AttenuationFrequency::Edge, ShuntForm::Published);
        assert!(close(eye.v_rise, 0.5, 1e-6));
        assert!(close(eye.v_max, 0.5, 1e-6));
        assert!(close(eye.height, 0.5, 1e-6));
        assert!(eye.jitter.abs() < 1e-3 * PS);
        assert!(!eye.closed);
    }
}
