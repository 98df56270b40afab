//! The SPEF reader: a statement a line, each line parsed with nom, every error naming the file and line.

use std::collections::HashMap;
use std::path::Path;

use anyhow::{Context, Result, anyhow};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{alpha1, anychar, char, digit1, none_of, one_of, space1};
use nom::combinator::{all_consuming, map_opt, map_res, opt, recognize, value};
use nom::multi::{many0, many1};
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

use super::{CAPACITANCE_UNITS, Cap, Conn, INDUCTANCE_UNITS, Net, RESISTANCE_UNITS, Res, Spef, TIME_UNITS};

/// Header statements that must all be present before the first name map, port or net.
const HEADER: &[&str] = &[
    "SPEF",
    "DESIGN",
    "DATE",
    "VENDOR",
    "PROGRAM",
    "VERSION",
    "DESIGN_FLOW",
    "DIVIDER",
    "DELIMITER",
    "BUS_DELIMITER",
    "T_UNIT",
    "C_UNIT",
    "R_UNIT",
    "L_UNIT",
];

pub fn read(path: &Path) -> Result<Spef> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text, path)
}

pub fn parse(text: &str, path: &Path) -> Result<Spef> {
    let mut reader = Reader::new(path);
    let count = text.lines().count();
    for (index, raw) in text.lines().enumerate() {
        let statement = without_comment(raw).trim();
        if statement.is_empty() {
            continue;
        }
        if let Err(error) = reader.statement(statement, index + 1) {
            if index + 1 == count && !text.ends_with('\n') {
                return Err(error.context(format!("{}:{count}: the file ends inside this line: it is cut off", path.display())));
            }
            return Err(error);
        }
    }
    reader.finish(count.max(1))
}

#[derive(Debug, Clone, Copy, PartialEq, PartialOrd)]
enum Section {
    Start,
    Header,
    NameMap,
    Ports,
    Nets,
}

/// The sections of a `*D_NET`, in the order the standard gives them.
#[derive(Debug, Clone, Copy, PartialEq, PartialOrd)]
enum Part {
    Top,
    Conn,
    Cap,
    Res,
}

/// A `*D_NET` being read, its values already in SI.
struct Open {
    net: Net,
    line: usize,
    part: Part,
    /// The total and the caps as the file wrote them, summed exactly for the check at `*END`.
    total: Written,
    sum: Option<Decimal>,
    rounding: Option<Decimal>,
    /// Own node names in order of first use, for the name a 0 Ω merge keeps.
    seen: Vec<String>,
}

struct Reader<'a> {
    path: &'a Path,
    section: Section,
    header: Vec<&'static str>,
    design: String,
    delimiter: char,
    time: f64,
    capacitance: f64,
    resistance: f64,
    inductance: f64,
    names: HashMap<u64, String>,
    open: Option<Open>,
    nets: Vec<Net>,
    net_lines: HashMap<String, usize>,
}

impl<'a> Reader<'a> {
    fn new(path: &'a Path) -> Self {
        Reader {
            path,
            section: Section::Start,
            header: vec![],
            design: String::new(),
            delimiter: ':',
            time: 0.0,
            capacitance: 0.0,
            resistance: 0.0,
            inductance: 0.0,
            names: HashMap::new(),
            open: None,
            nets: vec![],
            net_lines: HashMap::new(),
        }
    }

    fn error(&self, line: usize, message: impl std::fmt::Display) -> anyhow::Error {
        anyhow!("{}:{line}: {message}", self.path.display())
    }

    fn garbled(&self, line: usize, what: &str, text: &str) -> anyhow::Error {
        self.error(line, format!("garbled {what}: '{text}'"))
    }

