// ---------------------------------------------------------------------------
// ccomp.rs
// C_comp from the pad admittance in an AC run
// ---------------------------------------------------------------------------

use crate::cache::Vectors;
use crate::deck;
use crate::error::Result;
use crate::fail;
use crate::ngspice::binding::Values;
use crate::ngspice::Analysis;

/// The AC run of decks/ac.ctl with the driver three-stated and the pad at `bias`.
pub fn ac_analysis(name: &str, template: &str, oe_n: f64, out: f64, bias: f64, frequency: f64) -> Result<Analysis> {
    let values = deck::values(&[("oe_n", oe_n), ("out", out), ("bias", bias), ("frequency", frequency)]);
    let (alters, line) = deck::control(template, &values).map_err(|e| fail!("decks/ac.ctl: {e}"))?;
    Ok(Analysis::new(name, alters, line, &["v(pad)", "i(vsweep)"], Some(1)))
}

fn complex(vectors: &Vectors, name: &str) -> Result<(f64, f64)> {
    match vectors.get(name) {
        Some(Values::Complex(v)) if v.len() == 1 => Ok(v[0]),
        Some(Values::Complex(v)) => Err(fail!("vector {name} holds {} points, not 1", v.len())),
        Some(Values::Real(_)) => Err(fail!("vector {name} is real, not complex")),
        None => Err(fail!("vector {name} is missing")),
    }
}

/// Capacitance seen into the pad: the imaginary part of the admittance over
/// 2 pi f, with the current into the pad the negative of the source's.
pub fn capacitance(vectors: &Vectors, frequency: f64) -> Result<f64> {
    let (vr, vi) = complex(vectors, "v(pad)")?;
    let (ir, ii) = complex(vectors, "i(vsweep)")?;
    let (ir, ii) = (-ir, -ii);
    let magnitude = vr * vr + vi * vi;
    if magnitude == 0.0 {
        return Err(fail!("the pad has no AC voltage"));
    }
    let imaginary = (ii * vr - ir * vi) / magnitude;
    Ok(imaginary / (2.0 * std::f64::consts::PI * frequency))
}
