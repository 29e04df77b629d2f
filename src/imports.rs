// Imports between the modules of a source folder, and the cycles they form.

use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// The name the binary's files give this library.
const LIBRARY: &str = env!("CARGO_CRATE_NAME");

/// Which module imports which. A top-level file or folder under the source folder is one module,
/// and a `#[cfg(test)] mod NAME { ... }` block is one of its own, named like `sweep::tests`.
#[derive(Debug, Default)]
pub struct Graph {
    edges: BTreeMap<String, BTreeSet<String>>,
}

/// One file cut into its own code and its test modules, with comments and literals blanked.
struct Source {
    module: Vec<String>,
    code: String,
    tests: Vec<(String, String)>,
}

impl Graph {
    /// Reads every .rs file under `src`. A file that cannot be read, or is not UTF-8, fails.
    pub fn read(src: &Path) -> Result<Graph> {
        let mut files = Vec::new();
        rust_files(src, &mut files)?;
        if files.is_empty() {
            bail!("source folder {} holds no .rs file", src.display());
        }
        files.sort();

        let mut sources = Vec::new();
        for path in &files {
            let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
            let text = String::from_utf8(bytes).with_context(|| format!("{} is not UTF-8", path.display()))?;
            let relative = path.strip_prefix(src).expect("a file found under the folder");
            sources.push(split(module_path(relative), &blank(&text))?);
        }

        // every module, and those that the binary's root declares
        let mut graph = Graph::default();
        let mut binary = BTreeSet::new();
        for source in &sources {
            let node = source.module[0].clone();
            graph.edges.entry(node.clone()).or_default();
            for (name, _) in &source.tests {
                graph.edges.entry(name.clone()).or_default();
            }
            if source.module == ["main"] {
                binary.extend(declared_modules(&source.code));
            }
        }
        let tests: BTreeSet<String> = sources.iter().flat_map(|source| source.tests.iter().map(|(name, _)| name.clone())).collect();

        for source in &sources {
            let node = &source.module[0];
            let in_binary = node == "main" || binary.contains(node);
            let spans = std::iter::once((node, &source.code)).chain(source.tests.iter().map(|(name, code)| (name, code)));
            for (from, code) in spans {
                for (root, path) in crate_paths(code) {
                    let to = graph.resolve(&root, &path, in_binary, &binary, &tests);
                    if &to != from {
                        graph.edges.entry(from.clone()).or_default().insert(to);
                    }
                }
            }
        }
        Ok(graph)
    }

    /// The module a path names. `crate::` in the binary's files means main.rs and the modules it
    /// declares, and the library's name means the library, as `crate::` does in its own files. A
    /// path to an item of a crate root names that root.
    fn resolve(&self, root: &str, path: &[String], in_binary: bool, binary: &BTreeSet<String>, tests: &BTreeSet<String>) -> String {
        let first = &path[0];
        let binary_path = root == "crate" && in_binary;
        let module = if binary_path {
            binary.contains(first)
        } else {
            !binary.contains(first) && self.edges.contains_key(first)
        };
        if !module {
            return if binary_path { "main" } else { "lib" }.to_string();
        }
        for length in (2..=path.len()).rev() {
            let name = path[..length].join("::");
            if tests.contains(&name) {
                return name;
            }
        }
        first.clone()
    }

    pub fn modules(&self) -> impl Iterator<Item = &str> {
        self.edges.keys().map(String::as_str)
    }

    /// The modules that `module` imports, by name.
    pub fn imports(&self, module: &str) -> Vec<&str> {
        self.edges.get(module).map(|to| to.iter().map(String::as_str).collect()).unwrap_or_default()
    }

    /// Every cycle of imports, each from its first module by name and in the order of its imports,
    /// and the cycles in order of those lists.
    pub fn cycles(&self) -> Vec<Vec<String>> {
        let mut cycles = Vec::new();
        for component in self.components() {
            let members: Vec<&String> = component.iter().collect();
            for (index, start) in members.iter().enumerate() {
                let allowed: BTreeSet<&String> = members[index..].iter().copied().collect();
                let mut path = vec![(*start).clone()];
                self.cycles_from(start, start, &allowed, &mut path, &mut cycles);
            }
        }
        cycles.sort();
        cycles
    }

