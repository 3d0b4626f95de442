# uxar

uxar characterises sequential standard cells from their transistor netlists. It reads a cell's netlist, finds its rails, storage loops, clock, function and timing arcs without being told, simulates every arc in ngspice through libngspice, and writes a Liberty library that OpenSTA and Yosys read. The first library is built from the sky130_fd_sc_hd cells at the tt corner (1.80 V, 25 C). At present it holds sky130_fd_sc_hd__dfrtp_1 (a flip-flop with an asynchronous clear) and sky130_fd_sc_hd__dlxtp_1 (a latch), with their delay and transition tables and pin capacitances.

## On a fresh machine

Run the main job, which writes the library of the written cells at tt to `build/lib/tt/uxar_tt.lib`:

    make library

Run the tests, which build uxar, run its unit and integration tests, make the library afresh, map a small design onto it with Yosys, print the pending list and run sign-off:

    make test

Both need the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`), Rust, libngspice in `/usr/local/lib`, Magic, Yosys, OpenSTA, and `signoff`, the project's sign-off tool. `.ci/run` sets up the toolchain paths and runs `make test`.

Sign-off is `signoff run signoff/uxar.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, which CI prints.

## Flow

Each stage reads and writes files under `build/`, so you can rerun any stage alone.

| Stage | Command | Writes |
|---|---|---|
| Extract | `make netlists` | `build/netlists/CELL.spice` (Magic, C only, from `signoff extract`) |
| Discover | `uxar discover CELL` | `build/cells/CELL.json`, tables and findings on the terminal |
| Characterise | `uxar characterise --corner tt CELL...` | arc confirmation, `build/results/tt/CELL.json` |
| Model | `uxar liberty --corner tt` | `build/lib/tt/uxar_tt.lib` |
| Check | `uxar check unseen` | `build/checks/unseen/tt.json`, a verdict table |
| Map | `make mapping` | Yosys log in `build/mapping.log` |

Discovery reads the plain kit netlist. Characterisation simulates the extracted netlist, which is the one that sign-off simulates.

## Crates

uxar is one Rust crate. It uses nom for the SPICE and Liberty parsers, clap for the command line, and serde with serde_json for its files. The ngspice interface is a hand-written FFI to `sharedspice.h`.
