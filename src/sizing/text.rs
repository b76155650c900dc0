// ----------------------------------------------------------------------------
// text.rs   header keys and numeric rows of a table file
// ----------------------------------------------------------------------------

use std::collections::HashMap;

use super::SizingError;

/// A table file split into its `# key value` header lines and its rows of
/// numbers, each kept with its line number.
pub struct Text<'a> {
    source: &'a str,
    header: HashMap<&'static str, (usize, &'a str)>,
    pub rows: Vec<(usize, Vec<f64>)>,
}

impl<'a> Text<'a> {
    /// Splits `text`, refusing a repeated or missing key of `keys` and a
    /// word of a row that is no finite number.
    pub fn parse(text: &'a str, source: &'a str, keys: &[&'static str]) -> Result<Text<'a>, SizingError> {
        let mut file = Text {
            source,
            header: HashMap::new(),
            rows: Vec::new(),
        };
        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let line = raw.trim();
            if line.is_empty() {
                continue;
            }
            if let Some(comment) = line.strip_prefix('#') {
                let comment = comment.trim();
                let (key, rest) = comment.split_once(char::is_whitespace).unwrap_or((comment, ""));
                if let Some(known) = keys.iter().find(|k| **k == key) {
                    if file.header.insert(known, (number, rest.trim())).is_some() {
                        return Err(file.garbled(Some(number), format!("header key {} is given twice", key)));
                    }
                }
                continue;
            }
            let mut fields = Vec::new();
            for word in line.split_whitespace() {
                match word.parse::<f64>() {
                    Ok(value) if value.is_finite() => fields.push(value),
                    _ => return Err(file.garbled(Some(number), format!("'{}' is not a number", word))),
                }
            }
            file.rows.push((number, fields));
        }
        for key in keys {
            if !file.header.contains_key(key) {
                return Err(file.garbled(None, format!("header key {} is missing", key)));
            }
        }
        Ok(file)
    }

    pub fn garbled(&self, line: Option<usize>, reason: String) -> SizingError {
        SizingError::Garbled {
            path: self.source.to_string(),
            line,
            reason,
        }
    }

    /// Line number of a header key.
    pub fn line(&self, key: &str) -> usize {
        self.header[key].0
    }

    /// Text of a header key after the key.
    pub fn text(&self, key: &str) -> &'a str {
        self.header[key].1
    }

    pub fn word(&self, key: &str) -> Result<String, SizingError> {
        let text = self.text(key);
        match text.split_whitespace().collect::<Vec<_>>().as_slice() {
            [one] => Ok(one.to_string()),
            _ => Err(self.garbled(
                Some(self.line(key)),
                format!("{} must be one word, not '{}'", key, text),
            )),
        }
    }

    pub fn number(&self, key: &str) -> Result<f64, SizingError> {
        let text = self.text(key);
        text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| {
            self.garbled(
                Some(self.line(key)),
                format!("{} '{}' is not a number", key, text),
            )
        })
    }

    /// Device, corner, process and temperature, with the corner's name
    /// checked against its process and temperature.
    pub fn corner(&self) -> Result<(String, String, String, f64), SizingError> {
        let device = self.word("device")?;
        let corner = self.word("corner")?;
        let process = self.word("process")?;
        let temp_c = self.number("temp_c")?;
        if corner != format!("{}_{}c", process, temp_c) {
            return Err(self.garbled(
                Some(self.line("corner")),
                format!(
                    "corner {} does not match process {} at temp_c {}",
                    corner, process, temp_c
                ),
            ));
        }
        Ok((device, corner, process, temp_c))
    }
}
