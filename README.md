# aleff

aleff characterises ASAP7 sequential cells with ngspice and asks whether a logical-effort description holds across corners: one tau per corner, with g and p of each clock-to-output arc fixed. It drives libngspice through its own FFI, fits `tau(g·h + p)` plus slew terms to each arc, and writes per corner a parameter file and a Liberty library that OpenSTA and Yosys read.

The corners are those of the locked limits (`signoff/aleff.limits.toml`): tt, ff and ss as shipped, and tt at 0.60 V, 0.80 V, -40 C and 125 C. The cells are INVx1 and INVx4 (the calibration inverters), the flip-flops DFFHQNx1 and DFFHQNx3, the latches DHLx2 and DLLx1, the clock gate ICGx2 and the scan flip-flop SDFHx2.

## Commands

| Command | What it does |
|---|---|
| `make` | builds aleff, characterises every cell at every corner, fits the model and writes `build/params/<corner>.toml` and `build/lib/<corner>/aleff_<corner>.lib` |
| `make constraints` | setup and hold of every constrained pin at every corner by bisection, with their tables in the parameter files and the Liberty; it runs after `make` |
| `make path` | the timed path: the shift register of `designs/shift_register` mapped by Yosys onto each corner's Liberty, timed by OpenSTA and simulated at transistor level in ngspice, at every corner |
| `make mismatch` | the mismatch Monte Carlo: 200 samples of DFFHQNx1 and of ICGx2 at tt, seed 1, each sample in session and as a batch deck |
| `make check` | `cargo test`, `make`, `make` again with nothing changed (it fails if a point would be simulated), `aleff playback`, `aleff constraints` on DFFHQNx1 at tt and ss with the batch check of its tt values, `aleff path`, `aleff mismatch` with 50 samples a cell (the low end of the 50 to 200 the users asked for), `signoff run signoff/aleff.toml` and `aleff report`, printing the CPU time of every step and the pending list |
| `make report` | the study's report, `reports/summary.md` and its SVG plots, from the parameter files, playback's comparison and signoff's report of the last `make check` |
| `make samples` | copies `build/lib/tt/aleff_tt.lib` and `build/params/tt.toml` (taken after playback and constraints) to `samples/`, where signoff's rebuilt check compares them with every new build |
| `make bench` | one worker through 50 DFFHQNx1 points at tt, printing its resident memory at the 10th and 50th point and the CPU seconds per point, then our fit set against a full 7 by 7 grid of batch decks for DFFHQNx1 and SDFHx2 at tt, in CPU time and error; it needs the parameter file of `make` |
| `.ci/run` | what CI runs: checks the tools, installs the Debian packages it uses, builds with `cargo build --release --locked` and runs `make check` |

`aleff` itself takes `characterise`, `fit`, `liberty`, `playback`, `constraints`, `path`, `mismatch`, `report`, `bench` and `pending`. The first four take `--corner` and `--cell` to narrow them, and `characterise` and `playback` take `--jobs N` for the number of worker processes (default: the available cores). `aleff playback --points FILE` adds (slew, load) points per arc to the unseen set, `aleff bench --points N` sets the bench's count of points, and `aleff characterise --cached-only` fails before simulating anything when a job cannot be served whole from the result cache. `aleff constraints` takes `--corner`, `--cell` and `--jobs N`, or `--only CELL/PIN/CORNER` (repeatable) for single pins at single corners. `aleff path` takes `--corner` (repeatable, default all) and `--jobs N`. `aleff mismatch` needs `--cell` (repeatable), one `--corner`, `--samples N` and `--seed S`, and takes `--slew PS` and `--load FF` for its point and `--jobs N`. `aleff help` lists the commands, and `aleff help COMMAND` prints what one of them does. A command takes only the options and arguments its help lists, besides `--help`, and fails on any other, naming it, before it does anything. Each command is one file under `src/command/`, with its help text.

## What the project needs

