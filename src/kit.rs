// ---------------------------------------------------------------------------
// kit.rs: paths into the sky130A kit, netlists and LEF areas
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

pub const LIBRARY: &str = "sky130_fd_sc_hd";

/// Corner name to model section and shipped Liberty file.
pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub liberty: &'static str,
}

pub const CORNERS: [Corner; 1] = [Corner {
    name: "tt",
    section: "tt",
    liberty: "sky130_fd_sc_hd__tt_025C_1v80.lib",
}];

pub fn corner(name: &str) -> Result<&'static Corner> {
    CORNERS
        .iter()
        .find(|c| c.name == name)
        .with_context(|| format!("corner '{name}': not one of the kit corners Alcurve knows"))
}

/// The folder that holds sky130A where PDK_ROOT is unset or empty.
pub const DEFAULT_PDK_ROOT: &str = "/opt/pdk";

/// PDK_ROOT as given, or the default where it is unset or empty.
pub fn pdk_root(value: Option<std::ffi::OsString>) -> PathBuf {
    value.filter(|v| !v.is_empty()).map_or_else(|| PathBuf::from(DEFAULT_PDK_ROOT), PathBuf::from)
}

pub struct Kit {
    pub root: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        Kit::under(&pdk_root(std::env::var_os("PDK_ROOT")))
    }

    /// The sky130A kit in `pdk_root`, which must hold it.
    pub fn under(pdk_root: &Path) -> Result<Kit> {
        let kit = Kit { root: pdk_root.join("sky130A") };
        if !kit.root.is_dir() {
            bail!("{}: no sky130A kit there (PDK_ROOT names the folder that holds sky130A, {DEFAULT_PDK_ROOT} where it is unset)", kit.root.display());
        }
        Ok(kit)
    }

    pub fn models(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }

    pub fn spice(&self) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"))
    }

    pub fn liberty(&self, corner: &Corner) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/lib/{}", corner.liberty))
    }

    pub fn lef(&self) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/lef/{LIBRARY}.lef"))
    }

    pub fn layout(&self, cell: &str) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/mag/{cell}.mag"))
    }

    pub fn magicrc(&self) -> PathBuf {
        self.root.join("libs.tech/magic/sky130A.magicrc")
    }
}

/// A cell's subcircuit as written in a SPICE file, with its port order.
#[derive(Debug, Clone)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

pub fn subcircuit(spice: &str, cell: &str, origin: &str) -> Result<Subcircuit> {
    let mut lines = spice.lines();
    let mut text = String::new();
    let mut ports = Vec::new();
    for line in lines.by_ref() {
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
            && words.next() == Some(cell)
        {
            ports = words.map(str::to_string).collect();
            text.push_str(line);
            text.push('\n');
            break;
        }
    }
    if text.is_empty() {
        bail!("{origin}: no .subckt {cell}");
    }
    for line in lines {
        text.push_str(line);
        text.push('\n');
        if line.trim_start().to_ascii_lowercase().starts_with(".ends") {
            return Ok(Subcircuit { name: cell.to_string(), ports, text });
        }
    }
    bail!("{origin}: .subckt {cell} has no .ends")
}

/// Cell area (width x height, um2) from a LEF MACRO's SIZE.
pub fn lef_area(lef: &str, cell: &str, origin: &str) -> Result<f64> {
    let mut inside = false;
    for line in lef.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().with_context(|| format!("{origin}: {cell} SIZE"))?;
                let height: f64 =
                    height.trim_end_matches(';').parse().with_context(|| format!("{origin}: {cell} SIZE"))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    bail!("{origin}: no SIZE for MACRO {cell}")
}

pub fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SPICE: &str = ".subckt other A Y\nX0 A Y x\n.ends\n.subckt sky130_fd_sc_hd__demo A B VGND Y\nX0 Y A VGND n w=1 l=1\n.ends\n";

    #[test]
    fn subcircuit_found_with_ports() {
        let sub = subcircuit(SPICE, "sky130_fd_sc_hd__demo", "t").unwrap();
        assert_eq!(sub.ports, ["A", "B", "VGND", "Y"]);
        assert!(sub.text.ends_with(".ends\n"));
        assert!(!sub.text.contains("other"));
    }

    #[test]
    fn subcircuit_missing_or_open_fails() {
        assert!(subcircuit(SPICE, "sky130_fd_sc_hd__none", "t").is_err());
        assert!(subcircuit(".subckt c A\nX0 A x\n", "c", "t").is_err());
    }

    #[test]
    fn pdk_root_defaults_where_unset_or_empty() {
        assert_eq!(pdk_root(None), Path::new(DEFAULT_PDK_ROOT));
        assert_eq!(pdk_root(Some("".into())), Path::new(DEFAULT_PDK_ROOT));
        assert_eq!(pdk_root(Some("/elsewhere/pdk".into())), Path::new("/elsewhere/pdk"));
    }

    #[test]
    fn a_missing_kit_fails_naming_its_path() {
        let folder = std::env::temp_dir().join(format!("alcurve-nokit-{}", std::process::id()));
        let error = format!("{:#}", Kit::under(&folder).err().expect("no kit there"));
        assert!(error.contains(&folder.join("sky130A").display().to_string()), "{error}");
    }

    #[test]
    fn lef_area_from_size() {
        let lef = "MACRO a\n SIZE 1.0 BY 2.0 ;\nEND a\nMACRO b\n  SIZE 9.66 BY 2.72 ;\nEND b\n";
        assert!((lef_area(lef, "b", "t").unwrap() - 9.66 * 2.72).abs() < 1e-12);
        assert!(lef_area(lef, "c", "t").is_err());
        assert!(lef_area("MACRO b\n SIZE x BY 2 ;\n", "b", "t").is_err());
    }
}
