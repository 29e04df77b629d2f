// Result cache of simulated points, one JSON entry per key under build/cache/.

use crate::ladder::{self, RUNGS};
use crate::ngspice::Session;
use crate::record::{JobResult, PointRecord, PointSpec};
use crate::stimulus::{self, Job, Plan};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::fmt;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, OnceLock};

/// Version of the key layout and of the entry format. Raising it retires every entry.
pub const FORMAT: u32 = 2;

/// Includes nested deeper than this fail the key, so an include loop cannot hang it.
const INCLUDE_DEPTH: usize = 10;

/// SHA-256 of one point, as 64 lower-case hex digits.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Key(String);

impl fmt::Display for Key {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

/// Hash over labelled fields. Label and value each go in behind their length, so two fields can
/// never run together.
#[derive(Clone, Default)]
pub struct KeyWriter(Sha256);

impl KeyWriter {
    pub fn field(&mut self, label: &str, value: impl AsRef<[u8]>) {
        let value = value.as_ref();
        self.0.update((label.len() as u64).to_be_bytes());
        self.0.update(label.as_bytes());
        self.0.update((value.len() as u64).to_be_bytes());
        self.0.update(value);
    }

    /// A float in Rust's shortest form that reads back to the same bits.
    pub fn number(&mut self, label: &str, value: f64) {
        self.field(label, format!("{value:?}"));
    }

    pub fn list(&mut self, label: &str, items: &[String]) {
        self.field(&format!("{label} count"), items.len().to_string());
        for item in items {
            self.field(label, item);
        }
    }

    pub fn finish(self) -> Key {
        Key(hex(&self.0.finalize()))
    }
}

/// SHA-256 of the OSDI library's bytes, read once per process and path.
pub fn osdi_digest(path: &Path) -> Result<String> {
    static DIGESTS: OnceLock<Mutex<BTreeMap<PathBuf, String>>> = OnceLock::new();
    let digests = DIGESTS.get_or_init(|| Mutex::new(BTreeMap::new()));
    if let Some(digest) = digests.lock().unwrap().get(path) {
        return Ok(digest.clone());
    }
    let bytes = std::fs::read(path).with_context(|| format!("cannot read OSDI model library {}", path.display()))?;
    let digest = hex(&Sha256::digest(&bytes));
    digests.lock().unwrap().insert(path.to_path_buf(), digest.clone());
    Ok(digest)
}

/// The version text of the running library, one trimmed line per printed line.
pub fn ngspice_version(session: &Session) -> Result<String> {
    let lines = session.command_output("version -s")?;
    let text = normalise_version(&lines);
    if text.is_empty() {
        bail!("ngspice printed nothing for 'version -s'");
    }
    Ok(text)
}

fn normalise_version(lines: &[String]) -> String {
    let lines: Vec<&str> = lines.iter().map(|line| line.trim()).filter(|line| !line.is_empty()).collect();
    lines.join("\n")
}

/// The file named by an `.include` or `.lib` line, as written.
///
/// ngspice takes any keyword starting with `.inc` as an include. A `.lib` line with a path and a
/// section includes that file, while `.lib` with one word opens a section inside a library.
fn included_path(line: &str) -> Option<&str> {
    let line = line.trim_start();
    let end = line.find(char::is_whitespace)?;
    let keyword = line[..end].to_ascii_lowercase();
    let rest = line[end..].trim_start();
    let (path, after) = match rest.chars().next()? {
        quote @ ('"' | '\'') => {
            let inner = &rest[1..];
            let close = inner.find(quote)?;
            (&inner[..close], &inner[close + 1..])
        }
        _ => {
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            (&rest[..end], &rest[end..])
        }
    };
    if path.is_empty() {
        return None;
    }
    if keyword.starts_with(".inc") {
        Some(path)
    } else if keyword.starts_with(".lib") && !after.trim().is_empty() {
        Some(path)
    } else {
        None
    }
}

/// Every file the text includes, depth first with its path and text.
///
/// A relative path is taken from the current folder for the deck itself, which ngspice gets
/// through ngSpice_Circ, and from the including file's folder below that.
pub fn included_files(text: &str, dir: Option<&Path>) -> Result<Vec<(PathBuf, String)>> {
    let mut files = Vec::new();
    include_into(text, dir, 0, &mut files)?;
    Ok(files)
}

fn include_into(text: &str, dir: Option<&Path>, depth: usize, files: &mut Vec<(PathBuf, String)>) -> Result<()> {
    for line in text.lines() {
        let Some(name) = included_path(line) else { continue };
        if depth >= INCLUDE_DEPTH {
            bail!("includes nest deeper than {INCLUDE_DEPTH} levels at {name}");
        }
        let path = match dir {
            Some(dir) if Path::new(name).is_relative() => dir.join(name),
            _ => PathBuf::from(name),
        };
        let included =
            std::fs::read_to_string(&path).with_context(|| format!("cannot read included file {}", path.display()))?;
        files.push((path.clone(), included.clone()));
        let folder = path.parent().map(Path::to_path_buf).unwrap_or_default();
        include_into(&included, Some(&folder), depth + 1, files)?;
    }
    Ok(())
}

/// Keys of one job's points: the fields that every point of the job shares, already hashed.
#[derive(Clone)]
pub struct JobKeys {
    shared: KeyWriter,
}

impl JobKeys {
    /// Reads the files that `deck` includes now, so the key holds their text at this moment.
    pub fn new(job: &Job, deck: &str, ngspice: &str) -> Result<JobKeys> {
        let mut writer = KeyWriter::default();
        writer.field("format", FORMAT.to_string());
        writer.field("ngspice", ngspice);
        writer.field("deck", deck);
        let included = included_files(deck, None).with_context(|| format!("deck {}", job.deck.display()))?;
        writer.field("include count", included.len().to_string());
        for (path, text) in &included {
            writer.field("include path", path.to_string_lossy().as_bytes());
            writer.field("include text", text);
        }
        writer.field("osdi", osdi_digest(&job.osdi)?);

        // measurement definition shared by every point
        writer.number("vdd", job.vdd);
        let t = &job.thresholds;
        for (label, value) in [
            ("input rise", t.input_rise),
            ("input fall", t.input_fall),
            ("output rise", t.output_rise),
            ("output fall", t.output_fall),
            ("slew lower rise", t.slew_lower_rise),
            ("slew lower fall", t.slew_lower_fall),
            ("slew upper rise", t.slew_upper_rise),
            ("slew upper fall", t.slew_upper_fall),
        ] {
            writer.number(label, value);
        }
        Ok(JobKeys { shared: writer })
    }

