// The commands of aleff, each with its help in its own file.

mod bench;
mod characterise;
mod constraints;
mod fit;
mod liberty;
mod mismatch;
mod path;
mod pending;
mod playback;
mod report;
mod worker;

use crate::Options;
use aleff::project::Project;
use anyhow::Result;
use std::path::Path;

/// An option as the help shows it and the parser takes it. `name` is what the command line
/// spells (`--corner`); a name without a leading `-` stands for a positional argument (the
/// worker's JOB). `aleff COMMAND` accepts exactly the options its flags name, besides `--help`.
pub struct Flag {
    pub name: &'static str,
    pub usage: &'static str,
    pub text: &'static str,
}

pub struct Command {
    pub name: &'static str,
    pub summary: &'static str,
    pub flags: &'static [Flag],
    pub help: &'static str,
    pub run: fn(&Options) -> Result<bool>,
}

// options that several commands take
pub const CORNER: Flag = Flag {
    name: "--corner",
    usage: "[--corner NAME]...",
    text: "--corner NAME  a corner of signoff/aleff.limits.toml (repeatable; default: all)",
};
pub const CELL: Flag = Flag {
    name: "--cell",
    usage: "[--cell NAME]...",
    text: "--cell NAME    a cell of the library (repeatable; default: every cell with a file in cells/)",
};
pub const JOBS: Flag = Flag {
    name: "--jobs",
    usage: "[--jobs N]",
    text: "--jobs N       worker processes at once (default: available cores)",
};

pub const COMMANDS: [&Command; 11] = [
    &characterise::COMMAND,
    &fit::COMMAND,
    &liberty::COMMAND,
    &playback::COMMAND,
    &constraints::COMMAND,
    &report::COMMAND,
    &path::COMMAND,
    &mismatch::COMMAND,
    &bench::COMMAND,
    &pending::COMMAND,
    &worker::COMMAND,
];

pub fn find(name: &str) -> Option<&'static Command> {
    COMMANDS.iter().copied().find(|command| command.name == name)
}

pub fn usage() -> String {
    let mut text = String::from("usage: aleff COMMAND [options]\n\n");
    for command in COMMANDS {
        text.push_str(&format!("  {:<14} {}\n", command.name, command.summary));
    }
    text.push_str("\n`aleff help COMMAND` or `aleff COMMAND --help` prints the help of a command.\n");
    text
}

impl Command {
    /// Whether `option` (such as `--corner`) is one of this command's flags.
    pub fn takes(&self, option: &str) -> bool {
        self.flags.iter().any(|flag| flag.name == option)
    }

    pub fn help(&self) -> String {
        let mut text = format!("usage: aleff {}", self.name);
        for flag in self.flags {
            text.push(' ');
            text.push_str(flag.usage);
        }
        text.push_str(&format!("\n\n{}\n\n{}", self.summary, self.help));
        if !self.flags.is_empty() {
            text.push_str("\noptions:\n");
            for flag in self.flags {
                text.push_str(&format!("  {}\n", flag.text));
            }
        }
        text
    }
}

/// The checkout in the current folder.
fn project() -> Result<Project> {
    Project::open(Path::new("."))
}

/// Writes an own check's figures to `build/checks/<check>.json`.
fn write_check(project: &Project, check: &str, report: &impl serde::Serialize) -> Result<std::path::PathBuf> {
    let dir = project.checks_dir();
    std::fs::create_dir_all(&dir)?;
    let path = dir.join(format!("{check}.json"));
    std::fs::write(&path, serde_json::to_string_pretty(report)?)?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn usage_and_help_of_every_command() {
        let usage = usage();
        for command in COMMANDS {
            assert_eq!(COMMANDS.iter().filter(|other| other.name == command.name).count(), 1, "{}", command.name);
            assert_eq!(find(command.name).map(|found| found.name), Some(command.name));
            assert!(usage.contains(&format!("  {:<14} {}\n", command.name, command.summary)), "{}", command.name);

            let help = command.help();
            assert!(help.starts_with(&format!("usage: aleff {}", command.name)), "{help}");
            assert!(help.contains(command.summary), "{help}");
            for flag in command.flags {
                assert!(help.contains(flag.usage) && help.contains(flag.text), "{help}");
                assert!(flag.usage.contains(flag.name) && flag.text.starts_with(flag.name), "{}", flag.name);
                assert!(command.takes(flag.name), "{}", flag.name);
            }
        }
        assert!(find("nope").is_none());
        assert!(find("").is_none());
    }
}
