# Characterising cells

Characterisation simulates every confirmed delay arc of the discovered cells in ngspice and writes raw figures to `build/results/CORNER/CELL.json`. It reads the cell description from discovery and the extracted netlist from `make netlists`, which is the netlist that sign-off simulates.

```
uxar characterise --corner tt sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtp_1
```

## Harness

Each cell gets one harness deck, `build/decks/CORNER/CELL.sp`, written from `decks/harness.sp`. It includes the corner's model set, `build/models/CORNER.spice` (next section), holds a copy of the cell's extracted subcircuit with each supply component on a port of its own (see the energy guide, `doc/energy.md`), and sets `scale=1e-6`, `gmin=1e-15`, `chgtol=1e-17`, `trtol=0.3`, `method=gear` and the temperature. Every rail and body pin has its own source, and every component is fed from the power rail through a zero-volt source. Every input is a PWL source behind a series resistor, every output has a capacitor fed through its own zero-volt source, and every storage-loop net found by discovery has a switch to a source of its own. The switches are closed at time 0 and open at 20 ps, so that the DC operating point starts from a known state of every loop.

A worker loads a deck once and then runs every job of that deck that it takes. A job sets every source with `alter` (the PWL points, the series resistances, the load and the storage levels), because an altered value stays in force for the next job. It saves only the vectors that its measures read, runs `bg_tran` with its own largest step and stop time, reads the vectors, and removes the plots with `destroy all`. A worker keeps its process from deck to deck and loads the next deck itself, because a deck on the model set loads in the same time however many decks the process loaded before (next section). A worker replaces its process image only when ngspice cannot go on. It reads its standard input a byte at a time, so that the jobs behind it stay in the pipe for the new image.

## Model set

`uxar models --corner tt CELL...` (`make models`, which `make characterise` runs first) writes `build/models/CORNER.spice`. It is built from the kit at build time and never committed. It reads the corner's section of the kit's combined library (`.lib tt` of `sky130.lib.spice`) and follows its includes in order. It keeps:

- every option line (the scale among them);
- the section's own parameter lines;
- every file that defines, with `.subckt` or `.model`, a device that the cells' extracted or kit netlists name;
- every parameter line that defines a name which a kept line or file uses, taken again until nothing more is named.

Files that define devices are kept whole. Parameter files are kept line by line. For the six cells at tt the devices are nfet_01v8, pfet_01v8_hvt and special_nfet_01v8. The set keeps two files whole, `models_fet.spice` and the special_nfet_01v8 tt model, and 39 parameter lines: the section's 5, 23 of `parameters_fet_tt.spice`, 4 of `parameters_res_nom.spice`, 4 of `models_global.spice` and 3 of the special_nfet_01v8 mismatch corner. It also keeps the 4 option lines, 2 of `models_global.spice` and 2 of `corners/all.spice`, which set the same scale. A device that no kept file defines stops the build with its name and the corner, and a deck whose netlist names a device that the set was not built for is refused by name. No run falls back to the whole section.

Every deck includes the set: the harness, plain and instance decks, the leakage decks, the checks, and the copies that sign-off's faults build. Only the models check loads the whole section.

`uxar check models` proves on a fixed sample that the set gives the figures of the whole section. For every characterised cell it runs the first case of the first delay arc at the middle of the arc's table, on the cell's harness deck with the set and on the same deck with the whole section. It compares the delay, the transition, the window's ends and every source's charge over the window. It also solves a leakage deck of each cell, which holds every state of the cell, on each side, and compares each source's current, each loop net's voltage and the power of every state. One deck for every state of every cell solved more slowly than its parts, because ngspice applies each nodeset by a pass over every node of the deck: on the two sides, one deck of the 84 states took 101.8 s of analysis in the two-core CI run of fb92ea7, and a deck for each cell took 5.1 s in all in the two-core CI run of 20fc8bf. Every figure must agree within 1e-9 of the larger or 1e-21 in its own unit. The check fails on any figure past both, on a run that fails on either side, on a point that settles at another time on one side, and on an empty sample. ngspice loads a further deck of the whole section in one process more slowly, so each deck of the whole section runs on a worker started for it alone. In the two-core CI run of 4ac72c8 the check compared 796 figures of the six cells, and every pair was the same number (largest difference 0).

