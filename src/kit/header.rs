use crate::edge::{Edge, Thresholds};
use crate::kit::header_types::{KitHeader, Template};
use anyhow::{anyhow, bail, Context, Result};
use flate2::read::MultiGzDecoder;
use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::Path;

const TEMPLATE_GROUPS: [&str; 2] = ["lu_table_template", "power_lut_template"];

/// Reads the library-level statements of a kit Liberty file (plain or gzip) up to its first
/// cell group. Reading stops there, so a full library costs no more than its header.
pub fn read_header(path: &Path) -> Result<KitHeader> {
    let tokens = read_tokens(path).with_context(|| format!("Liberty file {}", path.display()))?;
    let library =
        parse_library(&tokens, false).with_context(|| format!("Liberty file {}", path.display()))?;
    header_from(&library, path).with_context(|| format!("Liberty file {}", path.display()))
}

/// Reads every statement of a Liberty text, cells included, into its library group.
pub fn parse(text: &str) -> Result<Item> {
    let mut lexer = Lexer::default();
    let mut tokens = Vec::new();
    for (index, line) in text.split_inclusive('\n').enumerate() {
        lexer.feed(line, index + 1, &mut tokens);
    }
    parse_library(&tokens, true)
}

// tokens
#[derive(Clone, Debug, PartialEq)]
enum Kind {
    Word(String),
    Text(String),
    Punct(char),
}

#[derive(Clone, Debug)]
struct Token {
    kind: Kind,
    line: usize,
}

impl Token {
    fn is(&self, punct: char) -> bool {
        self.kind == Kind::Punct(punct)
    }

    fn is_word(&self, word: &str) -> bool {
        matches!(&self.kind, Kind::Word(w) if w == word)
    }

    fn describe(&self) -> String {
        match &self.kind {
            Kind::Word(w) => format!("\"{w}\" on line {}", self.line),
            Kind::Text(t) => format!("string \"{t}\" on line {}", self.line),
            Kind::Punct(p) => format!("'{p}' on line {}", self.line),
        }
    }
}

#[derive(Default)]
struct Lexer {
    in_comment: bool,
    text: Option<(String, usize)>,
    word: String,
}

impl Lexer {
    fn feed(&mut self, line: &str, number: usize, out: &mut Vec<Token>) {
        let chars: Vec<char> = line.trim_end_matches(['\n', '\r']).chars().collect();
        let mut at = 0;
        while at < chars.len() {
            let c = chars[at];
            let next = chars.get(at + 1).copied();

            if self.in_comment {
                if c == '*' && next == Some('/') {
                    self.in_comment = false;
                    at += 1;
                }
                at += 1;
                continue;
            }

            if let Some((text, _)) = &mut self.text {
                match c {
                    '"' => {
                        let (text, line) = self.text.take().unwrap();
                        out.push(Token {
                            kind: Kind::Text(text),
                            line,
                        });
                    }
                    // a backslash at the end of a line continues the string
                    '\\' if next.is_none() => {}
                    '\\' => {
                        text.push(next.unwrap());
                        at += 1;
                    }
                    _ => text.push(c),
                }
                at += 1;
                continue;
            }

            match c {
                '/' if next == Some('*') => {
                    self.flush(number, out);
                    self.in_comment = true;
                    at += 1;
                }
                '"' => {
                    self.flush(number, out);
                    self.text = Some((String::new(), number));
                }
                '\\' => self.flush(number, out),
                '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                    self.flush(number, out);
                    out.push(Token {
                        kind: Kind::Punct(c),
                        line: number,
                    });
                }
                c if c.is_whitespace() => self.flush(number, out),
                c => self.word.push(c),
            }
            at += 1;
        }
        self.flush(number, out);
        if let Some((text, _)) = &mut self.text {
            text.push('\n');
        }
    }

    fn flush(&mut self, number: usize, out: &mut Vec<Token>) {
        if !self.word.is_empty() {
            out.push(Token {
                kind: Kind::Word(std::mem::take(&mut self.word)),
                line: number,
            });
        }
    }
}

