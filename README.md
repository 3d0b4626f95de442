# uxar

uxar characterises sequential standard cells from their transistor netlists. It reads a cell's netlist, finds its rails, storage loops, clock, function and timing arcs without being told, simulates every arc in ngspice through libngspice, and writes a Liberty library that OpenSTA and Yosys read. The first library is built from sky130_fd_sc_hd cells at the tt corner (1.80 V, 25 C). It holds six cells with their delay and transition tables and pin capacitances:

| Cell | Kind | Written as |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | flip-flop with an asynchronous clear | `ff`, CLK to Q and RESET_B to Q |
| sky130_fd_sc_hd__sdfxtp_1 | scan flip-flop | `ff` with `next_state` (D&!SCE) \| (SCD&SCE), CLK to Q |
| sky130_fd_sc_hd__edfxtp_1 | flip-flop with a data enable | `ff` with `next_state` (D&DE) \| (!DE&IQ), CLK to Q |
| sky130_fd_sc_hd__dlxtp_1 | latch | `latch`, GATE to Q and D to Q |
| sky130_fd_sc_hd__dlclkp_1 | clock gate | `clock_gating_integrated_cell` `latch_posedge`, CLK to GCLK |
| sky130_fd_sc_hd__sdlclkp_4 | clock gate with a test pin | `clock_gating_integrated_cell` `latch_posedge_precontrol`, CLK to GCLK |

Constraints and power are open items in `signoff/pending`.

## On a fresh machine

Run the main job, which writes the library of the written cells at tt to `build/lib/tt/uxar_tt.lib`:

    make library

Run the tests, which build uxar, print the CI plan and stop if it is over budget, run the unit and integration tests, make the library afresh, run the project's own checks, map a small design onto the library with Yosys, print the pending list and run sign-off:

    make test

Both need the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), Rust, libngspice in `/usr/local/lib`, Magic, Yosys, OpenSTA, and `signoff`, the sign-off tool that the project needs. `.ci/run` sets up the toolchain paths, installs the system packages and runs `make test`.

Sign-off is `signoff run signoff/uxar.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints with its row count. The pending list also names the parts that are not built yet (constraint tables, power, the event model, the register bank and the slow corners), which sign-off does not judge, so no release is cut while it holds a row, whatever sign-off's last line says.

## Flow

Each stage reads and writes files under `build/`, so you can rerun any stage alone.

| Stage | Command | Writes |
|---|---|---|
| Extract | `make netlists` | `build/netlists/CELL.spice` (Magic, C only, from `signoff extract`) |
| Discover | `uxar discover CELL` | `build/cells/CELL.json`, tables and findings on the terminal |
| Plan | `uxar plan --corner tt CELL...` | transients, model loads and core-seconds of every stage, on the terminal |
| Characterise | `uxar characterise --corner tt CELL...` | arc confirmation, `build/results/tt/CELL.json` |
| Model | `uxar liberty --corner tt` | `build/lib/tt/uxar_tt.lib` |
| Check | `uxar check unseen`, `uxar check capacitance`, `uxar check walk` | verdict tables, `build/checks/unseen/tt.json` |
| Map | `make mapping` | Yosys log in `build/mapping.log` |

Discovery reads the plain kit netlist and finds, for every side state, the input moves that walk the cell into it. Characterisation simulates the extracted netlist, which is the one that sign-off simulates, and walks the cell into each side state with real input edges before the measured one. `make library` writes the library, runs the unseen-point check, and writes it again without any arc that missed.

## Results

These figures come from `.ci/run` on a clean clone of commit f708fa7 with an empty HOME, held to two cores with `taskset -c 0,1`, so that the pool ran 2 workers as on the smallest CI machine. The run took 31 min 47 s and ended with `SIGNOFF PASS`.

| Stage | Figures |
|---|---|
| plan | 2,554 core-seconds of 7,000, printed before any simulation |
| characterise | 1,695 transients as planned, 6 model loads, no reruns, 853.7 s of ngspice analysis in 663.6 s of wall time |
| unseen check | 1,080 transients over the 30 tables, worst 3.96% (0.89 ps, the fall transition of dlclkp_1 CLK to GCLK) and 16.77 ps (2.41%, the fall delay of dfrtp_1 RESET_B to Q), against 5% or 2 ps |
| capacitance check | 195 transients, worst ratio 0.845 (dlxtp_1 D rising), against 1.3 either way |
| sign-off | median error 4.86% against the kit's tables over 1,470 entries (edfxtp_1 furthest, at 6.4%), all 77 delay, slew and capacitance items within bounds |

Of the characterise transients, 46 gave no value. They were side states rejected for pin capacitance because the output moved.

## Documents

| Document | Contents |
|---|---|
| `doc/discovery.md` | how rails, stages, loops, roles, the function and the arcs are found |
| `doc/characterisation.md` | harness, stages, grids, pin capacitance, the project's checks |
| `doc/liberty.md` | what the writer takes from where, and what it leaves out |
| `doc/design_review.rst` | the design review findings with their fixes and tests |

## Crates

uxar is one Rust crate. It uses nom for the SPICE and Liberty parsers, clap for the command line, and serde with serde_json for its files. The ngspice interface is a hand-written FFI to `sharedspice.h`.
