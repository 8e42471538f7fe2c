// ---------------------------------------------------------------------------
// liberty/parse.rs: nom reader for Liberty group trees
// ---------------------------------------------------------------------------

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
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value } if n == name => Some(value.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args } if n == name => Some(args.as_slice()),
            _ => None,
        })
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
    text.split(|c: char| c == ',' || c.is_whitespace())
        .filter(|entry| !entry.is_empty())
        .map(|entry| match entry.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => Err(anyhow!("not a number: '{entry}'")),
        })
        .collect()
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

/// `"..."` with the quotes removed; a backslash line end inside joins the lines.
fn quoted(input: &str) -> Parsed<'_, String> {
    let (mut rest, _) = char('"').parse(input)?;
    let mut text = String::new();
    loop {
        let (after, piece) = take_till::<_, _, Fault>(|c| c == '"' || c == '\\').parse(rest)?;
        text.push_str(piece);
        if let Some(after) = after.strip_prefix('"') {
            return Ok((after, text));
        }
        if after.is_empty() {
            return failure(input, "quoted string is not closed".to_string());
        }
        if let Ok((after, _)) = continuation(after) {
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

    /// 1-based line of a position inside the text (the end of the text for foreign slices).
    fn line(&self, at: &str) -> usize {
        let base = self.text.as_ptr() as usize;
        let position = at.as_ptr() as usize;
        let offset = if position >= base && position <= base + self.text.len() {
            position - base
        } else {
            self.text.len()
        };
        self.line_starts.partition_point(|&start| start <= offset)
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
            let (rest, value) = self.simple_value(word, rest)?;
            return Ok((rest, Some(Item::Simple { name: word.to_string(), value })));
        }
        if rest.starts_with('(') {
            let (rest, args) = self.arguments(word, rest)?;
            let (rest, _) = inline_blank(rest)?;
            if let Some(rest) = rest.strip_prefix(';') {
                return Ok((rest, Some(Item::Complex { name: word.to_string(), args })));
            }
            let line_ends = at_statement_end(rest);
            let (rest, _) = blank(rest)?;
            if let Some(body) = rest.strip_prefix('{') {
                let (rest, items) = self.body(input, word, &args, body)?;
                let group = Group { kind: word.to_string(), args, items, line: self.line(input) };
                return Ok((rest, Some(Item::Group(group))));
            }
            if line_ends {
                return Ok((rest, Some(Item::Complex { name: word.to_string(), args })));
            }
            return failure(rest, format!("expected ';' or '{{' after '{word} (...)', found {}", near(rest)));
        }
        failure(rest, format!("expected ':' or '(' after '{word}', found {}", near(rest)))
    }

    fn simple_value(&self, word: &str, input: &'t str) -> Parsed<'t, String> {
        let (rest, _) = inline_blank(input)?;
        let (rest, value) = if rest.starts_with('"') {
            quoted(rest)?
        } else {
            let (after, text) = bare(rest, VALUE_STOPS);
            if text.is_empty() {
                return failure(rest, format!("missing value for '{word}'"));
            }
            (after, text.to_string())
        };
        let (rest, _) = inline_blank(rest)?;
        if let Some(rest) = rest.strip_prefix(';') {
            return Ok((rest, value));
        }
        if at_statement_end(rest) {
            return Ok((rest, value));
        }
        failure(rest, format!("expected ';' after '{word} : {value}', found {}", near(rest)))
    }

    /// `( a, "b", ... )`
    fn arguments(&self, word: &str, input: &'t str) -> Parsed<'t, Vec<String>> {
        let (rest, _) = char('(').parse(input)?;
        let (mut rest, _) = blank(rest)?;
        let mut args = Vec::new();
        if let Some(after) = rest.strip_prefix(')') {
            return Ok((after, args));
        }
        loop {
            let (after, arg) = if rest.starts_with('"') {
                quoted(rest)?
            } else {
                let (after, text) = bare(rest, ARGUMENT_STOPS);
                if text.is_empty() {
                    return failure(rest, format!("empty argument in '{word} (...)'"));
                }
                (after, text.to_string())
            };
            args.push(arg);
            let (after, _) = blank(after)?;
            if let Some(after) = after.strip_prefix(',') {
                (rest, _) = blank(after)?;
            } else if let Some(after) = after.strip_prefix(')') {
                return Ok((after, args));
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
                    opening,
                    format!("group '{kind} ({})' opened here is not closed", args.join(", ")),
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
        assert!(message.starts_with("line 1:"), "{message}");
        assert!(message.contains("not closed"), "{message}");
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