    pub fn point(&self, job: &Job, point: &PointSpec, rung: usize) -> Result<Key> {
        Ok(self.plan_key(point, rung, &stimulus::plan(job, point, rung)?))
    }

    /// Keys of the point's first run and of each of its retries at `rung`, in that order.
    pub fn point_retries(&self, job: &Job, point: &PointSpec, rung: usize) -> Result<Vec<Key>> {
        (0..=ladder::retries(rung))
            .map(|retry| Ok(self.plan_key(point, rung, &stimulus::plan_retry(job, point, rung, retry)?)))
            .collect()
    }

    pub fn plan_key(&self, point: &PointSpec, rung: usize, plan: &Plan) -> Key {
        self.plan_key_with(point, rung, plan, &[])
    }

    /// The key of a plan whose record also depends on `extra` fields, such as a constraint run's
    /// capture measurement.
    pub fn plan_key_with(&self, point: &PointSpec, rung: usize, plan: &Plan, extra: &[(&str, String)]) -> Key {
        let mut writer = self.shared.clone();
        for (label, value) in extra {
            writer.field(label, value);
        }
        writer.number("slew", point.slew_ps);
        writer.number("load", point.load_ff);
        writer.field("rung", rung.to_string());

        // commands of the point
        writer.list("save", &plan.saves);
        writer.list("option", &plan.options);
        writer.list("alter", &plan.alters);
        writer.field("tran", &plan.tran);
        writer.field("point limit", plan.point_limit.to_string());

        // its windows
        writer.field("window count", plan.windows.len().to_string());
        for window in &plan.windows {
            writer.field("window input", &window.input);
            writer.field("window output", &window.output);
            writer.field("window input edge", window.edge.input_edge.as_str());
            writer.field("window output edge", window.edge.output_edge.as_str());
            writer.number("window start", window.edge.start);
            writer.number("window end", window.edge.end);
            writer.field("window side", &window.side);
        }
        writer.field("charge count", plan.charges.len().to_string());
        for charge in &plan.charges {
            writer.field("charge source", &charge.source);
            writer.field("charge edge", charge.edge.as_str());
            writer.number("charge start", charge.start);
            writer.number("charge ramp end", charge.ramp_end);
            writer.number("charge end", charge.end);
            writer.number("charge settle fraction", charge.rule.fraction);
            writer.number("charge quiet stretch", charge.rule.quiet);
        }
        writer.finish()
    }
}

#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    format: u32,
    key: String,
    job: String,
    rung: usize,
    record: PointRecord,
}

