// Deck template rendering

use std::fmt;

/// Why a deck could not be rendered.
#[derive(Debug, Clone, PartialEq)]
pub enum TemplateError {
    /// The template holds `$[name]` and no value was given for it.
    Unfilled(String),
    /// A value was given for a name that the template does not hold.
    Unknown(String),
    /// A value was given twice.
    Duplicate(String),
    /// A `$[` without its `]` on the same line, or a name that is not `[A-Za-z0-9_]+`.
    Malformed(String),
    /// A deck input out of range (not finite, not positive, a repeated id).
    BadValue(String),
}

impl fmt::Display for TemplateError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            TemplateError::Unfilled(name) => {
                write!(formatter, "placeholder $[{name}] has no value")
            }
            TemplateError::Unknown(name) => {
                write!(formatter, "value {name} has no placeholder in the template")
            }
            TemplateError::Duplicate(name) => write!(formatter, "value {name} is given twice"),
            TemplateError::Malformed(text) => {
                write!(formatter, "malformed placeholder at \"{text}\"")
            }
            TemplateError::BadValue(text) => write!(formatter, "bad deck input: {text}"),
        }
    }
}

impl std::error::Error for TemplateError {}

/// Replaces every `$[name]` in `template` by its value.
///
/// Placeholders are `$[name]` with a name of letters, digits and underscores, which no
/// ngspice syntax uses, so braces and `$` variables of the deck pass through unchanged.
/// A placeholder without a value, a value without a placeholder and a repeated value all fail.
/// Values are inserted as they are and are not expanded again.
pub fn render(template: &str, values: &[(&str, String)]) -> Result<String, TemplateError> {
    let mut used = vec![false; values.len()];
    for (index, (name, _)) in values.iter().enumerate() {
        if values[..index].iter().any(|(other, _)| other == name) {
            return Err(TemplateError::Duplicate(name.to_string()));
        }
    }

    let mut output = String::with_capacity(template.len());
    let mut rest = template;
    while let Some(start) = rest.find("$[") {
        output.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let line = after.split('\n').next().unwrap_or("");
        let Some(end) = line.find(']') else {
            return Err(TemplateError::Malformed(excerpt(&rest[start..])));
        };
        let name = &after[..end];
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(TemplateError::Malformed(excerpt(&rest[start..])));
        }

        // look up the value
        let Some(index) = values.iter().position(|(given, _)| *given == name) else {
            return Err(TemplateError::Unfilled(name.to_string()));
        };
        used[index] = true;
        output.push_str(&values[index].1);
        rest = &after[end + 1..];
    }
    output.push_str(rest);

    if let Some(index) = used.iter().position(|u| !u) {
        return Err(TemplateError::Unknown(values[index].0.to_string()));
    }
    Ok(output)
}

fn excerpt(text: &str) -> String {
    text.split('\n')
        .next()
        .unwrap_or("")
        .chars()
        .take(30)
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_placeholders_and_keeps_spice_syntax() {
        let template = "R1 a b {rp*len}\n.param rp=$[rp]\necho $&v(far) @g1[gain] $[rp]\n";
        let text = render(template, &[("rp", "7.25e3".to_string())]).unwrap();
        assert_eq!(
            text,
            "R1 a b {rp*len}\n.param rp=7.25e3\necho $&v(far) @g1[gain] 7.25e3\n"
        );
    }

    #[test]
    fn values_are_not_expanded_again() {
        let text = render("x=$[a]", &[("a", "$[a]".to_string())]).unwrap();
        assert_eq!(text, "x=$[a]");
    }

    #[test]
    fn unfilled_placeholder_fails() {
        let result = render("a=$[a] b=$[b]", &[("a", "1".to_string())]);
        assert_eq!(result, Err(TemplateError::Unfilled("b".to_string())));
    }

    #[test]
    fn unknown_value_fails() {
        let result = render(
            "a=$[a]",
            &[("a", "1".to_string()), ("typo", "2".to_string())],
        );
        assert_eq!(result, Err(TemplateError::Unknown("typo".to_string())));
    }

    #[test]
    fn repeated_value_fails() {
        let result = render("a=$[a]", &[("a", "1".to_string()), ("a", "2".to_string())]);
        assert_eq!(result, Err(TemplateError::Duplicate("a".to_string())));
    }

    #[test]
    fn malformed_placeholders_fail() {
        for template in ["a=$[a", "a=$[a\n]", "a=$[]", "a=$[a b]", "a=$[a-b]"] {
            let result = render(template, &[("a", "1".to_string())]);
            assert!(
                matches!(result, Err(TemplateError::Malformed(_))),
                "{template:?} gave {result:?}"
            );
        }
    }
}