// Reads line by line and stops at the first cell group (or the end of the library group),
// dropping the tokens from `cell` on.
fn read_tokens(path: &Path) -> Result<Vec<Token>> {
    let file = File::open(path).context("cannot open file")?;
    let mut plain = BufReader::new(file);
    let gzip = plain
        .fill_buf()
        .context("cannot read file")?
        .starts_with(&[0x1f, 0x8b]);
    let mut reader: Box<dyn BufRead> = if gzip {
        Box::new(BufReader::new(MultiGzDecoder::new(plain)))
    } else {
        Box::new(plain)
    };

    let mut lexer = Lexer::default();
    let mut tokens: Vec<Token> = Vec::new();
    let mut depth = 0usize;
    let mut bytes = Vec::new();
    let mut number = 0;

    loop {
        bytes.clear();
        if reader
            .read_until(b'\n', &mut bytes)
            .context("cannot read file")?
            == 0
        {
            break;
        }
        number += 1;
        let first_new = tokens.len();
        lexer.feed(&String::from_utf8_lossy(&bytes), number, &mut tokens);

        for index in first_new..tokens.len() {
            if index == 0 && !tokens[0].is_word("library") {
                bail!(
                    "not a Liberty file, it begins with {} instead of a library group",
                    tokens[0].describe()
                );
            }
            match tokens[index].kind {
                Kind::Punct('{') => depth += 1,
                Kind::Punct('}') => {
                    depth = depth.saturating_sub(1);
                    if depth == 0 {
                        tokens.truncate(index + 1);
                        return Ok(tokens);
                    }
                }
                // Stop at a cell group at any depth, so that a header group left open cannot
                // pull the cells into the read.
                Kind::Punct('(')
                    if depth >= 1 && index > 0 && tokens[index - 1].is_word("cell") =>
                {
                    tokens.truncate(index - 1);
                    return Ok(tokens);
                }
                _ => {}
            }
        }
    }

    if tokens.is_empty() {
        bail!("not a Liberty file, it holds no statement");
    }
    Ok(tokens)
}

// statements
/// One statement of a Liberty text: name : value, name (args), or a group.
#[derive(Debug)]
pub enum Item {
    Simple {
        name: String,
        value: String,
        line: usize,
    },
    Complex {
        name: String,
        args: Vec<String>,
        line: usize,
    },
    Group {
        name: String,
        args: Vec<String>,
        items: Vec<Item>,
        line: usize,
    },
}

impl Item {
    pub fn name(&self) -> &str {
        match self {
            Item::Simple { name, .. } | Item::Complex { name, .. } | Item::Group { name, .. } => {
                name
            }
        }
    }

    pub fn line(&self) -> usize {
        match self {
            Item::Simple { line, .. } | Item::Complex { line, .. } | Item::Group { line, .. } => {
                *line
            }
        }
    }
}