    fn cycles_from(&self, start: &str, at: &str, allowed: &BTreeSet<&String>, path: &mut Vec<String>, cycles: &mut Vec<Vec<String>>) {
        for next in &self.edges[at] {
            if next == start {
                cycles.push(path.clone());
            } else if allowed.contains(next) && !path.contains(next) {
                path.push(next.clone());
                self.cycles_from(start, next, allowed, path, cycles);
                path.pop();
            }
        }
    }

    /// Strongly connected sets of more than one module, by Tarjan's algorithm.
    fn components(&self) -> Vec<BTreeSet<String>> {
        struct State<'a> {
            graph: &'a Graph,
            next: usize,
            index: BTreeMap<&'a str, usize>,
            low: BTreeMap<&'a str, usize>,
            stack: Vec<&'a str>,
            found: Vec<BTreeSet<String>>,
        }

        fn visit<'a>(state: &mut State<'a>, node: &'a str) {
            state.index.insert(node, state.next);
            state.low.insert(node, state.next);
            state.next += 1;
            state.stack.push(node);
            for next in &state.graph.edges[node] {
                let next = next.as_str();
                if !state.index.contains_key(next) {
                    visit(state, next);
                    let low = state.low[node].min(state.low[next]);
                    state.low.insert(node, low);
                } else if state.stack.contains(&next) {
                    let low = state.low[node].min(state.index[next]);
                    state.low.insert(node, low);
                }
            }
            if state.low[node] == state.index[node] {
                let mut component = BTreeSet::new();
                while let Some(member) = state.stack.pop() {
                    component.insert(member.to_string());
                    if member == node {
                        break;
                    }
                }
                if component.len() > 1 {
                    state.found.push(component);
                }
            }
        }

        let mut state = State { graph: self, next: 0, index: BTreeMap::new(), low: BTreeMap::new(), stack: Vec::new(), found: Vec::new() };
        for node in self.edges.keys() {
            if !state.index.contains_key(node.as_str()) {
                visit(&mut state, node);
            }
        }
        state.found
    }
}

/// Fails unless the modules under `src` import one another without a cycle, naming every cycle.
pub fn check(src: &Path) -> Result<()> {
    let cycles = Graph::read(src)?.cycles();
    if cycles.is_empty() {
        return Ok(());
    }
    let lines: Vec<String> = cycles.iter().map(|cycle| format!("  {} -> {}", cycle.join(" -> "), cycle[0])).collect();
    let plural = if cycles.len() == 1 { "" } else { "s" };
    bail!("{} import cycle{plural} among the modules of {}:\n{}", cycles.len(), src.display(), lines.join("\n"))
}

fn rust_files(dir: &Path, files: &mut Vec<PathBuf>) -> Result<()> {
    let entries = std::fs::read_dir(dir).with_context(|| format!("cannot read source folder {}", dir.display()))?;
    for entry in entries {
        let path = entry.with_context(|| format!("cannot read source folder {}", dir.display()))?.path();
        if path.is_dir() {
            rust_files(&path, files)?;
        } else if path.extension().is_some_and(|extension| extension == "rs") {
            files.push(path);
        }
    }
    Ok(())
}

/// `kit/header.rs` is kit::header, `kit/mod.rs` is kit.
fn module_path(relative: &Path) -> Vec<String> {
    let mut parts: Vec<String> = relative.iter().map(|part| part.to_string_lossy().into_owned()).collect();
    let last = parts.pop().unwrap_or_default();
    let stem = last.strip_suffix(".rs").unwrap_or(&last);
    if stem != "mod" || parts.is_empty() {
        parts.push(stem.to_string());
    }
    parts
}

fn is_word(c: char) -> bool {
    c.is_alphanumeric() || c == '_'
}

