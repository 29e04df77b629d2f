# aleff

aleff characterises ASAP7 sequential cells with ngspice and asks whether a logical-effort description holds across corners: one tau per corner, with g and p of each clock-to-output arc fixed. It drives libngspice through its own FFI, fits `tau(g·h + p)` plus slew terms to each arc, and writes per corner a parameter file and a Liberty library that OpenSTA and Yosys read.

The corners are those of the locked limits (`signoff/aleff.limits.toml`): tt, ff and ss as shipped, and tt at 0.60 V, 0.80 V, -40 C and 125 C. Cells built so far are INVx1 and INVx4 (the calibration inverters), the flip-flops DFFHQNx1 and DFFHQNx3, and the latches DHLx2 and DLLx1. All six are in the library at every corner. ICGx2 and SDFHx2 are not built yet.

## Commands

| Command | What it does |
|---|---|
| `make` | builds aleff, characterises every cell at every corner, fits the model and writes `build/params/<corner>.toml` and `build/lib/<corner>/aleff_<corner>.lib` |
| `make check` | `cargo test`, `make`, `make` again with nothing changed (it fails if a point would be simulated), `aleff playback`, then `signoff run signoff/aleff.toml`, printing the CPU time of every step and the pending list |
| `make bench` | one worker through 50 DFFHQNx1 points at tt, printing its resident memory at the 10th and 50th point and the CPU seconds per point |
| `.ci/run` | what CI runs: checks the tools, installs the Debian packages it uses, builds with `cargo build --release --locked` and runs `make check` |

`aleff` itself takes `characterise`, `fit`, `liberty`, `playback`, `bench` and `pending`, each with `--corner` and `--cell` to narrow it and `--jobs N` for the number of worker processes (default: the available cores). `aleff playback --points FILE` adds (slew, load) points per arc to the unseen set, and `aleff characterise --cached-only` fails before simulating anything when a job cannot be served whole from the result cache. `aleff help` lists the commands, and `aleff help COMMAND` prints what one of them does. Each command is one file under `src/command/`, with its help text.

## What the project needs

