// aleff worker

use super::{Command, Flag};
use crate::Options;
use aleff::constraint;
use aleff::mismatch;
use aleff::ngspice::Session;
use aleff::pool::{self, Parent};
use aleff::record::JobResult;
use aleff::stimulus::Job;
use aleff::sweep;
use anyhow::{Context, Result};
use std::path::PathBuf;

pub const COMMAND: Command = Command {
    name: "worker",
    summary: "run one job file (started by the others)",
    flags: &[
        Flag { name: "JOB", usage: "JOB", text: "JOB            the job file, job.json in the job's run folder" },
        Flag {
            name: "--bench",
            usage: "[--bench]",
            text: "--bench        add resident memory and accepted time points to each point line",
        },
        Flag {
            name: "--ngspice-version",
            usage: "[--ngspice-version]",
            text: "--ngspice-version  start the job's session, print the ngspice version as one JSON string, run nothing",
        },
    ],
    help: "\
Runs the job in one libngspice session of this process. Before each point it writes the point
to point.json in the job's run folder and prints a `start` line, while the point runs it passes
on ngspice's status as `status` lines, and after it prints a `point` line. The result goes to
result.json in the run folder, a failure to error.txt.

A job with a cache folder looks its points up first. A point served from the cache gets a
`point` line and no `start` line. The parent of `characterise --cached-only` starts one worker
with --ngspice-version to learn the version text that the keys take.
",
    run,
};

fn run(options: &Options) -> Result<bool> {
    let job = options.positional.first().context("worker needs a job file")?;
    if options.ngspice_version {
        pool::version_main(&PathBuf::from(job))?;
    } else {
        pool::worker_main(&PathBuf::from(job), options.bench, run_job)?;
    }
    Ok(true)
}

fn run_job(session: &Session, job: &Job, parent: &Parent) -> Result<JobResult> {
    if job.constraint.is_some() {
        return constraint::run::run_job(session, job, parent);
    }
    match &job.mismatch {
        Some(samples) => {
            let total = samples.samples.len();
            mismatch::run_samples(session, job, samples, |index, number| parent.sample(index, total, number))
        }
        None => sweep::run_job(
            session,
            job,
            |index, point, rung| parent.start(index, point, rung),
            |index, record| parent.point(index, record),
        ),
    }
}
