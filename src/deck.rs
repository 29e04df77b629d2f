// Rendering of the SPICE deck templates in decks/.

use anyhow::{anyhow, Context, Result};
use minijinja::{Environment, UndefinedBehavior, Value};
use std::path::Path;

pub fn render(template_path: &Path, context: Value) -> Result<String> {
    let source = std::fs::read_to_string(template_path)
        .with_context(|| format!("cannot read deck template {}", template_path.display()))?;
    render_text(&source, context)
        .with_context(|| format!("deck template {}", template_path.display()))
}

pub fn render_text(source: &str, context: Value) -> Result<String> {
    let mut environment = Environment::new();
    environment.set_undefined_behavior(UndefinedBehavior::Strict);
    environment.set_keep_trailing_newline(true);
    environment
        .add_template("deck", source)
        .map_err(|error| anyhow!("template does not parse: {error}"))?;
    let text = environment
        .get_template("deck")
        .and_then(|template| template.render(context))
        .map_err(|error| anyhow!("template does not render: {error}"))?;

    // SPICE takes the first line as the title
    if !text.starts_with('*') {
        return Err(anyhow!("rendered deck does not start with a title line"));
    }
    Ok(text)
}

/// Port names of a `.subckt` line, in order.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let mut words = line.split_whitespace();
        if words.next().map(|w| w.eq_ignore_ascii_case(".subckt")) == Some(true)
            && words.next() == Some(cell)
        {
            return Ok(words.map(|w| w.to_string()).collect());
        }
    }
    Err(anyhow!("netlist has no .subckt {cell}"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use minijinja::context;

    #[test]
    fn undefined_placeholder_fails() {
        let error = render_text("* title {{ cell }}\n{{ missing }}\n", context! { cell => "X" }).unwrap_err();
        assert!(format!("{error:#}").contains("render"));
    }

    #[test]
    fn title_line_required() {
        assert!(render_text("V1 a 0 1\n", context! {}).is_err());
        let text = render_text("* {{ cell }}\n.end\n", context! { cell => "INVx1_ASAP7_75t_R" }).unwrap();
        assert_eq!(text, "* INVx1_ASAP7_75t_R\n.end\n");
    }

    #[test]
    fn ports_in_order() {
        let netlist = "* x\n.subckt PM_A%B vss 1 2\n.ends\n.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN\n.ends\n";
        assert_eq!(
            subckt_ports(netlist, "DFFHQNx1_ASAP7_75t_R").unwrap(),
            vec!["VSS", "VDD", "CLK", "D", "QN"]
        );
        assert!(subckt_ports(netlist, "INVx1_ASAP7_75t_R").is_err());
    }
}