struct Parser<'a> {
    tokens: &'a [Token],
    at: usize,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&'a Token> {
        self.tokens.get(self.at)
    }

    fn next(&mut self, wanted: &str) -> Result<&'a Token> {
        let token = self
            .peek()
            .ok_or_else(|| anyhow!("file ends where {wanted} was expected"))?;
        self.at += 1;
        Ok(token)
    }

    fn expect(&mut self, punct: char) -> Result<()> {
        let token = self.next(&format!("'{punct}'"))?;
        if !token.is(punct) {
            bail!("expected '{punct}', found {}", token.describe());
        }
        Ok(())
    }

    fn value(&mut self) -> Result<String> {
        let token = self.next("a value")?;
        match &token.kind {
            Kind::Word(w) => Ok(w.clone()),
            Kind::Text(t) => Ok(t.clone()),
            Kind::Punct(_) => bail!("expected a value, found {}", token.describe()),
        }
    }

    fn args(&mut self) -> Result<Vec<String>> {
        let mut args = Vec::new();
        if self.peek().is_some_and(|t| t.is(')')) {
            self.at += 1;
            return Ok(args);
        }
        loop {
            args.push(self.value()?);
            let token = self.next("',' or ')'")?;
            match token.kind {
                Kind::Punct(',') => {}
                Kind::Punct(')') => return Ok(args),
                _ => bail!("expected ',' or ')', found {}", token.describe()),
            }
        }
    }

    fn skip_semicolon(&mut self) {
        if self.peek().is_some_and(|t| t.is(';')) {
            self.at += 1;
        }
    }

    fn item(&mut self) -> Result<Item> {
        let token = self.next("a statement")?;
        let (name, line) = match &token.kind {
            Kind::Word(w) => (w.clone(), token.line),
            _ => bail!("expected a statement name, found {}", token.describe()),
        };

        let token = self.next(&format!("':' or '(' after {name}"))?;
        match token.kind {
            Kind::Punct(':') => {
                let value = self
                    .value()
                    .with_context(|| format!("statement {name} on line {line}"))?;
                self.skip_semicolon();
                Ok(Item::Simple { name, value, line })
            }
            Kind::Punct('(') => {
                let args = self
                    .args()
                    .with_context(|| format!("statement {name} on line {line}"))?;
                if self.peek().is_some_and(|t| t.is('{')) {
                    self.at += 1;
                    let items = self
                        .items(false)
                        .with_context(|| format!("group {name} on line {line}"))?;
                    Ok(Item::Group {
                        name,
                        args,
                        items,
                        line,
                    })
                } else {
                    self.skip_semicolon();
                    Ok(Item::Complex { name, args, line })
                }
            }
            _ => bail!(
                "expected ':' or '(' after {name}, found {}",
                token.describe()
            ),
        }
    }

    // The library group is cut off at its first cell, so it may end without its '}'.
    fn items(&mut self, open_ended: bool) -> Result<Vec<Item>> {
        let mut items = Vec::new();
        loop {
            match self.peek() {
                None if open_ended => return Ok(items),
                None => bail!("file ends before the group is closed"),
                Some(t) if t.is('}') => {
                    self.at += 1;
                    return Ok(items);
                }
                Some(_) => items.push(self.item()?),
            }
        }
    }
}

// The kit header stops at the first cell, so only a whole text must close the library group.
fn parse_library(tokens: &[Token], whole: bool) -> Result<Item> {
    let mut parser = Parser { tokens, at: 0 };
    let first = parser.next("a library group")?;
    if !first.is_word("library") {
        bail!(
            "not a Liberty file, it begins with {} instead of a library group",
            first.describe()
        );
    }
    parser.expect('(')?;
    let args = parser.args().context("library name")?;
    parser.expect('{')?;
    let items = parser.items(!whole)?;
    if let Some(token) = parser.peek().filter(|_| whole) {
        bail!("{} follows the library group", token.describe());
    }
    Ok(Item::Group {
        name: "library".into(),
        args,
        items,
        line: first.line,
    })
}

// header values
fn find<'a>(items: &'a [Item], name: &str) -> Result<Option<&'a Item>> {
    let mut found = items.iter().filter(|i| i.name() == name);
    let first = found.next();
    if let (Some(a), Some(b)) = (first, found.next()) {
        bail!(
            "statement {name} is given twice (lines {} and {})",
            a.line(),
            b.line()
        );
    }
    Ok(first)
}

pub(crate) fn simple<'a>(items: &'a [Item], name: &str) -> Result<Option<(&'a str, usize)>> {
    match find(items, name)? {
        None => Ok(None),
        Some(Item::Simple { value, line, .. }) => Ok(Some((value, *line))),
        Some(item) => bail!(
            "statement {name} on line {} is not a name : value statement",
            item.line()
        ),
    }
}

fn required<'a>(items: &'a [Item], name: &str) -> Result<(&'a str, usize)> {
    simple(items, name)?.ok_or_else(|| anyhow!("statement {name} is missing"))
}

fn text(items: &[Item], name: &str) -> Result<String> {
    Ok(required(items, name)?.0.to_string())
}

fn number(value: &str, name: &str, line: usize) -> Result<f64> {
    match value.trim().parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x),
        _ => bail!("statement {name} on line {line} has \"{value}\", which is not a number"),
    }
}

fn required_number(items: &[Item], name: &str) -> Result<f64> {
    let (value, line) = required(items, name)?;
    number(value, name, line)
}

fn percent(items: &[Item], name: &str) -> Result<f64> {
    let value = required_number(items, name)?;
    if !(0.0..=100.0).contains(&value) {
        bail!("statement {name} is {value}, outside 0 to 100 percent");
    }
    Ok(value)
}

