// ----------------------------------------------------------------------------
// library.rs   tables of a folder by device and corner
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use super::{terminal_currents, Drawn, Junction, Point, SizingError, Table, Terminal};

#[derive(Debug, Clone)]
pub struct Library {
    folder: String,
    tables: Vec<Table>,
    junctions: Vec<Junction>,
}

/// Files of a folder with one extension, sorted by name.
fn files(folder: &Path, extension: &str) -> Result<Vec<PathBuf>, SizingError> {
    let entries = std::fs::read_dir(folder).map_err(|e| SizingError::Read {
        path: folder.display().to_string(),
        reason: e.to_string(),
    })?;
    let mut paths: Vec<PathBuf> = entries
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.is_file() && p.extension().is_some_and(|x| x == extension))
        .collect();
    paths.sort();
    Ok(paths)
}

/// A file must be called {device}_{corner} after its own header, so that a
/// table copied under another corner's name is refused.
fn check_name(path: &Path, device: &str, corner: &str, extension: &str) -> Result<(), SizingError> {
    let expected = format!("{}_{}", device, corner);
    if path.file_stem().and_then(|s| s.to_str()) == Some(expected.as_str()) {
        return Ok(());
    }
    Err(SizingError::Garbled {
        path: path.display().to_string(),
        line: None,
        reason: format!(
            "the header names {} at {}, so the file must be called {}.{}",
            device, corner, expected, extension
        ),
    })
}

impl Library {
    /// Reads every .lut table of a folder, and every .jun junction table
    /// beside them. A folder without a .lut table is refused; one without
    /// junction tables only refuses junction and terminal queries.
    pub fn load(folder: &Path) -> Result<Library, SizingError> {
        let shown = folder.display().to_string();
        let paths = files(folder, "lut")?;
        if paths.is_empty() {
            return Err(SizingError::EmptyFolder { path: shown });
        }

        let mut tables = Vec::with_capacity(paths.len());
        for path in &paths {
            let table = Table::read(path)?;
            check_name(path, table.device(), table.corner(), "lut")?;
            tables.push(table);
        }
        let mut junctions = Vec::new();
        for path in &files(folder, "jun")? {
            let junction = Junction::read(path)?;
            check_name(path, junction.device(), junction.corner(), "jun")?;
            junctions.push(junction);
        }
        Ok(Library {
            folder: shown,
            tables,
            junctions,
        })
    }

    pub fn table(&self, device: &str, corner: &str) -> Result<&Table, SizingError> {
        self.tables
            .iter()
            .find(|t| t.device() == device && t.corner() == corner)
            .ok_or_else(|| SizingError::NoTable {
                kind: "table",
                folder: self.folder.clone(),
                device: device.to_string(),
                corner: corner.to_string(),
                present: self.corners(device),
            })
    }

    pub fn junction(&self, device: &str, corner: &str) -> Result<&Junction, SizingError> {
        self.junctions
            .iter()
            .find(|j| j.device() == device && j.corner() == corner)
            .ok_or_else(|| SizingError::NoTable {
                kind: "junction table",
                folder: self.folder.clone(),
                device: device.to_string(),
                corner: corner.to_string(),
                present: self
                    .junctions
                    .iter()
                    .filter(|j| j.device() == device)
                    .map(|j| j.corner().to_string())
                    .collect(),
            })
    }

    /// Drain, source and bulk currents of a drawn device at a bias point
    /// (`terminal_currents`), from the tables of its device and corner.
    pub fn terminal(
        &self,
        device: &str,
        corner: &str,
        drawn: &Drawn,
        point: &Point,
    ) -> Result<Terminal, SizingError> {
        terminal_currents(
            self.table(device, corner)?,
            self.junction(device, corner)?,
            drawn,
            point,
        )
    }

    /// Corners held for a device, in file-name order.
    pub fn corners(&self, device: &str) -> Vec<String> {
        self.tables
            .iter()
            .filter(|t| t.device() == device)
            .map(|t| t.corner().to_string())
            .collect()
    }

    pub fn tables(&self) -> &[Table] {
        &self.tables
    }

    pub fn junctions(&self) -> &[Junction] {
        &self.junctions
    }
}