    fn statement(&mut self, text: &str, line: usize) -> Result<()> {
        let first = text.split_whitespace().next().unwrap_or_default();
        let rest = &text[first.len()..];
        let index = first.strip_prefix('*').is_some_and(|digits| !digits.is_empty() && digits.bytes().all(|digit| digit.is_ascii_digit()));
        if let Some(keyword) = first.strip_prefix('*').filter(|_| !index) {
            return self.keyword(keyword, rest, text, line);
        }
        match self.section {
            Section::Start => Err(self.error(line, "not a SPEF file: it does not begin with *SPEF")),
            Section::Header => Err(self.garbled(line, "header line", text)),
            Section::NameMap => self.name_entry(text, line),
            Section::Ports => self.port_entry(text, line),
            Section::Nets => match self.open.as_ref().map(|open| open.part) {
                Some(Part::Cap) => self.cap_entry(text, line),
                Some(Part::Res) => self.res_entry(text, line),
                Some(_) => Err(self.garbled(line, "line of a *D_NET", text)),
                None => Err(self.garbled(line, "line outside a *D_NET", text)),
            },
        }
    }

    fn keyword(&mut self, keyword: &str, rest: &str, text: &str, line: usize) -> Result<()> {
        if self.section == Section::Start && keyword != "SPEF" {
            return Err(self.error(line, "not a SPEF file: it does not begin with *SPEF"));
        }
        match keyword {
            "SPEF" | "DESIGN" | "DATE" | "VENDOR" | "PROGRAM" | "VERSION" | "DESIGN_FLOW" | "DIVIDER" | "DELIMITER" | "BUS_DELIMITER"
            | "T_UNIT" | "C_UNIT" | "R_UNIT" | "L_UNIT" => self.header_line(keyword, rest, text, line),
            "NAME_MAP" => {
                self.end_header(line)?;
                if self.section != Section::Header || !rest.trim().is_empty() {
                    return Err(self.garbled(line, "*NAME_MAP, which must follow the header once", text));
                }
                self.section = Section::NameMap;
                Ok(())
            }
            "PORTS" => {
                self.end_header(line)?;
                if self.section > Section::NameMap || !rest.trim().is_empty() {
                    return Err(self.garbled(line, "*PORTS, which must come once before the nets", text));
                }
                self.section = Section::Ports;
                Ok(())
            }
            "D_NET" => self.begin_net(rest, text, line),
            "CONN" => self.part(Part::Conn, rest, text, line),
            "CAP" => self.part(Part::Cap, rest, text, line),
            "RES" => self.part(Part::Res, rest, text, line),
            "P" | "I" => self.conn_entry(keyword == "P", rest, text, line),
            "N" => {
                self.within(Part::Conn, text, line)?;
                let coordinates = (tag("*C"), space1, number, space1, number);
                whole((space1, word, space1, coordinates), rest).ok_or_else(|| self.garbled(line, "*N line", text))?;
                Ok(())
            }
            "V" => {
                self.within(Part::Top, text, line)?;
                whole((space1, digit1), rest).ok_or_else(|| self.garbled(line, "*V line", text))?;
                Ok(())
            }
            "END" => self.end_net(rest, text, line),
            "INDUC" | "R_NET" | "D_PNET" | "R_PNET" | "POWER_NETS" | "GROUND_NETS" | "DEFINE" | "PDEFINE" | "PHYSICAL_PORTS" => {
                Err(self.error(line, format!("*{keyword} is not read here: the bus nets hold only D_NETs of R and C")))
            }
            _ => Err(self.garbled(line, "statement", text)),
        }
    }

