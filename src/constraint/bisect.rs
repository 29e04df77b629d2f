// Bisection of separations, one or more searches sharing every run.

use anyhow::{bail, Result};

/// A bracket is done when narrower than this, in ps.
pub const RESOLUTION_PS: f64 = 0.1;

/// Runs of one point, its reference run included.
pub const RUN_LIMIT: usize = 40;

/// Separations in ps, larger is nearer passing for setup and hold alike.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    pub fail: f64,
    pub pass: f64,
}

/// Separations the stimulus can place, in ps.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub lowest: f64,
    pub highest: f64,
}

impl Bracket {
    /// The bracket inside `limits`, kept at least `RESOLUTION_PS` wide where they allow.
    pub fn within(self, limits: Limits) -> Bracket {
        let pass = self.pass.clamp(limits.lowest, limits.highest);
        let fail = self.fail.clamp(limits.lowest, limits.highest);
        if pass - fail >= RESOLUTION_PS {
            return Bracket { fail, pass };
        }
        let pass = (fail + RESOLUTION_PS).min(limits.highest);
        Bracket { fail: (pass - RESOLUTION_PS).max(limits.lowest), pass }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Step {
    CheckPass,
    CheckFail,
    Halve,
    Done,
}

/// One edge's search: both ends checked first, widened by doubling where an end is wrong, then
/// halved to the resolution.
#[derive(Clone, Copy, Debug)]
struct Search {
    bracket: Bracket,
    limits: Limits,
    step: Step,
}

impl Search {
    fn new(start: Bracket, limits: Limits) -> Result<Search> {
        if !(limits.lowest < limits.highest) {
            bail!("separation limits {} to {} ps are empty", limits.lowest, limits.highest);
        }
        if !(start.fail < start.pass && start.fail >= limits.lowest && start.pass <= limits.highest) {
            bail!(
                "bracket from {} to {} ps is not an increasing pair within {} to {} ps",
                start.fail,
                start.pass,
                limits.lowest,
                limits.highest
            );
        }
        Ok(Search { bracket: start, limits, step: Step::CheckPass })
    }

    fn midpoint(&self) -> f64 {
        0.5 * (self.bracket.fail + self.bracket.pass)
    }

    /// The separation to run next; the passing end once done.
    fn next(&self) -> f64 {
        match self.step {
            Step::CheckPass | Step::Done => self.bracket.pass,
            Step::CheckFail => self.bracket.fail,
            Step::Halve => self.midpoint(),
        }
    }

    fn take(&mut self, passed: bool) -> Result<()> {
        let Bracket { fail, pass } = self.bracket;
        let width = pass - fail;
        match (self.step, passed) {
            (Step::CheckPass, true) => self.step = Step::CheckFail,
            (Step::CheckPass, false) => {
                if pass >= self.limits.highest {
                    bail!("no run passes up to the limit of {} ps", self.limits.highest);
                }
                self.bracket = Bracket { fail: pass, pass: (pass + 2.0 * width).min(self.limits.highest) };
            }
            (Step::CheckFail, false) => self.step = Step::Halve,
            (Step::CheckFail, true) => {
                if fail <= self.limits.lowest {
                    bail!("no run fails down to the limit of {} ps", self.limits.lowest);
                }
                self.bracket = Bracket { fail: (fail - 2.0 * width).max(self.limits.lowest), pass: fail };
            }
            (Step::Halve, true) => self.bracket.pass = self.midpoint(),
            (Step::Halve, false) => self.bracket.fail = self.midpoint(),
            (Step::Done, _) => {}
        }
        if self.step == Step::Halve && self.bracket.pass - self.bracket.fail < RESOLUTION_PS {
            self.step = Step::Done;
        }
        Ok(())
    }
}

/// Brackets of every search once done, and the runs they took.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bisected<const N: usize> {
    pub brackets: [Bracket; N],
    pub runs: usize,
}

/// Bisects `N` searches at once. `run` takes one separation per search and says which passed. A
/// search already done sits at its passing end and its verdict is not read. More than `limit`
/// runs, or a search that cannot be bracketed, fails; so does any error of `run`, which is never
/// taken as a failing separation.
pub fn bisect<const N: usize>(
    starts: [Bracket; N],
    limits: [Limits; N],
    limit: usize,
    mut run: impl FnMut([f64; N]) -> Result<[bool; N]>,
) -> Result<Bisected<N>> {
    let mut searches = Vec::with_capacity(N);
    for (start, limits) in starts.into_iter().zip(limits) {
        searches.push(Search::new(start, limits)?);
    }
    let mut runs = 0;
    while searches.iter().any(|search| search.step != Step::Done) {
        if runs >= limit {
            let open: Vec<String> = searches
                .iter()
                .map(|search| format!("{:.4} to {:.4} ps", search.bracket.fail, search.bracket.pass))
                .collect();
            bail!("no result within {limit} runs; the brackets stand at {}", open.join(" and "));
        }
        let separations: [f64; N] = std::array::from_fn(|index| searches[index].next());
        let verdicts = run(separations)?;
        runs += 1;
        for (index, search) in searches.iter_mut().enumerate() {
            if search.step != Step::Done {
                search.take(verdicts[index]).map_err(|error| error.context(format!("edge {}", index + 1)))?;
            }
        }
    }
    Ok(Bisected { brackets: std::array::from_fn(|index| searches[index].bracket), runs })
}

#[cfg(test)]
mod tests {
    use super::*;