| Tool | Used for |
|---|---|
| ngspice 45 with libngspice (pkg-config `ngspice`) | every simulation, through `src/ngspice` |
| the ASAP7 kit in `$PDK_ROOT/asap7` | cell netlists, BSIM-CMG cards and the OSDI model |
| OpenROAD flow scripts in `$FLOW_HOME` | the kit's Liberty headers (units, thresholds, templates) and the cells' LEF sizes |
| Yosys and OpenSTA (`sta`) | reading the written libraries in the tests |
| `signoff` | the project's sign-off: it simulates the written libraries again and judges them |
| Rust (cargo, through `/root/.rustup`) | the build; crates from crates.io as locked in `Cargo.lock` |
| Debian `time` and `pkg-config` | per-step CPU time and the libngspice link; `.ci/run` installs them |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/aleff.toml` is signed off. `SIGNOFF OPEN` means that everything which failed stands on `signoff/pending`, which CI prints. No release is cut while that list holds a row.

Every package named for the project is served by the registries here, so no substitute was needed.

## Method

Each job is one cell at one corner and runs in its own `aleff worker` process with one libngspice session and its own folder under `build/run/`. The session loads the OSDI BSIM-CMG model, sets one thread, loads the deck once and then sweeps its points. Each point sends `reset`, the save list, `alter` lines for the load and the input ramps, the retry rung's option line and `tran`. Delays and slews are measured in Rust from the copied vectors at the kit header's thresholds (50 % for delay, 10 and 90 % for slew).

Every measured edge follows a full clock cycle that writes the opposite value, and the edges are spaced by a settle estimate for the point. A latch is measured from clock to Q at its opening edge (CLK rising for DHLx2, falling for DLLx1). Its data moves only while it is closed, in the middle of a gap of one settle time between the end of the closing ramp and the next opening. D to Q is measured with the clock held at the enabling level, the data ramp swept like an inverter's input. A measurement fails, and never returns a number, when the output has not settled within 1 % of its rail before the next edge, crosses its threshold twice, or never switches. The start-rail check is made where the input ramp begins. At the 50 % crossing of the input itself a slow ramp into a light load has already moved the output (INVx1 at tt, 80 ps and 0.72 fF, is at 0.6885 V of 0.70 V there), so a check at that instant would reject correct points.

The maximum step of a point is its settle time over 300, between 1 and 5 ps. A failed run climbs a fixed ladder, and each rung keeps the changes of the rungs below it: the stop time and the data edges moved 0.37 ps later, then a quarter of the maximum step, then `method=gear`. Each rung's option goes after `reset`, and an arc that needs a rung is swept again whole at that rung. In a quiet stretch ngspice steps at exactly the maximum step from the last breakpoint, and when a later breakpoint lands on that lattice the run can stop with a timestep too small there. Moving the data edges against the clock takes them off the lattice, while moving every edge together would move the lattice with them. At a 9.5 ps step DHLx2 also failed in the middle of a 25 ps data ramp (tt, 5 ps, 92.16 fF) and passed at 5 ps, hence the cap. Both are findings of the ladder's review (Design review, DR-18 and DR-19). With the cap every arc of `make` ran at rung 0, where before it the heavy-load cells needed the quarter step at most corners. In playback the DHLx2 D to Q jobs at tt, ff, ss, tt_0p80v and tt_m40c climb to the quarter step, failing at the 5 ps step inside the swept data ramp at 65.2 fF (10 ps slew, and 56.6 ps at ss).

A run is halted once it has accepted twice as many time points as its stop time over its maximum step. Over every point of the three cells at all seven corners the largest count was 1.07 times that figure (`make` and `aleff playback` at commit 201a1be, 2026-12-22), so a point that stalls is stopped within about twice its normal length. That ratio has not been measured again on the three new cells or at the 5 ps step cap.

The parent reads and checks every corner's kit inputs (model cards, cell netlists, Liberty headers) before it writes anything under `build/`, so a missing kit file leaves the build folder as it was. While jobs run it prints a progress line of jobs done, with the slowest running job's point and ngspice's percentage of its analysis, when a job ends and at most every 10 s otherwise. Before each point a worker records the point in `point.json` in its run folder, so that a worker that dies, even by a signal, fails its job with the cell, corner, point and the last line ngspice printed.

A table without `when` must hold the slowest side state at every point. Each measured edge records the side state it ran in (such as `D=1`), and the fit, playback and so the Liberty take, per point and output edge, the slowest of the states simulated there, the first one measured on a tie. On the four flip-flops and latches each output edge comes from exactly one state (D = 1 stores the one, D = 0 the zero, and D to Q runs with the latch enabled), so the choice has one candidate per point until ICGx2 and SDFHx2 bring more.

DFFHQNx3 and DHLx2 drive twice the loads of the x1 grid. Their cell files set `load_scale = 2`, which doubles the fit and unseen loads and the template's `index_2`, so their tables run from 1.44 to 92.16 fF and carry that `index_2` themselves.

Entries of `aleff playback --points FILE` name a cell and its related and output pins exactly as the cell files spell them. An entry that matches no arc of the cells being run fails playback before anything is simulated.

tau is fitted per corner from INVx1 and INVx4 together on their 5 and 20 ps rows, with g = 1 and their own p. Each output edge of a flip-flop or latch arc is fitted on the 4 by 4 fit set with

    delay = tau(g·h + p) + a·s + b·sqrt(tau·s) + c·tau·sqrt(h),   h = C / Cin(related pin)

where Cin is that of the related pin's driving edge (CLK for the clock arcs, D for the latches' D to Q arcs). It is weighted by 1 / max(5 %, 2 ps), and the pure form `tau(g·h + p)` is fitted beside it. Output slew gets the same form with its own coefficients. We call this form `shielded`, because the cell's internal stages keep the input ramp away from its output stage.

An inverter's input ramp drives its output stage directly, so its slow-input delay depends on load and the shielded form misses by 4 to 6 times the bound. INVx1 and INVx4 use the `normalised` form instead, for each edge:

    delay = t·(1 + G(s / t)),   t = tau(g·h + p),   G(x) = f1·x + f2·sqrt(x) + f3·x/(1 + x) + f4·ln(1 + x)

G(0) is 0, so t is the form's value at zero input slew. Output slew has its own t and G. The six unknowns are fitted together on the 4 by 4 fit set with the same weights, by Levenberg-Marquardt (at most 200 iterations) from a start that takes g and p from the line through the 5 and 20 ps rows and then f1 to f4 with that line held. That start alone misses the unseen points by up to 3.03 times the bound, because at small loads the 20 ps row is far from a step input. The fitted t is not the inverter's step-input delay either (Design review, DR-15 and DR-16), so the inverters' g and p are fit values of their form. They do not enter tau, which still comes from the calibration above.

Each cell file names the form of its arcs (`form = "normalised"` on the inverters' arc, `shielded` by default). Every arc edge in the parameter file carries its form's name and coefficients, and a list `beside` of the other fits: the pure form, and for an inverter also the shielded form and the start of the normalised fit. `aleff playback` writes the worst unseen error of each, and prints them under every inverter edge. A parameter file with an unknown form, or a form with a coefficient missing or extra, fails to read and names the arc. Playback, the Liberty tables and their refinement all evaluate a model through `fit::Model::evaluate`.

`aleff playback` simulates the unseen points afresh and fails when any arc written to a library misses max(5 %, 2 ps). A cell whose arcs miss is left out of that corner's library and stands on `signoff/pending` with its measured error, as `aleff:liberty:CELL/CORNER/present`. A single arc is left out the same way under the key `arc:CELL/CORNER/RELATED-OUTPUT` (for example `arc:DHLx2_ASAP7_75t_R/ss/D-Q`), and the Liberty writer then drops its timing group. A listed cell or arc that passes every unseen point fails playback, so that its row is removed.

## Result cache

`aleff characterise` keeps the result of every point in `build/cache/`, one JSON file for each SHA-256 key. The key covers the cache format version and the ngspice version that the running library reports. It also covers the rendered deck, the text and path of every file the deck includes, the bytes of `bsimcmg.osdi`, and the point's save, option, alter and tran commands with its point limit. The measurement windows with their side states, the thresholds and vdd are part of it too. Before a worker loads a circuit, it looks for the lowest rung at which every point of the job has an entry and serves the whole job from there. Otherwise each point is taken from its entry or simulated, and it is stored once it passes. A failed run is never stored. Entries are written to a temporary file and renamed, and only `<key>.json` is ever read. An entry that does not read back fails its job and names the file, which must be removed before the point is simulated again. Every command that runs jobs ends with a line such as `characterise: 966 points simulated, 0 served from the cache`. Playback and the bench never use the cache. The second `make` of `make check` runs `aleff characterise --cached-only`, which fails before simulating anything when a job cannot be served whole.

## Results

DFFHQNx1 from `make` and `aleff playback` at commit 585ba60 (2026-12-22). The CI runs on a clean clone at commits 4a138f5 and 9c6e7e0 (2026-12-22) gave the same figures. The worst unseen error is the largest ratio of error to max(5 %, 2 ps) over delay and slew at the nine unseen points.

| Corner | tau (ps) | CLK to QN rise g, p | CLK to QN fall g, p | Worst unseen, rise | Worst unseen, fall |
|---|---|---|---|---|---|
| tt | 2.0244 | 0.6844, 17.778 | 0.5007, 16.515 | 0.283 | 0.337 |
| ff | 1.6205 | 0.6441, 15.300 | 0.5195, 13.939 | 0.206 | 0.265 |
| ss | 2.8053 | 0.7187, 20.070 | 0.4681, 19.290 | 0.422 | 0.667 |
| tt_0p60v | 2.3454 | 0.6981, 21.425 | 0.4750, 20.348 | 0.345 | 0.532 |
| tt_0p80v | 1.8934 | 0.6821, 15.623 | 0.5287, 14.231 | 0.243 | 0.262 |
| tt_m40c | 1.8577 | 0.6720, 18.513 | 0.5263, 16.946 | 0.290 | 0.338 |
| tt_125c | 2.2260 | 0.6915, 16.685 | 0.4797, 15.807 | 0.303 | 0.355 |

The inverters, from the CI run on a clean clone at commit 9c6e7e0 (2026-12-22). Each cell gives g and p of the delay's step line, then the worst unseen error of delay and of output slew, per output edge.

| Corner | INVx1 rise g, p | delay / slew | INVx1 fall g, p | delay / slew | INVx4 rise g, p | delay / slew | INVx4 fall g, p | delay / slew |
|---|---|---|---|---|---|---|---|---|
| tt | 0.9322, 0.8093 | 0.249 / 0.223 | 0.7950, 0.6772 | 0.284 / 0.105 | 0.9257, 0.4717 | 0.301 / 0.191 | 0.7618, 0.3884 | 0.289 / 0.096 |
| ff | 0.9094, 0.6484 | 0.250 / 0.080 | 0.8347, 0.5800 | 0.242 / 0.083 | 0.9172, 0.4183 | 0.195 / 0.029 | 0.8008, 0.3716 | 0.201 / 0.084 |
| ss | 1.0102, 1.0470 | 0.241 / 0.423 | 0.7984, 0.8248 | 0.230 / 0.265 | 0.9736, 0.5910 | 0.361 / 0.208 | 0.7621, 0.4467 | 0.359 / 0.199 |
| tt_0p60v | 0.9560, 0.9693 | 0.419 / 0.416 | 0.7729, 0.7732 | 0.333 / 0.282 | 0.7592, 0.4435 | 0.405 / 0.329 | 0.6369, 0.3563 | 0.377 / 0.281 |
| tt_0p80v | 0.9586, 0.7646 | 0.190 / 0.096 | 0.8454, 0.6603 | 0.211 / 0.067 | 0.9888, 0.4831 | 0.234 / 0.034 | 0.8314, 0.4144 | 0.235 / 0.111 |
| tt_m40c | 0.8795, 0.7508 | 0.321 / 0.317 | 0.7888, 0.6598 | 0.325 / 0.138 | 0.7846, 0.3919 | 0.300 / 0.259 | 0.7016, 0.3511 | 0.292 / 0.123 |
| tt_125c | 0.9948, 0.8783 | 0.176 / 0.100 | 0.8111, 0.7019 | 0.226 / 0.075 | 1.0573, 0.5503 | 0.293 / 0.129 | 0.8245, 0.4309 | 0.289 / 0.093 |

f1 to f4 of the delay at tt:

| Edge | f1 | f2 | f3 | f4 |
|---|---|---|---|---|
| INVx1 rise | -0.0103 | 0.8751 | -2.0454 | 0.8521 |
| INVx1 fall | -0.0171 | 0.9841 | -2.0362 | 0.7210 |
| INVx4 rise | -0.0249 | 1.3022 | -2.0299 | 0.4265 |
| INVx4 fall | -0.0322 | 1.4558 | -1.9706 | 0.2291 |

Beside the written fit, the same run gives these worst unseen errors over all corners and edges: the shielded form 3.89 to 4.93 (INVx1) and 5.21 to 6.20 (INVx4), and the start of the normalised fit 1.31 to 2.13 and 2.54 to 3.03. With both inverters in the library, signoff's kit medians are 3.49 % at tt, 2.98 % at ff and 4.03 % at ss, and its arcs items pass 196 of 196.

The tau fit itself misses its own 5 and 20 ps rows by 1.33 to 1.70 times the bound (the plan expected 0.20 to 0.32), with an offset of about 4.4 ps between the two rows. DFFHQNx1 and both inverters still pass at every corner, so we keep the plan's calibration.

`make bench` at commit 4a138f5 (2026-12-22): 14484 kB resident at the 10th point and 14644 kB at the 50th (+1.1 %), 0.586 CPU seconds per point. At commit 585ba60 the same bench gave 14504 and 14636 kB and 1.208 CPU seconds per point.

## Layout

| Path | Contents |
|---|---|
| `src/ngspice/` | the `extern "C"` block over `sharedspice.h` and the session |
| `src/kit/` | netlist extraction, model cards, Liberty headers, LEF sizes, corners |
| `decks/` | SPICE deck templates (inverter arc, flip-flop clock to QN, latch clock and data to Q, pin capacitance) |
| `cells/` | one description per cell |
| `src/sweep.rs`, `src/measure.rs`, `src/fit.rs` | sweeps with the retry ladder, measurement, fitting |
| `src/command/` | one file per command of `aleff`, with its help |
| `src/pool.rs`, `src/cache.rs` | worker processes and the progress line, the result cache |
| `src/params.rs`, `src/playback.rs` | parameter files, playback |
| `src/library.rs`, `src/liberty.rs`, `src/grid.rs` | Liberty assembly from the parameter file, the Liberty writer, table refinement |
| `signoff/` | the locked limits, the sign-off configuration and the pending list |
| `tests/cases/`, `tests/faults/` | own test inputs, planted faults |
| `doc/design_review.rst` | the design review table and where each finding stands |