Load times, each of one harness deck:

| Models | Decks in one process | Seconds for each deck, in order | Run |
|---|---|---|---|
| whole tt section | 4 | 11.2, 25.4, 38.9, 64.4 | `tests/loads.rs` on the build of the two-core CI run of 64294e0, on one core beside another run |
| model set | 10 | 0.31, 0.30, 0.30, 0.26, 0.27, 0.29, 0.27, 0.30, 0.30, 0.26 | the same, on the same core |

In the stages of the two-core CI run of 4ac72c8, 88 loads on the model set took 0.485 s each on the mean (the leakage decks about 1 s, the harness decks 0.2 to 0.3 s), and the 7 loads of the whole section in the models check 7.95 s each. The plan counts 0.5 s and 8 s. Before the model set, every load took the whole section and the plan counted 6.8 s.

Every delay job also integrates the current of every source over the edge's energy window, as the energy guide describes, and gives its measured edge at least 6 ns, or 1.5 settle times, after the ramp for the window to close. An arc confirmation integrates no window, so its last walk move and its measured edge are each given the settle time alone.

### Walking into the side state

A delay job does not start in its side state. Discovery gives every side state a walk: the shortest sequence of single input moves, found on the switch-level model, that takes the cell from an input vector at which every loop is unknown, through a state where every output is the opposite of the side state's, into the side state. The harness forces each loop that the start vector sets to the model's level and each loop left unknown to the opposite of its side-state level, so the walk itself must write every loop. The outputs and the loops that drive them switch into the state with real edges, and every net that is not a storage net keeps the charge that those edges leave on it.

| Side state | Start | Moves before the measured edge |
|---|---|---|
| dlxtp_1 GATE to Q rise (D=1, GATE=0, Q=0 stored) | D=1, GATE=1 | D falls (Q falls), GATE falls, D rises |
| dfrtp_1 CLK to Q rise (D=1, Q=0 stored) | CLK=0, D=1, RESET_B=1 | CLK rises, CLK falls, RESET_B falls (Q falls), RESET_B rises |
| dlclkp_1 CLK to GCLK fall (GATE=1, CLK=1) | CLK=0, GATE=1 | CLK rises (GCLK rises) |

Each walk move is a 0.1 ns full-swing ramp, the first starting at 0.3 ns. A move that leaves every output still is followed by 0.5 ns, and the last move by at least 8 ns, so that its current has settled when the measured edge's energy window opens. A move that can move an output is followed by three settle times, because the opposite output edge can be over twice as slow as the measured one (dlxtp_1 Q at 160 fF: 1.70 ns rising, 0.68 ns falling). The settle time is what the measured edge is given after its ramp (see below). The measured edge then starts, and its delay and transition are measured from that start.

Every delay job checks the state that the walk reached when the measured edge starts. Each storage net must be on its own side of 40% and 60% of VDD, and the output within 2% of VDD of its rail. A job that fails either check is a missed crossing, so it is rerun with the settle time doubled, and a point that still fails is reported by cell, arc, case and point with the net that was wrong.

The walk replaced a start in which the storage nets were forced straight to the side state with every input held. That start put every other net at its DC operating point, which is not where the cell's own history leaves it. In dlxtp_1, a_465_47 sits between the two off nfets of the input clocked inverter (gate !D and gate GATE). When D rises while the latch is opaque, !D falls and couples that node to -0.27 V, and it stays there for tens of nanoseconds. The operating point puts it at 0 V. When GATE rises, the node is connected to the storage net and pulls it down, which delays Q. The figures below come from single batch decks of ngspice 45 on the extracted netlist at 650.7 ps and 0.5 fF, the point of sign-off's arcs check. They were written while looking for the cause and are not kept in the project. `walks_on_the_latch` in `tests/walk.rs`, which `make checks` runs, repeats the first two rows on the harness deck (399.12 ps forced, 404.34 ps walked in).