/// The text with every comment and every string and character literal turned to spaces, lines
/// kept, so that braces and paths can be read off it.
fn blank(text: &str) -> String {
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::with_capacity(text.len());
    let mut i = 0;
    let keep = |out: &mut String, c: char| out.push(if c == '\n' { '\n' } else { ' ' });
    while i < chars.len() {
        let c = chars[i];
        let next = chars.get(i + 1).copied();
        let after_word = i > 0 && is_word(chars[i - 1]);

        // comments, nested block comments included
        if c == '/' && next == Some('/') {
            while i < chars.len() && chars[i] != '\n' {
                i += 1;
            }
            continue;
        }
        if c == '/' && next == Some('*') {
            let mut depth = 0;
            while i < chars.len() {
                if chars[i] == '/' && chars.get(i + 1) == Some(&'*') {
                    depth += 1;
                    out.push_str("  ");
                    i += 2;
                } else if chars[i] == '*' && chars.get(i + 1) == Some(&'/') {
                    depth -= 1;
                    out.push_str("  ");
                    i += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    keep(&mut out, chars[i]);
                    i += 1;
                }
            }
            continue;
        }

        // raw strings: r"..", r#".."#, br#".."#
        let raw_start = if c == 'r' && !after_word {
            Some(i + 1)
        } else if c == 'b' && next == Some('r') && !after_word {
            Some(i + 2)
        } else {
            None
        };
        if let Some(start) = raw_start {
            let hashes = chars[start..].iter().take_while(|&&h| h == '#').count();
            if chars.get(start + hashes) == Some(&'"') {
                let closing: Vec<char> = std::iter::once('"').chain(std::iter::repeat('#').take(hashes)).collect();
                let mut j = start + hashes + 1;
                while j < chars.len() && !chars[j..].starts_with(&closing) {
                    j += 1;
                }
                let end = (j + closing.len()).min(chars.len());
                for &skipped in &chars[i..end] {
                    keep(&mut out, skipped);
                }
                i = end;
                continue;
            }
        }

        if c == '"' {
            out.push(' ');
            i += 1;
            while i < chars.len() && chars[i] != '"' {
                if chars[i] == '\\' {
                    out.push(' ');
                    i += 1;
                }
                if i < chars.len() {
                    keep(&mut out, chars[i]);
                    i += 1;
                }
            }
            out.push(' ');
            i += 1;
            continue;
        }

        // a quote opens a character literal only when a closing quote follows it, else it starts
        // a lifetime
        if c == '\'' {
            let end = if next == Some('\\') {
                chars.get(i + 3..).and_then(|rest| rest.iter().position(|&q| q == '\'')).map(|offset| i + 3 + offset)
            } else if chars.get(i + 2) == Some(&'\'') {
                Some(i + 2)
            } else {
                None
            };
            if let Some(end) = end {
                for &skipped in &chars[i..=end] {
                    keep(&mut out, skipped);
                }
                i = end + 1;
                continue;
            }
        }

        out.push(c);
        i += 1;
    }
    out
}

/// The word at `at`, if one starts there.
fn word_at(code: &[char], at: usize) -> Option<(String, usize)> {
    let length = code[at..].iter().take_while(|&&c| is_word(c)).count();
    (length > 0).then(|| (code[at..at + length].iter().collect(), at + length))
}

fn skip_space(code: &[char], mut at: usize) -> usize {
    while at < code.len() && code[at].is_whitespace() {
        at += 1;
    }
    at
}

/// The brace that closes the one at `open`.
fn closing_brace(code: &[char], open: usize) -> Option<usize> {
    let mut depth = 0;
    for (offset, &c) in code[open..].iter().enumerate() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return Some(open + offset);
                }
            }
            _ => {}
        }
    }
    None
}

