mod command;

use aleff::pool;
use anyhow::{anyhow, bail, Context, Result};
use std::process::ExitCode;

#[derive(Debug)]
struct Options {
    corners: Vec<String>,
    cells: Vec<String>,
    only: Vec<String>,
    jobs: usize,
    points: Option<String>,
    bench: bool,
    cached_only: bool,
    ngspice_version: bool,
    samples: Option<usize>,
    seed: Option<u64>,
    slew_ps: Option<f64>,
    load_ff: Option<f64>,
    help: bool,
    positional: Vec<String>,
}

/// Fails unless `command` takes `option` (`--help` and `-h` go with every command).
fn check_option(command: &command::Command, option: &str) -> Result<()> {
    if matches!(option, "--help" | "-h") || command.takes(option) {
        return Ok(());
    }
    let others: Vec<&str> =
        command::COMMANDS.iter().filter(|other| other.takes(option)).map(|other| other.name).collect();
    match others.as_slice() {
        [] => bail!("unknown option {option} for {}", command.name),
        [other] => bail!("{} does not take {option} ({other} does)", command.name),
        [first @ .., last] => bail!("{} does not take {option} ({} and {last} do)", command.name, first.join(", ")),
    }
}

/// The options of `args`, each checked against the flags that `command` declares.
fn parse(command: &command::Command, args: &[String]) -> Result<Options> {
    let mut options = Options {
        corners: Vec::new(),
        cells: Vec::new(),
        only: Vec::new(),
        jobs: pool::default_workers(),
        points: None,
        bench: false,
        cached_only: false,
        ngspice_version: false,
        samples: None,
        seed: None,
        slew_ps: None,
        load_ff: None,
        help: false,
        positional: Vec::new(),
    };
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        if arg.len() > 1 && arg.starts_with('-') {
            check_option(command, arg)?;
        }
        let mut value = |name: &str| iter.next().cloned().with_context(|| format!("{name} needs a value"));
        match arg.as_str() {
            "--corner" => options.corners.push(value("--corner")?),
            "--cell" => options.cells.push(value("--cell")?),
            "--only" => options.only.push(value("--only")?),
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
            "--samples" => {
                let text = value("--samples")?;
                options.samples = Some(text.parse().with_context(|| format!("--samples {text} is not a count"))?);
            }
            "--seed" => {
                let text = value("--seed")?;
                options.seed = Some(text.parse().with_context(|| format!("--seed {text} is not a whole number from 0 to 2^64 - 1"))?);
            }
            "--slew" => options.slew_ps = Some(positive("--slew", &value("--slew")?)?),
            "--load" => options.load_ff = Some(positive("--load", &value("--load")?)?),
            "--help" | "-h" => options.help = true,
            other if other.len() > 1 && other.starts_with('-') => bail!("{other} is declared but not parsed"),
            other => options.positional.push(other.to_string()),
        }
    }
    // a flag whose name has no leading `-` declares a positional argument, such as the worker's JOB
    let declared = command.flags.iter().filter(|flag| !flag.name.starts_with('-')).count();
    if let Some(extra) = options.positional.get(declared) {
        bail!("{} does not take the argument {extra}", command.name);
    }
    Ok(options)
}

