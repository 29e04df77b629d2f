// The retry ladder of a failed run and the retry of a point that fails at a breakpoint.

use crate::record::PointRecord;
use anyhow::Result;

/// Retry ladder, in order. Each rung adds one change to those of the rungs before it. The smaller
/// maximum step is a quarter of the clamped nominal one, with the nudge kept, and gear runs with
/// both.
pub const RUNGS: [&str; 4] = ["nominal", "stop and data nudged", "smaller maximum step", "gear"];

/// Move of the stop time and of the data edges against the clock at the first rung. ngspice can
/// fail with a timestep too small just after a breakpoint at the stop time, or where a data edge
/// lands on the step lattice that the last clock edge started. Moving every edge together leaves
/// that lattice in place, so the clock and the windows stay.
pub const NUDGE_PS: f64 = 0.37;

/// Further moves of the data edges and the stop time past the nudge, one for each retry of a point
/// that fails at a breakpoint within rungs 2 and 3. The four placements of a point lie within
/// 0.18 ps, under the smallest quarter step of 0.25 ps, so one lattice of maximum steps can hold
/// at most one of them. The move shifts three lattices of a cycle (clock edge to data edge, data
/// edge to clock edge, clock edge to stop), so one placement is clear of all three. Data stays
/// within 0.55 ps of its rung 0 place, far inside its phase.
pub const RETRY_MOVES_PS: [f64; 3] = [0.06, 0.12, 0.18];

/// Lowest rung whose points are retried with the data edges moved.
pub const FIRST_RETRY_RUNG: usize = 2;

/// ngspice prints the time of a failure to six significant digits, so a failure time within this
/// fraction of a breakpoint is taken as at the breakpoint.
const BREAKPOINT_MATCH: f64 = 5e-6;

/// A run that stopped with a timestep too small at a breakpoint of its stimulus.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BreakpointFailure {
    pub time_ps: f64,
}

impl std::fmt::Display for BreakpointFailure {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "timestep too small at the breakpoint at {} ps", self.time_ps)
    }
}

/// The time in seconds of ngspice's line "Timestep too small; time = 5.01637e-09, timestep = ...",
/// None when the message holds no such line or its time does not read.
pub fn timestep_too_small_at(message: &str) -> Option<f64> {
    let rest = &message[message.find("Timestep too small")?..];
    let rest = &rest[rest.find("time = ")? + "time = ".len()..];
    let time: f64 = rest[..rest.find(',')?].trim().parse().ok()?;
    (time.is_finite() && time > 0.0).then_some(time)
}

/// Whether a failed run's error is a breakpoint failure, which a retry with the data edges moved
/// may clear.
pub fn is_breakpoint_failure(error: &anyhow::Error) -> bool {
    error.downcast_ref::<BreakpointFailure>().is_some()
}

/// The breakpoint failure that `message` reports, None for any other failure.
pub(crate) fn breakpoint_failure(message: &str, breakpoints: &[f64]) -> Option<BreakpointFailure> {
    let time = timestep_too_small_at(message)?;
    breakpoints
        .iter()
        .any(|&breakpoint| (time - breakpoint).abs() <= BREAKPOINT_MATCH * time)
        .then_some(BreakpointFailure { time_ps: time * 1e12 })
}

/// The maximum step at `rung` from the one below the ladder, and the rung's option lines: a
/// quarter of the step from rung 2, and gear at rung 3.
pub fn rung_step(step: f64, rung: usize) -> (f64, Vec<String>) {
    let mut options = Vec::new();
    if rung >= 3 {
        options.push("option method=gear".to_string());
    }
    (if rung >= 2 { step / 4.0 } else { step }, options)
}

/// Retries a point has within `rung`.
pub fn retries(rung: usize) -> usize {
    if rung >= FIRST_RETRY_RUNG {
        RETRY_MOVES_PS.len()
    } else {
        0
    }
}