    fn header_line(&mut self, keyword: &str, rest: &str, text: &str, line: usize) -> Result<()> {
        let Some(known) = HEADER.iter().find(|known| **known == keyword) else { unreachable!("dispatched by keyword") };
        if self.section > Section::Header {
            return Err(self.error(line, format!("*{keyword} after the header")));
        }
        if self.header.contains(known) {
            return Err(self.error(line, format!("*{keyword} stands twice in the header")));
        }
        let garbled = || self.garbled(line, &format!("*{keyword} line"), text);
        match keyword {
            "SPEF" | "DATE" | "VENDOR" | "PROGRAM" | "VERSION" => {
                whole(preceded(space1, quoted), rest).ok_or_else(garbled)?;
            }
            "DESIGN" => {
                let design = whole(preceded(space1, quoted), rest).ok_or_else(garbled)?;
                self.design = design;
            }
            "DESIGN_FLOW" => {
                whole(many1(preceded(space1, quoted)), rest).ok_or_else(garbled)?;
            }
            "DIVIDER" => {
                whole(preceded(space1, hierarchy_char), rest).ok_or_else(garbled)?;
            }
            "DELIMITER" => {
                let delimiter = whole(preceded(space1, hierarchy_char), rest).ok_or_else(garbled)?;
                self.delimiter = delimiter;
            }
            "BUS_DELIMITER" => {
                let brackets = (one_of("[{(<:."), opt(preceded(opt(space1), one_of("]})>"))));
                whole(preceded(space1, brackets), rest).ok_or_else(garbled)?;
            }
            _ => {
                let (scale, unit) = whole((preceded(space1, number), preceded(space1, alpha1)), rest).ok_or_else(garbled)?;
                let (table, slot) = match keyword {
                    "T_UNIT" => (TIME_UNITS, &mut self.time),
                    "C_UNIT" => (CAPACITANCE_UNITS, &mut self.capacitance),
                    "R_UNIT" => (RESISTANCE_UNITS, &mut self.resistance),
                    _ => (INDUCTANCE_UNITS, &mut self.inductance),
                };
                let factor = table.iter().find(|(spelled, _)| *spelled == unit).map(|(_, factor)| *factor);
                match factor {
                    Some(factor) if scale > 0.0 => *slot = scale * factor,
                    Some(_) => return Err(self.error(line, format!("*{keyword} gives a scale of {scale}, which is not positive"))),
                    None => {
                        let known: Vec<&str> = table.iter().map(|(spelled, _)| *spelled).collect();
                        return Err(self.error(line, format!("unknown unit {unit} on *{keyword}; the standard gives {}", known.join(", "))));
                    }
                }
            }
        }
        self.header.push(known);
        self.section = Section::Header;
        Ok(())
    }

    /// Checks at the first statement after the header that the header is whole.
    fn end_header(&self, line: usize) -> Result<()> {
        if self.section == Section::Header
            && let Some(missing) = HEADER.iter().find(|keyword| !self.header.contains(keyword))
        {
            return Err(self.error(line, format!("the header has no *{missing}")));
        }
        Ok(())
    }

    fn name_entry(&mut self, text: &str, line: usize) -> Result<()> {
        let entry = (preceded(char('*'), map_res(digit1, str::parse::<u64>)), preceded(space1, alt((quoted, word.map(unescape)))));
        let (index, name) = whole(entry, text).ok_or_else(|| self.garbled(line, "*NAME_MAP entry", text))?;
        if self.names.insert(index, name).is_some() {
            return Err(self.error(line, format!("*{index} is defined twice in the *NAME_MAP")));
        }
        Ok(())
    }

    fn port_entry(&mut self, text: &str, line: usize) -> Result<()> {
        let (port, _, _) =
            whole((word, preceded(space1, one_of("IOB")), trailers), text).ok_or_else(|| self.garbled(line, "*PORTS entry", text))?;
        self.name(port, line)?;
        Ok(())
    }

    fn begin_net(&mut self, rest: &str, text: &str, line: usize) -> Result<()> {
        if let Some(open) = &self.open {
            return Err(self.error(line, format!("*D_NET before the *END of net {} (line {})", open.net.name, open.line)));
        }
        self.end_header(line)?;
        self.section = Section::Nets;
        let (name, total) =
            whole((preceded(space1, word), preceded(space1, written)), rest).ok_or_else(|| self.garbled(line, "*D_NET line", text))?;
        let name = self.name(name, line)?;
        if let Some(first) = self.net_lines.insert(name.clone(), line) {
            return Err(self.error(line, format!("a second *D_NET of net {name}; the first is on line {first}")));
        }
        if !(total.value.is_finite() && total.value >= 0.0) {
            return Err(self.error(line, format!("net {name} has a total of {}", total.value)));
        }
        let net = Net { name, total: total.value * self.capacitance, ..Net::default() };
        let sum = Some(Decimal::ZERO);
        let rounding = Some(total.rounding());
        self.open = Some(Open { net, line, part: Part::Top, total, sum, rounding, seen: vec![] });
        Ok(())
    }

    /// The open net, where its current part is `part`.
    fn within(&self, part: Part, text: &str, line: usize) -> Result<()> {
        match &self.open {
            Some(open) if open.part == part => Ok(()),
            Some(_) => Err(self.garbled(line, "line, out of its section of the *D_NET", text)),
            None => Err(self.garbled(line, "line outside a *D_NET", text)),
        }
    }

