// ----------------------------------------------------------------------------
// terminal.rs   terminal currents from channel and junction tables
// ----------------------------------------------------------------------------

use super::junction::check_drawn;
use super::{Diffusion, Junction, Point, SizingError, Table};

/// A device of one finger (nf = 1) as drawn: its width in um and the
/// diffusion on either side of its gate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drawn {
    pub width: f64,
    pub drain: Diffusion,
    pub source: Diffusion,
}

/// The currents of a device at one bias point, in A.
///
/// Every current is counted in the direction of the channel current, so
/// that each is positive in normal operation:
///
/// | Current | nfet | pfet, n-well on its gate |
/// |---|---|---|
/// | `channel` | drain to source through the channel | source to drain through the channel |
/// | `drain` | into the drain terminal | out of the drain terminal |
/// | `source` | out of the source terminal | into the source terminal |
/// | `bulk` | into the bulk terminal | out of the n-well (into the gate node) |
/// | `drain_junction`, `source_junction` | bulk into the n+ diffusion | p+ diffusion into the n-well |
///
/// A junction current is positive when the junction is forward-biased and
/// negative when it is reverse-biased. For both devices `drain` is
/// `channel - drain_junction`, `source` is `channel + source_junction` and
/// `bulk` is `drain_junction + source_junction`, so `drain + bulk` equals
/// `source`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Terminal {
    pub channel: f64,
    pub drain_junction: f64,
    pub source_junction: f64,
    pub drain: f64,
    pub source: f64,
    pub bulk: f64,
}

/// Forward biases of the drain and source junctions at a point of a table.
/// An nfet table gives them from vsb and vds (its bulk is an axis), and a
/// pfet table from vsg and vsd, because its n-well is on its gate.
fn junction_biases(table: &Table, point: &Point) -> Result<(f64, f64), SizingError> {
    let has = |axis: &str| table.axis(axis).is_some();
    let given = |axis: &str| point.get(axis).unwrap_or(f64::NAN);
    if has("vgs") && has("vds") && has("vsb") {
        let (vsb, vds) = (given("vsb"), given("vds"));
        Ok((-vsb - vds, -vsb))
    } else if has("vsg") && has("vsd") && !has("vsb") && !has("vbs") {
        let (vsg, vsd) = (given("vsg"), given("vsd"));
        Ok((vsg - vsd, vsg))
    } else {
        Err(SizingError::NoJunctionRule {
            table: table.source().to_string(),
            axes: table.axes().iter().map(|a| a.name.clone()).collect(),
        })
    }
}

/// Drain, source and bulk currents of a drawn device at a bias point of
/// its gm/ID table: the table's channel current per um times the width,
/// and the junction currents of the drawn drain and source from the
/// junction table of the same device and corner.
pub fn terminal_currents(
    table: &Table,
    junction: &Junction,
    drawn: &Drawn,
    point: &Point,
) -> Result<Terminal, SizingError> {
    if table.device() != junction.device() || table.corner() != junction.corner() {
        return Err(SizingError::Mismatch {
            table: table.source().to_string(),
            junction: junction.source().to_string(),
        });
    }
    check_drawn(drawn.width, &drawn.drain, junction.dw_um())?;
    check_drawn(drawn.width, &drawn.source, junction.dw_um())?;

    let channel = table.current_density(point)? * drawn.width;
    let (drain_vj, source_vj) = junction_biases(table, point)?;
    let drain_junction = junction.current_on(drain_vj, "vj of the drain", drawn.width, &drawn.drain)?;
    let source_junction = junction.current_on(source_vj, "vj of the source", drawn.width, &drawn.source)?;
    Ok(Terminal {
        channel,
        drain_junction,
        source_junction,
        drain: channel - drain_junction,
        source: channel + source_junction,
        bulk: drain_junction + source_junction,
    })
}