| Tool | Used for |
|---|---|
| ngspice 45 with libngspice (pkg-config `ngspice`) | every simulation, through `src/ngspice` |
| the ASAP7 kit in `$PDK_ROOT/asap7` | cell netlists, BSIM-CMG cards and the OSDI model |
| OpenROAD flow scripts in `$FLOW_HOME` | the kit's Liberty headers (units, thresholds, templates) and the cells' LEF sizes |
| Yosys and OpenSTA (`sta`) | the timed path's mapping and timing, and reading the written libraries in the tests |
| `signoff` | the project's sign-off: it simulates the written libraries again and judges them |
| Rust (cargo, through `/root/.rustup`) | the build; crates from crates.io as locked in `Cargo.lock` |
| Debian `time` and `pkg-config` | per-step CPU time and the libngspice link; `.ci/run` installs them |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/aleff.toml` is signed off. `SIGNOFF OPEN` means that everything which failed stands on `signoff/pending`, which CI prints. No release is cut while that list holds a row. `aleff pending` fails when a row of signoff's arcs or reference check, or of our own playback, stands on the list, unless it is a signoff item whose own runs cannot finish, whose reason starts with `tool:`.

Every package named for the project is served by the registries here, so no substitute was needed. The mismatch draws use `rand_chacha` 0.10 (ChaCha8Rng) and `rand_distr` 0.6 (StandardNormal) from crates.io, and the report's plots `plotters` 0.3 with its SVG backend alone, so no font library is needed.

## Method

Each job is one cell at one corner and runs in its own `aleff worker` process with one libngspice session and its own folder under `build/run/`. The session loads the OSDI BSIM-CMG model, sets one thread, loads the deck once and then sweeps its points. Each point sends `reset`, the save list, `alter` lines for the load and the input ramps, the retry rung's option line and `tran`. Delays and slews are measured in Rust from the copied vectors at the kit header's thresholds (50 % for delay, 10 and 90 % for slew).

Every measured edge follows a full clock cycle that writes the opposite value, and the edges are spaced by a settle estimate for the point. A latch is measured from clock to Q at its opening edge (CLK rising for DHLx2, falling for DLLx1). Its data moves only while it is closed, in the middle of a gap of one settle time between the end of the closing ramp and the next opening. D to Q is measured with the clock held at the enabling level, the data ramp swept like an inverter's input. A measurement fails, and never returns a number, when the output has not settled within 1 % of its rail before the next edge, crosses its threshold twice, or never switches. The start-rail check is made where the input ramp begins. At the 50 % crossing of the input itself a slow ramp into a light load has already moved the output (INVx1 at tt, 80 ps and 0.72 fF, is at 0.6885 V of 0.70 V there), so a check at that instant would reject correct points.

ICGx2 and SDFHx2 are driven through a sequence of clock cycles, each of which sets the side pins (ENA and SE, or SE, D and SI) to one state with PWL sources (`decks/sequence.sp`). The clock is high and low for one settle time each, and side pins move as soon as the clock ramp before them has ended, which leaves the rest of the phase for the cell to settle. The clock gate's first cycle is enabled and not measured, so its latch holds 1 from power-up. Then each enabled state (ENA, SE) = (0, 1), (1, 0) and (1, 1) gives one GCLK rise and one fall, and a last cycle, enabled at its rise, drops ENA and SE once the rising clock ramp has ended, so its fall is measured with the latch holding 1 while disabled (Design review, DR-24 and DR-26). No change in a low phase disables the gate, so the latch never moves inside a measured fall. The scan flip-flop's first edge stores 0, then the four states of (SE, D, SI) that store 1 and the four that store 0 alternate, so every measured QN edge follows a cycle that wrote the opposite value. A side ramp lasts ten maximum steps or 25 ps, whichever is longer, plus 0.3 steps, and starts 0.3 steps after the clock corner before it, because SDFHx2 stopped with a timestep too small in the middle of 25 ps side ramps at the 5 ps step (DR-30). The states come from the cell file: `next_state` of the ff group for SDFHx2, and for ICGx2 the latch's `data_in`, whose true states enable the gate.

A cell file can add solver settings to every deck of the cell. SDFHx2 runs with `abstol=1e-10`, which made its runs 3.4 times faster at tt and 6.3 times at ss and moved no delay by more than 0.030 ps or slew by more than 0.113 ps (Solver settings, in `doc/`).

The capacitance of an input pin is the charge its source delivers over one transition divided by vdd. The pin is ramped with a 20 ps slew while the other inputs are held low, and each output carries 1 fF. The cell's first stage is still switching when the ramp ends and the pin goes on drawing charge, so the integral starts with the ramp and ends where the source's current has settled. That is the first time after the ramp's end from which the current's magnitude stays at or below 1 % of its peak in the window until the window's hard end. Each window's hard end is one settle time after its ramp starts, so the rising window ends where the falling ramp starts and the falling one just before the run stops. A current still above 1 % at the hard end fails the point, and so does one that settles only in the last quarter of the window. On INVx1 A, DFFHQNx1 CLK and D and DHLx2 CLK at tt, 0.2 % of the peak in place of 1 % moves the capacitance by at most 0.48 % (DFFHQNx1 D falling). The ramp alone gave 12 to 18 % less on INVx1 A and the clock pins.

The maximum step of a point is its settle time over 300, between 1 and 5 ps. A failed run climbs a fixed ladder, and each rung keeps the changes of the rungs below it: the stop time and the data edges moved 0.37 ps later, then a quarter of the maximum step, then `method=gear`. Each rung's option goes after `reset`, and an arc that needs a rung is swept again whole at that rung. In a quiet stretch ngspice steps at exactly the maximum step from the last breakpoint, and when a later breakpoint lands on that lattice the run can stop with a timestep too small there. Moving the data edges against the clock takes them off the lattice, while moving every edge together would move the lattice with them. At a 9.5 ps step DHLx2 also failed in the middle of a 25 ps data ramp (tt, 5 ps, 92.16 fF) and passed at 5 ps, hence the cap. Both are findings of the ladder's review (Design review, DR-18 and DR-19). In the CI run on a clean clone at commit a206d56 (2026-12-22) every arc of `make` ran at rung 0, where before the cap the cells with doubled loads needed the quarter step at most corners. In its playback, DHLx2 clock to Q at ss failed at rung 0 exactly at a data edge (56.6 ps, 65.2 fF) and passed at rung 1, and DHLx2 D to Q at tt, ff, tt_0p80v and tt_m40c failed at the 5 ps step inside the swept data ramp (10 ps, 65.2 fF) and passed at the quarter step.

A whole sweep run again at a smaller step can break a point that passed below it (Design review, DR-19). At rungs 2 and 3 a point that fails with a timestep too small at a breakpoint is therefore run again, up to three times within its rung, with its data edges and the stop time moved a further 0.06, 0.12 and 0.18 ps. The clock edges, the windows and the solver settings stay, so a table still holds one setting. The four placements lie within 0.18 ps, less than the smallest quarter step of 0.25 ps, so no lattice can hold two of them. A failure counts as at a breakpoint when the time on ngspice's `Timestep too small` line matches, to its six printed digits, a corner of one of the point's sources or the stop time. Every other failure climbs the ladder as before, such as a timestep too small inside a ramp, a run halted on its count of time points or a failed measurement. Each point records its retries, and each arc edge in the parameter file counts its fit points that needed one (`retried_points`) and, once playback has run, its unseen points (`retried_unseen_points`).

Two placements that fail at rungs 2 and 3 without a retry pass on their first retry. These are DFFHQNx3 at tt_0p60v, 56.396 ps and 65.2 fF, whose data edge at 5016.37 ps lies on the 1.25 ps lattice, and DHLx2 at ss, 56.6 ps and 5.75 fF, whose third clock opening at 3369.5 ps lies on the 0.66 ps lattice (`retry_clears_a_flop_breakpoint_failure` and `retry_clears_a_latch_breakpoint_failure` in `tests/spice.rs`). On DFFHQNx3 at 56.6 ps and 65.2 fF, which passes at rung 2 on its first run, the three moves changed delays and slews by at most 4.7e-8 relative (`retry_move_keeps_the_measured_values` in `tests/retry_move.rs`). `aleff characterise`, `aleff fit` and `aleff playback` over all seven corners at commit 80a48bf (2026-12-22) retried no point. Every arc of the fit set ran at rung 0, and playback climbed on the same five jobs as the CI run above, four of them to rung 2, where no point failed at a breakpoint. Below rung 2 a breakpoint failure still climbs. Rung 1 makes the same kind of move at the same step, and the only breakpoint failure below rung 2 in that run (DHLx2 clock to Q at ss, 20769 ps) cost 6 runs beyond the job's 9 points, where a retry that passed would have cost 1.

A run is halted once it has accepted twice as many time points as its stop time over its maximum step. Every command that runs jobs prints the largest ratio of accepted time points to that figure over its points, served ones included, and the point that gave it. In `make` at commit 56717f8 (2026-12-22), over every cell at every corner, it was 1.102 (ICGx2 at tt_0p80v, 80 ps, 23.04 fF), and in its playback 1.097 (ICGx2 at ff, 56.6 ps, 16.3 fF), so a point that stalls is stopped within about twice its normal length.

The parent reads and checks every corner's kit inputs (model cards, cell netlists, Liberty headers) before it writes anything under `build/`, so a missing kit file leaves the build folder as it was. While jobs run it prints a progress line of jobs done, with the slowest running job's point and ngspice's percentage of its analysis, when a job ends and at most every 10 s otherwise. Before each point a worker records the point in `point.json` in its run folder, so that a worker that dies, even by a signal, fails its job with the cell, corner, point and the last line ngspice printed.

A table without `when` must hold the slowest side state at every point. Each measured edge records the side state it ran in (such as `D=1`), and the fit, playback and so the Liberty take, per point and output edge, the slowest of the states simulated there, the first one measured on a tie. On DFFHQNx1, DFFHQNx3 and the latches each output edge comes from exactly one state (D = 1 stores the one, D = 0 the zero, and D to Q runs with the latch enabled). SDFHx2 has four states per edge, and ICGx2 three for the rise and four for the fall. The slew of a point is that of the state with the slowest delay, because that is the state a table without `when` stands for. At 320 ps from 5.76 fF up the enabled ICGx2 states fall later than the held 1 but with a larger slew (DR-28). A point's record must hold one edge for each window of its plan, so a state that went missing, from the cache or anywhere else, fails its job.

DFFHQNx3, DHLx2, ICGx2 and SDFHx2 drive twice the loads of the x1 grid. Their cell files set `load_scale = 2`, which doubles the fit and unseen loads and the template's `index_2`, so their tables run from 1.44 to 92.16 fF and carry that `index_2` themselves.

Entries of `aleff playback --points FILE` name a cell and its related and output pins exactly as the cell files spell them. An entry that matches no arc of the cells being run fails playback before anything is simulated.

tau is fitted per corner from INVx1 and INVx4 together on their 5 and 20 ps rows, with g = 1 and their own p. Each output edge of a flip-flop or latch arc is fitted on the 4 by 4 fit set with

    delay = tau(g·h + p) + a·s + b·sqrt(tau·s) + c·tau·sqrt(h),   h = C / Cin(related pin)

where Cin is that of the related pin's driving edge (CLK for the clock arcs, D for the latches' D to Q arcs). It is weighted by 1 / max(5 %, 2 ps), and the pure form `tau(g·h + p)` is fitted beside it. Output slew gets the same form with its own coefficients. We call this form `shielded`, because the cell's internal stages keep the input ramp away from its output stage.

An inverter's input ramp drives its output stage directly, so its slow-input delay depends on load and the shielded form misses by 4 to 6 times the bound. INVx1 and INVx4 use the `normalised` form instead, for each edge:

    delay = t·(1 + G(s / t)),   t = tau(g·h + p),   G(x) = f1·x + f2·sqrt(x) + f3·x/(1 + x) + f4·ln(1 + x)

G(0) is 0, so t is the form's value at zero input slew. Output slew has its own t and G. The six unknowns are fitted together on the 4 by 4 fit set with the same weights, by Levenberg-Marquardt (at most 200 iterations) from a start that takes g and p from the line through the 5 and 20 ps rows and then f1 to f4 with that line held. That start alone misses the unseen points by up to 3.03 times the bound, because at small loads the 20 ps row is far from a step input. The fitted t is not the inverter's step-input delay either (Design review, DR-15 and DR-16), so the inverters' g and p are fit values of their form. They do not enter tau, which still comes from the calibration above.

Each cell file names the form of its arcs (`form = "normalised"` on the inverters' arc, `shielded` by default). Every arc edge in the parameter file carries its form's name and coefficients, and a list `beside` of the other fits: the pure form, and for an inverter also the shielded form and the start of the normalised fit. `aleff playback` writes the worst unseen error of each, and prints them under every inverter edge. A parameter file with an unknown form, or a form with a coefficient missing or extra, fails to read and names the arc. Playback, the Liberty tables and their refinement all evaluate a model through `fit::Model::evaluate`.

`aleff playback` simulates the unseen points afresh and fails when any arc written to a library misses max(5 %, 2 ps). A cell whose arcs miss is left out of that corner's library and stands on `signoff/pending` with its measured error, as `aleff:liberty:CELL/CORNER/present`. A single arc is left out the same way under the key `arc:CELL/CORNER/RELATED-OUTPUT` (for example `arc:DHLx2_ASAP7_75t_R/ss/D-Q`), and the Liberty writer then drops its timing group. A listed cell or arc that passes every unseen point fails playback, so that its row is removed.

## Setup and hold

`aleff constraints` finds setup and hold by bisection. Each cell file names its constrained pins in `[[constraint]]` tables, with the clock pin, the timing types and, where the pin is judged in one side state, its `when`:

| Cell | Pin | Timing types | Side pins held |
|---|---|---|---|
| DFFHQNx1, DFFHQNx3, DLLx1 | D | `setup_rising`, `hold_rising` | none |
| DHLx2 | D | `setup_falling`, `hold_falling` | none |
| ICGx2 | ENA | `setup_rising`, `hold_rising` | SE low (`when : "!SE"`) |
| ICGx2 | SE | `setup_rising`, `hold_rising` | ENA low (`when : "!ENA"`) |
| SDFHx2 | D | `setup_rising`, `hold_rising` | SE low, SI low (`when : "!SE"`) |
| SDFHx2 | SI | `setup_rising`, `hold_rising` | SE high, D low (`when : "SE"`) |
| SDFHx2 | SE | `setup_rising`, `hold_rising` | D low and SI high, then D high and SI low |

The cell file is checked against the cell's own functions. The timing types must be at the clock edge that closes the cell (the flip-flop's `clocked_on`, the end of the latch's `enable`), the `when` and state pins must be side inputs of the cell, and in each state the pin must decide the stored value. A job is one timing type of one pin (in one state) at one corner. Its points are data slew by clock slew, the 4 by 4 fit set of 5, 20, 80 and 320 ps on both axes and then four unseen points (28 by 226, 226 by 28, 14 by 56.6 and 113 by 113 ps), run one after the other in one session at the cell's smallest load (0.72 fF, 1.44 fF for the cells with `load_scale = 2`). SDFHx2's runs carry its cell file's `abstol=1e-10` (Design review, DR-32).

Each run (`decks/constraint.sp`) tests one data edge and starts from ngspice's DC operating point, with the supply at vdd, the clock in its open phase (the level before the closing edge), the constrained pin at its level at the start and the side pins at their levels. Every internal node has then settled to those levels, as on a chip where the inputs keep their values for many cycles. The first closing edge stores a value, the clock opens again, and the second closing edge is the test edge. The first edge always stores the value opposite to the one the test edge means to leave. For setup the pin holds its old level from the operating point until its data edge, so the first edge stores the old level. For hold the pin holds its new level from the operating point through the first closing edge, which stores it, and takes its old level one settle time after that edge (the reference run's separation, which the cell is known to hold). This is a shift register's hold, where the pin changed in the cycle before, and it asks more hold than a pin held at its old level since the operating point (see below). The two data edges need the pin at opposite levels from the operating point, so each has runs of its own, and a job bisects every point of the rising edge and then every point of the falling edge. The separation is taken between the 50 % points (setup: clock less data, hold: data less clock), so a larger value is nearer passing for both. A flip-flop and the clock gate are clocked with a period of three settle times, half of it in each phase. A latch gets five settle times, open and closed for half of it each, so that its output has settled from the opening edge before the earliest data edge and the latest data edge has settled before the latch opens again.

A short transient finds each edge's operating point before its first run. Where ngspice finds none, the deck takes `.option rshunt=1e12 itl1=1000`, then 5e11 and then 2e11 ohm in its place, and the first that converges serves every run of that edge. The output of `aleff constraints` and each job's result name the edges that took a shunt. A `singular matrix` line fails a probe as it fails any run. In batch trials over every cell, pin level and side state the plain deck found none at tt_m40c for most of them, and elsewhere for ICGx2 with ENA and SE equal at tt, DLLx1 with D low at ss and one state of SDFHx2 each at ff and tt_125c. One of the three shunts served every one of them. A shunt does not leave the state exactly as a plain operating point would. At tt, 1e12 ohm leaves the stack node between DFFHQNx1's two D-side PMOS devices (N_M16_d) 39 mV below its plain value with D high (0.632 against 0.670 V, clock low), and at tt_m40c the same node, held from the shunted state without the shunt, moved 0.45 V within 10 ms and was still moving (our own batch decks). A review's bisection of SDFHx2 SE hold with SE falling at tt_m40c, 20 by 20 ps, gave 3.75 ps from the shunted state and 3.98 ps from a state held without the shunt. A trial on a copy of commit b5ee1cd (2026-12-24) tried 1e13 ohm before 1e12 and bisected DFFHQNx1 D and SDFHx2 SE at tt_m40c and ICGx2 ENA at tt again (3254 runs). Where 1e13 converged, the tables moved little: DFFHQNx1's setup of D falling, whose deck holds D high and where our batch decks put N_M16_d at 0.121 V with 1e13 against 0.016 V with 1e12, came out 0.19 to 0.51 ps lower over its 20 points (0.26 of max(5 %, 2 ps) at most), its holds and SDFHx2's SE tables moved by 0.08 ps at most, and ICGx2 ENA's came out the same to the last digit. DFFHQNx1's setup of D rising, whose deck still took 1e12, gave the same values to the last digit. The stand-in stays on the pending list until it reaches the held state.

Hold is bisected with a pin that changed in the cycle before, because that asks more hold than a pin held at its old level since the operating point. Batch bisections at tt on the bench of `tests/constraint_batch.rs` as of commit 4513901 (2026-12-24) found so in every case tried, and where in the cycle the pin moved made no difference at the bisection's 0.1 ps resolution. For a flip-flop the held pin needed its slave preset to the other value with `.ic`, since no clock edge stores it.

| Cell | Data edge | Data by clock slew | Held since the operating point | Moved one settle time after the edge before | Moved 20 ps after it |
|---|---|---|---|---|---|
| DFFHQNx1 | D fall | 150 by 180 ps | 31.894 ps | 33.331 ps | 33.331 ps |
| DFFHQNx1 | D rise | 20 by 20 ps | -5.475 ps | -4.541 ps | -4.541 ps |
| DFFHQNx1 | D fall | 320 by 320 ps | 41.517 ps | 43.263 ps | 43.263 ps |
| ICGx2, SE low | ENA rise | 7 by 40 ps | -39.868 ps | -38.275 ps | -38.275 ps |
| DHLx2 | D rise | 20 by 20 ps | 1.666 ps | 2.051 ps | 2.051 ps |
| DHLx2 | D fall | 150 by 180 ps | -18.681 ps | -18.362 ps | -18.362 ps |

Setup is the other way round. A held pin asks the most setup (our batch decks bisected DFFHQNx1 D rising at 60 by 250 ps to -0.47 ps from the operating point and to -1.95 ps after a 0 V start), so setup keeps it.

What passes depends on the cell:

| Cell | Intended capture | Passes when |
|---|---|---|
| flip-flop | the new value (setup) or the old one (hold) | the output switches to it, its delay from the clock is at most 1.1 times the reference, it ends within 1 % of vdd of its rail, and for hold it never comes back more than 10 % of vdd once there |
| latch, setup | the new value | Q switches to it with its delay from the data edge at most 1.1 times the transparent reference, ends within 1 % of its rail before the latch opens again, and never comes back more than 10 % of vdd once there |
| latch, hold | the value held at the close | Q never moves more than 10 % of vdd from it until the latch opens again, and ends within 1 % of it |
| clock gate, enabled | GCLK pulses | GCLK rises with its delay from the clock at most 1.1 times the reference, is within 1 % of vdd when the clock starts to fall, and never comes back more than 10 % of vdd once there |
| clock gate, disabled | GCLK stays low | GCLK stays within 10 % of vdd of ground from the clock's rise to the start of its next rise, and ends within 1 % of it |

The reference of a point is a run with the data edge one settle time away on the passing side, and it must pass on its own. An output that does not start at its rail, or a trigger edge that never comes, is an error of the run and fails the job, never a failing separation. The disabled clock gate is judged for the whole cycle, also after the clock falls and the latch opens for the next one. At tt that low phase held GCLK within 1.2 mV of ground at 20 ps and 0.25 mV at 320 ps when ENA was high across the opening (our own batch decks of ICGx2's hold reference).

The bisection checks the passing end of its bracket and then the failing end, widens a wrong end by doubling the bracket outward, and halves the bracket until it is narrower than 0.1 ps. The value is the passing end. The first point starts from half a settle time after the clock to one settle time before it (setup) or from one settle time before to half one after (hold). Every later point starts from the seven-term surface fitted on the points before it, plus and minus 2 ps, with fewer terms while the points so far cannot support seven. A point may take 40 runs for each data edge, its reference run included. Every run goes through the result cache and the retry ladder, so a second `aleff constraints` runs no constraint run again, only the short transients that find each edge's operating point. In these runs no rung moves an edge, because that would move the separation being bisected (Design review, DR-34). The maximum step is scaled instead, by 0.97 from rung 1 up and by 0.94, 0.91 and 0.88 on the breakpoint retries. It is also at least 2.5 ps, where the sweep's rule would give 1 ps at small slews: a setup run at tt in batch ngspice took 2.43 CPU s at 1 ps and 0.63 s at 2.5 ps, and its delays moved by 0.015 and 0.024 ps.

Each table (timing type by data edge) is fitted on its 16 fit points with

    value = k1 + k2·c + k3·sqrt(p) + k4·sqrt(p·c) + k5·ln(p) + k6·ln(p)·ln(c) + k7·c·ln(c)

where p is the data slew and c the clock slew in ps, weighted by 1 / max(5 %, 2 ps). A rank-deficient fit fails. SDFHx2's SE is bisected in both of its states, and each state is fitted on its own bisections. Its table holds the larger of the two surfaces at every point, because the two states cross (at tt the hold of the rising SE edge is larger storing a 1 at slow data and larger storing a 0 at slow clocks), and a single surface through the larger bisections would have to follow that kink. The table is judged at the four unseen points against max(5 %, 2 ps), both as the fitted surface and as the bilinear lookup of the written table. The parameter file holds each table with its form, coefficients (a state's name and coefficients for each further state), fit and unseen values, worst ratios, run count and highest rung. The Liberty gets one `timing ()` group per timing type on the constrained pin, with `related_pin : "CLK"`, the entry's `when` with the matching `sdf_cond` (`when : "!SE"` goes with `sdf_cond : "SE == 1'b0"`), and `rise_constraint` and `fall_constraint` on `constraint_template_7x7`, valued from the surface at the template's points. A table that misses its unseen points is left out of the Liberty and fails the run unless `signoff/pending` lists it as `constraint:CELL/CORNER/PIN/TIMING_TYPE/EDGE`.

`aleff fit` writes the parameter file afresh, so `make constraints` runs after `make`, and `make check` runs `aleff constraints` after playback on its fixed sample, DFFHQNx1 D at tt and ss and ICGx2 ENA at tt (`--only CELL/PIN/CORNER`, Design review, DR-32). Then `tests/constraint_batch.rs` bisects values at tt in batch ngspice decks measured with ngspice's own `meas`, with code of its own and each deck starting from its operating point with the pin's history as in the session. At 20 by 20 ps, one setup (rise_constraint) and one hold (fall_constraint) of DFFHQNx1 and the setup of ICGx2 ENA are held against CI's own parameter file, and the setup of DHLx2 D against the committed excerpt `tests/cases/constraint/params_tt_DHLx2.toml` of the full run's tt file, each within 0.2 ps of the in-session bisection. At 60 by 250 ps, between the grid's rows and columns, `held_pin_setups_match_the_liberty` holds DFFHQNx1 D's rising setup and ICGx2 ENA's falling setup (SE low) as the written Liberty gives them by bilinear lookup against max(5 %, 2 ps) of its own bisections. At 150 by 180 ps (DFFHQNx1 D's falling hold) and 7 by 40 ps (ICGx2 ENA's rising hold, SE low), `changed_pin_holds_match_the_liberty` does the same for hold with the pin moved to its old level 20 ps after the clock edge before the test, where the session moves it one settle time after that edge.

## Mismatch

`aleff mismatch` varies PHIG, the BSIM-CMG gate work function that sets each card's threshold, per instance. Netlist prep gives every transistor of the cell its own copy of its model card (`nmos_rvt_nm0`, `pmos_rvt_nm12` and so on, 24 copies for DFFHQNx1 and 28 for ICGx2), and a sample sets each copy's PHIG to gauss(nom, 0.05, 3) = nom + nom · 0.05 / 3 · z, the form of section B.1.1 of the clock-mesh thesis appendix (Monte Carlo Simulation in NGSPICE, Appendix B). The z values come from `StandardNormal` on one `ChaCha8Rng` seeded once with the `--seed` number, sample after sample and copy after copy in netlist order. ngspice's own generator is never called. Every draw of a run is written to `build/mismatch/<cell>/draws.csv`, with z and PHIG in Rust's shortest exact form, before anything is simulated.

The samples of a cell are split over the workers, each of which loads the cell's deck once. For each sample the session sends `reset`, the save list, the point's `alter` lines (load and input ramps), one `altermod @<copy>[phig] = <value>` a copy and then `tran`, and measures every edge of the cell's arc from that run. The order matters. A `reset` drops every earlier `altermod` on the OSDI cards without a message, and it undoes the alters as well, so any other order measures the nominal cell or the deck's own 1 fF load (Design review, DR-20 and DR-23). The stimulus is the one characterisation uses, so every measured edge follows a cycle that wrote the opposite value, but the edges lie two settle estimates apart, because a drawn sample can be far slower than the nominal cell (DR-22). A sample whose measurement fails runs once more with its window doubled, and it is counted. One that fails again is a functional failure. It is named in the output with its draws and counted, and it is left out of the mean and sigma, never dropped or given a value.

Every sample is then written as a standalone deck (`build/mismatch/<cell>/batch/sample_NNN/`) with its PHIG values written into its own card copies, the point's sources and load written into the source lines and one `.meas` per edge. Each deck runs in `ngspice -b`, one process a core with one thread each. Each sample's delay must agree with the session's within max(0.1 %, 0.05 ps), and each sigma within 1 %. A batch result that is missing or does not parse fails the run. Two samples whose draws are identical, or whose every delay is bitwise equal, are repeats and fail the run with both sample numbers. A tolerance would fail correct runs, because with a delay sigma near 11 ps some pair of 100 samples lands within 1 fs on one delay about one run in five (DR-3). The planted fault reseed_seconds reseeds from the clock in whole seconds, as `.option SEED=random` does on every reset in ngspice. With it the run stops on identical draws before anything is simulated.

The results go to `build/checks/mismatch.json` and a printed table per cell, arc edge and side state: samples, seed, mean and sigma from both paths, and the largest difference between the two. The run also measures the threshold shift that one sigma of PHIG gives one device of each card. The gate voltage at which |Id| reaches 100 nA with |Vds| = 0.05 V, one fin and L = 20 nm, is found for the nominal card and for a copy with PHIG one sigma higher, beside the hand value. Since the work function moves the threshold one to one, the hand value is nom · 0.05 / 3.

## Timed path

`aleff path` checks the written libraries on a design. `designs/shift_register` holds a 16-bit shift register in four banks of four DFFHQNx1, each bank clocked through its own ICGx2 with its own enable. The RTL is an inverting chain: each stage stores the complement of the one before, the serial input is stored as it arrives and the output is the last stage's QN. DFFHQNx1 has QN only, so `dfflibmap` puts an inverter on every Q, and `opt -full` folds each pair into a wire. `synth.ys` runs `synth -noabc`, `dfflibmap -liberty` and `opt -full`. There is no `abc -liberty`, because ABC refuses a library with fewer than three combinational cell classes (Design review, DR-2). `synth` runs without its own abc pass too, because on the 16 internal NOT cells ABC warns that the network is combinational. It then names the flip-flops `ff0` to `ff15` and writes the netlist as Verilog for OpenSTA and as JSON for the deck. The mapping fails on any warning or error line in Yosys's whole log, which is read without `-q` because `-q` drops the lines a pass relays from another tool. It also fails when any cell outside the corner's Liberty remains, such as a `$_NOT_` or a kit cell that our library does not hold.

Each corner runs in `build/path/<corner>/`, with a copy of the design files and of the corner's Liberty. The flip-flop whose D is the serial input launches the path and the flip-flop its QN drives captures it. `sta.tcl` reads the Liberty, the mapped netlist and `constraints.sdc` (propagated clock, 20 ps input transition on every input, 2.88 fF on the output), and reports that path once for each edge of QN, with `report_checks -unconstrained -rise_through <launch>/QN` and then `-fall_through`, each `-to <capture>/D -format full_clock_expanded` and after a line `Through: <launch>/QN rise` or `fall`. Where the library has no setup groups for DFFHQNx1, D is no check endpoint and the arrival is read from the unconstrained report (DR-4). Where it has them (CI's tt and ss), the path ends at the capturing flip-flop's setup check, and each report opens with the launching clock's lines and goes on to the required time, which is not read. The ICG sits in the clock network, so a `-through` on its pins finds no path, and the ICG shows only in the clock part of the expanded report (DR-21). The step fails unless both reports are there, each takes QN on the edge asked for, and each runs from the clock port through the ICGx2's CLK and GCLK to the launching flip-flop's CLK, then its QN and the capturing D, and through nothing else. It also fails on any warning or error line that OpenSTA prints.

The mapped netlist is then written as a transistor-level deck from the prepared kit subcircuits that characterisation uses. Every instance appears once, its nodes in the order of its `.subckt` line, with no multiplier, and the wires are ideal as in STA. The clock and the serial input come from ideal sources whose ramps give the SDC's 20 ps between the library's slew thresholds. The enables are high and the output carries the SDC's load. The clock rises three times. The serial input is low at the first rise, so QN starts high, and it changes in the middle of each low phase after that, so QN falls at the second rise and rises at the third. The clock's half period is five times the later of the two STA arrivals, at least 150 ps, and the maximum step is that half period over 300, at least 1 ps, as in characterisation. `ngspice -b` measures with six `.meas` in the one deck, at the library's delay thresholds, the arrival at the capturing D and the delay of each stage, for each QN edge. On each edge the two stage delays must add up to the arrival within 0.01 ps, and the arrival must agree with OpenSTA's within 10 % of the ngspice value, at every corner. A report or measurement missing for either edge fails the corner. Both views of both edges, each stage's input slew and load as OpenSTA reports them, the errors and each corner's worst edge go to `build/checks/path.json`.

## Result cache

`aleff characterise` keeps the result of every point in `build/cache/`, one JSON file for each SHA-256 key. The key covers the cache format version and the ngspice version that the running library reports. It also covers the rendered deck, the text and path of every file the deck includes, the bytes of `bsimcmg.osdi`, and the point's save, option, alter and tran commands with its point limit. The measurement windows with their side states, the charge windows with their settle rule, the thresholds and vdd are part of it too. Before a worker loads a circuit, it looks for the lowest rung at which every point of the job has an entry and serves the whole job from there. Otherwise each point is taken from its entry or simulated, and it is stored once it passes. A point that passed on a retry is stored under the key of that retry's commands, and a lookup takes the first of the point's retries that has an entry. A failed run is never stored. Entries are written to a temporary file and renamed, and only `<key>.json` is ever read. An entry that does not read back fails its job and names the file, which must be removed before the point is simulated again. Every command that runs jobs ends with a line such as `characterise: 966 points simulated, 0 served from the cache`. Playback and the bench never use the cache. The second `make` of `make check` runs `aleff characterise --cached-only`, which fails before simulating anything when a job cannot be served whole.

## Results

All figures in this section, except in the subsections that name a run of their own (across corners, timed path, mismatch with its CPU tables, bench), come from the CI run on a clean clone at commit 4fda305 (2026-12-22): `make`, `aleff playback` and `signoff run`. Every arc of `make` ran at rung 0 but SDFHx2 at ff, whose point at 320 ps and 92.16 fF stopped inside an SE ramp and which passed at rung 1. No point needed a retry within its rung. The worst unseen error is the largest ratio of error to max(5 %, 2 ps) at the nine unseen points, given for delay and output slew.

| Corner | tt | ff | ss | tt_0p60v | tt_0p80v | tt_m40c | tt_125c |
|---|---|---|---|---|---|---|---|
| tau (ps) | 2.2569 | 1.7112 | 3.3370 | 2.7667 | 2.0376 | 2.0654 | 2.4801 |

Pin capacitance now runs over the whole transition, which raised the clock pins by 14 to 22 % at tt (below), so tau and every g moved against the CI run at commit a206d56. The worst unseen errors of the six cells built then did not move at all. The fitted model sees Cin only through g·C/Cin, with tau as a common factor, so a new scale on h or tau goes into g and p and leaves every prediction as it was.

The flip-flops, latches and clock gate give g and p of each output edge's delay, then the worst unseen errors. DFFHQNx3, DHLx2 and SDFHx2 have small g, because their stronger output stages sit behind a clock pin of about the same capacitance as the x1 cells' (0.46 to 0.47 fF at tt), so each unit of h costs them less delay. ICGx2's clock pin is 1.62 fF, since it drives both the latch and the gating stage.


DFFHQNx1, g and p:

| Corner | CLK to QN rise | CLK to QN fall |
|---|---|---|
| tt | 0.7198, 15.946 | 0.5267, 14.813 |
| ff | 0.6700, 14.487 | 0.5394, 13.187 |
| ss | 0.7631, 16.865 | 0.4969, 16.210 |
| tt_0p60v | 0.7413, 18.159 | 0.5043, 17.243 |
| tt_0p80v | 0.7125, 14.516 | 0.5525, 13.223 |
| tt_m40c | 0.7066, 16.640 | 0.5530, 15.230 |
| tt_125c | 0.7287, 14.966 | 0.5055, 14.176 |

DFFHQNx1, worst unseen delay / slew:

| Corner | CLK to QN rise | CLK to QN fall |
|---|---|---|
| tt | 0.263 / 0.283 | 0.279 / 0.337 |
| ff | 0.204 / 0.177 | 0.266 / 0.212 |
| ss | 0.317 / 0.422 | 0.290 / 0.668 |
| tt_0p60v | 0.329 / 0.345 | 0.320 / 0.532 |
| tt_0p80v | 0.187 / 0.242 | 0.254 / 0.262 |
| tt_m40c | 0.283 / 0.259 | 0.277 / 0.304 |
| tt_125c | 0.221 / 0.302 | 0.278 / 0.353 |

DFFHQNx3, g and p:

| Corner | CLK to QN rise | CLK to QN fall |
|---|---|---|
| tt | 0.1911, 20.923 | 0.1300, 23.380 |
| ff | 0.1810, 19.785 | 0.1399, 20.729 |
| ss | 0.2036, 21.299 | 0.1192, 25.698 |
| tt_0p60v | 0.1940, 23.644 | 0.1161, 27.577 |
| tt_0p80v | 0.1986, 19.434 | 0.1467, 20.586 |
| tt_m40c | 0.1873, 22.202 | 0.1374, 24.100 |
| tt_125c | 0.2012, 19.632 | 0.1319, 22.527 |

DFFHQNx3, worst unseen delay / slew:

| Corner | CLK to QN rise | CLK to QN fall |
|---|---|---|
| tt | 0.247 / 0.256 | 0.241 / 0.191 |
| ff | 0.204 / 0.123 | 0.210 / 0.167 |
| ss | 0.237 / 0.321 | 0.227 / 0.299 |
| tt_0p60v | 0.252 / 0.276 | 0.257 / 0.324 |
| tt_0p80v | 0.201 / 0.150 | 0.189 / 0.163 |
| tt_m40c | 0.236 / 0.186 | 0.239 / 0.177 |
| tt_125c | 0.214 / 0.203 | 0.200 / 0.191 |

DHLx2, g and p:

| Corner | CLK to Q rise | CLK to Q fall | D to Q rise | D to Q fall |
|---|---|---|---|---|
| tt | 0.3902, 13.214 | 0.3087, 12.648 | 0.3795, 7.149 | 0.2789, 9.150 |
| ff | 0.3672, 12.097 | 0.3124, 11.327 | 0.3681, 6.486 | 0.2940, 7.877 |
| ss | 0.4104, 14.093 | 0.2981, 13.823 | 0.3911, 7.689 | 0.2643, 10.402 |
| tt_0p60v | 0.4027, 14.897 | 0.3034, 14.506 | 0.3834, 8.219 | 0.2669, 10.904 |
| tt_0p80v | 0.3842, 12.152 | 0.3156, 11.430 | 0.3781, 6.514 | 0.2914, 8.070 |
| tt_m40c | 0.3835, 13.582 | 0.3208, 12.936 | 0.3727, 7.348 | 0.2883, 9.195 |
| tt_125c | 0.3933, 12.628 | 0.2972, 12.193 | 0.3866, 6.960 | 0.2744, 9.161 |

DHLx2, worst unseen delay / slew:

| Corner | CLK to Q rise | CLK to Q fall | D to Q rise | D to Q fall |
|---|---|---|---|---|
| tt | 0.286 / 0.130 | 0.289 / 0.179 | 0.424 / 0.354 | 0.407 / 0.408 |
| ff | 0.177 / 0.091 | 0.206 / 0.130 | 0.340 / 0.407 | 0.391 / 0.330 |
| ss | 0.340 / 0.191 | 0.336 / 0.280 | 0.444 / 0.308 | 0.470 / 0.571 |
| tt_0p60v | 0.350 / 0.159 | 0.337 / 0.234 | 0.440 / 0.292 | 0.466 / 0.424 |
| tt_0p80v | 0.195 / 0.104 | 0.227 / 0.160 | 0.348 / 0.389 | 0.339 / 0.380 |
| tt_m40c | 0.311 / 0.107 | 0.302 / 0.172 | 0.433 / 0.346 | 0.409 / 0.368 |
| tt_125c | 0.244 / 0.140 | 0.249 / 0.243 | 0.363 / 0.388 | 0.400 / 0.522 |

DLLx1, g and p:

| Corner | CLK to Q rise | CLK to Q fall | D to Q rise | D to Q fall |
|---|---|---|---|---|
| tt | 0.7953, 8.364 | 0.6500, 14.710 | 0.9086, 5.767 | 0.7291, 7.350 |
| ff | 0.7519, 7.433 | 0.6555, 13.026 | 0.8725, 5.228 | 0.7535, 6.380 |
| ss | 0.8370, 9.455 | 0.6301, 16.401 | 0.9501, 6.348 | 0.7004, 8.455 |
| tt_0p60v | 0.8192, 9.838 | 0.6383, 16.928 | 0.9189, 6.657 | 0.7016, 8.711 |
| tt_0p80v | 0.7841, 7.678 | 0.6618, 13.357 | 0.9021, 5.316 | 0.7528, 6.582 |
| tt_m40c | 0.7832, 8.454 | 0.6727, 14.875 | 0.8826, 5.830 | 0.7478, 7.301 |
| tt_125c | 0.8038, 8.222 | 0.6283, 14.412 | 0.9359, 5.725 | 0.7172, 7.471 |

DLLx1, worst unseen delay / slew:

| Corner | CLK to Q rise | CLK to Q fall | D to Q rise | D to Q fall |
|---|---|---|---|---|
| tt | 0.325 / 0.126 | 0.283 / 0.114 | 0.374 / 0.304 | 0.384 / 0.394 |
| ff | 0.207 / 0.131 | 0.167 / 0.062 | 0.311 / 0.360 | 0.373 / 0.328 |
| ss | 0.445 / 0.187 | 0.355 / 0.203 | 0.396 / 0.248 | 0.439 / 0.594 |
| tt_0p60v | 0.450 / 0.149 | 0.388 / 0.170 | 0.422 / 0.246 | 0.464 / 0.400 |
| tt_0p80v | 0.213 / 0.117 | 0.174 / 0.086 | 0.301 / 0.344 | 0.316 / 0.361 |
| tt_m40c | 0.340 / 0.125 | 0.317 / 0.100 | 0.411 / 0.298 | 0.396 / 0.323 |
| tt_125c | 0.241 / 0.140 | 0.200 / 0.135 | 0.303 / 0.345 | 0.384 / 0.469 |

ICGx2, g and p:

| Corner | CLK to GCLK rise | CLK to GCLK fall |
|---|---|---|
| tt | 1.4148, 2.538 | 1.1928, 2.446 |
| ff | 1.3088, 2.373 | 1.1801, 2.146 |
| ss | 1.5053, 2.965 | 1.1764, 3.249 |
| tt_0p60v | 1.4856, 2.929 | 1.1875, 3.032 |
| tt_0p80v | 1.3721, 2.535 | 1.2001, 2.547 |
| tt_m40c | 1.4070, 2.461 | 1.2279, 2.251 |
| tt_125c | 1.4259, 2.634 | 1.1611, 2.721 |

ICGx2, worst unseen delay / slew:

| Corner | CLK to GCLK rise | CLK to GCLK fall |
|---|---|---|
| tt | 0.303 / 0.308 | 0.330 / 0.303 |
| ff | 0.218 / 0.415 | 0.224 / 0.328 |
| ss | 0.288 / 0.273 | 0.452 / 0.213 |
| tt_0p60v | 0.323 / 0.260 | 0.525 / 0.727 |
| tt_0p80v | 0.257 / 0.343 | 0.254 / 0.341 |
| tt_m40c | 0.293 / 0.305 | 0.358 / 0.338 |
| tt_125c | 0.322 / 0.315 | 0.354 / 0.299 |

SDFHx2, g and p:

| Corner | CLK to QN rise | CLK to QN fall |
|---|---|---|
| tt | 0.3304, 18.747 | 0.2382, 19.610 |
| ff | 0.3076, 17.289 | 0.2454, 17.241 |
| ss | 0.3506, 19.446 | 0.2234, 21.475 |
| tt_0p60v | 0.3403, 21.349 | 0.2270, 23.172 |
| tt_0p80v | 0.3301, 17.122 | 0.2528, 17.185 |
| tt_m40c | 0.3249, 19.769 | 0.2518, 20.278 |
| tt_125c | 0.3360, 17.451 | 0.2297, 18.616 |

SDFHx2, worst unseen delay / slew:

| Corner | CLK to QN rise | CLK to QN fall |
|---|---|---|
| tt | 0.260 / 0.328 | 0.284 / 0.354 |
| ff | 0.214 / 0.210 | 0.254 / 0.208 |
| ss | 0.316 / 0.484 | 0.275 / 0.571 |
| tt_0p60v | 0.322 / 0.418 | 0.287 / 0.566 |
| tt_0p80v | 0.196 / 0.295 | 0.248 / 0.243 |
| tt_m40c | 0.274 / 0.304 | 0.269 / 0.312 |
| tt_125c | 0.211 / 0.353 | 0.271 / 0.379 |

The inverters give g and p of each edge's step line, then the worst unseen delay and slew error.

| Corner | INVx1 rise g, p | delay / slew | INVx1 fall g, p | delay / slew | INVx4 rise g, p | delay / slew | INVx4 fall g, p | delay / slew |
|---|---|---|---|---|---|---|---|---|
| tt | 0.9875, 0.7259 | 0.249 / 0.222 | 0.8139, 0.6074 | 0.284 / 0.105 | 0.8520, 0.4231 | 0.301 / 0.190 | 0.6912, 0.3484 | 0.289 / 0.095 |
| ff | 0.9400, 0.6140 | 0.250 / 0.080 | 0.8345, 0.5492 | 0.242 / 0.083 | 0.8783, 0.3962 | 0.195 / 0.033 | 0.7647, 0.3519 | 0.201 / 0.074 |
| ss | 1.0733, 0.8790 | 0.242 / 0.423 | 0.8290, 0.6920 | 0.231 / 0.266 | 0.8909, 0.4923 | 0.342 / 0.198 | 0.6665, 0.3710 | 0.339 / 0.237 |
| tt_0p60v | 1.0165, 0.8201 | 0.417 / 0.416 | 0.7995, 0.6538 | 0.330 / 0.282 | 0.6930, 0.3725 | 0.464 / 0.333 | 0.5537, 0.2983 | 0.360 / 0.289 |
| tt_0p80v | 1.0037, 0.7104 | 0.190 / 0.096 | 0.8554, 0.6135 | 0.211 / 0.067 | 0.9309, 0.4489 | 0.234 / 0.032 | 0.7794, 0.3850 | 0.235 / 0.110 |
| tt_m40c | 0.9297, 0.6746 | 0.326 / 0.317 | 0.8072, 0.5931 | 0.334 / 0.137 | 0.7185, 0.3510 | 0.294 / 0.248 | 0.6384, 0.3159 | 0.286 / 0.111 |
| tt_125c | 1.0524, 0.7879 | 0.176 / 0.099 | 0.8307, 0.6296 | 0.232 / 0.074 | 0.9733, 0.4926 | 0.290 / 0.130 | 0.7484, 0.3859 | 0.284 / 0.094 |

f1 to f4 of the inverters' delay at tt:

| Edge | f1 | f2 | f3 | f4 |
|---|---|---|---|---|
| INVx1 rise | -0.0103 | 0.8753 | -2.0454 | 0.8520 |
| INVx1 fall | -0.0171 | 0.9841 | -2.0361 | 0.7209 |
| INVx4 rise | -0.0249 | 1.3020 | -2.0297 | 0.4267 |
| INVx4 fall | -0.0322 | 1.4550 | -1.9714 | 0.2302 |

Beside the written fit, the same run gives these worst unseen errors over all corners and edges: the shielded form 3.89 to 4.93 (INVx1) and 5.20 to 6.18 (INVx4), and the start of the normalised fit 1.31 to 2.13 and 2.52 to 3.02. The worst unseen error over the library is 0.727, ICGx2's CLK to GCLK fall slew at tt_0p60v. Signoff's kit medians are 3.52 % at tt, 2.56 % at ff and 4.97 % at ss. Its liberty items pass 196 of 196, logic 56 of 56 and faults 3 of 3 (double_l_dffhqnx1, cin_in_pf and icg_swapped_edge, the last caught on ICGx2's fall slew at 10 ps and 1.44 fF). Its arcs items pass 667 of 668, and the one left is its own run of SDFHx2 at tt_m40c, which stops with a timestep too small and stands as a `tool:` row on the pending list, with our playback of that corner in its place.

The tau fit itself misses its own 5 and 20 ps rows by 1.31 to 1.59 times the bound in the same run, where the plan expected 0.20 to 0.32. At commit 585ba60, before the 5 ps step cap, it missed by 1.33 to 1.70, with an offset of about 4.4 ps between the two rows. Every arc still passes at every corner, so we keep the plan's calibration.

Pin capacitance at tt, before (the input ramp alone, `aleff characterise` at commit 1070355 for the first six cells and at commit 14c94ae for ICGx2 and SDFHx2) and after (the same CI run):

| Cell | Pin | Before rise / fall (fF) | After rise / fall (fF) |
|---|---|---|---|
| INVx1 | A | 0.5387 / 0.5204 | 0.6149 / 0.6146 |
| INVx4 | A | 2.2694 / 2.2367 | 2.2951 / 2.2949 |
| DFFHQNx1 | CLK | 0.4002 / 0.3893 | 0.4693 / 0.4691 |
| DFFHQNx1 | D | 0.5131 / 0.5006 | 0.5410 / 0.5397 |
| DFFHQNx3 | CLK | 0.4000 / 0.3891 | 0.4693 / 0.4691 |
| DFFHQNx3 | D | 0.5132 / 0.5007 | 0.5412 / 0.5399 |
| DHLx2 | CLK | 0.3994 / 0.3829 | 0.4666 / 0.4682 |
| DHLx2 | D | 0.4562 / 0.4245 | 0.4593 / 0.4273 |
| DLLx1 | CLK | 0.4140 / 0.3978 | 0.4702 / 0.4701 |
| DLLx1 | D | 0.4964 / 0.4845 | 0.5385 / 0.5369 |
| ICGx2 | CLK | 1.5956 / 1.5705 | 1.6209 / 1.6311 |
| ICGx2 | ENA | 0.3786 / 0.3160 | 0.4209 / 0.4202 |
| ICGx2 | SE | 0.3733 / 0.3585 | 0.4110 / 0.4123 |
| SDFHx2 | CLK | 0.3873 / 0.3766 | 0.4588 / 0.4587 |
| SDFHx2 | D | 0.4287 / 0.4556 | 0.4982 / 0.5004 |
| SDFHx2 | SE | 0.8667 / 0.8517 | 0.9703 / 0.9628 |
| SDFHx2 | SI | 0.3689 / 0.3649 | 0.3713 / 0.3773 |

### Across corners

Does one tau per corner carry g and p? `aleff report` answers from the parameter files, playback's unseen points and signoff's report of the CI run on a clean clone at commit cb14742 (2026-12-23), with no runs of its own, and `reports/summary.md` is what it wrote then, with its plots. It fits three models of each arc edge on all seven corners' fit sets at once: frozen (g, p and the slew terms of tt, tau from the inverters), joint (g and p shared, the slew terms free per corner) and own tau (as joint, with a factor of each corner on tau, 1 at tt). Each figure is the worst ratio of error to max(5 %, 2 ps) over the class's arc edges at the unseen points of the two corners named, delay then output slew, as frozen / joint / own tau.

| Class | Across temperature (-40 C, 125 C) | Across supply (0.60 V, 0.80 V) | Across process (ff, ss) |
|---|---|---|---|
| flip-flop CLK to Q | 1.74 / 0.41 / 0.30; 1.45 / 0.49 / 0.48 | 4.00 / 0.78 / 0.58; 1.76 / 1.04 / 0.87 | 3.30 / 0.69 / 0.51; 2.22 / 1.17 / 0.94 |
| latch CLK to Q | 2.67 / 0.34 / 0.34; 0.82 / 0.32 / 0.33 | 3.90 / 0.53 / 0.48; 0.68 / 0.38 / 0.27 | 3.48 / 0.56 / 0.50; 1.02 / 0.58 / 0.40 |
| latch D to Q | 2.66 / 0.45 / 0.47; 1.73 / 0.55 / 0.50 | 4.88 / 0.70 / 0.70; 1.30 / 0.66 / 0.52 | 3.91 / 0.65 / 0.67; 1.59 / 0.76 / 0.60 |
| clock gate | 2.84 / 0.54 / 0.38; 1.04 / 0.39 / 0.32 | 4.52 / 0.51 / 0.51; 1.19 / 0.80 / 0.79 | 3.12 / 0.47 / 0.40; 1.48 / 0.55 / 0.46 |
| inverter | 4.41 / 0.40 / 0.33; 2.50 / 0.48 / 0.32 | 5.49 / 0.50 / 0.46; 2.36 / 0.45 / 0.43 | 3.46 / 0.39 / 0.39; 1.76 / 0.37 / 0.38 |

For the delay of every class, g and p hold across temperature and across supply once the slew terms a, b and c are free per corner: the joint model stays within 0.78 of the bound (DFFHQNx3 CLK to QN fall at tt_0p60v), where tt's whole model with only tau moved misses by 1.7 to 5.5 times. The output slew of the flip-flops' falling QN is the one place where the joint model misses: DFFHQNx1 at ss at 1.17, SDFHx2 at ss at 1.15 and SDFHx2 at tt_0p60v at 1.04. A tau factor of the arc's own brings them to 0.92, 0.94 and 0.87. The latches' CLK to Q slew holds even frozen across temperature and supply. The own-tau factors of the delay lie between 0.809 (INVx4 fall at tt_0p60v) and 1.214 (DFFHQNx3 fall at tt_0p60v), and each corner's own g in the parameter files lies between 11 % below and 13 % above the joint value for the flip-flops (both ends DFFHQNx3 CLK to QN fall). These are the unseen points of one run; the per-edge tables, the factors and the histograms of error against playback, signoff's own runs and the kit's tables are in the summary.

### Setup and hold

These figures come from one `make constraints` at commit d4504f7 (2026-12-24), which bisected every constrained pin of all six sequential cells at all seven corners, each run from its operating point and each hold run after a changed pin. It ran 57002 runs. 51874 were simulated in it, 4073 more by an earlier `aleff constraints` on four of its pins at tt whose results the cache served, and the rest were shared within a point. It took 953.99 CPU min in 147 min 21 s on 8 workers, both high because a clean-clone CI run shared the machine for its first 86 minutes (the same work took 494.19 CPU min at commit 1990c8e, alone on the machine). Of the 280 edge decks, 44 took a shunt to find their operating point (34 at tt_m40c, 6 at tt, 2 at ss and 2 at tt_0p60v). A second `make constraints` simulated no run and took 5.08 CPU min, mostly for the operating points. Of the 252 tables, 238 pass their unseen points and go into the Liberty.

The worst unseen error of each table over max(5 %, 2 ps), the larger of the surface's and the table's. The 14 in bold miss, are left out of the Liberty and stand on the pending list with their figures:

| Cell | Pin | Table | tt | ss | ff | tt_0p60v | tt_0p80v | tt_m40c | tt_125c |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | D | hold_rising, D fall | 0.585 | 0.441 | 0.781 | 0.704 | 0.719 | 0.630 | 0.641 |
| DFFHQNx1 | D | hold_rising, D rise | 0.281 | 0.344 | 0.313 | 0.258 | 0.375 | 0.250 | 0.438 |
| DFFHQNx1 | D | setup_rising, D fall | 0.320 | 0.665 | 0.406 | 0.660 | 0.375 | 0.382 | 0.374 |
| DFFHQNx1 | D | setup_rising, D rise | 0.625 | 0.875 | 0.531 | 0.656 | 0.625 | 0.469 | 0.875 |
| DFFHQNx3 | D | hold_rising, D fall | 0.545 | 0.444 | 0.813 | 0.732 | 0.781 | 0.649 | 0.660 |
| DFFHQNx3 | D | hold_rising, D rise | 0.281 | 0.312 | 0.313 | 0.252 | 0.375 | 0.250 | 0.438 |
| DFFHQNx3 | D | setup_rising, D fall | 0.321 | 0.666 | 0.406 | 0.656 | 0.375 | 0.383 | 0.342 |
| DFFHQNx3 | D | setup_rising, D rise | 0.531 | 0.688 | 0.469 | 0.469 | 0.562 | 0.375 | 0.781 |
| DHLx2 | D | hold_falling, D fall | 0.406 | 0.437 | 0.406 | 0.437 | 0.406 | 0.344 | 0.406 |
| DHLx2 | D | hold_falling, D rise | 0.601 | 0.733 | 0.428 | 0.809 | 0.466 | 0.580 | 0.546 |
| DHLx2 | D | setup_falling, D fall | **1.219** | **2.031** | 0.563 | **2.594** | 0.656 | **1.375** | **1.062** |
| DHLx2 | D | setup_falling, D rise | 0.745 | 0.851 | 0.481 | 0.952 | 0.487 | 0.660 | 0.634 |
| DLLx1 | D | hold_rising, D fall | 0.292 | 0.566 | 0.344 | 0.605 | 0.375 | 0.363 | 0.344 |
| DLLx1 | D | hold_rising, D rise | 0.312 | 0.406 | 0.219 | 0.313 | 0.281 | 0.228 | 0.344 |
| DLLx1 | D | setup_rising, D fall | 0.399 | 0.677 | 0.281 | 0.518 | 0.281 | 0.403 | 0.362 |
| DLLx1 | D | setup_rising, D rise | 0.500 | **1.156** | 0.507 | **1.375** | 0.420 | 0.473 | 0.656 |
| ICGx2 | ENA | hold_rising, ENA fall | 0.538 | 0.621 | 0.210 | 0.509 | 0.200 | 0.522 | 0.320 |
| ICGx2 | ENA | hold_rising, ENA rise | 0.741 | 0.751 | 0.624 | 0.634 | 0.698 | 0.674 | 0.817 |
| ICGx2 | ENA | setup_rising, ENA fall | 0.584 | 0.526 | 0.500 | 0.559 | 0.531 | 0.559 | 0.500 |
| ICGx2 | ENA | setup_rising, ENA rise | 0.824 | 0.723 | 0.770 | 0.704 | 0.793 | 0.761 | 0.878 |
| ICGx2 | SE | hold_rising, SE fall | 0.378 | 0.434 | 0.141 | 0.356 | 0.188 | 0.369 | 0.248 |
| ICGx2 | SE | hold_rising, SE rise | 0.745 | 0.729 | 0.632 | 0.632 | 0.665 | 0.666 | 0.766 |
| ICGx2 | SE | setup_rising, SE fall | 0.594 | 0.378 | 0.531 | 0.670 | 0.594 | 0.625 | 0.562 |
| ICGx2 | SE | setup_rising, SE rise | 0.812 | 0.718 | 0.738 | 0.699 | 0.743 | 0.766 | 0.833 |
| SDFHx2 | D | hold_rising, D fall | 0.666 | **1.212** | 0.429 | 0.865 | 0.453 | 0.594 | 0.678 |
| SDFHx2 | D | hold_rising, D rise | 0.375 | 0.625 | 0.250 | 0.437 | 0.312 | 0.297 | 0.469 |
| SDFHx2 | D | setup_rising, D fall | 0.689 | 0.876 | 0.455 | 0.555 | 0.452 | 0.418 | 0.486 |
| SDFHx2 | D | setup_rising, D rise | 0.875 | **1.281** | 0.625 | **1.062** | 0.750 | 0.719 | 1.000 |
| SDFHx2 | SE | hold_rising, SE fall | 0.452 | 0.838 | 0.594 | 0.855 | 0.656 | 0.538 | 0.562 |
| SDFHx2 | SE | hold_rising, SE rise | 0.986 | **1.051** | 0.649 | 0.799 | 0.528 | **1.070** | 0.523 |
| SDFHx2 | SE | setup_rising, SE fall | 0.709 | 0.594 | 0.686 | 0.562 | 0.671 | 0.562 | 0.705 |
| SDFHx2 | SE | setup_rising, SE rise | 0.812 | **1.125** | 0.594 | 0.875 | 0.719 | 0.687 | 0.938 |
| SDFHx2 | SI | hold_rising, SI fall | 0.481 | 0.886 | 0.563 | 0.878 | 0.625 | 0.589 | 0.563 |
| SDFHx2 | SI | hold_rising, SI rise | 0.344 | 0.469 | 0.281 | 0.281 | 0.344 | 0.251 | 0.406 |
| SDFHx2 | SI | setup_rising, SI fall | 0.563 | 0.838 | 0.375 | 0.643 | 0.344 | 0.502 | 0.380 |
| SDFHx2 | SI | setup_rising, SI rise | 0.719 | **1.063** | 0.563 | 0.781 | 0.656 | 0.562 | 0.875 |

The bisected values at 5 by 5, 20 by 20 and 320 by 320 ps (data slew by clock slew), in ps:

| Cell | Pin | Table | tt | ss | ff |
|---|---|---|---|---|---|
| DFFHQNx1 | D | hold_rising, D fall | 11.55 / 12.25 / 43.21 | 17.66 / 18.11 / 71.88 | 7.76 / 9.47 / 29.11 |
| DFFHQNx1 | D | hold_rising, D rise | -3.88 / -4.51 / -5.12 | -5.95 / -6.68 / -8.37 | -3.00 / -3.33 / -4.10 |
| DFFHQNx1 | D | setup_rising, D fall | 2.89 / 1.33 / -14.06 | 5.84 / 4.07 / -26.86 | 2.07 / 0.55 / -5.84 |
| DFFHQNx1 | D | setup_rising, D rise | 10.53 / 10.28 / 10.52 | 17.91 / 17.17 / 18.51 | 6.74 / 6.65 / 6.39 |
| DFFHQNx3 | D | hold_rising, D fall | 11.66 / 12.46 / 45.13 | 17.81 / 18.41 / 74.83 | 8.26 / 9.76 / 30.41 |
| DFFHQNx3 | D | hold_rising, D rise | -3.66 / -4.23 / -4.68 | -5.59 / -6.26 / -7.76 | -2.78 / -3.09 / -3.90 |
| DFFHQNx3 | D | setup_rising, D fall | 2.89 / 1.48 / -13.66 | 6.18 / 4.51 / -25.90 | 2.01 / 0.55 / -5.88 |
| DFFHQNx3 | D | setup_rising, D rise | 9.59 / 9.92 / 11.44 | 16.08 / 16.08 / 19.51 | 6.41 / 6.59 / 7.03 |
| DHLx2 | D | hold_falling, D fall | -11.57 / -12.34 / -24.93 | -17.66 / -18.21 / -31.40 | -8.22 / -8.97 / -18.98 |
| DHLx2 | D | hold_falling, D rise | 1.01 / 2.04 / 15.05 | 2.73 / 3.16 / 11.17 | -0.04 / 1.46 / 16.23 |
| DHLx2 | D | setup_falling, D fall | 18.82 / 19.11 / 37.99 (left out) | 29.13 / 29.18 / 50.43 (left out) | 13.22 / 13.66 / 28.34 |
| DHLx2 | D | setup_falling, D rise | 3.83 / 2.63 / -7.34 | 4.41 / 3.78 / -0.04 | 3.50 / 1.64 / -9.73 |
| DLLx1 | D | hold_rising, D fall | 0.40 / 1.50 / 10.63 | -0.18 / 0.96 / 25.64 | 0.68 / 1.43 / 3.40 |
| DLLx1 | D | hold_rising, D rise | -6.85 / -8.08 / -16.27 | -9.86 / -11.12 / -21.58 | -4.87 / -6.19 / -12.31 |
| DLLx1 | D | setup_rising, D fall | 4.93 / 3.91 / 0.34 | 9.75 / 8.13 / -9.81 | 3.17 / 2.17 / 5.51 |
| DLLx1 | D | setup_rising, D rise | 10.69 / 12.14 / 26.20 | 16.12 / 17.18 / 36.67 (left out) | 7.84 / 9.06 / 18.88 |
| ICGx2 | ENA | hold_rising, ENA fall | -21.51 / -24.59 / -63.82 | -32.99 / -34.96 / -72.09 | -15.91 / -19.54 / -56.01 |
| ICGx2 | ENA | hold_rising, ENA rise | -29.21 / -36.62 / -117.58 | -44.27 / -51.21 / -151.04 | -21.19 / -28.19 / -84.08 |
| ICGx2 | ENA | setup_rising, ENA fall | 33.54 / 34.91 / 75.05 | 52.00 / 51.94 / 88.88 | 23.88 / 26.10 / 63.63 |
| ICGx2 | ENA | setup_rising, ENA rise | 38.43 / 44.82 / 132.53 | 60.40 / 66.42 / 169.94 | 27.17 / 33.04 / 97.73 |
| ICGx2 | SE | hold_rising, SE fall | -21.95 / -24.59 / -57.50 | -33.58 / -35.53 / -64.20 | -16.30 / -18.96 / -49.54 |
| ICGx2 | SE | hold_rising, SE rise | -29.64 / -37.26 / -121.38 | -44.86 / -52.00 / -155.18 | -21.62 / -28.85 / -88.15 |
| ICGx2 | SE | setup_rising, SE fall | 34.15 / 35.15 / 68.58 | 52.66 / 52.62 / 80.88 | 24.37 / 25.73 / 57.11 |
| ICGx2 | SE | setup_rising, SE rise | 38.87 / 45.45 / 136.30 | 61.05 / 67.16 / 174.03 | 27.50 / 33.67 / 101.76 |
| SDFHx2 | D | hold_rising, D fall | 3.42 / 4.30 / 23.82 | 4.50 / 5.18 / 41.40 (left out) | 2.11 / 3.23 / 14.47 |
| SDFHx2 | D | hold_rising, D rise | -12.34 / -12.57 / -26.79 | -18.11 / -17.82 / -33.16 | -9.43 / -9.98 / -23.10 |
| SDFHx2 | D | setup_rising, D fall | 11.85 / 10.95 / 1.25 | 19.88 / 18.65 / -5.58 | 8.33 / 7.45 / 2.84 |
| SDFHx2 | D | setup_rising, D rise | 22.01 / 20.64 / 33.13 | 35.75 / 34.09 / 46.07 (left out) | 15.53 / 14.58 / 26.48 |
| SDFHx2 | SE | hold_rising, SE fall | 7.60 / 7.31 / 28.43 | 11.06 / 10.20 / 50.27 | 4.74 / 5.40 / 16.26 |
| SDFHx2 | SE | hold_rising, SE rise | -8.66 / -8.40 / -11.98 | -13.20 / -13.21 / -16.64 (left out) | -6.90 / -6.59 / -8.32 |
| SDFHx2 | SE | setup_rising, SE fall | 37.61 / 37.48 / 68.19 | 60.59 / 59.67 / 84.60 | 26.18 / 26.77 / 55.30 |
| SDFHx2 | SE | setup_rising, SE rise | 30.19 / 29.38 / 27.95 | 47.09 / 46.19 / 42.29 (left out) | 21.57 / 21.04 / 19.37 |
| SDFHx2 | SI | hold_rising, SI fall | 6.23 / 6.45 / 28.92 | 8.83 / 8.69 / 50.75 | 3.81 / 4.97 / 16.67 |
| SDFHx2 | SI | hold_rising, SI rise | -8.83 / -9.00 / -15.54 | -13.20 / -12.92 / -20.08 | -6.41 / -6.87 / -13.47 |
| SDFHx2 | SI | setup_rising, SI fall | 8.83 / 7.93 / -3.31 | 15.62 / 14.26 / -11.79 | 6.08 / 5.30 / 1.67 |
| SDFHx2 | SI | setup_rising, SI rise | 17.07 / 15.80 / 22.22 | 28.34 / 26.60 / 33.12 (left out) | 11.63 / 10.94 / 16.93 |

A pin held since an operating point asks more setup than the earlier runs' pin, which had reached its level from a 0 V start: DFFHQNx1's D rising setup at 20 by 20 ps at tt went from 9.62 to 10.28 ps, and SDFHx2's SE rising setup from 27.13 to 29.38 ps.

The misses gather where they did before. The setup of the latches' slower data edge (DHLx2's D fall, DLLx1's D rise) bends sharply between 80 and 320 ps of clock slew at small data slews, and the seven-term surface misses even its own fit points there at most corners (1.09 to 2.22 of the bound). The scan flip-flop misses at ss and in a few tables at 0.60 V and -40 C, by 1.05 to 1.28. SDFHx2's SE rising hold shows how the written table can miss where both side states' surfaces pass. Its table holds the larger of the two surfaces at each grid point, and at 113 by 113 ps the bilinear lookup carries a grid corner where the other state lies higher into the middle of the cell (at tt_0p60v in the run at commit 1990c8e, 2.08 ps above the bisection from the surface of D high and SI low at 80 by 160 ps). With hold bisected after a changed pin, that table at tt_0p60v passes again at 0.799 of the bound (1.041 at 1990c8e), while the same table at ss and tt_m40c, which passed at 1990c8e (0.849 and 0.653), now misses at 1.051 and 1.070 with its surfaces at 0.219 and 0.438. Nothing else was tried for them in this rebuild. The direct path of the plan, bisection at every point of the 7 by 7 grid, is the fix in view and is not built yet. The eight-term form with p added, tried on the earlier runs' bisections, stands on the pending list as the next candidate for the surfaces.

In `make constraints` at commit d4504f7, 218 of the 252 tables needed no run above rung 0. At ff DFFHQNx1's hold tables and SDFHx2's D tables and SI hold reached rung 1 (the maximum step at 0.97 of its nominal value), as did SDFHx2's D and SI hold at tt_0p80v, and SDFHx2's SI setup at ff and its SE tables at ff, tt, tt_0p80v, tt_m40c and tt_125c reached rung 2. No run needed a rung above 2. CI's sample is DFFHQNx1 D at tt and ss and ICGx2 ENA at tt. In the clean-clone CI run at commit 14224fb (2026-12-24) it simulated 2383 runs in 24.89 CPU min (4 min 39 s on 8 workers), over the plan's line of 15 for the whole constraint sample, and it stands on the pending list. Each data edge runs from its own operating point, so the two edges of a point no longer share runs: about 800 runs a pin and corner against the plan's 420, at 0.63 CPU s a run. Its tables match those of `make constraints` above to the last digit. Its batch check took 1.96 CPU min for five comparisons, which print their figures with `--nocapture` (the same tests run so on the same tree, 2026-12-24): DFFHQNx1's setup rise at 20 by 20 ps bisected to 10.254 ps against 10.283 ps in session and its hold fall to 11.334 against 11.332 ps, ICGx2 ENA's setup to 44.806 ps (rise) and 34.918 ps (fall) against 44.821 and 34.911 ps, and DHLx2 D's setup to 2.618 ps (rise) and 19.098 ps (fall) against 2.627 and 19.110 ps in the committed excerpt. With the pin held from its operating point, DFFHQNx1 D's rising setup at 60 by 250 ps bisected to -0.431 ps against -1.428 ps in the Liberty and ICGx2 ENA's falling setup with SE low to 42.977 against 41.603 ps, 0.499 and 0.640 of max(5 %, 2 ps). On the tt tables of `aleff constraints` at commit d4504f7, with hold bisected after a changed pin, `changed_pin_holds_match_the_liberty` bisected DFFHQNx1 D's falling hold at 150 by 180 ps to 33.331 ps against 32.431 ps in the Liberty and ICGx2 ENA's rising hold at 7 by 40 ps to -38.275 against -39.332 ps, 0.450 and 0.528 of the bound, and `toggled_pin_holds_match_the_liberty` stood at 0.047 to 0.291 of it (both run with `--nocapture`, 2026-12-24). Against the sample library of commit 1990c8e, bisected with a held pin, the first had missed at 1.217 and 1.401. Signoff's four setup and hold items of DFFHQNx1 passed at tt and ss and the four of ICGx2 ENA at tt. Its faults check caught all seven faults, among them constraint_edges_swapped, which writes every table under the other data edge and fails ICGx2 ENA's hold items at tt.

The CPU of each step of that run, against the plan's lines:

| Step | CPU minutes | Budget line |
|---|---|---|
| cargo build | 4.05 | 8 (build and test) |
| cargo test | 5.65 | |
| make | 27.12 | 25 |
| make again | 0.05 | |
| aleff playback | 15.99 | 15 |
| aleff constraints | 24.89 | 15 (constraint sample) |
| constraint batch | 1.96 | |
| aleff path | 5.37 | 2 |
| aleff mismatch (50 samples a cell) | 7.47 | 6 |
| signoff run (seven faults included) | 23.90 | 10 + 8 |
| aleff report | 0.01 | |
| total | 116.46 | 100 |

The whole run took 22 min 40 s on 8 cores. Path and mismatch did the same work as in the clean-clone runs at e8891b3 and c5ee35d (2026-12-23), which took 3.00 and 3.35 CPU min for path and 5.81 and 5.35 for mismatch, so these figures move by up to a factor of two from run to run on this machine. Every line that the run crossed stands on the pending list with its figures.

The clean-clone CI run at commit 6b46dae (2026-12-24), the first with hold after a changed pin, took 166.85 CPU min (cargo build 5.74 and make check 161.11, 32 min on 8 cores). Steps whose work had not changed took 1.4 to 1.7 times their CPU at 14224fb (make 43.60, aleff playback 26.98, signoff run 34.23), so the machine ran slower that day. Its constraint sample simulated 2375 runs in 32.06 CPU min, and its batch check, now six comparisons, took 3.10. The pending rows carry both runs' figures.

### Timed path

The CI run on a clean clone at commit 996ac0f (2026-12-23) timed both QN edges. At every corner Yosys mapped the shift register onto 16 DFFHQNx1 and 4 ICGx2 and nothing else, with no warning in its log, OpenSTA printed no warning, and the path ran from `clk` through icg0 (CLK to GCLK) and ff15 (CLK to QN) to ff5/D. Arrivals and stage delays are in ps, and the error is (STA - ngspice) / ngspice.

| Corner | QN edge | STA arrival | ngspice arrival | Error | icg0 CLK to GCLK, STA / ngspice | ff15 CLK to QN, STA / ngspice |
|---|---|---|---|---|---|---|
| tt | rise | 71.566 | 68.283 | +4.81 % | 20.65 / 18.91 | 50.91 / 49.38 |
| tt | fall | 70.858 | 67.597 | +4.82 % | 20.65 / 18.91 | 50.20 / 48.69 |
| ff | rise | 51.436 | 49.533 | +3.84 % | 15.53 / 14.64 | 35.90 / 34.89 |
| ff | fall | 50.394 | 48.526 | +3.85 % | 15.53 / 14.64 | 34.86 / 33.88 |
| ss | rise | 105.806 | 100.475 | +5.31 % | 28.60 / 25.62 | 77.20 / 74.86 |
| ss | fall | 107.242 | 101.905 | +5.24 % | 28.60 / 25.62 | 78.64 / 76.29 |
| tt_0p60v | rise | 95.239 | 90.785 | +4.91 % | 26.49 / 23.82 | 68.75 / 66.96 |
| tt_0p60v | fall | 95.358 | 90.753 | +5.07 % | 26.49 / 23.83 | 68.87 / 66.93 |
| tt_0p80v | rise | 58.779 | 56.348 | +4.31 % | 17.15 / 15.97 | 41.63 / 40.38 |
| tt_0p80v | fall | 57.602 | 55.258 | +4.24 % | 17.15 / 15.97 | 40.46 / 39.29 |
| tt_m40c | rise | 68.352 | 65.230 | +4.79 % | 20.06 / 18.37 | 48.29 / 46.86 |
| tt_m40c | fall | 66.924 | 63.794 | +4.91 % | 20.06 / 18.37 | 46.86 / 45.42 |
| tt_125c | rise | 73.756 | 70.554 | +4.54 % | 20.96 / 19.24 | 52.80 / 51.31 |
| tt_125c | fall | 73.966 | 70.981 | +4.21 % | 20.96 / 19.25 | 53.01 / 51.73 |

Both edges are within the 10 % bound at every corner, from +3.84 % to +5.31 %, and OpenSTA is the slower view on all fourteen. The ICG stage gives 47 to 60 % of each gap, 6.1 to 11.6 % over its own delay, where the flip-flop stage is 2.5 to 3.2 % over. `aleff path` took 5.84 CPU minutes in that run (7 decks, 61 s on 8 cores). The deck now simulates six half periods instead of four, and the machine is the slower one of the CPU paragraph under Mismatch, so the step is over the plan's 2-minute line and stands on `signoff/pending`. At tt, `tests/path_session.rs` ran the same deck in a session of our own FFI and measured both arrivals with our crossing code: 68.2831249 against 68.28312 ps from `.meas` (rise) and 67.5973243 against 67.59732 ps (fall).

The split of the gap below comes from the CI run at commit 07e7159, which timed only the edge OpenSTA reports first (rise at tt, 68.311 ps in ngspice) and captured at ff14/D in the mapping of that time.

At tt we split that run's gap with `aleff playback --points` at the two stages' points, on that commit's parameter file, where each cell drives a lumped capacitor. The ICG model at 20 ps and 1.8773 fF gives 20.67 ps against 20.30 ps simulated (rise), and the flip-flop model at 12.6849 ps and 0.541 fF gives 50.88 ps against 49.73 ps (rise). So 0.37 and 1.14 ps of the 3.26 ps gap are model error, inside the cells' max(5 %, 2 ps) bound. The other 1.72 ps come from the loads: 1.40 ps of the ICG stage's gap (20.30 ps into a lumped 1.8773 fF, 18.90 ps into the four real CLK pins) and 0.32 ps of the flip-flop's (49.73 ps into a lumped 0.541 fF, 49.41 ps into the real D pin), with 0.02 ps of table interpolation left over. We have not traced the load part further. The pin capacitances count the charge until the pin's current settles (see Method), which may include charge drawn after the driving edge has crossed its threshold.

In that run `aleff path` took 1.57 CPU minutes on the earlier machine.

### Mismatch

The CI run on a clean clone at commit 667e15d (2026-12-23) added `aleff mismatch` to `make check`. Its `make`, playback and signoff gave the same tau at every corner, the same worst unseen error (0.727), the same kit medians (3.52, 2.56 and 4.97 %) and the same counts in signoff's liberty, logic, reference and arcs checks as the run above, and signoff's faults check caught all four faults. The mismatch step ran 100 samples of each cell at tt, seed 1, 20 ps input slew, DFFHQNx1 at 2.88 fF and ICGx2 at 5.76 fF. PHIG varied per instance (24 and 28 copies), and the delays below are in ps.

| Cell | Arc edge | Side state | Mean, session / batch | Sigma, session / batch | Largest difference |
|---|---|---|---|---|---|
| DFFHQNx1 | CLK to QN fall | D=1 | 69.6813 / 69.6813 | 14.9818 / 14.9818 | 0.00001 (sample 42) |
| DFFHQNx1 | CLK to QN rise | D=0 | 68.9395 / 68.9395 | 12.7229 / 12.7229 | 0.00002 (sample 22) |
| ICGx2 | CLK to GCLK rise | ENA=0 SE=1 | 29.4537 / 29.4537 | 3.6951 / 3.6951 | 0.000005 (sample 53) |
| ICGx2 | CLK to GCLK rise | ENA=1 SE=0 | 29.4536 / 29.4535 | 3.6951 / 3.6951 | 0.0075 (sample 91) |
| ICGx2 | CLK to GCLK rise | ENA=1 SE=1 | 29.4536 / 29.4536 | 3.6950 / 3.6950 | 0.0081 (sample 94) |
| ICGx2 | CLK to GCLK fall | ENA=0 SE=1 | 27.9745 / 27.9743 | 3.4705 / 3.4707 | 0.0052 (sample 94) |
| ICGx2 | CLK to GCLK fall | ENA=1 SE=0 | 27.9747 / 27.9744 | 3.4705 / 3.4705 | 0.0075 (sample 98) |
| ICGx2 | CLK to GCLK fall | ENA=1 SE=1 | 27.9748 / 27.9746 | 3.4707 / 3.4707 | 0.0052 (sample 94) |
| ICGx2 | CLK to GCLK fall | ENA=0 SE=0 | 28.1915 / 28.1915 | 3.4383 / 3.4383 | 0.000005 (sample 83) |

No sample needed the doubled window, none failed its measurement, no pair repeated, and the largest sigma difference was 0.0062 % (ICGx2 fall, ENA=0 SE=1). Five ICGx2 rows differ between the paths by 5 to 8 fs, under the 50 fs bound, while the other four rows agree to the seventh digit of `.meas`. We have not traced where those few femtoseconds come from. The DFFHQNx1 sigmas lie near the 12.5 ps (rise) and 14.4 ps (fall) of the 300-sample trial of DR-22.

| Card | Nominal PHIG (V) | Threshold sigma by hand (V) | Measured shift for one sigma (V) |
|---|---|---|---|
| nmos_rvt | 4.372 | 0.072867 | 0.072868 (0.263115 to 0.335983) |
| pmos_rvt | 4.8108 | 0.080180 | 0.080178 (0.444776 to 0.524954) |

CPU time of the CI steps in that run, against the plan's budget lines:

| Step | CPU minutes | Budget line |
|---|---|---|
| cargo build | 2.62 | 8 (build and test) |
| cargo test | 2.96 | |
| make | 22.63 | 25 |
| make again | 0.04 | |
| aleff playback | 12.68 | 15 |
| aleff mismatch | 9.35 | 7 |
| signoff run (faults included) | 9.04 | 10 + 8 |
| total | 59.3 | 75 |

The mismatch step is over its line by 2.35 CPU minutes. The plan took 1 s a run for its 400 runs. A batch run of ICGx2 costs 2.0 CPU s, because its sequence holds five clock cycles (one to warm up and four measured states) and each phase lasts two settle estimates, against 0.75 s for DFFHQNx1 (10 batch decks of each cell from this run, timed one after the other with `/usr/bin/time`). Timed that way, the 200 batch decks come to 4.6 CPU minutes, so the session path and the two threshold decks take the other 4.7. The spacing is what DR-22 asks for, so we keep it and the whole of CI stays within its 75 minutes. The CPU time of one and the same step moves by up to 14 % between runs on this machine. The clean-clone run at 99efc76 gave the same mismatch table bit for bit in 10.63 CPU minutes, and its `make` took 25.28, above the 25-minute line, where the runs at 4fda305 and 667e15d took 21.99 and 22.63 for the same simulations. Both lines stand on `signoff/pending` until the steps are made cheaper.

The clean-clone run at cb14742 (2026-12-23), which added `aleff report`, ran on a slower machine: 130.90 CPU minutes in all (23 min 20 s on 8 cores) for the same simulations, with cargo build 5.10, cargo test 7.06, make 46.55, make again 0.10, playback 26.29, path 3.83, mismatch 21.43, signoff with its four faults 20.51 and the report 0.02. Commit ef7042c's own `cargo build --release --locked`, from an empty target folder on the same machine, took 4.80 CPU minutes against 2.47 in its CI run, so the machine takes about 1.9 times the CPU time for the same work. Every line is over on it, the total too, and each stands on `signoff/pending` with this run's figure. The run at 996ac0f took 132.85 CPU minutes (25 min 21 s), with cargo build 5.56, cargo test 8.14, make 49.93, make again 0.11, playback 30.42, path 5.84 on both QN edges, mismatch 10.62 at 50 samples, signoff 22.21 and the report 0.02.

Since commit 6ef1dd1 `make check` runs 50 samples of each cell and `make mismatch` 200. In the clean-clone run at 996ac0f (2026-12-23) the 50 samples gave DFFHQNx1 a CLK to QN sigma of 17.22 ps falling and 14.22 ps rising (means 69.88 and 70.25 ps) and ICGx2 3.64 to 3.80 ps, with session and batch within 0.0065 % in sigma and 6.1 fs in any one sample, no doubled window and no functional failure. The step took 10.62 CPU minutes on the slower machine, against the plan's 6 for 50 samples, so `open:cpu_mismatch` stays.

SDFHx2 takes 3.2 to 5.8 s of CPU a point in `make`, one run of its nine-cycle sequence each (at ff 6.2 s, with the sweep run again at rung 1), and ICGx2 2.1 to 5.1 s. These are the times of their jobs at commit 56717f8, one worker a job on 8 cores, over the 16 fit points of each corner. DFFHQNx3 takes about 1 s.

### Bench

`make bench` ran the bench of commit da2a748 (2026-12-23) in the clean clone of the CI run at cb14742, on that run's `build/params/tt.toml`. One worker ran 50 DFFHQNx1 points at tt: 15772 kB resident at the 10th point and 15956 kB at the 50th (+1.2 %), 1.560 CPU seconds per point. Then each cell's 16 fit points ran in one worker, as `make` runs them, against the 49 points of the cell's 7 by 7 Liberty template as full-grid characterisers run them, one `ngspice -b` of the same deck per point and one thread each, three at once. Errors are the worst ratio of error to max(5 %, 2 ps), delay / slew.

| | DFFHQNx1 CLK to QN | SDFHx2 CLK to QN |
|---|---|---|
| fit set, 16 points in one worker (CPU s) | 23.32 | 122.93 |
| 7 by 7 grid, 49 batch runs (CPU s) | 71.93 | 690.49 |
| grid over fit set | 3.08 | 5.62, or 2.81 for its serving rung alone |
| our fit on the 9 unseen points | 0.279 / 0.337 | 0.284 / 0.354 |
| our fit on the 33 grid points outside the fit set | 0.481 / 0.444 | 0.456 / 0.441 |
| grid table, bilinear, on the 9 unseen points | 0.179 / 0.036 | 0.177 / 0.041 |
| our form fitted on a 3 by 3 subset of the grid (slews 5, 40, 320 ps; loads 1, 8 and 64 times the least) | 0.421 / 0.559 | 0.409 / 0.561 |
| our form fitted on a 3 by 4 subset (the same slews; loads 1, 4, 16 and 64 times the least) | 0.385 / 0.337 | 0.379 / 0.346 |
| session against batch at the 16 fit points | within 0.0000 ps | within 0.0023 ps |

SDFHx2's grid failed at rung 0 at 10 ps and 92.16 fF (timestep too small on node x1.n_m2_g), and the whole grid ran again at rung 1, as our sweep runs an arc, so its 690.49 CPU s hold both passes (345.23 and 345.27). Our fit set costs about a third of the grid's CPU (1/3.08 and 1/2.81 at one rung) and meets the bound at every point of both sets. The grid's own table is closer at the unseen points, 0.18 against 0.28 of the bound in delay and 0.04 against 0.35 in slew. Fitted on 12 grid points, the form loses 0.1 of the bound in delay and nothing in slew; on 9 it reaches 0.56 in slew. The bench is not part of `make check`; it runs only under `make bench`.

## Layout

| Path | Contents |
|---|---|
| `src/ngspice/` | the `extern "C"` block over `sharedspice.h` and the session |
| `src/kit/` | netlist extraction, model cards, Liberty headers, LEF sizes, corners |
| `decks/` | SPICE deck templates (inverter arc, flip-flop clock to QN, latch clock and data to Q, clock with a sequence of side states, pin capacitance) |
| `cells/` | one description per cell |
| `src/record.rs` | points and what was measured at them, with the mismatch samples, shared by the sweep, the cache and the checks |
| `src/stimulus.rs` | a job, and the clock cycles, side states, windows and plan of each point, with the settle rule |
| `src/ladder.rs` | the retry rungs, and the retry of a point that stops at a breakpoint |
| `src/sweep.rs`, `src/measure.rs`, `src/fit.rs` | a job's points in one session, measurement, fitting |
| `src/cell.rs`, `src/logic.rs` | cell files, Liberty function strings |
| `src/command/` | one file per command of `aleff`, with its help |
| `src/pool.rs`, `src/cache.rs` | worker processes and the progress line (`src/command/worker.rs` picks each job's runner), the result cache |
| `src/imports.rs`, `tests/imports.rs` | the import check, which fails when a module imports one that imports it back |
| `src/params.rs`, `src/playback.rs` | parameter files, playback |
| `src/path.rs`, `designs/shift_register/`, `decks/path.sp` | the timed path: mapping check, OpenSTA report reader, transistor-level deck and comparison; the design's RTL, Yosys script, SDC and OpenSTA Tcl |
| `src/mismatch/` | the mismatch Monte Carlo: draws, samples in session, batch decks, the threshold shift |
| `src/library.rs`, `src/liberty.rs`, `src/grid.rs` | Liberty assembly from the parameter file, the Liberty writer, table refinement |
| `src/study.rs`, `src/report.rs`, `src/plot.rs` | the frozen, joint and own-tau fits across corners, the report that reads the run, its SVG plots and histogram bins |
| `src/bench.rs` | the bench of our fit set against a full grid of batch decks |
| `reports/` | the report of the last CI run named in it, generated by `aleff report` |
| `samples/` | the tt Liberty and parameter file, copied by `make samples` and compared by signoff's rebuilt check |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tests/cases/`, `tests/faults/` | own test inputs, planted faults; `scripts/path_cases` writes the generated ones of `tests/cases/path` from make's Liberty at tt, and `scripts/report_cases` those of `tests/cases/report` from a finished `make check` |
| `doc/design_review.rst` | the design review table and where each finding stands |
