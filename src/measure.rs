// Eye measurement of simulated waveforms

use std::fmt;
use std::fs;
use std::path::Path;

/// A waveform that can't be read or a measurement that can't be made.
#[derive(Debug, Clone, PartialEq)]
pub struct MeasureError(pub String);

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for MeasureError {}

fn fail<T>(message: impl Into<String>) -> Result<T, MeasureError> {
    Err(MeasureError(message.into()))
}

/// Sampled waveform: at least 2 finite points, time strictly increasing.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    time: Vec<f64>,
    value: Vec<f64>,
}

impl Waveform {
    /// Waveform from matching lists of times (s) and values.
    pub fn new(time: Vec<f64>, value: Vec<f64>) -> Result<Waveform, MeasureError> {
        if time.len() != value.len() {
            return fail(format!("{} times but {} values", time.len(), value.len()));
        }
        if time.len() < 2 {
            return fail(format!(
                "a waveform needs at least 2 points, got {}",
                time.len()
            ));
        }

        // check every point
        for (i, (&t, &v)) in time.iter().zip(&value).enumerate() {
            if !t.is_finite() || !v.is_finite() {
                return fail(format!(
                    "point {} is not finite: time {t}, value {v}",
                    i + 1
                ));
            }
        }
        for (i, pair) in time.windows(2).enumerate() {
            if pair[1] <= pair[0] {
                return fail(format!(
                    "time does not increase at point {}: {:e} s after {:e} s",
                    i + 2,
                    pair[1],
                    pair[0]
                ));
            }
        }

        Ok(Waveform { time, value })
    }

    /// Parses the two columns, time and value, that ngspice's `wrdata` writes for one vector.
    ///
    /// Blank lines are passed over. Line numbers in errors count from 1.
    pub fn parse_wrdata(text: &str) -> Result<Waveform, MeasureError> {
        let mut time = Vec::new();
        let mut value = Vec::new();

        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.is_empty() {
                continue;
            }

            // split and convert the fields
            if fields.len() != 2 {
                let plural = if fields.len() == 1 { "" } else { "s" };
                return fail(format!(
                    "line {number}: expected time and value, found {} field{plural} in '{}'",
                    fields.len(),
                    line.trim()
                ));
            }
            let number_in = |field: &str| match field.parse::<f64>() {
                Ok(x) if x.is_finite() => Ok(x),
                _ => fail(format!("line {number}: '{field}' is not a finite number")),
            };
            let t = number_in(fields[0])?;
            let v = number_in(fields[1])?;

            // keep time increasing
            if let Some(&previous) = time.last() {
                if t <= previous {
                    return fail(format!(
                        "line {number}: time {t:e} s does not follow {previous:e} s"
                    ));
                }
            }
            time.push(t);
            value.push(v);
        }

