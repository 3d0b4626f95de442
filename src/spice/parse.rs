// SPICE line grammar

use super::{Element, ElementKind, Location, Value};
use nom::IResult;
use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_till1, take_until};
use nom::character::complete::{alpha0, char, digit0, digit1, one_of, space0};
use nom::combinator::{all_consuming, map, opt, recognize, value};
use nom::multi::many0;
use nom::sequence::{delimited, preceded, terminated, tuple};

/// One logical line after continuation lines are joined and comments removed.
#[derive(Clone, Debug)]
pub struct Line {
    pub number: usize,
    pub text: String,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Statement {
    Subcircuit { name: String, ports: Vec<String> },
    Ends,
    Include(String),
    End,
    Ignored,
    Element(Element),
}

#[derive(Clone, Debug, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Parameter(&'a str, &'a str),
}

/// Join continuation lines and drop comments; errors carry the physical line number.
pub fn logical_lines(text: &str) -> Result<Vec<Line>, (usize, String)> {
    let mut lines: Vec<Line> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }

        // strip inline comments
        let body = strip_comment(trimmed);
        if body.trim().is_empty() {
            continue;
        }

        if let Some(rest) = body.strip_prefix('+') {
            match lines.last_mut() {
                Some(last) => {
                    last.text.push(' ');
                    last.text.push_str(rest.trim());
                }
                None => return Err((number, "continuation line with no line before it".into())),
            }
        } else {
            lines.push(Line { number, text: body.trim().to_string() });
        }
    }
    Ok(lines)
}

// A '$' starts a comment only at the start of a word, because kit net names may hold one.
fn strip_comment(line: &str) -> &str {
    let mut end = line.len();
    if let Some(position) = line.find(';') {
        end = position;
    }
    let bytes = line.as_bytes();
    for (position, &byte) in bytes.iter().enumerate().take(end) {
        if byte == b'$' && (position == 0 || bytes[position - 1].is_ascii_whitespace()) {
            end = position;
            break;
        }
    }
    &line[..end]
}

fn word(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace() || c == '=')(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    alt((
        recognize(delimited(char('\''), take_until("'"), char('\''))),
        recognize(delimited(char('"'), take_until("\""), char('"'))),
        recognize(delimited(char('{'), take_until("}"), char('}'))),
    ))(input)
}

fn parameter(input: &str) -> IResult<&str, (&str, &str)> {
    map(tuple((word, space0, char('='), space0, alt((quoted, word)))), |(name, _, _, _, text)| {
        (name, text)
    })(input)
}

fn token(input: &str) -> IResult<&str, Token<'_>> {
    alt((
        map(parameter, |(name, text)| Token::Parameter(name, text)),
        map(alt((quoted, word)), Token::Word),
    ))(input)
}

fn tokens(input: &str) -> Result<Vec<Token<'_>>, String> {
    let mut parser = terminated(many0(preceded(space0, token)), space0);
    let (rest, found) = parser(input).map_err(|error| format!("cannot read `{}`: {:?}", input, error))?;
    if rest.is_empty() {
        return Ok(found);
    }
    let near = rest.trim();
    match found.last() {
        Some(Token::Word(name)) if near.starts_with('=') => {
            Err(format!("parameter {} has no value", name))
        }
        _ => Err(format!("unexpected `{}`", near)),
    }
}

// Scale suffixes as powers of ten, except mil.
fn scale(input: &str) -> IResult<&str, (i32, f64)> {
    alt((
        value((6, 1.0), tag_no_case("meg")),
        value((-6, 25.4), tag_no_case("mil")),
        value((12, 1.0), tag_no_case("t")),
        value((9, 1.0), tag_no_case("g")),
        value((3, 1.0), tag_no_case("k")),
        value((-3, 1.0), tag_no_case("m")),
        value((-6, 1.0), tag_no_case("u")),
        value((-9, 1.0), tag_no_case("n")),
        value((-12, 1.0), tag_no_case("p")),
        value((-15, 1.0), tag_no_case("f")),
        value((-18, 1.0), tag_no_case("a")),
    ))(input)
}

fn mantissa(input: &str) -> IResult<&str, (&str, i32)> {
    let (rest, digits) = recognize(tuple((
        opt(one_of("+-")),
        alt((recognize(tuple((digit1, opt(tuple((char('.'), digit0)))))), recognize(tuple((char('.'), digit1))))),
    )))(input)?;
    let (rest, exponent) = opt(preceded(one_of("eE"), recognize(tuple((opt(one_of("+-")), digit1)))))(rest)?;
    let exponent = exponent.and_then(|text| text.parse().ok()).unwrap_or(0);
    Ok((rest, (digits, exponent)))
}

