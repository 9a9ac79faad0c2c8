// Boolean functions of the library cells

use crate::drivers::DriverCell;
use crate::error::Failure;
use crate::liberty::{Condition, Sense};

#[derive(Debug, Clone, Copy, PartialEq)]
enum Operator {
    Or,
    And,
    Xor,
}

// Binary operators from the loosest to the tightest. This is Liberty's order, as OpenSTA
// parses it, so xor binds tighter than and, and not binds tightest of all.
const PRECEDENCE: [Operator; 3] = [Operator::Or, Operator::And, Operator::Xor];

#[derive(Debug, Clone, PartialEq)]
enum Node {
    Pin(String),
    Not(Box<Node>),
    Apply(Operator, Box<Node>, Box<Node>),
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Token<'a> {
    Name(&'a str),
    Not,
    Prime,
    Binary(Operator),
    Open,
    Close,
}

impl Token<'_> {
    fn spelling(&self) -> &str {
        match self {
            Token::Name(name) => name,
            Token::Not => "!",
            Token::Prime => "'",
            Token::Binary(Operator::And) => "&",
            Token::Binary(Operator::Xor) => "^",
            Token::Binary(Operator::Or) => "|",
            Token::Open => "(",
            Token::Close => ")",
        }
    }
}

/// A parsed Liberty function expression.
#[derive(Debug, Clone, PartialEq)]
pub struct Function {
    text: String,
    root: Node,
}

fn garbled(text: &str, reason: &str) -> Failure {
    Failure::Input(format!("the function \"{text}\" is garbled: {reason}"))
}

fn tokens(text: &str) -> Result<Vec<Token<'_>>, Failure> {
    let is_name = |c: char| c.is_ascii_alphanumeric() || c == '_';
    let mut tokens = Vec::new();
    let mut rest = text;
    while let Some(c) = rest.chars().next() {
        let token = match c {
            _ if c.is_whitespace() => None,
            '!' => Some(Token::Not),
            '\'' => Some(Token::Prime),
            '&' | '*' => Some(Token::Binary(Operator::And)),
            '^' => Some(Token::Binary(Operator::Xor)),
            '|' | '+' => Some(Token::Binary(Operator::Or)),
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            _ if is_name(c) => {
                let end = rest.find(|c: char| !is_name(c)).unwrap_or(rest.len());
                tokens.push(Token::Name(&rest[..end]));
                rest = &rest[end..];
                continue;
            }
            _ => return Err(garbled(text, &format!("'{c}' is not an operator or a pin"))),
        };
        tokens.extend(token);
        rest = &rest[c.len_utf8()..];
    }
    Ok(tokens)
}

struct Parser<'a> {
    text: &'a str,
    tokens: Vec<Token<'a>>,
    at: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<Token<'a>> {
        self.tokens.get(self.at).copied()
    }

    fn take(&mut self, token: Token) -> bool {
        let found = self.peek() == Some(token);
        if found {
            self.at += 1;
        }
        found
    }

    /// An expression whose operators bind at least as tightly as PRECEDENCE[level].
    fn binary(&mut self, level: usize) -> Result<Node, Failure> {
        let Some(&operator) = PRECEDENCE.get(level) else {
            return self.unary();
        };
        let mut node = self.binary(level + 1)?;
        while self.take(Token::Binary(operator)) {
            let right = self.binary(level + 1)?;
            node = Node::Apply(operator, Box::new(node), Box::new(right));
        }
        Ok(node)
    }

    fn unary(&mut self) -> Result<Node, Failure> {
        if self.take(Token::Not) {
            return Ok(Node::Not(Box::new(self.unary()?)));
        }
        let mut node = match self.peek() {
            Some(Token::Name(name)) => {
                self.at += 1;
                Node::Pin(name.to_string())
            }
            Some(Token::Open) => {
                self.at += 1;
                let inner = self.binary(0)?;
                if !self.take(Token::Close) {
                    return Err(garbled(self.text, "a parenthesis is not closed"));
                }
                inner
            }
            Some(token) => {
                return Err(garbled(
                    self.text,
                    &format!("'{}' stands where a pin is expected", token.spelling()),
                ))
            }
            None => return Err(garbled(self.text, "it ends where a pin is expected")),
        };
        while self.take(Token::Prime) {
            node = Node::Not(Box::new(node));
        }
        Ok(node)
    }
}

