# uxar

uxar characterises sequential standard cells from their transistor netlists. It reads a cell's netlist, finds its rails, storage loops, clock, function and timing arcs without being told, simulates every arc in ngspice through libngspice, and writes a Liberty library that OpenSTA and Yosys read. The first library is built from sky130_fd_sc_hd cells at the tt corner (1.80 V, 25 C). It holds sky130_fd_sc_hd__dfrtp_1 (a flip-flop with an asynchronous clear) and sky130_fd_sc_hd__dlxtp_1 (a latch), with their delay and transition tables and pin capacitances. Constraints, power and the other four cells are open items in `signoff/pending`.

## On a fresh machine

Run the main job, which writes the library of the written cells at tt to `build/lib/tt/uxar_tt.lib`:

    make library

Run the tests, which build uxar, run its unit and integration tests, make the library afresh, run the project's own checks, map a small design onto the library with Yosys, print the pending list and run sign-off:

    make test

Both need the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), Rust, libngspice in `/usr/local/lib`, Magic, Yosys, OpenSTA, and `signoff`, the sign-off tool that the project needs. `.ci/run` sets up the toolchain paths, installs the system packages and runs `make test`.

Sign-off is `signoff run signoff/uxar.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints with its row count.

## Flow

Each stage reads and writes files under `build/`, so you can rerun any stage alone.

| Stage | Command | Writes |
|---|---|---|
| Extract | `make netlists` | `build/netlists/CELL.spice` (Magic, C only, from `signoff extract`) |
| Discover | `uxar discover CELL` | `build/cells/CELL.json`, tables and findings on the terminal |
| Characterise | `uxar characterise --corner tt CELL...` | arc confirmation, `build/results/tt/CELL.json` |
| Model | `uxar liberty --corner tt` | `build/lib/tt/uxar_tt.lib` |
| Check | `uxar check unseen`, `uxar check capacitance` | verdict tables, `build/checks/unseen/tt.json` |
| Map | `make mapping` | Yosys log in `build/mapping.log` |

Discovery reads the plain kit netlist. Characterisation simulates the extracted netlist, which is the one that sign-off simulates. `make library` writes the library, runs the unseen-point check, and writes it again without any arc that missed.

## Results

In the `make test` run of `.ci/run` on a clean clone of the final tree (8 workers, 6 min 17 s in all), characterisation of the two cells took 532 transients, 8 model loads, 141.8 s of ngspice analysis and 28.5 s of wall time. Twelve of those transients gave no value: they were side states rejected for pin capacitance because the output moved. The unseen-point check ran 360 transients at the middle of every interval of the 14 tables. Its worst error was 3.33% (2.89 ps, the fall transition of dfrtp_1 RESET_B to Q), against a bound of 5% or 2 ps. The worst ratio of RC-delay to written pin capacitance was 0.845 (dlxtp_1 D rising), against a bound of 1.3 either way. Sign-off ended with `SIGNOFF OPEN`: its reference, logic, arcs and fault checks passed, and the four cells not built yet stand in the pending list.

## Documents

| Document | Contents |
|---|---|
| `doc/discovery.md` | how rails, stages, loops, roles, the function and the arcs are found |
| `doc/characterisation.md` | harness, stages, grids, pin capacitance, the project's checks |
| `doc/liberty.md` | what the writer takes from where, and what it leaves out |
| `doc/design_review.rst` | the design review findings with their fixes and tests |

## Crates

uxar is one Rust crate. It uses nom for the SPICE and Liberty parsers, clap for the command line, and serde with serde_json for its files. The ngspice interface is a hand-written FFI to `sharedspice.h`.
