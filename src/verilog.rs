//! Structural Verilog as Yosys, OpenROAD and `rumble-couple bus` and `path` write it.
//!
//! A statement may span lines and a line may hold several statements, so the text is cut into tokens first.
//! Every bus is taken apart into bits, named `bus[3]` as SPEF names them, and an escaped identifier keeps its
//! text without the backslash (`\a[0] ` is `a[0]`). Each error names the line of the statement that failed.

use std::collections::{HashMap, HashSet};
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    /// Each pin and its bits in the order written, such as ("A", ["line0"]) or ("B", ["1'b1"]); no bit where
    /// the pin is written open as `.B()`.
    pub pins: Vec<(String, Vec<String>)>,
    /// The line of the statement.
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    /// The top module's name.
    pub module: String,
    /// Port bits by direction, in the order of the module's port list.
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub inouts: Vec<String>,
    /// Ports declared with a range, whose bits are named as `port[3]`.
    pub bus_ports: Vec<String>,
    pub instances: Vec<Instance>,
    /// Bits joined by `assign`, left side first.
    pub aliases: Vec<(String, String)>,
}

impl Netlist {
    /// The last module of the file.
    pub fn read(path: &Path) -> Result<Netlist> {
        Netlist::read_top(path, None)
    }

    /// The module named `top`, or without a name the last module of the file.
    pub fn read_top(path: &Path, top: Option<&str>) -> Result<Netlist> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the netlist {}", path.display()))?;
        Netlist::parse_top(&text, top).with_context(|| format!("the netlist {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Netlist> {
        Netlist::parse_top(text, None)
    }

    pub fn parse_top(text: &str, top: Option<&str>) -> Result<Netlist> {
        let tokens = tokens(text)?;
        let mut parser = Parser { tokens: &tokens, at: 0 };
        let mut modules: Vec<Netlist> = vec![];
        while let Some(token) = parser.peek() {
            if !token.is_word("module") {
                bail!("line {}: '{}' stands outside a module", token.line, token.text);
            }
            let module = parser.module()?;
            let netlist = module.expand()?;
            if modules.iter().any(|known| known.module == netlist.module) {
                bail!("line {}: the module {} is written twice", module.line, netlist.module);
            }
            modules.push(netlist);
        }
        let names = || modules.iter().map(|module| module.module.as_str()).collect::<Vec<_>>().join(", ");
        match top {
            Some(name) => {
                let found = modules.iter().position(|module| module.module == name);
                let found = found.with_context(|| format!("no module {name} (modules: {})", names()))?;
                Ok(modules.swap_remove(found))
            }
            None => modules.pop().context("no module"),
        }
    }

    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances.iter().find(|instance| instance.name == name).with_context(|| format!("the netlist has no instance {name}"))
    }

    /// The bit itself and every bit that `assign` joins to it.
    pub fn joined<'a>(&'a self, net: &'a str) -> Vec<&'a str> {
        let mut found = vec![net];
        let mut next = 0;
        while next < found.len() {
            let at = found[next];
            for (left, right) in &self.aliases {
                for (this, other) in [(left, right), (right, left)] {
                    if this == at && !found.contains(&other.as_str()) {
                        found.push(other);
                    }
                }
            }
            next += 1;
        }
        found
    }

    /// The level a bit is tied to, directly or through `assign`.
    pub fn tie(&self, net: &str) -> Option<bool> {
        self.joined(net).into_iter().find_map(tie_level)
    }

    /// The input port on a bit, directly or through `assign`.
    pub fn input_port<'a>(&'a self, net: &'a str) -> Option<&'a str> {
        self.joined(net).into_iter().find(|bit| self.inputs.iter().any(|port| port == bit))
    }

    /// The output port on a bit, directly or through `assign`.
    pub fn output_port<'a>(&'a self, net: &'a str) -> Option<&'a str> {
        self.joined(net).into_iter().find(|bit| self.outputs.iter().any(|port| port == bit))
    }

