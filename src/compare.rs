// ---------------------------------------------------------------------------
// compare.rs   discovered arcs against a shipped Liberty
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::logic;
use crate::netlist;
use crate::report::TextTable;
use crate::spec::Spec;

/// The metadata of one `timing` group, the only part of a Liberty that the
/// comparison reads.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct ArcKey {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
}

// ---------------------------------------------------------------------------
// Liberty arc reader
// ---------------------------------------------------------------------------

const TIMING_TYPES: &[&str] = &[
    "combinational",
    "combinational_rise",
    "combinational_fall",
    "three_state_enable",
    "three_state_enable_rise",
    "three_state_enable_fall",
    "three_state_disable",
    "three_state_disable_rise",
    "three_state_disable_fall",
    "rising_edge",
    "falling_edge",
    "preset",
    "clear",
    "setup_rising",
    "setup_falling",
    "hold_rising",
    "hold_falling",
    "recovery_rising",
    "recovery_falling",
    "removal_rising",
    "removal_falling",
    "skew_rising",
    "skew_falling",
    "min_pulse_width",
    "minimum_period",
    "max_clock_tree_path",
    "min_clock_tree_path",
    "non_seq_setup_rising",
    "non_seq_setup_falling",
    "non_seq_hold_rising",
    "non_seq_hold_falling",
    "nochange_high_high",
    "nochange_high_low",
    "nochange_low_high",
    "nochange_low_low",
];

const TIMING_SENSES: &[&str] = &["positive_unate", "negative_unate", "non_unate"];

/// The arcs of `cell` in a Liberty file, one per related pin of every
/// `timing` group of every `pin` group. The whole file is scanned for
/// balanced groups, but only the four arc attributes of the cell's timing
/// groups are interpreted.
pub fn liberty_arcs(path: &Path, cell: &str) -> Result<Vec<ArcKey>> {
    let bytes = std::fs::read(path)
        .with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    read_arcs(&bytes, cell).with_context(|| format!("Liberty file {}", path.display()))
}

enum Kind {
    Cell,
    Pin(Vec<String>),
    Timing(Timing),
    Other,
}

struct Group {
    name: String,
    line: usize,
    kind: Kind,
}

#[derive(Default)]
struct Timing {
    line: usize,
    related_pin: Option<String>,
    timing_type: Option<String>,
    timing_sense: Option<String>,
    when: Option<String>,
}

fn read_arcs(bytes: &[u8], cell: &str) -> Result<Vec<ArcKey>> {
    let mut scanner = Scanner {
        text: bytes,
        at: 0,
        line: 1,
    };
    let mut stack: Vec<Group> = Vec::new();
    let mut found: Option<usize> = None;
    let mut arcs = Vec::new();

    loop {
        scanner.skip_blank()?;
        let Some(next) = scanner.peek() else { break };
        let line = scanner.line;

        // Group end
        if next == b'}' {
            scanner.at += 1;
            let group = stack
                .pop()
                .ok_or_else(|| anyhow!("line {line}: `}}` closes no group"))?;
            if let Kind::Timing(timing) = group.kind {
                let pins = match stack.last().map(|parent| &parent.kind) {
                    Some(Kind::Pin(pins)) => pins.clone(),
                    _ => unreachable!("timing groups are only tracked inside pin groups"),
                };
                arcs.extend(timing_arcs(&pins, timing)?);
            }
            continue;
        }

        let name = scanner.word();
        if name.is_empty() {
            bail!("line {line}: cannot read `{}`", scanner.rest_of_line());
        }
        scanner.skip_blank()?;
        match scanner.peek() {
            // Simple attribute
            Some(b':') => {
                scanner.at += 1;
                let value = scanner.simple_value(&name, line)?;
                if let Some(Group {
                    kind: Kind::Timing(timing),
                    ..
                }) = stack.last_mut()
                {
                    let slot = match name.as_str() {
                        "related_pin" => &mut timing.related_pin,
                        "timing_type" => &mut timing.timing_type,
                        "timing_sense" => &mut timing.timing_sense,
                        "when" => &mut timing.when,
                        _ => continue,
                    };
                    if slot.is_some() {
                        bail!(
                            "line {line}: second `{name}` in the timing group of line {}",
                            timing.line
                        );
                    }
                    *slot = Some(attribute_text(&name, &value, line)?);
                }
            }

            // Group head or complex attribute
            Some(b'(') => {
                scanner.at += 1;
                let arguments = scanner.arguments(&name, line)?;
                scanner.skip_blank()?;
                match scanner.peek() {
                    Some(b';') => scanner.at += 1,
                    Some(b'{') => {
                        scanner.at += 1;
                        let in_cell = stack.iter().any(|group| matches!(group.kind, Kind::Cell));
                        let kind = match (name.as_str(), stack.last().map(|parent| &parent.kind)) {
                            ("cell", _)
                                if !in_cell
                                    && split_arguments(&arguments).first().map(String::as_str)
                                        == Some(cell) =>
                            {
                                if let Some(first) = found {
                                    bail!("line {line}: cell {cell} is given a second time, first at line {first}");
                                }
                                found = Some(line);
                                Kind::Cell
                            }
                            ("pin", _) if in_cell => {
                                let pins = split_arguments(&arguments);
                                if pins.is_empty() {
                                    bail!("line {line}: pin group has no name");
                                }
                                Kind::Pin(pins)
                            }
                            ("timing", Some(Kind::Pin(_))) => Kind::Timing(Timing {
                                line,
                                ..Timing::default()
                            }),
                            _ => Kind::Other,
                        };
                        stack.push(Group { name, line, kind });
                    }
                    // Liberty lets the semicolon after a complex attribute go.
                    _ => {}
                }
            }

            Some(_) | None => bail!("line {line}: `{name}` is followed by neither `:` nor `(`"),
        }
    }

    if let Some(open) = stack.last() {
        bail!("line {}: group `{}` is never closed", open.line, open.name);
    }
    if found.is_none() {
        bail!("cell {cell} is not in the file");
    }
    Ok(arcs)
}