    fn part(&mut self, part: Part, rest: &str, text: &str, line: usize) -> Result<()> {
        let Some(open) = &self.open else { return Err(self.garbled(line, "section outside a *D_NET", text)) };
        if open.part >= part || !rest.trim().is_empty() {
            return Err(self.garbled(line, "section: *CONN, *CAP and *RES come once each and in that order", text));
        }
        self.open.as_mut().expect("a net is open").part = part;
        Ok(())
    }

    fn conn_entry(&mut self, port: bool, rest: &str, text: &str, line: usize) -> Result<()> {
        self.within(Part::Conn, text, line)?;
        let (pin, direction, _) = whole((preceded(space1, word), preceded(space1, one_of("IOB")), trailers), rest)
            .ok_or_else(|| self.garbled(line, "*CONN entry", text))?;
        let pin = if port { self.name(pin, line)? } else { self.node(pin, line)? };
        if !port && !pin.contains(':') {
            return Err(self.error(line, format!("instance pin {pin} is not written inst{}pin", self.delimiter)));
        }
        self.open.as_mut().expect("a net is open").net.conns.push(Conn { port, pin, direction });
        Ok(())
    }

    fn cap_entry(&mut self, text: &str, line: usize) -> Result<()> {
        let (_, first, second, written) = whole(cap_line, text).ok_or_else(|| self.garbled(line, "*CAP entry", text))?;
        let value = written.value;
        self.not_negative(value, "capacitance", line)?;
        let first = self.node(first, line)?;
        let second = second.map(|node| self.node(node, line)).transpose()?;
        let capacitance = self.capacitance;
        let open = self.open.as_ref().expect("a net is open");
        let (node, to) = match second {
            None if open.net.holds(&first) => (first, None),
            Some(second) if open.net.holds(&first) => (first, Some(second)),
            Some(second) if open.net.holds(&second) => (second, Some(first)),
            None => return Err(self.foreign(&first, line)),
            Some(second) => {
                return Err(
                    self.error(line, format!("neither {first} nor {second} is a node of net {} or a pin of its *CONN", open.net.name))
                );
            }
        };
        let open = self.open.as_mut().expect("a net is open");
        see(&mut open.seen, &node);
        open.sum = open.sum.and_then(|sum| sum.plus(written.decimal));
        open.rounding = open.rounding.and_then(|rounding| rounding.plus(written.rounding()));
        open.net.caps.push(Cap { node, to, value: value * capacitance });
        Ok(())
    }

    fn res_entry(&mut self, text: &str, line: usize) -> Result<()> {
        let (_, a, b, value) = whole(res_line, text).ok_or_else(|| self.garbled(line, "*RES entry", text))?;
        self.not_negative(value, "resistance", line)?;
        let a = self.node(a, line)?;
        let b = self.node(b, line)?;
        let open = self.open.as_ref().expect("a net is open");
        for end in [&a, &b] {
            if !open.net.holds(end) {
                return Err(self.foreign(end, line));
            }
        }
        let resistance = self.resistance;
        let open = self.open.as_mut().expect("a net is open");
        see(&mut open.seen, &a);
        see(&mut open.seen, &b);
        open.net.res.push(Res { a, b, value: value * resistance });
        Ok(())
    }

    fn not_negative(&self, value: f64, quantity: &str, line: usize) -> Result<()> {
        if value.is_finite() && value >= 0.0 { Ok(()) } else { Err(self.error(line, format!("a {quantity} of {value}"))) }
    }

    fn foreign(&self, node: &str, line: usize) -> anyhow::Error {
        let name = self.open.as_ref().map(|open| open.net.name.as_str()).unwrap_or_default();
        self.error(line, format!("{node} is neither a node of net {name} nor a pin of its *CONN"))
    }

