// Statements of a Liberty text

use std::iter::Peekable;
use std::str::Chars;

/// One statement of a Liberty text.
///
/// `depth` counts the groups around the statement, so the library group opens at depth 0 and
/// its attributes stand at depth 1. `line` is the line of the `{`, `;` or `}` that ends the
/// statement.
#[derive(Debug, Clone, PartialEq)]
pub enum Statement {
    /// A group opens, as `pin (A, B) {`. The names are those between its parentheses, each
    /// trimmed and unquoted, with an empty one where two commas meet or the list is empty.
    Open {
        kind: String,
        names: Vec<String>,
        depth: usize,
        line: usize,
    },
    /// A simple or complex attribute, trimmed, with each comment and line break as a space and
    /// each string whole
    Attribute {
        text: String,
        depth: usize,
        line: usize,
    },
    /// A group closes
    Close {
        kind: String,
        depth: usize,
        line: usize,
    },
}

/// The statements of a Liberty text in order.
///
/// The text is read only as far as the caller takes statements, so a caller may stop at the
/// first cell. Every group must lie inside one library group, and the text must end with the
/// library group closed. The first fault ends the statements with its message.
pub fn statements(text: &str) -> Statements<'_> {
    Statements {
        characters: text.chars().peekable(),
        line: 1,
        text: String::new(),
        started: None,
        open: Vec::new(),
        library: false,
        closing: false,
        finished: false,
    }
}

/// Name and value of a simple attribute such as `area : 7.2576`, the value without its quotes.
pub fn simple_attribute(text: &str) -> Option<(&str, &str)> {
    let (name, value) = text.split_once(':')?;
    Some((name.trim(), value.trim().trim_matches('"')))
}

/// Reads statements from a Liberty text, as `statements` gives them.
pub struct Statements<'a> {
    characters: Peekable<Chars<'a>>,
    line: usize,
    /// Text of the statement being read
    text: String,
    /// Line of its first character that is no space
    started: Option<usize>,
    open: Vec<(String, usize)>,
    library: bool,
    /// A `}` whose attribute went out first
    closing: bool,
    finished: bool,
}

impl Iterator for Statements<'_> {
    type Item = Result<Statement, String>;

    fn next(&mut self) -> Option<Self::Item> {
        if self.finished {
            return None;
        }
        let item = self.step().transpose();
        if !matches!(item, Some(Ok(_))) {
            self.finished = true;
        }
        item
    }
}

impl Statements<'_> {
    /// The next statement, or None at a sound end.
    fn step(&mut self) -> Result<Option<Statement>, String> {
        if self.closing {
            self.closing = false;
            return self.close().map(Some);
        }
        while let Some(c) = self.characters.next() {
            match c {
                '\n' => {
                    self.line += 1;
                    self.text.push(' ');
                }
                '\\' => self.text.push(' '),
                '/' if self.characters.peek() == Some(&'*') => self.skip_comment()?,
                '"' => self.keep_string()?,
                '{' => return self.open().map(Some),
                ';' => {
                    if let Some(attribute) = self.attribute() {
                        return Ok(Some(attribute));
                    }
                }

                // an attribute without its ';' goes out ahead of the close
                '}' => {
                    if let Some(attribute) = self.attribute() {
                        self.closing = true;
                        return Ok(Some(attribute));
                    }
                    return self.close().map(Some);
                }
                _ => self.push(c),
            }
        }
        self.end().map(|_| None)
    }

    fn push(&mut self, c: char) {
        if self.started.is_none() && !c.is_whitespace() {
            self.started = Some(self.line);
        }
        self.text.push(c);
    }

    fn skip_comment(&mut self) -> Result<(), String> {
        let opened = self.line;
        self.characters.next();
        let mut last = ' ';
        loop {
            let next = self.inside(opened, "comment")?;
            if last == '*' && next == '/' {
                break;
            }
            last = next;
        }
        self.text.push(' ');
        Ok(())
    }

    fn keep_string(&mut self) -> Result<(), String> {
        let opened = self.line;
        self.push('"');
        loop {
            let next = self.inside(opened, "string")?;
            self.text.push(next);
            if next == '"' {
                return Ok(());
            }
        }
    }

    /// The next character of a comment or string opened on line `opened`.
    fn inside(&mut self, opened: usize, what: &str) -> Result<char, String> {
        let next = self
            .characters
            .next()
            .ok_or_else(|| format!("line {opened}: the {what} never closes"))?;
        if next == '\n' {
            self.line += 1;
        }
        Ok(next)
    }

    fn open(&mut self) -> Result<Statement, String> {
        let line = self.line;
        let (kind, names) = group_header(&self.text)
            .ok_or_else(|| format!("line {line}: '{}' opens no group", self.text.trim()))?;

        // one library group holds everything
        match (self.open.len(), kind.as_str()) {
            (0, "library") if self.library => {
                return Err(format!("line {line}: a second library group opens"))
            }
            (0, "library") => self.library = true,
            (0, _) => return Err(format!("line {line}: {kind} lies outside a library")),
            _ => {}
        }

        self.text.clear();
        self.started = None;
        let depth = self.open.len();
        self.open.push((kind.clone(), line));
        Ok(Statement::Open {
            kind,
            names,
            depth,
            line,
        })
    }

    fn attribute(&mut self) -> Option<Statement> {
        let text = self.text.trim().to_string();
        self.text.clear();
        self.started = None;
        (!text.is_empty()).then_some(Statement::Attribute {
            text,
            depth: self.open.len(),
            line: self.line,
        })
    }

    fn close(&mut self) -> Result<Statement, String> {
        let line = self.line;
        let (kind, _) = self
            .open
            .pop()
            .ok_or_else(|| format!("line {line} closes a group that is not open"))?;
        Ok(Statement::Close {
            kind,
            depth: self.open.len(),
            line,
        })
    }

    fn end(&self) -> Result<(), String> {
        if let Some((kind, opened)) = self.open.last() {
            return Err(format!("line {opened}: the {kind} group never closes"));
        }
        if !self.library {
            return Err("holds no library group".to_string());
        }
        let rest = self.text.trim();
        if !rest.is_empty() {
            return Err(format!(
                "line {}: '{rest}' follows the last group",
                self.started.unwrap_or(self.line)
            ));
        }
        Ok(())
    }
}

