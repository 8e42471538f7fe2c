// ---------------------------------------------------------------------------
// project.rs: netlist source, solver options and the pending list
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::kit::Kit;

pub const SIGNOFF_CONFIG: &str = "signoff/alcurve.toml";
pub const PENDING: &str = "signoff/pending";

/// Settings shared with the sign-off configuration: the netlist that both
/// simulate and the solver options.
pub struct Settings {
    pub netlist: PathBuf,
    /// `.option scale` for the netlist: the kit's SPICE is written in um
    pub scale: String,
    pub options: String,
}

impl Settings {
    pub fn read(root: &Path, kit: &Kit) -> Result<Settings> {
        let path = root.join(SIGNOFF_CONFIG);
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
        Settings::from_text(&text, kit)
    }

    pub fn from_text(text: &str, kit: &Kit) -> Result<Settings> {
        let table: toml::Table = toml::from_str(text).context("signoff configuration")?;
        let options = table
            .get("spice")
            .and_then(|s| s.get("options"))
            .context("signoff configuration: [spice] options missing")?
            .as_str()
            .context("signoff configuration: [spice] options is not a string")?
            .to_string();
        let netlist = match table.get("library").and_then(|l| l.get("netlist")) {
            None => kit.spice(),
            Some(value) => {
                let text = value.as_str().context("signoff configuration: [library] netlist is not a string")?;
                if text.contains('{') {
                    bail!("[library] netlist '{text}': per-cell netlists are not supported yet");
                }
                PathBuf::from(text.replace("$PDK_ROOT", &kit.root.parent().unwrap_or(Path::new("/")).display().to_string()))
            }
        };
        Ok(Settings { netlist, scale: "1.0u".to_string(), options })
    }
}

/// One row of signoff/pending: a key and its reason.
#[derive(Debug, Clone, PartialEq)]
pub struct PendingRow {
    pub key: String,
    pub reason: String,
}

pub fn read_pending(text: &str) -> Result<Vec<PendingRow>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line
            .split_once(char::is_whitespace)
            .with_context(|| format!("{PENDING} line {}: a key with no reason", number + 1))?;
        if reason.trim().is_empty() {
            bail!("{PENDING} line {}: a key with no reason", number + 1);
        }
        rows.push(PendingRow { key: key.to_string(), reason: reason.trim().to_string() });
    }
    Ok(rows)
}

/// Arc key of the pending list: arc:CELL/PIN-RELATED/EDGE
pub fn arc_key(cell: &str, arc: &str, edge: &str) -> String {
    format!("arc:{cell}/{arc}/{edge}")
}

/// Cell key of the pending list for a cell left out of the library.
pub fn cell_key(cell: &str, corner: &str) -> String {
    format!("alcurve:liberty:{cell}/{corner}/present")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pending_rows_need_reasons() {
        let rows = read_pending("# comment\n\narc:c/Q-CLK/rise  misses by 7.1 %\n").unwrap();
        assert_eq!(rows, [PendingRow { key: "arc:c/Q-CLK/rise".into(), reason: "misses by 7.1 %".into() }]);
        assert!(read_pending("arc:c/Q-CLK/rise\n").is_err());
        assert!(read_pending("arc:c/Q-CLK/rise   \n").is_err());
    }

    #[test]
    fn options_required() {
        let kit = Kit { root: PathBuf::from("/kit/sky130A") };
        assert!(Settings::from_text("[library]\ncells = []\n", &kit).is_err());
        let settings = Settings::from_text("[spice]\noptions = \"reltol=1e-4\"\n", &kit).unwrap();
        assert_eq!(settings.options, "reltol=1e-4");
        assert_eq!(settings.netlist, kit.spice());
        let own = Settings::from_text("[spice]\noptions = \"\"\n[library]\nnetlist = \"$PDK_ROOT/x.spice\"\n", &kit).unwrap();
        assert_eq!(own.netlist, PathBuf::from("/kit/x.spice"));
    }
}
