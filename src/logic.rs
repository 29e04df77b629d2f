// Liberty function strings: parsing and evaluation over named levels.

use anyhow::{anyhow, bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Constant(bool),
    Name(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        match c {
            ' ' | '\t' => {
                chars.next();
            }
            '!' => {
                chars.next();
                out.push(Token::Not);
            }
            '\'' => {
                chars.next();
                out.push(Token::Postfix);
            }
            '&' | '*' => {
                chars.next();
                out.push(Token::And);
            }
            '|' | '+' => {
                chars.next();
                out.push(Token::Or);
            }
            '^' => {
                chars.next();
                out.push(Token::Xor);
            }
            '(' => {
                chars.next();
                out.push(Token::Open);
            }
            ')' => {
                chars.next();
                out.push(Token::Close);
            }
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut word = String::new();
                while let Some(&c) = chars.peek() {
                    if !(c.is_ascii_alphanumeric() || c == '_') {
                        break;
                    }
                    word.push(c);
                    chars.next();
                }
                out.push(match word.as_str() {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    _ if word.starts_with(|c: char| c.is_ascii_digit()) => bail!("{word} is no name or constant"),
                    _ => Token::Name(word),
                });
            }
            other => bail!("unexpected character {other:?}"),
        }
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    next: usize,
}

// precedence from loosest: |, ^, & (also by juxtaposition), then ! and '
impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next)
    }

    fn take(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.next).cloned();
        self.next += 1;
        token
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.next += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.next += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.next += 1,
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => return Ok(left),
            }
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.take() {
            Some(Token::Not) => Expr::Not(Box::new(self.unary()?)),
            Some(Token::Name(name)) => Expr::Name(name),
            Some(Token::Constant(value)) => Expr::Constant(value),
            Some(Token::Open) => {
                let inner = self.or()?;
                if self.take() != Some(Token::Close) {
                    bail!("a parenthesis is not closed");
                }
                inner
            }
            Some(other) => bail!("unexpected {other:?}"),
            None => bail!("the expression ends too early"),
        };
        while self.peek() == Some(&Token::Postfix) {
            self.next += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

/// Parses a Liberty function string such as "(SE & SI) | (!SE & D)".
pub fn parse(text: &str) -> Result<Expr> {
    let fail = |error: anyhow::Error| anyhow!("function \"{text}\": {error}");
    let mut parser = Parser { tokens: tokens(text).map_err(fail)?, next: 0 };
    if parser.tokens.is_empty() {
        return Err(fail(anyhow!("it is empty")));
    }
    let expr = parser.or().map_err(fail)?;
    if parser.next < parser.tokens.len() {
        return Err(fail(anyhow!("unexpected {:?} after the expression", parser.tokens[parser.next])));
    }
    Ok(expr)
}

impl Expr {
    /// Names the expression reads, each once, in order of first use.
    pub fn names(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Name(name) => {
                if !names.contains(name) {
                    names.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.collect(names),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }

    /// Value with each name's level from `levels`; a name without a level fails.
    pub fn evaluate(&self, levels: &[(&str, bool)]) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Name(name) => {
                levels
                    .iter()
                    .find(|(known, _)| known == name)
                    .ok_or_else(|| anyhow!("{name} has no level"))?
                    .1
            }
            Expr::Not(inner) => !inner.evaluate(levels)?,
            Expr::And(a, b) => a.evaluate(levels)? && b.evaluate(levels)?,
            Expr::Or(a, b) => a.evaluate(levels)? || b.evaluate(levels)?,
            Expr::Xor(a, b) => a.evaluate(levels)? ^ b.evaluate(levels)?,
        })
    }
}

/// Every assignment of `pins`, the first pin the most significant, from all low to all high.
pub fn assignments(pins: &[String]) -> Vec<Vec<bool>> {
    (0..1usize << pins.len())
        .map(|code| (0..pins.len()).map(|bit| code >> (pins.len() - 1 - bit) & 1 == 1).collect())
        .collect()
}

/// A side state as it is recorded, such as "SE=0 D=1 SI=0".
pub fn label(pins: &[String], levels: &[bool]) -> String {
    pins.iter().zip(levels).map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn value(text: &str, levels: &[(&str, bool)]) -> bool {
        parse(text).unwrap().evaluate(levels).unwrap()
    }

    #[test]
    fn scan_mux_truth_table() {
        let next = parse("(SE & SI) | (!SE & D)").unwrap();
        assert_eq!(next.names(), ["SE", "SI", "D"]);
        for se in [false, true] {
            for d in [false, true] {
                for si in [false, true] {
                    let levels = [("SE", se), ("D", d), ("SI", si)];
                    assert_eq!(next.evaluate(&levels).unwrap(), if se { si } else { d }, "{levels:?}");
                }
            }
        }
    }

    #[test]
    fn precedence_and_aliases() {
        // & binds tighter than ^, which binds tighter than |
        assert!(value("A | B & C", &[("A", true), ("B", false), ("C", false)]));
        assert!(!value("(A | B) & C", &[("A", true), ("B", false), ("C", false)]));
        assert!(!value("A ^ B & C", &[("A", true), ("B", true), ("C", true)]));
        assert!(value("A B + C'", &[("A", false), ("B", true), ("C", false)]));
        assert!(value("A * B", &[("A", true), ("B", true)]));
        assert!(!value("!A'", &[("A", false)]));
        assert!(value("ENA | SE", &[("ENA", false), ("SE", true)]));
        assert!(!value("CLK & IQ", &[("CLK", true), ("IQ", false)]));
        assert!(value("1 & !0", &[]));
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["", "A &", "(A | B", "A | B)", "A % B", "2A", "& A", "A !"] {
            assert!(parse(text).is_err(), "{text:?}");
        }
        let error = parse("A | B)").unwrap_err().to_string();
        assert!(error.contains("function \"A | B)\""), "{error}");
    }

    #[test]
    fn missing_level_fails() {
        let error = parse("A & B").unwrap().evaluate(&[("A", true)]).unwrap_err();
        assert!(error.to_string().contains("B has no level"), "{error}");
    }

    #[test]
    fn assignments_count_up() {
        let pins = vec!["SE".to_string(), "D".to_string()];
        assert_eq!(assignments(&pins), [[false, false], [false, true], [true, false], [true, true]]);
        assert_eq!(label(&pins, &[true, false]), "SE=1 D=0");
        assert_eq!(assignments(&[]), [Vec::<bool>::new()]);
    }
}
