// ---------------------------------------------------------------------------
// liberty/parse.rs: nom reader for Liberty group trees
// ---------------------------------------------------------------------------

use std::fmt;

use anyhow::{Context, Result, anyhow, bail};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till, take_until};
use nom::character::complete::{char, line_ending, multispace1, space0, space1};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0_count;
use nom::sequence::{preceded, terminated};
use nom::{IResult, Parser};

/// One statement inside a group, in file order.
#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    /// `name : value ;` with quotes removed from the value
    Simple { name: String, value: String, place: Place },
    /// `name ( arg, "arg", ... ) ;` with quotes removed, one string and one
    /// place an argument
    Complex { name: String, args: Vec<String>, places: Vec<Place> },
    Group(Group),
}

/// Where a value or argument lies: the line of its first character, and the
/// offsets in its text at which a backslash continuation started a new line.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Place {
    pub line: usize,
    pub breaks: Vec<usize>,
}

impl Place {
    /// Line of the character at `offset` of `text`, the value this place holds.
    pub fn line_at(&self, text: &str, offset: usize) -> usize {
        let offset = offset.min(text.len());
        self.line + self.breaks.iter().filter(|b| **b <= offset).count() + text[..offset].matches('\n').count()
    }
}

/// An entry of a number list that does not read as a finite number, and its line.
#[derive(Debug, Clone, PartialEq)]
pub struct Garbled {
    pub line: usize,
    pub entry: String,
}

impl Garbled {
    /// The error, naming the line and what held the entry.
    pub fn named(&self, what: impl fmt::Display) -> anyhow::Error {
        anyhow!("line {}: {what}: not a number: '{}'", self.line, self.entry)
    }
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
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value, .. } if n == name => Some(value.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args, .. } if n == name => Some(args.as_slice()),
            _ => None,
        })
    }

    /// A complex attribute's arguments and their places.
    pub fn complex_places(&self, name: &str) -> Option<(&[String], &[Place])> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args, places } if n == name => Some((args.as_slice(), places.as_slice())),
            _ => None,
        })
    }

    /// A simple attribute read as one number.
    pub fn number(&self, name: &str) -> Option<Result<f64, Garbled>> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value, place } if n == name => Some(argument_number(value, place)),
            _ => None,
        })
    }

    /// Each argument of a complex attribute read as a list of numbers.
    pub fn number_rows(&self, name: &str) -> Option<Result<Vec<Vec<f64>>, Garbled>> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args, places } if n == name => Some(argument_numbers(args, places)),
            _ => None,
        })
    }

    /// Every number of a complex attribute, its arguments in order.
    pub fn number_list(&self, name: &str) -> Option<Result<Vec<f64>, Garbled>> {
        self.number_rows(name).map(|rows| rows.map(|rows| rows.concat()))
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(g) if g.kind == kind => Some(g),
            _ => None,
        })
    }

    /// A pin group of a cell of this library group.
    pub fn cell_pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        let cell_group = self
            .groups("cell")
            .find(|g| g.args.first().map(String::as_str) == Some(cell))
            .with_context(|| format!("{cell}: not in the library"))?;
        cell_group
            .groups("pin")
            .find(|g| g.args.first().map(String::as_str) == Some(pin))
            .with_context(|| format!("{cell} {pin}: no such pin in the library"))
    }
}

/// Reads a whole Liberty file (one top-level `library` group).
pub fn parse_liberty(text: &str) -> Result<Group> {
    let reader = Reader::new(text);
    match reader.file(text) {
        Ok((_, library)) => Ok(library),
        Err(nom::Err::Error(fault) | nom::Err::Failure(fault)) => {
            Err(anyhow!("line {}: {}", reader.line(fault.at), fault.message))
        }
        Err(nom::Err::Incomplete(_)) => bail!("line {}: unexpected end of file", reader.line("")),
    }
}

/// Splits a quoted number list ("0.01, 0.02") into numbers; a garbled entry is an error.
pub fn numbers(text: &str) -> Result<Vec<f64>> {
    located_numbers(text, &Place::default()).map_err(|garbled| anyhow!("not a number: '{}'", garbled.entry))
}