fn thresholds(items: &[Item]) -> Result<Thresholds> {
    let thresholds = Thresholds::from_attributes(|name| percent(items, name))?;
    for edge in [Edge::Rise, Edge::Fall] {
        thresholds.check_slew(edge)?;
    }
    Ok(thresholds)
}

fn load_unit(items: &[Item]) -> Result<(f64, String)> {
    let name = "capacitive_load_unit";
    match find(items, name)? {
        None => bail!("statement {name} is missing"),
        Some(Item::Complex { args, line, .. }) if args.len() == 2 => {
            let scale = number(&args[0], name, *line)?;
            if scale <= 0.0 {
                bail!("statement {name} on line {line} has scale {scale}, which must be above 0");
            }
            Ok((scale, args[1].clone()))
        }
        Some(item) => bail!(
            "statement {name} on line {} must be of the form {name} (1,ff)",
            item.line()
        ),
    }
}

fn index(items: &[Item], template: &str, name: &str) -> Result<Option<Vec<f64>>> {
    let (args, line) = match find(items, name)? {
        None => return Ok(None),
        Some(Item::Complex { args, line, .. }) if args.len() == 1 => (args, *line),
        Some(item) => bail!(
            "statement {name} of template {template} on line {} must hold one quoted list",
            item.line()
        ),
    };
    let values = args[0]
        .split(',')
        .map(|v| number(v, &format!("{name} of template {template}"), line))
        .collect::<Result<Vec<f64>>>()?;
    Ok(Some(values))
}

fn template(group: &str, args: &[String], items: &[Item], line: usize) -> Result<Template> {
    let name = match args {
        [name] => name.clone(),
        _ => bail!("{group} on line {line} must have exactly one name"),
    };
    let variable = |statement: &str| -> Result<Option<String>> {
        Ok(simple(items, statement)?.map(|(v, _)| v.to_string()))
    };

    let variable_1 = variable("variable_1")?
        .ok_or_else(|| anyhow!("statement variable_1 of template {name} is missing"))?;
    let index_1 = index(items, &name, "index_1")?
        .ok_or_else(|| anyhow!("statement index_1 of template {name} is missing"))?;
    let variable_2 = variable("variable_2")?;
    let index_2 = index(items, &name, "index_2")?;
    match (&variable_2, &index_2) {
        (Some(_), None) => bail!("statement index_2 of template {name} is missing"),
        (None, Some(_)) => bail!("statement variable_2 of template {name} is missing"),
        _ => {}
    }

    Ok(Template {
        group: group.to_string(),
        name,
        variable_1,
        variable_2,
        index_1,
        index_2,
    })
}

