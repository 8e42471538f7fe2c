// ---------------------------------------------------------------------------
// logic.rs: Liberty boolean functions and when conditions
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, bail};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{char, multispace0};
use nom::combinator::{all_consuming, map, opt, peek, value};
use nom::multi::{many0, many0_count};
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Vec<Expr>),
    Or(Vec<Expr>),
    Xor(Vec<Expr>),
}

impl Expr {
    /// Liberty's precedence: inversion, then XOR, then AND (`&`, `*` or a
    /// space), then OR (`|`, `+`).
    pub fn parse(text: &str) -> Result<Expr> {
        match all_consuming(delimited(multispace0, or_term, multispace0)).parse(text) {
            Ok((_, expr)) => Ok(expr),
            Err(_) => bail!("function '{text}': not a Liberty boolean expression"),
        }
    }

    pub fn pins(&self) -> BTreeSet<String> {
        let mut pins = BTreeSet::new();
        self.collect_pins(&mut pins);
        pins
    }

    fn collect_pins(&self, pins: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(name) => {
                pins.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect_pins(pins),
            Expr::And(terms) | Expr::Or(terms) | Expr::Xor(terms) => terms.iter().for_each(|t| t.collect_pins(pins)),
        }
    }

    /// The value at `levels`; a pin without a level is an error.
    pub fn eval(&self, levels: &BTreeMap<String, u8>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(v) => *v,
            Expr::Pin(name) => *levels.get(name).with_context(|| format!("no level for {name}"))? != 0,
            Expr::Not(inner) => !inner.eval(levels)?,
            Expr::And(terms) => {
                let mut all = true;
                for term in terms {
                    all &= term.eval(levels)?;
                }
                all
            }
            Expr::Or(terms) => {
                let mut any = false;
                for term in terms {
                    any |= term.eval(levels)?;
                }
                any
            }
            Expr::Xor(terms) => {
                let mut odd = false;
                for term in terms {
                    odd ^= term.eval(levels)?;
                }
                odd
            }
        })
    }
}

// ---------------------------------------------------------------------------
// Verilog
// ---------------------------------------------------------------------------

/// Reserved words of IEEE 1364-2005, which no net of a model can take.
const VERILOG_KEYWORDS: &[&str] = &[
    "always", "and", "assign", "automatic", "begin", "buf", "bufif0", "bufif1", "case", "casex", "casez", "cell", "cmos", "config",
    "deassign", "default", "defparam", "design", "disable", "edge", "else", "end", "endcase", "endconfig", "endfunction",
    "endgenerate", "endmodule", "endprimitive", "endspecify", "endtable", "endtask", "event", "for", "force", "forever", "fork",
    "function", "generate", "genvar", "highz0", "highz1", "if", "ifnone", "incdir", "include", "initial", "inout", "input",
    "instance", "integer", "join", "large", "liblist", "library", "localparam", "macromodule", "medium", "module", "nand",
    "negedge", "nmos", "nor", "noshowcancelled", "not", "notif0", "notif1", "or", "output", "parameter", "pmos", "posedge",
    "primitive", "pull0", "pull1", "pulldown", "pullup", "pulsestyle_ondetect", "pulsestyle_onevent", "rcmos", "real",
    "realtime", "reg", "release", "repeat", "rnmos", "rpmos", "rtran", "rtranif0", "rtranif1", "scalared", "showcancelled",
    "signed", "small", "specify", "specparam", "strong0", "strong1", "supply0", "supply1", "table", "task", "time", "tran",
    "tranif0", "tranif1", "tri", "tri0", "tri1", "triand", "trior", "trireg", "unsigned", "use", "uwire", "vectored", "wait",
    "wand", "weak0", "weak1", "while", "wire", "wor", "xnor", "xor",
];

/// A name that a Verilog model can use as it is, or an error naming it.
pub fn verilog_name(name: &str) -> Result<&str> {
    let plain = name.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !plain || VERILOG_KEYWORDS.contains(&name) {
        bail!("'{name}' is not a plain Verilog identifier");
    }
    Ok(name)
}