/// The numbers of a value or argument at `place`; a garbled entry carries
/// its own line.
pub fn located_numbers(text: &str, place: &Place) -> Result<Vec<f64>, Garbled> {
    let mut values = Vec::new();
    let mut start = None;
    for (index, c) in text.char_indices().chain(std::iter::once((text.len(), ','))) {
        if c != ',' && !c.is_whitespace() {
            start.get_or_insert(index);
            continue;
        }
        let Some(begin) = start.take() else {
            continue;
        };
        let entry = &text[begin..index];
        match entry.parse::<f64>() {
            Ok(value) if value.is_finite() => values.push(value),
            _ => return Err(Garbled { line: place.line_at(text, begin), entry: entry.to_string() }),
        }
    }
    Ok(values)
}

/// A value or argument at `place` read whole as one number.
pub fn argument_number(text: &str, place: &Place) -> Result<f64, Garbled> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(Garbled { line: place.line_at(text, text.len() - text.trim_start().len()), entry: text.trim().to_string() }),
    }
}

/// The numbers of each argument of a complex attribute.
pub fn argument_numbers(args: &[String], places: &[Place]) -> Result<Vec<Vec<f64>>, Garbled> {
    let unknown = Place::default();
    args.iter().enumerate().map(|(k, arg)| located_numbers(arg, places.get(k).unwrap_or(&unknown))).collect()
}

// parse error

/// Position and message of a parse failure.
#[derive(Debug)]
struct Fault<'t> {
    at: &'t str,
    message: String,
}

impl<'t> ParseError<&'t str> for Fault<'t> {
    fn from_error_kind(input: &'t str, kind: ErrorKind) -> Self {
        Fault { at: input, message: format!("unexpected text ({kind:?})") }
    }

    fn append(_input: &'t str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'t, T> = IResult<&'t str, T, Fault<'t>>;

fn failure<'t, T>(at: &'t str, message: String) -> Parsed<'t, T> {
    Err(nom::Err::Failure(Fault { at, message }))
}

/// Text near `at` for messages, cut at the line end.
fn near(at: &str) -> String {
    if at.is_empty() {
        return "end of file".to_string();
    }
    let line = at.lines().next().unwrap_or("").trim();
    if line.is_empty() {
        return "end of line".to_string();
    }
    let shown: String = line.chars().take(40).collect();
    format!("'{shown}'")
}

// blanks and comments

fn block_comment(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = tag("/*").parse(input)?;
    match take_until::<_, _, Fault>("*/").parse(rest) {
        Ok((rest, _)) => Ok((&rest[2..], ())),
        Err(_) => failure(input, "comment '/*' is not closed".to_string()),
    }
}

fn line_comment(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = preceded(tag("//"), take_till(|c| c == '\n')).parse(input)?;
    Ok((rest, ()))
}

/// A backslash before the line end joins the next line.
fn continuation(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = terminated(preceded(char('\\'), space0), line_ending).parse(input)?;
    Ok((rest, ()))
}

/// Whitespace, line ends, comments and continuations.
fn blank(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = many0_count(alt((
        |i| multispace1(i).map(|(r, _)| (r, ())),
        block_comment,
        line_comment,
        continuation,
    )))
    .parse(input)?;
    Ok((rest, ()))
}

/// Blanks that stay on the current line (continuations carry over).
fn inline_blank(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = many0_count(alt((
        |i| space1(i).map(|(r, _)| (r, ())),
        block_comment,
        continuation,
    )))
    .parse(input)?;
    Ok((rest, ()))
}

/// True where a statement may end without its `;`: line end, line comment, `}` or end of file.
fn at_statement_end(input: &str) -> bool {
    input.is_empty()
        || input.starts_with(['\n', '\r', '}'])
        || input.starts_with("//")
}

// tokens

fn name(input: &str) -> Parsed<'_, &str> {
    let end = input
        .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '.'))
        .unwrap_or(input.len());
    if end == 0 {
        return Err(nom::Err::Error(Fault::from_error_kind(input, ErrorKind::AlphaNumeric)));
    }
    Ok((&input[end..], &input[..end]))
}