    const WIDE: Limits = Limits { lowest: -150.0, highest: 225.0 };

    // passes from `edge` up
    fn rule(edges: [f64; 2]) -> impl FnMut([f64; 2]) -> Result<[bool; 2]> {
        move |separations| Ok([separations[0] >= edges[0], separations[1] >= edges[1]])
    }

    #[test]
    fn converges_from_above_and_below() {
        // first bracket of a setup point, then a start on either side of the edge
        for start in [Bracket { fail: -75.0, pass: 150.0 }, Bracket { fail: 12.0, pass: 16.0 }, Bracket { fail: 3.0, pass: 7.0 }]
        {
            let edges = [10.1234, -4.56];
            let found = bisect([start, start], [WIDE, WIDE], RUN_LIMIT, rule(edges)).unwrap();
            for (bracket, edge) in found.brackets.iter().zip(edges) {
                assert!(bracket.pass >= edge && bracket.pass - edge < RESOLUTION_PS, "{bracket:?} {edge} from {start:?}");
                assert!(bracket.fail < edge && bracket.pass - bracket.fail < RESOLUTION_PS, "{bracket:?}");
            }
        }
    }

    #[test]
    fn both_ends_are_checked_first() {
        let mut asked = Vec::new();
        let start = Bracket { fail: 8.0, pass: 12.0 };
        bisect([start, start], [WIDE, WIDE], RUN_LIMIT, |separations| {
            asked.push(separations);
            Ok([separations[0] >= 10.05, separations[1] >= 9.95])
        })
        .unwrap();
        assert_eq!(asked[0], [12.0, 12.0]);
        assert_eq!(asked[1], [8.0, 8.0]);
        assert_eq!(asked[2], [10.0, 10.0]);

        // 4 ps halved six times is 0.0625 ps, under the resolution
        assert_eq!(asked.len(), 2 + 6);
    }

    #[test]
    fn a_wrong_bracket_is_widened_by_doubling() {
        let mut asked = Vec::new();
        let start = Bracket { fail: 8.0, pass: 12.0 };
        let found = bisect([start, start], [WIDE, WIDE], RUN_LIMIT, |separations| {
            asked.push(separations);
            Ok([separations[0] >= 30.0, separations[1] >= -1.0])
        })
        .unwrap();

        // edge 1 passes nowhere in the bracket: 12 fails, then 20 and 36; edge 2 passes at 8: 0 and -16
        let first: Vec<f64> = asked.iter().map(|pair| pair[0]).collect();
        let second: Vec<f64> = asked.iter().map(|pair| pair[1]).collect();
        assert_eq!(first[..3], [12.0, 20.0, 36.0]);
        assert_eq!(second[..3], [12.0, 8.0, 0.0]);
        assert!(second[3] == -16.0, "{second:?}");
        assert!((found.brackets[0].pass - 30.0).abs() < RESOLUTION_PS);
        assert!((found.brackets[1].pass + 1.0).abs() < RESOLUTION_PS);
    }