    fn end_net(&mut self, rest: &str, text: &str, line: usize) -> Result<()> {
        if !rest.trim().is_empty() {
            return Err(self.garbled(line, "*END line", text));
        }
        let Some(open) = self.open.take() else { return Err(self.error(line, "*END without a *D_NET")) };
        let name = &open.net.name;

        // A total written to six digits never matches the sum of rounded caps exactly. It must lie within half a
        // unit of its own last digit plus half a unit of the last digit of every cap.
        let checked = open.sum.zip(open.rounding).and_then(|(sum, rounding)| {
            let distance = open.total.decimal.distance(sum)?;
            Some((sum, rounding, distance.cmp_to(rounding)?))
        });
        match checked {
            None => {
                return Err(self.error(open.line, format!("*D_NET {name}: its total and caps span too many decades to sum exactly")));
            }
            Some((sum, rounding, std::cmp::Ordering::Greater)) => {
                let total = open.total.decimal;
                return Err(self.error(
                    open.line,
                    format!("*D_NET {name} gives a total of {total} but its caps sum to {sum}, further apart than the {rounding} that the rounding of the written digits allows"),
                ));
            }
            Some(_) => {}
        }

        let mut net = open.net;
        merge(&mut net, &open.seen);
        self.nets.push(net);
        Ok(())
    }

    fn finish(self, last: usize) -> Result<Spef> {
        if let Some(open) = &self.open {
            return Err(self
                .error(last, format!("the file ends inside *D_NET {} of line {} with no *END: it is cut off", open.net.name, open.line)));
        }
        match self.section {
            Section::Start => return Err(self.error(last, "not a SPEF file: it holds no *SPEF")),
            Section::Nets => {}
            _ => return Err(self.error(last, "the file ends before its first *D_NET: it is cut off or empty")),
        }

        // Coupled nodes of other nets follow the merges made there.
        let renamed: HashMap<String, String> = self.nets.iter().flat_map(|net| net.merged.iter().cloned()).collect();
        let mut nets = self.nets;
        for cap in nets.iter_mut().flat_map(|net| net.caps.iter_mut()) {
            if let Some(kept) = cap.to.as_ref().and_then(|to| renamed.get(to)) {
                cap.to = Some(kept.clone());
            }
        }
        Ok(Spef { design: self.design, nets })
    }

    /// A net, port or instance name: resolved where it is a `*NAME_MAP` reference, else unescaped.
    fn name(&self, token: &str, line: usize) -> Result<String> {
        let Some(digits) = token.strip_prefix('*') else { return Ok(unescape(token)) };
        let index: u64 = digits.parse().map_err(|_| self.error(line, format!("{token} is not a name-map reference")))?;
        self.names.get(&index).cloned().ok_or_else(|| self.error(line, format!("{token} is not defined in the *NAME_MAP")))
    }

    /// A node `prefix:suffix` with its prefix resolved, or a port name.
    fn node(&self, token: &str, line: usize) -> Result<String> {
        match split_at_delimiter(token, self.delimiter) {
            Some((prefix, suffix)) if !prefix.is_empty() && !suffix.is_empty() => {
                Ok(format!("{}:{}", self.name(prefix, line)?, unescape(suffix)))
            }
            Some(_) => Err(self.error(line, format!("node {token} lacks a name on one side of its delimiter"))),
            None => self.name(token, line),
        }
    }
}

fn see(seen: &mut Vec<String>, node: &str) {
    if !seen.iter().any(|known| known == node) {
        seen.push(node.to_string());
    }
}