// Fold the suffix into the decimal exponent so that 1.5f reads as exactly 1.5e-15.
fn number(input: &str) -> IResult<&str, f64> {
    let (rest, (digits, exponent)) = mantissa(input)?;
    let (rest, scale) = opt(scale)(rest)?;
    let (rest, _unit) = alpha0(rest)?;
    let (power, factor) = scale.unwrap_or((0, 1.0));
    let found: f64 = format!("{}e{}", digits, exponent + power).parse().unwrap_or(f64::NAN);
    Ok((rest, found * factor))
}

/// A SPICE number with an optional scale suffix and unit letters (`420000u`, `1e+06u`, `2.5meg`, `3pF`).
pub fn parse_number(text: &str) -> Option<f64> {
    all_consuming(number)(text).ok().map(|(_, found)| found).filter(|found| found.is_finite())
}

fn parameter_value(text: &str) -> Value {
    match parse_number(text) {
        Some(found) => Value::Number(found),
        None => Value::Text(text.to_string()),
    }
}

/// Parse one logical line.
pub fn statement(line: &str, location: &Location) -> Result<Statement, String> {
    let found = tokens(line)?;
    let mut words: Vec<&str> = Vec::new();
    let mut parameters: Vec<(String, Value)> = Vec::new();
    for token in &found {
        match token {
            Token::Word(text) => {
                if !parameters.is_empty() {
                    return Err(format!("`{}` follows the parameters", text));
                }
                words.push(text);
            }
            Token::Parameter(name, text) => parameters.push((name.to_lowercase(), parameter_value(text))),
        }
    }
    let Some(first) = words.first() else {
        return Err("a parameter with no element".into());
    };

    if first.starts_with('.') {
        return control(first, &words[1..], location);
    }
    element(&words, parameters, location).map(Statement::Element)
}

fn control(keyword: &str, arguments: &[&str], location: &Location) -> Result<Statement, String> {
    let _ = location;
    match keyword.to_lowercase().as_str() {
        ".subckt" => {
            let Some(name) = arguments.first() else {
                return Err(".subckt has no name".into());
            };
            let ports = arguments[1..]
                .iter()
                .filter(|port| !port.eq_ignore_ascii_case("params:"))
                .map(|port| port.to_string())
                .collect();
            Ok(Statement::Subcircuit { name: name.to_string(), ports })
        }
        ".ends" => Ok(Statement::Ends),
        ".include" | ".inc" => match arguments {
            [path] => Ok(Statement::Include(unquote(path).to_string())),
            [] => Err(".include names no file".into()),
            _ => Err(format!(".include takes one file, not `{}`", arguments.join(" "))),
        },
        ".end" => Ok(Statement::End),
        ".param" | ".option" | ".options" | ".global" | ".model" | ".temp" | ".title" => Ok(Statement::Ignored),
        other => Err(format!("unknown control line {}", other)),
    }
}

fn unquote(text: &str) -> &str {
    text.trim_matches(|c| c == '"' || c == '\'')
}