    #[test]
    fn a_bracket_stops_at_its_limit() {
        let limits = Limits { lowest: -10.0, highest: 20.0 };
        let start = Bracket { fail: 8.0, pass: 12.0 };
        let error = bisect([start, start], [limits, limits], RUN_LIMIT, rule([25.0, 0.0])).unwrap_err();
        assert!(format!("{error:#}").contains("edge 1: no run passes up to the limit of 20 ps"), "{error:#}");
        let error = bisect([start, start], [limits, limits], RUN_LIMIT, rule([0.0, -12.0])).unwrap_err();
        assert!(format!("{error:#}").contains("edge 2: no run fails down to the limit of -10 ps"), "{error:#}");
    }

    #[test]
    fn the_run_count_is_limited() {
        let start = Bracket { fail: -75.0, pass: 150.0 };

        // 225 ps needs 12 halvings, so 14 runs
        let found = bisect([start, start], [WIDE, WIDE], 14, rule([1.0, 2.0])).unwrap();
        assert_eq!(found.runs, 14);
        let error = bisect([start, start], [WIDE, WIDE], 13, rule([1.0, 2.0])).unwrap_err();
        assert!(format!("{error:#}").contains("no result within 13 runs"), "{error:#}");
    }

    #[test]
    fn a_run_that_cannot_finish_is_no_failing_separation() {
        let start = Bracket { fail: 8.0, pass: 12.0 };
        let mut count = 0;
        let error = bisect([start, start], [WIDE, WIDE], RUN_LIMIT, |separations| {
            count += 1;
            if count == 3 {
                bail!("timestep too small at every rung");
            }
            Ok([separations[0] >= 10.0, separations[1] >= 10.0])
        })
        .unwrap_err();
        assert_eq!(count, 3);
        assert!(format!("{error:#}").contains("timestep too small"), "{error:#}");
    }

    #[test]
    fn a_finished_edge_waits_at_its_passing_end() {
        let mut asked = Vec::new();
        let found = bisect(
            [Bracket { fail: 9.0, pass: 9.15 }, Bracket { fail: -75.0, pass: 150.0 }],
            [WIDE, WIDE],
            RUN_LIMIT,
            |separations| {
                asked.push(separations);
                Ok([separations[0] >= 9.1, separations[1] >= 40.0])
            },
        )
        .unwrap();
        assert!(asked[3..].iter().all(|pair| pair[0] == found.brackets[0].pass), "{asked:?}");
        assert!((found.brackets[0].pass - 9.1).abs() < RESOLUTION_PS);
    }

    #[test]
    fn a_single_search_converges() {
        let start = Bracket { fail: -75.0, pass: 150.0 };
        let found = bisect([start], [WIDE], RUN_LIMIT, |[separation]| Ok([separation >= -3.21])).unwrap();
        assert!(found.brackets[0].pass >= -3.21 && found.brackets[0].pass + 3.21 < RESOLUTION_PS, "{found:?}");
        assert_eq!(found.runs, 14);
    }

    #[test]
    fn bad_brackets_fail() {
        let reversed = Bracket { fail: 12.0, pass: 8.0 };
        assert!(bisect([reversed, reversed], [WIDE, WIDE], RUN_LIMIT, rule([0.0, 0.0])).is_err());
        let outside = Bracket { fail: -200.0, pass: 8.0 };
        assert!(bisect([outside, outside], [WIDE, WIDE], RUN_LIMIT, rule([0.0, 0.0])).is_err());
        let inside = Bracket { fail: 8.0, pass: 12.0 };
        let empty = Limits { lowest: 5.0, highest: 5.0 };
        assert!(bisect([inside, inside], [empty, empty], RUN_LIMIT, rule([0.0, 0.0])).is_err());
    }

    #[test]
    fn start_brackets_are_kept_within_the_limits() {
        let limits = Limits { lowest: -150.0, highest: 225.0 };
        assert_eq!(Bracket { fail: 220.0, pass: 224.0 }.within(limits), Bracket { fail: 220.0, pass: 224.0 });
        assert_eq!(Bracket { fail: 223.0, pass: 227.0 }.within(limits), Bracket { fail: 223.0, pass: 225.0 });
        assert_eq!(Bracket { fail: 226.0, pass: 230.0 }.within(limits), Bracket { fail: 224.9, pass: 225.0 });
        assert_eq!(Bracket { fail: -160.0, pass: -156.0 }.within(limits), Bracket { fail: -150.0, pass: -149.9 });
    }
}