| Deck for dlxtp_1 GATE to Q rise | Delay |
|---|---|
| forced start, GATE edge at 0.3 ns (the earlier harness) | 399.17 ps |
| walked in with real edges: GATE falls at 2 ns, D rises at 4 ns, GATE rises at 6.54 ns | 404.69 ps |
| forced start with a 1 ps step, with gear integration and sign-off's options, or with the edge at 3 ns | 399.10 to 399.17 ps |
| forced start with a_465_47 also forced to -0.27 V | 404.88 ps |
| walked in, 0.5 ns to 50 ns between the D rise and the GATE rise | 404.52 to 404.70 ps |

The step, the simulator options and the 20 ps release changed the delay by less than 0.02%, so they were ruled out for the delay. The figures of the written library before and after are in the Results table of the README.

The step was the cause of a separate error in transitions. ngspice's default charge tolerance (`chgtol=1e-14`) is larger than the charge that a femtofarad node moves, so the truncation-error control never shortened a step, and each transient ran at its largest step. The earlier rule set that step from the input ramp (ramp / 100, from 1 to 5 ps). A 650.7 ps input then ran at 5 ps while Q rose in 26 ps, and the 20 to 80% transition read 26.20 ps against 25.72 ps at 0.5 ps. With `chgtol=1e-17` and `trtol=0.3` the control shortens the step wherever a node moves fast. These figures come from the same batch decks. With a largest step of 20 ps the same point reads 25.82 ps in 842 time points, where a 2 ps step read 25.79 ps in 4,527.

The largest step holds where the cell is quiet: in the gaps of the walk, the 8 ns before the measured edge, the tail after it, and the slow part of a slow output edge. There it costs time points and buys nothing, except on a slow output edge, where it sets the 20 to 80% crossings. A run therefore takes a largest step of 100 ps, and a delay job keeps 20 ps when its output transition is expected at 0.3 ns or more. The expected transition comes from a straight line through the two neighbouring points at smaller loads (with one neighbour, its transition scaled up by the load ratio), and in the checks from the written table at the same point or its interpolation, or, in the load check, from the neighbouring load's transition scaled by the load ratio. A point timed at 100 ps whose output transition turns out at 0.3 ns or more is run again at 20 ps with its settle time kept, so an estimate that is missing or low costs a run and never a figure. Such a run is held in an allowance of its own, one for each delay point, apart from the reruns of missed crossings, and is not costed. Hidden power and confirmation runs time no edge and always take 100 ps.

