// PRBS stimulus of the eye bench

use std::fmt::Write as _;

/// Zeros ahead of the measured bits, which settle the line at its low level.
pub const WARM_UP_BITS: usize = 32;

/// Run length on each side of an isolated bit.
pub const ISOLATION_BITS: usize = 40;

/// Seed of the PRBS7 register.
pub const PRBS7_SEED: u8 = 0x7F;

/// One period of PRBS7 from x^7 + x^6 + 1.
///
/// The register holds the last seven bits, the newest in bit 0, so each new bit is
/// a[n] = a[n - 6] xor a[n - 7]. A zero seed or one of more than seven bits fails.
pub fn prbs7(seed: u8) -> Result<Vec<bool>, String> {
    if seed == 0 || seed > 0x7F {
        return Err(format!(
            "PRBS7 seed {seed:#04x} must be a non-zero 7-bit value"
        ));
    }
    let mut register = seed;
    let mut bits = Vec::with_capacity(127);
    for _ in 0..127 {
        let bit = ((register >> 6) ^ (register >> 5)) & 1;
        register = ((register << 1) | bit) & 0x7F;
        bits.push(bit == 1);
    }
    Ok(bits)
}

/// Bits of the eye bench: warm-up zeros, PRBS7, then 0^40 1 0^40 and 1^40 0 1^40.
///
/// PRBS7 alone has runs of at most seven bits, which leave a long lossy line unsettled, so
/// the isolated bits after long runs set the eye that eq. 1 describes.
pub fn eye_pattern() -> Vec<bool> {
    let mut bits = vec![false; WARM_UP_BITS];
    bits.extend(prbs7(PRBS7_SEED).expect("the seed is a valid constant"));
    for level in [false, true] {
        bits.extend(std::iter::repeat_n(level, ISOLATION_BITS));
        bits.push(!level);
        bits.extend(std::iter::repeat_n(level, ISOLATION_BITS));
    }
    bits
}

/// Index of the isolated 1 and of the isolated 0 in `eye_pattern`.
pub fn isolated_bits() -> (usize, usize) {
    let one = WARM_UP_BITS + 127 + ISOLATION_BITS;
    let zero = one + ISOLATION_BITS + 1 + ISOLATION_BITS;
    (one, zero)
}

/// PWL corners of a pattern that starts low, as brace expressions of the deck's `tbit` and
/// `rise` parameters.
///
/// The edge into bit k runs linearly from k tbit to (k + rise) tbit, so the times follow every
/// `alterparam tbit` without a new deck.
pub fn pwl_corners(bits: &[bool]) -> String {
    let mut text = String::from("0 0");
    let mut level = false;
    for (index, &bit) in bits.iter().enumerate() {
        if bit != level {
            let _ = write!(
                text,
                " {{{index}*tbit}} {} {{({index}+rise)*tbit}} {}",
                u8::from(level),
                u8::from(bit)
            );
            level = bit;
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn longest_run(bits: &[bool], level: bool) -> usize {
        let mut longest = 0;
        let mut run = 0;
        for &bit in bits {
            run = if bit == level { run + 1 } else { 0 };
            longest = longest.max(run);
        }
        longest
    }

    #[test]
    fn prbs7_is_a_maximal_sequence() {
        let bits = prbs7(PRBS7_SEED).unwrap();
        assert_eq!(bits.len(), 127);
        assert_eq!(bits.iter().filter(|&&b| b).count(), 64);
        assert_eq!(longest_run(&bits, true), 7);
        assert_eq!(longest_run(&bits, false), 6);

        // every non-zero 7-bit window appears once around the period
        let mut seen = std::collections::HashSet::new();
        for start in 0..127 {
            let window = (0..7).fold(0u8, |word, i| {
                (word << 1) | u8::from(bits[(start + i) % 127])
            });
            assert_ne!(window, 0);
            assert!(seen.insert(window), "window {window:#04x} repeats");
        }
    }

    #[test]
    fn prbs7_follows_its_polynomial() {
        let bits = prbs7(PRBS7_SEED).unwrap();
        for n in 7..127 {
            assert_eq!(bits[n], bits[n - 6] ^ bits[n - 7], "bit {n}");
        }

        // the first bits shift in from the seed 1111111
        assert_eq!(
            &bits[..8],
            &[false, false, false, false, false, false, true, false]
        );
    }

    #[test]
    fn bad_seeds_fail() {
        assert!(prbs7(0).is_err());
        assert!(prbs7(0x80).is_err());
        assert!(prbs7(0x01).is_ok());
    }

    #[test]
    fn pattern_layout() {
        let bits = eye_pattern();
        assert_eq!(bits.len(), 32 + 127 + 81 + 81);
        assert!(bits[..WARM_UP_BITS].iter().all(|&b| !b));
        let (one, zero) = isolated_bits();
        assert!(bits[one]);
        assert!(bits[one - ISOLATION_BITS..one].iter().all(|&b| !b));
        assert!(bits[one + 1..=one + ISOLATION_BITS].iter().all(|&b| !b));
        assert!(!bits[zero]);
        assert!(bits[zero - ISOLATION_BITS..zero].iter().all(|&b| b));
        assert!(bits[zero + 1..].iter().all(|&b| b));
        assert_eq!(bits.len(), zero + ISOLATION_BITS + 1);
    }

    #[test]
    fn pwl_has_one_edge_per_change() {
        let text = pwl_corners(&[false, true, true, false]);
        assert_eq!(
            text,
            "0 0 {1*tbit} 0 {(1+rise)*tbit} 1 {3*tbit} 1 {(3+rise)*tbit} 0"
        );
        assert_eq!(pwl_corners(&[false, false]), "0 0");
    }
}
