// Liberty Boolean functions

use std::collections::{BTreeSet, HashMap};

/// Most inputs that a truth-table comparison takes on.
pub const MOST_INPUTS: usize = 16;

#[derive(Clone, Debug, PartialEq)]
pub enum Expression {
    Constant(bool),
    Name(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Apostrophe,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let mut found = Vec::new();
    let mut characters = text.char_indices().peekable();
    while let Some(&(offset, c)) = characters.peek() {
        let token = match c {
            ' ' | '\t' => {
                characters.next();
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Apostrophe,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&(_, c)) = characters.peek() {
                    if c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']' | '.') {
                        name.push(c);
                        characters.next();
                    } else {
                        break;
                    }
                }
                found.push(match name.as_str() {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    _ if name.starts_with(|c: char| c.is_ascii_digit()) => {
                        return Err(format!("'{}' in \"{}\" is neither a name nor 0 or 1", name, text));
                    }
                    _ => Token::Name(name),
                });
                continue;
            }
            other => return Err(format!("'{}' at {} in \"{}\" is not an operator", other, offset, text)),
        };
        found.push(token);
        characters.next();
    }
    Ok(found)
}

struct Reader<'a> {
    tokens: &'a [Token],
    at: usize,
    text: &'a str,
}

impl Reader<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expression, String> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expression::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    /// AND binds by `&`, `*` or by two operands side by side.
    fn and(&mut self) -> Result<Expression, String> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.at += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => return Ok(left),
            }
            left = Expression::And(Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expression, String> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expression, String> {
        let mut operand = match self.peek().cloned() {
            Some(Token::Not) => {
                self.at += 1;
                Expression::Not(Box::new(self.unary()?))
            }
            Some(Token::Name(name)) => {
                self.at += 1;
                Expression::Name(name)
            }
            Some(Token::Constant(value)) => {
                self.at += 1;
                Expression::Constant(value)
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    return Err(format!("\"{}\" has an unclosed '('", self.text));
                }
                self.at += 1;
                inner
            }
            Some(other) => return Err(format!("\"{}\" has {:?} where an operand belongs", self.text, other)),
            None => return Err(format!("\"{}\" ends where an operand belongs", self.text)),
        };
        while self.peek() == Some(&Token::Apostrophe) {
            self.at += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }
}

/// Parse a function such as "!RESET_B", "(A&B)+C" or "RESET_B'".
pub fn parse(text: &str) -> Result<Expression, String> {
    let tokens = tokens(text)?;
    let mut reader = Reader { tokens: &tokens, at: 0, text };
    let expression = reader.or()?;
    if reader.at != tokens.len() {
        return Err(format!("\"{}\" has {:?} after a whole expression", text, tokens[reader.at]));
    }
    Ok(expression)
}

impl Expression {
    pub fn names(&self, into: &mut BTreeSet<String>) {
        match self {
            Expression::Constant(_) => {}
            Expression::Name(name) => {
                into.insert(name.clone());
            }
            Expression::Not(inner) => inner.names(into),
            Expression::And(left, right) | Expression::Or(left, right) | Expression::Xor(left, right) => {
                left.names(into);
                right.names(into);
            }
        }
    }

    pub fn evaluate(&self, levels: &HashMap<String, bool>) -> bool {
        match self {
            Expression::Constant(value) => *value,
            Expression::Name(name) => levels[name],
            Expression::Not(inner) => !inner.evaluate(levels),
            Expression::And(left, right) => left.evaluate(levels) && right.evaluate(levels),
            Expression::Or(left, right) => left.evaluate(levels) || right.evaluate(levels),
            Expression::Xor(left, right) => left.evaluate(levels) != right.evaluate(levels),
        }
    }

    pub fn rename(&self, names: &HashMap<String, String>) -> Expression {
        match self {
            Expression::Constant(value) => Expression::Constant(*value),
            Expression::Name(name) => Expression::Name(names.get(name).unwrap_or(name).clone()),
            Expression::Not(inner) => Expression::Not(Box::new(inner.rename(names))),
            Expression::And(left, right) => Expression::And(Box::new(left.rename(names)), Box::new(right.rename(names))),
            Expression::Or(left, right) => Expression::Or(Box::new(left.rename(names)), Box::new(right.rename(names))),
            Expression::Xor(left, right) => Expression::Xor(Box::new(left.rename(names)), Box::new(right.rename(names))),
        }
    }
}