/// Joins the nodes of every 0 Ω resistor into one. The node keeps the name of its first `*CONN` pin where it
/// has one, else the name used first in the net.
fn merge(net: &mut Net, seen: &[String]) {
    let mut index: HashMap<String, usize> = HashMap::new();
    let mut names: Vec<String> = vec![];
    let mut parent: Vec<usize> = vec![];
    let mut slot = |name: &str, names: &mut Vec<String>, parent: &mut Vec<usize>| -> usize {
        *index.entry(name.to_string()).or_insert_with(|| {
            names.push(name.to_string());
            parent.push(parent.len());
            parent.len() - 1
        })
    };
    for res in net.res.iter().filter(|res| res.value == 0.0) {
        let a = slot(&res.a, &mut names, &mut parent);
        let b = slot(&res.b, &mut names, &mut parent);
        let (a, b) = (root(&mut parent, a), root(&mut parent, b));
        parent[a.max(b)] = a.min(b);
    }
    if names.is_empty() {
        return;
    }

    let rank = |name: &str| match net.conns.iter().position(|conn| conn.pin == name) {
        Some(at) => (0, at),
        None => (1, seen.iter().position(|known| known == name).unwrap_or(usize::MAX)),
    };
    let mut kept: HashMap<usize, usize> = HashMap::new();
    for member in 0..names.len() {
        let top = root(&mut parent, member);
        let best = kept.entry(top).or_insert(member);
        if rank(&names[member]) < rank(&names[*best]) {
            *best = member;
        }
    }
    let mut renamed: HashMap<&str, &str> = HashMap::new();
    let mut merged = vec![];
    for member in 0..names.len() {
        let keep = kept[&root(&mut parent, member)];
        if keep != member {
            renamed.insert(&names[member], &names[keep]);
            merged.push((names[member].clone(), names[keep].clone()));
        }
    }

    let rename = |name: &mut String| {
        if let Some(keep) = renamed.get(name.as_str()) {
            *name = keep.to_string();
        }
    };
    for cap in &mut net.caps {
        rename(&mut cap.node);
    }
    for res in &mut net.res {
        rename(&mut res.a);
        rename(&mut res.b);
    }
    // A resistor whose two ends were joined is shorted and leaves with the 0 Ω ones.
    net.res.retain(|res| res.value != 0.0 && res.a != res.b);
    net.merged = merged;
}

fn root(parent: &mut [usize], mut at: usize) -> usize {
    while parent[at] != at {
        parent[at] = parent[parent[at]];
        at = parent[at];
    }
    at
}

/// The line up to a `//` comment that does not stand in quotes or after an escape.
fn without_comment(line: &str) -> &str {
    let bytes = line.as_bytes();
    let mut quoted = false;
    let mut at = 0;
    while at < bytes.len() {
        match bytes[at] {
            b'\\' => at += 1,
            b'"' => quoted = !quoted,
            b'/' if !quoted && bytes.get(at + 1) == Some(&b'/') => return &line[..at],
            _ => {}
        }
        at += 1;
    }
    line
}

/// Splits at the last delimiter that is not escaped.
fn split_at_delimiter(token: &str, delimiter: char) -> Option<(&str, &str)> {
    let mut found = None;
    let mut escaped = false;
    for (at, symbol) in token.char_indices() {
        if escaped {
            escaped = false;
        } else if symbol == '\\' {
            escaped = true;
        } else if symbol == delimiter {
            found = Some(at);
        }
    }
    found.map(|at| (&token[..at], &token[at + delimiter.len_utf8()..]))
}

fn unescape(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut symbols = text.chars();
    while let Some(symbol) = symbols.next() {
        match symbol {
            '\\' => out.extend(symbols.next()),
            _ => out.push(symbol),
        }
    }
    out
}

// line grammar

fn word(input: &str) -> IResult<&str, &str> {
    recognize(many1(alt((value((), preceded(char('\\'), anychar)), value((), none_of(" \t\"\\")))))).parse(input)
}

fn quoted(input: &str) -> IResult<&str, String> {
    let body = recognize(many0(alt((value((), preceded(char('\\'), anychar)), value((), none_of("\"\\"))))));
    delimited(char('"'), body, char('"')).map(unescape).parse(input)
}

/// The characters of a number as the standard writes it (`2`, `0.5`, `.5`, `1.5e-3`), left to Rust's float
/// parser to refuse any bad arrangement of them. We avoid recognize around digit0 here, because nom 8.0.0 drops
/// the digits of a `*0` parser that reaches the end of the input inside recognize.
fn numeral(input: &str) -> IResult<&str, &str> {
    take_while1(|symbol: char| symbol.is_ascii_digit() || matches!(symbol, '+' | '-' | '.' | 'e' | 'E')).parse(input)
}

fn number(input: &str) -> IResult<&str, f64> {
    map_res(numeral, str::parse::<f64>).parse(input)
}

/// A number with the decimal digits it was written with, for checks that must allow for its rounding.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Written {
    value: f64,
    decimal: Decimal,
}

