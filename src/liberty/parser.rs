// Liberty parser

use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::char;
use nom::error::{ErrorKind, ParseError as NomParseError};
use nom::{Err, IResult};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub text: String,
    pub quoted: bool,
}

impl Value {
    pub fn number(&self) -> Result<f64, String> {
        parse_number(self.text.trim())
    }

    /// Numbers of a list such as "0.01, 0.023, 0.053".
    pub fn numbers(&self) -> Result<Vec<f64>, String> {
        self.text
            .split(|c: char| c == ',' || c.is_whitespace())
            .filter(|part| !part.is_empty())
            .map(parse_number)
            .collect()
    }
}

fn parse_number(text: &str) -> Result<f64, String> {
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("'{}' is not a number", text))
}

#[derive(Clone, Debug)]
pub struct Attribute {
    pub name: String,
    pub values: Vec<Value>,
    /// written `name (v, v) ;` rather than `name : v ;`
    pub complex: bool,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub enum Item {
    Attribute(Attribute),
    Group(Group),
}

#[derive(Clone, Debug)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub items: Vec<Item>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ParseError {
    pub line: usize,
    pub message: String,
}

impl std::fmt::Display for ParseError {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "line {}: {}", self.line, self.message)
    }
}

/// A timing group of a pin with the attributes that key it.
#[derive(Clone, Debug)]
pub struct Timing<'a> {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub group: &'a Group,
}

/// A table with its breakpoints, in the library's own units.
#[derive(Clone, Debug, PartialEq)]
pub struct NumericTable {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[index_1][index_2]; one row for a table of one variable
    pub values: Vec<Vec<f64>>,
}

impl Group {
    pub fn groups(&self) -> impl Iterator<Item = &Group> {
        self.items.iter().filter_map(|item| match item {
            Item::Group(group) => Some(group),
            Item::Attribute(_) => None,
        })
    }

    pub fn attributes(&self) -> impl Iterator<Item = &Attribute> {
        self.items.iter().filter_map(|item| match item {
            Item::Attribute(attribute) => Some(attribute),
            Item::Group(_) => None,
        })
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups().filter(move |group| group.kind == kind)
    }

