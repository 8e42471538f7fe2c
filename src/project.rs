// ---------------------------------------------------------------------------
// project.rs: netlist source, solver options and the pending list
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::kit::{self, Kit, Subcircuit};

pub const SIGNOFF_CONFIG: &str = "signoff/alcurve.toml";
pub const PENDING: &str = "signoff/pending";

/// The netlist that every deck instantiates: each cell's own Magic
/// extraction, or the kit's SPICE.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Source {
    Extracted,
    Plain,
}

impl Source {
    pub fn from_word(word: &str) -> Result<Source> {
        match word {
            "extracted" => Ok(Source::Extracted),
            "plain" => Ok(Source::Plain),
            other => bail!("netlist '{other}': neither extracted nor plain"),
        }
    }

    pub fn word(self) -> &'static str {
        match self {
            Source::Extracted => "extracted",
            Source::Plain => "plain",
        }
    }
}

/// Where `alcurve extract` writes a cell's netlist, `{cell}` its full name.
pub const EXTRACTED: &str = "build/extracted/{cell}.spice";

/// Settings shared with the sign-off configuration: the netlist that both
/// simulate and the solver options.
pub struct Settings {
    pub source: Source,
    /// the kit's SPICE, or the configuration's own plain netlist
    pub plain: PathBuf,
    /// a file a cell, `{cell}` in its path
    pub extracted: String,
    /// `.option scale` for the netlist: both are written in um
    pub scale: String,
    pub options: String,
}

impl Settings {
    /// The configuration's choice, or `choice` where one is given.
    pub fn read(root: &Path, kit: &Kit, choice: Option<Source>) -> Result<Settings> {
        let path = root.join(SIGNOFF_CONFIG);
        let text = std::fs::read_to_string(&path).with_context(|| format!("{}: cannot read", path.display()))?;
        let mut settings = Settings::from_text(&text, kit)?;
        if Path::new(&settings.extracted).is_relative() {
            settings.extracted = root.join(&settings.extracted).display().to_string();
        }
        if let Some(source) = choice {
            settings.source = source;
        }
        Ok(settings)
    }

    /// `[library] extracted` makes the extracted netlists the default;
    /// without it the decks take `[library] netlist` or the kit's SPICE.
    pub fn from_text(text: &str, kit: &Kit) -> Result<Settings> {
        let table: toml::Table = toml::from_str(text).context("signoff configuration")?;
        let options = table
            .get("spice")
            .and_then(|s| s.get("options"))
            .context("signoff configuration: [spice] options missing")?
            .as_str()
            .context("signoff configuration: [spice] options is not a string")?
            .to_string();
        let library = table.get("library");
        let kit_root = kit.root.parent().unwrap_or(Path::new("/")).display().to_string();
        let plain = match library.and_then(|l| l.get("netlist")) {
            None => kit.spice(),
            Some(value) => {
                let text = value.as_str().context("signoff configuration: [library] netlist is not a string")?;
                if text.contains('{') {
                    bail!("[library] netlist '{text}': a file a cell goes under [library] extracted");
                }
                PathBuf::from(text.replace("$PDK_ROOT", &kit_root))
            }
        };
        let (source, extracted) = match library.and_then(|l| l.get("extracted")) {
            None => (Source::Plain, EXTRACTED.to_string()),
            Some(value) => {
                let text = value.as_str().context("signoff configuration: [library] extracted is not a string")?;
                if !text.contains("{cell}") {
                    bail!("[library] extracted '{text}': no {{cell}} in the path");
                }
                (Source::Extracted, text.replace("$PDK_ROOT", &kit_root))
            }
        };
        Ok(Settings { source, plain, extracted, scale: "1.0u".to_string(), options })
    }

    /// The file that holds a cell's subcircuit under the chosen source.
    pub fn netlist_file(&self, cell: &str) -> PathBuf {
        match self.source {
            Source::Extracted => PathBuf::from(self.extracted.replace("{cell}", cell)),
            Source::Plain => self.plain.clone(),
        }
    }

