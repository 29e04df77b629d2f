use std::ops::Range;

/// Parameters that are taken out of the kit's model cards before ngspice loads them.
pub const DROPPED: [&str; 4] = ["version", "coremod", "capmod", "nseg"];

/// Removes the DROPPED parameters (name and value) from the `+` lines of a model card and
/// leaves everything else as it was. A `+` line left with no parameter is removed.
pub fn strip_card(card_text: &str) -> String {
    let mut out = String::with_capacity(card_text.len());
    for line in card_text.split_inclusive('\n') {
        let (body, ending) = match line.strip_suffix("\r\n") {
            Some(body) => (body, "\r\n"),
            None => match line.strip_suffix('\n') {
                Some(body) => (body, "\n"),
                None => (line, ""),
            },
        };
        match body.strip_prefix('+') {
            Some(rest) => match strip_line(rest) {
                Some(kept) if kept.trim().is_empty() => {}
                Some(kept) => {
                    out.push('+');
                    out.push_str(&kept);
                    out.push_str(ending);
                }
                None => out.push_str(line),
            },
            None => out.push_str(line),
        }
    }
    out
}

// One `+` line without its `+`. Returns None when the line is not a list of name = value
// pairs, so that it is kept whole.
fn strip_line(rest: &str) -> Option<String> {
    let pairs = pairs(rest)?;
    if !pairs.iter().any(|(name, _)| is_dropped(&rest[name.clone()])) {
        return Some(rest.to_string());
    }

    let mut kept = String::with_capacity(rest.len());
    kept.push_str(&rest[..pairs.first().map_or(rest.len(), |(name, _)| name.start)]);
    for (index, (name, _)) in pairs.iter().enumerate() {
        let end = pairs.get(index + 1).map_or(rest.len(), |(next, _)| next.start);
        if !is_dropped(&rest[name.clone()]) {
            kept.push_str(&rest[name.start..end]);
        }
    }
    Some(kept)
}

fn is_dropped(name: &str) -> bool {
    DROPPED.iter().any(|d| d.eq_ignore_ascii_case(name))
}

// name = value pairs, with or without spaces around `=`, as (name, value) ranges
pub(crate) fn pairs(text: &str) -> Option<Vec<(Range<usize>, Range<usize>)>> {
    let bytes = text.as_bytes();
    let mut pairs = Vec::new();
    let mut at = 0;
    loop {
        at = skip_space(text, at);
        if at == bytes.len() {
            return Some(pairs);
        }

        let start = at;
        while at < bytes.len() && (bytes[at].is_ascii_alphanumeric() || bytes[at] == b'_') {
            at += 1;
        }
        if at == start {
            return None;
        }
        let name = start..at;

        at = skip_space(text, at);
        if bytes.get(at) != Some(&b'=') {
            return None;
        }
        at = skip_space(text, at + 1);

        let value = at;
        at = word_end(text, at);
        if at == value || text[value..at].contains('=') {
            return None;
        }
        pairs.push((name, value..at));
    }
}

pub(crate) fn skip_space(text: &str, mut at: usize) -> usize {
    let bytes = text.as_bytes();
    while at < bytes.len() && bytes[at].is_ascii_whitespace() {
        at += 1;
    }
    at
}

pub(crate) fn word_end(text: &str, mut at: usize) -> usize {
    let bytes = text.as_bytes();
    while at < bytes.len() && !bytes[at].is_ascii_whitespace() {
        at += 1;
    }
    at
}

#[cfg(test)]
mod tests {
    use super::*;

    type Card = (String, Vec<(String, String)>);

    // An independent reading of a card: whitespace tokens, with `=` glued back on.
    fn cards(text: &str) -> Vec<Card> {
        let mut cards: Vec<Card> = Vec::new();
        for line in text.lines() {
            if line.starts_with(".model") {
                cards.push((
                    line.split_whitespace().nth(1).unwrap().to_string(),
                    Vec::new(),
                ));
            } else if let Some(rest) = line.strip_prefix('+') {
                let mut joined = rest.to_string();
                while joined.contains(" =") || joined.contains("= ") {
                    joined = joined.replace(" =", "=").replace("= ", "=");
                }
                let card = cards.last_mut().expect("+ line before .model");
                for token in joined.split_whitespace() {
                    let (name, value) = token.split_once('=').expect("name=value");
                    card.1.push((name.to_string(), value.to_string()));
                }
            }
        }
        cards
    }

    fn kit_card(process: &str) -> String {
        let kit = crate::kit::Kit::from_env().unwrap();
        let path = kit.model_card(process).unwrap();
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    // kit cards
    #[test]
    fn kit_cards_lose_exactly_four() {
        for process in ["tt", "ff", "ss"] {
            let before = kit_card(process);
            let after = strip_card(&before);
            let before = cards(&before);
            let after = cards(&after);
            assert_eq!(before.len(), 8, "{process}");
            assert_eq!(after.len(), 8, "{process}");
            for ((name, old), (new_name, new)) in before.iter().zip(&after) {
                assert_eq!(name, new_name);
                assert_eq!(new.len() + 4, old.len(), "{process} {name}");
                let expected: Vec<_> = old
                    .iter()
                    .filter(|(n, _)| !DROPPED.contains(&n.to_lowercase().as_str()))
                    .cloned()
                    .collect();
                assert_eq!(new, &expected, "{process} {name}");
            }
        }
    }

    #[test]
    fn kit_card_other_lines_unchanged() {
        let before = kit_card("tt");
        let after = strip_card(&before);
        let plain = |text: &str| -> Vec<String> {
            text.lines()
                .filter(|l| !l.starts_with('+'))
                .map(str::to_string)
                .collect()
        };
        assert_eq!(plain(&before), plain(&after));
        assert!(after.contains("+bulkmod = 1               igcmod  = 1"));
        assert!(after.contains("+gidlmod = 1"));
        assert!(after.contains("cgeomod = 0               tnom    = 25"));
    }

    // hand-made lines
    #[test]
    fn strips_any_position_and_case() {
        assert_eq!(
            strip_card("+version = 107   bulkmod = 1\n"),
            "+bulkmod = 1\n"
        );
        assert_eq!(
            strip_card("+a = 1   CAPMOD = 0   b = 2\n"),
            "+a = 1   b = 2\n"
        );
        assert_eq!(strip_card("+a = 1   nseg= 5\n"), "+a = 1   \n");
        assert_eq!(strip_card("+a=1 Coremod=0 b=2"), "+a=1 b=2");
        assert_eq!(strip_card("+nseg = 5 version = 107\n+c = 3\n"), "+c = 3\n");
        assert_eq!(
            strip_card("+a = 1\r\n+nseg = 5 b = 2\r\n"),
            "+a = 1\r\n+b = 2\r\n"
        );
    }

    #[test]
    fn keeps_look_alike_names() {
        let text = "+nsegs = 5 capmodx = 1 xversion = 2 cgeomod = 0\n";
        assert_eq!(strip_card(text), text);
    }

    #[test]
    fn leaves_other_lines() {
        let text = ".model nmos_rvt bsimcmg_va type = 1 version = 107\n* nseg = 5\n";
        assert_eq!(strip_card(text), text);
        let odd = "+nseg = 5 (1 2)\n";
        assert_eq!(strip_card(odd), odd);
        let dangling = "+nseg =\n";
        assert_eq!(strip_card(dangling), dangling);
    }
}
