// ---------------------------------------------------------------------------
// liberty/parse.rs: nom reader for Liberty group trees
// ---------------------------------------------------------------------------

use anyhow::Result;

/// One statement inside a group, in file order.
#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    /// `name : value ;` with quotes removed from the value
    Simple { name: String, value: String },
    /// `name ( arg, "arg", ... ) ;` with quotes removed, one string an argument
    Complex { name: String, args: Vec<String> },
    Group(Group),
}

/// `kind ( args ) { items }`
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub items: Vec<Item>,
    /// 1-based line of the group's opening, for error messages
    pub line: usize,
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&str> {
        todo!("{name}")
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        todo!("{name}")
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(g) if g.kind == kind => Some(g),
            _ => None,
        })
    }
}

/// Reads a whole Liberty file (one top-level `library` group).
pub fn parse_liberty(text: &str) -> Result<Group> {
    todo!("{}", text.len())
}

/// Splits a quoted number list ("0.01, 0.02") into numbers; a garbled entry is an error.
pub fn numbers(text: &str) -> Result<Vec<f64>> {
    todo!("{text}")
}