| Item | Value |
|---|---|
| first walk move starts at | 0.3 ns |
| walk move | linear, full swing over 0.1 ns |
| time after a walk move | 0.5 ns, or three settle times when it can move an output, and at least 8 ns (or one settle time) after the last |
| measured input ramp | linear, full swing over slew / 0.6 (the header's 20 to 80% thresholds) |
| delay | 50% of the related pin to 50% of the output |
| transition | 20% to 80% of the output, around its first 50% crossing |
| largest transient step | 100 ps, and 20 ps for a delay job whose output transition is expected at 0.3 ns or more |
| points of one transient | at most 200,000 |
| time after the measured ramp | 1.5 settle times, at least 6 ns |
| reruns of a missed crossing, state or window | 3, each with the settle time doubled |

### What a run costs

A run's time goes into its time points, and a point costs most where a node moves fast, because the step control then takes many small steps, each with several Newton iterations. The table splits one delay run into its phases: dfrtp_1 CLK to Q rise with D=1 at a 0.5 ns ramp into 10 fF, with a 1 ns settle time, its walk a CLK rise and fall and a RESET_B fall and rise. Instructions were counted with callgrind on the worker of fb92ea7, each stop time run alone and the worker's start and load taken off, so they repeat exactly from run to run, unlike seconds on a shared machine. On one core beside other work, with the worker of 550e936, the whole run took about 0.38 s of analysis at 20 ps and 0.28 s at 100 ps.

| Phase | Points at 20 ps | Instructions at 20 ps | Points at 100 ps | Instructions at 100 ps |
|---|---|---|---|---|
| walk, to the end of the last move (4.4 ns) | 726 | 0.786 G | 615 | 0.698 G |
| last gap, 8 ns | 425 | 0.285 G | 116 | 0.084 G |
| measured edge, to 13.6 ns | 205 | 0.262 G | 203 | 0.260 G |
| tail, to 19.1 ns | 276 | 0.190 G | 59 | 0.046 G |
| whole run | 1,632 | 1.523 G | 993 | 1.087 G |

The measured edge costs the same at either step and the walk's edges nearly so, and the 100 ps step takes 29% off the run, most of it by thinning the gap and the tail. A hidden power chain of dfrtp_1's CLK fall at three slews, whose gaps and tails are longer, went from 3.649 G to 2.238 G instructions (39% less). What each setting costs and buys:

| Setting | Cost | What it buys |
|---|---|---|
| largest step 20 ps rather than 100 ps | 40% more instructions for the delay run above (1.523 G against 1.087 G), 63% more for the hidden power chain | kept only on a slow output edge, whose 20 to 80% crossings it sets: at 100 ps everywhere, 0.6 to 1 ns transitions moved by up to 0.35% against the library of 550e936 (a four-worker `make library` of the tree before fb92ea7) |
| 8 ns after the last walk move | 0.084 G of 1.087 G at 100 ps | the walk's current settles before an energy window opens (B1); a window that opens on a current outside its settle band reruns |
| tail of 1.5 settle times, at least 6 ns | 0.046 G at 100 ps | room for the energy window to close; the window ends at its own settle test, so a longer tail changes no figure |
| windowless confirmation | none; its gaps are the settle time alone | the arc is judged on its crossing, not on a window |
| vectors saved | each job saves only what its measures read | 0.8% of the instructions of the same delay run at 20 ps (1.536 G against 1.523 G), and memory |
| deck load | 0.294 s on the model set, on the mean of the 166 loads of the two-core CI run of 7cd9ce3 | a worker takes another cell's jobs rather than wait |

Outside ngspice's analysis a job costs about 2 ms in the worker (its `alter` commands, reading the vectors and the measures), measured over 20 jobs on one deck with the worker of 550e936.

## Stages

The stage first removes the earlier figures of its cells, so that a failed run leaves none for the writer. Before any simulation it plans every cell, as if every delay arc confirms, and prints the planned runs by kind and the model loads with their core-seconds, counted as in the CI plan below. The runs as held, with the rerun allowance and one more timing for each delay point, are the stage's limit.

The leakage of every steady state of every cell is solved first, one operating point on each cell's leakage deck, because each energy window settles to the leakage of the state that its edge settles into. A state whose loop nets do not hold their levels is reported by name and left out.

Every cell then runs in each batch of the stage, in this order:

1. Confirmation: one transient for each side state of each delay arc, at the middle of the arc's grid. The output must cross and settle at the expected level. An arc that does not confirm is reported and left out.
2. Pin capacitance of every input.
3. Delay and transition tables, one load column at a time over every cell, so that each point's settle time and step come from its neighbours at smaller loads.
4. Hidden power: every state in which an input edge leaves the outputs still, at the first, middle and last slew of the pin's axis, then the written state of each group over the other slews (see the energy guide). A pin edge with a point that fails, or whose states cannot be grouped, is left out and reported under `arc:CELL/CORNER/PIN/EDGE/hidden_power`, and the stage fails unless that key stands in the pending list.

The jobs of a batch are queued by deck. A worker takes a job of the deck it holds while one waits. When none does, it moves to the deck with the most waiting jobs for each of its workers, counting itself, as long as that deck has more waiting jobs than workers, because a load of a harness deck (0.2 to 0.3 s in the two-core CI run of 7cd9ce3) costs less than one run. Otherwise it waits for the batch to end. A batch smaller than the pool goes to the workers that hold its decks, one for each deck first. Before, each worker kept to one cell's deck for a whole group of cells, and the two-core CI run of 550e936 spent 30% of characterisation's core time outside ngspice's analysis, while one worker waited for the other's cell.

| Run of 20fc8bf | Stage | Analysis | Wall on the workers | Ratio |
|---|---|---|---|---|
| CI, 2 workers | characterise | 978.3 s | 2 × 503.2 s | 1.03 |
| CI, 2 workers | unseen check | 549.7 s | 2 × 277.8 s | 1.01 |
| `make library` on a quiet 8-core machine, 8 workers | characterise | 1,264.0 s | 8 × 173.6 s | 1.10 |
| the same | unseen check | 641.1 s | 8 × 82.7 s | 1.03 |

A run takes longer on 8 busy cores than on 2 (0.438 s against 0.333 s for a delay run of characterise), and the ratio counts that as analysis, not as the pool's loss.

## Grids and tables

A table starts from the breakpoints of the shipped table of the same arc. Points are added in `grids/CORNER.json`, in ns and pF. Every delay arc of the six cells gets two added slews, 0.4286 ns and 0.988 ns, the geometric middles of the two slowest shipped intervals. The clock gates' CLK to GCLK tables also get two added loads, the geometric middles of their two largest load intervals (36.57 fF and 94.9 fF for dlclkp_1, 93.26 fF and 298.1 fF for sdlclkp_4). On the shipped grid the bilinear value between 282.3 and 650.7 ps, and between 650.7 ps and 1.5 ns, was up to 2% below the direct run (sdlclkp_4 CLK to GCLK fall at 466.5 ps and 34.24 fF: 378.5 ps against 386.1 ps in sign-off's arcs check).

