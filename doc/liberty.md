# Writing the Liberty library

The library of a corner is assembled from three sources. The header (units, thresholds, operating conditions, voltage map and driver waveform) is taken from the shipped Liberty of the corner, so that the written library and the kit library are read by the tools in exactly the same terms. The function of each cell comes from its discovered description, and every table value comes from the project's own simulations. No table value of the shipped library is copied. Its breakpoints are read only to lay out the characterisation grid.

## Running the writer

After discovery and characterisation, you run:

```
uxar liberty --corner tt
```

The command reads the files below, relative to the current folder, and writes `build/lib/tt/uxar_tt.lib`. It prints every cell and arc that it writes and every one that it leaves out, with the reason.

| File | Contents | When absent |
| --- | --- | --- |
| `build/cells/CELL.json` | discovered cell: pins, rails, storage group, arcs | the command fails if there is none |
| `build/results/CORNER/CELL.json` | measured tables and pin capacitances, in seconds and farads | the cell is skipped with a printed line |
| `build/checks/unseen/CORNER.json` | verdict of the unseen-point check, one entry for each timing and power table | every measured arc is written |
| shipped Liberty of the corner (PDK) | header | the command fails |
| kit LEF (PDK) | `SIZE` of each `MACRO`, for the cell area | the command fails, also for a single missing macro |

## What is written

The library is named `uxar_CORNER`. Its header repeats the shipped units, operating conditions, nominal values, thresholds, slew derate, voltage map and normalized driver waveform. The `define` statements and wire-load models of the shipped header are not carried over. The library defines and sets `switching_power_split_model : "true"` itself, because every power table has the load's share taken off each output edge.

Each table shape has its own template, named for its size (`uxar_delay_7x7` has seven input transitions and seven output loads, and `power_lut_template ("uxar_power_7x7")` is its power twin over `input_transition_time` and `total_output_net_capacitance`). Hidden power tables lie over `input_transition_time` alone, on `uxar_hidden_7`. Every table also carries its own `index_1` and `index_2`, so the template breakpoints are placeholders.

Each cell contains:

| Group or attribute | Source |
| --- | --- |
| `area` | width times height of the LEF macro, in square microns |
| `cell_leakage_power`, `leakage_power` | the largest state's leakage, and one group for each steady state with its `when` over every pin, in the header's leakage power unit |
| `driver_waveform_rise`, `driver_waveform_fall` | the names used by the shipped cells |
| `clock_gating_integrated_cell` | the discovered gating kind of a clock gate (`latch_posedge`, `latch_posedge_precontrol`) |
| `ff` or `latch` | the discovered storage group, with its state names |
| `pg_pin` | the discovered rails as primary power, primary ground, n-well and p-well |
| input `pin` | direction, `clock : true` for clock pins, rise, fall and mean capacitance, internal_power groups of hidden power |
| output `pin` | direction, function, `max_capacitance` (largest load of its tables), internal_power groups and timing groups |

No `max_transition` or `default_max_transition` is written, so the library sets no slew limit. Every table spans input transitions from 10 ps to 1.5 ns, the kit's `default_max_transition` at tt, and STA reads a slower input edge from the tables by extrapolation.

A clock gate is written with a `latch` group that holds its enable (for sdlclkp_4, `enable : "!CLK"` and `data_in : "GATE | SCE"`) and an output function over the latch state (`GCLK` is `CLK&IQ`). Its pins carry `clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin` and `clock_gate_out_pin` from their discovered roles. The shipped cells describe the same storage with a `statetable` and an internal pin. The latch form was chosen because OpenSTA, Yosys and sign-off's logic check all read it, and Yosys `clockgate -liberty` picks a gate by its pin attributes alone. The output function is not the latch state itself, so `dfflibmap` does not take a clock gate for a latch (its log lists dlxtp_1 as the only latch cell).

Each arc with an output transition gets one or more internal_power groups on its output pin, with its `related_pin`, a `when` where its side states had to be split, and rise_power and fall_power on the arc's delay grid. How the groups are formed is described in the energy guide, under "Internal power in the library". An arc whose output moves one way only, such as a clear, has only that table.

Each input pin gets internal_power groups with no `related_pin`, a `when` where the states of an edge had to be split, and rise_power or fall_power over the pin's slew, for the states in which its edges leave the outputs still. A rise group and a fall group with the same `when` are written as one. How the groups are formed is described in the energy guide, under "Hidden power on the input pins".

Times are written in the header's time unit, capacitances in its capacitance unit and energies in the voltage unit times the capacitance unit, with eight significant digits. Every function and `when` condition must parse and must name only pins of the cell and its state variables, otherwise the writer stops. It also stops on a table whose breakpoints do not rise strictly or whose values are not finite.

## Arcs and cells that are left out

An arc is left out, with its timing and its power, when its results list it (for example `arc CLK->Q rising_edge`, or `arc CLK->Q rising_edge when D` for one condition only), or when any of its timing tables fails the unseen-point check. Its internal power alone, every group of it, is left out when a power table fails that check (`power CLK->GCLK combinational`), and when its side states cannot be put into groups, which the writer prints. When a verdict exists, it must judge every table that is written, or the command fails. A pin edge's hidden power is left out when its results list it (`hidden CLK fall`) or its states cannot be grouped, and the leakage groups of a cell when any of its states did not solve (`leakage`). A cell whose results list `cell` is left out whole. Any other left-out item stops the writer, because it cannot be honoured.

## Checking the library

The test suite writes a sample flip-flop and a sample clock gate with made-up tables and reads them with OpenSTA (`read_liberty` in a script run by `sta -no_init -exit`) and with Yosys (`read_liberty -lib`, and again without `-lib`). Any line that reports a warning or an error fails the test. You can check a written library in the same way, with a `read.tcl` that contains `read_liberty build/lib/tt/uxar_tt.lib`:

```
sta -no_init -exit read.tcl
yosys -p "read_liberty -lib build/lib/tt/uxar_tt.lib"
```

`make mapping` maps `synth/regs.v` onto the written library with Yosys. The design holds a flip-flop with an asynchronous clear (dfrtp_1), a latch (dlxtp_1), a register with a data enable (edfxtp_1, through `dfflibmap`) and a 4-bit bank whose enable is turned into a gated clock by `clockgate -liberty` (dlclkp_1). The script fails if any flip-flop, latch, enable multiplexer or gate is left unmapped.

To time the parser on the shipped library, you run `cargo run --release --example liberty_parse_time`. A release build parses the 13 MB tt library in about 0.6 s.

## Findings against the shipped cell

A discovered cell is compared with the shipped cell of the same name, and one finding per item is recorded in the `findings` of the cell, each marked as agreeing or not. The following items are compared:

- the storage group kind and its `clocked_on`, `next_state`, `clear`, `preset`, `enable` and `data_in` functions, or, where the shipped cell has a `statetable` (the clock gates), the whole storage behaviour by truth table against that table,
- the function of each output pin, against the shipped `function` or `state_function`,
- the direction and clock flag of each pin (internal pins of the shipped cell are skipped), and the `clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin` and `clock_gate_out_pin` attributes,
- each delay and constraint arc present on either side, keyed by related pin, pin and timing type, with its timing sense and `when` condition.

Functions and conditions are compared by their truth tables, so `!RESET_B`, `(!RESET_B)` and `RESET_B'` agree. The shipped state names are mapped onto the discovered ones, and the complement state is treated as the inverse of the state. A cell that the shipped library does not contain is an error.
