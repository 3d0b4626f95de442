# Cell discovery

Discovery reads the transistor netlist of a sequential cell and finds its rails, stages, storage loops, function and timing arcs without being told any of them. Nothing is taken from pin names except where two inputs play exactly the same part in the function. The result is written as `CELL.json`, which every later stage reads.

## Running it

```
uxar discover dfrtp_1
uxar discover sky130_fd_sc_hd__dlxtp_1 --netlist my.spice --out build/cells
```

A short name is completed with the library prefix. The kit netlist under `$PDK_ROOT` is read unless you give `--netlist`. The command prints its tables (pins, stages, loops, function, arcs and their cases, findings) and writes `OUT/NAME.json` with the full cell name, by default under `build/cells`. The file is written through a temporary file, so a failed run leaves an earlier file as it was.

| Exit status | Meaning |
|---|---|
| 0 | the cell was discovered and written |
| 1 | the netlist cannot be read or parsed, or the cell cannot be discovered |
| 2 | a device model is not in the kit device table (the message names the model and its kit) |

Parse errors name the file and line. With `--confirm`, each delay arc is also confirmed on the extracted netlist in `build/netlists/`, as `uxar characterise` does before it simulates (see the characterisation guide).

## Netlists

The parser reads `.subckt` and `.ends`, `X`, `M`, `C` and `R` elements, `+` continuation lines, `*` comment lines and inline `$` and `;` comments, and `.include` relative to the including file. Keywords are not case-sensitive. Numbers take the SPICE scale suffixes (f p n u m k meg g t, and mil), so the kit's `w=420000u` reads as 0.42. Calls to other subcircuits of the netlist are flattened, and their inner nets are named `INSTANCE/NET`.

Device models are looked up in the kit device table. Models of `sky130_fd_pr__nfet_*` and `sky130_fd_pr__special_nfet_*` are n-channel, and models of `sky130_fd_pr__pfet_*` and `sky130_fd_pr__special_pfet_*` are p-channel. Diodes and capacitors are left out of the graph. A resistor stops discovery, because the switch-level model has no place for it.

## Transistor graph

Ports are classified from what they touch, never from their names.

| Port | Rule |
|---|---|
| power rail | touches channel terminals of p-channel devices only, and no gate |
| ground rail | touches channel terminals of n-channel devices only, and no gate |
| nwell, pwell | reaches only bulk terminals of p-channel or n-channel devices |
| input | reaches only gates |
| output | touches channel terminals of both polarities |

The kit writes drain and source in either order, so an output such as Q can be the source of a pull-up. It also touches an n-channel device, so it is never taken for a rail.

Transmission gates (an n and a p device in parallel between two non-rail nets) and lone pass devices (a device between two non-rail nets that reaches no rail through stack nodes) are cut first. The remaining devices are joined by a union-find over their drain and source nets, with the rails and input ports left out, so each component is one stage. A stage's inputs are the nets on its gates, and its output is the net where its pull-up and pull-down stacks meet. A stage is marked `clocked_inverter` when an n and a p device of it are gated by complementary copies of the clock and conduct together.

A switch carries its value away from the side that its other drivers hold on their own. When that does not decide (both sides held, or neither), the switch is taken to drive both ways.

## Storage loops