Each table holds the slowest side state that its `when` allows: the cell_rise value at a point is the largest delay over every case with a rising output, and the same holds for each of the four tables. A point's settle time is twice the neighbour's delay and transition scaled by the load ratio, plus 0.2 ns, and the first column uses 1 ns. Its largest step follows its expected output transition, as the harness section describes. The transient stops 1.5 settle times after the measured ramp, and at least 6 ns after it, so that the energy window can close. A point that misses a crossing, its state or its window is rerun with twice the settle time (at least 6 ns), three times at most, and then fails by name. Its arc is not written, and the stage fails.

## Pin capacitance

Each input is ramped away from a side state and back, at 100 ps, with the output watched, at a largest step of 20 ps (on dfrtp_1's CLK with the worker of 550e936, the charge moved by 0.03% at most against the ramp's hundredth, 1.7 ps). These jobs start in the side state from the forcing switches, with no walk. The candidate states are the cases of every arc, delay arcs first, and the first that leaves the output within 10% of VDD is used. A clock gate needs a constraint case here, because CLK moves GCLK in every delay case. The capacitance of each edge is the charge from the input's source over that edge's ramp, divided by VDD. Charge that internal nodes draw through the gate after the ramp has ended comes too late to slow the driver, so it is not counted. At slow slews this leaves out charge that the driver does see (dfrtp_1 CLK rise: 1.878 fF over a 100 ps ramp against 2.071 fF over the whole swing), which stands in `signoff/pending` as `miss:capacitance_window`.

## Checks