    /// The bus port and index of a bit such as `req_msg[3]`; None for a scalar, even one escaped as `\in[0] `.
    pub fn bus_bit<'a>(&self, bit: &'a str) -> Option<(&'a str, i64)> {
        let (base, index) = bit.strip_suffix(']')?.rsplit_once('[')?;
        let index = index.parse().ok()?;
        self.bus_ports.iter().any(|port| port == base).then_some((base, index))
    }
}

impl Instance {
    /// The net on a pin of one bit; None where the pin is open or takes several bits.
    pub fn net(&self, pin: &str) -> Option<&str> {
        match self.pins.iter().find(|(name, _)| name == pin).map(|(_, bits)| bits.as_slice()) {
            Some([bit]) => Some(bit.as_str()),
            _ => None,
        }
    }
}

/// The level of a constant bit: 1'b0 and 1'b1.
pub fn tie_level(net: &str) -> Option<bool> {
    match net {
        "1'b0" => Some(false),
        "1'b1" => Some(true),
        _ => None,
    }
}

// Tokens

#[derive(Debug, Clone, Copy, PartialEq)]
enum Kind {
    Word,
    Escaped,
    Number,
    /// A sized constant, its text the bits as 0, 1, x and z, most significant first.
    Constant,
    Symbol,
}

#[derive(Debug, Clone)]
struct Token {
    kind: Kind,
    text: String,
    line: usize,
}

impl Token {
    fn is_word(&self, word: &str) -> bool {
        self.kind == Kind::Word && self.text == word
    }

    fn is_symbol(&self, symbol: &str) -> bool {
        self.kind == Kind::Symbol && self.text == symbol
    }

    /// A name where one belongs. Only the words of a structural netlist are refused here, so a plain `end`
    /// still names an instance, as in tests/cases/chain/chain3.v and as OpenSTA reads it.
    fn is_name(&self) -> bool {
        self.kind == Kind::Escaped || (self.kind == Kind::Word && !STRUCTURAL.contains(&self.text.as_str()))
    }

    /// A name that may begin an instance statement.
    fn is_cell(&self) -> bool {
        self.kind == Kind::Escaped || (self.kind == Kind::Word && !KEYWORDS.contains(&self.text.as_str()))
    }
}

/// Directives that leave the structure alone and are skipped to the end of their line.
const DIRECTIVES: [&str; 6] = ["timescale", "celldefine", "endcelldefine", "default_nettype", "resetall", "nounconnected_drive"];

/// Words that begin or end a statement of a structural netlist.
const STRUCTURAL: [&str; 7] = ["module", "endmodule", "input", "output", "inout", "wire", "assign"];

/// Those, and words that a structural netlist never holds.
const KEYWORDS: [&str; 36] = [
    "module", "endmodule", "input", "output", "inout", "wire", "assign", "macromodule", "primitive", "reg", "tri",
    "wand", "wor", "supply0", "supply1", "always", "initial", "parameter", "localparam", "defparam", "specify",
    "function", "task", "generate", "genvar", "integer", "real", "time", "event", "begin", "end", "if", "case",
    "for", "signed", "specparam",
];

