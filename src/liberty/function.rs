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

/// Most names that a smallest sum of products is searched over.
pub const MOST_COVER_NAMES: usize = 6;

/// The smallest sum of products over `names` that is true on every vector of
/// `on` and false on every vector of `off`, each vector giving the level of
/// each name in order. Vectors in neither list may fall either way. Products
/// are counted first, then literals. Gives None where `off` is empty, as the
/// function is then true everywhere.
pub fn smallest_cover(names: &[String], on: &[Vec<u8>], off: &[Vec<u8>]) -> Result<Option<String>, String> {
    if names.len() > MOST_COVER_NAMES {
        return Err(format!("a cover over {} names is past the {} searched", names.len(), MOST_COVER_NAMES));
    }
    if on.iter().chain(off).any(|vector| vector.len() != names.len() || vector.iter().any(|level| *level > 1)) {
        return Err(format!("a vector does not give 0 or 1 for each of {}", names.join(", ")));
    }
    if on.is_empty() {
        return Err("a cover needs at least one vector where it is true".into());
    }
    if on.iter().any(|vector| off.contains(vector)) {
        return Err("a vector is both in and out of the cover".into());
    }
    if off.is_empty() {
        return Ok(None);
    }

    // Every product that holds no vector of `off`, each a level or a free name
    type Product = Vec<Option<u8>>;
    let holds = |product: &Product, vector: &Vec<u8>| product.iter().zip(vector).all(|(literal, level)| literal.is_none_or(|wanted| wanted == *level));
    let mut products: Vec<Product> = vec![Vec::new()];
    for _ in names {
        products = products.into_iter().flat_map(|product| [None, Some(0), Some(1)].map(|literal| [product.clone(), vec![literal]].concat())).collect();
    }
    let candidates: Vec<Product> = products
        .into_iter()
        .filter(|product| !off.iter().any(|vector| holds(product, vector)) && on.iter().any(|vector| holds(product, vector)))
        .collect();
    let primes: Vec<&Product> = candidates
        .iter()
        .filter(|product| !candidates.iter().any(|other| other != *product && other.iter().zip(product.iter()).all(|(wide, narrow)| wide.is_none() || wide == narrow)))
        .collect();

    // Search the fewest primes that hold every vector of `on`, then the fewest
    // literals, then the products that name the earlier names, so that a tie
    // always falls the same way
    let bound = |index: usize| -> Vec<(usize, u8)> { primes[index].iter().enumerate().filter_map(|(place, literal)| literal.map(|level| (place, level))).collect() };
    let rank = |chosen: &[usize]| -> (usize, Vec<Vec<(usize, u8)>>) {
        let mut terms: Vec<Vec<(usize, u8)>> = chosen.iter().map(|&index| bound(index)).collect();
        terms.sort();
        (terms.iter().map(Vec::len).sum(), terms)
    };
    for count in 1..=primes.len() {
        let mut best: Option<Vec<usize>> = None;
        let mut chosen = Vec::new();
        search(primes.len(), count, 0, &mut chosen, &mut |chosen| {
            let covers = on.iter().all(|vector| chosen.iter().any(|&index| holds(primes[index], vector)));
            if covers && best.as_ref().is_none_or(|known| rank(chosen) < rank(known)) {
                best = Some(chosen.to_vec());
            }
        });
        if let Some(mut best) = best {
            best.sort_by_key(|&index| bound(index));
            let terms: Vec<String> = best
                .iter()
                .map(|&index| {
                    let parts: Vec<String> = primes[index]
                        .iter()
                        .zip(names)
                        .filter_map(|(literal, name)| literal.map(|level| if level == 1 { name.clone() } else { format!("!{}", name) }))
                        .collect();
                    if parts.len() > 1 && best.len() > 1 { format!("({})", parts.join("&")) } else { parts.join("&") }
                })
                .collect();
            return Ok(Some(terms.join("|")));
        }
    }
    Err("no sum of products holds every vector".into())
}

/// Call `visit` with every choice of `count` indices below `total`, in order.
fn search(total: usize, count: usize, from: usize, chosen: &mut Vec<usize>, visit: &mut dyn FnMut(&[usize])) {
    if chosen.len() == count {
        visit(chosen);
        return;
    }
    for index in from..total {
        chosen.push(index);
        search(total, count, index + 1, chosen, visit);
        chosen.pop();
    }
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

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn smallest_cover_merges_three_of_four_vectors_into_an_or() {
        println!("function: GATE|SCE from three of the four vectors, and !GATE&!SCE from the fourth");
        let pins = names(&["GATE", "SCE"]);
        let others = [vec![0, 1], vec![1, 0], vec![1, 1]];
        assert_eq!(smallest_cover(&pins, &others, &[vec![0, 0]]).unwrap().as_deref(), Some("GATE|SCE"));
        assert_eq!(smallest_cover(&pins, &[vec![0, 0]], &others).unwrap().as_deref(), Some("!GATE&!SCE"));
    }

    #[test]
    fn smallest_cover_of_an_exclusive_or_keeps_both_products() {
        println!("function: A xor B needs two products of two literals");
        let pins = names(&["A", "B"]);
        let cover = smallest_cover(&pins, &[vec![0, 1], vec![1, 0]], &[vec![0, 0], vec![1, 1]]).unwrap().unwrap();
        assert_eq!(cover, "(!A&B)|(A&!B)");
        let parsed = parse(&cover).unwrap();
        for (a, b) in [(false, false), (false, true), (true, false), (true, true)] {
            let levels = HashMap::from([("A".to_string(), a), ("B".to_string(), b)]);
            assert_eq!(parsed.evaluate(&levels), a != b);
        }
    }

    #[test]
    fn smallest_cover_uses_free_vectors_and_drops_a_pin_that_does_not_matter() {
        println!("function: CLK alone splits four vectors of CLK and D, and a free vector shortens the cover");
        let pins = names(&["CLK", "D"]);
        assert_eq!(smallest_cover(&pins, &[vec![1, 0], vec![1, 1]], &[vec![0, 0], vec![0, 1]]).unwrap().as_deref(), Some("CLK"));
        assert_eq!(smallest_cover(&pins, &[vec![1, 1]], &[vec![0, 0]]).unwrap().as_deref(), Some("CLK"));
        assert_eq!(smallest_cover(&pins, &[vec![1, 1]], &[]).unwrap(), None);
    }

    #[test]
    fn smallest_cover_refuses_what_it_cannot_hold() {
        println!("function: a vector in and out, no vector in, a short vector and too many names fail");
        let pins = names(&["A", "B"]);
        assert!(smallest_cover(&pins, &[vec![0, 1]], &[vec![0, 1]]).is_err());
        assert!(smallest_cover(&pins, &[], &[vec![0, 1]]).is_err());
        assert!(smallest_cover(&pins, &[vec![0]], &[vec![1, 1]]).is_err());
        assert!(smallest_cover(&pins, &[vec![0, 2]], &[vec![1, 1]]).is_err());
        let many = names(&["A", "B", "C", "D", "E", "F", "G"]);
        assert!(smallest_cover(&many, &[vec![0; 7]], &[vec![1; 7]]).is_err());
    }
}