/// `"..."` with the quotes removed; a backslash line end inside joins the
/// lines, and its offset in the text is kept.
fn quoted(input: &str) -> Parsed<'_, (String, Vec<usize>)> {
    let (mut rest, _) = char('"').parse(input)?;
    let mut text = String::new();
    let mut breaks = Vec::new();
    loop {
        let (after, piece) = take_till::<_, _, Fault>(|c| c == '"' || c == '\\').parse(rest)?;
        text.push_str(piece);
        if let Some(after) = after.strip_prefix('"') {
            return Ok((after, (text, breaks)));
        }
        if after.is_empty() {
            return failure(input, "quoted string is not closed".to_string());
        }
        if let Ok((after, _)) = continuation(after) {
            breaks.push(text.len());
            rest = after;
            continue;
        }
        let mut chars = after[1..].chars();
        match chars.next() {
            Some('"') => text.push('"'),
            Some(other) => {
                text.push('\\');
                text.push(other);
            }
            None => return failure(input, "quoted string is not closed".to_string()),
        }
        rest = chars.as_str();
    }
}

/// Unquoted text up to a delimiter in `stops` or a comment, trimmed.
fn bare<'t>(input: &'t str, stops: &[char]) -> (&'t str, &'t str) {
    let mut end = input.len();
    for (index, c) in input.char_indices() {
        if stops.contains(&c)
            || (c == '/' && matches!(input.as_bytes().get(index + 1), Some(b'/' | b'*')))
        {
            end = index;
            break;
        }
    }
    (&input[end..], input[..end].trim())
}

const VALUE_STOPS: &[char] = &[';', '\n', '\r', '{', '}', '"', '\\'];
const ARGUMENT_STOPS: &[char] = &[',', '(', ')', ';', '\n', '\r', '{', '}', '"', '\\'];

// statements

/// Line lookup for messages and group openings.
struct Reader<'t> {
    text: &'t str,
    line_starts: Vec<usize>,
}

impl<'t> Reader<'t> {
    fn new(text: &'t str) -> Self {
        let mut line_starts = vec![0];
        line_starts.extend(text.match_indices('\n').map(|(index, _)| index + 1));
        Reader { text, line_starts }
    }

    /// 1-based line of a position inside the text (the end of the text for
    /// foreign slices). The end of a text that ends its last line is on that line.
    fn line(&self, at: &str) -> usize {
        let base = self.text.as_ptr() as usize;
        let position = at.as_ptr() as usize;
        let mut offset = if position >= base && position <= base + self.text.len() {
            position - base
        } else {
            self.text.len()
        };
        if offset == self.text.len() && self.text.ends_with('\n') {
            offset -= 1;
        }
        self.line_starts.partition_point(|&start| start <= offset)
    }

    fn place(&self, at: &str, breaks: Vec<usize>) -> Place {
        Place { line: self.line(at), breaks }
    }