/// Cuts every `#[cfg(test)] mod NAME { ... }` out of a blanked file.
fn split(module: Vec<String>, code: &str) -> Result<Source> {
    const ATTRIBUTE: &str = "#[cfg(test)]";
    let chars: Vec<char> = code.chars().collect();
    let attribute: Vec<char> = ATTRIBUTE.chars().collect();
    let mut own = String::new();
    let mut tests = Vec::new();
    let mut copied = 0;
    let mut i = 0;
    while i + attribute.len() <= chars.len() {
        if !chars[i..].starts_with(&attribute) {
            i += 1;
            continue;
        }

        // further attributes and a visibility may stand between the attribute and `mod`
        let mut at = skip_space(&chars, i + attribute.len());
        while chars.get(at) == Some(&'#') {
            let Some(end) = chars[at..].iter().position(|&c| c == ']') else { break };
            at = skip_space(&chars, at + end + 1);
        }
        if let Some((word, end)) = word_at(&chars, at) {
            if word == "pub" {
                at = skip_space(&chars, end);
                if chars.get(at) == Some(&'(') {
                    at = chars[at..].iter().position(|&c| c == ')').map_or(at, |close| skip_space(&chars, at + close + 1));
                }
            }
        }
        let test_module = match word_at(&chars, at) {
            Some((word, end)) if word == "mod" => {
                let at = skip_space(&chars, end);
                word_at(&chars, at).map(|(name, end)| (name, skip_space(&chars, end)))
            }
            _ => None,
        };
        let Some((name, open)) = test_module.filter(|(_, open)| chars.get(*open) == Some(&'{')) else {
            i += attribute.len();
            continue;
        };
        let Some(close) = closing_brace(&chars, open) else {
            bail!("the test module {name} of {} never closes", module.join("::"));
        };
        own.extend(&chars[copied..i]);
        tests.push((format!("{}::{name}", module.join("::")), chars[open..=close].iter().collect()));
        copied = close + 1;
        i = copied;
    }
    own.extend(&chars[copied..]);
    Ok(Source { module, code: own, tests })
}

/// Names of the `mod NAME;` lines of a crate root.
fn declared_modules(code: &str) -> Vec<String> {
    let chars: Vec<char> = code.chars().collect();
    let mut names = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        if (i == 0 || !is_word(chars[i - 1])) && chars[i..].starts_with(&['m', 'o', 'd']) && chars.get(i + 3).is_some_and(|c| c.is_whitespace()) {
            if let Some((name, end)) = word_at(&chars, skip_space(&chars, i + 3)) {
                if chars.get(skip_space(&chars, end)) == Some(&';') {
                    names.push(name);
                }
            }
        }
        i += 1;
    }
    names
}

/// Every path that starts at `crate::` or at the library's name, with its root, as far as it
/// names modules: `use crate::{kit::{self, Kit}, pool}` gives kit::self, kit::Kit and pool.
fn crate_paths(code: &str) -> Vec<(String, Vec<String>)> {
    let chars: Vec<char> = code.chars().collect();
    let mut paths = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        if i > 0 && (is_word(chars[i - 1]) || chars[i - 1] == ':') {
            i += 1;
            continue;
        }
        let Some((word, end)) = word_at(&chars, i) else {
            i += 1;
            continue;
        };
        if (word == "crate" || word == LIBRARY) && chars[end..].starts_with(&[':', ':']) {
            for path in use_tree(&chars, end + 2).0 {
                if !path.is_empty() {
                    paths.push((word.clone(), path));
                }
            }
        }
        i = end;
    }
    paths
}

/// The paths of a use tree from `at`, and where it ends.
fn use_tree(code: &[char], at: usize) -> (Vec<Vec<String>>, usize) {
    let at = skip_space(code, at);
    if code.get(at) == Some(&'{') {
        let mut paths = Vec::new();
        let mut at = at + 1;
        loop {
            let (inner, end) = use_tree(code, at);
            paths.extend(inner);
            at = skip_space(code, end);
            match code.get(at) {
                Some(',') => at += 1,
                Some('}') => return (paths, at + 1),
                _ => return (paths, at),
            }
        }
    }
    let Some((word, end)) = word_at(code, at) else {
        return (vec![Vec::new()], at);
    };
    if !code[end..].starts_with(&[':', ':']) {
        return (vec![vec![word]], end);
    }
    let (inner, end) = use_tree(code, end + 2);
    let paths = inner
        .into_iter()
        .map(|rest| std::iter::once(word.clone()).chain(rest).collect())
        .collect();
    (paths, end)
}