fn positive(name: &str, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(number) if number.is_finite() && number > 0.0 => Ok(number),
        _ => bail!("{name} {text} is not a positive number"),
    }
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
    let options = parse(command, &args[1..]).map_err(|error| anyhow!("{error}\n\n{}", command.help()))?;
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

    fn parse_as(name: &str, line: &str) -> Result<Options> {
        parse(command::find(name).unwrap(), &words(line))
    }

    #[test]
    fn options_parse() {
        let options = parse_as("characterise", "--corner tt --corner ss --cell INVx1_ASAP7_75t_R --jobs 1").unwrap();
        assert_eq!(options.corners, ["tt", "ss"]);
        assert_eq!(options.cells, ["INVx1_ASAP7_75t_R"]);
        assert_eq!(options.jobs, 1);
        assert!(!options.cached_only && !options.help);
        assert!(parse_as("characterise", "--cached-only").unwrap().cached_only);
        assert_eq!(parse_as("playback", "--points extra.toml").unwrap().points.as_deref(), Some("extra.toml"));
        assert_eq!(parse_as("bench", "--points 12").unwrap().points.as_deref(), Some("12"));
        let worker = parse_as("worker", "job.json --bench").unwrap();
        assert_eq!(worker.positional, ["job.json"]);
        assert!(worker.bench && !worker.ngspice_version);
        assert!(parse_as("worker", "job.json --ngspice-version").unwrap().ngspice_version);
        let mismatch = parse_as("mismatch", "--cell C --corner tt --samples 100 --seed 1 --slew 20 --load 2.88").unwrap();
        assert_eq!((mismatch.samples, mismatch.seed), (Some(100), Some(1)));
        assert_eq!((mismatch.slew_ps, mismatch.load_ff), (Some(20.0), Some(2.88)));
    }

    #[test]
    fn garbled_options_fail() {
        for line in ["--jobs 0", "--jobs two", "--jobs", "--corner", "--cell", "--frobnicate", "-x"] {
            assert!(parse_as("characterise", line).is_err(), "{line}");
        }
        for line in ["--samples -1", "--samples", "--seed 1.5", "--seed -1", "--slew 0", "--load -2", "--load nan", "--slew inf"] {
            assert!(parse_as("mismatch", line).is_err(), "{line}");
        }
        let error = parse_as("playback", "--corner tt --corner").unwrap_err();
        assert_eq!(format!("{error}"), "--corner needs a value");
        let error = parse_as("fit", "tt").unwrap_err();
        assert_eq!(format!("{error}"), "fit does not take the argument tt");
        assert!(parse_as("worker", "job.json other.json").is_err());
        let error = parse_as("fit", "--frobnicate").unwrap_err();
        assert_eq!(format!("{error}"), "unknown option --frobnicate for fit");
    }

    #[test]
    fn options_of_other_commands_fail() {
        for (name, line) in [
            ("playback", "--cached-only"),
            ("fit", "--jobs 2"),
            ("liberty", "--points extra.toml"),
            ("pending", "--corner tt"),
            ("bench", "--jobs 2"),
            ("characterise", "--bench"),
            ("characterise", "--ngspice-version"),
            ("worker", "job.json --corner tt"),
        ] {
            let option = line.split_whitespace().find(|word| word.starts_with("--")).unwrap();
            let error = format!("{}", parse_as(name, line).unwrap_err());
            assert!(error.starts_with(&format!("{name} does not take {option} (")), "{error}");
        }
        let error = format!("{}", run(words("playback --cached-only")).unwrap_err());
        assert!(error.starts_with("playback does not take --cached-only (characterise does)\n\nusage: aleff playback"), "{error}");
        let error = format!("{}", parse_as("fit", "--jobs 2").unwrap_err());
        assert_eq!(error, "fit does not take --jobs (characterise, playback, constraints, path and mismatch do)");
        let error = format!("{}", parse_as("fit", "--seed 1").unwrap_err());
        assert_eq!(error, "fit does not take --seed (mismatch does)");
    }

    #[test]
    fn every_command_takes_its_own_flags() {
        for command in command::COMMANDS {
            for flag in command.flags.iter().filter(|flag| flag.name.starts_with('-')) {
                // the usage names a value after the option, such as `[--jobs N]`
                let takes_value = flag.usage.split_whitespace().count() > 1;
                if takes_value {
                    let error = parse(command, &words(flag.name)).unwrap_err();
                    assert_eq!(format!("{error}"), format!("{} needs a value", flag.name));
                    parse(command, &words(&format!("{} 3", flag.name))).unwrap();
                } else {
                    let options = parse(command, &words(flag.name)).unwrap();
                    assert!(options.positional.is_empty(), "{} {}", command.name, flag.name);
                }
            }
            assert!(parse(command, &words("--help")).unwrap().help, "{}", command.name);
            assert!(parse(command, &words("-h")).unwrap().help, "{}", command.name);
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
