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
| Plan | `uxar plan --corner tt CELL...` | transients, model loads and core-seconds of every stage, on the terminal |
| Characterise | `uxar characterise --corner tt CELL...` | leakage of every state, arc confirmation, `build/results/tt/CELL.json` with the energy of every delay point and of every quiet input edge |
| Energy | `uxar energy --corner tt CELL` | energy by sub-circuit at the middle of each arc's grid and leakage by state, on the terminal |
| Model | `uxar liberty --corner tt` | `build/lib/tt/uxar_tt.lib` |
| Check | `uxar check models`, `unseen`, `capacitance`, `walk`, `wiring`, `load`, `hidden`, `spread`, `leakage`, `reproduce` | verdict tables, `build/checks/unseen/tt.json` |
| Map | `make mapping` | Yosys log in `build/mapping.log` |

Discovery reads the plain kit netlist and finds, for every side state, the input moves that walk the cell into it. Characterisation simulates the extracted netlist, which is the one that sign-off simulates, and walks the cell into each side state with real input edges before the measured one. `make library` writes the library, runs the unseen-point check, and writes it again without any arc that missed.

## Results

These figures come from `.ci/run` on a clean clone of commit 4ac72c8 with an empty HOME, held to two cores with `taskset -c 0,1`, so that the pool ran 2 workers as on the smallest CI machine. The run took 46 min 10 s and ended with `SIGNOFF PASS`. The same run of f356ee3, before the model set, took 51 min 50 s.

| Stage | Figures |
|---|---|
| plan | 5,131 core-seconds of 7,000, printed before any simulation (6,254 before the model set) |
| characterise | 84 steady states solved in 6 operating points, then 2,676 transients (hidden power included), 12 model loads of 0.744 s on the mean, no reruns, 1,878.3 s of ngspice analysis in 1,380.3 s of wall time |
| hidden power | 242 quiet states of 34 pin edges at three slews, 86 written group tables on the input pins. The clock gates' CLK falls are left out and listed |
| models check | 796 figures of the six cells on the model set and on the kit's whole tt section, every pair the same number (largest difference 0, against 1e-9 relative or 1e-21 absolute) |
| unseen check | over 30 timing tables the worst errors were 4.01% and 6.74 ps, against 5% or 2 ps; over 20 power tables 9.02% and 0.19 fJ, against 5% or 1 fJ; none past its bound |
| capacitance check | worst ratio 0.845 (dlxtp_1 D rising), against 1.3 either way |
| walk check | worst 0.126% (dlxtp_1 D to Q, case 0), against 0.5% |
| wiring check | within 0.1% in delay and 0.5% in rail energy |
| load check | 0 of 8 arcs missed |
| hidden check | 32 of 34 pin edges pass; dlclkp_1 and sdlclkp_4 CLK fall fail with no group and stand as left-out arcs |
| spread check | 0 of 86 group tables failed, worst 1.439 fJ (4.69%, sdfxtp_1 SCE fall at 1.5 ns), against 5% or 1 fJ |
| leakage check | 0 of 84 states failed, and cell_leakage_power the largest state in every cell |
| reproduce check | 0 of 442 entries failed (hidden power 258, internal energy 100, leakage 84) |
| sign-off | median error 4.74% against the kit's tables, and all five planted faults caught |

The library that this run wrote is byte for byte the one of the CI run of e86a581, before the model set. The faults print `model nokit_fd_pr__` (nokit), `8 of 8 arcs failed the load check` (drop_load_energy), `FAIL sky130_fd_sc_hd__sdfxtp_1 CLK rise` (drop_clock_when), `3 of 3 entries failed the reproduce check` (long_clock_inverter) and `2 of 84 states` (leakage_swap).

Sign-off's arcs check compares each input pin's rise plus fall energy at 10 ps with its own run within a factor of 1.35. It passes, but the deselected data pins read near zero in the library against its run (sdfxtp_1 D: 0.0105 fJ against 0.648 fJ, edfxtp_1 D: 0.0100 fJ against 0.964 fJ), because the library measures each edge 8 ns after the pin's return edge. That case stands as `miss:hidden_history`.

After that run the load rates and the fixed allowances of the plan were set to what it measured (see the characterisation guide), so `uxar plan` now prints 4,850 core-seconds for the same cells on 2 workers. The run's own wall time, 2,770 s on 2 cores or 5,540 core-seconds, is above that, because a hidden power run takes longer than the 0.45 s that the plan counts for every transient (1,878.3 s of analysis over 2,676 transients in characterise).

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