    /// First subgroup of a kind whose arguments include `name`.
    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups()
            .find(|group| group.kind == kind && group.args.iter().any(|arg| arg == name))
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes().find(|attribute| attribute.name == name)
    }

    /// Text of the first value of an attribute.
    pub fn text(&self, name: &str) -> Option<&str> {
        self.attribute(name)
            .and_then(|attribute| attribute.values.first())
            .map(|value| value.text.as_str())
    }

    pub fn number(&self, name: &str) -> Option<Result<f64, String>> {
        self.attribute(name).map(|attribute| match attribute.values.first() {
            Some(value) => value
                .number()
                .map_err(|error| format!("line {}: {}: {}", attribute.line, name, error)),
            None => Err(format!("line {}: {} has no value", attribute.line, name)),
        })
    }

    pub fn cell(&self, name: &str) -> Option<&Group> {
        self.group("cell", name)
    }

    /// Pin group of a cell, also when it is declared with others as `pin (A, B)`.
    pub fn pin(&self, name: &str) -> Option<&Group> {
        self.group("pin", name)
    }

    /// Timing groups of a pin; a group related to several pins is listed once for each.
    pub fn timings(&self) -> Vec<Timing<'_>> {
        let mut found = Vec::new();
        for group in self.groups_of("timing") {
            let related = group.text("related_pin").unwrap_or("");
            for related_pin in related.split_whitespace() {
                found.push(Timing {
                    related_pin: related_pin.to_string(),
                    timing_type: group.text("timing_type").unwrap_or("combinational").to_string(),
                    timing_sense: group.text("timing_sense").map(str::to_string),
                    when: group.text("when").map(str::to_string),
                    group,
                });
            }
        }
        found
    }

    /// Numbers of a table group, taking breakpoints from its template in `library` where the table has none.
    pub fn table(&self, library: &Group) -> Result<NumericTable, String> {
        let template = self.args.first().and_then(|name| {
            ["lu_table_template", "power_lut_template"]
                .iter()
                .find_map(|kind| library.group(kind, name))
        });
        let index = |name: &str| -> Result<Vec<f64>, String> {
            let attribute = self
                .attribute(name)
                .or_else(|| template.and_then(|template| template.attribute(name)));
            match attribute.and_then(|attribute| attribute.values.first()) {
                Some(value) => value
                    .numbers()
                    .map_err(|error| format!("line {}: {} of {}: {}", self.line, name, self.kind, error)),
                None => Ok(Vec::new()),
            }
        };
        let index_1 = index("index_1")?;
        let index_2 = index("index_2")?;
        let values_attribute = self
            .attribute("values")
            .ok_or_else(|| format!("line {}: {} has no values", self.line, self.kind))?;
        let values = values_attribute
            .values
            .iter()
            .map(|value| {
                value
                    .numbers()
                    .map_err(|error| format!("line {}: values of {}: {}", values_attribute.line, self.kind, error))
            })
            .collect::<Result<Vec<_>, _>>()?;

        // check the shape against the breakpoints
        let (rows, columns) = match (index_1.len(), index_2.len()) {
            (0, 0) => (1, 1),
            (length, 0) => (1, length),
            (length_1, length_2) => (length_1, length_2),
        };
        if values.len() != rows || values.iter().any(|row| row.len() != columns) {
            return Err(format!(
                "line {}: {} holds {} rows of {:?} values against {} by {} breakpoints",
                self.line,
                self.kind,
                values.len(),
                values.iter().map(Vec::len).collect::<Vec<_>>(),
                rows,
                columns
            ));
        }
        Ok(NumericTable { index_1, index_2, values })
    }
}

pub fn read(path: &Path) -> Result<Group, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
    parse(&text).map_err(|error| format!("{}: {}", path.display(), error))
}

/// Parse the text of a Liberty file into its library group.
pub fn parse(text: &str) -> Result<Group, ParseError> {
    let parser = Parser::new(text);
    let rest = parser.blank(text).map_err(|error| parser.error(error))?;
    if rest.is_empty() {
        return Err(ParseError { line: parser.line(rest), message: "no library group".into() });
    }
    let (rest, item) = parser.item(rest).map_err(|error| parser.error(error))?;
    let library = match item {
        Item::Group(group) => group,
        Item::Attribute(attribute) => {
            return Err(ParseError {
                line: attribute.line,
                message: format!("expected a library group, found attribute {}", attribute.name),
            });
        }
    };
    let rest = parser.blank(rest).map_err(|error| parser.error(error))?;
    if !rest.is_empty() {
        return Err(ParseError {
            line: parser.line(rest),
            message: format!("{} after the end of the library group", describe(rest)),
        });
    }
    Ok(library)
}

#[derive(Debug)]
struct Trouble<'a> {
    at: &'a str,
    message: String,
}

impl<'a> NomParseError<&'a str> for Trouble<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Trouble { at: input, message: format!("unexpected {}", describe(input)) }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Trouble<'a>>;

fn fail<T>(at: &str, message: String) -> Parsed<'_, T> {
    Err(Err::Failure(Trouble { at, message }))
}

fn describe(input: &str) -> String {
    match input.chars().next() {
        None => "end of file".into(),
        Some(_) => {
            let token: String = input.chars().take_while(|c| !c.is_whitespace()).take(20).collect();
            format!("'{}'", token)
        }
    }
}

fn is_word_char(c: char) -> bool {
    !c.is_whitespace() && !matches!(c, '(' | ')' | '{' | '}' | ';' | ':' | ',' | '"' | '\\')
}