/// A cache folder. Entries are `<key>.json`; nothing else in the folder is ever read.
pub struct Cache {
    dir: PathBuf,
}

impl Cache {
    pub fn new(dir: &Path) -> Cache {
        Cache { dir: dir.to_path_buf() }
    }

    pub fn entry(&self, key: &Key) -> PathBuf {
        self.dir.join(format!("{key}.json"))
    }

    /// The stored record of `key`, None when there is no entry. An entry that is there but does
    /// not read back whole fails and names its file.
    pub fn lookup(&self, key: &Key) -> Result<Option<PointRecord>> {
        let path = self.entry(key);
        let text = match std::fs::read_to_string(&path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(None),
            Err(error) => return Err(error).with_context(|| format!("cannot read cache entry {}", path.display())),
        };
        let entry: Entry = serde_json::from_str(&text)
            .with_context(|| format!("cache entry {} is garbled; remove it to simulate the point again", path.display()))?;
        if entry.format != FORMAT {
            bail!("cache entry {} has format {} where {FORMAT} is read", path.display(), entry.format);
        }
        if entry.key != key.0 {
            bail!("cache entry {} holds key {}, not its own name", path.display(), entry.key);
        }
        Ok(Some(entry.record))
    }

    /// The record of the first of `keys` that has an entry.
    pub fn lookup_first(&self, keys: &[Key]) -> Result<Option<PointRecord>> {
        for key in keys {
            if let Some(record) = self.lookup(key)? {
                return Ok(Some(record));
            }
        }
        Ok(None)
    }

    /// Writes the entry to a temporary file of this process and renames it into place, so a
    /// reader finds either the whole entry or none.
    pub fn store(&self, key: &Key, job: &str, rung: usize, record: &PointRecord) -> Result<()> {
        std::fs::create_dir_all(&self.dir)
            .with_context(|| format!("cannot create cache folder {}", self.dir.display()))?;
        let entry = Entry { format: FORMAT, key: key.0.clone(), job: job.to_string(), rung, record: record.clone() };
        let temporary = self.dir.join(format!("{key}.{}.tmp", std::process::id()));
        let write = || -> std::io::Result<()> {
            let mut file = std::fs::File::create(&temporary)?;
            file.write_all(serde_json::to_string_pretty(&entry)?.as_bytes())?;
            file.sync_all()
        };
        write().with_context(|| format!("cannot write {}", temporary.display()))?;
        let path = self.entry(key);
        std::fs::rename(&temporary, &path).with_context(|| format!("cannot move {} into place", path.display()))
    }
}

/// Serves the whole job at the lowest rung, from its first, where every point has an entry.
pub fn serve_job(job: &Job, cache: &Cache, keys: &JobKeys) -> Result<Option<JobResult>> {
    'rungs: for rung in job.first_rung..RUNGS.len() {
        let mut points = Vec::with_capacity(job.points.len());
        for point in &job.points {
            match cache.lookup_first(&keys.point_retries(job, point, rung)?)? {
                Some(record) => points.push(record),
                None => continue 'rungs,
            }
        }
        let rung_failures = (job.first_rung..rung)
            .map(|lower| {
                format!(
                    "rung {lower} ({}) was not run again: the job was served from the cache at rung {rung} ({})",
                    RUNGS[lower], RUNGS[rung]
                )
            })
            .collect();
        let served = points.len();
        return Ok(Some(JobResult::at_rung(job, rung, rung_failures, points, 0, served)));
    }
    Ok(None)
}

