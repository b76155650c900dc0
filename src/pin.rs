// ----------------------------------------------------------------------------
// pin.rs   port directions and their LEF form
// ----------------------------------------------------------------------------

use lef21::{LefPinDirection, LefPinUse};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
    Power,
    Ground,
    Bias,
}

impl Direction {
    /// LEF DIRECTION and USE of the port.
    pub fn lef(self) -> (LefPinDirection, LefPinUse) {
        match self {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::Inout => (LefPinDirection::Inout, LefPinUse::Signal),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
            Direction::Bias => (LefPinDirection::Input, LefPinUse::Analog),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lef_mapping() {
        assert_eq!(Direction::Power.lef(), (LefPinDirection::Inout, LefPinUse::Power));
        assert_eq!(
            Direction::Ground.lef(),
            (LefPinDirection::Inout, LefPinUse::Ground)
        );
        assert_eq!(Direction::Bias.lef(), (LefPinDirection::Input, LefPinUse::Analog));
        assert_eq!(
            Direction::Output.lef(),
            (LefPinDirection::Output { tristate: false }, LefPinUse::Signal)
        );
    }
}