fn evaluate(node: &Node, levels: &[(&str, bool)], text: &str) -> Result<bool, Failure> {
    let value = |node: &Node| evaluate(node, levels, text);
    Ok(match node {
        Node::Pin(name) => match levels.iter().find(|(pin, _)| pin == name) {
            Some(&(_, level)) => level,
            None => {
                return Err(Failure::Input(format!(
                    "the function \"{text}\" reads pin {name}, which has no level"
                )))
            }
        },
        Node::Not(inner) => !value(inner)?,
        Node::Apply(operator, left, right) => {
            let (left, right) = (value(left)?, value(right)?);
            match operator {
                Operator::Or => left | right,
                Operator::And => left & right,
                Operator::Xor => left ^ right,
            }
        }
    })
}

fn collect_pins<'a>(node: &'a Node, pins: &mut Vec<&'a str>) {
    match node {
        Node::Pin(name) => {
            if !pins.contains(&name.as_str()) {
                pins.push(name);
            }
        }
        Node::Not(inner) => collect_pins(inner, pins),
        Node::Apply(_, left, right) => {
            collect_pins(left, pins);
            collect_pins(right, pins);
        }
    }
}

impl Function {
    /// Parses a Liberty function such as `!((A1&A2)|B1)` or `(!S*A0)+(S*A1)`.
    pub fn parse(text: &str) -> Result<Function, Failure> {
        let mut parser = Parser {
            text,
            tokens: tokens(text)?,
            at: 0,
        };
        if parser.tokens.is_empty() {
            return Err(garbled(text, "it is empty"));
        }
        let root = parser.binary(0)?;
        if let Some(token) = parser.peek() {
            return Err(garbled(
                text,
                &format!("'{}' follows a whole expression", token.spelling()),
            ));
        }
        Ok(Function {
            text: text.to_string(),
            root,
        })
    }

    /// The expression as it was written.
    pub fn text(&self) -> &str {
        &self.text
    }

    /// Pins that the expression reads, in the order of their first use.
    pub fn pins(&self) -> Vec<&str> {
        let mut pins = Vec::new();
        collect_pins(&self.root, &mut pins);
        pins
    }

    /// Value of the expression with each pin at its level (true for 1).
    pub fn evaluate(&self, levels: &[(&str, bool)]) -> Result<bool, Failure> {
        evaluate(&self.root, levels, &self.text)
    }
}

/// The cell's function, which must read only the cell's inputs.
pub fn cell_function(cell: &DriverCell) -> Result<Function, Failure> {
    let function = Function::parse(cell.function)?;
    let inputs = cell.inputs();
    if let Some(pin) = function
        .pins()
        .into_iter()
        .find(|pin| !inputs.contains(pin))
    {
        return Err(Failure::Input(format!(
            "the function \"{}\" of {} reads {pin}, which is not one of its inputs ({})",
            cell.function,
            cell.name,
            inputs.join(", ")
        )));
    }
    Ok(function)
}