fn tokens(text: &str) -> Result<Vec<Token>> {
    let characters: Vec<char> = text.chars().collect();
    let mut tokens = vec![];
    let mut line = 1;
    let mut at = 0;
    let count_lines = |from: usize, to: usize| characters[from..to].iter().filter(|character| **character == '\n').count();
    while at < characters.len() {
        let character = characters[at];
        let next = characters.get(at + 1).copied();
        let start = at;

        // White space, comments and attributes
        if character.is_whitespace() {
            line += usize::from(character == '\n');
            at += 1;
            continue;
        }
        if character == '/' && next == Some('/') {
            while at < characters.len() && characters[at] != '\n' {
                at += 1;
            }
            continue;
        }
        let closed_by = match (character, next) {
            ('/', Some('*')) => Some(("*/", "comment")),
            ('(', Some('*')) if characters.get(at + 2) != Some(&')') => Some(("*)", "attribute")),
            _ => None,
        };
        if let Some((end, what)) = closed_by {
            let end: Vec<char> = end.chars().collect();
            let found = (at + 2..characters.len().saturating_sub(1)).find(|from| characters[*from..*from + 2] == end[..]);
            let Some(found) = found else { bail!("line {line}: the {what} is not closed") };
            line += count_lines(at, found);
            at = found + 2;
            continue;
        }

        // Compiler directives
        if character == '`' {
            at += 1;
            while at < characters.len() && (characters[at].is_ascii_alphanumeric() || characters[at] == '_') {
                at += 1;
            }
            let name: String = characters[start + 1..at].iter().collect();
            if !DIRECTIVES.contains(&name.as_str()) {
                bail!("line {line}: the directive `{name} is not taken");
            }
            while at < characters.len() && characters[at] != '\n' {
                at += 1;
            }
            continue;
        }

        // Names, numbers, constants and symbols
        let (kind, text) = if character == '\\' {
            at += 1;
            while at < characters.len() && !characters[at].is_whitespace() {
                at += 1;
            }
            if at == start + 1 {
                bail!("line {line}: an escaped name has no text");
            }
            (Kind::Escaped, characters[start + 1..at].iter().collect())
        } else if character.is_ascii_alphabetic() || character == '_' {
            while at < characters.len() && (characters[at].is_ascii_alphanumeric() || characters[at] == '_' || characters[at] == '$') {
                at += 1;
            }
            (Kind::Word, characters[start..at].iter().collect())
        } else if character.is_ascii_digit() || character == '\'' {
            while at < characters.len() && (characters[at].is_ascii_digit() || characters[at] == '_') {
                at += 1;
            }
            if characters.get(at) == Some(&'\'') {
                at += 1;
                while at < characters.len() && (characters[at].is_ascii_alphanumeric() || characters[at] == '_' || characters[at] == '?') {
                    at += 1;
                }
                let written: String = characters[start..at].iter().collect();
                (Kind::Constant, constant_bits(&written).map_err(|error| anyhow!("line {line}: {error}"))?)
            } else {
                (Kind::Number, characters[start..at].iter().filter(|character| **character != '_').collect())
            }
        } else if "()[]{},;.:=#".contains(character) {
            at += 1;
            (Kind::Symbol, character.to_string())
        } else if character == '"' {
            bail!("line {line}: a string has no place in a structural netlist");
        } else {
            bail!("line {line}: the character '{character}' has no place in a structural netlist");
        };
        tokens.push(Token { kind, text, line });
    }
    Ok(tokens)
}

/// The bits of a sized constant such as 1'b0, 4'hA or 8'd3, most significant first, as 0, 1, x and z.
fn constant_bits(written: &str) -> Result<String> {
    let (size, value) = written.split_once('\'').context("a constant")?;
    let size: String = size.chars().filter(|character| *character != '_').collect();
    let size: usize = size.parse().map_err(|_| anyhow!("the constant {written} has no size"))?;
    let value = value.strip_prefix(['s', 'S']).unwrap_or(value);
    let mut characters = value.chars();
    let base = characters.next().map(|base| base.to_ascii_lowercase());
    let digits: Vec<char> = characters.filter(|character| *character != '_').map(|character| character.to_ascii_lowercase()).collect();
    if size == 0 || digits.is_empty() {
        bail!("the constant {written} is not a sized constant");
    }
    let unknown = |digit: char, width: usize| match digit {
        'x' => Some("x".repeat(width)),
        'z' | '?' => Some("z".repeat(width)),
        _ => None,
    };
    let mut bits = String::new();
    match base {
        Some('b' | 'o' | 'h') => {
            let (width, radix) = match base {
                Some('b') => (1, 2),
                Some('o') => (3, 8),
                _ => (4, 16),
            };
            for digit in &digits {
                match (unknown(*digit, width), digit.to_digit(radix)) {
                    (Some(text), _) => bits.push_str(&text),
                    (None, Some(value)) => bits.push_str(&format!("{value:0width$b}")),
                    (None, None) => bail!("the constant {written} has the digit '{digit}'"),
                }
            }
        }
        Some('d') => {
            let text: String = digits.iter().collect();
            match text.as_str() {
                "x" | "z" | "?" => bits = unknown(digits[0], size).unwrap_or_default(),
                _ => {
                    let value: u128 = text.parse().map_err(|_| anyhow!("the constant {written} is no decimal number"))?;
                    bits = format!("{value:b}");
                }
            }
        }
        _ => bail!("the constant {written} has no base b, o, d or h"),
    }

    // Fit to the size: an x or z at the top extends, anything else pads with 0
    if bits.len() > size {
        bits = bits[bits.len() - size..].to_string();
    } else {
        let fill = bits.chars().next().filter(|top| matches!(top, 'x' | 'z')).unwrap_or('0');
        bits = std::iter::repeat_n(fill, size - bits.len()).chain(bits.chars()).collect();
    }
    Ok(bits)
}

