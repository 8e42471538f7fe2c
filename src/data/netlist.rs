// ---------------------------------------------------------------------------
// netlist.rs: structural Verilog reader for a mapped netlist
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

/// An instance of a library cell: pin to net, one bit each.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: BTreeMap<String, String>,
}

/// One flat module as Yosys writes it with `write_verilog -noattr -noexpr`.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub module: String,
    /// port bits in declaration order, buses as `q[0]`
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

/// Words and punctuation of the source, comments dropped; an escaped
/// identifier loses its backslash and ends at white space.
fn tokens(text: &str) -> Result<Vec<(String, usize)>> {
    let mut out = Vec::new();
    let mut chars = text.char_indices().peekable();
    let mut line = 1;
    while let Some((start, c)) = chars.next() {
        match c {
            '\n' => line += 1,
            c if c.is_whitespace() => {}
            '/' if text[start..].starts_with("//") => {
                while chars.peek().is_some_and(|&(_, c)| c != '\n') {
                    chars.next();
                }
            }
            '/' if text[start..].starts_with("/*") => {
                let end = text[start + 2..].find("*/").with_context(|| format!("line {line}: comment without its end"))?;
                line += text[start..start + 2 + end].matches('\n').count();
                while chars.peek().is_some_and(|&(i, _)| i < start + end + 4) {
                    chars.next();
                }
            }
            '\\' => {
                let mut word = String::new();
                while let Some(&(_, c)) = chars.peek() {
                    if c.is_whitespace() {
                        break;
                    }
                    word.push(c);
                    chars.next();
                }
                if word.is_empty() {
                    bail!("line {line}: empty escaped name");
                }
                out.push((word, line));
            }
            c if c.is_ascii_alphanumeric() || c == '_' || c == '$' || c == '\'' => {
                let mut word = c.to_string();
                while let Some(&(_, c)) = chars.peek() {
                    if !(c.is_ascii_alphanumeric() || c == '_' || c == '$' || c == '\'') {
                        break;
                    }
                    word.push(c);
                    chars.next();
                }
                out.push((word, line));
            }
            '(' | ')' | ';' | ',' | '.' | '[' | ']' | ':' | '=' => out.push((c.to_string(), line)),
            other => bail!("line {line}: '{other}' is not read in a mapped netlist"),
        }
    }
    Ok(out)
}

struct Reader {
    tokens: Vec<(String, usize)>,
    at: usize,
}

impl Reader {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |t| t.1)
    }

    fn next(&mut self) -> Result<String> {
        let token = self.tokens.get(self.at).with_context(|| format!("line {}: unexpected end of the netlist", self.line()))?;
        self.at += 1;
        Ok(token.0.clone())
    }

    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(|t| t.0.as_str())
    }

    fn expect(&mut self, what: &str) -> Result<()> {
        let line = self.line();
        let token = self.next()?;
        if token != what {
            bail!("line {line}: '{what}' expected, found '{token}'");
        }
        Ok(())
    }

    fn number(&mut self) -> Result<i64> {
        let line = self.line();
        let token = self.next()?;
        token.parse().with_context(|| format!("line {line}: '{token}' is not a bit index"))
    }

    /// `[msb:lsb]` if present, as the bit indices from msb to lsb
    fn range(&mut self) -> Result<Option<Vec<i64>>> {
        if self.peek() != Some("[") {
            return Ok(None);
        }
        self.expect("[")?;
        let msb = self.number()?;
        self.expect(":")?;
        let lsb = self.number()?;
        self.expect("]")?;
        let bits: Vec<i64> = if msb >= lsb { (lsb..=msb).rev().collect() } else { (msb..=lsb).collect() };
        Ok(Some(bits))
    }

    /// names up to ';', each with the range's bits
    fn declaration(&mut self) -> Result<Vec<String>> {
        let range = self.range()?;
        let mut bits = Vec::new();
        loop {
            let name = self.next()?;
            match &range {
                Some(indices) => bits.extend(indices.iter().rev().map(|i| format!("{name}[{i}]"))),
                None => bits.push(name),
            }
            match self.next()?.as_str() {
                "," => continue,
                ";" => return Ok(bits),
                other => bail!("line {}: ',' or ';' expected in a declaration, found '{other}'", self.line()),
            }
        }
    }

    /// a net of one bit: `name` or `name[3]`
    fn net(&mut self) -> Result<String> {
        let line = self.line();
        let name = self.next()?;
        if name.starts_with(|c: char| c.is_ascii_digit()) {
            bail!("line {line}: constant '{name}' on a pin is not read");
        }
        if self.peek() == Some("[") {
            self.expect("[")?;
            let index = self.number()?;
            if self.peek() == Some(":") {
                bail!("line {line}: a part-select on a pin is not read");
            }
            self.expect("]")?;
            return Ok(format!("{name}[{index}]"));
        }
        Ok(name)
    }

    fn instance(&mut self, cell: String) -> Result<Instance> {
        let name = self.next()?;
        let at = format!("{cell} {name}");
        self.expect("(").with_context(|| at.clone())?;
        let mut pins = BTreeMap::new();
        loop {
            self.expect(".").with_context(|| format!("{at}: pins are connected by name"))?;
            let pin = self.next()?;
            self.expect("(")?;
            let net = self.net().with_context(|| format!("{at} pin {pin}"))?;
            self.expect(")")?;
            if pins.insert(pin.clone(), net).is_some() {
                bail!("{at}: pin {pin} connected twice");
            }
            match self.next()?.as_str() {
                "," => continue,
                ")" => break,
                other => bail!("line {}: {at}: ',' or ')' expected, found '{other}'", self.line()),
            }
        }
        self.expect(";")?;
        Ok(Instance { name, cell, pins })
    }
}