impl Written {
    /// Half a unit in the last written digit: 0.5e-10 for `0.0000460285`, 0.5e-4 for `1.5e-3`, 0.5 for `12`.
    /// A bare `0` is exact. OpenRCX writes its zero couplings so, and a writer of significant digits prints a
    /// small value with its digits, so taking the bare zero as ±0.5 would leave the check empty on most nets.
    fn rounding(&self) -> Decimal {
        if self.decimal == (Decimal { digits: 0, exponent: 0 }) {
            return Decimal::ZERO;
        }
        Decimal { digits: 5, exponent: self.decimal.exponent - 1 }
    }
}

/// An exact decimal, `digits` × 10^`exponent`. Sums are exact, and None where they leave an i128.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Decimal {
    digits: i128,
    exponent: i32,
}

impl Decimal {
    // Zero has no digit of its own, so any other number's exponent wins the alignment.
    const ZERO: Decimal = Decimal { digits: 0, exponent: i32::MAX };

    fn parse(text: &str) -> Option<Decimal> {
        let (mantissa, power) = match text.find(['e', 'E']) {
            Some(at) => (&text[..at], text[at + 1..].parse::<i32>().ok()?),
            None => (text, 0),
        };
        let (negative, mantissa) = match mantissa.strip_prefix('-') {
            Some(rest) => (true, rest),
            None => (false, mantissa.strip_prefix('+').unwrap_or(mantissa)),
        };
        let (whole, fraction) = mantissa.split_once('.').unwrap_or((mantissa, ""));
        if whole.is_empty() && fraction.is_empty() || !(whole.bytes().chain(fraction.bytes()).all(|digit| digit.is_ascii_digit())) {
            return None;
        }
        let mut digits: i128 = 0;
        for digit in whole.bytes().chain(fraction.bytes()) {
            digits = digits.checked_mul(10)?.checked_add(i128::from(digit - b'0'))?;
        }
        // Exponents far past the range of f64 are refused, which also keeps every number short to print.
        let exponent = power.checked_sub(i32::try_from(fraction.len()).ok()?)?;
        if exponent.abs() > 400 {
            return None;
        }
        Some(Decimal { digits: if negative { -digits } else { digits }, exponent })
    }

    /// Both numbers on the finer of their two exponents.
    fn aligned(self, other: Decimal) -> Option<(i128, i128, i32)> {
        let exponent = self.exponent.min(other.exponent);
        let scale = |number: Decimal| -> Option<i128> {
            if number.digits == 0 {
                return Some(0);
            }
            let steps = u32::try_from(number.exponent.checked_sub(exponent)?).ok()?;
            number.digits.checked_mul(10i128.checked_pow(steps)?)
        };
        Some((scale(self)?, scale(other)?, exponent))
    }

    fn plus(self, other: Decimal) -> Option<Decimal> {
        let (a, b, exponent) = self.aligned(other)?;
        Some(Decimal { digits: a.checked_add(b)?, exponent })
    }

    /// |self - other|.
    fn distance(self, other: Decimal) -> Option<Decimal> {
        let (a, b, exponent) = self.aligned(other)?;
        Some(Decimal { digits: a.checked_sub(b)?.checked_abs()?, exponent })
    }

    fn cmp_to(self, other: Decimal) -> Option<std::cmp::Ordering> {
        let (a, b, _) = self.aligned(other)?;
        Some(a.cmp(&b))
    }
}

/// Plain decimal notation, every written digit kept: `0.0000460285`, `35e-1` as `3.5`.
impl std::fmt::Display for Decimal {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let sign = if self.digits < 0 { "-" } else { "" };
        let digits = self.digits.unsigned_abs().to_string();
        if self.digits == 0 {
            return write!(formatter, "0");
        }
        if self.exponent >= 0 {
            return write!(formatter, "{sign}{digits}{}", "0".repeat(self.exponent as usize));
        }
        let places = self.exponent.unsigned_abs() as usize;
        let padded = format!("{digits:0>width$}", width = places + 1);
        let (whole, fraction) = padded.split_at(padded.len() - places);
        write!(formatter, "{sign}{whole}.{fraction}")
    }
}

fn written(input: &str) -> IResult<&str, Written> {
    map_opt(numeral, |text: &str| Some(Written { value: text.parse().ok()?, decimal: Decimal::parse(text)? })).parse(input)
}