impl Expr {
    /// The expression in Verilog's bitwise operators. Verilog binds `&`
    /// tighter than `^`, the reverse of Liberty, so every compound operand
    /// is put in parentheses.
    pub fn verilog(&self) -> Result<String> {
        let joined = |terms: &[Expr], operator: &str| -> Result<String> { Ok(terms.iter().map(Expr::verilog_operand).collect::<Result<Vec<_>>>()?.join(operator)) };
        Ok(match self {
            Expr::Constant(false) => "1'b0".to_string(),
            Expr::Constant(true) => "1'b1".to_string(),
            Expr::Pin(name) => verilog_name(name)?.to_string(),
            Expr::Not(inner) => format!("~{}", inner.verilog_operand()?),
            Expr::And(terms) => joined(terms, " & ")?,
            Expr::Or(terms) => joined(terms, " | ")?,
            Expr::Xor(terms) => joined(terms, " ^ ")?,
        })
    }

    fn verilog_operand(&self) -> Result<String> {
        match self {
            Expr::And(_) | Expr::Or(_) | Expr::Xor(_) => Ok(format!("({})", self.verilog()?)),
            _ => self.verilog(),
        }
    }

    /// The inverse, without a double inversion.
    pub fn negated(&self) -> Expr {
        match self {
            Expr::Not(inner) => (**inner).clone(),
            other => Expr::Not(Box::new(other.clone())),
        }
    }
}

// ---------------------------------------------------------------------------
// parser
// ---------------------------------------------------------------------------

fn space(input: &str) -> IResult<&str, &str> {
    multispace0(input)
}

fn pin_name(input: &str) -> IResult<&str, Expr> {
    map(take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'), |name: &str| match name {
        "0" => Expr::Constant(false),
        "1" => Expr::Constant(true),
        _ => Expr::Pin(name.to_string()),
    })
    .parse(input)
}

fn atom(input: &str) -> IResult<&str, Expr> {
    preceded(space, alt((delimited(char('('), or_term, preceded(space, char(')'))), pin_name))).parse(input)
}

fn unary(input: &str) -> IResult<&str, Expr> {
    let (input, inversions) = many0_count(preceded(space, char('!'))).parse(input)?;
    let (input, inner) = atom(input)?;
    let (input, primes) = many0_count(preceded(space, char('\''))).parse(input)?;
    let mut expr = inner;
    for _ in 0..(inversions + primes) {
        expr = Expr::Not(Box::new(expr));
    }
    Ok((input, expr))
}

fn xor_term(input: &str) -> IResult<&str, Expr> {
    let (input, first) = unary(input)?;
    let (input, rest) = many0(preceded((space, char('^')), unary)).parse(input)?;
    Ok((input, join(first, rest, Expr::Xor)))
}