| Check | Command | Bound |
|---|---|---|
| model set against the kit's whole section | `uxar check models` | 1e-9 relative or 1e-21 absolute, every figure |
| unseen points | `uxar check unseen` | 5% or 2 ps, whichever is larger, for timing; 5% or 1 fJ for internal power |
| pin capacitance by RC delay | `uxar check capacitance` | ratio within 1.3 either way |
| walked in on a plain deck | `uxar check walk` | 0.5% in delay and in transition, case by case |
| rewired harness against a plain instance | `uxar check wiring` | 0.1% in delay, 0.5% in power-rail energy |
| internal power against the supply less ½·C·VDD² | `uxar check load` | 5% or 1 fJ |
| hidden power groups against the switch-level model | `uxar check hidden` | exact |
| states of each hidden power group against its table | `uxar check spread` | 5% or 1 fJ |
| leakage groups against fresh operating points | `uxar check leakage` | 1% |
| written power and leakage against fresh runs | `uxar check reproduce` | 1% or 0.1 fJ |
| pending list | `uxar check pending` | no row names an accuracy check |

Each check prints its planned transients and model loads before it simulates and holds them, with reruns, as its limits. A check with more jobs than the CI plan counts for its cells stops before it simulates. The tests that need the built cells (`tests/flow/flow.rs`, `tests/probes.rs`, `tests/flow/mapping.rs`, `tests/walk.rs`, `tests/leakage.rs`, `tests/flow/components.rs`, `tests/power.rs` and `tests/opensta_power.rs`) are marked ignored for `cargo test` and run by `make checks`, except the two listed as `miss:capacitance_window` and `miss:opensta_gclk_when`. `make checks` runs each probe of `tests/probes.rs` in a process of its own, two at a time, because libngspice holds one circuit for each process and the probes would otherwise run one after another.

The unseen check takes every delay, transition and internal power table from the raw figures of the characterised cells, which are the tables that the writer takes, and runs every side state at the middle of every interval, in both axes at once (36 points for a 7 by 7 table). The energy of each run is judged with the same runs, as the energy guide describes. It does not read the written library, which leaves out what an earlier verdict failed. The direct value is the slowest side state, as in the table, and the interpolation is the bilinear one that static timing uses. A table misses when any point is past the bound. The verdict goes to `build/checks/unseen/CORNER.json`, and `uxar liberty` then leaves out every arc with a missed table. An arc that misses must stand in `signoff/pending` as `arc:CELL/CORNER/RELATED/PIN/TIMING_TYPE` with its measured error, otherwise the check fails.

The walk check is the second simulation of every written delay arc. At the middle slew and the smallest load of the arc's grid, it runs each case twice: on the harness, and on a plain deck (`build/decks/CORNER/CELL.walk.sp`, from `decks/walk.sp`) that has no forcing switches, so that the loops start wherever the operating point puts them and only the walk's edges set them. The plain deck leaves at least 2 ns after every walk move. The check prints both delays and transitions of every case with their difference, and the worst case. A case that differs by more than 0.5% fails the check, unless it stands in `signoff/pending` as `miss:walk:CELL/CORNER/RELATED/PIN/TIMING_TYPE` with its measured difference, and a row under which no case misses fails it too.