/// Fails on the first job, in order, that the cache cannot serve whole, and names its first point
/// that has no entry at any rung.
pub fn check_cached(jobs: &[Job], ngspice: &str) -> Result<()> {
    for job in jobs {
        let Some(dir) = &job.cache else {
            bail!("job {} has no cache folder", job.id);
        };
        let cache = Cache::new(dir);
        let deck = std::fs::read_to_string(&job.deck)
            .with_context(|| format!("cannot read deck {}", job.deck.display()))?;
        let keys = JobKeys::new(job, &deck, ngspice)?;
        if serve_job(job, &cache, &keys)?.is_some() {
            continue;
        }
        let total = job.points.len();
        for (index, point) in job.points.iter().enumerate() {
            let mut found = false;
            for rung in job.first_rung..RUNGS.len() {
                if cache.lookup_first(&keys.point_retries(job, point, rung)?)?.is_some() {
                    found = true;
                    break;
                }
            }
            if !found {
                bail!(
                    "job {} ({} at {}), point {}/{total} ({} ps, {} fF) has no cache entry at any rung",
                    job.id,
                    job.cell,
                    job.corner,
                    index + 1,
                    point.slew_ps,
                    point.load_ff
                );
            }
        }
        bail!(
            "job {} ({} at {}): every point has a cache entry, but no rung holds them all",
            job.id,
            job.cell,
            job.corner
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::Edge;
    use crate::record::{self, EdgeRecord};
    use crate::stimulus::Stimulus;

    const VERSION: &str = "** ngspice-45 shared library";

    // a deck with a card and a netlist in its own folder
    struct Scratch {
        dir: PathBuf,
        job: Job,
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.dir);
        }
    }

    fn scratch(tag: &str) -> Scratch {
        let dir = std::env::temp_dir().join(format!("aleff-cache-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("card.pm"), ".model nmos_rvt bsimcmg_va type = 1\n").unwrap();
        std::fs::write(dir.join("cell.sp"), ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n").unwrap();
        std::fs::write(dir.join("model.osdi"), b"osdi bytes").unwrap();
        let deck = format!(
            "* INVx1_ASAP7_75t_R input to output at tt\n.include \"{}\"\n.include \"{}\"\n.option klu\n.end\n",
            dir.join("card.pm").display(),
            dir.join("cell.sp").display()
        );
        std::fs::write(dir.join("deck.sp"), deck).unwrap();

        let mut job = stimulus::tests::job(Stimulus::Inverter { input: "A".into(), output: "Y".into() });
        job.cell = "INVx1_ASAP7_75t_R".into();
        job.deck = dir.join("deck.sp");
        job.osdi = dir.join("model.osdi");
        job.cache = Some(dir.join("cache"));
        job.points = record::grid(&[5.0, 20.0], &[0.72, 2.88]);
        Scratch { dir, job }
    }

    fn keys_of(job: &Job, version: &str) -> JobKeys {
        let deck = std::fs::read_to_string(&job.deck).unwrap();
        JobKeys::new(job, &deck, version).unwrap()
    }

    fn key(job: &Job, version: &str, rung: usize) -> Key {
        keys_of(job, version).point(job, &job.points[0], rung).unwrap()
    }

    fn record(point: &PointSpec, delay_ps: f64) -> PointRecord {
        PointRecord {
            slew_ps: point.slew_ps,
            load_ff: point.load_ff,
            accepted_points: 1000,
            edges: vec![EdgeRecord { input_edge: Edge::Rise, output_edge: Edge::Fall, delay_ps, slew_ps: 10.0, side: "D=1".into() }],
            capacitance_rise_ff: None,
            capacitance_fall_ff: None,
            retries: 0,
            captures: Vec::new(),
        }
    }

    // entries of the job's points at `rung`, all but `missing`; the delay tells the rung
    fn fill(scratch: &Scratch, rung: usize, missing: Option<usize>) {
        let job = &scratch.job;
        let cache = Cache::new(job.cache.as_ref().unwrap());
        let keys = keys_of(job, VERSION);
        for (index, point) in job.points.iter().enumerate() {
            if Some(index) != missing {
                let key = keys.point(job, point, rung).unwrap();
                cache.store(&key, &job.id, rung, &record(point, 10.0 * (rung + 1) as f64)).unwrap();
            }
        }
    }

    fn served(scratch: &Scratch) -> Option<JobResult> {
        let job = &scratch.job;
        serve_job(job, &Cache::new(job.cache.as_ref().unwrap()), &keys_of(job, VERSION)).unwrap()
    }

    #[test]
    fn fields_never_run_together() {
        let mut one = KeyWriter::default();
        one.field("a", "bc");
        let mut two = KeyWriter::default();
        two.field("ab", "c");
        let mut three = KeyWriter::default();
        three.field("a", "b");
        three.field("", "c");
        let keys = [one.finish(), two.finish(), three.finish()];
        assert_ne!(keys[0], keys[1]);
        assert_ne!(keys[0], keys[2]);
        assert_ne!(keys[1], keys[2]);
        assert_eq!(keys[0].to_string().len(), 64);
    }

    #[test]
    fn equal_inputs_read_afresh_give_the_same_key() {
        let scratch = scratch("rerun");
        let first = key(&scratch.job, VERSION, 0);

        // the same bytes written again
        for name in ["deck.sp", "card.pm", "cell.sp"] {
            let path = scratch.dir.join(name);
            let text = std::fs::read(&path).unwrap();
            std::fs::remove_file(&path).unwrap();
            std::fs::write(&path, text).unwrap();
        }
        assert_eq!(key(&scratch.job, VERSION, 0), first);
    }

    #[test]
    fn key_follows_deck_includes_and_version() {
        let scratch = scratch("inputs");
        let job = &scratch.job;
        let first = key(job, VERSION, 0);
        assert_ne!(key(job, "** ngspice-44 shared library", 0), first);

        // one changed character in each file
        for (name, from, to) in [("deck.sp", ".option klu", ".option  klu"), ("card.pm", "type = 1", "type = 0"), ("cell.sp", "A Y", "A  Y")] {
            let path = scratch.dir.join(name);
            let text = std::fs::read_to_string(&path).unwrap();
            std::fs::write(&path, text.replace(from, to)).unwrap();
            assert_ne!(key(job, VERSION, 0), first, "{name}");
            std::fs::write(&path, text).unwrap();
            assert_eq!(key(job, VERSION, 0), first, "{name}");
        }

        // a missing include fails rather than hashing nothing
        std::fs::rename(scratch.dir.join("cell.sp"), scratch.dir.join("moved.sp")).unwrap();
        let deck = std::fs::read_to_string(&job.deck).unwrap();
        let error = format!("{:#}", JobKeys::new(job, &deck, VERSION).err().unwrap());
        assert!(error.contains("cell.sp"), "{error}");
    }

    #[test]
    fn key_follows_osdi_vdd_and_thresholds() {
        let scratch = scratch("measure");
        let first = key(&scratch.job, VERSION, 0);
        let other = scratch.dir.join("other.osdi");
        std::fs::write(&other, b"other osdi bytes").unwrap();
        let mut job = scratch.job.clone();
        job.osdi = other;
        assert_ne!(key(&job, VERSION, 0), first);

        let mut job = scratch.job.clone();
        job.vdd = 0.77;
        assert_ne!(key(&job, VERSION, 0), first);
        let mut job = scratch.job.clone();
        job.thresholds.slew_upper_fall = 80.0;
        assert_ne!(key(&job, VERSION, 0), first);
    }

    #[test]
    fn key_follows_alter_option_and_rung() {
        let scratch = scratch("commands");
        let job = &scratch.job;
        let keys = keys_of(job, VERSION);
        let point = job.points[0];
        let plan = stimulus::plan(job, &point, 2).unwrap();
        let first = keys.plan_key(&point, 2, &plan);
        assert_eq!(keys.plan_key(&point, 2, &plan.clone()), first);

        let mut altered = plan.clone();
        altered.alters[0] = altered.alters[0].replace("0.72f", "0.73f");
        assert_ne!(keys.plan_key(&point, 2, &altered), first);
        let mut option = plan.clone();
        option.options.push("option method=gear".into());
        assert_ne!(keys.plan_key(&point, 2, &option), first);
        let mut window = plan.clone();
        window.windows[1].edge.end *= 1.0 + 1e-15;
        assert_ne!(keys.plan_key(&point, 2, &window), first);

        // every rung has its own key, gear included, which differs from rung 2 by its option only
        let rungs: Vec<Key> = (0..RUNGS.len()).map(|rung| keys.point(job, &point, rung).unwrap()).collect();
        for (index, key) in rungs.iter().enumerate() {
            assert_eq!(rungs.iter().filter(|other| *other == key).count(), 1, "rung {index}");
        }
    }

    #[test]
    fn key_follows_charge_windows_and_their_settle_rule() {
        let mut scratch = scratch("charges");
        scratch.job.stimulus = Stimulus::Capacitance { pin: "A".into() };
        let job = &scratch.job;
        let keys = keys_of(job, VERSION);
        let point = job.points[0];
        let plan = stimulus::plan(job, &point, 0).unwrap();
        assert_eq!(plan.charges.len(), 2);
        let first = keys.plan_key(&point, 0, &plan);

        let changes: [(&str, fn(&mut stimulus::ChargeWindow)); 5] = [
            ("start", |c| c.start *= 1.0 + 1e-15),
            ("ramp end", |c| c.ramp_end *= 1.0 + 1e-15),
            ("hard end", |c| c.end *= 1.0 + 1e-15),
            ("settle fraction", |c| c.rule.fraction /= 5.0),
            ("quiet stretch", |c| c.rule.quiet = 0.3),
        ];
        for (what, change) in changes {
            for index in 0..2 {
                let mut changed = plan.clone();
                change(&mut changed.charges[index]);
                assert_ne!(keys.plan_key(&point, 0, &changed), first, "{what} of charge {index}");
            }
        }
        assert_eq!(keys.plan_key(&point, 0, &plan.clone()), first);
    }

    #[test]
    fn key_follows_each_retry() {
        let scratch = scratch("retries");
        let mut flop = scratch.job.clone();
        flop.stimulus = Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true };
        for job in [&scratch.job, &flop] {
            let keys = keys_of(job, VERSION);
            let point = job.points[0];
            assert_eq!(keys.point_retries(job, &point, 0).unwrap(), [keys.point(job, &point, 0).unwrap()]);
            assert_eq!(keys.point_retries(job, &point, 1).unwrap().len(), 1);

            // every retry of rungs 2 and 3 has its own key, the first run's being the rung's key
            let mut all = Vec::new();
            for rung in [2, 3] {
                let retries = keys.point_retries(job, &point, rung).unwrap();
                assert_eq!(retries.len(), 1 + ladder::RETRY_MOVES_PS.len());
                assert_eq!(retries[0], keys.point(job, &point, rung).unwrap());
                all.extend(retries);
            }
            for (index, key) in all.iter().enumerate() {
                assert_eq!(all.iter().filter(|other| *other == key).count(), 1, "{:?} key {index}", job.stimulus);
            }
        }

        // a flop's retry changes its data line, and that line alone changes the key
        let keys = keys_of(&flop, VERSION);
        let point = flop.points[0];
        let (first, moved) = (stimulus::plan(&flop, &point, 2).unwrap(), stimulus::plan_retry(&flop, &point, 2, 1).unwrap());
        assert_ne!(first.alters[2], moved.alters[2]);
        let mut data_only = first.clone();
        data_only.alters[2] = moved.alters[2].clone();
        assert_ne!(keys.plan_key(&point, 2, &data_only), keys.plan_key(&point, 2, &first));
    }

    #[test]
    fn point_is_served_from_its_first_stored_retry() {
        // retry 2 of point 0 holds 30 ps and retry 1 holds 20 ps, stored in either order
        for order in [[1, 2], [2, 1]] {
            let scratch = scratch("retry-served");
            let job = &scratch.job;
            let cache = Cache::new(job.cache.as_ref().unwrap());
            let keys = keys_of(job, VERSION);
            for (index, point) in job.points.iter().enumerate() {
                let retries = keys.point_retries(job, point, 2).unwrap();
                if index == 0 {
                    for retry in order {
                        let mut stored = record(point, 10.0 * (retry + 1) as f64);
                        stored.retries = retry;
                        cache.store(&retries[retry], &job.id, 2, &stored).unwrap();
                    }
                } else {
                    cache.store(&retries[0], &job.id, 2, &record(point, 10.0)).unwrap();
                }
            }
            let result = served(&scratch).unwrap();
            assert_eq!((result.rung, result.served), (2, 4));
            assert_eq!((result.points[0].retries, result.points[0].edges[0].delay_ps), (1, 20.0), "order {order:?}");
            assert!(result.points[1..].iter().all(|p| p.retries == 0));
            check_cached(std::slice::from_ref(job), VERSION).unwrap();
        }

        // an entry under a key of no retry of the point is not found
        let scratch = scratch("retry-none");
        let job = &scratch.job;
        let cache = Cache::new(job.cache.as_ref().unwrap());
        let keys = keys_of(job, VERSION);
        let mut other = job.clone();
        other.points[0].load_ff = 0.73;
        let wrong = keys.point_retries(&other, &other.points[0], 2).unwrap();
        cache.store(&wrong[1], &job.id, 2, &record(&other.points[0], 20.0)).unwrap();
        assert_eq!(cache.lookup_first(&keys.point_retries(job, &job.points[0], 2).unwrap()).unwrap(), None);
    }

    #[test]
    fn include_lines() {
        assert_eq!(included_path(".include \"/a b/card.pm\""), Some("/a b/card.pm"));
        assert_eq!(included_path(".INC card.pm"), Some("card.pm"));
        assert_eq!(included_path("  .include 'card.pm' "), Some("card.pm"));
        assert_eq!(included_path(".lib \"models.lib\" tt"), Some("models.lib"));
        assert_eq!(included_path(".lib tt"), None);
        assert_eq!(included_path(".lib \"models.lib\""), None);
        assert_eq!(included_path("* .include card.pm"), None);
        assert_eq!(included_path(".include"), None);
        assert_eq!(included_path(".include \"\""), None);
        assert_eq!(included_path(".option klu"), None);
    }

    #[test]
    fn nested_include_is_read_from_its_folder() {
        let scratch = scratch("nested");
        let inner = scratch.dir.join("inner");
        std::fs::create_dir_all(&inner).unwrap();
        std::fs::write(inner.join("outer.lib"), ".lib tt\n.include \"deep.pm\"\n.endl tt\n").unwrap();
        std::fs::write(inner.join("deep.pm"), "* deep\n").unwrap();
        let deck = format!("* nested\n.lib \"{}\" tt\n.end\n", inner.join("outer.lib").display());
        let files = included_files(&deck, None).unwrap();
        let paths: Vec<PathBuf> = files.iter().map(|(path, _)| path.clone()).collect();
        assert_eq!(paths, [inner.join("outer.lib"), inner.join("deep.pm")]);

        // a file that includes itself
        std::fs::write(inner.join("deep.pm"), "* loop\n.include \"deep.pm\"\n").unwrap();
        assert!(included_files(&deck, None).is_err());
    }

    #[test]
    fn stored_entry_reads_back() {
        let scratch = scratch("store");
        let job = &scratch.job;
        let cache = Cache::new(job.cache.as_ref().unwrap());
        let key = key(job, VERSION, 0);
        assert_eq!(cache.lookup(&key).unwrap(), None);
        let stored = record(&job.points[0], 12.5);
        cache.store(&key, &job.id, 0, &stored).unwrap();
        assert_eq!(cache.lookup(&key).unwrap(), Some(stored));
        let names: Vec<String> = std::fs::read_dir(job.cache.as_ref().unwrap())
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        assert_eq!(names, [format!("{key}.json")]);
    }

    #[test]
    fn temporary_file_is_never_an_entry() {
        let scratch = scratch("temporary");
        let job = &scratch.job;
        let dir = job.cache.as_ref().unwrap();
        std::fs::create_dir_all(dir).unwrap();
        let cache = Cache::new(dir);
        let key = key(job, VERSION, 0);
        let whole = serde_json::to_string(&Entry {
            format: FORMAT,
            key: key.0.clone(),
            job: job.id.clone(),
            rung: 0,
            record: record(&job.points[0], 12.5),
        })
        .unwrap();
        let half = &whole[..whole.len() / 2];
        for (name, text) in [
            (format!("{key}.{}.tmp", std::process::id()), whole.as_str()),
            (format!("{key}.4242.tmp"), half),
            (format!("{key}.json.tmp"), whole.as_str()),
        ] {
            std::fs::write(dir.join(&name), text).unwrap();
            assert_eq!(cache.lookup(&key).unwrap(), None, "{name}");
        }
        assert!(served(&scratch).is_none());
    }

    #[test]
    fn garbled_entry_fails_naming_its_file() {
        let scratch = scratch("garbled");
        let job = &scratch.job;
        let cache = Cache::new(job.cache.as_ref().unwrap());
        let key = key(job, VERSION, 0);
        cache.store(&key, &job.id, 0, &record(&job.points[0], 12.5)).unwrap();
        let path = cache.entry(&key);
        let text = std::fs::read_to_string(&path).unwrap();

        let last = if key.0.ends_with('0') { '1' } else { '0' };
        let other = format!("{}{last}", &key.0[..63]);
        let wrong_format = text.replacen(&format!("\"format\": {FORMAT}"), &format!("\"format\": {}", FORMAT + 1), 1);
        let extra = text.replacen("\"rung\"", "\"note\": 1,\n  \"rung\"", 1);
        for (what, garbled) in [
            ("truncated", text[..text.len() - 20].to_string()),
            ("empty", String::new()),
            ("other key", text.replace(&key.0, &other)),
            ("other format", wrong_format),
            ("unknown field", extra),
        ] {
            assert_ne!(garbled, text, "{what}");
            std::fs::write(&path, &garbled).unwrap();
            let error = format!("{:#}", cache.lookup(&key).unwrap_err());
            assert!(error.contains(&path.display().to_string()), "{what}: {error}");

            // the whole-job lookup fails too, rather than simulating the point again
            let error = format!("{:#}", serve_job(job, &cache, &keys_of(job, VERSION)).err().unwrap());
            assert!(error.contains(&path.display().to_string()), "{what}: {error}");
        }
    }

    #[test]
    fn whole_job_at_the_lowest_full_rung() {
        // rungs 0 and 2 full, in both orders of storing
        for order in [[0, 2], [2, 0]] {
            let scratch = scratch("rungs-0-2");
            for rung in order {
                fill(&scratch, rung, None);
            }
            let result = served(&scratch).unwrap();
            assert_eq!((result.rung, result.simulated, result.served), (0, 0, 4));
            assert!(result.rung_failures.is_empty());
            assert!(result.points.iter().all(|p| p.edges[0].delay_ps == 10.0));
        }

        // rung 2 alone
        let scratch = scratch("rung-2");
        fill(&scratch, 2, None);
        let result = served(&scratch).unwrap();
        assert_eq!((result.rung, result.rung_name.as_str()), (2, RUNGS[2]));
        assert!(result.points.iter().all(|p| p.edges[0].delay_ps == 30.0));
        assert_eq!(result.rung_failures.len(), 2);
        for (lower, failure) in result.rung_failures.iter().enumerate() {
            assert!(failure.starts_with(&format!("rung {lower} ({}) was not run again", RUNGS[lower])), "{failure}");
            assert!(failure.contains("served from the cache at rung 2"), "{failure}");
        }
    }

    #[test]
    fn rung_missing_a_point_is_passed_over() {
        // rung 0 lacks its first or its last point, rung 2 is full
        for missing in [0, 3] {
            let scratch = scratch("missing");
            fill(&scratch, 0, Some(missing));
            fill(&scratch, 2, None);
            let result = served(&scratch).unwrap();
            assert_eq!(result.rung, 2, "missing point {missing}");
            assert_eq!(result.points.len(), 4);
            assert!(result.points.iter().all(|p| p.edges[0].delay_ps == 30.0));
            assert_eq!(result.points[3].load_ff, 2.88);
        }

        // nothing full
        let scratch = scratch("none-full");
        fill(&scratch, 0, Some(1));
        fill(&scratch, 1, Some(2));
        assert!(served(&scratch).is_none());
    }

    #[test]
    fn rungs_below_the_first_are_not_served() {
        let mut scratch = scratch("first-rung");
        fill(&scratch, 0, None);
        fill(&scratch, 3, None);
        scratch.job.first_rung = 1;
        let result = served(&scratch).unwrap();
        assert_eq!(result.rung, 3);
        assert_eq!(result.rung_failures.len(), 2);
        scratch.job.first_rung = 0;
        assert_eq!(served(&scratch).unwrap().rung, 0);
    }

    #[test]
    fn cached_only_names_the_first_missing_point() {
        let first = scratch("cached-first");
        let second = scratch("cached-second");
        fill(&first, 0, None);
        fill(&second, 1, None);
        let mut jobs = vec![first.job.clone(), second.job.clone()];
        jobs[1].id = "tt/INVx4_ASAP7_75t_R/A-Y".into();
        check_cached(&jobs, VERSION).unwrap();

        // point 3 of the second job has no entry at any rung
        let point = jobs[1].points[2];
        let cache = Cache::new(jobs[1].cache.as_ref().unwrap());
        std::fs::remove_file(cache.entry(&keys_of(&jobs[1], VERSION).point(&jobs[1], &point, 1).unwrap())).unwrap();
        let error = format!("{:#}", check_cached(&jobs, VERSION).unwrap_err());
        assert!(error.contains("job tt/INVx4_ASAP7_75t_R/A-Y"), "{error}");
        assert!(error.contains("point 3/4 (20 ps, 0.72 fF) has no cache entry at any rung"), "{error}");

        // another ngspice misses every point, and the first job is named
        let error = format!("{:#}", check_cached(&jobs, "** ngspice-46 shared library").unwrap_err());
        assert!(error.contains(&format!("job {} ", jobs[0].id)) && error.contains("point 1/4"), "{error}");
    }

    #[test]
    fn cached_only_fails_when_no_rung_holds_every_point() {
        let scratch = scratch("cached-split");
        fill(&scratch, 0, Some(0));
        fill(&scratch, 2, Some(1));
        let error = format!("{:#}", check_cached(std::slice::from_ref(&scratch.job), VERSION).unwrap_err());
        assert!(error.contains("no rung holds them all"), "{error}");
    }

    #[test]
    fn version_lines_are_trimmed() {
        let lines: Vec<String> = ["stdout ******", "", "stdout ** ngspice-45 shared library  ", "stdout ******"]
            .iter()
            .map(|line| line.to_string())
            .collect();
        assert_eq!(normalise_version(&lines), "stdout ******\nstdout ** ngspice-45 shared library\nstdout ******");
    }
}
