# uxar

uxar characterises sequential standard cells from their transistor netlists. It reads a cell's netlist, finds its rails, storage loops, clock, function and timing arcs without being told, simulates every arc in ngspice through libngspice, and writes a Liberty library that OpenSTA and Yosys read. The first library is built from sky130_fd_sc_hd cells at the tt corner (1.80 V, 25 C). It holds six cells with their delay and transition tables, the internal power of every output arc, the hidden power of every input pin, the leakage of every state and their pin capacitances:

| Cell | Kind | Written as |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | flip-flop with an asynchronous clear | `ff`, CLK to Q and RESET_B to Q |
| sky130_fd_sc_hd__sdfxtp_1 | scan flip-flop | `ff` with `next_state` (D&!SCE) \| (SCD&SCE), CLK to Q |
| sky130_fd_sc_hd__edfxtp_1 | flip-flop with a data enable | `ff` with `next_state` (D&DE) \| (!DE&IQ), CLK to Q |
| sky130_fd_sc_hd__dlxtp_1 | latch | `latch`, GATE to Q and D to Q |
| sky130_fd_sc_hd__dlclkp_1 | clock gate | `clock_gating_integrated_cell` `latch_posedge`, CLK to GCLK |
| sky130_fd_sc_hd__sdlclkp_4 | clock gate with a test pin | `clock_gating_integrated_cell` `latch_posedge_precontrol`, CLK to GCLK |

Every delay point also measures the energy of its edge, split by sub-circuit, and every steady state of each cell has its leakage from a DC operating point. Every edge of every input pin is also run in each state where it leaves the outputs still. They are stored with the raw figures and printed by `uxar energy`, and the internal_power groups of the output and input pins and the leakage_power groups are written from them. The constraint tables are open items in `signoff/pending`, and so is the hidden power of the clock gates' CLK falls, which no `when` over their input pins can part from the falls that move GCLK.

## On a fresh machine

Run the main job, which writes the library of the written cells at tt to `build/lib/tt/uxar_tt.lib`:

    make library

Run the tests, which build uxar, print the CI plan and stop if it is over budget, run the unit and integration tests, make the library afresh, run the project's own checks, map a small design onto the library with Yosys, print the pending list and run sign-off:

    make test

Both need the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), Rust, libngspice in `/usr/local/lib`, Magic, Yosys, OpenSTA, and `signoff`, the sign-off tool that the project needs. `.ci/run` sets up the toolchain paths, installs the system packages and runs `make test`.

Sign-off is `signoff run signoff/uxar.toml`, which `make signoff` runs with `-v` so that every item is printed, each planted fault among them. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints with its row count. The pending list also names the parts that are not built yet (constraint tables, the event model, the register bank and the slow corners), which sign-off does not judge, so no release is cut while it holds a row, whatever sign-off's last line says.

## Flow

Each stage reads and writes files under `build/`, so you can rerun any stage alone.

| Stage | Command | Writes |
|---|---|---|
| Extract | `make netlists` | `build/netlists/CELL.spice` (Magic, C only, from `signoff extract`) |
| Discover | `uxar discover CELL` | `build/cells/CELL.json`, tables and findings on the terminal |
| Models | `make models` (`uxar models --corner tt CELL...`) | `build/models/tt.spice`, the part of the kit's tt section that the cells' devices need |
| Plan | `uxar plan --corner tt CELL...` | runs by kind, model loads and core-seconds of every stage at the measured rates, on the terminal |
| Characterise | `uxar characterise --corner tt CELL...` | leakage of every state, arc confirmation, `build/results/tt/CELL.json` with the energy of every delay point and of every quiet input edge |
| Energy | `uxar energy --corner tt CELL` | energy by sub-circuit at the middle of each arc's grid and leakage by state, on the terminal |
| Model | `uxar liberty --corner tt` | `build/lib/tt/uxar_tt.lib` |
| Check | `uxar check models`, `unseen`, `capacitance`, `walk`, `wiring`, `load`, `hidden`, `spread`, `leakage`, `reproduce` | verdict tables, `build/checks/unseen/tt.json` |
| Map | `make mapping` | Yosys log in `build/mapping.log` |

Discovery reads the plain kit netlist and finds, for every side state, the input moves that walk the cell into it. Characterisation simulates the extracted netlist, which is the one that sign-off simulates, and walks the cell into each side state with real input edges before the measured one. `make library` writes the library, runs the unseen-point check, and writes it again without any arc that missed.

## Results