// Statements

#[derive(Debug, Clone, Copy, PartialEq)]
enum Direction {
    Input,
    Output,
    Inout,
}

/// A connection or a side of `assign` as written.
#[derive(Debug, Clone)]
enum Expression {
    Name(String),
    Bit(String, i64),
    Part(String, i64, i64),
    Constant(String),
    Concatenation(Vec<Expression>),
    Repeat(usize, Vec<Expression>),
}

struct RawInstance {
    cell: String,
    name: String,
    pins: Vec<(String, Option<Expression>)>,
    line: usize,
}

struct Module {
    name: String,
    line: usize,
    ports: Vec<(String, usize)>,
    directions: HashMap<String, Direction>,
    /// Declared vectors, msb and lsb.
    ranges: HashMap<String, (i64, i64)>,
    declared: HashSet<String>,
    instances: Vec<RawInstance>,
    assigns: Vec<(Expression, Expression, usize)>,
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn next(&mut self, what: &str, statement: usize) -> Result<Token> {
        let token = self.tokens.get(self.at).cloned();
        let token = token.ok_or_else(|| anyhow!("line {statement}: the file ends inside {what}"))?;
        self.at += 1;
        Ok(token)
    }

    fn take_symbol(&mut self, symbol: &str) -> bool {
        let found = self.peek().is_some_and(|token| token.is_symbol(symbol));
        self.at += usize::from(found);
        found
    }

    fn take_word(&mut self, word: &str) -> bool {
        let found = self.peek().is_some_and(|token| token.is_word(word));
        self.at += usize::from(found);
        found
    }

    fn expect(&mut self, symbol: &str, what: &str, statement: usize) -> Result<()> {
        let token = self.next(what, statement)?;
        if !token.is_symbol(symbol) {
            bail!("line {statement}: {what} wants '{symbol}' but has '{}' on line {}", token.text, token.line);
        }
        Ok(())
    }

    fn name(&mut self, what: &str, statement: usize) -> Result<String> {
        let token = self.next(what, statement)?;
        if !token.is_name() {
            bail!("line {statement}: {what} wants a name but has '{}' on line {}", token.text, token.line);
        }
        Ok(token.text)
    }

    fn number(&mut self, what: &str, statement: usize) -> Result<i64> {
        let token = self.next(what, statement)?;
        if token.kind != Kind::Number {
            bail!("line {statement}: {what} wants a number but has '{}' on line {}", token.text, token.line);
        }
        token.text.parse().map_err(|_| anyhow!("line {statement}: {what}: the number {} is too large", token.text))
    }

    /// `[msb:lsb]`, if one follows.
    fn range(&mut self, what: &str, statement: usize) -> Result<Option<(i64, i64)>> {
        if !self.take_symbol("[") {
            return Ok(None);
        }
        let msb = self.number(what, statement)?;
        self.expect(":", what, statement)?;
        let lsb = self.number(what, statement)?;
        self.expect("]", what, statement)?;
        Ok(Some((msb, lsb)))
    }