Each input is held at 0 and then at 1 with the other inputs at X. The nets that follow from it are evaluated, the devices that are then off are dropped, and the strongly connected sets of the stage graph are taken. A set that closes in one phase only is a loop, provided it stays closed when any one other input is held at either level. A set that another input breaks is a path through a select, not storage (edfxtp_1's hold path from Q back into its multiplexer closes only when DE is low and CLK is unknown). These paths are printed after the loop table.

Each loop stores one bit. The bit is mapped onto every net of the loop with its polarity, and it is read from the loop's anchor, which is the loop net nearest the outputs. A flip-flop is two loops that close on opposite phases of one clock. The master is listed first.

## Switch-level evaluation

Every net gets 0, 1 or X. A net is 1 when its conducting devices reach the power rail only, 0 when they reach ground only, X when they reach both, and it keeps its old value when they reach neither. A device whose gate is X may conduct. Evaluation starts from a consistent loop state and repeats until no net changes. Inverted copies of the inputs are settled first, so that both clock phases are never open at once. If the nets have not settled after four times the net count of rounds, discovery stops with a message that names the cell and the input vector.

Roles, the function and the arcs come from this evaluation over every input vector and every loop state.

| Role | Rule |
|---|---|
| clock | the loops close on one phase of it and hold whatever the data inputs do |
| clear, preset | forces the stored bit to 0 or 1 whatever the other inputs do |
| data | its value reaches the stored bit at the clock event |
| scan_enable, scan_data | a select between two data paths; the path selected at 1 is scan data |
| data_enable | a select between a data input and the stored bit |
| clock_gate_enable | an input of a latch whose stored bit gates the clock to the output |
| clock_gate_test | as clock_gate_enable, when the function cannot tell the pins apart and the name marks a test pin |

A set pin and a reset pin asserted together leave one of them the loser, so each is excused the vectors where the other is asserted. Where two inputs are symmetric in the function (sdlclkp_4's GATE and SCE meet in one NOR), the test pin is chosen by its name and a `tie` finding says so.

## Function

The group is an `ff`, a `latch` or a `clock_gating_integrated_cell` with state `IQ` and `IQ_N`. `next_state` (flip-flop) or `data_in` (latch) is the stored bit after the clock event, minimised to a sum of products in Liberty syntax over pin names and `IQ`. Asynchronous pins give `clear` and `preset`. Each output's `function` is the smallest expression that matches it in every stable state, so Q of a flip-flop is `IQ` and GCLK of a clock gate is `CLK&IQ`.

## Arcs and cases

Every arc lists its cases. A case holds the level of every input pin and of every loop net (kit names, with `#`) before the related edge. `related_edge` and `output_edge` mean different things for delay arcs and constraint arcs.

| Arc | timing_type | related_edge | output_edge | Inputs before |
|---|---|---|---|---|
| delay | rising_edge, falling_edge, combinational, clear, preset | edge of the related pin | edge of the output | related pin at its start level |
| constraint | setup_*, hold_*, recovery_*, removal_* | capturing or closing edge of the clock | output edge when the constraint is met | constrained pin at its start level, clock before its edge |
| pulse | min_pulse_width | first edge of the pulse | output edge caused by the pulse | pin before the pulse |

A delay arc has one case for each stable state in which the related edge moves the output. A clear or preset arc takes its name from what it does to that output, so Q_N of a clear pin gets a `preset` arc, as in the kit. A constraint case is a stable state in which moving the constrained pin just before and just after the clock edge gives different outputs. When the met order leaves the output still for every state of one constrained edge (dlclkp_1's GATE falling), the case holds the output edge that a violation causes instead. Constraint arcs carry no timing_sense.

Every case also holds a walk, which is how characterisation reaches it. The walk is the shortest sequence of single input moves that takes the switch-level model from an input vector at which every loop is X, through a state where every output is the opposite of the case's, into the case. Start vectors nearest the case's vector are tried first, and clock pins are moved before the other pins, so that among walks of one length the clock settles before the data pins move. A walk holds its start vector, the loop levels that the harness forces at time 0 (the model's where the start vector sets a loop, else the opposite of the case's), and its moves, each marked when an output can move. A delay case with no walk of 8 moves or fewer stops discovery with the case named. A constraint case without one is noted and left without a walk.

The cell description also lists every steady state: each input vector with each loop state that the evaluation leaves as it was, with the level of every loop net and output (12 states for dfrtp_1, 32 for sdfxtp_1, 6 for dlxtp_1). Each case names the steady state that its edge settles into, found by moving the related pin on the model. Characterisation solves the leakage of every state, and each energy window settles to the leakage of its case's state after the edge. A case whose edge settles into no listed state stops discovery with the case named.

## Findings

The findings table at the end of the `uxar discover` output sets your discovered cell against the same cell in the shipped tt library (the Liberty guide lists the items compared). The shipped clock gates keep their state in a `statetable` with an internal node (M0) instead of a `latch` group, so one `function storage` row compares that table with the discovered group by truth table. Every input vector and stored value is tried, with no input moving and with each input in turn just rising or falling. The rows may use `L`, `H`, `-`, `R`, `F`, `~R` and `~F` for inputs, `L`, `H` and `-` for the stored value, and `L`, `H`, `N`, `X` and `-` for the next state. A step that no row covers counts as `X` and disagrees with the discovered group. Any other symbol, a malformed row, two rows that apply to one step with different next states, or more than one internal node stops the comparison with an error. The shipped `state_function` of GCLK is compared with the internal node standing for `IQ`.

The `clock_gate_*_pin` attributes get a row wherever either side sets them. The discovered side takes them from the pin roles in `build/cells/CELL.json`:

| Role in the discovered cell | Attribute |
|---|---|
| `clock` of a clock gate | `clock_gate_clock_pin` |
| `clock_gate_enable` | `clock_gate_enable_pin` |
| `clock_gate_test` | `clock_gate_test_pin` |
| output of a clock gate | `clock_gate_out_pin` |