These figures come from `.ci/run` on a clean clone of commit 20fc8bf with an empty HOME, held to two cores with `taskset -c 0,1`, so that the pool ran 2 workers as on the smallest CI machine. The run took 21 min 0 s and ended with `SIGNOFF PASS`. The same run of 550e936, before the runs were repaired, took 38 min 17 s on the same machine, while other work ran on its other cores. The run of cdb0901, after the last changes to the tests, took 20 min 50 s, printed a plan of 2,485 core-seconds against the 2,500 it used, and wrote the same library byte for byte.

| Stage | Figures |
|---|---|
| plan | 2,445 core-seconds of 6,500, printed before any simulation, against the 2,518 that the run used (wall time times 2) |
| characterise | 84 steady states solved in 6 operating points, then 3,449 counted runs (hidden power at one for each slew), 75 model loads of 0.256 s on the mean, no reruns and no point timed again, 978.3 s of ngspice analysis in 503.2 s of wall time |
| hidden power | 242 quiet states of 34 pin edges at three slews, 86 written group tables on the input pins. The clock gates' CLK falls are left out and listed |
| models check | 796 figures of the six cells on the model set and on the kit's whole tt section, every pair the same number (largest difference 0, against 1e-9 relative or 1e-21 absolute) |
| unseen check | over 30 timing tables the worst errors were 4.00% and 6.74 ps, against 5% or 2 ps; over 20 power tables 9.17% and 0.19 fJ, against 5% or 1 fJ; none past its bound |
| capacitance check | worst ratio 0.845 (dlxtp_1 D rising), against 1.3 either way |
| walk check | worst 0.171% (dlxtp_1 D to Q, case 1), against 0.5% |
| wiring check | within 0.1% in delay and 0.5% in rail energy |
| load check | 0 of 8 arcs missed |
| hidden check | 32 of 34 pin edges pass; dlclkp_1 and sdlclkp_4 CLK fall fail with no group and stand as left-out arcs |
| spread check | 0 of 86 group tables failed, worst 1.431 fJ (4.66%, sdfxtp_1 SCE fall at 1.5 ns), against 5% or 1 fJ |
| leakage check | 0 of 84 states failed, and cell_leakage_power the largest state in every cell |
| reproduce check | 0 of 442 entries failed (hidden power 258, internal energy 100, leakage 84) |
| slowest walk | dfrtp_1 RESET_B to Q fall with CLK=1, D=1 at 1.5 ns into 0.1749 pF: 2.042 nA when its window opens, no rerun; the same window opened 1 ns after the walk's last move misses at 120.7 µA |
| sign-off | median error 4.75% against the kit's tables, and all five planted faults caught |

The faults print `model nokit_fd_pr__` (nokit), `8 of 8 arcs failed the load check` (drop_load_energy), `FAIL sky130_fd_sc_hd__sdfxtp_1 CLK rise` (drop_clock_when), `3 of 3 entries failed the reproduce check` (long_clock_inverter) and `2 of 84 states` (leakage_swap).

The library that this run wrote was compared entry by entry with the one that the run of 550e936 wrote. No entry moved past 0.2% or 0.1 ps for delays and transitions, or past 0.2% or 0.05 fJ for power, and every leakage and index entry is the same.

| Entries | Count | Largest difference | Largest share |
|---|---|---|---|
| delay | 1,017 | 0.065 ps, 0.010% (dlxtp_1 D to Q fall at 1.5 ns and 8.95 fF) | 0.019%, 0.044 ps (dlclkp_1 CLK to GCLK rise at 1.5 ns and 0.5 fF) |
| transition | 1,017 | 0.340 ps, 0.116% (dfrtp_1 CLK to Q fall at 23 ps and 65.9 fF) | 0.215%, 0.088 ps (edfxtp_1 CLK to Q rise at 0.2823 ns and 1.3 fF) |
| internal power | 2,006 | 0.055 fJ, 0.030% (sdlclkp_4 CLK to GCLK rise at 0.65 ns and 93.3 fF) | 19.3%, 0.0011 fJ of 5.6 aJ (sdlclkp_4 GATE rise when CLK&!SCE at 0.1225 ns) |
| pin capacitance | 51 | 0.8 aF, 0.020% (sdlclkp_4 CLK fall_capacitance) | 0.027%, 0.5 aF (dlclkp_1 GATE rise_capacitance) |
| leakage | 90 | 0 | 0 |

Stage by stage, on two cores (wall seconds):

| Stage | 550e936 | 20fc8bf |
|---|---|---|
| release build | 75 | 56 |
| unit and integration tests | about 150 | 74 |
| characterise | 1,062 | 504 |
| unseen check | 352 | 279 |
| models check | 153 | 53 |
| capacitance check | 135 | 14 |
| walk, wiring, load, hidden, spread and leakage checks | 49 | 30 |
| reproduce check | 144 | 73 |
| tests of `make checks` | 47 | 27 |
| sign-off with its faults | 178 | 130 |
| whole run | 2,297 | 1,259 |