    fn module(&mut self) -> Result<Module> {
        let line = self.next("a module", 0)?.line;
        let name = self.name("the module header", line)?;
        let mut module = Module {
            name,
            line,
            ports: vec![],
            directions: HashMap::new(),
            ranges: HashMap::new(),
            declared: HashSet::new(),
            instances: vec![],
            assigns: vec![],
        };
        let what = format!("the header of module {}", module.name);
        if self.peek().is_some_and(|token| token.is_symbol("#")) {
            bail!("line {line}: {what}: module parameters are not taken");
        }
        if self.take_symbol("(") && !self.take_symbol(")") {
            self.port_list(&mut module, &what)?;
        }
        self.expect(";", &what, line)?;

        loop {
            let token = self.peek().cloned().ok_or_else(|| anyhow!("line {line}: the module {} has no endmodule", module.name))?;
            if token.is_word("endmodule") {
                self.at += 1;
                return Ok(module);
            }
            if token.is_word("module") {
                bail!("line {line}: the module {} has no endmodule before the module on line {}", module.name, token.line);
            }
            self.statement(&mut module, &token)?;
        }
    }

    /// Port names, or ANSI declarations such as `input [3:0] x, y, output z`.
    fn port_list(&mut self, module: &mut Module, what: &str) -> Result<()> {
        let mut ansi: Option<(Direction, Option<(i64, i64)>)> = None;
        loop {
            let token = self.peek().cloned().ok_or_else(|| anyhow!("line {}: the file ends inside {what}", module.line))?;
            if let Some(direction) = direction(&token) {
                self.at += 1;
                self.take_word("wire");
                ansi = Some((direction, self.range(what, token.line)?));
            } else if token.is_symbol(".") {
                bail!("line {}: {what}: the port expression on line {} is not taken", module.line, token.line);
            }
            let name = self.name(what, module.line)?;
            if module.ports.iter().any(|(known, _)| *known == name) {
                bail!("line {}: {what} lists the port {name} twice", token.line);
            }
            module.ports.push((name.clone(), token.line));
            if let Some((direction, range)) = ansi {
                module.declare(&name, Some(direction), range, token.line)?;
            }
            if self.take_symbol(")") {
                return Ok(());
            }
            self.expect(",", what, module.line)?;
        }
    }

    fn statement(&mut self, module: &mut Module, first: &Token) -> Result<()> {
        let line = first.line;
        let declared = direction(first).map(Some).or_else(|| first.is_word("wire").then_some(None));
        if let Some(direction) = declared {
            self.at += 1;
            let what = format!("the declaration '{}'", first.text);
            if direction.is_some() {
                self.take_word("wire");
            }
            let range = self.range(&what, line)?;
            loop {
                let name = self.name(&what, line)?;
                module.declare(&name, direction, range, line)?;
                if direction.is_none() && self.take_symbol("=") {
                    let right = self.expression(&what, line)?;
                    module.assigns.push((Expression::Name(name), right, line));
                }
                if self.take_symbol(";") {
                    return Ok(());
                }
                self.expect(",", &what, line)?;
            }
        }
        if first.is_word("assign") {
            self.at += 1;
            loop {
                let left = self.expression("assign", line)?;
                self.expect("=", "assign", line)?;
                let right = self.expression("assign", line)?;
                module.assigns.push((left, right, line));
                if self.take_symbol(";") {
                    return Ok(());
                }
                self.expect(",", "assign", line)?;
            }
        }
        if !first.is_cell() {
            bail!("line {line}: '{}' does not begin a statement of a structural netlist", first.text);
        }

        // Instances of one cell
        self.at += 1;
        let cell = first.text.clone();
        if self.peek().is_some_and(|token| token.is_symbol("#")) {
            bail!("line {line}: the instance of {cell} has parameters, which are not taken");
        }
        loop {
            let name = self.name(&format!("the instance of {cell}"), line)?;
            let what = format!("the instance {name} of {cell}");
            if self.peek().is_some_and(|token| token.is_symbol("[")) {
                bail!("line {line}: {what} is an array, which is not taken");
            }
            self.expect("(", &what, line)?;
            let pins = self.connections(&what, line)?;
            module.instances.push(RawInstance { cell: cell.clone(), name, pins, line });
            if self.take_symbol(";") {
                return Ok(());
            }
            let token = self.next(&what, line)?;
            if !token.is_symbol(",") {
                bail!("line {line}: {what} is not closed by ';' before '{}' on line {}", token.text, token.line);
            }
        }
    }