    /// A cell's subcircuit from the chosen source; an extracted netlist
    /// must exist (alcurve extract writes it).
    pub fn subcircuit(&self, cell: &str) -> Result<Subcircuit> {
        let path = self.netlist_file(cell);
        let text = std::fs::read_to_string(&path).with_context(|| match self.source {
            Source::Extracted => format!("{}: no extracted netlist of {cell} (run alcurve extract)", path.display()),
            Source::Plain => format!("{}: cannot read", path.display()),
        })?;
        kit::subcircuit(&text, cell, &path.display().to_string())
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
        assert_eq!(settings.source, Source::Plain);
        assert_eq!(settings.netlist_file("c"), kit.spice());
        let own = Settings::from_text("[spice]\noptions = \"\"\n[library]\nnetlist = \"$PDK_ROOT/x.spice\"\n", &kit).unwrap();
        assert_eq!(own.netlist_file("c"), PathBuf::from("/kit/x.spice"));
    }

    #[test]
    fn netlist_words() {
        assert_eq!(Source::from_word("extracted").unwrap(), Source::Extracted);
        assert_eq!(Source::from_word("plain").unwrap(), Source::Plain);
        let error = Source::from_word("nokit").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
        assert!(Source::from_word("").is_err());
        assert!(Source::from_word("Extracted").is_err());
    }

    #[test]
    fn extracted_key_chooses_a_file_a_cell() {
        let kit = Kit { root: PathBuf::from("/kit/sky130A") };
        let text = "[spice]\noptions = \"\"\n[library]\nextracted = \"build/extracted/{cell}.spice\"\n";
        let mut settings = Settings::from_text(text, &kit).unwrap();
        assert_eq!(settings.source, Source::Extracted);
        assert_eq!(settings.netlist_file("sky130_fd_sc_hd__inv_1"), PathBuf::from("build/extracted/sky130_fd_sc_hd__inv_1.spice"));
        settings.source = Source::Plain;
        assert_eq!(settings.netlist_file("sky130_fd_sc_hd__inv_1"), kit.spice());

        // a pattern with no cell, and a plain netlist with one, are refused
        assert!(Settings::from_text("[spice]\noptions = \"\"\n[library]\nextracted = \"build/x.spice\"\n", &kit).is_err());
        assert!(Settings::from_text("[spice]\noptions = \"\"\n[library]\nnetlist = \"build/{cell}.spice\"\n", &kit).is_err());
    }

    #[test]
    fn each_source_gives_its_own_subcircuit() {
        let folder = std::env::temp_dir().join(format!("alcurve-source-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("sky130A/libs.ref/sky130_fd_sc_hd/spice")).unwrap();
        std::fs::create_dir_all(folder.join("build/extracted")).unwrap();
        let kit = Kit { root: folder.join("sky130A") };
        std::fs::write(kit.spice(), ".subckt sky130_fd_sc_hd__demo A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n").unwrap();
        let extracted = "* extracted\n.subckt sky130_fd_sc_hd__demo A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\nC0 A Y 0.1f\n.ends\n";
        std::fs::write(folder.join("build/extracted/sky130_fd_sc_hd__demo.spice"), extracted).unwrap();
        std::fs::create_dir_all(folder.join("signoff")).unwrap();
        std::fs::write(folder.join(SIGNOFF_CONFIG), "[spice]\noptions = \"\"\n[library]\nextracted = \"build/extracted/{cell}.spice\"\n").unwrap();

        let chosen = Settings::read(&folder, &kit, None).unwrap();
        assert_eq!(chosen.source, Source::Extracted);
        assert!(chosen.subcircuit("sky130_fd_sc_hd__demo").unwrap().text.contains("C0 A Y 0.1f"));
        let plain = Settings::read(&folder, &kit, Some(Source::Plain)).unwrap();
        let text = plain.subcircuit("sky130_fd_sc_hd__demo").unwrap().text;
        assert!(text.contains("w=650000u") && !text.contains("C0"));

        // a cell with no extraction fails, naming the command that writes it
        let error = format!("{:#}", chosen.subcircuit("sky130_fd_sc_hd__other").unwrap_err());
        assert!(error.contains("alcurve extract"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