The figures of 550e936 come from its own `.ci/run` on the same machine, while other work ran on its other cores, and its checks, from the models check to sign-off, and its unseen check were timed once more on two cores of the built tree. The runs became cheaper without losing a figure: a largest step of 100 ps where the cell is quiet, kept at 20 ps for a slow output edge, a windowless arc confirmation, vectors saved only where a measure reads them, pin capacitance and its check at a 20 ps step, a pool in which every worker takes any cell's jobs, the models check on a leakage deck a cell, fewer test binaries and a release profile without its LTO pass. The characterisation guide gives what each setting costs and buys.

Sign-off's arcs check compares each input pin's rise plus fall energy at 10 ps with its own run within a factor of 1.35. It passes, but the deselected data pins read near zero in the library against its run (sdfxtp_1 D: 0.0105 fJ against 0.648 fJ, edfxtp_1 D: 0.0100 fJ against 0.964 fJ), because the library measures each edge 8 ns after the pin's return edge. That case stands as `miss:hidden_history`.

## Source layout

The modules stand in floors in the order the data flows. A module imports only modules on its own floor or below, and no two import each other.

| Floor | Path | Contents |
|---|---|---|
| 1 | `src/kit.rs` | kit paths, corners and the device table |
| 1 | `src/cell.rs` | the discovered cell description, `build/cells/CELL.json` |
| 1 | `src/paths.rs` | the build paths that several stages name |
| 1 | `src/pending.rs` | the pending list and its keys |
| 1 | `src/spice/` | netlist parser and flattening |
| 1 | `src/liberty/` | Liberty reader: parser, header and function strings |
| 1 | `src/measure/` | thresholds, delay and slew, energy windows, leakage and capacitance measures |
| 2 | `src/circuit/` | transistor graph and channel-connected stages |
| 2 | `src/ngspice/` | libngspice FFI, session and callbacks |
| 3 | `src/harness/` | harness deck filling, stimulus walks and component sources |
| 3 | `src/pool/` | worker processes, jobs, the pool of one stage and its limits |
| 4 | `src/discover/` | loops, roles, function, arcs, states, walks and findings |
| 4 | `src/characterise/` | grids, benches, tables, hidden power, leakage and each cell's count of its runs |
| 5 | `src/checks/` | the project's own checks, each with the count of its runs |
| 5 | `src/energy/` | energy by sub-circuit |
| 6 | `src/library/` | the Liberty writer and the `uxar liberty` command |
| 6 | `src/plan/` | the CI plan, which adds up the counts of every stage and check |
| 7 | `src/main.rs` | command line (clap); `src/lib.rs` names the modules |

Discovery, on floor 4, runs its arc confirmation with characterise's confirmation; characterise does not import discovery.

## Crates

uxar is one Rust crate. It uses nom for the SPICE and Liberty parsers, clap for the command line, and serde with serde_json for its files. The ngspice interface is a hand-written FFI to `sharedspice.h`.

## Tests

The unit tests sit beside the code in `src/`. The integration tests are gathered into a few binaries by topic, because every binary links the whole crate and costs its own compile. Each test file is a module of its binary under the name it had as a file, so you run one test as, for example, `cargo test --release --test discover discover_cells::dfrtp_1`.

| Binary | Files | Contents |
|---|---|---|
| `discover` | `tests/discover/` | discovery of the kit cells, the discover command, structures, switch-level evaluation and findings |
| `liberty` | `tests/liberty/` | the Liberty reader and writer, `uxar liberty`, the load check and the unseen points |
| `simulation` | `tests/simulation/` | the ngspice session, the worker, the pool, the stage limits and the characterise and plan commands |
| `flow` | `tests/flow/` | stage hand-offs, mapping and the supply components of the built cells |
| `energy`, `walk`, `leakage`, `power`, `probes`, `loads`, `opensta_power` | `tests/NAME.rs` | one file each |

A file that runs ngspice inside the test process keeps a binary of its own, because libngspice holds one circuit for each process and every further deck of a process loads more slowly. `simulation` holds one such file (`session.rs`), and its other files reach ngspice through worker processes. `opensta_power.rs` keeps its own binary and path, which `signoff/pending` names.

The session, pool and energy tests build the kit inverter's model set in their scratch folders and load it in place of the kit's whole tt section. `build/models/` does not exist yet when `make test` runs `cargo test`, and the whole section takes about 8 s to load where the model set takes 0.2 s.