/// `&` or `*`, or a space followed by another operand
fn and_operator(input: &str) -> IResult<&str, ()> {
    alt((value((), (space, alt((tag("&"), tag("*"))))), value((), peek((space, alt((tag("!"), tag("("), take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_')))))))).parse(input)
}

fn and_term(input: &str) -> IResult<&str, Expr> {
    let (input, first) = xor_term(input)?;
    let (input, rest) = many0(preceded(and_operator, xor_term)).parse(input)?;
    Ok((input, join(first, rest, Expr::And)))
}

fn or_term(input: &str) -> IResult<&str, Expr> {
    let (input, first) = and_term(input)?;
    let (input, rest) = many0(preceded((space, alt((char('|'), char('+')))), and_term)).parse(input)?;
    let (input, _) = opt(space).parse(input)?;
    Ok((input, join(first, rest, Expr::Or)))
}

fn join(first: Expr, rest: Vec<Expr>, make: fn(Vec<Expr>) -> Expr) -> Expr {
    if rest.is_empty() {
        first
    } else {
        make(std::iter::once(first).chain(rest).collect())
    }
}

// ---------------------------------------------------------------------------
// when conditions
// ---------------------------------------------------------------------------

/// A `when` that is a conjunction of input literals: each pin and its level.
pub fn condition(when: &str) -> Result<BTreeMap<String, u8>> {
    let expr = Expr::parse(when)?;
    let terms = match expr {
        Expr::And(terms) => terms,
        other => vec![other],
    };
    let mut levels = BTreeMap::new();
    for term in terms {
        let (pin, level) = match term {
            Expr::Pin(pin) => (pin, 1),
            Expr::Not(inner) => match *inner {
                Expr::Pin(pin) => (pin, 0),
                _ => bail!("when '{when}': not a conjunction of pins and inverted pins"),
            },
            _ => bail!("when '{when}': not a conjunction of pins and inverted pins"),
        };
        if levels.insert(pin.clone(), level).is_some() {
            bail!("when '{when}': {pin} named twice");
        }
    }
    Ok(levels)
}

/// The same condition in SDF's form, `B == 1'b0 && C == 1'b1`.
pub fn sdf_condition(levels: &BTreeMap<String, u8>) -> String {
    levels.iter().map(|(pin, level)| format!("{pin} == 1'b{level}")).collect::<Vec<_>>().join(" && ")
}

/// An `sdf_cond` in the form above, read back to pins and levels.
pub fn read_sdf_condition(text: &str) -> Result<BTreeMap<String, u8>> {
    let mut levels = BTreeMap::new();
    for term in text.split("&&") {
        let parsed = term.trim().split_once("==").and_then(|(pin, level)| {
            let level = match level.trim() {
                "1'b0" => 0,
                "1'b1" => 1,
                _ => return None,
            };
            let pin = pin.trim();
            (!pin.is_empty() && pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')).then(|| (pin.to_string(), level))
        });
        let Some((pin, level)) = parsed else {
            bail!("sdf_cond '{text}': expected PIN == 1'b0 or 1'b1, joined by &&");
        };
        if levels.insert(pin.clone(), level).is_some() {
            bail!("sdf_cond '{text}': {pin} named twice");
        }
    }
    Ok(levels)
}

/// Short label of a condition for run and file names: `B0`, `A1B0`.
pub fn condition_label(levels: &BTreeMap<String, u8>) -> String {
    levels.iter().map(|(pin, level)| format!("{pin}{level}")).collect()
}

// ---------------------------------------------------------------------------
// unateness
// ---------------------------------------------------------------------------

/// How an output moves when `related` rises, over every vector of the other
/// `inputs` that `fixed` allows.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Moves {
    pub up: bool,
    pub down: bool,
}

pub fn moves(function: &Expr, inputs: &[String], related: &str, fixed: &BTreeMap<String, u8>) -> Result<Moves> {
    let free: Vec<&String> = inputs.iter().filter(|p| *p != related && !fixed.contains_key(*p)).collect();
    if free.len() > 16 {
        bail!("{} free inputs: too many to enumerate", free.len());
    }
    let mut result = Moves { up: false, down: false };
    for vector in 0..(1u32 << free.len()) {
        let mut levels = fixed.clone();
        for (k, pin) in free.iter().enumerate() {
            levels.insert(pin.to_string(), ((vector >> k) & 1) as u8);
        }
        levels.insert(related.to_string(), 0);
        let low = function.eval(&levels)?;
        levels.insert(related.to_string(), 1);
        let high = function.eval(&levels)?;
        result.up |= !low && high;
        result.down |= low && !high;
    }
    Ok(result)
}

/// The timing_sense that the function gives the arc under `fixed`, or an
/// error where the output does not move with `related` there.
pub fn sense(function: &Expr, inputs: &[String], related: &str, fixed: &BTreeMap<String, u8>) -> Result<&'static str> {
    let moves = moves(function, inputs, related, fixed)?;
    Ok(match (moves.up, moves.down) {
        (true, false) => "positive_unate",
        (false, true) => "negative_unate",
        (true, true) => "non_unate",
        (false, false) => bail!("the output does not move with {related}"),
    })
}

// ---------------------------------------------------------------------------
// arcs against their cell's function
// ---------------------------------------------------------------------------

/// The levels that an arc's `when` fixes: a conjunction of inputs other than
/// the related pin, with an sdf_cond of the same condition beside it.
pub fn arc_condition(inputs: &[String], related: &str, when: Option<&str>, sdf_cond: Option<&str>) -> Result<BTreeMap<String, u8>> {
    let Some(when) = when else {
        if sdf_cond.is_some() {
            bail!("sdf_cond without when");
        }
        return Ok(BTreeMap::new());
    };
    let levels = condition(when)?;
    if let Some(pin) = levels.keys().find(|p| !inputs.contains(p) || *p == related) {
        bail!("when '{when}' names {pin}, not another input of the cell");
    }
    let sdf_cond = sdf_cond.with_context(|| format!("when '{when}' without sdf_cond"))?;
    if read_sdf_condition(sdf_cond)? != levels {
        bail!("sdf_cond '{sdf_cond}' is not the condition of when '{when}'");
    }
    Ok(levels)
}

/// Refuses a combinational arc whose timing_sense is not the one that the
/// output's function gives under `fixed`, or that the function does not
/// allow there at all.
pub fn check_sense(function: &str, inputs: &[String], related: &str, fixed: &BTreeMap<String, u8>, timing_sense: &str) -> Result<()> {
    let expr = Expr::parse(function)?;
    if let Some(pin) = expr.pins().into_iter().find(|p| !inputs.contains(p)) {
        bail!("function '{function}' names {pin}, not an input");
    }
    let given = sense(&expr, inputs, related, fixed).with_context(|| match fixed.is_empty() {
        true => format!("'{function}' allows no arc from {related}"),
        false => format!("'{function}' allows no arc from {related} when {}", condition_label(fixed)),
    })?;
    if given != timing_sense {
        bail!("timing_sense {timing_sense}, but '{function}' makes it {given}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, u8)]) -> BTreeMap<String, u8> {
        pairs.iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    fn inputs(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    #[test]
    fn kit_forms_parse_and_evaluate() {
        let xor = Expr::parse("(A&!B) | (!A&B)").unwrap();
        let nand = Expr::parse("!(A&B)").unwrap();
        let nor = Expr::parse("(!A&!B)").unwrap();
        let spaced = Expr::parse("A B'").unwrap();
        for a in 0..2 {
            for b in 0..2 {
                let at = levels(&[("A", a), ("B", b)]);
                assert_eq!(xor.eval(&at).unwrap(), a != b);
                assert_eq!(nand.eval(&at).unwrap(), !(a == 1 && b == 1));
                assert_eq!(nor.eval(&at).unwrap(), a == 0 && b == 0);
                assert_eq!(spaced.eval(&at).unwrap(), a == 1 && b == 0);
            }
        }
        assert_eq!(Expr::parse("CLK & M0").unwrap().pins(), BTreeSet::from(["CLK".to_string(), "M0".to_string()]));
    }

    #[test]
    fn xor_binds_tighter_than_and_and_and_than_or() {
        let expr = Expr::parse("A | B & C ^ D").unwrap();
        let expected = Expr::Or(vec![
            Expr::Pin("A".into()),
            Expr::And(vec![Expr::Pin("B".into()), Expr::Xor(vec![Expr::Pin("C".into()), Expr::Pin("D".into())])]),
        ]);
        assert_eq!(expr, expected);
        assert!(Expr::parse("A + B * C").is_ok());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "A &", "(A | B", "A | | B", "A # B", "!"] {
            assert!(Expr::parse(text).is_err(), "{text}");
        }
        let error = Expr::parse("A & B").unwrap().eval(&levels(&[("A", 1)])).unwrap_err().to_string();
        assert!(error.contains("no level for B"), "{error}");
    }

    fn verilog(text: &str) -> String {
        Expr::parse(text).unwrap().verilog().unwrap()
    }

    #[test]
    fn verilog_keeps_liberty_precedence() {
        // Liberty: XOR before AND before OR; Verilog would take & before ^
        assert_eq!(verilog("A | B & C ^ D"), "A | (B & (C ^ D))");
        assert_eq!(verilog("A ^ B & C"), "(A ^ B) & C");
        assert_eq!(verilog("(A | B) & C"), "(A | B) & C");
        assert_eq!(verilog("(A&!B) | (!A&B)"), "(A & ~B) | (~A & B)");
        assert_eq!(verilog("(D&DE) | (IQ&!DE)"), "(D & DE) | (IQ & ~DE)");
    }

    #[test]
    fn verilog_operators_of_every_liberty_form() {
        assert_eq!(verilog("!A"), "~A");
        assert_eq!(verilog("A'"), "~A");
        assert_eq!(verilog("!(A&B)"), "~(A & B)");
        assert_eq!(verilog("(A+B)'"), "~(A | B)");
        assert_eq!(verilog("!!A"), "~~A");
        assert_eq!(verilog("A&B"), "A & B");
        assert_eq!(verilog("A*B"), "A & B");
        assert_eq!(verilog("A B'"), "A & ~B");
        assert_eq!(verilog("A|B"), "A | B");
        assert_eq!(verilog("A+B"), "A | B");
        assert_eq!(verilog("A^B^C"), "A ^ B ^ C");
        assert_eq!(verilog("0"), "1'b0");
        assert_eq!(verilog("1"), "1'b1");
        assert_eq!(verilog("A & 1 | 0"), "(A & 1'b1) | 1'b0");
        assert_eq!(verilog("CLK & M0"), "CLK & M0");
    }

    #[test]
    fn verilog_refuses_names_it_cannot_write() {
        for (text, name) in [("2A & B", "2A"), ("A | wire", "wire"), ("!module", "module")] {
            let error = Expr::parse(text).unwrap().verilog().unwrap_err().to_string();
            assert!(error.contains(&format!("'{name}' is not a plain Verilog identifier")), "{text}: {error}");
        }
        assert!(verilog_name("RESET_B").is_ok());
        assert!(verilog_name("_n1").is_ok());
        assert!(verilog_name("").is_err());
    }

    #[test]
    fn negation_drops_a_double_inversion() {
        assert_eq!(Expr::parse("!RESET_B").unwrap().negated(), Expr::Pin("RESET_B".into()));
        assert_eq!(Expr::parse("SET").unwrap().negated().verilog().unwrap(), "~SET");
        assert_eq!(Expr::parse("A&B").unwrap().negated().verilog().unwrap(), "~(A & B)");
    }

    #[test]
    fn conditions_read_to_levels_and_labels() {
        assert_eq!(condition("!B").unwrap(), levels(&[("B", 0)]));
        assert_eq!(condition("A & !B").unwrap(), levels(&[("A", 1), ("B", 0)]));
        assert_eq!(condition_label(&condition("A&!B").unwrap()), "A1B0");
        assert_eq!(sdf_condition(&condition("!B").unwrap()), "B == 1'b0");
        assert_eq!(read_sdf_condition("A == 1'b1 && B == 1'b0").unwrap(), levels(&[("A", 1), ("B", 0)]));
        for bad in ["A | B", "!(A&B)", "A & !A", "A ^ B"] {
            assert!(condition(bad).is_err(), "{bad}");
        }
        for bad in ["B = 1'b0", "B == 0", "B == 1'b0 &&", "B == 1'b0 && B == 1'b1", ""] {
            assert!(read_sdf_condition(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn arcs_are_held_against_their_function() {
        let two = inputs(&["A", "B"]);
        let xor = "(A&!B) | (!A&B)";
        let fixed = arc_condition(&two, "A", Some("!B"), Some("B == 1'b0")).unwrap();
        assert!(check_sense(xor, &two, "A", &fixed, "positive_unate").is_ok());
        let swapped = check_sense(xor, &two, "A", &fixed, "negative_unate").unwrap_err().to_string();
        assert!(swapped.contains("makes it positive_unate"), "{swapped}");
        let fixed = arc_condition(&two, "A", Some("!B"), None);
        assert!(fixed.unwrap_err().to_string().contains("without sdf_cond"));
        let other = arc_condition(&two, "A", Some("!B"), Some("B == 1'b1")).unwrap_err().to_string();
        assert!(other.contains("is not the condition"), "{other}");
        assert!(arc_condition(&two, "A", None, Some("B == 1'b1")).is_err());
        assert!(arc_condition(&two, "A", Some("!A"), Some("A == 1'b0")).is_err());
        assert!(arc_condition(&two, "A", Some("!C"), Some("C == 1'b0")).is_err());

        // nand2's A with B low moves nothing
        let fixed = arc_condition(&two, "A", Some("!B"), Some("B == 1'b0")).unwrap();
        let error = check_sense("!(A&B)", &two, "A", &fixed, "negative_unate").unwrap_err().to_string();
        assert!(error.contains("allows no arc from A when B0"), "{error}");
        let error = check_sense("!(A&C)", &two, "A", &BTreeMap::new(), "negative_unate").unwrap_err().to_string();
        assert!(error.contains("names C"), "{error}");
    }

    #[test]
    fn senses_of_the_support_cells() {
        let two = inputs(&["A", "B"]);
        let xor = Expr::parse("(A&!B) | (!A&B)").unwrap();
        assert_eq!(sense(&xor, &two, "A", &levels(&[("B", 0)])).unwrap(), "positive_unate");
        assert_eq!(sense(&xor, &two, "A", &levels(&[("B", 1)])).unwrap(), "negative_unate");
        assert_eq!(sense(&xor, &two, "A", &BTreeMap::new()).unwrap(), "non_unate");
        let nand = Expr::parse("!(A&B)").unwrap();
        assert_eq!(sense(&nand, &two, "B", &BTreeMap::new()).unwrap(), "negative_unate");
        let error = sense(&nand, &two, "A", &levels(&[("B", 0)])).unwrap_err().to_string();
        assert!(error.contains("does not move with A"), "{error}");
        let inv = Expr::parse("!A").unwrap();
        assert_eq!(sense(&inv, &inputs(&["A"]), "A", &BTreeMap::new()).unwrap(), "negative_unate");
    }
}
