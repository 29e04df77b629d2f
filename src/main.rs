mod command;

use aleff::pool;
use anyhow::{anyhow, bail, Context, Result};
use std::process::ExitCode;

struct Options {
    corners: Vec<String>,
    cells: Vec<String>,
    jobs: usize,
    points: Option<String>,
    bench: bool,
    cached_only: bool,
    ngspice_version: bool,
    help: bool,
    positional: Vec<String>,
}

fn parse(args: &[String]) -> Result<Options> {
    let mut options = Options {
        corners: Vec::new(),
        cells: Vec::new(),
        jobs: pool::default_workers(),
        points: None,
        bench: false,
        cached_only: false,
        ngspice_version: false,
        help: false,
        positional: Vec::new(),
    };
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        let mut value = |name: &str| iter.next().cloned().with_context(|| format!("{name} needs a value"));
        match arg.as_str() {
            "--corner" => options.corners.push(value("--corner")?),
            "--cell" => options.cells.push(value("--cell")?),
            "--jobs" => {
                let text = value("--jobs")?;
                options.jobs = text.parse().with_context(|| format!("--jobs {text} is not a count"))?;
                if options.jobs == 0 {
                    bail!("--jobs must be at least 1");
                }
            }
            "--points" => options.points = Some(value("--points")?),
            "--bench" => options.bench = true,
            "--cached-only" => options.cached_only = true,
            "--ngspice-version" => options.ngspice_version = true,
            "--help" | "-h" => options.help = true,
            other if other.starts_with("--") => bail!("unknown option {other}"),
            other => options.positional.push(other.to_string()),
        }
    }
    Ok(options)
}

fn find(name: &str) -> Result<&'static command::Command> {
    command::find(name).ok_or_else(|| anyhow!("unknown command {name}\n{}", command::usage()))
}

fn run(args: Vec<String>) -> Result<bool> {
    let Some(name) = args.first() else {
        eprint!("{}", command::usage());
        bail!("no command given");
    };
    if matches!(name.as_str(), "help" | "--help" | "-h") {
        match args.get(1) {
            None => print!("{}", command::usage()),
            Some(name) => print!("{}", find(name)?.help()),
        }
        return Ok(true);
    }
    let command = find(name)?;
    let options = parse(&args[1..]).map_err(|error| anyhow!("{error}\n\n{}", command.help()))?;
    if options.help {
        print!("{}", command.help());
        return Ok(true);
    }
    (command.run)(&options)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(args) {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::FAILURE,
        Err(error) => {
            eprintln!("aleff: {error:#}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(line: &str) -> Vec<String> {
        line.split_whitespace().map(String::from).collect()
    }

    #[test]
    fn options_parse() {
        let options = parse(&words("--corner tt --corner ss --cell INVx1_ASAP7_75t_R --jobs 1 --points 12 job.json --bench")).unwrap();
        assert!(!options.cached_only && !options.ngspice_version);
        let flags = parse(&words("--cached-only --ngspice-version")).unwrap();
        assert!(flags.cached_only && flags.ngspice_version);
        assert_eq!(options.corners, ["tt", "ss"]);
        assert_eq!(options.cells, ["INVx1_ASAP7_75t_R"]);
        assert_eq!(options.jobs, 1);
        assert_eq!(options.points.as_deref(), Some("12"));
        assert_eq!(options.positional, ["job.json"]);
        assert!(options.bench && !options.help);
        assert!(parse(&words("-h")).unwrap().help);
    }

    #[test]
    fn garbled_options_fail() {
        for line in ["--jobs 0", "--jobs two", "--jobs", "--corner", "--points", "--frobnicate"] {
            assert!(parse(&words(line)).is_err(), "{line}");
        }
    }

    #[test]
    fn help_needs_a_known_command() {
        assert!(run(words("help fit")).unwrap());
        assert!(run(words("fit --help")).unwrap());
        assert!(run(words("help")).unwrap());
        assert!(run(words("help nope")).is_err());
        assert!(run(words("nope")).is_err());
        assert!(run(Vec::new()).is_err());
        let error = run(words("fit --frobnicate")).unwrap_err();
        assert!(format!("{error}").contains("usage: aleff fit"), "{error}");
    }
}