fn timing_arcs(pins: &[String], timing: Timing) -> Result<Vec<ArcKey>> {
    let line = timing.line;
    let related = timing
        .related_pin
        .ok_or_else(|| anyhow!("line {line}: timing group has no related_pin"))?;
    let related: Vec<&str> = related.split_whitespace().collect();
    if related.is_empty() {
        bail!("line {line}: timing group has an empty related_pin");
    }
    // Liberty's default when timing_type is left out.
    let timing_type = timing
        .timing_type
        .unwrap_or_else(|| "combinational".to_string());

    let mut arcs = Vec::new();
    for pin in pins {
        for related_pin in &related {
            arcs.push(ArcKey {
                related_pin: related_pin.to_string(),
                pin: pin.clone(),
                timing_type: timing_type.clone(),
                timing_sense: timing.timing_sense.clone(),
                when: timing.when.clone(),
            });
        }
    }
    Ok(arcs)
}

/// The text of one of the four arc attributes, checked against its syntax.
fn attribute_text(name: &str, value: &str, line: usize) -> Result<String> {
    let text = if let Some(inner) = value.strip_prefix('"') {
        match inner.strip_suffix('"') {
            Some(inner) if !inner.contains('"') => inner.trim().to_string(),
            _ => bail!("line {line}: cannot read {name} value `{value}`"),
        }
    } else if value.contains(char::is_whitespace) || value.contains('"') {
        bail!("line {line}: cannot read {name} value `{value}`");
    } else {
        value.to_string()
    };
    if text.is_empty() {
        bail!("line {line}: {name} is empty");
    }

    match name {
        "timing_type" if !TIMING_TYPES.contains(&text.as_str()) => {
            bail!("line {line}: unknown timing_type `{text}`")
        }
        "timing_sense" if !TIMING_SENSES.contains(&text.as_str()) => {
            bail!("line {line}: unknown timing_sense `{text}`")
        }
        "when" => {
            parse_when(&text).with_context(|| format!("line {line}: cannot read when `{text}`"))?;
        }
        _ => {}
    }
    Ok(text)
}

fn split_arguments(arguments: &str) -> Vec<String> {
    arguments
        .split(',')
        .map(|part| part.trim().trim_matches('"').trim().to_string())
        .filter(|part| !part.is_empty())
        .collect()
}

// ---------------------------------------------------------------------------
// Scanner
// ---------------------------------------------------------------------------

struct Scanner<'a> {
    text: &'a [u8],
    at: usize,
    line: usize,
}

impl Scanner<'_> {
    fn peek(&self) -> Option<u8> {
        self.text.get(self.at).copied()
    }

    fn advance(&mut self) -> Option<u8> {
        let byte = self.peek()?;
        self.at += 1;
        if byte == b'\n' {
            self.line += 1;
        }
        Some(byte)
    }

    /// Spaces, newlines, `/* */` comments and backslash line continuations.
    fn skip_blank(&mut self) -> Result<()> {
        while let Some(byte) = self.peek() {
            match byte {
                b' ' | b'\t' | b'\r' | b'\n' => {
                    self.advance();
                }
                b'\\' if matches!(self.text.get(self.at + 1..self.at + 2), Some(b"\n")) => {
                    self.advance();
                    self.advance();
                }
                b'\\' if matches!(self.text.get(self.at + 1..self.at + 3), Some(b"\r\n")) => {
                    self.at += 2;
                    self.advance();
                }
                b'/' if self.text.get(self.at + 1) == Some(&b'*') => self.comment()?,
                _ => break,
            }
        }
        Ok(())
    }

    fn comment(&mut self) -> Result<()> {
        let line = self.line;
        self.at += 2;
        loop {
            match self.advance() {
                Some(b'*') if self.peek() == Some(b'/') => {
                    self.at += 1;
                    return Ok(());
                }
                Some(_) => {}
                None => bail!("line {line}: comment is never closed"),
            }
        }
    }

    fn quoted(&mut self) -> Result<()> {
        let line = self.line;
        self.at += 1;
        loop {
            match self.advance() {
                Some(b'"') => return Ok(()),
                Some(b'\\') => {
                    self.advance();
                }
                // A string may continue on the next line only after a backslash.
                Some(b'\n') | None => bail!("line {line}: quoted string is not closed on its line"),
                Some(_) => {}
            }
        }
    }

    fn word(&mut self) -> String {
        let start = self.at;
        while let Some(byte) = self.peek() {
            if byte.is_ascii_whitespace() || b"(){}:;\",\\".contains(&byte) {
                break;
            }
            self.at += 1;
        }
        String::from_utf8_lossy(&self.text[start..self.at]).into_owned()
    }

    /// Text after `:` up to the semicolon or the end of the line. A value
    /// that runs into a brace or the end of the file is unreadable.
    fn simple_value(&mut self, name: &str, line: usize) -> Result<String> {
        let mut value = Vec::new();
        loop {
            match self.peek() {
                Some(b';') => {
                    self.at += 1;
                    break;
                }
                Some(b'"') => {
                    let start = self.at;
                    self.quoted()?;
                    value.extend_from_slice(&self.text[start..self.at]);
                }
                Some(b'/') if self.text.get(self.at + 1) == Some(&b'*') => self.comment()?,
                // Some kit files end simple attributes at the newline.
                Some(b'\n') if !value.iter().all(u8::is_ascii_whitespace) => break,
                Some(b'\n' | b'{' | b'}') | None => {
                    bail!("line {line}: attribute `{name}` has no value or no closing `;`")
                }
                Some(byte) => {
                    value.push(byte);
                    self.at += 1;
                }
            }
        }
        let value = String::from_utf8_lossy(&value).trim().to_string();
        if value.is_empty() {
            bail!("line {line}: attribute `{name}` has no value");
        }
        Ok(value)
    }

    /// Text between the parentheses of a group head or complex attribute.
    fn arguments(&mut self, name: &str, line: usize) -> Result<String> {
        let start = self.at;
        loop {
            match self.peek() {
                Some(b')') => {
                    let text = String::from_utf8_lossy(&self.text[start..self.at]).into_owned();
                    self.at += 1;
                    return Ok(text);
                }
                Some(b'"') => self.quoted()?,
                Some(b'(' | b'{' | b'}' | b';') | None => {
                    bail!("line {line}: `{name} (` is never closed")
                }
                Some(_) => {
                    self.advance();
                }
            }
        }
    }

    fn rest_of_line(&self) -> String {
        let end = self.text[self.at..]
            .iter()
            .position(|&byte| byte == b'\n')
            .map_or(self.text.len(), |offset| self.at + offset);
        String::from_utf8_lossy(&self.text[self.at..end])
            .trim()
            .to_string()
    }
}