        if time.is_empty() {
            return fail("the waveform holds no data");
        }
        Waveform::new(time, value)
    }

    /// Reads a `wrdata` file; errors name the file.
    pub fn read_wrdata(path: &Path) -> Result<Waveform, MeasureError> {
        let named = |message: String| MeasureError(format!("{}: {message}", path.display()));
        let text = fs::read_to_string(path).map_err(|e| named(e.to_string()))?;
        Waveform::parse_wrdata(&text).map_err(|e| named(e.0))
    }

    /// Sample times (s).
    pub fn time(&self) -> &[f64] {
        &self.time
    }

    /// Sample values.
    pub fn value(&self) -> &[f64] {
        &self.value
    }

    /// Time of the first sample (s).
    pub fn start(&self) -> f64 {
        self.time[0]
    }

    /// Time of the last sample (s).
    pub fn end(&self) -> f64 {
        self.time[self.time.len() - 1]
    }

    /// Number of samples, at least 2.
    #[allow(clippy::len_without_is_empty)]
    pub fn len(&self) -> usize {
        self.time.len()
    }

    /// Value at time `t` by linear interpolation, exact at the samples.
    ///
    /// A time outside the waveform is an error: the waveform is never extrapolated.
    pub fn at(&self, t: f64) -> Result<f64, MeasureError> {
        if t.is_nan() || t < self.start() || t > self.end() {
            return fail(format!(
                "time {t:e} s is outside the waveform, {:e} s to {:e} s",
                self.start(),
                self.end()
            ));
        }

        // find the samples around t
        let after = self.time.partition_point(|&x| x <= t);
        if after == self.time.len() {
            return Ok(self.value[after - 1]);
        }
        let before = after - 1;
        if self.time[before] == t {
            return Ok(self.value[before]);
        }

        // interpolate between them
        let (t0, t1) = (self.time[before], self.time[after]);
        let (v0, v1) = (self.value[before], self.value[after]);
        Ok(v0 + (v1 - v0) * ((t - t0) / (t1 - t0)))
    }

    /// Times at or after `from` at which the waveform crosses `level`.
    ///
    /// A sample is high when its value is at or above the level. Each pair of neighbouring
    /// samples on opposite sides gives one crossing, placed by linear interpolation, so a
    /// sample exactly at the level after a low one is itself the crossing.
    pub fn crossings(&self, level: f64, from: f64) -> Vec<f64> {
        let mut found = Vec::new();
        for (t, v) in self.time.windows(2).zip(self.value.windows(2)) {
            if (v[0] >= level) == (v[1] >= level) {
                continue;
            }

            // place the crossing between the pair
            let crossing = if v[1] == level {
                t[1]
            } else {
                t[0] + (level - v[0]) / (v[1] - v[0]) * (t[1] - t[0])
            };
            if crossing >= from {
                found.push(crossing);
            }
        }
        found
    }
}

/// Vertical eye opening and the sampling delay within the bit where it is reached.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EyeHeight {
    /// Largest opening over the delays, 0 when the eye is closed at every delay
    pub height: f64,
    /// Smallest delay after the bit start (s) that gives the largest opening
    pub delay: f64,
}

/// Eye height of a bit pattern, swept over the sampling delay.
///
/// Bit `k` of `first..bits.len()` is sampled at `k * bit_time + D`, with D = j * `delay_step`
/// up to `max_delay`. The opening at one D is the lowest sample of a 1 less the highest
/// sample of a 0.
pub fn eye_height(
    wave: &Waveform,
    bits: &[bool],
    first: usize,
    bit_time: f64,
    delay_step: f64,
    max_delay: f64,
) -> Result<EyeHeight, MeasureError> {
    // check the arguments
    if !(bit_time.is_finite() && bit_time > 0.0) {
        return fail(format!("bit time must be positive, got {bit_time} s"));
    }
    if !(delay_step.is_finite() && delay_step > 0.0) {
        return fail(format!("delay step must be positive, got {delay_step} s"));
    }
    if !(max_delay.is_finite() && max_delay >= 0.0) {
        return fail(format!(
            "largest delay must be zero or positive, got {max_delay} s"
        ));
    }
    if first >= bits.len() {
        return fail(format!(
            "first measured bit {first} is past the end of {} bits",
            bits.len()
        ));
    }
    let measured = &bits[first..];
    if !measured.contains(&true) {
        return fail(format!("the measured bits from bit {first} hold no 1"));
    }
    if !measured.contains(&false) {
        return fail(format!("the measured bits from bit {first} hold no 0"));
    }

    // sweep the delay
    // The margin keeps a last delay such as 3 * 0.1 that rounds just above max_delay.
    let limit = max_delay * (1.0 + 1e-12);
    let mut best = EyeHeight {
        height: f64::NEG_INFINITY,
        delay: 0.0,
    };
    let mut j = 0usize;
    loop {
        let delay = j as f64 * delay_step;
        if delay > limit {
            break;
        }
        let opening = opening_at(wave, bits, first, bit_time, delay)?;
        if opening > best.height {
            best = EyeHeight {
                height: opening,
                delay,
            };
        }
        j += 1;
    }

    best.height = best.height.max(0.0);
    Ok(best)
}