/// Every assignment of the pins in binary counting order, the first pin most significant.
fn assignments(pins: &[&'static str]) -> Vec<Vec<(&'static str, bool)>> {
    let count = pins.len();
    (0..1usize << count)
        .map(|index| {
            pins.iter()
                .enumerate()
                .map(|(bit, &pin)| (pin, index >> (count - 1 - bit) & 1 == 1))
                .collect()
        })
        .collect()
}

fn when_text(levels: &[(&'static str, bool)]) -> String {
    levels
        .iter()
        .map(|&(pin, level)| {
            if level {
                pin.to_string()
            } else {
                format!("!{pin}")
            }
        })
        .collect::<Vec<_>>()
        .join("&")
}

/// A state of the other inputs in which `pin` controls the output.
#[derive(Debug, Clone, PartialEq)]
pub struct SideState {
    pub pin: &'static str,
    /// Every other input of the cell in port order, true for 1
    pub levels: Vec<(&'static str, bool)>,
    /// Positive or Negative
    pub sense: Sense,
}

impl SideState {
    /// The Liberty `when` and SDF condition of the state, None for a cell of one input.
    pub fn condition(&self) -> Option<Condition> {
        if self.levels.is_empty() {
            return None;
        }
        let sdf_cond = self
            .levels
            .iter()
            .map(|&(pin, level)| format!("({pin} == 1'b{})", u8::from(level)))
            .collect::<Vec<_>>()
            .join(" && ");
        Some(Condition {
            when: when_text(&self.levels),
            sdf_cond,
        })
    }
}

/// Side states of `pin` by the Boolean difference, in binary counting order of the other
/// inputs.
pub fn side_states(cell: &DriverCell, pin: &str) -> Result<Vec<SideState>, Failure> {
    let function = cell_function(cell)?;
    let inputs = cell.inputs();
    let Some(&pin) = inputs.iter().find(|&&input| input == pin) else {
        return Err(Failure::Input(format!(
            "{pin} is not an input of {} (its inputs are {})",
            cell.name,
            inputs.join(", ")
        )));
    };
    let others: Vec<&'static str> = inputs.into_iter().filter(|&input| input != pin).collect();

    // Keep each state whose output differs with the pin low and high
    let mut states = Vec::new();
    for levels in assignments(&others) {
        let output = |level: bool| {
            let mut all = levels.clone();
            all.push((pin, level));
            function.evaluate(&all)
        };
        let (low, high) = (output(false)?, output(true)?);
        if low != high {
            let sense = if high {
                Sense::Positive
            } else {
                Sense::Negative
            };
            states.push(SideState { pin, levels, sense });
        }
    }
    if states.is_empty() {
        return Err(Failure::Input(format!(
            "the output of {} never depends on {pin} by its function \"{}\"",
            cell.name, cell.function
        )));
    }
    Ok(states)
}

/// Positive or Negative when every side state of `pin` has that sense, Non when both occur.
pub fn function_sense(cell: &DriverCell, pin: &str) -> Result<Sense, Failure> {
    let states = side_states(cell, pin)?;
    let first = states[0].sense;
    if states.iter().all(|state| state.sense == first) {
        Ok(first)
    } else {
        Ok(Sense::Non)
    }
}

/// One assignment of every input of a cell and the output that it gives.
#[derive(Debug, Clone, PartialEq)]
pub struct InputState {
    pub levels: Vec<(&'static str, bool)>,
    pub output: bool,
}

impl InputState {
    /// Liberty `when` over the inputs, as `!A&B`.
    pub fn when(&self) -> String {
        when_text(&self.levels)
    }
}

/// Every assignment of the cell's inputs in binary counting order, the first port most
/// significant.
pub fn input_states(cell: &DriverCell) -> Result<Vec<InputState>, Failure> {
    let function = cell_function(cell)?;
    assignments(&cell.inputs())
        .into_iter()
        .map(|levels| {
            let output = function.evaluate(&levels)?;
            Ok(InputState { levels, output })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::drivers::{library_cell, library_cells, CELLS};

    fn states(name: &str, pin: &str) -> Vec<SideState> {
        side_states(library_cell(name).unwrap(), pin).unwrap()
    }

    #[test]
    fn nand_input_needs_the_other_high() {
        println!("logic: nand2_1 A");
        let found = states("sg13g2_nand2_1", "A");
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].levels, [("B", true)]);
        assert_eq!(found[0].sense, Sense::Negative);
    }

    #[test]
    fn a21oi_b1_has_three_states() {
        println!("logic: a21oi_1 B1");
        let found = states("sg13g2_a21oi_1", "B1");
        let expected = [
            [("A1", false), ("A2", false)],
            [("A1", false), ("A2", true)],
            [("A1", true), ("A2", false)],
        ];
        let found_levels: Vec<_> = found.iter().map(|state| state.levels.clone()).collect();
        assert_eq!(found_levels, expected);
        assert!(found.iter().all(|state| state.sense == Sense::Negative));
        assert_eq!(
            function_sense(library_cell("sg13g2_a21oi_1").unwrap(), "B1").unwrap(),
            Sense::Negative
        );
    }

    #[test]
    fn xnor_and_mux_select_change_sense() {
        println!("logic: xnor2_1 A, mux2_1 S and A0");
        let xnor = states("sg13g2_xnor2_1", "A");
        assert_eq!(xnor.len(), 2);
        assert_eq!(
            (xnor[0].sense, xnor[1].sense),
            (Sense::Negative, Sense::Positive)
        );
        assert_eq!(xnor[1].levels, [("B", true)]);

        let select = states("sg13g2_mux2_1", "S");
        assert_eq!(select.len(), 2);
        assert_eq!(select[0].levels, [("A0", false), ("A1", true)]);
        assert_eq!(select[0].sense, Sense::Positive);
        assert_eq!(select[1].levels, [("A0", true), ("A1", false)]);
        assert_eq!(select[1].sense, Sense::Negative);

        let data = states("sg13g2_mux2_1", "A0");
        assert_eq!(data.len(), 2);
        assert_eq!(data[0].levels, [("A1", false), ("S", false)]);
        assert_eq!(data[1].levels, [("A1", true), ("S", false)]);
        assert!(data.iter().all(|state| state.sense == Sense::Positive));

        let mux = library_cell("sg13g2_mux2_1").unwrap();
        assert_eq!(function_sense(mux, "S").unwrap(), Sense::Non);
        assert_eq!(function_sense(mux, "A0").unwrap(), Sense::Positive);
    }

    #[test]
    fn library_has_23_pin_and_side_states() {
        let count = |cells: &[&DriverCell]| -> usize {
            cells
                .iter()
                .map(|cell| {
                    let inputs = cell.inputs();
                    inputs
                        .iter()
                        .map(|pin| side_states(cell, pin).unwrap().len())
                        .sum::<usize>()
                })
                .sum()
        };
        let drivers: Vec<&DriverCell> = CELLS.iter().collect();
        println!(
            "logic: {} pin and side states over the drivers",
            count(&drivers)
        );
        assert_eq!(count(&drivers), 22);
        assert_eq!(count(&library_cells()), 23);
    }

    #[test]
    fn conditions_name_every_other_input() {
        println!("logic: when and sdf_cond of a21oi_1 A1");
        let found = states("sg13g2_a21oi_1", "A1");
        assert_eq!(found.len(), 1);
        let condition = found[0].condition().unwrap();
        assert_eq!(condition.when, "A2&!B1");
        assert_eq!(condition.sdf_cond, "(A2 == 1'b1) && (B1 == 1'b0)");

        let xnor = states("sg13g2_xnor2_1", "B");
        assert_eq!(xnor[0].condition().unwrap().when, "!A");
        assert_eq!(xnor[0].condition().unwrap().sdf_cond, "(A == 1'b0)");
        assert_eq!(states("sg13g2_inv_1", "A")[0].condition(), None);
        assert_eq!(states("sg13g2_buf_1", "A")[0].condition(), None);
    }

    #[test]
    fn operator_spellings_agree() {
        println!("logic: ' + * against ! | &");
        let pairs = [("A'", "!A"), ("(A*B)'+C", "!(A&B)|C"), ("!A'", "A")];
        for (first, second) in pairs {
            let first = Function::parse(first).unwrap();
            let second = Function::parse(second).unwrap();
            for state in 0..8 {
                let levels = [
                    ("A", state & 4 != 0),
                    ("B", state & 2 != 0),
                    ("C", state & 1 != 0),
                ];
                assert_eq!(
                    first.evaluate(&levels).unwrap(),
                    second.evaluate(&levels).unwrap(),
                    "{} against {} at {levels:?}",
                    first.text(),
                    second.text()
                );
            }
        }
    }

    #[test]
    fn xor_binds_tighter_than_and() {
        let function = Function::parse("A&B^C").unwrap();
        let levels = [("A", false), ("B", false), ("C", true)];
        assert!(!function.evaluate(&levels).unwrap());
        let function = Function::parse("A^B|C").unwrap();
        let levels = [("A", true), ("B", true), ("C", true)];
        assert!(function.evaluate(&levels).unwrap());
    }

    #[test]
    fn garbled_functions_and_unknown_pins_fail() {
        println!("logic: garbled functions");
        // Liberty's implicit and ("A B") is refused as well, because no cell function uses it.
        for text in ["!(A&", "A&&B", "", "  ", "A B", "(A))", "A|", "A#B", "A'!"] {
            let error = Function::parse(text).expect_err(text);
            println!("  {error}");
            assert!(matches!(error, Failure::Input(_)));
            assert!(
                error.to_string().contains(&format!("\"{text}\"")),
                "{error}"
            );
        }

        let function = Function::parse("A&B").unwrap();
        let error = function.evaluate(&[("A", true)]).unwrap_err();
        assert!(error.to_string().contains("\"A&B\""), "{error}");

        let stray = DriverCell {
            function: "!(A&C)",
            ..*library_cell("sg13g2_nand2_1").unwrap()
        };
        let error = cell_function(&stray).unwrap_err();
        assert!(error.to_string().contains("\"!(A&C)\""), "{error}");
        assert!(input_states(&stray).is_err());
        assert!(side_states(&stray, "A").is_err());

        let nand = library_cell("sg13g2_nand2_1").unwrap();
        assert!(side_states(nand, "C").is_err());
        assert!(side_states(nand, "Y").is_err());
        assert!(function_sense(nand, "VDD").is_err());

        let unused = DriverCell {
            function: "!A",
            ..*nand
        };
        assert!(side_states(&unused, "B").is_err());
    }

    #[test]
    fn functions_match_the_kit_cells() {
        println!("logic: truth tables at two vectors per cell");
        let vectors = [
            ("sg13g2_inv_1", "!A", true),
            ("sg13g2_inv_8", "A", false),
            ("sg13g2_buf_1", "A", true),
            ("sg13g2_buf_1", "!A", false),
            ("sg13g2_nand2_1", "A&B", false),
            ("sg13g2_nand2_1", "A&!B", true),
            ("sg13g2_nor3_1", "!A&!B&!C", true),
            ("sg13g2_nor3_1", "!A&!B&C", false),
            ("sg13g2_a21oi_1", "A1&A2&!B1", false),
            ("sg13g2_a21oi_1", "A1&!A2&!B1", true),
            ("sg13g2_mux2_1", "A0&!A1&!S", true),
            ("sg13g2_mux2_1", "A0&!A1&S", false),
            ("sg13g2_xnor2_1", "A&B", true),
            ("sg13g2_xnor2_1", "!A&B", false),
        ];
        for (name, when, output) in vectors {
            let cell = library_cell(name).unwrap();
            let table = input_states(cell).unwrap();
            assert_eq!(table.len(), 1 << cell.inputs().len());
            let state = table.iter().find(|state| state.when() == when).expect(when);
            assert_eq!(state.output, output, "{name} at {when}");
        }
        let mux = input_states(library_cell("sg13g2_mux2_1").unwrap()).unwrap();
        assert_eq!(mux[0].when(), "!A0&!A1&!S");
        assert_eq!(mux[6].when(), "A0&A1&!S");
    }

    #[test]
    fn functions_equal_the_kit_liberty() {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let kit = crate::drivers::Kit::new(crate::line::KIT, Some(&root)).unwrap();
        let path = kit.liberty(crate::drivers::corner("typ").unwrap());
        println!("logic: cell functions against {}", path.display());
        let text = std::fs::read_to_string(&path).unwrap();
        for cell in library_cells() {
            let header = format!("cell ({})", cell.name);
            let after = &text[text.find(&header).expect(&header)..];
            let line = after
                .lines()
                .find(|line| line.contains("function"))
                .unwrap();
            let kit_text = line.split('"').nth(1).unwrap();
            let kit_function = Function::parse(kit_text).unwrap();
            for state in input_states(cell).unwrap() {
                let kit_output = kit_function.evaluate(&state.levels).unwrap();
                assert_eq!(
                    state.output,
                    kit_output,
                    "{} at {}",
                    cell.name,
                    state.when()
                );
            }
        }
    }
}