/// The whole line by one parser.
fn whole<'a, O>(parser: impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>, input: &'a str) -> Option<O> {
    all_consuming(parser).parse(input).ok().map(|(_, found)| found)
}

fn hierarchy_char(input: &str) -> IResult<&str, char> {
    one_of("./|:").parse(input)
}

/// `*C x y`, `*L load`, `*S slews`, `*D cell` after a pin of `*CONN` or `*PORTS`.
fn trailers(input: &str) -> IResult<&str, ()> {
    let coordinates = value((), (tag("*C"), space1, number, space1, number));
    let load = value((), (tag("*L"), space1, number));
    let slews = value((), (tag("*S"), space1, number, space1, number, opt((space1, number, space1, number))));
    let cell = value((), (tag("*D"), space1, word));
    value((), many0(preceded(space1, alt((coordinates, load, slews, cell))))).parse(input)
}

/// `id node value` or `id node node value`.
fn cap_line(input: &str) -> IResult<&str, (&str, &str, Option<&str>, Written)> {
    let (input, (id, node)) = (digit1, preceded(space1, word)).parse(input)?;
    if let Ok((rest, found)) = all_consuming(preceded(space1, written)).parse(input) {
        return Ok((rest, (id, node, None, found)));
    }
    let (rest, (to, found)) = (preceded(space1, word), preceded(space1, written)).parse(input)?;
    Ok((rest, (id, node, Some(to), found)))
}

fn res_line(input: &str) -> IResult<&str, (&str, &str, &str, f64)> {
    (digit1, preceded(space1, word), preceded(space1, word), preceded(space1, number)).parse(input)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_read_as_spef_writes_them() {
        for (text, expected) in [("2", 2.0), ("0.5", 0.5), ("1.5e-3", 1.5e-3), (".25", 0.25), ("3.", 3.0), ("-1E2", -100.0)] {
            assert_eq!(all_consuming(number).parse(text).map(|(_, found)| found), Ok(expected), "{text}");
        }
        assert!(all_consuming(number).parse("1.0x").is_err());
        assert!(all_consuming(number).parse("nan").is_err());
    }

    #[test]
    fn rounding_follows_the_last_written_digit() {
        let rounding = |text: &str| all_consuming(written).parse(text).map(|(_, found)| found.rounding().to_string()).unwrap();
        assert_eq!(rounding("0.0000460285"), "0.00000000005");
        assert_eq!(rounding("4.60285e-05"), "0.00000000005");
        assert_eq!(rounding("1.5e-3"), "0.00005");
        assert_eq!(rounding("12"), "0.5");
        assert_eq!(rounding("3."), "0.5");
        assert_eq!(rounding(".25"), "0.005");
        assert_eq!(rounding("-1E2"), "50");
        assert_eq!(rounding("0"), "0");
        assert_eq!(rounding("0.0"), "0.05");
        assert!(all_consuming(written).parse("1.0x").is_err());
    }

    #[test]
    fn decimals_sum_exactly() {
        let decimal = |text: &str| Decimal::parse(text).unwrap();
        let sum = decimal("0.1").plus(decimal("0.2")).unwrap();
        assert_eq!(sum.to_string(), "0.3");
        assert_eq!(sum.cmp_to(decimal("0.30")), Some(std::cmp::Ordering::Equal));
        assert_eq!(Decimal::ZERO.plus(decimal("2.30143e-05")).unwrap().to_string(), "0.0000230143");
        assert_eq!(decimal("4.60285e-05").distance(decimal("4.60286e-05")).unwrap().to_string(), "0.0000000001");
        assert_eq!(decimal("1e30").plus(decimal("1e-30")), None);
        assert_eq!(Decimal::parse("1e-999"), None);
    }

    #[test]
    fn escaped_delimiters_stay_in_the_name() {
        assert_eq!(split_at_delimiter("a\\:b:Y", ':'), Some(("a\\:b", "Y")));
        assert_eq!(unescape("a\\:b"), "a:b");
        assert_eq!(without_comment("1 *1:1 2 // note"), "1 *1:1 2 ");
        assert_eq!(without_comment("*DESIGN \"a//b\""), "*DESIGN \"a//b\"");
    }
}