fn opening_at(
    wave: &Waveform,
    bits: &[bool],
    first: usize,
    bit_time: f64,
    delay: f64,
) -> Result<f64, MeasureError> {
    let mut lowest_one = f64::INFINITY;
    let mut highest_zero = f64::NEG_INFINITY;
    for (i, &bit) in bits[first..].iter().enumerate() {
        let k = first + i;
        let sample = wave
            .at(k as f64 * bit_time + delay)
            .map_err(|e| MeasureError(format!("bit {k} at delay {delay:e} s: {e}")))?;
        if bit {
            lowest_one = lowest_one.min(sample);
        } else {
            highest_zero = highest_zero.max(sample);
        }
    }
    Ok(lowest_one - highest_zero)
}

/// Timing spread of threshold crossings folded into one bit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Jitter {
    /// Bit time less the time opening (s)
    pub jitter: f64,
    /// Widest gap between crossing phases, wrap-around included (s)
    pub opening: f64,
    /// Number of crossings
    pub crossings: usize,
}

/// Jitter and time opening of crossing times folded modulo the bit time.
pub fn jitter(crossings: &[f64], bit_time: f64) -> Result<Jitter, MeasureError> {
    if !(bit_time.is_finite() && bit_time > 0.0) {
        return fail(format!("bit time must be positive, got {bit_time} s"));
    }
    if crossings.is_empty() {
        return fail("no crossing of the threshold");
    }

    // fold the crossings into one bit
    let mut phases = Vec::with_capacity(crossings.len());
    for (i, &crossing) in crossings.iter().enumerate() {
        if !crossing.is_finite() {
            return fail(format!("crossing {} is not finite: {crossing}", i + 1));
        }

        // rem_euclid rounds a tiny negative time up to the bit time itself
        let phase = crossing.rem_euclid(bit_time);
        phases.push(if phase >= bit_time { 0.0 } else { phase });
    }
    phases.sort_by(f64::total_cmp);

    // find the widest gap
    // The wrap-around gap is taken as T - (last - first) so that one crossing gives T exactly.
    let spread = phases[phases.len() - 1] - phases[0];
    let mut widest = bit_time - spread;
    for pair in phases.windows(2) {
        widest = widest.max(pair[1] - pair[0]);
    }

    Ok(Jitter {
        jitter: bit_time - widest,
        opening: widest,
        crossings: crossings.len(),
    })
}

/// Frequency of an oscillation from the rising crossings of `level`.
///
/// The first `settle` periods are passed over and the next `count` are averaged, so the
/// waveform must rise through the level at least `settle + count + 1` times.
pub fn oscillation_frequency(
    waveform: &Waveform,
    level: f64,
    settle: usize,
    count: usize,
) -> Result<f64, MeasureError> {
    if count == 0 {
        return fail("a frequency needs at least one period");
    }
    let rising: Vec<f64> = waveform
        .crossings(level, waveform.start())
        .into_iter()
        .filter(|&t| {
            let after = t + 1e-6 * (waveform.end() - waveform.start()) / waveform.len() as f64;
            after <= waveform.end() && waveform.at(after).is_ok_and(|v| v >= level)
        })
        .collect();
    let needed = settle + count + 1;
    if rising.len() < needed {
        return fail(format!(
            "{} rising crossings of {level} V, but {settle} settling and {count} measured \
             periods need {needed}",
            rising.len()
        ));
    }
    let span = rising[settle + count] - rising[settle];
    Ok(count as f64 / span)
}