impl Netlist {
    pub fn read(path: &Path) -> Result<Netlist> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        Netlist::from_text(&text).with_context(|| path.display().to_string())
    }

    pub fn from_text(text: &str) -> Result<Netlist> {
        let mut reader = Reader { tokens: tokens(text)?, at: 0 };
        reader.expect("module")?;
        let module = reader.next()?;
        if reader.peek() == Some("(") {
            while reader.next()? != ")" {}
        }
        reader.expect(";")?;

        let mut netlist = Netlist { module, inputs: Vec::new(), outputs: Vec::new(), instances: Vec::new() };
        loop {
            let line = reader.line();
            let word = reader.next()?;
            match word.as_str() {
                "endmodule" => break,
                "input" => netlist.inputs.extend(reader.declaration()?),
                "output" => netlist.outputs.extend(reader.declaration()?),
                "wire" => {
                    reader.declaration()?;
                }
                "inout" | "assign" | "reg" | "always" | "initial" | "module" | "supply0" | "supply1" => {
                    bail!("line {line}: '{word}' is not read in a mapped netlist")
                }
                _ => {
                    let instance = reader.instance(word)?;
                    netlist.instances.push(instance);
                }
            }
        }
        if let Some(extra) = reader.peek() {
            bail!("line {}: '{extra}' after endmodule; one module a netlist", reader.line());
        }
        if netlist.instances.is_empty() {
            bail!("module {}: no instance", netlist.module);
        }
        Ok(netlist)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "/* Generated by Yosys */\n\nmodule top(a, q);\n  input a;\n  wire a;\n  output [1:0] q;\n  wire [1:0] q;\n  wire \\n$1 ;\n  // an inverter\n  inv _1_ (\n    .A(a),\n    .Y(\\n$1 )\n  );\n  buf \\u$2 (.A(\\n$1 ), .X(q[1]));\n  buf _3_ (.A(q[1]), .X(q[0]));\nendmodule\n";

    #[test]
    fn ports_instances_and_escaped_names() {
        let netlist = Netlist::from_text(NETLIST).unwrap();
        assert_eq!(netlist.module, "top");
        assert_eq!(netlist.inputs, ["a"]);
        assert_eq!(netlist.outputs, ["q[0]", "q[1]"]);
        assert_eq!(netlist.instances.len(), 3);
        assert_eq!(netlist.instances[0].pins["Y"], "n$1");
        assert_eq!(netlist.instances[1].name, "u$2");
        assert_eq!(netlist.instances[1].pins["X"], "q[1]");
    }

    #[test]
    fn what_is_not_read_fails() {
        let cases = [
            (NETLIST.replace("  wire a;\n", "  assign q[0] = a;\n"), "'assign' is not read"),
            (NETLIST.replace(".A(a),", ".A(1'b0),"), "constant"),
            (NETLIST.replace(".A(q[1]), .X", ".A(q[1:0]), .X"), "part-select"),
            (NETLIST.replace("buf _3_ (.A(q[1])", "buf _3_ (q[1]"), "connected by name"),
            (NETLIST.replace("endmodule\n", ""), "unexpected end"),
            (NETLIST.replace(".X(q[0])", ".X(q[0]), .X(a)"), "connected twice"),
            (format!("{NETLIST}module other;\nendmodule\n"), "after endmodule"),
            (NETLIST.replace("/* Generated by Yosys */", "/* Generated by Yosys"), "comment without its end"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", Netlist::from_text(&text).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }
}
