// Pending list: the figures not yet met and the parts not yet built, in signoff/pending

use std::path::Path;

pub const PENDING: &str = "signoff/pending";

/// Checks that are accuracy gates: they may never stand on the list.
pub const ACCURACY_CHECKS: &[&str] = &["reference", "kit_median", "unseen", "path", "paths"];

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

#[derive(Clone, Debug, Default)]
pub struct Pending {
    pub rows: Vec<Row>,
}

impl Pending {
    pub fn load(path: &Path) -> Result<Pending, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
        Pending::parse(&text).map_err(|error| format!("{}: {}", path.display(), error))
    }

    pub fn parse(text: &str) -> Result<Pending, String> {
        let mut rows = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let (key, reason) = line
                .split_once(char::is_whitespace)
                .ok_or_else(|| format!("line {}: a row needs a key and a reason", number + 1))?;
            let reason = reason.trim();
            if reason.is_empty() {
                return Err(format!("line {}: the row {} has no reason", number + 1, key));
            }
            rows.push(Row { key: key.to_string(), reason: reason.to_string() });
        }
        Ok(Pending { rows })
    }

    /// True when a row's key, with * matching any run of characters, covers `key`.
    pub fn lists(&self, key: &str) -> bool {
        self.rows.iter().any(|row| matches(&row.key, key))
    }

    /// Rows that name an accuracy check.
    pub fn accuracy_rows(&self) -> Vec<&Row> {
        self.rows
            .iter()
            .filter(|row| {
                let head = row.key.split('/').next().unwrap_or("");
                head.split(':').any(|part| ACCURACY_CHECKS.contains(&part))
            })
            .collect()
    }
}

pub fn matches(pattern: &str, key: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == key,
        Some((head, tail)) => {
            key.starts_with(head)
                && (head.len()..=key.len()).any(|start| key.is_char_boundary(start) && matches(tail, &key[start..]))
        }
    }
}

/// Pending key of an arc that is left out of the library.
pub fn arc_key(cell: &str, corner: &str, related_pin: &str, pin: &str, timing_type: &str) -> String {
    format!("arc:{}/{}/{}/{}/{}", cell, corner, related_pin, pin, timing_type)
}

/// Pending key of an arc whose internal power is left out of the library.
pub fn power_key(cell: &str, corner: &str, related_pin: &str, pin: &str, timing_type: &str) -> String {
    format!("{}/internal_power", arc_key(cell, corner, related_pin, pin, timing_type))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_parse_and_wildcards_match() {
        println!("pending: rows, comments and wildcards");
        let pending = Pending::parse("# open items\narc:*   an arc left out\ntodo:bank   not built\n").unwrap();
        assert_eq!(pending.rows.len(), 2);
        assert!(pending.lists("arc:sky130_fd_sc_hd__dfrtp_1/tt/CLK/Q/rising_edge"));
        assert!(pending.lists("todo:bank"));
        assert!(!pending.lists("todo:bank2"));
        assert!(!pending.lists("miss:x"));
    }

    #[test]
    fn narrowed_wildcards_match_only_their_cells() {
        println!("pending: a narrowed arc row");
        let pending = Pending::parse("arc:*dlxtp_1/tt/D/*   unseen 6%\n").unwrap();
        assert!(pending.lists("arc:sky130_fd_sc_hd__dlxtp_1/tt/D/Q/combinational"));
        assert!(!pending.lists("arc:sky130_fd_sc_hd__dlxtp_1/tt/GATE/Q/rising_edge"));
    }

    #[test]
    fn accuracy_rows_are_found() {
        println!("pending: kit median, unseen and path rows are accuracy rows; others are not");
        let pending = Pending::parse(
            "uxar:reference   median 12%\nunseen:dfrtp_1   6%\nuxar:path:gclk   11%\nuxar:liberty:sky130_fd_sc_hd__dfrtp_1/tt/present   unseen 6%\ntodo:bank   not built\n",
        )
        .unwrap();
        let keys: Vec<&str> = pending.accuracy_rows().iter().map(|row| row.key.as_str()).collect();
        assert_eq!(keys, ["uxar:reference", "unseen:dfrtp_1", "uxar:path:gclk"]);
    }

    #[test]
    fn a_row_without_reason_or_a_missing_file_fails() {
        println!("pending: a bare key and a missing file fail");
        assert!(Pending::parse("todo:bank\n").is_err());
        assert!(Pending::load(Path::new("tests/cases/no_such_pending")).is_err());
    }
}