/// Median, the mean of the two middle values for an even count.
///
/// Infinities sort to the ends, so a median may be infinite; NaN is an error.
pub fn median(values: &[f64]) -> Result<f64, MeasureError> {
    if values.is_empty() {
        return fail("median of no values");
    }
    if let Some(i) = values.iter().position(|v| v.is_nan()) {
        return fail(format!("value {} of the median is not a number", i + 1));
    }

    // sort and take the middle
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 {
        return Ok(sorted[middle]);
    }
    let mean = (sorted[middle - 1] + sorted[middle]) / 2.0;
    if mean.is_nan() {
        return fail("the two middle values are -inf and +inf, which have no mean");
    }
    Ok(mean)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::time::Instant;

    const PS: f64 = 1e-12;
    const T: f64 = 100.0 * PS;
    const EDGE: f64 = 15.0 * PS;

    fn square_wave(period: f64, periods: usize, phase: f64) -> Waveform {
        let mut time = Vec::new();
        let mut value = Vec::new();
        let steps = 40;
        for i in 0..=periods * steps {
            let t = i as f64 * period / steps as f64;
            time.push(t);
            value.push(0.6 + 0.6 * (2.0 * std::f64::consts::PI * t / period + phase).sin());
        }
        Waveform::new(time, value).unwrap()
    }

    #[test]
    fn oscillation_of_known_period() {
        let period = 437.0 * PS;
        let wave = square_wave(period, 12, 0.3);
        let frequency = oscillation_frequency(&wave, 0.6, 2, 6).unwrap();
        assert!((frequency * period - 1.0).abs() < 1e-3, "{frequency}");
    }

    #[test]
    fn oscillation_with_too_few_crossings_fails() {
        let wave = square_wave(500.0 * PS, 5, 0.3);
        assert!(oscillation_frequency(&wave, 0.6, 1, 3).is_ok());
        let error = oscillation_frequency(&wave, 0.6, 2, 3).unwrap_err();
        assert!(error.0.contains("need 6"), "{error}");
        assert!(oscillation_frequency(&wave, 0.6, 0, 0).is_err());
        let flat = Waveform::new(vec![0.0, 1e-9], vec![0.1, 0.1]).unwrap();
        assert!(oscillation_frequency(&flat, 0.6, 0, 1).is_err());
    }

    // Holds 00, 01, 11, 10 and isolated bits of both values
    const BITS: [bool; 10] = [
        false, true, true, false, true, false, false, true, false, true,
    ];

    fn through(points: &[(f64, f64)]) -> Waveform {
        let time = points.iter().map(|p| p.0).collect();
        let value = points.iter().map(|p| p.1).collect();
        Waveform::new(time, value).unwrap()
    }

    // Level k ramps in over EDGE from k T and is held flat to (k + 1) T
    fn stepped(levels: &[f64]) -> Waveform {
        let mut points = vec![(0.0, levels[0])];
        for (k, &level) in levels.iter().enumerate() {
            points.push((k as f64 * T + EDGE, level));
            points.push(((k + 1) as f64 * T, level));
        }
        through(&points)
    }

    fn square(bits: &[bool]) -> Waveform {
        let levels: Vec<f64> = bits.iter().map(|&b| if b { 1.0 } else { 0.0 }).collect();
        stepped(&levels)
    }

    // A bit after a change reaches `rise` (a 1) or `fall` (a 0) instead of the full level
    fn with_isi(bits: &[bool], rise: f64, fall: f64) -> Waveform {
        let mut levels = Vec::new();
        for (k, &bit) in bits.iter().enumerate() {
            let previous = if k == 0 { bit } else { bits[k - 1] };
            levels.push(match (previous, bit) {
                (true, true) => 1.0,
                (false, true) => rise,
                (true, false) => fall,
                (false, false) => 0.0,
            });
        }
        stepped(&levels)
    }

    // A 1 holds `early` over 10-40 ps of its bit and `late` over 55-95 ps; a 0 holds 0
    fn two_level(bits: &[bool], early: f64, late: f64) -> Waveform {
        let mut points = Vec::new();
        for (k, &bit) in bits.iter().enumerate() {
            let start = k as f64 * T;
            let (a, b) = if bit { (early, late) } else { (0.0, 0.0) };
            points.push((start + 10.0 * PS, a));
            points.push((start + 40.0 * PS, a));
            points.push((start + 55.0 * PS, b));
            points.push((start + 95.0 * PS, b));
        }
        through(&points)
    }

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance
    }

    #[test]
    fn square_wave_opens_fully() {
        println!("measure: square wave");
        let wave = square(&BITS);

        // sample at the bit centre
        let centre = eye_height(&wave, &BITS, 0, T, 50.0 * PS, 50.0 * PS).unwrap();
        assert_eq!(centre.height, 1.0);
        assert_eq!(centre.delay, 50.0 * PS);

        // sweep the whole bit, first full opening after the edge
        let swept = eye_height(&wave, &BITS, 0, T, 10.0 * PS, 90.0 * PS).unwrap();
        assert_eq!(swept.height, 1.0);
        assert_eq!(swept.delay, 2.0 * 10.0 * PS);
    }

    #[test]
    fn square_wave_has_no_jitter() {
        let wave = square(&BITS);
        let crossings = wave.crossings(0.5, 0.0);
        assert_eq!(crossings.len(), 7);
        for c in &crossings {
            let phase = c.rem_euclid(T);
            assert!(close(phase, 7.5 * PS, 1e-9 * PS), "crossing at {c:e} s");
        }

        let measured = jitter(&crossings, T).unwrap();
        assert_eq!(measured.crossings, 7);
        assert!(close(measured.jitter, 0.0, 1e-9 * PS), "{measured:?}");
        assert!(close(measured.opening, T, 1e-9 * PS), "{measured:?}");
    }

    #[test]
    fn isi_step_lowers_height() {
        println!("measure: isi step");
        let wave = with_isi(&BITS, 0.8, 0.3);
        let eye = eye_height(&wave, &BITS, 0, T, 10.0 * PS, 90.0 * PS).unwrap();
        assert_eq!(eye.height, 0.8 - 0.3);
        assert!(close(eye.height, 0.5, 1e-15));
        assert_eq!(eye.delay, 2.0 * 10.0 * PS);
    }

    #[test]
    fn closed_eye_has_zero_height() {
        let wave = with_isi(&BITS, 0.3, 0.4);
        let eye = eye_height(&wave, &BITS, 0, T, 10.0 * PS, 90.0 * PS).unwrap();
        assert_eq!(eye.height, 0.0);

        // the least negative opening, 0.3 - 0.4, still sets the delay
        assert_eq!(eye.delay, 2.0 * 10.0 * PS);
    }

    #[test]
    fn larger_opening_at_earlier_delay() {
        let wave = two_level(&BITS, 1.0, 0.9);
        let eye = eye_height(&wave, &BITS, 1, T, 30.0 * PS, 60.0 * PS).unwrap();
        assert_eq!(eye.height, 1.0);
        assert_eq!(eye.delay, 30.0 * PS);
    }

    #[test]
    fn larger_opening_at_later_delay() {
        let wave = two_level(&BITS, 0.9, 1.0);
        let eye = eye_height(&wave, &BITS, 1, T, 30.0 * PS, 60.0 * PS).unwrap();
        assert_eq!(eye.height, 1.0);
        assert_eq!(eye.delay, 2.0 * 30.0 * PS);
    }

    #[test]
    fn last_delay_survives_rounding() {
        // 3 * 0.1 rounds above 0.3; a 1 rises as its delay, so the last delay is best
        let (step, max_delay) = (0.1, 0.3);
        assert!(3.0 * step > max_delay);
        let bits = [false, true, false, true];
        let mut points = Vec::new();
        for (k, &bit) in bits.iter().enumerate() {
            points.push((k as f64, 0.0));
            points.push((k as f64 + 0.9, if bit { 0.9 } else { 0.0 }));
        }
        let wave = through(&points);

        let eye = eye_height(&wave, &bits, 0, 1.0, step, max_delay).unwrap();
        assert_eq!(eye.delay, 3.0 * step);
        assert!(close(eye.height, 0.3, 1e-12), "{eye:?}");
    }

    #[test]
    fn long_pattern_is_fast() {
        // build a PRBS7 pattern of 300 bits
        let mut state: u8 = 0x7f;
        let mut bits = Vec::new();
        for _ in 0..300 {
            let bit = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | bit) & 0x7f;
            bits.push(bit == 1);
        }

        // hold each level over 56 points
        let mut points = vec![(0.0, if bits[0] { 1.0 } else { 0.0 })];
        for (k, &bit) in bits.iter().enumerate() {
            let level = if bit { 1.0 } else { 0.0 };
            for i in 0..56 {
                let flat = EDGE + i as f64 * (T - EDGE) / 55.0;
                points.push((k as f64 * T + flat, level));
            }
        }
        let wave = through(&points);
        assert!(wave.len() > 16_000);

        // sweep 3000 delays
        let step = T / 3000.0;
        let began = Instant::now();
        let eye = eye_height(&wave, &bits, 0, T, step, 2999.0 * step).unwrap();
        println!(
            "measure: 300 bits x 3000 delays over {} points in {:?}",
            wave.len(),
            began.elapsed()
        );
        assert_eq!(eye.height, 1.0);
        assert!(eye.delay >= EDGE - 1e-6 * PS && eye.delay <= EDGE + step * 1.5);
    }

    #[test]
    fn jitter_of_known_phases() {
        // phases 10, 12 and 30 ps: gaps 2, 18 and the wrap-around 80
        let crossings = [310.0 * PS, 12.0 * PS, 530.0 * PS, 1010.0 * PS];
        let measured = jitter(&crossings, T).unwrap();
        assert_eq!(measured.crossings, 4);
        assert!(close(measured.jitter, 20.0 * PS, 1e-9 * PS), "{measured:?}");
        assert!(
            close(measured.opening, 80.0 * PS, 1e-9 * PS),
            "{measured:?}"
        );
    }

    #[test]
    fn jitter_widest_gap_first() {
        // phases 5, 60, 70, 90 ps: gaps 55, 10, 20, wrap 15
        let crossings = [5.0 * PS, 160.0 * PS, 270.0 * PS, 390.0 * PS];
        let measured = jitter(&crossings, T).unwrap();
        assert!(close(measured.jitter, 45.0 * PS, 1e-9 * PS), "{measured:?}");
        assert!(
            close(measured.opening, 55.0 * PS, 1e-9 * PS),
            "{measured:?}"
        );
    }

    #[test]
    fn jitter_widest_gap_last() {
        // phases 10, 20, 90 ps: gaps 10, 70, wrap 20
        let crossings = [290.0 * PS, 10.0 * PS, 120.0 * PS];
        let measured = jitter(&crossings, T).unwrap();
        assert!(close(measured.jitter, 30.0 * PS, 1e-9 * PS), "{measured:?}");
        assert!(
            close(measured.opening, 70.0 * PS, 1e-9 * PS),
            "{measured:?}"
        );
    }

    #[test]
    fn jitter_of_one_crossing() {
        let measured = jitter(&[0.3], 1.0).unwrap();
        assert_eq!(measured.jitter, 0.0);
        assert_eq!(measured.opening, 1.0);
        assert_eq!(measured.crossings, 1);

        // a tiny negative time folds to phase 0, not T
        let folded = jitter(&[-1e-30, 0.5], 1.0).unwrap();
        assert_eq!(folded.opening, 0.5);
    }

    #[test]
    fn crossing_of_a_ramp() {
        let rising = through(&[(0.0, 0.0), (10.0, 1.0)]);
        assert_eq!(rising.crossings(0.25, 0.0), vec![2.5]);

        let falling = through(&[(0.0, 1.0), (10.0, 0.0)]);
        assert_eq!(falling.crossings(0.25, 0.0), vec![7.5]);

        // a level the ramp never reaches
        assert!(rising.crossings(1.5, 0.0).is_empty());
    }

    #[test]
    fn sample_at_level_counts_once() {
        let rising = through(&[(0.0, 0.0), (1.0, 0.5), (2.0, 1.0)]);
        assert_eq!(rising.crossings(0.5, 0.0), vec![1.0]);

        let falling = through(&[(0.0, 1.0), (1.0, 0.5), (2.0, 0.0)]);
        assert_eq!(falling.crossings(0.5, 0.0), vec![1.0]);
    }

    #[test]
    fn early_crossings_are_dropped() {
        let wave = square(&BITS);
        let all = wave.crossings(0.5, 0.0);
        let late = wave.crossings(0.5, 300.0 * PS);
        assert_eq!(late.len(), 6);
        assert_eq!(late, all[1..].to_vec());

        // a crossing exactly at `from` is kept
        assert_eq!(wave.crossings(0.5, all[2]), all[2..].to_vec());
    }

    #[test]
    fn interpolation() {
        let wave = through(&[(1.0, 2.0), (2.0, 4.0), (4.0, 0.0)]);
        assert_eq!(wave.start(), 1.0);
        assert_eq!(wave.end(), 4.0);
        assert_eq!(wave.len(), 3);

        // exact at the samples
        assert_eq!(wave.at(1.0).unwrap(), 2.0);
        assert_eq!(wave.at(2.0).unwrap(), 4.0);
        assert_eq!(wave.at(4.0).unwrap(), 0.0);

        // linear between them
        assert_eq!(wave.at(1.5).unwrap(), 3.0);
        assert_eq!(wave.at(3.0).unwrap(), 2.0);
        assert_eq!(wave.at(3.5).unwrap(), 1.0);

        // outside the range
        assert!(wave.at(0.999).is_err());
        assert!(wave.at(4.001).is_err());
        assert!(wave.at(f64::NAN).is_err());
    }

    #[test]
    fn parse_wrdata_columns() {
        let text = " 0.00000000e+00  0.00000000e+00 \n\n 1.65477919e-08  2.06547026e-01 \n";
        let wave = Waveform::parse_wrdata(text).unwrap();
        assert_eq!(wave.time(), &[0.0, 1.65477919e-08]);
        assert_eq!(wave.value(), &[0.0, 2.06547026e-01]);
    }

    #[test]
    fn parse_failures() {
        let error = |text: &str| Waveform::parse_wrdata(text).unwrap_err().0;
        let good = " 0.0e+00 0.0e+00\n 1.0e-12 1.0e-01\n";

        assert!(error("").contains("no data"));
        assert!(error("\n  \n").contains("no data"));

        let truncated = error(&format!("{good} 2.0e-12"));
        assert!(truncated.contains("line 3") && truncated.contains("1 field"));

        let three = error(&format!("{good} 2.0e-12 0.5 0.5\n"));
        assert!(three.contains("line 3") && three.contains("3 fields"));

        let word = error(&format!("{good} 2.0e-12 volts\n"));
        assert!(word.contains("line 3") && word.contains("volts"));

        assert!(error(&format!("{good} 2.0e-12 nan\n")).contains("line 3"));
        assert!(error(&format!("{good} inf 0.5\n")).contains("line 3"));

        let repeated = error(&format!("{good} 1.0e-12 0.5\n"));
        assert!(repeated.contains("line 3") && repeated.contains("does not follow"));
        assert!(error(&format!("{good} 0.5e-12 0.5\n")).contains("line 3"));

        assert!(error(" 0.0 0.0\n").contains("at least 2 points"));
    }

    #[test]
    fn new_failures() {
        assert!(Waveform::new(vec![0.0, 1.0], vec![0.0]).is_err());
        assert!(Waveform::new(vec![0.0], vec![0.0]).is_err());
        assert!(Waveform::new(vec![0.0, 0.0], vec![0.0, 1.0]).is_err());
        assert!(Waveform::new(vec![1.0, 0.0], vec![0.0, 1.0]).is_err());
        assert!(Waveform::new(vec![0.0, 1.0], vec![0.0, f64::NAN]).is_err());
        assert!(Waveform::new(vec![0.0, f64::INFINITY], vec![0.0, 1.0]).is_err());
    }

    #[test]
    fn read_wrdata_file() {
        let path = std::env::temp_dir().join(format!("wulex-measure-{}.data", std::process::id()));
        fs::write(&path, " 0.0e+00 0.0e+00\n 1.0e-11 5.0e-01\n").unwrap();
        let wave = Waveform::read_wrdata(&path);
        fs::remove_file(&path).unwrap();
        assert_eq!(wave.unwrap().at(0.5e-11).unwrap(), 0.25);

        // a missing file names its path
        let missing = std::env::temp_dir().join("wulex-measure-absent/far.data");
        let error = Waveform::read_wrdata(&missing).unwrap_err();
        assert!(error.0.contains("wulex-measure-absent"), "{error}");
    }

    #[test]
    fn eye_height_failures() {
        let wave = square(&BITS);

        // sample past the end of the waveform
        let past = eye_height(&wave, &BITS, 0, T, 10.0 * PS, 150.0 * PS).unwrap_err();
        assert!(past.0.contains("bit 9"), "{past}");

        // no 1 or no 0 among the measured bits
        let ones_first = [true, false, false, false];
        let flat = square(&ones_first);
        let no_one = eye_height(&flat, &ones_first, 1, T, 10.0 * PS, 50.0 * PS).unwrap_err();
        assert!(no_one.0.contains("no 1"), "{no_one}");
        let zeros_first = [false, true, true];
        let no_zero = eye_height(&wave, &zeros_first, 1, T, 10.0 * PS, 50.0 * PS).unwrap_err();
        assert!(no_zero.0.contains("no 0"), "{no_zero}");

        // bad arguments
        assert!(eye_height(&wave, &BITS, 0, 0.0, 10.0 * PS, 50.0 * PS).is_err());
        assert!(eye_height(&wave, &BITS, 0, f64::NAN, 10.0 * PS, 50.0 * PS).is_err());
        assert!(eye_height(&wave, &BITS, 0, T, 0.0, 50.0 * PS).is_err());
        assert!(eye_height(&wave, &BITS, 0, T, -PS, 50.0 * PS).is_err());
        assert!(eye_height(&wave, &BITS, 0, T, 10.0 * PS, -PS).is_err());
        assert!(eye_height(&wave, &BITS, 0, T, 10.0 * PS, f64::INFINITY).is_err());
        assert!(eye_height(&wave, &BITS, 10, T, 10.0 * PS, 50.0 * PS).is_err());
    }

    #[test]
    fn jitter_failures() {
        let none = jitter(&[], T).unwrap_err();
        assert!(none.0.contains("no crossing of the threshold"));
        assert!(jitter(&[PS], 0.0).is_err());
        assert!(jitter(&[PS], f64::INFINITY).is_err());
        assert!(jitter(&[PS, f64::NAN], T).is_err());
    }

    #[test]
    fn median_of_values() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&[7.0]).unwrap(), 7.0);

        // infinities sort last
        assert_eq!(median(&[f64::INFINITY, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(
            median(&[f64::INFINITY, f64::INFINITY, 1.0]).unwrap(),
            f64::INFINITY
        );
        assert_eq!(median(&[f64::INFINITY, 1.0]).unwrap(), f64::INFINITY);
    }

    #[test]
    fn median_failures() {
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN, 2.0]).is_err());
        assert!(median(&[f64::NEG_INFINITY, f64::INFINITY]).is_err());
    }
}