    /// `.PIN(net), .PIN(), …)` after the opening bracket.
    fn connections(&mut self, what: &str, line: usize) -> Result<Vec<(String, Option<Expression>)>> {
        let mut pins = vec![];
        if self.take_symbol(")") {
            return Ok(pins);
        }
        loop {
            let token = self.next(what, line)?;
            if !token.is_symbol(".") {
                if pins.is_empty() {
                    bail!("line {line}: {what} connects by position ('{}' on line {}); each pin must be named as .PIN(net)", token.text, token.line);
                }
                bail!("line {line}: {what} is not closed: '{}' on line {} is no .PIN(net)", token.text, token.line);
            }
            let pin = self.name(what, line)?;
            if pins.iter().any(|(known, _)| *known == pin) {
                bail!("line {line}: {what} connects the pin {pin} twice");
            }
            self.expect("(", what, line)?;
            let net = if self.take_symbol(")") {
                None
            } else {
                let net = self.expression(what, line)?;
                self.expect(")", what, line)?;
                Some(net)
            };
            pins.push((pin, net));
            let token = self.next(what, line)?;
            if token.is_symbol(")") {
                return Ok(pins);
            }
            if !token.is_symbol(",") {
                bail!("line {line}: {what} is not closed: '{}' on line {} follows the pin {}", token.text, token.line, pins.last().map_or("", |(pin, _)| pin.as_str()));
            }
        }
    }

    fn expression(&mut self, what: &str, line: usize) -> Result<Expression> {
        let token = self.next(what, line)?;
        match token.kind {
            Kind::Constant => return Ok(Expression::Constant(token.text)),
            Kind::Word | Kind::Escaped if token.is_name() => {
                if !self.take_symbol("[") {
                    return Ok(Expression::Name(token.text));
                }
                let high = self.number(what, line)?;
                if self.take_symbol("]") {
                    return Ok(Expression::Bit(token.text, high));
                }
                self.expect(":", what, line)?;
                let low = self.number(what, line)?;
                self.expect("]", what, line)?;
                return Ok(Expression::Part(token.text, high, low));
            }
            _ => {}
        }
        if !token.is_symbol("{") {
            bail!("line {line}: {what} has '{}' on line {} where a net belongs", token.text, token.line);
        }
        if self.peek().is_some_and(|next| next.kind == Kind::Number) {
            let count = self.number(what, line)?;
            self.expect("{", what, line)?;
            let parts = self.list(what, line)?;
            self.expect("}", what, line)?;
            let count = usize::try_from(count).map_err(|_| anyhow!("line {line}: {what} repeats {count} times"))?;
            return Ok(Expression::Repeat(count, parts));
        }
        Ok(Expression::Concatenation(self.list(what, line)?))
    }

    /// Expressions up to and including the closing brace.
    fn list(&mut self, what: &str, line: usize) -> Result<Vec<Expression>> {
        let mut parts = vec![];
        loop {
            parts.push(self.expression(what, line)?);
            if self.take_symbol("}") {
                return Ok(parts);
            }
            self.expect(",", what, line)?;
        }
    }
}

fn direction(token: &Token) -> Option<Direction> {
    match token.text.as_str() {
        _ if token.kind != Kind::Word => None,
        "input" => Some(Direction::Input),
        "output" => Some(Direction::Output),
        "inout" => Some(Direction::Inout),
        _ => None,
    }
}

// Bits

impl Module {
    fn declare(&mut self, name: &str, direction: Option<Direction>, range: Option<(i64, i64)>, line: usize) -> Result<()> {
        if let Some(direction) = direction {
            if !self.ports.iter().any(|(port, _)| port == name) {
                bail!("line {line}: {name} is declared a port but the header of module {} does not list it", self.name);
            }
            if self.directions.insert(name.to_string(), direction).is_some_and(|known| known != direction) {
                bail!("line {line}: the port {name} is declared in two directions");
            }
        }
        if let Some(range) = range
            && self.ranges.insert(name.to_string(), range).is_some_and(|known| known != range)
        {
            bail!("line {line}: {name} is declared with two ranges");
        }
        self.declared.insert(name.to_string());
        Ok(())
    }

