// Failures of a command

use std::fmt;

use crate::line;

#[derive(Debug)]
pub enum Failure {
    /// A value or file that can't be used
    Input(String),
    /// A simulation or measurement that failed
    Run(String),
}

impl Failure {
    /// Exit status of the command: 2 for an input fault, as for a usage fault, 1 for a failed run.
    pub fn status(&self) -> i32 {
        match self {
            Failure::Input(_) => 2,
            Failure::Run(_) => 1,
        }
    }
}

impl fmt::Display for Failure {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Failure::Input(message) | Failure::Run(message) => formatter.write_str(message),
        }
    }
}

impl std::error::Error for Failure {}

impl From<line::LineError> for Failure {
    fn from(error: line::LineError) -> Self {
        Failure::Input(error.0)
    }
}