pub(crate) fn header_from(library: &Item, path: &Path) -> Result<KitHeader> {
    let Item::Group { args, items, .. } = library else {
        bail!("statement {} on line {} is no library group", library.name(), library.line());
    };
    let library = match args.as_slice() {
        [name] => name.clone(),
        _ => bail!("the library group must have exactly one name"),
    };

    let slew_derate_from_library = required_number(items, "slew_derate_from_library")?;
    if !(slew_derate_from_library > 0.0 && slew_derate_from_library <= 1.0) {
        bail!("statement slew_derate_from_library is {slew_derate_from_library}, outside (0, 1]");
    }

    let mut templates = Vec::new();
    for item in items {
        if let Item::Group {
            name,
            args,
            items,
            line,
        } = item
        {
            if TEMPLATE_GROUPS.contains(&name.as_str()) {
                templates.push(template(name, args, items, *line)?);
            }
        }
    }

    Ok(KitHeader {
        source: path.to_path_buf(),
        library,
        delay_model: text(items, "delay_model")?,
        time_unit: text(items, "time_unit")?,
        voltage_unit: text(items, "voltage_unit")?,
        current_unit: text(items, "current_unit")?,
        leakage_power_unit: text(items, "leakage_power_unit")?,
        pulling_resistance_unit: text(items, "pulling_resistance_unit")?,
        capacitive_load_unit: load_unit(items)?,
        thresholds: thresholds(items)?,
        slew_derate_from_library,
        templates,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/kit")
            .join(name)
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    // Writes a header made from the small good case with one statement line replaced.
    fn edited(tag: &str, from: &str, to: &str) -> (PathBuf, Result<KitHeader>) {
        let good = std::fs::read_to_string(case("header_good.lib")).unwrap();
        assert!(good.contains(from), "{from}");
        let dir = std::env::temp_dir().join(format!("aleff-kit-header-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(format!("{tag}.lib"));
        std::fs::write(&path, good.replacen(from, to, 1)).unwrap();
        let result = read_header(&path);
        std::fs::remove_file(&path).unwrap();
        (path, result)
    }

    // kit headers
    #[test]
    fn seq_tt_header() {
        let path = Kit::from_env().unwrap().liberty("SEQ", "tt").unwrap();
        let header = read_header(&path).unwrap();
        assert_eq!(header.source, path);
        assert_eq!(header.library, "asap7sc7p5t_SEQ_RVT_TT_nldm_220123");
        assert_eq!(header.delay_model, "table_lookup");
        assert_eq!(header.time_unit, "1ps");
        assert_eq!(header.voltage_unit, "1V");
        assert_eq!(header.current_unit, "1mA");
        assert_eq!(header.leakage_power_unit, "1pW");
        assert_eq!(header.pulling_resistance_unit, "1kohm");
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(header.thresholds, Thresholds::both_edges(50.0, 10.0, 90.0));
        assert_eq!(header.slew_derate_from_library, 1.0);

        let delay = header.template("delay_template_7x7").unwrap();
        assert_eq!(delay.group, "lu_table_template");
        assert_eq!(delay.variable_1, "input_net_transition");
        assert_eq!(
            delay.variable_2.as_deref(),
            Some("total_output_net_capacitance")
        );
        assert_eq!(
            delay.index_1,
            vec![5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
        );
        assert_eq!(
            delay.index_2,
            Some(vec![0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])
        );

        let passive = header.template("passive_power_template_7x1").unwrap();
        assert_eq!(passive.group, "power_lut_template");
        assert_eq!(passive.variable_2, None);
        assert_eq!(passive.index_2, None);
        assert!(header.template("power_template_7x7").is_some());
    }

    #[test]
    fn invbuf_gz_header() {
        for process in ["tt", "ff", "ss"] {
            let path = Kit::from_env().unwrap().liberty("INVBUF", process).unwrap();
            let header = read_header(&path).unwrap();
            assert!(
                header.library.starts_with("asap7sc7p5t_INVBUF_RVT_"),
                "{}",
                header.library
            );
            assert_eq!(header.time_unit, "1ps");
            assert_eq!(header.thresholds.slew_upper_fall, 90.0);
            assert!(header.template("delay_template_7x7_x1").is_some());
        }
    }

    // small cases
    #[test]
    fn small_header() {
        let header = read_header(&case("header_good.lib")).unwrap();
        assert_eq!(header.library, "small_seq");
        assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
        assert_eq!(header.thresholds.input_rise, 40.0);
        assert_eq!(header.thresholds.input_fall, 60.0);
        assert_eq!(header.thresholds.slew_lower_rise, 20.0);
        assert_eq!(header.thresholds.slew_upper_fall, 70.0);
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert_eq!(header.templates.len(), 2);
        let delay = header.template("delay_3x2").unwrap();
        assert_eq!(delay.index_1, vec![1.0, 2.5, 4.0]);
        assert_eq!(delay.index_2, Some(vec![0.5, 1.0]));
        let power = header.template("power_3").unwrap();
        assert_eq!(power.group, "power_lut_template");
        assert_eq!(power.index_1, vec![1.0, 2.0, 3.0]);
        assert!(header.template("commented_out").is_none());
    }

    #[test]
    fn gzip_detected_by_content() {
        use flate2::{write::GzEncoder, Compression};
        use std::io::Write;
        let good = std::fs::read(case("header_good.lib")).unwrap();
        let dir = std::env::temp_dir().join(format!("aleff-kit-gz-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("header.lib.gz");
        let mut encoder = GzEncoder::new(Vec::new(), Compression::default());
        encoder.write_all(&good).unwrap();
        std::fs::write(&path, encoder.finish().unwrap()).unwrap();
        let header = read_header(&path);
        std::fs::remove_file(&path).unwrap();
        assert_eq!(header.unwrap().library, "small_seq");
    }

    #[test]
    fn missing_file_fails_naming_it() {
        let error = message(read_header(&case("no_such_header.lib")).unwrap_err());
        assert!(error.contains("no_such_header.lib"), "{error}");
    }

    #[test]
    fn threshold_not_a_number() {
        let path = case("header_bad_number.lib");
        let error = message(read_header(&path).unwrap_err());
        assert!(error.contains("header_bad_number.lib"), "{error}");
        assert!(
            error.contains("output_threshold_pct_fall") && error.contains("fifty"),
            "{error}"
        );
    }

    #[test]
    fn threshold_missing() {
        let error = message(read_header(&case("header_no_threshold.lib")).unwrap_err());
        assert!(error.contains("header_no_threshold.lib"), "{error}");
        assert!(
            error.contains("slew_upper_threshold_pct_rise") && error.contains("missing"),
            "{error}"
        );
    }

    #[test]
    fn not_liberty() {
        let error = message(read_header(&case("small.sp")).unwrap_err());
        assert!(
            error.contains("small.sp") && error.contains("not a Liberty file"),
            "{error}"
        );
        let dir = std::env::temp_dir().join(format!("aleff-kit-empty-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let empty = dir.join("empty.lib");
        std::fs::write(&empty, "/* only a comment */\n").unwrap();
        let result = read_header(&empty);
        std::fs::remove_file(&empty).unwrap();
        let error = message(result.unwrap_err());
        assert!(
            error.contains("empty.lib") && error.contains("not a Liberty file"),
            "{error}"
        );
    }

    #[test]
    fn never_reads_the_cells() {
        // the cell group of this case is garbled and must not be looked at
        let header = read_header(&case("header_good.lib")).unwrap();
        assert!(header.templates.iter().all(|t| t.name != "cell_template"));
    }

    // limits of the values
    #[test]
    fn threshold_range() {
        // statement, its value in the good case, the new value, and what a refusal must name
        let cases = [
            ("slew_upper_threshold_pct_rise", "80", "99.9", None),
            ("slew_upper_threshold_pct_rise", "80", "100", Some("slew_upper_threshold_pct_rise 100 %")),
            ("slew_upper_threshold_pct_rise", "80", "100.5", Some("100.5")),
            ("slew_lower_threshold_pct_fall", "30", "0.1", None),
            ("slew_lower_threshold_pct_fall", "30", "0", Some("slew_lower_threshold_pct_fall 0 %")),
            ("input_threshold_pct_rise", "40", "0", None),
            ("input_threshold_pct_rise", "40", "-0.5", Some("-0.5")),
        ];
        for (index, (name, from, to, refusal)) in cases.into_iter().enumerate() {
            let (_, result) =
                edited(&format!("range{index}"), &format!("{name} : {from};"), &format!("{name} : {to};"));
            match (result, refusal) {
                (Ok(header), None) => {
                    let attributes = header.thresholds.attributes();
                    let read = attributes.iter().find(|(attribute, _)| *attribute == name).unwrap().1;
                    assert_eq!(read, to.parse::<f64>().unwrap(), "{name}");
                }
                (Err(error), Some(text)) => {
                    let error = message(error);
                    assert!(error.contains(name) && error.contains(text), "{error}");
                }
                (result, _) => panic!("{name} : {to} gave {:?}", result.map(|header| header.thresholds)),
            }
        }
    }

    #[test]
    fn slew_lower_below_upper() {
        let (_, result) = edited(
            "lower_eq",
            "slew_lower_threshold_pct_fall : 30;",
            "slew_lower_threshold_pct_fall : 70;",
        );
        let error = message(result.unwrap_err());
        assert!(error.contains("slew_lower_threshold_pct_fall"), "{error}");
        let (_, result) = edited(
            "lower_near",
            "slew_lower_threshold_pct_fall : 30;",
            "slew_lower_threshold_pct_fall : 69.9;",
        );
        assert_eq!(result.unwrap().thresholds.slew_lower_fall, 69.9);
        let (_, result) = edited(
            "lower_rise",
            "slew_lower_threshold_pct_rise : 20;",
            "slew_lower_threshold_pct_rise : 81;",
        );
        assert!(message(result.unwrap_err()).contains("slew_lower_threshold_pct_rise"));
    }

    #[test]
    fn slew_derate_range() {
        let (_, result) = edited(
            "d1",
            "slew_derate_from_library : 0.5;",
            "slew_derate_from_library : 1;",
        );
        assert_eq!(result.unwrap().slew_derate_from_library, 1.0);
        let (_, result) = edited(
            "d1p",
            "slew_derate_from_library : 0.5;",
            "slew_derate_from_library : 1.01;",
        );
        assert!(message(result.unwrap_err()).contains("slew_derate_from_library"));
        let (_, result) = edited(
            "d0",
            "slew_derate_from_library : 0.5;",
            "slew_derate_from_library : 0;",
        );
        assert!(message(result.unwrap_err()).contains("slew_derate_from_library"));
    }

    // garbled statements
    #[test]
    fn garbled_statements() {
        let cases = [
            (
                "dup",
                "time_unit : \"1ps\";",
                "time_unit : \"1ps\";\n  time_unit : \"1ns\";",
                "twice",
            ),
            (
                "unit",
                "time_unit : \"1ps\";",
                "time_unit (1ps);",
                "time_unit",
            ),
            (
                "load",
                "capacitive_load_unit (1,ff);",
                "capacitive_load_unit (one,ff);",
                "capacitive_load_unit",
            ),
            (
                "load2",
                "capacitive_load_unit (1,ff);",
                "capacitive_load_unit (1);",
                "capacitive_load_unit",
            ),
            (
                "noload",
                "capacitive_load_unit (1,ff);",
                "",
                "capacitive_load_unit",
            ),
            (
                "index",
                "index_1 (\"1, 2.5, 4\");",
                "index_1 (\"1, x, 4\");",
                "index_1 of template delay_3x2",
            ),
            (
                "noindex",
                "index_2 (\"0.5, 1\");",
                "",
                "index_2 of template delay_3x2",
            ),
            (
                "novar",
                "variable_1 : input_net_transition;",
                "",
                "variable_1 of template delay_3x2",
            ),
            (
                "brace",
                "variable_1 : input_net_transition;",
                "variable_1 : ;",
                "variable_1",
            ),
            ("nodelay", "delay_model : table_lookup;", "", "delay_model"),
        ];
        for (tag, from, to, expected) in cases {
            let (path, result) = edited(tag, from, to);
            let error = message(result.unwrap_err());
            assert!(error.contains(expected), "{tag}: {error}");
            assert!(
                error.contains(&path.display().to_string()),
                "{tag}: {error}"
            );
        }
    }

    // whole texts
    #[test]
    fn whole_text_reads_the_cells() {
        let text = r#"library (small) {
  time_unit : "1ps";
  cell (INVx1) {
    area : 0.04;
    pin (A) {
      direction : input;
    }
  }
}
"#;
        let Item::Group { name, args, items, .. } = parse(text).unwrap() else { panic!("no group") };
        assert_eq!((name.as_str(), args.as_slice()), ("library", ["small".to_string()].as_slice()));
        assert_eq!(simple(&items, "time_unit").unwrap(), Some(("1ps", 2)));
        let Item::Group { args, items: cell, .. } = &items[1] else { panic!("no cell group") };
        assert_eq!(args, &["INVx1"]);
        assert_eq!(simple(cell, "area").unwrap(), Some(("0.04", 4)));
        assert_eq!(cell[1].name(), "pin");
    }

    #[test]
    fn whole_text_must_close_the_library() {
        let open = "library (small) {\n  cell (INVx1) {\n    area : 0.04;\n  }\n";
        assert!(message(parse(open).unwrap_err()).contains("closed"));
        let trailing = "library (small) {\n}\ncell (INVx1) {\n}\n";
        assert!(message(parse(trailing).unwrap_err()).contains("follows the library group"));
        assert!(message(parse("").unwrap_err()).contains("library group"));
        assert!(parse("library (small) {\n}\n").is_ok());
    }

    #[test]
    fn unclosed_template_fails() {
        let (_, result) = edited(
            "open",
            "index_2 (\"0.5, 1\");\n  }",
            "index_2 (\"0.5, 1\");\n",
        );
        let error = message(result.unwrap_err());
        assert!(
            error.contains("delay_3x2") || error.contains("closed"),
            "{error}"
        );
    }
}