    /// Bit names of a declared net, most significant first.
    fn bits_of(&self, name: &str) -> Vec<String> {
        match self.ranges.get(name) {
            Some(&(msb, lsb)) => span(msb, lsb).map(|index| format!("{name}[{index}]")).collect(),
            None => vec![name.to_string()],
        }
    }

    fn bits(&self, expression: &Expression, line: usize) -> Result<Vec<String>> {
        let within = |name: &str, index: i64| match self.ranges.get(name) {
            Some(&(msb, lsb)) if index < msb.min(lsb) || index > msb.max(lsb) => bail!("line {line}: {name}[{index}] lies outside {name}[{msb}:{lsb}]"),
            None if self.declared.contains(name) => bail!("line {line}: {name} is a single bit, so {name}[{index}] has no bit"),
            _ => Ok(format!("{name}[{index}]")),
        };
        Ok(match expression {
            Expression::Name(name) => self.bits_of(name),
            Expression::Bit(name, index) => vec![within(name, *index)?],
            Expression::Part(name, high, low) => span(*high, *low).map(|index| within(name, index)).collect::<Result<_>>()?,
            Expression::Constant(bits) => bits.chars().map(|bit| format!("1'b{bit}")).collect(),
            Expression::Concatenation(parts) => {
                let mut bits = vec![];
                for part in parts {
                    bits.extend(self.bits(part, line)?);
                }
                bits
            }
            Expression::Repeat(count, parts) => {
                let once = self.bits(&Expression::Concatenation(parts.clone()), line)?;
                std::iter::repeat_n(once, *count).flatten().collect()
            }
        })
    }

    fn expand(&self) -> Result<Netlist> {
        let mut netlist = Netlist {
            module: self.name.clone(),
            inputs: vec![],
            outputs: vec![],
            inouts: vec![],
            bus_ports: vec![],
            instances: vec![],
            aliases: vec![],
        };

        // Ports
        for (port, line) in &self.ports {
            let direction = self.directions.get(port).with_context(|| format!("line {line}: the port {port} of module {} has no direction", self.name))?;
            let list = match direction {
                Direction::Input => &mut netlist.inputs,
                Direction::Output => &mut netlist.outputs,
                Direction::Inout => &mut netlist.inouts,
            };
            list.extend(self.bits_of(port));
            if self.ranges.contains_key(port) {
                netlist.bus_ports.push(port.clone());
            }
        }

        // Instances
        let mut placed = HashSet::new();
        for raw in &self.instances {
            if !placed.insert(raw.name.as_str()) {
                bail!("line {}: the instance {} is placed twice in module {}", raw.line, raw.name, self.name);
            }
            let mut pins = vec![];
            for (pin, net) in &raw.pins {
                let bits = match net {
                    Some(net) => self.bits(net, raw.line).with_context(|| format!("the instance {} pin {pin}", raw.name))?,
                    None => vec![],
                };
                pins.push((pin.clone(), bits));
            }
            netlist.instances.push(Instance { cell: raw.cell.clone(), name: raw.name.clone(), pins, line: raw.line });
        }

        // Aliases
        for (left, right, line) in &self.assigns {
            let (left, right) = (self.bits(left, *line)?, self.bits(right, *line)?);
            if left.len() != right.len() {
                bail!("line {line}: assign joins {} bits to {}", left.len(), right.len());
            }
            if let Some(constant) = left.iter().find(|bit| bit.starts_with("1'b")) {
                bail!("line {line}: assign drives the constant {constant}");
            }
            netlist.aliases.extend(left.into_iter().zip(right));
        }
        Ok(netlist)
    }
}

