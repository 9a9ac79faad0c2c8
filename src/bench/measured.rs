// Measured ngspice eyes

use std::path::PathBuf;

use crate::cases::Configuration;

/// Setting of the ngspice reference.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Refinement {
    /// Multiple of the segments that make one segment's delay a tenth of t_r
    pub segment_factor: usize,
    /// Maximum time steps in one bit time
    pub steps_per_bit: usize,
}

impl Refinement {
    /// Coarsest setting, where the convergence study starts
    pub const COARSEST: Refinement = Refinement {
        segment_factor: 1,
        steps_per_bit: 100,
    };

    /// Setting of the CI reference, one doubling past the coarsest
    pub const CI: Refinement = Refinement {
        segment_factor: 2,
        steps_per_bit: 200,
    };

    /// Doublings from the coarsest setting to the CI setting
    pub const CI_DOUBLINGS: usize = 1;

    /// Segments doubled and maximum step halved.
    pub fn doubled(&self) -> Refinement {
        Refinement {
            segment_factor: 2 * self.segment_factor,
            steps_per_bit: 2 * self.steps_per_bit,
        }
    }

    pub fn label(&self) -> String {
        format!(
            "{}x segments, maximum step T/{}",
            self.segment_factor, self.steps_per_bit
        )
    }
}

/// Eye figures measured on one ngspice waveform, per volt of swing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    /// Far-end DC level from `op`
    pub v_max: f64,
    pub height: f64,
    /// Sampling delay of the largest opening (s)
    pub delay: f64,
    /// Jitter (s)
    pub jitter: f64,
    /// Time opening (s)
    pub opening: f64,
    pub crossings: usize,
    pub closed: bool,
}

/// One configuration's ngspice eye.
#[derive(Debug, Clone)]
pub struct Simulated {
    pub configuration: Configuration,
    pub ngspice: Measured,
    /// DC current of the source for a driven 1, from `op` (A per volt of swing)
    pub source_current: f64,
    /// Segments per section of its session
    pub nseg: usize,
    /// ngspice log of its session
    pub log: PathBuf,
    /// ngspice run time of its session, which may hold other configurations (s)
    pub session_seconds: f64,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn refinement_doubles_both() {
        let next = Refinement::COARSEST.doubled();
        assert_eq!(next.segment_factor, 2 * Refinement::COARSEST.segment_factor);
        assert_eq!(next.steps_per_bit, 2 * Refinement::COARSEST.steps_per_bit);

        // the CI setting lies the stated doublings past the coarsest
        let mut setting = Refinement::COARSEST;
        for _ in 0..Refinement::CI_DOUBLINGS {
            setting = setting.doubled();
        }
        assert_eq!(setting, Refinement::CI);
    }
}