/// Runs one point at one rung through `attempt`, which takes the retry number and simulates it.
///
/// A breakpoint failure is run again with the next move while the rung has retries left. Any
/// other failure, or a breakpoint failure on the last retry, fails the point at this rung (the
/// inner error). An error of the outer result ends the job.
pub fn with_retries(rung: usize, mut attempt: impl FnMut(usize) -> Result<Result<PointRecord>>) -> Result<Result<PointRecord>> {
    let mut retry = 0;
    loop {
        match attempt(retry)? {
            Err(error) if retry < retries(rung) && is_breakpoint_failure(&error) => retry += 1,
            Err(error) if retry > 0 => {
                let moved = RETRY_MOVES_PS[retry - 1];
                return Ok(Err(error.context(format!("retry {retry} of {} (data edges moved {moved} ps more)", retries(rung)))));
            }
            outcome => return Ok(outcome),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::Edge;
    use crate::record::tests::passed;
    use crate::record::PointSpec;
    use crate::stimulus::tests::{dffhqnx3_at_0p60v, flop, job, latch};
    use crate::stimulus::{plan, plan_retry};
    use anyhow::bail;

    #[test]
    fn retries_are_bounded_and_apart() {
        assert_eq!((0..RUNGS.len()).map(retries).collect::<Vec<_>>(), [0, 0, 3, 3]);
        let job = job(flop());
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        for rung in 0..RUNGS.len() {
            assert!(plan_retry(&job, &point, rung, retries(rung)).is_ok(), "rung {rung}");
            assert!(plan_retry(&job, &point, rung, retries(rung) + 1).is_err(), "rung {rung}");
        }

        // each move is a new placement, and all four placements lie within the smallest quarter step
        let smallest = plan(&job, &PointSpec { slew_ps: 5.0, load_ff: 0.72 }, 2).unwrap();
        assert!(smallest.tran.ends_with(" 0.2500p uic"), "{}", smallest.tran);
        let mut placements = vec![0.0];
        placements.extend(RETRY_MOVES_PS);
        for pair in placements.windows(2) {
            assert!(pair[1] > pair[0], "{placements:?}");
        }
        assert!(placements[placements.len() - 1] < 0.25);
    }

    fn breakpoint_error() -> anyhow::Error {
        anyhow::anyhow!("{DATA_EDGE_FAILURE}").context(BreakpointFailure { time_ps: 5016.37 })
    }

    #[test]
    fn point_failing_every_retry_fails_its_rung() {
        for rung in 0..RUNGS.len() {
            let mut tried = Vec::new();
            let outcome = with_retries(rung, |retry| {
                tried.push(retry);
                Ok(Err(breakpoint_error()))
            })
            .unwrap();
            let error = outcome.unwrap_err();
            assert_eq!(tried, (0..=retries(rung)).collect::<Vec<_>>(), "rung {rung}");
            assert!(is_breakpoint_failure(&error));
            let message = format!("{error:#}");
            if rung >= FIRST_RETRY_RUNG {
                assert!(message.starts_with("retry 3 of 3 (data edges moved 0.18 ps more): timestep too small"), "{message}");
            } else {
                assert!(message.starts_with("timestep too small at the breakpoint at 5016.37 ps"), "{message}");
            }
        }
    }

    #[test]
    fn retry_that_passes_is_kept() {
        for rung in [2, 3] {
            let mut tried = Vec::new();
            let record = with_retries(rung, |retry| {
                tried.push(retry);
                Ok(if retry < 2 { Err(breakpoint_error()) } else { Ok(passed(retry)) })
            })
            .unwrap()
            .unwrap();
            assert_eq!(tried, [0, 1, 2]);
            assert_eq!(record.retries, 2);
        }
        let first = with_retries(2, |retry| Ok(Ok(passed(retry)))).unwrap().unwrap();
        assert_eq!(first.retries, 0);
    }

    #[test]
    fn other_failures_are_not_retried() {
        let halted = || anyhow::anyhow!("tran 1p 1022.3700p 0 0.2500p uic: halted at 8180 accepted time points, past the point's limit of 8179");
        let mut tried = Vec::new();
        let error = with_retries(2, |retry| {
            tried.push(retry);
            Ok(Err(halted()))
        })
        .unwrap()
        .unwrap_err();
        assert_eq!(tried, [0]);
        assert!(!is_breakpoint_failure(&error));

        // a retry that fails otherwise ends the retries too
        let mut tried = Vec::new();
        let error = with_retries(3, |retry| {
            tried.push(retry);
            Ok(Err(if retry == 0 { breakpoint_error() } else { anyhow::anyhow!("qn fall edge never crosses 50 %") }))
        })
        .unwrap()
        .unwrap_err();
        assert_eq!(tried, [0, 1]);
        assert!(!is_breakpoint_failure(&error));
        assert!(format!("{error:#}").starts_with("retry 1 of 3 (data edges moved 0.06 ps more): qn fall edge"), "{error:#}");
    }

    #[test]
    fn error_outside_the_point_ends_the_job() {
        let mut tried = Vec::new();
        let outcome = with_retries(2, |retry| {
            tried.push(retry);
            if retry == 1 {
                bail!("cannot write point.json");
            }
            Ok(Err(breakpoint_error()))
        });
        assert!(format!("{:#}", outcome.unwrap_err()).contains("cannot write point.json"));
        assert_eq!(tried, [0, 1]);
    }

    // what the session returned for DFFHQNx3 at tt_0p60v, 56.396 ps and 65.2 fF at rung 2, and for
    // DHLx2 at tt, 5 ps and 92.16 fF at a 9.5067 ps step, in the middle of its data ramp
    const DATA_EDGE_FAILURE: &str = "tran 1p 16582.3700p 0 1.2500p uic: stderr doAnalyses: TRAN:  Timestep too small; \
        time = 5.01637e-09, timestep = 1.5625e-24: trouble with node \"x1.n_m0_g\" | stderr tran simulation(s) aborted";
    const RAMP_FAILURE: &str = "tran 1p 14334.5p 0 9.5067p uic: stderr doAnalyses: TRAN:  Timestep too small; \
        time = 4.34601e-09, timestep = 1.18834e-23: trouble with node \"x1.n_m0_g\" | stderr tran simulation(s) aborted";

    #[test]
    fn failure_time_reads_from_the_session_error() {
        assert_eq!(timestep_too_small_at(DATA_EDGE_FAILURE), Some(5.01637e-09));
        assert_eq!(timestep_too_small_at(RAMP_FAILURE), Some(4.34601e-09));
        for garbled in [
            "tran 1p 1022p 0 1p uic: halted at 2045 accepted time points, past the point's limit of 2044",
            "Timestep too small; timestep = 1.5625e-24: trouble with node",
            "Timestep too small; time = 5.0x637e-09, timestep = 1.5625e-24",
            "Timestep too small; time = 5.01637e-09",
            "Timestep too small; time = NaN, timestep = 1e-24",
            "Timestep too small; time = -5e-09, timestep = 1e-24",
            "",
        ] {
            assert_eq!(timestep_too_small_at(garbled), None, "{garbled}");
        }
    }

    #[test]
    fn breakpoint_failure_only_at_a_breakpoint() {
        let (job, point) = dffhqnx3_at_0p60v();
        let breakpoints = plan(&job, &point, 2).unwrap().breakpoints().unwrap();
        let failure = breakpoint_failure(DATA_EDGE_FAILURE, &breakpoints).unwrap();
        assert_eq!(failure.time_ps, 5016.37);

        // the same time after the retry's move is no longer a breakpoint of the point
        let moved = plan_retry(&job, &point, 2, 1).unwrap().breakpoints().unwrap();
        assert_eq!(breakpoint_failure(DATA_EDGE_FAILURE, &moved), None);

        // just inside and just past the print precision, both sides
        for (factor, at) in [(1.0 + 4.9e-6, true), (1.0 - 4.9e-6, true), (1.0 + 5.1e-6, false), (1.0 - 5.1e-6, false)] {
            let message = format!("Timestep too small; time = {:e}, timestep = 1e-24", 5016.37e-12 * factor);
            assert_eq!(breakpoint_failure(&message, &breakpoints).is_some(), at, "{message}");
        }

        // inside DHLx2's data ramp, 14.26 ps past its start
        let mut latch_job = job.clone();
        latch_job.stimulus = latch(Edge::Rise);
        latch_job.vdd = 0.7;
        latch_job.settle_factor = 1.0;
        let latch_plan = plan(&latch_job, &PointSpec { slew_ps: 5.0, load_ff: 92.16 }, 0).unwrap();
        assert!(latch_plan.alters[2].contains(" 4331.7500p 25.0000p "), "{}", latch_plan.alters[2]);
        assert_eq!(breakpoint_failure(RAMP_FAILURE, &latch_plan.breakpoints().unwrap()), None);
        assert_eq!(breakpoint_failure("singular matrix", &breakpoints), None);
    }
}