/// Whether two functions agree on every input, with each (complement, name) pair of
/// `complements` tied so that the complement is the inverse of the name.
pub fn equivalent(first: &Expression, second: &Expression, complements: &[(String, String)]) -> Result<bool, String> {
    let mut names = BTreeSet::new();
    first.names(&mut names);
    second.names(&mut names);
    for (complement, name) in complements {
        if names.remove(complement) {
            names.insert(name.clone());
        }
    }
    let free: Vec<String> = names.into_iter().collect();
    if free.len() > MOST_INPUTS {
        return Err(format!("{} inputs are too many for a truth table", free.len()));
    }
    let mut levels = HashMap::new();
    for row in 0u32..(1 << free.len()) {
        for (bit, name) in free.iter().enumerate() {
            levels.insert(name.clone(), row >> bit & 1 == 1);
        }
        for (complement, name) in complements {
            if let Some(&level) = levels.get(name) {
                levels.insert(complement.clone(), !level);
            }
        }
        if first.evaluate(&levels) != second.evaluate(&levels) {
            return Ok(false);
        }
    }
    Ok(true)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn same(first: &str, second: &str) -> bool {
        equivalent(&parse(first).unwrap(), &parse(second).unwrap(), &[]).unwrap()
    }

    #[test]
    fn inversions_written_three_ways_agree() {
        println!("function: !RESET_B, (!RESET_B), RESET_B' agree; RESET_B does not");
        for (first, second) in [("!RESET_B", "(!RESET_B)"), ("(!RESET_B)", "RESET_B'"), ("RESET_B'", "!RESET_B")] {
            assert!(same(first, second), "{} {}", first, second);
        }
        assert!(!same("!RESET_B", "RESET_B"));
        assert!(!same("RESET_B", "!RESET_B"));
    }

    #[test]
    fn operators_and_precedence() {
        println!("function: AND before OR, XOR before AND, side by side is AND");
        assert!(same("A&B|C", "(A*B)+C"));
        assert!(same("A B + C", "C | A & B"));
        assert!(!same("A&B|C", "A&(B|C)"));
        assert!(same("A^B&C", "(A^B)&C"));
        assert!(same("(A B)'", "!A+!B"));
        assert!(same("A&1", "A|0"));
    }

    #[test]
    fn complements_are_tied() {
        println!("function: IQ_N is the inverse of IQ when tied");
        let tied = vec![("IQ_N".to_string(), "IQ".to_string())];
        assert!(equivalent(&parse("IQ_N").unwrap(), &parse("!IQ").unwrap(), &tied).unwrap());
        assert!(!equivalent(&parse("IQ_N").unwrap(), &parse("IQ").unwrap(), &tied).unwrap());
        assert!(!equivalent(&parse("IQ_N").unwrap(), &parse("!IQ").unwrap(), &[]).unwrap());
    }

    #[test]
    fn input_count_just_past_the_limit_fails() {
        println!("function: {} inputs compare, {} do not", MOST_INPUTS, MOST_INPUTS + 1);
        let names = |count: usize| (0..count).map(|index| format!("I{}", index)).collect::<Vec<_>>();
        let widest = parse(&names(MOST_INPUTS).join("&")).unwrap();
        assert!(equivalent(&widest, &widest, &[]).unwrap());
        let too_wide = parse(&names(MOST_INPUTS + 1).join("|")).unwrap();
        assert!(equivalent(&too_wide, &too_wide, &[]).is_err());
    }

    #[test]
    fn garbled_functions_fail() {
        println!("function: dangling operator, unclosed parenthesis, stray character, empty");
        for text in ["A &", "(A|B", "A % B", "", "A)", "2B"] {
            let error = parse(text).unwrap_err();
            println!("  {}", error);
        }
    }
}