/// Kind and names of a group header such as `cell (sg13g2_inv_1)`.
fn group_header(text: &str) -> Option<(String, Vec<String>)> {
    let header = text.trim().strip_suffix(')')?;
    let (kind, names) = header.split_once('(')?;
    let kind = kind.trim();
    if kind.is_empty() || !kind.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return None;
    }
    let names = names
        .split(',')
        .map(|name| name.trim().trim_matches('"').to_string())
        .collect();
    Some((kind.to_string(), names))
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "/* a library
   of one cell */
library (small) {
  time_unit /* inside
  a statement */ : \"1ns\";
  cell (\"inv\") {
    function : \"a; {b}
c\";
    values (\"1, 2\", \\
      \"3, 4\");
    pin (A, , B) { direction : input }
  }
}
";

    fn open(kind: &str, names: &[&str], depth: usize, line: usize) -> Statement {
        Statement::Open {
            kind: kind.to_string(),
            names: names.iter().map(|name| name.to_string()).collect(),
            depth,
            line,
        }
    }

    fn attribute(text: &str, depth: usize, line: usize) -> Statement {
        Statement::Attribute {
            text: text.to_string(),
            depth,
            line,
        }
    }

    fn close(kind: &str, depth: usize, line: usize) -> Statement {
        Statement::Close {
            kind: kind.to_string(),
            depth,
            line,
        }
    }

    #[test]
    fn statements_come_in_order_with_their_lines() {
        println!("scan: a library of one cell");
        let found: Vec<Statement> = statements(TEXT).collect::<Result<_, _>>().unwrap();
        assert_eq!(
            found,
            vec![
                open("library", &["small"], 0, 3),
                attribute("time_unit   : \"1ns\"", 1, 5),
                open("cell", &["inv"], 1, 6),
                attribute("function : \"a; {b}\nc\"", 2, 8),
                attribute("values (\"1, 2\",         \"3, 4\")", 2, 10),
                open("pin", &["A", "", "B"], 2, 11),
                attribute("direction : input", 3, 11),
                close("pin", 2, 11),
                close("cell", 1, 12),
                close("library", 0, 13),
            ]
        );
        assert_eq!(
            simple_attribute("function : \"a; {b}\nc\""),
            Some(("function", "a; {b}\nc"))
        );
        assert_eq!(simple_attribute("values (\"1, 2\")"), None);
    }

    #[test]
    fn reader_may_stop_before_a_garbled_tail() {
        println!("scan: a comment left open after the first pin");
        let garbled = format!(
            "{}  cell (\"b\") {{ /* open",
            &TEXT[..TEXT.rfind('}').unwrap()]
        );
        let before_pin = statements(&garbled)
            .map(Result::unwrap)
            .take_while(
                |statement| !matches!(statement, Statement::Open { kind, .. } if kind == "pin"),
            )
            .count();
        assert_eq!(before_pin, 5);
        let errors: Vec<String> = statements(&garbled).filter_map(Result::err).collect();
        assert_eq!(
            errors,
            vec!["line 13: the comment never closes".to_string()]
        );
    }

    #[test]
    fn garbled_texts_fail() {
        let cases = [
            (
                TEXT.replace("a statement */", "a statement"),
                "line 4: the comment never closes",
            ),
            (
                TEXT.replace("input }", "input }\"\n"),
                "line 11: the string never closes",
            ),
            (
                format!("{TEXT}}}\n"),
                "line 14 closes a group that is not open",
            ),
            (
                TEXT.replace("direction : input }", "direction : input"),
                "line 3: the library group never closes",
            ),
            (
                format!("{TEXT}\n  lost\n"),
                "line 15: 'lost' follows the last group",
            ),
            (
                TEXT.replace("cell (\"inv\")", "cell \"inv\""),
                "line 6: 'cell \"inv\"' opens no group",
            ),
            (
                format!("{TEXT}cell (x) {{}}"),
                "line 14: cell lies outside a library",
            ),
            (
                format!("{TEXT}library (x) {{}}"),
                "line 14: a second library group opens",
            ),
            ("/* none */\n".to_string(), "holds no library group"),
            (String::new(), "holds no library group"),
        ];
        for (text, message) in cases {
            println!("scan: {message}");
            let errors: Vec<String> = statements(&text).filter_map(Result::err).collect();
            assert_eq!(errors, vec![message.to_string()]);
        }
    }
}