/// Bus ranges such as `din0[31:0]` put a colon inside a group argument.
fn is_argument_char(c: char) -> bool {
    c == ':' || is_word_char(c)
}

/// Whether the blank text skipped between `before` and `after` holds a line break.
fn crosses_line(before: &str, after: &str) -> bool {
    before[..before.len() - after.len()].contains('\n')
}

struct Parser<'a> {
    text: &'a str,
    newlines: Vec<usize>,
}

impl<'a> Parser<'a> {
    fn new(text: &'a str) -> Parser<'a> {
        let newlines = text
            .bytes()
            .enumerate()
            .filter(|(_, byte)| *byte == b'\n')
            .map(|(offset, _)| offset)
            .collect();
        Parser { text, newlines }
    }

    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        self.newlines.partition_point(|&newline| newline < offset) + 1
    }

    fn error(&self, error: Err<Trouble<'_>>) -> ParseError {
        match error {
            Err::Error(trouble) | Err::Failure(trouble) => {
                ParseError { line: self.line(trouble.at), message: trouble.message }
            }
            Err::Incomplete(_) => ParseError { line: self.line(""), message: "unexpected end of file".into() },
        }
    }

    /// Skip white space, comments and line continuations.
    fn blank<'b>(&self, mut input: &'b str) -> Result<&'b str, Err<Trouble<'b>>> {
        loop {
            let trimmed = input.trim_start();
            if let Ok((rest, _)) = tag::<_, _, Trouble>("/*")(trimmed) {
                match rest.find("*/") {
                    Some(end) => input = &rest[end + 2..],
                    None => return Err(Err::Failure(Trouble { at: trimmed, message: "unclosed comment".into() })),
                }
            } else if let Ok((rest, _)) = tag::<_, _, Trouble>("//")(trimmed) {
                input = rest.find('\n').map_or("", |end| &rest[end..]);
            } else if let Some(rest) = trimmed.strip_prefix('\\') {
                let after = rest.trim_start_matches([' ', '\t', '\r']);
                if !after.starts_with('\n') {
                    return Err(Err::Failure(Trouble {
                        at: trimmed,
                        message: "'\\' is not at the end of its line".into(),
                    }));
                }
                input = after;
            } else {
                return Ok(trimmed);
            }
        }
    }

    fn word<'b>(&self, input: &'b str) -> Parsed<'b, &'b str> {
        take_while1(is_word_char)(input)
    }

    /// A quoted string, with `\` line continuations removed and `\"` unescaped.
    fn string<'b>(&self, input: &'b str) -> Parsed<'b, String> {
        let (body, _) = char('"')(input)?;
        let bytes = body.as_bytes();
        let mut text = String::new();
        let (mut start, mut index) = (0, 0);
        while index < bytes.len() {
            match bytes[index] {
                b'"' => {
                    text.push_str(&body[start..index]);
                    return Ok((&body[index + 1..], text));
                }
                b'\\' => {
                    text.push_str(&body[start..index]);
                    match (bytes.get(index + 1), bytes.get(index + 2)) {
                        (Some(b'\n'), _) => index += 2,
                        (Some(b'\r'), Some(b'\n')) => index += 3,
                        (Some(b'"'), _) => {
                            text.push('"');
                            index += 2;
                        }
                        _ => {
                            text.push('\\');
                            index += 1;
                        }
                    }
                    start = index;
                }
                _ => index += 1,
            }
        }
        fail(input, "unclosed string".into())
    }

    fn value<'b>(&self, input: &'b str, argument: bool) -> Parsed<'b, Value> {
        if input.starts_with('"') {
            let (rest, text) = self.string(input)?;
            return Ok((rest, Value { text, quoted: true }));
        }
        let (rest, word) = if argument { take_while1(is_argument_char)(input)? } else { self.word(input)? };
        Ok((rest, Value { text: word.to_string(), quoted: false }))
    }

    /// One attribute or group.
    fn item<'b>(&self, input: &'b str) -> Parsed<'b, Item> {
        let line = self.line(input);
        let (rest, name) = self.word(input).map_err(|_| {
            Err::Failure(Trouble { at: input, message: format!("expected an attribute or group, found {}", describe(input)) })
        })?;
        let rest = self.blank(rest)?;

        // finish a simple attribute
        if let Some(rest) = rest.strip_prefix(':') {
            let rest = self.blank(rest)?;
            let (rest, value) = self.value(rest, false).map_err(|_| {
                Err::Failure(Trouble { at: rest, message: format!("expected a value for {}, found {}", name, describe(rest)) })
            })?;

            // Accept a missing ';' at the end of a line, as OpenSTA does, because some kit libraries omit it.
            let after = self.blank(rest)?;
            let rest = match after.strip_prefix(';') {
                Some(rest) => rest,
                None if crosses_line(rest, after) || after.starts_with('}') => after,
                None => return fail(after, format!("expected ';' after {}, found {}", name, describe(after))),
            };
            let attribute = Attribute { name: name.to_string(), values: vec![value], complex: false, line };
            return Ok((rest, Item::Attribute(attribute)));
        }

        let Some(mut rest) = rest.strip_prefix('(') else {
            return fail(rest, format!("expected ':' or '(' after {}, found {}", name, describe(rest)));
        };

        // read the argument list
        let mut values = Vec::new();
        loop {
            rest = self.blank(rest)?;
            if let Some(after) = rest.strip_prefix(')') {
                rest = after;
                break;
            }
            if let Some(after) = rest.strip_prefix(',') {
                rest = after;
                continue;
            }
            let (after, value) = self.value(rest, true).map_err(|error| match error {
                Err::Failure(trouble) => Err::Failure(trouble),
                _ => Err::Failure(Trouble { at: rest, message: format!("expected a value or ')' in {}, found {}", name, describe(rest)) }),
            })?;
            values.push(value);
            rest = after;
        }
        let before = rest;
        rest = self.blank(rest)?;

        // finish a complex attribute
        if let Some(after) = rest.strip_prefix(';') {
            let attribute = Attribute { name: name.to_string(), values, complex: true, line };
            return Ok((after, Item::Attribute(attribute)));
        }
        if !rest.starts_with('{') && (crosses_line(before, rest) || rest.starts_with('}')) {
            let attribute = Attribute { name: name.to_string(), values, complex: true, line };
            return Ok((rest, Item::Attribute(attribute)));
        }

        // read the group body
        let Some(mut rest) = rest.strip_prefix('{') else {
            return fail(rest, format!("expected '{{' or ';' after {} (...), found {}", name, describe(rest)));
        };
        let mut items = Vec::new();
        loop {
            rest = self.blank(rest)?;
            if let Some(after) = rest.strip_prefix('}') {
                rest = after;
                break;
            }
            if rest.is_empty() {
                return fail(rest, format!("group {} opened on line {} is not closed", name, line));
            }
            let (after, item) = self.item(rest)?;
            items.push(item);
            rest = after;
        }
        let args = values.into_iter().map(|value| value.text).collect();
        Ok((rest, Item::Group(Group { kind: name.to_string(), args, line, items })))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn attributes_groups_and_comments() {
        println!("parser: simple, complex, group, comments, continuation");
        let text = "library (x) {\n  /* note */ time_unit : \"1ns\" ; // trailing\n  capacitive_load_unit (1, pf);\n  cell (\"a\") {\n    values (\"1, 2\", \\\n \"3, 4\");\n  }\n}\n";
        let library = parse(text).unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.args, vec!["x"]);
        assert_eq!(library.text("time_unit"), Some("1ns"));
        let unit = library.attribute("capacitive_load_unit").unwrap();
        assert!(unit.complex);
        assert_eq!(unit.values.len(), 2);
        assert_eq!(unit.values[1].text, "pf");
        let cell = library.cell("a").unwrap();
        assert_eq!(cell.line, 4);
        let values = cell.attribute("values").unwrap();
        assert_eq!(values.values[1].numbers().unwrap(), vec![3.0, 4.0]);
    }

    #[test]
    fn continuation_inside_a_string_is_removed() {
        println!("parser: a backslash-newline inside a string joins the lines");
        let library = parse("library (x) { values (\"1, 2, \\\n3\"); }").unwrap();
        let values = library.attribute("values").unwrap();
        assert_eq!(values.values[0].numbers().unwrap(), vec![1.0, 2.0, 3.0]);
    }

    #[test]
    fn errors_name_their_line() {
        println!("parser: missing semicolon, stray token, unclosed string, unclosed comment");
        let cases = [
            ("library (x) {\n a : 1 b : 2;\n}", 2),
            ("library (x) {\n a (1) b : 2;\n}", 2),
            ("library (x) {\n a : 1;\n ; \n}", 3),
            ("library (x) {\n\n a : \"open ;\n}", 3),
            ("library (x) {\n /* open\n}", 2),
            ("library (x) {\n a : 1;\n}\n}", 4),
            ("library (x) {\n a (1) \n b (2) c;\n}", 3),
        ];
        for (text, line) in cases {
            let error = parse(text).unwrap_err();
            println!("  {}", error);
            assert_eq!(error.line, line, "{:?}", text);
        }
    }

    #[test]
    fn semicolon_may_be_left_off_at_a_line_end() {
        println!("parser: attributes ended by a line break or a closing brace, a bus range argument");
        let library = parse("library (x) {\n a : 1\n b (2)\n pin (d[31:0]) { c : 3 }\n}").unwrap();
        assert_eq!(library.text("a"), Some("1"));
        assert_eq!(library.text("b"), Some("2"));
        assert_eq!(library.pin("d[31:0]").unwrap().text("c"), Some("3"));
    }

    #[test]
    fn table_shape_is_checked() {
        println!("parser: a 2x2 table reads, a 2x3 one against 2x2 breakpoints fails");
        let good = parse("library (x) { t (\"\") { index_1 (\"1, 2\"); index_2 (\"3, 4\"); values (\"1, 2\", \"3, 4\"); } }").unwrap();
        let table = good.groups().next().unwrap().table(&good).unwrap();
        assert_eq!(table.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        let bad = parse("library (x) { t (\"\") { index_1 (\"1, 2\"); index_2 (\"3, 4\"); values (\"1, 2, 5\", \"3, 4\"); } }").unwrap();
        assert!(bad.groups().next().unwrap().table(&bad).is_err());
    }

    #[test]
    fn table_takes_breakpoints_from_its_template() {
        println!("parser: a table without index_1 uses its template's");
        let text = "library (x) { lu_table_template (t3) { variable_1 : related_pin_transition; index_1 (\"1, 2, 3\"); }\n cell (c) { rise_constraint (t3) { values (\"0.1, 0.2, 0.3\"); } } }";
        let library = parse(text).unwrap();
        let table = library.cell("c").unwrap().groups().next().unwrap().table(&library).unwrap();
        assert_eq!(table.index_1, vec![1.0, 2.0, 3.0]);
        assert_eq!(table.values, vec![vec![0.1, 0.2, 0.3]]);
    }

    #[test]
    fn timings_split_related_pins() {
        println!("parser: a timing group related to two pins is listed for each");
        let text = "library (x) { cell (c) { pin (Z) { timing () { related_pin : \"A B\"; when : \"!C\"; } } } }";
        let library = parse(text).unwrap();
        let timings = library.cell("c").unwrap().pin("Z").unwrap().timings();
        assert_eq!(timings.len(), 2);
        assert_eq!(timings[1].related_pin, "B");
        assert_eq!(timings[1].timing_type, "combinational");
        assert_eq!(timings[0].when.as_deref(), Some("!C"));
    }
}
