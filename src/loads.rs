// ---------------------------------------------------------------------------
// loads.rs
// Pad holds and switched loads of decks/loads.cir
// ---------------------------------------------------------------------------

use crate::extract::iv::State;

/// How an operating point holds the pad: through the sweep switch at a
/// voltage, or into a resistor to a termination voltage. The transistor
/// session and the playback circuit share the switches of decks/loads.cir.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Hold {
    Pad { volts: f64 },
    Resistor { ohms: f64, termination: f64 },
}

/// Switch resistances of decks/loads.cir, closed and open, ohms.
pub const CLOSED: f64 = 1e-6;
pub const OPEN: f64 = 1e15;

impl Hold {
    /// Switch values of decks/op.ctl and decks/playback_op.ctl.
    pub fn values(self) -> [(&'static str, f64); 4] {
        match self {
            Hold::Pad { volts } => [("sweep", CLOSED), ("bias", volts), ("fixture", OPEN), ("termination", 0.0)],
            Hold::Resistor { ohms, termination } => {
                [("sweep", OPEN), ("bias", 0.0), ("fixture", ohms), ("termination", termination)]
            }
        }
    }
}

/// A driver state into a resistor that ends at ground or at VDDIO.
#[derive(Clone, Debug, PartialEq)]
pub struct DcLoad {
    pub state: State,
    pub ohms: f64,
    pub to_vdd: bool,
}

impl DcLoad {
    pub fn name(&self) -> String {
        format!("{}_{}ohm_to_{}", self.state.name(), self.ohms, if self.to_vdd { "vddio" } else { "gnd" })
    }

    /// Name of the operating point into this load, in the transistor
    /// session and in the playback circuit alike.
    pub fn analysis(&self) -> String {
        format!("dc_{}", self.name())
    }

    pub fn termination(&self, vdd: f64) -> f64 {
        if self.to_vdd { vdd } else { 0.0 }
    }

    pub fn hold(&self, vdd: f64) -> Hold {
        Hold::Resistor { ohms: self.ohms, termination: self.termination(vdd) }
    }
}

#[cfg(test)]
mod tests {
    use super::Hold;

    #[test]
    fn hold_values_close_one_switch() {
        assert_eq!(
            Hold::Pad { volts: 1.2 }.values(),
            [("sweep", 1e-6), ("bias", 1.2), ("fixture", 1e15), ("termination", 0.0)]
        );
        assert_eq!(
            Hold::Resistor { ohms: 25.0, termination: 3.3 }.values(),
            [("sweep", 1e15), ("bias", 0.0), ("fixture", 25.0), ("termination", 3.3)]
        );
    }
}