// ---------------------------------------------------------------------------
// Discovered arcs
// ---------------------------------------------------------------------------

pub fn discovered_arcs(cell: &logic::Cell) -> Vec<ArcKey> {
    cell.arcs
        .iter()
        .map(|arc| ArcKey {
            related_pin: arc.related_pin.clone(),
            pin: arc.pin.clone(),
            timing_type: arc.timing_type.liberty().to_string(),
            timing_sense: arc.sense.map(|sense| sense.liberty().to_string()),
            when: arc.when.clone(),
        })
        .collect()
}

// ---------------------------------------------------------------------------
// When expressions
// ---------------------------------------------------------------------------
//
// Liberty precedence, tightest first: `!` and postfix `'`, then `^`, then
// `&`, `*` or plain juxtaposition, then `|` and `+`.

/// Most variables that two `when`s may have between them.
const MOST_WHEN_VARIABLES: usize = 16;

#[derive(Clone, Debug)]
enum Expression {
    Constant(bool),
    Variable(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

impl Expression {
    fn variables(&self, into: &mut BTreeSet<String>) {
        match self {
            Expression::Constant(_) => {}
            Expression::Variable(name) => {
                into.insert(name.clone());
            }
            Expression::Not(inner) => inner.variables(into),
            Expression::And(left, right)
            | Expression::Or(left, right)
            | Expression::Xor(left, right) => {
                left.variables(into);
                right.variables(into);
            }
        }
    }

    fn eval(&self, levels: &BTreeMap<&str, bool>) -> bool {
        match self {
            Expression::Constant(value) => *value,
            Expression::Variable(name) => levels[name.as_str()],
            Expression::Not(inner) => !inner.eval(levels),
            Expression::And(left, right) => left.eval(levels) && right.eval(levels),
            Expression::Or(left, right) => left.eval(levels) || right.eval(levels),
            Expression::Xor(left, right) => left.eval(levels) != right.eval(levels),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Name(String),
    Constant(bool),
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&symbol) = chars.peek() {
        let token = match symbol {
            ' ' | '\t' => {
                chars.next();
                continue;
            }
            '!' => Token::Not,
            '\'' => Token::Prime,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            symbol if symbol.is_ascii_alphanumeric() || symbol == '_' => {
                let mut name = String::new();
                while let Some(&next) = chars.peek() {
                    if next.is_ascii_alphanumeric() || "_[].".contains(next) {
                        name.push(next);
                        chars.next();
                    } else {
                        break;
                    }
                }
                out.push(match name.as_str() {
                    "0" => Token::Constant(false),
                    "1" => Token::Constant(true),
                    _ => Token::Name(name),
                });
                continue;
            }
            other => bail!("unexpected `{other}`"),
        };
        chars.next();
        out.push(token);
    }
    Ok(out)
}

struct Parser {
    tokens: Vec<Token>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn or(&mut self) -> Result<Expression> {
        let mut left = self.and()?;
        while self.peek() == Some(&Token::Or) {
            self.at += 1;
            left = Expression::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.at += 1,
                // Two operands side by side are ANDed.
                Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                _ => break,
            }
            left = Expression::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expression> {
        let mut left = self.unary()?;
        while self.peek() == Some(&Token::Xor) {
            self.at += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expression> {
        if self.peek() == Some(&Token::Not) {
            self.at += 1;
            return Ok(Expression::Not(Box::new(self.unary()?)));
        }
        let mut operand = match self.tokens.get(self.at).cloned() {
            Some(Token::Name(name)) => Expression::Variable(name),
            Some(Token::Constant(value)) => Expression::Constant(value),
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(&Token::Close) {
                    bail!("`(` is never closed");
                }
                inner
            }
            Some(other) => bail!("operand expected, found {other:?}"),
            None => bail!("operand expected at the end"),
        };
        self.at += 1;
        while self.peek() == Some(&Token::Prime) {
            self.at += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }
}

fn parse_when(text: &str) -> Result<Expression> {
    let mut parser = Parser {
        tokens: tokens(text)?,
        at: 0,
    };
    let expression = parser.or()?;
    if let Some(extra) = parser.peek() {
        bail!("unexpected {extra:?} after the expression");
    }
    Ok(expression)
}

/// Whether two Liberty `when` strings are the same boolean function, over
/// every level of the variables of both.
pub fn same_function(left: &str, right: &str) -> Result<bool> {
    let left = parse_when(left).with_context(|| format!("cannot read when `{left}`"))?;
    let right = parse_when(right).with_context(|| format!("cannot read when `{right}`"))?;
    let mut names = BTreeSet::new();
    left.variables(&mut names);
    right.variables(&mut names);
    if names.len() > MOST_WHEN_VARIABLES {
        bail!(
            "{} variables in two whens, more than the {MOST_WHEN_VARIABLES} that are compared",
            names.len()
        );
    }

    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    for row in 0..1usize << names.len() {
        let levels: BTreeMap<&str, bool> = names
            .iter()
            .enumerate()
            .map(|(bit, &name)| (name, row >> bit & 1 == 1))
            .collect();
        if left.eval(&levels) != right.eval(&levels) {
            return Ok(false);
        }
    }
    Ok(true)
}

/// A missing `when` is the constant 1. A `when` that cannot be read matches
/// nothing, so it always ends up in a finding.
fn same_when(left: &Option<String>, right: &Option<String>) -> bool {
    let left = left.as_deref().unwrap_or("1");
    let right = right.as_deref().unwrap_or("1");
    same_function(left, right).unwrap_or(false)
}

// ---------------------------------------------------------------------------
// Differences
// ---------------------------------------------------------------------------

/// One difference between the two arc sets. With both sides present the arcs
/// share related pin, pin and timing type but differ in sense or `when`.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Finding {
    pub discovered: Option<ArcKey>,
    pub shipped: Option<ArcKey>,
}

impl Finding {
    fn key(&self) -> &ArcKey {
        self.discovered
            .as_ref()
            .or(self.shipped.as_ref())
            .expect("a finding has at least one side")
    }

    /// Related pin, pin and timing type in the order a library engineer says them.
    pub fn arc(&self) -> String {
        arc_name(self.key())
    }

    /// The finding as one sentence, such as "shipped has hold_rising D to CLK
    /// when SCE; discovered has it with no when".
    pub fn text(&self) -> String {
        match (&self.discovered, &self.shipped) {
            (Some(discovered), None) => format!(
                "discovered has {}; shipped has no such arc",
                full_name(discovered)
            ),
            (None, Some(shipped)) => format!(
                "shipped has {}; discovered has no such arc",
                full_name(shipped)
            ),
            (Some(discovered), Some(shipped)) => {
                let sense = discovered.timing_sense != shipped.timing_sense;
                let when = !same_when(&discovered.when, &shipped.when);
                format!(
                    "shipped has {} {}; discovered has it {}",
                    arc_name(shipped),
                    attributes(shipped, sense, when),
                    attributes(discovered, sense, when)
                )
            }
            (None, None) => unreachable!("a finding has at least one side"),
        }
    }
}

impl fmt::Display for Finding {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.text())
    }
}

fn arc_name(key: &ArcKey) -> String {
    let kind = key.timing_type.as_str();
    let check = [
        "setup", "hold", "recovery", "removal", "skew", "non_seq", "nochange",
    ]
    .iter()
    .any(|prefix| kind.starts_with(prefix));
    let width = kind == "min_pulse_width" || kind == "minimum_period";
    if width && key.pin == key.related_pin {
        format!("{kind} on {}", key.pin)
    } else if check || width {
        format!("{kind} {} to {}", key.pin, key.related_pin)
    } else {
        format!("{kind} {} to {}", key.related_pin, key.pin)
    }
}

fn full_name(key: &ArcKey) -> String {
    let mut text = arc_name(key);
    if let Some(sense) = &key.timing_sense {
        text.push_str(&format!(" as {sense}"));
    }
    if let Some(when) = &key.when {
        text.push_str(&format!(" when {when}"));
    }
    text
}

fn attributes(key: &ArcKey, sense: bool, when: bool) -> String {
    let sense_text = key
        .timing_sense
        .as_ref()
        .map_or("with no sense".to_string(), |sense| format!("as {sense}"));
    let when_text = key
        .when
        .as_ref()
        .map_or("with no when".to_string(), |when| format!("when {when}"));
    match (sense, when) {
        (true, true) if key.timing_sense.is_none() && key.when.is_none() => {
            "with no sense and no when".to_string()
        }
        (true, true) if key.timing_sense.is_none() => format!("{sense_text}, {when_text}"),
        (true, true) => format!("{sense_text} {when_text}"),
        (true, false) => sense_text,
        _ => when_text,
    }
}

/// Arcs found in only one of the two sets, and arcs that agree on related
/// pin, pin and timing type but not on sense or `when`. Swapping the two
/// arguments swaps the two sides of every finding.
pub fn differences(discovered: &[ArcKey], shipped: &[ArcKey]) -> Vec<Finding> {
    type Base = (String, String, String);
    let mut groups: BTreeMap<Base, (Vec<ArcKey>, Vec<ArcKey>)> = BTreeMap::new();
    for arc in discovered {
        groups
            .entry((
                arc.related_pin.clone(),
                arc.pin.clone(),
                arc.timing_type.clone(),
            ))
            .or_default()
            .0
            .push(arc.clone());
    }
    for arc in shipped {
        groups
            .entry((
                arc.related_pin.clone(),
                arc.pin.clone(),
                arc.timing_type.clone(),
            ))
            .or_default()
            .1
            .push(arc.clone());
    }

    let mut findings = Vec::new();
    for (_, (mut ours, mut theirs)) in groups {
        // Matching pairs
        ours.sort();
        theirs.sort();
        let mut index = 0;
        while index < ours.len() {
            let arc = &ours[index];
            let partner = theirs.iter().position(|other| {
                other.timing_sense == arc.timing_sense && same_when(&arc.when, &other.when)
            });
            match partner {
                Some(at) => {
                    theirs.remove(at);
                    ours.remove(index);
                }
                None => index += 1,
            }
        }

        // Differing pairs, then arcs on one side only
        let mut theirs = theirs.into_iter();
        for arc in ours {
            findings.push(Finding {
                discovered: Some(arc),
                shipped: theirs.next(),
            });
        }
        for arc in theirs {
            findings.push(Finding {
                discovered: None,
                shipped: Some(arc),
            });
        }
    }
    findings
}

// ---------------------------------------------------------------------------
// Report table
// ---------------------------------------------------------------------------

/// Markdown for a report: one sentence and, when there are findings, a table
/// with the arc and what each side has of it.
pub fn findings_table(cell: &str, findings: &[Finding]) -> String {
    if findings.is_empty() {
        return format!("Cell {cell} has the same arcs as the shipped Liberty.\n");
    }

    let count = match findings.len() {
        1 => "one arc difference".to_string(),
        count => format!("{count} arc differences"),
    };
    let mut out = format!(
        "Cell {cell} has {count} between the discovered arc set and the shipped Liberty.\n\n"
    );
    let mut table = TextTable::new(&["Arc", "Discovered", "Shipped"]);
    for finding in findings {
        table.row(vec![
            escape(&finding.arc()),
            escape(&side(&finding.discovered)),
            escape(&side(&finding.shipped)),
        ]);
    }
    out.push_str(&table.markdown());
    out
}

fn side(key: &Option<ArcKey>) -> String {
    let Some(key) = key else {
        return "absent".to_string();
    };
    let mut parts: Vec<String> = key.timing_sense.iter().cloned().collect();
    parts.push(
        key.when
            .as_ref()
            .map_or("no when".to_string(), |when| format!("when {when}")),
    );
    parts.join(", ")
}

/// A bar inside a table cell would end it.
fn escape(text: &str) -> String {
    text.replace('|', "\\|")
}

// ---------------------------------------------------------------------------
// Comparison over a specification
// ---------------------------------------------------------------------------

/// Specification, corner, arc source and cells of one comparison, as its
/// command line gives them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Scope {
    pub spec: PathBuf,
    pub corner: String,
    /// Written Liberty read in place of recognition
    pub liberty: Option<PathBuf>,
    /// Every cell of the specification when empty
    pub cells: Vec<String>,
}

impl Scope {
    /// The scope with its relative paths taken from `root`.
    pub fn resolved(&self, root: &Path) -> Scope {
        Scope {
            spec: root.join(&self.spec),
            liberty: self.liberty.as_ref().map(|path| root.join(path)),
            ..self.clone()
        }
    }

    /// The `sunode compare` command that writes this scope's report to `report`.
    pub fn command(&self, report: &Path) -> Result<String> {
        let mut words = vec![
            "sunode".to_string(),
            "compare".to_string(),
            "--spec".to_string(),
            word(&self.spec.to_string_lossy())?,
            "--corner".to_string(),
            word(&self.corner)?,
        ];
        if let Some(liberty) = &self.liberty {
            words.push("--liberty".to_string());
            words.push(word(&liberty.to_string_lossy())?);
        }
        words.push("--write".to_string());
        words.push(word(&report.to_string_lossy())?);
        for cell in &self.cells {
            words.push(word(cell)?);
        }
        Ok(words.join(" "))
    }

    /// The scope of a command that `command` wrote.
    pub fn from_command(text: &str) -> Result<Scope> {
        let mut words = text.split_whitespace();
        if words.next() != Some("sunode") || words.next() != Some("compare") {
            bail!("`{text}` is not a sunode compare command");
        }
        let mut spec = None;
        let mut corner = None;
        let mut liberty = None;
        let mut report = None;
        let mut cells = Vec::new();
        while let Some(word) = words.next() {
            let slot = match word {
                "--spec" => &mut spec,
                "--corner" => &mut corner,
                "--liberty" => &mut liberty,
                "--write" => &mut report,
                flag if flag.starts_with('-') => bail!("`{text}` has the unknown option {flag}"),
                cell => {
                    cells.push(cell.to_string());
                    continue;
                }
            };
            let value = words
                .next()
                .ok_or_else(|| anyhow!("`{text}` gives no value to {word}"))?;
            if slot.replace(value.to_string()).is_some() {
                bail!("`{text}` gives {word} twice");
            }
        }
        let (Some(spec), Some(corner), Some(_)) = (spec, corner, report) else {
            bail!("`{text}` lacks one of --spec, --corner and --write");
        };
        Ok(Scope {
            spec: PathBuf::from(spec),
            corner,
            liberty: liberty.map(PathBuf::from),
            cells,
        })
    }
}

/// The report's command line is split at blanks, so it cannot carry them.
fn word(text: &str) -> Result<String> {
    if text.is_empty() || text.contains(char::is_whitespace) || text.contains('`') {
        bail!("`{text}` cannot stand in a report's command line");
    }
    Ok(text.to_string())
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Outcome {
    Compared(Vec<Finding>),
    /// Recognition failed with this error text
    Unrecognised(String),
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellOutcome {
    pub cell: String,
    pub outcome: Outcome,
}

impl CellOutcome {
    /// The findings as the report lists them.
    pub fn entries(&self) -> Vec<Entry> {
        match &self.outcome {
            Outcome::Compared(findings) => findings.iter().map(Entry::from_finding).collect(),
            Outcome::Unrecognised(error) => vec![Entry::Unrecognised(error.clone())],
        }
    }
}

pub struct Comparison {
    /// Kit Liberty that was read
    pub shipped: PathBuf,
    pub cells: Vec<CellOutcome>,
}

/// A cell that recognition rejects is an outcome of its own, but a file that
/// cannot be read fails the whole comparison.
pub fn run(scope: &Scope) -> Result<Comparison> {
    let spec = Spec::read(&scope.spec)?;
    let corner = spec.corner(&scope.corner)?.clone();
    let shipped_path = spec.liberty_header(&corner)?;
    let names = if scope.cells.is_empty() {
        spec.cells.clone()
    } else {
        scope.cells.clone()
    };
    let mut seen = BTreeSet::new();
    let mut cells = Vec::new();
    for name in names {
        if !seen.insert(name.clone()) {
            bail!("cell {name} is named twice");
        }
        let shipped = liberty_arcs(&shipped_path, &name)?;
        let discovered = match &scope.liberty {
            Some(path) => Ok(liberty_arcs(path, &name)?),
            None => {
                let subckt = netlist::read_file(&spec.cell_netlist(&name)?, &name)?;
                logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
                    .map(|(_, _, cell)| discovered_arcs(&cell))
            }
        };
        let outcome = match discovered {
            Ok(arcs) => Outcome::Compared(differences(&arcs, &shipped)),
            Err(error) => Outcome::Unrecognised(one_line(&format!("{error:#}"))),
        };
        cells.push(CellOutcome {
            cell: name,
            outcome,
        });
    }
    Ok(Comparison {
        shipped: shipped_path,
        cells,
    })
}

fn one_line(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

// ---------------------------------------------------------------------------
// Findings report
// ---------------------------------------------------------------------------

/// Reason that a rewrite gives to a finding the report did not list.
pub const NOT_EXPLAINED: &str = "not yet explained";

const TITLE: &str = "# Arc findings of ";
const COMMAND_START: &str = "This report is generated by `";
const ARC_HEADER: [&str; 4] = ["Arc", "Discovered", "Shipped", "Reason"];
const ERROR_HEADER: [&str; 2] = ["Recognition error", "Reason"];

/// A finding as the report lists it. Its text is its key, so a rewrite can
/// find the reason again.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Entry {
    Arc {
        arc: String,
        discovered: String,
        shipped: String,
    },
    Unrecognised(String),
}

impl Entry {
    pub fn from_finding(finding: &Finding) -> Entry {
        Entry::Arc {
            arc: finding.arc(),
            discovered: side(&finding.discovered),
            shipped: side(&finding.shipped),
        }
    }
}

impl fmt::Display for Entry {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Entry::Arc {
                arc,
                discovered,
                shipped,
            } => write!(
                formatter,
                "{arc}, discovered {discovered}, shipped {shipped}"
            ),
            Entry::Unrecognised(error) => write!(formatter, "recognition fails: {error}"),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Listed {
    pub entry: Entry,
    pub reason: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ReportCell {
    pub cell: String,
    pub listed: Vec<Listed>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Report {
    pub scope: Scope,
    pub cells: Vec<ReportCell>,
}

fn unexplained(reason: &str) -> bool {
    reason
        .trim()
        .trim_end_matches('.')
        .eq_ignore_ascii_case(NOT_EXPLAINED)
}

/// The report for `comparison`, with the reason that `old` gives each finding
/// that it still lists and `NOT_EXPLAINED` for the others.
pub fn report_text(
    scope: &Scope,
    report: &Path,
    comparison: &Comparison,
    old: Option<&Report>,
) -> Result<String> {
    let mut reasons: BTreeMap<(String, Entry), VecDeque<String>> = BTreeMap::new();
    for cell in old.iter().flat_map(|old| &old.cells) {
        for listed in &cell.listed {
            reasons
                .entry((cell.cell.clone(), listed.entry.clone()))
                .or_default()
                .push_back(listed.reason.clone());
        }
    }

    // Introduction
    let spec = scope.spec.to_string_lossy();
    let command = scope.command(report)?;
    let source = match &scope.liberty {
        Some(path) => format!(
            "The arc set of each cell in the written Liberty {}",
            path.display()
        ),
        None => "The arc set that recognition finds in each cell's kit netlist".to_string(),
    };
    let mut out = format!("{TITLE}{spec}\n\n{COMMAND_START}{command}`.\n\n");
    out.push_str(&format!(
        "{source} is compared with the kit's shipped Liberty at {corner} (the file that \
         `kit.liberty_header` of {spec} names) on related pin, pin, timing type, sense and \
         `when`. Only the arc metadata of the shipped Liberty is read. Every difference is a \
         finding, and a cell that cannot be recognised is a finding with its error text.\n\n",
        corner = scope.corner
    ));
    out.push_str(&format!(
        "The reasons are not generated. A rewrite keeps the reason of every finding that is \
         still found, and a new finding gets the reason \"{NOT_EXPLAINED}\". \
         `sunode compare --check {report}` repeats the comparison and fails on a finding that \
         is not listed here, on a listed finding that is no longer found and on a reason that \
         is {NOT_EXPLAINED}.\n",
        report = report.display()
    ));

    // One section per cell
    for (index, cell) in comparison.cells.iter().enumerate() {
        let name = &cell.cell;
        out.push_str(&format!("\n## {}. {name}\n\n", index + 1));
        let mut reason = |entry: &Entry| {
            reasons
                .get_mut(&(name.clone(), entry.clone()))
                .and_then(VecDeque::pop_front)
                .unwrap_or_else(|| NOT_EXPLAINED.to_string())
        };
        match &cell.outcome {
            Outcome::Compared(findings) if findings.is_empty() => {
                out.push_str(&format!("{}\n", same_arcs(name)));
            }
            Outcome::Compared(findings) => {
                let count = match findings.len() {
                    1 => "one arc difference".to_string(),
                    count => format!("{count} arc differences"),
                };
                out.push_str(&format!(
                    "Cell {name} has {count} with the shipped Liberty, given below with their reasons.\n\n"
                ));
                let mut table = TextTable::new(&ARC_HEADER);
                for entry in cell.entries() {
                    let Entry::Arc {
                        arc,
                        discovered,
                        shipped,
                    } = &entry
                    else {
                        unreachable!("compared cells list arcs")
                    };
                    table.row(vec![
                        escape(arc),
                        escape(discovered),
                        escape(shipped),
                        escape(&reason(&entry)),
                    ]);
                }
                out.push_str(&table.markdown());
            }
            Outcome::Unrecognised(error) => {
                out.push_str(&format!(
                    "Recognition of {name} fails, so its arcs are not compared. The error is given below with its reason.\n\n"
                ));
                let mut table = TextTable::new(&ERROR_HEADER);
                let entry = Entry::Unrecognised(error.clone());
                table.row(vec![escape(error), escape(&reason(&entry))]);
                out.push_str(&table.markdown());
            }
        }
    }
    Ok(out)
}

fn same_arcs(cell: &str) -> String {
    format!("Cell {cell} has the same arcs as the shipped Liberty.")
}

pub fn read_report(path: &Path) -> Result<Report> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read findings report {}", path.display()))?;
    parse_report(&text).with_context(|| format!("findings report {}", path.display()))
}

/// Reads a report back. Prose between the tables is free, but a missing title
/// or command, a misnumbered heading, a table of another shape, a row with an
/// empty column and a cell given twice all fail.
pub fn parse_report(text: &str) -> Result<Report> {
    let lines: Vec<(usize, &str)> = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line.trim_end()))
        .collect();

    // Title and command
    match lines.first() {
        Some((_, line)) if line.starts_with(TITLE) => {}
        Some((_, line)) => bail!("line 1: `{line}` is not the report's title"),
        None => bail!("the report is empty"),
    }
    let mut scope = None;
    let mut at = 1;
    while at < lines.len() && !lines[at].1.starts_with("## ") {
        let (number, line) = lines[at];
        if let Some(command) = line.strip_prefix(COMMAND_START) {
            let command = command
                .strip_suffix("`.")
                .ok_or_else(|| anyhow!("line {number}: the command is not closed by `."))?;
            if scope.is_some() {
                bail!("line {number}: a second command");
            }
            scope = Some(Scope::from_command(command).with_context(|| format!("line {number}"))?);
        } else if line.starts_with('|') || line.starts_with('#') {
            bail!("line {number}: `{line}` stands before the first cell");
        }
        at += 1;
    }
    let scope = scope.ok_or_else(|| anyhow!("no line gives the command that wrote the report"))?;

    // Cell sections
    let mut cells: Vec<ReportCell> = Vec::new();
    while at < lines.len() {
        let (number, heading) = lines[at];
        let expected = format!("## {}. ", cells.len() + 1);
        let cell = heading
            .strip_prefix(&expected)
            .filter(|cell| !cell.is_empty() && !cell.contains(char::is_whitespace))
            .ok_or_else(|| anyhow!("line {number}: `{heading}` is not a heading `{expected}CELL`"))?
            .to_string();
        if cells.iter().any(|other| other.cell == cell) {
            bail!("line {number}: cell {cell} is given a second time");
        }
        at += 1;

        let end = lines[at..]
            .iter()
            .position(|(_, line)| line.starts_with('#'))
            .map_or(lines.len(), |offset| at + offset);
        let listed = read_section(&cell, number, &lines[at..end])?;
        cells.push(ReportCell { cell, listed });
        at = end;
    }
    if cells.is_empty() {
        bail!("the report lists no cell");
    }
    Ok(Report { scope, cells })
}

fn read_section(cell: &str, heading: usize, lines: &[(usize, &str)]) -> Result<Vec<Listed>> {
    let same = same_arcs(cell);
    let mut said_same = false;
    let mut tables = Vec::new();
    let mut at = 0;
    while at < lines.len() {
        let (number, line) = lines[at];
        if line.starts_with('|') {
            let length = lines[at..]
                .iter()
                .position(|(_, line)| !line.starts_with('|'))
                .unwrap_or(lines.len() - at);
            tables.push(read_table(&lines[at..at + length])?);
            at += length;
            continue;
        }
        if line == same {
            said_same = true;
        } else if line.starts_with("Cell ") && line.contains(" the same arcs ") {
            bail!("line {number}: `{line}` names another cell");
        }
        at += 1;
    }

    match (said_same, tables.len()) {
        (true, 0) => Ok(Vec::new()),
        (false, 1) => Ok(tables.pop().unwrap_or_default()),
        (true, _) => bail!("section of line {heading}: cell {cell} has the same arcs and a table"),
        (false, 0) => {
            bail!("section of line {heading}: cell {cell} has neither a table nor the same arcs")
        }
        (false, count) => bail!("section of line {heading}: cell {cell} has {count} tables"),
    }
}

fn read_table(lines: &[(usize, &str)]) -> Result<Vec<Listed>> {
    let (number, header) = lines[0];
    let header = split_row(number, header)?;
    let arcs = header == ARC_HEADER;
    if !arcs && header != ERROR_HEADER {
        bail!("line {number}: a table headed {header:?}");
    }
    let rule = lines.get(1).map(|(_, line)| *line).unwrap_or("");
    if !rule.starts_with('|') || !rule.chars().all(|symbol| "|-: ".contains(symbol)) {
        bail!(
            "line {}: the table's header has no rule below it",
            number + 1
        );
    }
    if lines.len() < 3 {
        bail!("line {number}: a table with no rows");
    }
    if !arcs && lines.len() > 3 {
        bail!("line {number}: a recognition error table with more than one row");
    }

    let mut listed = Vec::new();
    for &(number, line) in &lines[2..] {
        let columns = split_row(number, line)?;
        if columns.len() != header.len() {
            bail!(
                "line {number}: {} columns under a header of {}",
                columns.len(),
                header.len()
            );
        }
        if let Some(empty) = columns.iter().position(String::is_empty) {
            bail!("line {number}: the {} column is empty", header[empty]);
        }
        let mut columns = columns.into_iter();
        let mut next = || columns.next().unwrap_or_default();
        let entry = if arcs {
            Entry::Arc {
                arc: next(),
                discovered: next(),
                shipped: next(),
            }
        } else {
            Entry::Unrecognised(next())
        };
        listed.push(Listed {
            entry,
            reason: next(),
        });
    }
    Ok(listed)
}

/// The columns of a Markdown table row, with `\|` read as a bar.
fn split_row(number: usize, line: &str) -> Result<Vec<String>> {
    let inner = line
        .strip_prefix('|')
        .and_then(|line| line.strip_suffix('|'))
        .filter(|inner| !inner.ends_with('\\'))
        .ok_or_else(|| anyhow!("line {number}: `{line}` is not a table row"))?;
    let mut columns = vec![String::new()];
    let mut chars = inner.chars().peekable();
    while let Some(symbol) = chars.next() {
        match symbol {
            '\\' if chars.peek() == Some(&'|') => {
                chars.next();
                columns.last_mut().unwrap().push('|');
            }
            '|' => columns.push(String::new()),
            other => columns.last_mut().unwrap().push(other),
        }
    }
    Ok(columns
        .into_iter()
        .map(|column| column.trim().to_string())
        .collect())
}

// ---------------------------------------------------------------------------
// Report check
// ---------------------------------------------------------------------------

/// Outcome of a check: one line per cell that matches its section, and one
/// problem per finding that does not.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Check {
    pub lines: Vec<String>,
    pub problems: Vec<String>,
}

impl Check {
    pub fn passed(&self) -> bool {
        self.problems.is_empty()
    }
}

/// Holds a fresh comparison against the report. Findings are matched by their
/// text, whatever their order, and a finding listed twice must be found twice.
pub fn check(report: &Report, cells: &[CellOutcome]) -> Check {
    let mut result = Check::default();

    for fresh in cells {
        let name = &fresh.cell;
        let Some(section) = report.cells.iter().find(|section| &section.cell == name) else {
            result.problems.push(format!(
                "{name}: compared, but the report has no section for it"
            ));
            for entry in fresh.entries() {
                result.problems.push(format!("{name}: not listed: {entry}"));
            }
            continue;
        };

        let mut listed: BTreeMap<&Entry, Vec<&str>> = BTreeMap::new();
        for row in &section.listed {
            listed.entry(&row.entry).or_default().push(&row.reason);
        }
        let entries = fresh.entries();
        let mut found: BTreeMap<&Entry, usize> = BTreeMap::new();
        for entry in &entries {
            *found.entry(entry).or_default() += 1;
        }

        let before = result.problems.len();
        for (entry, count) in &found {
            let reasons = listed.get(entry).map_or(&[][..], Vec::as_slice);
            for _ in reasons.len()..*count {
                result.problems.push(format!("{name}: not listed: {entry}"));
            }
            for reason in reasons.iter().take(*count) {
                if unexplained(reason) {
                    result
                        .problems
                        .push(format!("{name}: {NOT_EXPLAINED}: {entry}"));
                }
            }
        }
        for (entry, reasons) in &listed {
            let count = found.get(entry).copied().unwrap_or(0);
            for _ in count..reasons.len() {
                result
                    .problems
                    .push(format!("{name}: listed but no longer found: {entry}"));
            }
        }

        if result.problems.len() == before {
            result.lines.push(match &fresh.outcome {
                Outcome::Compared(findings) if findings.is_empty() => {
                    format!("{name}: same arcs as the shipped Liberty")
                }
                Outcome::Compared(findings) => {
                    format!(
                        "{name}: {} differences, listed with reasons",
                        findings.len()
                    )
                }
                Outcome::Unrecognised(_) => format!("{name}: recognition fails as listed"),
            });
        }
    }

    for section in &report.cells {
        if !cells.iter().any(|fresh| fresh.cell == section.cell) {
            result.problems.push(format!(
                "{}: listed but not compared, with {} findings",
                section.cell,
                section.listed.len()
            ));
        }
    }
    result
}
