// ----------------------------------------------------------------------------
// units.rs   lengths on the manufacturing grid, electrical units
// ----------------------------------------------------------------------------

use std::fmt;

/// Manufacturing grid of SKY130 in nanometres.
pub const GRID_NM: i64 = 5;

#[derive(Debug, Clone, PartialEq)]
pub enum UnitError {
    OffGrid { nm: f64 },
    NotFinite,
    Negative { value: f64 },
}

impl fmt::Display for UnitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            UnitError::OffGrid { nm } => {
                write!(f, "{} nm is off the {} nm manufacturing grid", nm, GRID_NM)
            }
            UnitError::NotFinite => write!(f, "value is not a finite number"),
            UnitError::Negative { value } => write!(f, "value {} must not be negative", value),
        }
    }
}

impl std::error::Error for UnitError {}

// ----------------------------------------------------------------------------
// Length
// ----------------------------------------------------------------------------

/// Length in whole nanometres, always on the 5 nm grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(i64);

impl Nm {
    pub const ZERO: Nm = Nm(0);

    /// Rejects a value off the grid; it is never rounded.
    pub fn new(nm: i64) -> Result<Nm, UnitError> {
        if nm % GRID_NM != 0 {
            return Err(UnitError::OffGrid { nm: nm as f64 });
        }
        Ok(Nm(nm))
    }

    /// Micrometres as written in a description, such as 0.42.
    pub fn from_um(um: f64) -> Result<Nm, UnitError> {
        if !um.is_finite() {
            return Err(UnitError::NotFinite);
        }
        let nm = um * 1000.0;
        let whole = nm.round();
        // A float such as 0.42 carries about 1e-13 nm of binary error.
        if (nm - whole).abs() > 1e-6 {
            return Err(UnitError::OffGrid { nm });
        }
        if whole.abs() > 1e12 {
            return Err(UnitError::NotFinite);
        }
        Nm::new(whole as i64)
    }

    pub fn nm(self) -> i64 {
        self.0
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", format_um(self.0))
    }
}

/// Micrometres with no trailing zeros, as SPICE and LEF expect.
pub fn format_um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let a = nm.abs();
    let whole = a / 1000;
    let frac = a % 1000;
    if frac == 0 {
        format!("{}{}", sign, whole)
    } else {
        let s = format!("{:03}", frac);
        format!("{}{}.{}", sign, whole, s.trim_end_matches('0'))
    }
}

/// Square micrometres from nm2, with no trailing zeros.
pub fn format_um2(nm2: i64) -> String {
    let sign = if nm2 < 0 { "-" } else { "" };
    let a = nm2.abs();
    let (whole, frac) = (a / 1_000_000, a % 1_000_000);
    if frac == 0 {
        format!("{}{}", sign, whole)
    } else {
        let s = format!("{:06}", frac);
        format!("{}{}.{}", sign, whole, s.trim_end_matches('0'))
    }
}

// ----------------------------------------------------------------------------
// Electrical units
// ----------------------------------------------------------------------------

macro_rules! quantity {
    ($name:ident, $unit:expr) => {
        #[derive(Debug, Clone, Copy, PartialEq, PartialOrd)]
        pub struct $name(f64);

        impl $name {
            pub fn new(value: f64) -> Result<$name, UnitError> {
                if !value.is_finite() {
                    return Err(UnitError::NotFinite);
                }
                Ok($name(value))
            }

            pub fn value(self) -> f64 {
                self.0
            }
        }

        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
                write!(f, "{} {}", self.0, $unit)
            }
        }
    };
}

quantity!(Ohm, "Ohm");
quantity!(Farad, "F");
quantity!(Volt, "V");
quantity!(Ampere, "A");

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid() {
        assert!(Nm::new(420).is_ok());
        assert_eq!(Nm::new(421), Err(UnitError::OffGrid { nm: 421.0 }));
        assert_eq!(Nm::from_um(0.42).unwrap().nm(), 420);
        assert!(Nm::from_um(0.421).is_err());
        assert!(Nm::from_um(0.4205).is_err());
        assert!(Nm::from_um(f64::NAN).is_err());
    }

    #[test]
    fn um_text() {
        assert_eq!(format_um(420), "0.42");
        assert_eq!(format_um(2000), "2");
        assert_eq!(format_um(-1505), "-1.505");
        assert_eq!(format_um2(700_000), "0.7");
        assert_eq!(format_um2(1_425_000), "1.425");
        assert_eq!(format_um2(3_000_000), "3");
        assert_eq!(format_um2(-525_000), "-0.525");
    }

    #[test]
    fn quantities_are_distinct() {
        let r = Ohm::new(1e3).unwrap();
        let c = Farad::new(1e-12).unwrap();
        assert_eq!(r.value(), 1e3);
        assert_eq!(c.value(), 1e-12);
        assert!(Volt::new(f64::INFINITY).is_err());
        assert!(Ampere::new(1e-6).is_ok());
    }
}
