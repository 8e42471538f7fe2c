// ---------------------------------------------------------------------------
// classes.rs: arc classes of the library's cells
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, anyhow};

use crate::data::model::Cell;

/// Arc classes, one histogram each.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcClass {
    Flop,
    Clear,
    LatchData,
    LatchEnable,
    ClockGate,
    Combinational,
    /// a timed path of the counter, filled by the paths source alone
    Path,
}

pub const CLASSES: [ArcClass; 7] = [
    ArcClass::Flop,
    ArcClass::Clear,
    ArcClass::LatchData,
    ArcClass::LatchEnable,
    ArcClass::ClockGate,
    ArcClass::Combinational,
    ArcClass::Path,
];

impl ArcClass {
    pub fn name(self) -> &'static str {
        match self {
            ArcClass::Flop => "flop",
            ArcClass::Clear => "clear",
            ArcClass::LatchData => "latch-d",
            ArcClass::LatchEnable => "latch-enable",
            ArcClass::ClockGate => "clock-gate",
            ArcClass::Combinational => "combinational",
            ArcClass::Path => "path",
        }
    }
}

/// What a cell group holds that decides its arcs' classes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CellKind {
    Flop,
    Latch,
    ClockGate,
    Plain,
}

/// The class table: cell kind and timing_type to arc class, None for any
/// other combination.
pub fn class_of(kind: CellKind, timing_type: &str) -> Option<ArcClass> {
    let edge = matches!(timing_type, "rising_edge" | "falling_edge");
    let combinational = timing_type == "combinational";
    match kind {
        CellKind::Flop if edge => Some(ArcClass::Flop),
        CellKind::Flop | CellKind::Latch if matches!(timing_type, "clear" | "preset") => Some(ArcClass::Clear),
        CellKind::Latch if combinational => Some(ArcClass::LatchData),
        CellKind::Latch if edge => Some(ArcClass::LatchEnable),
        CellKind::ClockGate if combinational => Some(ArcClass::ClockGate),
        CellKind::Plain if combinational => Some(ArcClass::Combinational),
        _ => None,
    }
}

/// The kind of a cell from the storage it holds: exactly one of an ff group,
/// a latch group and clock_gating_integrated_cell, or none of them and no
/// other storage (`other_storage` names the first other found).
pub fn kind(ff: bool, latch: bool, clock_gate: bool, other_storage: Option<&str>) -> Result<CellKind, String> {
    let marks: Vec<(CellKind, &str)> = [
        (ff, CellKind::Flop, "an ff group"),
        (latch, CellKind::Latch, "a latch group"),
        (clock_gate, CellKind::ClockGate, "clock_gating_integrated_cell"),
    ]
    .into_iter()
    .filter(|(held, _, _)| *held)
    .map(|(_, kind, what)| (kind, what))
    .collect();
    match marks.as_slice() {
        [(kind, _)] => Ok(*kind),
        // storage that the table does not know is not combinational
        [] => match other_storage {
            Some(other) => Err(format!("holds {other} but no ff, latch or clock_gating_integrated_cell")),
            None => Ok(CellKind::Plain),
        },
        several => Err(format!("holds {}", several.iter().map(|(_, what)| *what).collect::<Vec<_>>().join(" and "))),
    }
}

/// The class of an arc of a library model, as the library written from it
/// gives it.
pub fn model_class(cell: &Cell, timing_type: &str) -> Result<ArcClass> {
    let other = cell.statetable.as_ref().map(|_| "statetable");
    let kind = kind(cell.ff.is_some(), cell.latch.is_some(), cell.clock_gating_integrated_cell.is_some(), other)
        .map_err(|why| anyhow!("{}: cell {why}, of no known class", cell.name))?;
    class_of(kind, timing_type)
        .with_context(|| format!("{}: timing_type {timing_type} in a cell of kind {kind:?} is of no known class", cell.name))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn class_table() {
        assert_eq!(class_of(CellKind::Flop, "rising_edge"), Some(ArcClass::Flop));
        assert_eq!(class_of(CellKind::Flop, "falling_edge"), Some(ArcClass::Flop));
        assert_eq!(class_of(CellKind::Flop, "clear"), Some(ArcClass::Clear));
        assert_eq!(class_of(CellKind::Latch, "preset"), Some(ArcClass::Clear));
        assert_eq!(class_of(CellKind::Latch, "combinational"), Some(ArcClass::LatchData));
        assert_eq!(class_of(CellKind::Latch, "falling_edge"), Some(ArcClass::LatchEnable));
        assert_eq!(class_of(CellKind::ClockGate, "combinational"), Some(ArcClass::ClockGate));
        assert_eq!(class_of(CellKind::Plain, "combinational"), Some(ArcClass::Combinational));
        assert_eq!(class_of(CellKind::Flop, "combinational"), None);
        assert_eq!(class_of(CellKind::Plain, "rising_edge"), None);
        assert_eq!(class_of(CellKind::Plain, "clear"), None);
        assert_eq!(class_of(CellKind::ClockGate, "rising_edge"), None);
        assert_eq!(class_of(CellKind::Flop, "setup_rising"), None);
    }

    #[test]
    fn model_classes_follow_the_table() {
        use crate::data::model::{Ff, Latch, Statetable};
        let bare = Cell {
            name: "nokit_cell".into(),
            area: 1.0,
            ff: None,
            latch: None,
            clock_gating_integrated_cell: None,
            statetable: None,
            test_cell: None,
            pg_pins: Vec::new(),
            pins: Vec::new(),
            cell_leakage_power: None,
            leakage_power: Vec::new(),
        };
        let ff = Ff {
            names: ["IQ".into(), "IQ_N".into()],
            clocked_on: "CLK".into(),
            next_state: "D".into(),
            clear: None,
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        };
        let latch = Latch { names: ["IQ".into(), "IQ_N".into()], enable: "!GATE_N".into(), data_in: "D".into(), clear: None, preset: None };
        let statetable = Statetable { inputs: vec!["CLK".into(), "GATE".into()], nodes: vec!["M0".into()], table: Vec::new() };

        let flop = Cell { ff: Some(ff.clone()), ..bare.clone() };
        assert_eq!(model_class(&flop, "rising_edge").unwrap(), ArcClass::Flop);
        assert_eq!(model_class(&flop, "clear").unwrap(), ArcClass::Clear);
        let gate = Cell { clock_gating_integrated_cell: Some("latch_posedge".into()), statetable: Some(statetable.clone()), ..bare.clone() };
        assert_eq!(model_class(&gate, "combinational").unwrap(), ArcClass::ClockGate);
        assert_eq!(model_class(&bare, "combinational").unwrap(), ArcClass::Combinational);

        let error = model_class(&flop, "combinational").unwrap_err().to_string();
        assert!(error.contains("of no known class"), "{error}");
        let error = model_class(&Cell { statetable: Some(statetable), ..bare.clone() }, "combinational").unwrap_err().to_string();
        assert!(error.contains("holds statetable but no ff"), "{error}");
        let error = model_class(&Cell { latch: Some(latch), ..flop }, "rising_edge").unwrap_err().to_string();
        assert!(error.contains("holds an ff group and a latch group"), "{error}");
    }
}
