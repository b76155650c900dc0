// ----------------------------------------------------------------------------
// mod.rs   leaf devices of the kit and their contacts
// ----------------------------------------------------------------------------

pub mod contact;
pub mod mim;
pub mod mos;
pub mod res;
pub mod tap;

use crate::units::Nm;

/// MOS flavours that the primitives draw.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Flavour {
    NfetLvt,
    PfetLvt,
}

impl Flavour {
    pub fn from_name(name: &str) -> Option<Flavour> {
        match name {
            "nfet_01v8_lvt" | "sky130_fd_pr__nfet_01v8_lvt" => Some(Flavour::NfetLvt),
            "pfet_01v8_lvt" | "sky130_fd_pr__pfet_01v8_lvt" => Some(Flavour::PfetLvt),
            _ => None,
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            Flavour::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            Flavour::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }

    pub fn is_p(self) -> bool {
        self == Flavour::PfetLvt
    }
}

/// Width bins of the kit's res_xhigh_po, in nanometres, each a model of its own.
pub const XHIGH_PO_BINS: [i64; 5] = [350, 690, 1410, 2850, 5730];

/// Model name of the res_xhigh_po bin of width w, None for a width that is no bin.
pub fn xhigh_po_model(w: Nm) -> Option<String> {
    XHIGH_PO_BINS.contains(&w.nm()).then(|| {
        format!(
            "sky130_fd_pr__res_xhigh_po_{}p{:02}",
            w.nm() / 1000,
            (w.nm() % 1000) / 10
        )
    })
}

/// Model name of the MiM capacitor between metal 3 and capm.
pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

/// Drawn junction of a MOS finger's drain and source: area in nm2 and
/// perimeter in nm. The perimeter includes the gate edge, because the kit's
/// model subtracts the gate width from it.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Diffusion {
    pub drain_area: i64,
    pub drain_perimeter: i64,
    pub source_area: i64,
    pub source_perimeter: i64,
}

/// One kit device in a subcircuit, as one instance line.
#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Mos {
        name: String,
        flavour: Flavour,
        d: String,
        g: String,
        s: String,
        b: String,
        w: Nm,
        l: Nm,
        /// None leaves the junctions out of the netlist.
        diffusion: Option<Diffusion>,
    },
    /// res_xhigh_po of one width bin between a and b over the body net,
    /// l being the length between the contact heads.
    Res {
        name: String,
        w: Nm,
        a: String,
        b: String,
        body: String,
        l: Nm,
    },
    /// cap_mim_m3_1 with the top plate (capm) first.
    Cap {
        name: String,
        top: String,
        bottom: String,
        w: Nm,
        l: Nm,
    },
}

impl Element {
    /// MOS element on drain, gate, source and body nets.
    pub fn mos(name: impl Into<String>, flavour: Flavour, nets: [&str; 4], w: Nm, l: Nm) -> Element {
        let [d, g, s, b] = nets.map(String::from);
        Element::Mos {
            name: name.into(),
            flavour,
            d,
            g,
            s,
            b,
            w,
            l,
            diffusion: None,
        }
    }

    /// The same MOS element with its drawn junctions.
    pub fn with_diffusion(mut self, junction: Diffusion) -> Element {
        if let Element::Mos { diffusion, .. } = &mut self {
            *diffusion = Some(junction);
        }
        self
    }

    pub fn name(&self) -> &str {
        match self {
            Element::Mos { name, .. } | Element::Res { name, .. } | Element::Cap { name, .. } => name,
        }
    }

    /// The same element under a new name, every net mapped.
    pub fn renamed(&self, name: &str, net: impl Fn(&str) -> String) -> Element {
        let mut e = self.clone();
        match &mut e {
            Element::Mos {
                name: n, d, g, s, b, ..
            } => {
                *n = name.to_string();
                for t in [d, g, s, b] {
                    *t = net(t);
                }
            }
            Element::Res {
                name: n, a, b, body, ..
            } => {
                *n = name.to_string();
                for t in [a, b, body] {
                    *t = net(t);
                }
            }
            Element::Cap {
                name: n, top, bottom, ..
            } => {
                *n = name.to_string();
                for t in [top, bottom] {
                    *t = net(t);
                }
            }
        }
        e
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn xhigh_po_bins() {
        let model = |nm: i64| xhigh_po_model(Nm::new(nm).unwrap());
        assert_eq!(model(350).as_deref(), Some("sky130_fd_pr__res_xhigh_po_0p35"));
        assert_eq!(model(5730).as_deref(), Some("sky130_fd_pr__res_xhigh_po_5p73"));
        assert_eq!(model(1410).as_deref(), Some("sky130_fd_pr__res_xhigh_po_1p41"));
        assert_eq!(model(1000), None);
        assert_eq!(model(355), None);
    }

    #[test]
    fn renamed_maps_every_net() {
        let r = Element::Res {
            name: "XA1".into(),
            w: Nm::new(350).unwrap(),
            a: "A1".into(),
            b: "N1".into(),
            body: "B".into(),
            l: Nm::new(10_000).unwrap(),
        };
        let m = r.renamed("XA1_2", |n| format!("{}_2", n));
        assert!(matches!(m, Element::Res { ref name, ref a, ref b, ref body, .. }
            if name == "XA1_2" && a == "A1_2" && b == "N1_2" && body == "B_2"));
    }
}
