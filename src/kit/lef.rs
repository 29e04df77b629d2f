use anyhow::{bail, Result};

/// Area of one macro in um^2, from its `SIZE w BY h ;` statement.
pub fn cell_area(lef_text: &str, cell: &str) -> Result<f64> {
    let tokens: Vec<&str> = lef_text
        .lines()
        .map(|line| line.split('#').next().unwrap_or(""))
        .flat_map(|line| line.split_whitespace())
        .flat_map(|token| split_semicolon(token))
        .collect();

    let start = tokens
        .windows(2)
        .position(|pair| pair[0] == "MACRO" && pair[1] == cell)
        .map(|at| at + 2);
    let Some(start) = start else {
        bail!("cell {cell} has no MACRO in the LEF");
    };
    let end = tokens[start..]
        .windows(2)
        .position(|pair| pair[0] == "END" && pair[1] == cell)
        .map_or(tokens.len(), |at| start + at);
    if end == tokens.len() {
        bail!("MACRO {cell} has no END {cell} in the LEF");
    }

    let body = &tokens[start..end];
    let sizes: Vec<usize> = (0..body.len()).filter(|&at| body[at] == "SIZE").collect();
    let at = match sizes.as_slice() {
        [at] => *at,
        [] => bail!("MACRO {cell} has no SIZE statement"),
        _ => bail!("MACRO {cell} has more than one SIZE statement"),
    };

    let statement = body.get(at..at + 5).unwrap_or(&body[at..]);
    let [_, width, by, height, ";"] = statement else {
        bail!(
            "SIZE of MACRO {cell} is not of the form SIZE w BY h ; ({})",
            statement.join(" ")
        );
    };
    if *by != "BY" {
        bail!(
            "SIZE of MACRO {cell} is not of the form SIZE w BY h ; ({})",
            statement.join(" ")
        );
    }
    let dimension = |text: &str, what: &str| -> Result<f64> {
        match text.parse::<f64>() {
            Ok(x) if x.is_finite() && x > 0.0 => Ok(x),
            _ => {
                bail!("SIZE of MACRO {cell} has {what} \"{text}\", which is not a positive number")
            }
        }
    };
    Ok(dimension(width, "width")? * dimension(height, "height")?)
}

// LEF puts spaces around ';' by convention, but a value glued to it still reads.
fn split_semicolon(token: &str) -> Vec<&str> {
    match token.strip_suffix(';') {
        Some(rest) if !rest.is_empty() => vec![rest, ";"],
        _ => vec![token],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/kit")
            .join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    // kit LEF
    #[test]
    fn dff_area_from_kit() {
        let path = crate::kit::Kit::from_env().unwrap().lef();
        let text =
            std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let cell = "DFFHQNx1_ASAP7_75t_R";

        // the SIZE line that follows the MACRO line, found by a plain text search
        let macro_at = text.find(&format!("MACRO {cell}\n")).unwrap();
        let size_at = macro_at + text[macro_at..].find("SIZE ").unwrap();
        let size_line = text[size_at..].lines().next().unwrap();
        let words: Vec<&str> = size_line.split_whitespace().collect();
        assert_eq!(words[2], "BY", "{size_line}");
        let expected = words[1].parse::<f64>().unwrap() * words[3].parse::<f64>().unwrap();

        let area = cell_area(&text, cell).unwrap();
        assert!(
            (area - expected).abs() <= 1e-12 * expected,
            "{area} vs {expected}"
        );
    }

    // small LEF
    #[test]
    fn small_lef_areas() {
        let text = case("small.lef");
        assert!((cell_area(&text, "A_CELL").unwrap() - 0.54 * 0.27).abs() < 1e-15);
        assert!((cell_area(&text, "A_CELL_WIDE").unwrap() - 1.08 * 0.27).abs() < 1e-15);
        assert!((cell_area(&text, "GLUED").unwrap() - 0.2 * 0.5).abs() < 1e-15);
    }

    #[test]
    fn missing_cell_fails() {
        let error = cell_area(&case("small.lef"), "DFFHQNx1_ASAP7_75t_R")
            .unwrap_err()
            .to_string();
        assert!(error.contains("DFFHQNx1_ASAP7_75t_R"), "{error}");
        let error = cell_area(&case("small.lef"), "A_CEL")
            .unwrap_err()
            .to_string();
        assert!(error.contains("A_CEL "), "{error}");
    }

    #[test]
    fn commented_macro_is_not_read() {
        let error = cell_area(&case("small.lef"), "COMMENTED")
            .unwrap_err()
            .to_string();
        assert!(error.contains("COMMENTED"), "{error}");
    }

    #[test]
    fn garbled_size_fails() {
        let cases = [
            ("MACRO X\n  SIZE 0.5 0.27 ;\nEND X\n", "form"),
            ("MACRO X\n  SIZE 0.5 BY abc ;\nEND X\n", "height"),
            ("MACRO X\n  SIZE 0 BY 0.27 ;\nEND X\n", "width"),
            ("MACRO X\n  SIZE -0.5 BY 0.27 ;\nEND X\n", "width"),
            ("MACRO X\n  SIZE 0.5 BY\nEND X\n", "form"),
            ("MACRO X\n  CLASS CORE ;\nEND X\n", "no SIZE"),
            (
                "MACRO X\n  SIZE 0.5 BY 0.27 ;\n  SIZE 0.5 BY 0.27 ;\nEND X\n",
                "more than one",
            ),
            ("MACRO X\n  SIZE 0.5 BY 0.27 ;\n", "END X"),
        ];
        for (text, expected) in cases {
            let error = cell_area(text, "X").unwrap_err().to_string();
            assert!(
                error.contains(expected) && error.contains('X'),
                "{text}: {error}"
            );
        }
        assert!(
            (cell_area("MACRO X\n  SIZE 1e-3 BY 0.27 ;\nEND X\n", "X").unwrap() - 0.27e-3).abs()
                < 1e-18
        );
    }
}