fn element(words: &[&str], parameters: Vec<(String, Value)>, location: &Location) -> Result<Element, String> {
    let name = words[0].to_string();
    let letter = name.chars().next().map(|c| c.to_ascii_uppercase()).unwrap_or(' ');
    let positional: Vec<String> = words[1..].iter().map(|word| word.to_string()).collect();
    let mut found = Element {
        name: name.clone(),
        kind: ElementKind::Instance,
        nodes: Vec::new(),
        model: None,
        value: None,
        parameters,
        location: location.clone(),
    };
    match letter {
        'X' => {
            if positional.len() < 2 {
                return Err(format!("instance {} needs nodes and a subcircuit or model name", name));
            }
            let (model, nodes) = positional.split_last().unwrap();
            found.nodes = nodes.to_vec();
            found.model = Some(model.clone());
        }
        'M' => {
            if positional.len() != 5 {
                return Err(format!(
                    "transistor {} needs drain, gate, source, bulk and a model, found {} words",
                    name,
                    positional.len()
                ));
            }
            found.kind = ElementKind::Mosfet;
            found.nodes = positional[..4].to_vec();
            found.model = Some(positional[4].clone());
        }
        'C' | 'R' => {
            found.kind = if letter == 'C' { ElementKind::Capacitor } else { ElementKind::Resistor };
            match positional.len() {
                2 => {}
                3 => match parse_number(&positional[2]) {
                    Some(number) => found.value = Some(number),
                    None => found.model = Some(positional[2].clone()),
                },
                4 => {
                    found.model = Some(positional[2].clone());
                    found.value = Some(
                        parse_number(&positional[3])
                            .ok_or_else(|| format!("{} has a bad value `{}`", name, positional[3]))?,
                    );
                }
                _ => return Err(format!("{} needs two nodes and a value", name)),
            }
            found.nodes = positional[..2].to_vec();
            if found.value.is_none() && found.model.is_none() {
                return Err(format!("{} has no value", name));
            }
        }
        _ => return Err(format!("element {} is of a type that is not read (only X, M, C and R)", name)),
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn here() -> Location {
        Location { file: PathBuf::from("test.spice"), line: 1 }
    }

    #[test]
    fn numbers_with_scale_suffixes() {
        println!("checking SPICE numbers");
        let cases = [
            ("420000u", 0.42),
            ("1e+06u", 1.0),
            ("150000u", 0.15),
            ("2.5meg", 2.5e6),
            ("2.5MEG", 2.5e6),
            ("3m", 3e-3),
            ("3M", 3e-3),
            ("4k", 4e3),
            ("5g", 5e9),
            ("6t", 6e12),
            ("7n", 7e-9),
            ("8p", 8e-12),
            ("9f", 9e-15),
            ("3pF", 3e-12),
            ("-1.5e-3", -1.5e-3),
            (".5", 0.5),
            ("10", 10.0),
        ];
        for (text, expected) in cases {
            let found = parse_number(text).unwrap_or_else(|| panic!("{} did not parse", text));
            println!("  {} = {:e}", text, found);
            assert!((found - expected).abs() <= expected.abs() * 1e-12, "{} gave {}", text, found);
        }
        for text in ["abc", "1.2.3", "42x0u", "", "e5"] {
            println!("  {} must not parse", text);
            assert_eq!(parse_number(text), None);
        }
    }

    #[test]
    fn comments_and_continuations() {
        println!("joining continuation lines and dropping comments");
        let text = "* title\nX1 a b\n+ c  model ; tail\n\n  * indented comment\nX2 d$e f $ comment\n+ g model2\n";
        let lines = logical_lines(text).unwrap();
        assert_eq!(lines.len(), 2);
        assert_eq!(lines[0].number, 2);
        assert_eq!(lines[0].text, "X1 a b c  model");
        assert_eq!(lines[1].text, "X2 d$e f g model2");

        println!("a continuation with nothing before it fails");
        let error = logical_lines("+ a b\n").unwrap_err();
        assert_eq!(error.0, 1);
    }

    #[test]
    fn device_lines() {
        println!("reading X, M, C and R lines");
        let line = "X0 a_560_47# a_193_47# a_644_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l = 150000u";
        let Statement::Element(found) = statement(line, &here()).unwrap() else { panic!() };
        assert_eq!(found.kind, ElementKind::Instance);
        assert_eq!(found.nodes, ["a_560_47#", "a_193_47#", "a_644_413#", "VPB"]);
        assert_eq!(found.model.as_deref(), Some("sky130_fd_pr__pfet_01v8_hvt"));
        assert_eq!(found.parameters[1], ("l".to_string(), Value::Number(0.15)));

        let Statement::Element(found) = statement("m1 d g s b nch W=1u", &here()).unwrap() else { panic!() };
        assert_eq!(found.kind, ElementKind::Mosfet);
        assert_eq!(found.model.as_deref(), Some("nch"));

        let Statement::Element(found) = statement("C1 a 0 1.5f", &here()).unwrap() else { panic!() };
        assert_eq!(found.kind, ElementKind::Capacitor);
        assert_eq!(found.value, Some(1.5e-15));

        let Statement::Element(found) = statement("r7 a b 2k", &here()).unwrap() else { panic!() };
        assert_eq!(found.kind, ElementKind::Resistor);
        assert_eq!(found.value, Some(2e3));

        println!("reading control lines in any case");
        assert_eq!(
            statement(".SUBCKT inv A Y VDD VSS", &here()).unwrap(),
            Statement::Subcircuit { name: "inv".into(), ports: vec!["A".into(), "Y".into(), "VDD".into(), "VSS".into()] }
        );
        assert_eq!(statement(".Ends inv", &here()).unwrap(), Statement::Ends);
        assert_eq!(statement(".INCLUDE \"cells/a.spice\"", &here()).unwrap(), Statement::Include("cells/a.spice".into()));
    }

    #[test]
    fn garbled_lines_fail() {
        println!("each garbled line fails with its own message");
        let cases = [
            ("X5 VGND a Q VNB nfet w=650000u l=", "parameter l has no value"),
            ("M1 d g s nch", "transistor M1 needs drain"),
            ("X1 model", "instance X1 needs nodes"),
            ("Q1 c b e npn", "element Q1 is of a type"),
            ("C1 a b", "C1 has no value"),
            (".subckt", ".subckt has no name"),
            (".frobnicate", "unknown control line .frobnicate"),
            ("X1 a b w=1u c", "`c` follows the parameters"),
            ("= 3", "unexpected `= 3`"),
        ];
        for (line, expected) in cases {
            let error = statement(line, &here()).unwrap_err();
            println!("  {:40} -> {}", line, error);
            assert!(error.contains(expected), "{} gave {}", line, error);
        }
    }
}