    fn file(&self, input: &'t str) -> Parsed<'t, Group> {
        let input = input.strip_prefix('\u{feff}').unwrap_or(input);
        let (rest, _) = blank(input)?;
        let (after, item) = self.statement(rest)?;
        let library = match item {
            Some(Item::Group(group)) if group.kind == "library" => group,
            _ => return failure(rest, "expected a 'library ( name ) {' group".to_string()),
        };
        let (after, _) = blank(after)?;
        if !after.is_empty() {
            return failure(after, format!("unexpected text after the library group: {}", near(after)));
        }
        Ok((after, library))
    }

    /// One statement; `None` for a lone `;`.
    fn statement(&self, input: &'t str) -> Parsed<'t, Option<Item>> {
        if let Some(rest) = input.strip_prefix(';') {
            return Ok((rest, None));
        }
        let (rest, word) = match name(input) {
            Ok(found) => found,
            Err(_) => return failure(input, format!("unexpected text: {}", near(input))),
        };
        let (rest, _) = inline_blank(rest)?;
        if let Some(rest) = rest.strip_prefix(':') {
            let (rest, (value, place)) = self.simple_value(word, rest)?;
            return Ok((rest, Some(Item::Simple { name: word.to_string(), value, place })));
        }
        if rest.starts_with('(') {
            let (rest, (args, places)) = self.arguments(word, rest)?;
            let (rest, _) = inline_blank(rest)?;
            if let Some(rest) = rest.strip_prefix(';') {
                return Ok((rest, Some(Item::Complex { name: word.to_string(), args, places })));
            }
            let line_ends = at_statement_end(rest);
            let (rest, _) = blank(rest)?;
            if let Some(body) = rest.strip_prefix('{') {
                let (rest, items) = self.body(input, word, &args, body)?;
                let group = Group { kind: word.to_string(), args, items, line: self.line(input) };
                return Ok((rest, Some(Item::Group(group))));
            }
            if line_ends {
                return Ok((rest, Some(Item::Complex { name: word.to_string(), args, places })));
            }
            return failure(rest, format!("expected ';' or '{{' after '{word} (...)', found {}", near(rest)));
        }
        failure(rest, format!("expected ':' or '(' after '{word}', found {}", near(rest)))
    }

    fn simple_value(&self, word: &str, input: &'t str) -> Parsed<'t, (String, Place)> {
        let (start, _) = inline_blank(input)?;
        let (rest, (value, breaks)) = if start.starts_with('"') {
            quoted(start)?
        } else {
            let (after, text) = bare(start, VALUE_STOPS);
            if text.is_empty() {
                return failure(start, format!("missing value for '{word}'"));
            }
            (after, (text.to_string(), Vec::new()))
        };
        let place = self.place(start, breaks);
        let (rest, _) = inline_blank(rest)?;
        if let Some(rest) = rest.strip_prefix(';') {
            return Ok((rest, (value, place)));
        }
        if at_statement_end(rest) {
            return Ok((rest, (value, place)));
        }
        failure(rest, format!("expected ';' after '{word} : {value}', found {}", near(rest)))
    }

    /// `( a, "b", ... )`
    fn arguments(&self, word: &str, input: &'t str) -> Parsed<'t, (Vec<String>, Vec<Place>)> {
        let (rest, _) = char('(').parse(input)?;
        let (mut rest, _) = blank(rest)?;
        let mut args = Vec::new();
        let mut places = Vec::new();
        if let Some(after) = rest.strip_prefix(')') {
            return Ok((after, (args, places)));
        }
        loop {
            let (after, (arg, breaks)) = if rest.starts_with('"') {
                quoted(rest)?
            } else {
                let (after, text) = bare(rest, ARGUMENT_STOPS);
                if text.is_empty() {
                    return failure(rest, format!("empty argument in '{word} (...)'"));
                }
                (after, (text.to_string(), Vec::new()))
            };
            places.push(self.place(rest, breaks));
            args.push(arg);
            let (after, _) = blank(after)?;
            if let Some(after) = after.strip_prefix(',') {
                (rest, _) = blank(after)?;
            } else if let Some(after) = after.strip_prefix(')') {
                return Ok((after, (args, places)));
            } else if after.is_empty() {
                return failure(input, format!("'{word} (' is not closed"));
            } else {
                return failure(after, format!("expected ',' or ')' in '{word} (...)', found {}", near(after)));
            }
        }
    }

    /// Statements up to the closing `}` of the group opened at `opening`.
    fn body(&self, opening: &'t str, kind: &str, args: &[String], input: &'t str) -> Parsed<'t, Vec<Item>> {
        let mut items = Vec::new();
        let mut rest = input;
        loop {
            (rest, _) = blank(rest)?;
            if let Some(after) = rest.strip_prefix('}') {
                return Ok((after, items));
            }
            if rest.is_empty() {
                return failure(
                    rest,
                    format!("end of file inside group '{kind} ({})', opened at line {} and not closed", args.join(", "), self.line(opening)),
                );
            }
            let (after, item) = self.statement(rest)?;
            items.extend(item);
            rest = after;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn continuation_and_comments() {
        let text = "/* head */ library (demo) { // trailing\n\
                    time_unit : \"1ns\" ;\n\
                    default_wire_load_mode : top\n\
                    define(driver_model, library, string);\n\
                    technology(cmos)\n\
                    cell (\"inv\") {\n\
                    \x20 values(\"1, 2\", \\\n\
                    \x20        \"3, 4\");\n\
                    \x20 area : 3.75 ; /* no cell_footprint */\n\
                    \x20 when : \"!A & \\\n B\";\n\
                    }\n\
                    }\n";
        let library = parse_liberty(text).unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.args, ["demo"]);
        assert_eq!(library.line, 1);
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.simple("default_wire_load_mode"), Some("top"));
        assert_eq!(library.complex("define").unwrap(), ["driver_model", "library", "string"]);
        let cell = library.groups("cell").next().unwrap();
        assert_eq!(cell.args, ["inv"]);
        assert_eq!(library.complex("technology").unwrap(), ["cmos"]);
        assert_eq!(cell.line, 6);
        assert_eq!(cell.complex("values").unwrap(), ["1, 2", "3, 4"]);
        assert_eq!(cell.simple("area"), Some("3.75"));
        assert_eq!(cell.simple("when"), Some("!A &  B"));
    }

    #[test]
    fn unclosed_group_names_line() {
        let text = "library (demo) {\n  time_unit : \"1ns\";\n  cell (inv) {\n    area : 1;\n}\n";
        let message = parse_liberty(text).unwrap_err().to_string();
        assert!(message.starts_with("line 5:"), "{message}");
        assert!(message.contains("opened at line 1 and not closed"), "{message}");

        // the innermost open group, at the last line, without a final line end
        let text = "library (demo) {\n  cell (inv) {\n    pin (A) {\n      direction : input;\n    }\n    area : 1;";
        let message = parse_liberty(text).unwrap_err().to_string();
        assert!(message.starts_with("line 6:"), "{message}");
        assert!(message.contains("group 'cell (inv)', opened at line 2"), "{message}");
    }

    #[test]
    fn a_garbled_number_names_its_own_line() {
        let text = "library (demo) {\n\
                    \x20 capacitance : 0.0x2 ;\n\
                    \x20 cell_rise (t) {\n\
                    \x20   index_1 (\"0.01, 0.1\");\n\
                    \x20   values (\"1, 2\", \\\n\
                    \x20           \"3, 4, \\\n\
                    \x20            5, x\", \\\n\
                    \x20           \"6\n\
                    \x20            y\");\n\
                    \x20 }\n\
                    }\n";
        let library = parse_liberty(text).unwrap();
        let table = library.groups("cell_rise").next().unwrap();
        assert_eq!(table.line, 3);
        assert_eq!(table.number_list("index_1"), Some(Ok(vec![0.01, 0.1])));
        assert_eq!(library.number("capacitance"), Some(Err(Garbled { line: 2, entry: "0.0x2".into() })));
        assert_eq!(table.number_rows("values"), Some(Err(Garbled { line: 7, entry: "x".into() })));
        assert!(table.number_rows("index_2").is_none());

        // each argument on its own, in both orders of the garbled entries
        let Some(Item::Complex { args, places, .. }) = table.items.iter().find(|i| matches!(i, Item::Complex { name, .. } if name == "values")) else {
            panic!("no values");
        };
        assert_eq!(places.iter().map(|p| p.line).collect::<Vec<_>>(), [5, 6, 8]);
        assert_eq!(located_numbers(&args[0], &places[0]), Ok(vec![1.0, 2.0]));
        assert_eq!(located_numbers(&args[2], &places[2]), Err(Garbled { line: 9, entry: "y".into() }));
        let swapped = [args[2].clone(), args[1].clone()];
        assert_eq!(argument_numbers(&swapped, &[places[2].clone(), places[1].clone()]), Err(Garbled { line: 9, entry: "y".into() }));

        let message = format!("{:#}", Garbled { line: 7, entry: "x".into() }.named("cell_rise group: values"));
        assert_eq!(message, "line 7: cell_rise group: values: not a number: 'x'");
    }

    #[test]
    fn a_simple_number_reads_whole() {
        let library = parse_liberty("library (demo) {\n  area : 3.75;\n  voltage : 1.8 2;\n  fanout : inf;\n}\n").unwrap();
        assert_eq!(library.number("area"), Some(Ok(3.75)));
        assert_eq!(library.number("voltage"), Some(Err(Garbled { line: 3, entry: "1.8 2".into() })));
        assert_eq!(library.number("fanout"), Some(Err(Garbled { line: 4, entry: "inf".into() })));
        assert!(library.number("missing").is_none());
    }

    #[test]
    fn stray_text_names_line() {
        let text = "library (demo) {\n  time_unit : \"1ns\";\n  garbage here\n}\n";
        let message = parse_liberty(text).unwrap_err().to_string();
        assert!(message.starts_with("line 3:"), "{message}");
    }

    #[test]
    fn numbers_split_and_reject() {
        assert_eq!(numbers("0.01, 0.02 1e-3").unwrap(), [0.01, 0.02, 1e-3]);
        let message = numbers("0.1, x").unwrap_err().to_string();
        assert!(message.contains("'x'"), "{message}");
    }
}
