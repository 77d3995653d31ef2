// ---------------------------------------------------------------------------
// lexer.rs   Liberty tokens with their line numbers
// ---------------------------------------------------------------------------

use anyhow::{bail, Result};

#[derive(Debug, PartialEq)]
pub(crate) enum Kind {
    Word,
    Quoted,
    Mark(char),
}

#[derive(Debug)]
pub(crate) struct Token {
    pub(crate) kind: Kind,
    pub(crate) text: String,
    pub(crate) line: usize,
}

/// True when only blanks are left before the end of the line.
fn ends_line(rest: &[char]) -> bool {
    rest.iter()
        .take_while(|c| **c != '\n')
        .all(|c| c.is_whitespace())
}

pub(crate) fn tokenize(text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;

    while at < chars.len() {
        let c = chars[at];
        match c {
            '\n' => {
                line += 1;
                at += 1;
            }
            '\\' if ends_line(&chars[at + 1..]) => at += 1,
            c if c.is_whitespace() => at += 1,
            '/' if chars.get(at + 1) == Some(&'*') => {
                let start = line;
                at += 2;
                loop {
                    match chars.get(at) {
                        None => bail!("line {start}: comment is not closed"),
                        Some('*') if chars.get(at + 1) == Some(&'/') => {
                            at += 2;
                            break;
                        }
                        Some('\n') => line += 1,
                        _ => {}
                    }
                    at += 1;
                }
            }
            '"' => {
                let start = line;
                let mut value = String::new();
                at += 1;
                loop {
                    match chars.get(at) {
                        None => bail!("line {start}: string is not closed"),
                        Some('"') => break,
                        Some('\\') if chars.get(at + 1) == Some(&'\n') => {
                            line += 1;
                            at += 1;
                        }
                        Some('\n') => {
                            line += 1;
                            value.push('\n');
                        }
                        Some(other) => value.push(*other),
                    }
                    at += 1;
                }
                at += 1;
                tokens.push(Token {
                    kind: Kind::Quoted,
                    text: value,
                    line: start,
                });
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                tokens.push(Token {
                    kind: Kind::Mark(c),
                    text: c.to_string(),
                    line,
                });
                at += 1;
            }
            _ => {
                let mut word = String::new();
                while let Some(&next) = chars.get(at) {
                    if next.is_whitespace()
                        || "(){}:;,\"".contains(next)
                        || (next == '/' && chars.get(at + 1) == Some(&'*'))
                    {
                        break;
                    }
                    word.push(next);
                    at += 1;
                }
                if word.is_empty() {
                    bail!("line {line}: stray `{c}`");
                }
                tokens.push(Token {
                    kind: Kind::Word,
                    text: word,
                    line,
                });
            }
        }
    }
    Ok(tokens)
}