The capacitance check drives each input through 50 kΩ from a 1 ps step and takes the capacitance as the 50% delay over R·ln 2, at a largest time step of 20 ps (dfrtp_1's CLK delays moved by 0.05% against the 1 ps largest step used before, with the worker of 550e936). It compares the rise and fall values with the written ones. The two methods weigh a voltage-dependent capacitance differently, so they agree only to about 15%, but a factor of 2 cannot pass.

## CI plan

CI must end within 60 minutes on a 2-core machine, so `make test` runs `uxar plan` first and stops before any simulation when the run would not fit. You can run it yourself once the cells are extracted and discovered:

```
uxar plan --corner tt sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtp_1
```

Each stage and check counts its own runs for one cell, by kind, from the cell's description and the grids (`characterise::count` and the `count` of each check), and holds itself to that count before it simulates. The plan (`src/plan/`) adds the same counts up, as if every delay arc confirms and every arc is written, and costs each kind of run at its own rate; no stage reads the plan's totals. The limits that a stage is held to, and what a run of each kind and a load cost, are job control in `src/pool/limits.rs`. The plan reads the cell descriptions, the grids file and the worker count (`UXAR_WORKERS`, else one for each core). A missing cell file, a garbled grids file or a missing netlist makes it fail. It prints the rates, one row for each stage with its runs by kind and for each fixed allowance, then the total, and it exits with status 1 when the total is over 6,500 core-seconds. That is 60 minutes on 2 cores, 7,200 core-seconds, less the 10% by which the plan may miss what a run takes.

| Stage | Planned runs | Rerun allowance |
|---|---|---|
| characterise | one operating point for each cell, counted as its states; one confirmation for each case of each delay arc; cases × slews × loads delay runs for the tables; inputs × quiet candidate states for pin capacitance; each quiet state of each pin edge at 3 slews, and over the other slews as if it were a group of its own | a tenth of the table and hidden power points, at least 3 |
| models check | 2 delay runs for each cell, and the operating point of every state on both sides | none |
| unseen check | cases × (slews − 1) × (loads − 1) delay runs for each delay arc | a tenth of the points, at least 3 |
| capacitance check | inputs × quiet candidate states | none |
| walk check | a delay run and a plain-deck run for each case of each delay arc | a tenth of the points, at least 3 |
| wiring check | 2 delay runs for each cell | a tenth of the points, at least 3 |
| load check | a delay run for each case of each delay arc | a tenth of the points, at least 3 |
| reproduce check | each quiet state of each pin edge at 3 slews, 5 delay runs for each case of each delay arc, and the operating point of every state | a tenth of the points, at least 3 |
| leakage check | the operating point of every state, one job and one load for each cell | none |

A hidden power chain counts one run for each slew it measures, and an operating point one for each state it solves. The groups of hidden power are only known once the states have run, so the stage is held to table runs as if every quiet state formed a group of its own, while the plan expects one group for each set of internal nets that the quiet states of a pin edge move, because states that move the same nets draw about the same energy. For the six cells the plan expects 79 groups, and 86 formed in the two-core CI run of fb92ea7 (the clock gates' CLK falls, which form none, left out). A point still reruns at most 3 times, and the allowance is shared by every point of the stage. The allowance is at least 3, so that a single point can use all of its reruns. The rerun allowance is held by count and is not costed, because a clean run takes none.

Each rate is the core-seconds of one counted run in the two-core CI run of a clean clone: the stage's wall time on its 2 workers, less its deck loads, shared among its kinds by their analysis seconds. The constants in `src/pool/limits.rs` name that run.

| Kind | Counted run | Mean analysis in the two-core CI run of 7cd9ce3 | Core-seconds |
|---|---|---|---|
| delay | a delay and transition run with its energy window, walked in | 0.339 s over 3,921 runs | 0.34 |
| confirmation | a walk and one crossing, with no energy window | 0.323 s over 30 runs | 0.33 |
| hidden | one slew of a hidden power chain, its share of the walk included | 0.229 s over 1,328 slews | 0.23 |
| capacitance | one ramp of a pin away from its state and back | 0.132 s over 195 runs | 0.13 |
| rc | the capacitance check's step through its resistor and back | 0.124 s over 195 runs | 0.13 |
| walk | the walk check's run on a plain deck | 0.277 s over 30 runs | 0.28 |
| constraint | a constraint search run, with no energy window | none in that run; a dfrtp_1 CLK to Q run with a 1 ns settle after its walk and after its edge took 0.29 s on one core beside other work | 0.3 |
| operating point | one state of a leakage deck | 0.032 s over 420 states, 0.052 core-seconds with the leakage check's wait for its largest deck | 0.05 |
| model load | one harness or leakage deck on the model set | 0.294 s over 166 loads | 0.3 |
| load of the whole section | one deck in the models check, on a fresh worker | 6.67 s over 12 loads | 7 |

In that run characterise spent 1.01 times its analysis seconds on its workers, less its deck loads, and the unseen check 1.007, so the time outside ngspice's analysis is about 1%.

Model loads follow from how the pool hands out decks. Within a batch a worker leaves a deck only when the deck has no waiting job, and no job joins a batch once it runs, so each busy worker loads each deck of the batch once at most. That is the bound that a stage is held to. The plan counts each deck once and each busy worker once more in every batch, within the bound. Characterise runs the leakage decks, then confirmation, pin capacitance, each load column and the two hidden power batches, each over every cell, and may rerun each column and each hidden power batch 3 times.

| Stage | Expected model loads | Bound |
|---|---|---|
| characterise | each cell's leakage deck, then the cells plus the busy workers in every batch | every busy worker on every cell's deck in every batch and rerun batch |
| models check | the cells' harness decks and their leakage decks, each once; each of those decks of the whole section once, on a fresh worker | the same |
| unseen, capacitance and load checks | the cells plus the busy workers | every busy worker on every deck, in the batch and in 3 rerun batches |
| walk and wiring checks | twice the cells plus the busy workers | the same, on twice the decks |
| reproduce check | twice the cells plus the busy workers | the same, on twice the decks |
| leakage check | each cell's leakage deck | the same |

Each stage holds two limits by count. The run limit is the planned runs plus the rerun allowance, and the load limit is the load bound. A batch that would pass the run limit, or a rerun batch that would pass the rerun allowance, is refused before it runs. The loads are checked after each batch, because a worker reports a load with its result, and a stage past its load limit fails with its name and the counts. A worker that crashes holds no deck afterwards, and its restarted process loads the deck again. A stage with no plan runs nothing. At its end every stage prints its analysis seconds and its wall seconds on its workers against its planned core-seconds, and the runs and analysis seconds of each kind, so that you can see where the time went.

The steps that uxar does not plan by count stand in the total as fixed allowances. Each is the step's wall time in the two-core CI run of a clean clone, times two, rounded up.

| Step | Wall time in the two-core CI run of 20fc8bf | Core-seconds |
|---|---|---|
| release build from a clean clone | 56 s | 115 |
| `cargo test --release --lib --tests` after the release build | 74 s | 150 |
| extraction and discovery, once for the plan and once for the library | 2 × 8 s | 35 |
| library writes and the pending list | under 1 s | 5 |
| tests of `make checks`, each probe in a process of its own, two at a time | 27 s | 55 |
| Yosys mapping | under 1 s | 5 |
| sign-off with its five faults | 130 s | 260 |

## Rules for the parts not built yet

Constraints are not written yet. These rules come from measured cases and hold when they are built:

- A constraint point is the largest value over every side state and stored value that its `when` allows, and the unseen check runs each of them.
- A clock-gate setup or hold point fails when the gated clock leaves its expected level by more than 10% of VDD at any time, besides a wrong final value or a 10% push-out of the clock-to-output delay.
- A latch setup is judged by the push-out of the data-to-output delay, because the closing edge moves no output.
- The falling-clock power group of a flip-flop is split by whether the master changes, and the reproduction check runs every state that a group's `when` covers.
- Minimum pulse width is checked by runs just above and just below the written width.

## Summary line

The stage ends with a line that gives the counted runs, the model loads with their summed and mean load seconds, the summed ngspice analysis seconds, the reruns and the points timed again, then the analysis and wall seconds on the workers against the planned core-seconds, and the runs and analysis seconds of each kind. A second line gives the reruns, the points timed again and the model loads against their limits, and one line for each cell gives the runs it took against its plan. Every check ends with the same totals.