/// The indices from `from` to `to`, either way.
fn span(from: i64, to: i64) -> Box<dyn Iterator<Item = i64>> {
    if from >= to { Box::new((to..=from).rev()) } else { Box::new(from..=to) }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn error(text: &str) -> String {
        format!("{:#}", Netlist::parse(text).unwrap_err())
    }

    #[test]
    fn an_escaped_instance_name_reads_without_its_backslash() {
        let text = "module chain (in, out);\n  input in;\n  output out;\n  wire n1;\n  INVx1_ASAP7_75t_R s1 (.A(in), .Y(n1));\n  INVx1_ASAP7_75t_R \\end  (.A(n1), .Y(out));\n  INVx1_ASAP7_75t_R \\a(b) (.A(n1), .Y(out));\n  INVx1_ASAP7_75t_R begin (.A(n1), .Y(out));\nendmodule\n";
        let netlist = Netlist::parse(text).unwrap();
        let names: Vec<&str> = netlist.instances.iter().map(|instance| instance.name.as_str()).collect();
        assert_eq!(names, ["s1", "end", "a(b)", "begin"]);
        assert_eq!(netlist.instance("end").unwrap().net("A"), Some("n1"));
        assert_eq!(netlist.instance("a(b)").unwrap().line, 7);
        assert!(error("module m;\n  INVx1_ASAP7_75t_R \\end;\nendmodule\n").contains("line 2"));
        assert!(error("module m;\n  INVx1_ASAP7_75t_R s1 .A(in);\nendmodule\n").contains("line 2"));
    }

    #[test]
    fn constants_take_their_size_and_base() {
        let bits = |written: &str| constant_bits(written).unwrap();
        assert_eq!(bits("1'b0"), "0");
        assert_eq!(bits("1'h1"), "1");
        assert_eq!(bits("4'hA"), "1010");
        assert_eq!(bits("3'o5"), "101");
        assert_eq!(bits("8'd3"), "00000011");
        assert_eq!(bits("2'bx"), "xx");
        assert_eq!(bits("4'b1_0"), "0010");
        assert_eq!(bits("2'b101"), "01");
        for garbled in ["'b0", "1'q0", "1'b2", "0'b0", "1'b"] {
            assert!(constant_bits(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn a_concatenation_and_a_repeat_give_their_bits_in_order() {
        let text = "module m (a, y);\n input [1:0] a;\n output [4:0] y;\n assign y = {a, 1'b1, {2{a[0]}}};\nendmodule\n";
        let netlist = Netlist::parse(text).unwrap();
        let right: Vec<&str> = netlist.aliases.iter().map(|(_, right)| right.as_str()).collect();
        assert_eq!(right, ["a[1]", "a[0]", "1'b1", "a[0]", "a[0]"]);
        assert_eq!(netlist.aliases[0].0, "y[4]");
        assert_eq!(netlist.tie("y[2]"), Some(true));
        assert_eq!(netlist.tie("y[1]"), None);
    }

    #[test]
    fn selects_outside_a_range_or_of_a_single_bit_fail() {
        let text = |select: &str| format!("module m (a);\n input [3:0] a;\n wire b;\n BUFx2_ASAP7_75t_R u1 (.A({select}), .Y(b));\nendmodule\n");
        assert_eq!(Netlist::parse(&text("a[3]")).unwrap().instances[0].net("A"), Some("a[3]"));
        for select in ["a[4]", "a[5:2]", "b[0]"] {
            let said = error(&text(select));
            assert!(said.contains("line 4"), "{select}: {said}");
        }
    }

    #[test]
    fn the_top_is_the_last_module_or_the_one_named() {
        let text = "module inner (a);\n input a;\nendmodule\nmodule outer (b);\n input b;\n inner u1 (.a(b));\nendmodule\n";
        assert_eq!(Netlist::parse(text).unwrap().module, "outer");
        assert_eq!(Netlist::parse_top(text, Some("inner")).unwrap().inputs, ["a"]);
        let said = format!("{:#}", Netlist::parse_top(text, Some("nokit")).unwrap_err());
        assert!(said.contains("no module nokit") && said.contains("inner, outer"), "{said}");
        assert!(error("module inner;\nendmodule\nmodule inner;\nendmodule\n").contains("line 3"));
    }

    #[test]
    fn ports_without_a_direction_or_declared_twice_fail() {
        assert!(error("module m (a,\n b);\n input a;\nendmodule\n").contains("line 2: the port b"));
        assert!(error("module m (a);\n input a;\n output a;\nendmodule\n").contains("line 3"));
        assert!(error("module m (a);\n input a;\n input c;\nendmodule\n").contains("line 3"));
        assert!(error("module m (a);\n input [1:0] a;\n wire [2:0] a;\nendmodule\n").contains("line 3"));
    }
}
