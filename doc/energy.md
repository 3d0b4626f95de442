# Energy by sub-circuit

Every delay point that characterisation runs also measures the energy of its edge, split by sub-circuit, and every steady state of the cell gets its leakage from a DC operating point. The method is that of "A Methodology for Accurate Modeling of Energy Dissipation in Array Structures", section 4 (Methodology): a zero-volt source at the supply of each channel-connected component, one in series with the output load, energy as VDD times the integral of each source's current over a window that grows until the current settles back to leakage, and a separate steady-state solution for the leakage. Energy is measured on the extracted netlist, as timing is, because about half of a cell's energy goes into the parasitics that only the extraction carries.

The raw figures are stored in `build/results/CORNER/CELL.json`, and the internal_power groups of the output and input pins, the leakage_power groups and cell_leakage_power of the library are written from them.

## Components and sources

The harness deck copies the cell's subcircuit from the extracted netlist as `CELL_rewired`. Each channel-connected component that draws from the power rail (an inverter, a gate or a clocked inverter, after transmission gates and pass devices are cut) gets a port of its own, and every drain or source of its devices that was on the power rail is moved to that port. In the deck, each such port is fed from the power rail through a zero-volt source. The ground side of every component stays on the ground rail, and the extraction's capacitors to the rails stay on the rails.

| Source | Current it carries |
|---|---|
| `vrail_vpwr` | everything drawn from the power rail, components and wiring together |
| `vcomp_NET` | one component, named by the net it drives |
| `vrail_vpb`, `vrail_vnb` | the n-well and the p-well |
| `vrail_vgnd` | the ground rail |
| `vload_PIN` | the output's load capacitor |
| `vPIN` | an input's driver |

The wiring share is the power rail's current less the sum of the component sources, which is the charge that flows straight from the rail into the extraction's capacitors. The extraction also puts capacitance from signal nets to the n-well, so a rising net returns charge to VPB and a falling one draws it. The supply energy of an edge is therefore VDD times the charge drawn from VPWR and VPB together.

Components are found on the extracted netlist and named by the role that discovery gives their nets:

| Role | Component |
|---|---|
| output driver | drives an output pin |
| master, slave | drives a net of the first or second loop of a flip-flop |
| latch, gate latch | drives a loop net of a latch or of a clock gate |
| clock buffer | every input is the clock or another clock buffer |
| scan select | takes a scan enable or scan data pin, or an inverted copy of one |
| enable select | the same for a data enable, or a clock gate's enable and test pins |
| output gate | in a clock gate, takes the latch and the clock |

A component that no rule names is labelled by its net alone (dfrtp_1's D inverter is `a_448_47`).

## Windows

Each delay job integrates every source over its own window.

| Rule | Value |
|---|---|
| window opens | at the start of the measured input ramp, 8 ns or more after the last walk move |
| at the opening | the supply current must already be in the settled band |
| settling is tested from | the later of the ramp's end and the output's 50% crossing |
| settled band | the supply current within 1% of the leakage current of the state after the edge, or within 10 nA, whichever is wider |
| window closes | once the current has stayed in the band for 200 ps |
| least time after the ramp | 6 ns, or 1.5 times the point's settle time when that is longer |
| a window that has not closed, or opened outside the band | the point is rerun with its settle time doubled from at least 6 ns, three times at most, and then fails by cell, arc, side state and point |
| charge balance | the charges of every source but the components (which the rail already carries) must sum to zero within 0.1% of the largest, or the point fails |

The window opens at the ramp start rather than at the input's 50% crossing, so a slow ramp keeps the charge it moves in its quiet start. Settling is tested only after the output has crossed, so a lull between the input and the output does not close the window early. The walk into the side state leaves currents that decay for nanoseconds, so the measured edge waits at least 8 ns after the last walk move, and a window that would open on more than the band fails like one that does not close.

The band leaves a small energy outside every window, always of the same sign: the tail of the current after it has fallen under 10 nA. On dfrtp_1 CLK to Q fall at 0.01 ns and 0.5 fF the tail from the window's end to 60 ns holds 0.10 fJ, 0.27% of the edge's 37.9 fJ, and the supply still draws 0.29 nA at 60 ns. These figures come from the review's own decks, which are not kept.

The tail after the ramp is long because the current settles slowly. A node left floating by the edge drains into the n-well, and a rising output nears its rail exponentially. In a trial deck of dlxtp_1 GATE to Q fall at 0.1 ns and 5 fF, run while the rule was set and not kept, the supply still drew 28 nA 0.7 ns after Q fell and 10.7 nA after 2 ns. In the CI run of commit 56610fd, dfrtp_1 CLK to Q rise at 1.5 ns and 174.9 fF needed a window of 11.6 ns. The decks integrate with `method=gear`. With the trapezoidal rule, the same trial deck showed the rail and well currents of the settled cell ringing at several hundred nanoamperes after the edge, so no window could close.

Internal energy is worked out when a model is built, from the stored integrals:

```
internal = VDD·(Q_VPWR + Q_VPB) − P_leak·(t_end − t_start) − ½·VDD·|Q_load|
```

P_leak is the leakage power of the state after the edge, and Q_load the charge through the output's load source. The load's share is taken off every output edge, rising or falling, which is what the shipped header's `switching_power_split_model : "true"` means. Rise plus fall is then the supply energy less C·VDD², which OpenSTA adds back as switching power, and a fall at a large load has a negative internal energy, as it does in the kit's own tables.

## Internal power in the library

`uxar liberty` writes an internal_power group on the output pin for every arc with an output transition, from the stored windows. Its `related_pin` is the arc's, and its rise_power and fall_power tables lie on the arc's own delay grid, over input slew by output load, on a `power_lut_template` named for its size (`uxar_power_9x7`). The values are in the library's energy unit, the voltage unit times the capacitance unit, which is 1 pJ for the kit's header (1 V and 1 pF).

Each table value is the internal energy of the point, worked out as above, averaged over the side states that the group holds. The side states of an arc are compared edge by edge at every grid point. Two states agree when they lie within 5% of the smaller or within 1 fJ. The rules below give the groups.

| Rule | Effect |
|---|---|
| every state of each edge agrees with every other | one group, with no `when` of its own, holding the mean of each edge |
| states differ | the states are split on the fewest side pins (the related pin aside) that leave each part's states of each edge in agreement, taking the split whose parts agree most closely |
| parts whose states still agree together | merged into one group |
| a group's `when` | the smallest sum of products over the split pins that holds exactly its parts, after the arc's own `when` where it has one |
| a group with no state of one edge | holds the mean of every state of that edge, which must then agree |

OpenSTA takes an output pin's internal energy for each group as the mean of its rise and fall tables, so every group must hold both edges of an arc that has both, and an arc whose side states lack the energy of one edge is refused. A group that held only one edge would be averaged with zero and read half its energy. The shared edge is the case of the clock gates, whose output rise is the same whatever GATE is, while the fall depends on whether the latch flips as CLK falls.

OpenSTA then weights the groups of one related pin by the duty of their `when`, except where the output's function names the related pin. GCLK is `CLK&IQ`, so OpenSTA weights every CLK group of a clock gate alike and reads the mean of the groups whatever GATE does. On the library of the CI run of commit 3e0829e, a dlclkp_1 held enabled at 10 ps, 0.5 fF and a 10 ns clock reads 5.79 µW in OpenSTA against 4.87 µW from its `GATE` group (+18.9%). The split groups are still written, because the `when` is what the states draw and other readers of the library honour it. The case is `opensta_weights_a_gate_held_enabled_by_its_gate_group` in `tests/opensta_power.rs`, which stands in `signoff/pending` as `miss:opensta_gclk_when`. The same file checks that OpenSTA reads dfrtp_1's CLK to Q power as its tables give it, within 5%.

A split also changes how OpenSTA shares an output's toggles between its related pins. A group with no `when` counts with a duty of 0.5, and the groups of a split pin with duties that sum to 1. In an OpenSTA probe of the review, which is not kept, dfrtp_1 with RESET_B toggling as often as CLK read 0.2384 µW of internal power, 12% less than the 0.2715 µW with RESET_B's two groups merged into one. This only matters where the reset toggles, and is not changed.

The spread between the side states of every arc, and the groups it leads to, are printed at the end of `uxar characterise`. In the CI run of commit 3e0829e they were:

| Arc | Largest spread between side states of one edge | Groups (`when`) |
|---|---|---|
| dfrtp_1 CLK to Q | one state on each edge | one |
| dfrtp_1 RESET_B to Q | 14.82 fJ, falls with CLK low and high, at 10 ps and 9.35 fF | `!CLK`, `CLK` |
| sdfxtp_1 CLK to Q | 0.41 fJ, falls with SCE low and high, at 122.5 ps and 23.7 fF | one |
| edfxtp_1 CLK to Q | one state on each edge | one |
| dlxtp_1 D to Q and GATE to Q | one state on each edge | one each |
| dlclkp_1 CLK to GCLK | 18.42 fJ, falls with GATE low and high, at 10 ps and 8.74 fF | `!GATE`, `GATE` |
| sdlclkp_4 CLK to GCLK | 21.21 fJ, falls with GATE and SCE both low and both high, at 1.5 ns and 52.2 fF | `!GATE&!SCE`, `GATE\|SCE` |

RESET_B to Q of dfrtp_1 only falls, so its groups hold fall_power alone. OpenSTA averages that table with a missing rise table, which it reads as zero, as it does for the kit's own library.

The subtraction of ½·VDD·|Q_load| on every output edge is what makes rise plus fall equal to the supply energy less C·VDD². Along the load axis, rise_power therefore grows by ½·ΔC·VDD² and fall_power falls by as much. `dfrtp_1_power_steps_by_half_c_v_squared_along_the_load` in `tests/power.rs` checks this on the written library, for dfrtp_1 CLK to Q at the smallest slew, within 5%. In the CI run of commit 3e0829e the rise step was 283.51 fJ and the fall step -281.55 fJ against 282.49 fJ, 1.0036 and 0.9967 of ½·ΔC·VDD².

### Checks of the power tables

| Check | What it compares | Bound |
|---|---|---|
| `uxar check unseen` | each power table's bilinear value at the middle of every interval, both axes off the grid, against the mean internal energy of the direct runs of the states that the table holds | 5% or 1 fJ, whichever is larger, on the worst point |
| `uxar check load` | each rise_power and fall_power table of the written library at its smallest slew and largest load, against a fresh run of each state that it holds: supply energy less leakage over the window less ½·C·VDD², with C the table's load | 5% of the cell's own energy or 1 fJ, for every state |
| `uxar check load` | every value of every written power table against the groups that the model builder makes from the stored windows | the writer's eight digits |
| sign-off's arcs check | each output pin's rise plus fall energy at one point against its own runs | a factor of 1.35 |

The unseen check shares its direct runs with the timing tables, so the energy costs no transient of its own. A power table that misses takes every internal_power group of its arc out of the library (`power CLK->Q rising_edge` in the results' left-out list), because OpenSTA would give the groups that stay the weight of the one that went. The arc must then stand in `signoff/pending` as `arc:CELL/CORNER/RELATED/PIN/TIMING_TYPE/internal_power` with its measured error, otherwise the check fails. An arc whose states cannot be grouped is a miss under the same key. `uxar liberty` refuses a verdict that has no row for a table that it writes, such as one left from grouping the states another way.

The load check reads the written library, so it judges what OpenSTA reads. Its hand figure takes the load's share from the capacitance on the table's axis, not from the charge through the load source that the model builder uses, so a model builder that drops or doubles the subtraction cannot pass. The states of a table are those of its edge that its `when` allows, or every state of the edge where the `when` allows none, and each state is judged on its own. The percentage is taken of the cell's own energy, the table less the ½·C·VDD² that a rise stores in it and a fall takes off it. At the largest load that share is about 283 fJ against a cell's own 29 to 43 fJ, and 5% of the whole table would let a table of the wrong side state pass.

The check also refuses a power table whose template is not over input_transition_time by total_output_net_capacitance, an internal_power group that lacks an edge its timing group has, and a timed arc with no internal_power group unless its power is listed as left out. It reads every written value back against the model built from the stored windows, since the fresh runs see one value of each table. It prints every table with its supply energy, load share, hand figure and worst state, then each arc that failed and how many of how many arcs failed. An arc that misses must stand in `signoff/pending` as `miss:load:CELL/CORNER/RELATED/PIN`.

The planted fault `drop_load_energy` (`tests/faults/drop_load_energy.patch`, in `signoff/uxar.toml`) removes the subtraction from the model builder in a copy of the project, writes the library there again and runs the load check, which must print `8 of 8 arcs failed the load check`. Without the subtraction a rise reads ½·C·VDD² high and a fall loses its sign. RESET_B to Q of dfrtp_1, which only falls, fails as the others do.

## Hidden power on the input pins

An input edge that leaves every output still draws energy that no output arc holds: the clock buffers, a master that follows D while the clock is low, a scan or enable multiplexer. Liberty carries it in internal_power groups on the input pin, with a `when` for the states that each group holds and a table over the pin's input transition.

Discovery lists, for every input pin and both of its edges, every steady state with the pin at the edge's start level. For each state it gives the state that the edge settles into, whether an output moves, and the stage outputs inside the cell that move. It also finds a walk into each state, as it does for the side states of an arc. A state in which the edge moves an output belongs to that output's arc, and never to the input pin.

Each quiet state is run at the first, middle and last slew of the pin's axis, which is the axis of the shipped hidden power table (7 slews from 10 ps to 1.5 ns). One run serves all three slews where moving the pin back returns the cell to the state. It walks into the state and moves the pin at 0.1 ns, and then every edge, measured or not, is held 6 ns after its ramp, moved back at 0.1 ns and followed by 8 ns before the next ramp at the next slew, with every output loaded by 0.5 fF. Every measured edge therefore follows the pin's own return edge and the same wait, as a pin that toggles sees it. Where moving the pin back does not return the cell to the state (a flip-flop's CLK fall with D differing from Q, whose return captures D), each slew has a run of its own that ends with the walk. Each ramp's window follows the rules of the delay jobs, except that settling is tested only after the ramp has ended and every stage output that the edge moves has crossed 50%, and that a window still open when the pin moves back is a miss, which reruns the whole run with its settle time doubled. Each loop net and output must hold its level when each ramp starts, each output must still hold it before each return, and each output must end where it was. The energy is the supply energy less the leakage of the state after the edge over the window.

The history matters, because nodes that no device drives in a state keep the charge of the last edge that moved them. Between the flow runs of commits c25ff18 (each slew after the walk alone) and b83abfa (each slew after the pin's return edge), the median state moved by 0.018 fJ and 27 of 1,024 points by more than 1 fJ. dfrtp_1's CLK rise with RESET_B low read 38.0 fJ at 1.5 ns after the walk and 34.0 fJ after the return, which is what a running clock sees. A data pin that a multiplexer leaves deselected goes the other way: edfxtp_1's D fall with DE low read 2.42 fJ after the walk and 1.40 fJ 8 ns after the return, so its figure depends on how long the pin rested at its other level. That case stands in `signoff/pending` as `miss:hidden_history`, and the rest that a design gives its data pins comes with the event traces.

The quiet states of one pin edge are then grouped:

| Rule | Effect |
|---|---|
| `when` names | the other input pins, and the outputs where they carry the stored state (Q of a flip-flop or a latch, never a clock gate's GCLK) |
| a group | forms around the state whose table is written, which is the state that gathers the most others (the lowest state on a tie) |
| a state joins | only if it lies within 5% or 1 fJ of the written state at all three slews |
| states that no `when` can part | must join one group together, or the pin edge cannot be grouped and is left out |
| a group's `when` | the smallest sum of products that is true on its states and false on every other state of the edge, quiet or moving |
| rise and fall groups with one `when` | are written as one internal_power group |

The written state is then run at the other four slews, in one run where the pin returns, so that each group's table holds one state over the whole axis. OpenSTA weights an input-pin group by the duty of its `when`, so a group must never hold energy for a state outside it, and a group without `when` is read as covering every state.

The written groups of sdfxtp_1's CLK pin, from the two-core CI run of commit f356ee3, at 10 ps:

| `when` | Edge | Energy | States |
|---|---|---|---|
| `(!D&!SCE&!Q)\|(D&!SCE&Q)\|(!SCD&SCE&!Q)\|(SCD&SCE&Q)` | rise | 19.21 fJ | the selected data equals Q, so Q stays |
| the same | fall | 23.42 fJ | the master opens and keeps its level |
| `(!D&!SCE&Q)\|(!SCD&SCE&Q)` | fall | 41.03 fJ | the master opens and falls |
| `(D&!SCE&!Q)\|(SCD&SCE&!Q)` | fall | 36.90 fJ | the master opens and rises |

The CLK rises where the selected data differs from Q move Q, so they are on the output arc. Every CLK fall leaves Q still, and the falling clock opens the master, which flips when the selected data differs from Q. Those falls draw 13 to 18 fJ more, so they form groups of their own. Their return edge would capture the new data and move Q, so each of their slews is run after the walk alone.

A clock gate's `when` names its input pins only. OpenSTA weights a `when` by the product of the pins' time-averaged duties, and GCLK is high for half of each enabled cycle, so a `when` on GCLK would weight dlclkp_1's gated CLK falls 0.65 at 70% enable, where they happen in 0.30 of cycles. The input pins cannot part the latch's two states while CLK is high, so a vector of input levels can hold a state whose CLK fall leaves GCLK low and one whose fall takes GCLK low (GATE fell while CLK was high). No `when` can then hold the one without the other, so the pin edge is left out of the library and stands in `signoff/pending` as `arc:CELL/CORNER/CLK/fall/hidden_power` with its energies. In the flow run of commit c25ff18, dlclkp_1's CLK falls with GCLK still drew 20.52 fJ with the latch holding low and 35.37 fJ where GATE rose while CLK was high, at 122.5 ps. The CLK rise parts on the input pins alone (`!GATE`, 5.76 fJ at 10 ps in the CI run of commit f356ee3).

OpenSTA also weights a `when` that names the clock or Q by the pin's average duty, not by its level when the edge comes. dfrtp_1's D groups `!CLK` and `CLK` are each weighted 0.5 whichever phase D moves in, so OpenSTA's reading depends on the design's timing where the states do not. Worked by OpenSTA's rule on the library of commit c25ff18, dfrtp_1 with D toggling in half the cycles reads 46.6 fJ of hidden power a cycle against 43.2 fJ from its states. The case stands in `signoff/pending` as `miss:opensta_when_duty`, and the runs of OpenSTA against ngspice come with the register bank.

## Leakage in the library

Each steady state gets a leakage_power group with its operating-point leakage and a `when` that is the product of every input and output level, such as `CLK&!D&RESET_B&!Q`, and cell_leakage_power is the largest of them. A clock gate's `when` names GCLK here, because two latch states with the same inputs differ only on GCLK. A cell with a state that did not solve gets no leakage group at all, as cell_leakage_power would then not be the largest.

## Reading the breakdown

```
uxar energy --corner tt sky130_fd_sc_hd__dlxtp_1
```

prints, for every side state of every arc, the energy of each source at the middle of the arc's grid, its share of the power rail, the wiring, and the sum of components and wiring against the rail. The same table then gives the n-well, the supply, the leakage over the window, the load's share and the internal energy. The example below is dlxtp_1 D to Q rise from the CI run of commit 56610fd.

```
energy: sky130_fd_sc_hd__dlxtp_1 D -> Q rise case 0 (D=0 GATE=1) at 0.2823 ns and 0.00895 pF, window 8.300 to 10.445 ns
  source                                   fJ   of rail
  a_299_47                             -1.655     -3.2%
  latch a_560_47                       20.071     38.6%
  output driver Q                      36.844     70.8%
  clock buffer a_27_47                  0.000      0.0%
  latch a_713_21                       -2.405     -4.6%
  clock buffer a_193_47                -1.008     -1.9%
  wiring                                0.177      0.3%
  components and wiring                52.025    100.0%
  power rail                           52.025    100.0%
  n-well                               -0.276     -0.5%
  supply (rail and n-well)             51.749
  leakage over the window            0.000018
  load share, half VDD times charge     14.492
  internal energy                      37.257
```

A negative component energy is charge returned to the rail. A net that falls pulls charge back through the gate-to-drain capacitance of the pull-up it drives, and the component whose output falls sends it back to its own source. The output driver delivers C·VDD² for the 8.95 fF load (29.0 fJ, half of it stored in the load and half dissipated in the pull-up) and about 7.8 fJ for the output's own parasitics and the short-circuit current.

The window times are absolute, so they include the walk into the side state. The window of this point is 2.15 ns long.

## Leakage of every state

Discovery lists every steady state of the inputs and storage loops, from the switch-level model, and gives each side state of an arc the state that its edge settles into. Characterisation solves all the states of a cell in one DC operating point, before any transient:

- Each cell gets a leakage deck, `build/decks/CORNER/CELL.leakage.sp`, from `decks/leakage.sp`, with one instance of the plain extracted cell for each state. Each instance has its own sources on every rail, body pin and input, and `.nodeset` puts each loop net on its side.
- `gmin` is 1e-15, because the default adds several times the real leakage.
- Each solved loop net must lie within 10% of VDD of its intended rail, or the state fails by name and has no leakage.
- The leakage current counts every source held at VDD (the power rail, the n-well and every input held high), and the power is VDD times their sum. The n-well carries most of it.

Leakage is never read from a run that holds an edge. After a CLK rise of dfrtp_1 with D=0, the slave feedback node drains into VPB for tens of nanoseconds. `a_clock_rise_leaves_a_tail_a_hundred_times_the_leakage` in `tests/leakage.rs` runs that state both ways: the operating point gives 6.802 pA (6.656 pA through VPB), and the run with the edge still draws 2.99 nA 6 ns after the ramp and 0.647 nA at 26 ns, 95 times the leakage.

The states of a cell are listed at the end of `uxar energy`:

```
energy: sky130_fd_sc_hd__dlxtp_1 leakage of 6 states (6 steady states found)
  state                                                pW    VPWR pA     VPB pA
  D=0 GATE=0 Q=0                                    9.829      0.193      5.267
  D=0 GATE=0 Q=1                                    5.763      0.270      2.932
  D=1 GATE=0 Q=0                                   12.360      0.169      6.698
  D=1 GATE=0 Q=1                                    8.222      0.205      4.362
  D=0 GATE=1 Q=0                                    9.790      0.196      5.243
  D=1 GATE=1 Q=1                                    8.209      0.198      4.362
```

A state that failed leaves the cell's row count short, and `uxar energy` then exits with status 1.

## Checks of hidden power and leakage

| Check | What it compares | Bound |
|---|---|---|
| `uxar check hidden` | every state that a written input-pin group's `when` holds, for each edge that it has a table of, against the switch-level model: the edge must leave the outputs still, and each quiet state of every pin edge must be held by exactly one group | exact |
| `uxar check spread` | every quiet state that a group's `when` holds, at the first, middle and last slew, from the stored windows, against the group's written table | 5% or 1 fJ |
| `uxar check reproduce` | fresh runs of the netlist that sign-off simulates against the written library: each hidden power table at both ends and the middle, each output power table at its four corners and centre (every state whose mean it holds), and each leakage state | 1% or 0.1 fJ, 1% for leakage |
| `uxar check leakage` | each leakage group against a fresh operating point of its state, and cell_leakage_power against the largest group | 1%, and the writer's eight digits |
| `tests/power.rs` | dfrtp_1's written CLK rise with D=Q=0 at 122.5 ps against the rail and n-well energy of a plain instance with no component sources (16.824 fJ against 16.823 fJ), and the CLK fall of the same state, 51.3% higher | 2% |
| `tests/leakage.rs` | dfrtp_1's written leakage of CLK=1 D=0 RESET_B=1 Q=0 against a batch run of ngspice on the plain kit netlist of the cell in that state (12.243 pW against 12.489 pW) | 5% |

The hidden check reads the library and the pin edges of the cell descriptions, so it judges what OpenSTA reads. A pin edge that fails must stand in `signoff/pending` as `miss:hidden:CELL/CORNER/PIN/EDGE`, or, where no group holds the edge, as the left-out `arc:CELL/CORNER/PIN/EDGE/hidden_power`. A left-out row does not excuse a group written on its edge. The spread check fails a table unless it stands as `miss:spread:CELL/CORNER/PIN/EDGE`, the reproduce check a cell unless it stands as `miss:reproduce:CELL/CORNER`, and the leakage check a cell unless it stands as `miss:leakage:CELL/CORNER`. Each fails too when a row stands under which nothing fails. The figures of the two tests come from the library of the flow run of commit b83abfa.

The reproduce check reruns the state that a group's table was written from, and every state that an output table averages. It takes `--cell` and `--pin` to rerun the hidden power of one pin alone.

Three planted faults in `signoff/uxar.toml` guard these checks:

| Fault | How it is planted | What fails |
|---|---|---|
| `drop_clock_when` | `tests/faults/drop_clock_when.patch` drops the `when` of every CLK group of sdfxtp_1 that has a rise table, and the library is written again | `uxar check hidden`, on sdfxtp_1's CLK rise |
| `long_clock_inverter` | `tests/faults/long_clock_inverter.sh` doubles the channel length of the inverter that discovery finds on CLK in dlclkp_1's extracted netlist, after characterisation | `uxar check reproduce --cell sky130_fd_sc_hd__dlclkp_1 --pin CLK`, 3 of 3 entries |
| `leakage_swap` | `tests/faults/leakage_swap.sh` swaps the highest and the lowest leakage_power values of the written library | `uxar check leakage`, 2 of 84 states |

## Checks of the energy figures

| Check | What it compares | Bound |
|---|---|---|
| `uxar check wiring` | the first case of the first written delay arc of each cell, at the middle of its grid, on the rewired harness and on a plain instance of the cell with no component sources | 0.1% in delay, 0.5% in power-rail energy, and the n-well energies within 0.5% of the rail's |
| `uxar check wiring` | every stored window of a rising output: the output driver's charge against the load's, because the load is charged through the driver's pull-up | not under 1 |
| `tests/energy.rs` | the kit inverter driving 10 fF with 5 fF from Y to the n-well: the load's share against ½·C·VDD² on both edges, the rising supply energy against C·VDD², and the well's C·VDD², which VPB takes back on the rise and delivers on the fall | 1%, greater, and 15% |
| `tests/leakage.rs` | one dfrtp_1 state from the leakage deck against a batch run of ngspice on that state alone (6.802 pA against 6.826 pA), and against the tail of a run with a CLK rise | 1%, and the tail at 26 ns over 50 times the operating point |

The wiring check prints both delays and both rail energies of each cell, and the least ratio of driver to load charge. A cell past a bound fails the check unless it stands in `signoff/pending` as `miss:wiring:CELL/CORNER` with its measured difference. In the CI run of commit 56610fd the largest differences were 0.0018% in delay (dfrtp_1), 0.0028% in rail energy (edfxtp_1 and sdfxtp_1) and 0.0030% of the rail in n-well energy (edfxtp_1), and the least ratio of driver to load charge was 1.0147 (dfrtp_1 CLK to Q rise). A moved pull-up shows in neither delay nor rail energy, only in the attribution: with dfrtp_1's Q pull-up on the clock buffer's source, the output driver read 0 fJ and the clock buffer 36.5 fJ, with delay and rail energy unchanged.

The unit tests of the windows and the leakage run on made-up traces and values:

| Test | Case |
|---|---|
| `the_band_is_a_percent_of_the_leakage_or_ten_nanoamps` | 19.9 and 20.1 nA off a 2 uA leakage, 9.9 and 10.1 nA off 5 pA |
| `the_current_must_stay_in_the_band_for_two_hundred_picoseconds` | 199 ps and 200 ps of quiet |
| `the_window_ends_after_the_last_excursion_in_either_order` | a large then a small excursion, and the reverse |
| `settling_waits_for_the_later_of_the_ramp_end_and_the_crossing` | the crossing before the ramp's end, and after it |
| `a_slow_ramp_keeps_its_late_charge` | a 1.5 ns slew with 400 ps of quiet first |
| `a_window_that_opens_on_an_unsettled_supply_misses` | 9.9 and 10.1 nA at the ramp's start |
| `a_window_that_never_settles_or_lacks_a_vector_fails` | a current that never returns, a missing vector, a NaN, no supply |
| `charges_must_sum_to_zero_within_a_thousandth` | 0.099 and 0.101 fC left over of 100 fC, either sign |
| `a_loop_net_just_inside_and_just_past_its_band` | 0.17 and 0.19 V for a low net, 1.63 and 1.61 V for a high one |
| `a_failed_or_short_operating_point_fails_every_state` | a failed solve and a short list of values |
| `a_point_that_failed_is_named_by_cell_arc_side_state_and_point` | the message of an unsettled window |

## CI plan

The leakage deck of each cell is one model load and one job, counted as one operating-point run for each state, because the solve grows faster than the instances (the 84 states of the six cells took 2.9 s of analysis in the leakage check of the two-core CI run of 20fc8bf). The wiring check runs two delay runs for each cell on two decks, with the same rerun allowance as the other checks.

Hidden power is counted with characterisation, one run for each slew that a chain measures: each quiet state of every pin edge at three slews, and the table runs as if every state were a group of its own (242 states, 726 and 968 runs for the six cells). The plan costs the table runs of the groups it expects, one for each set of internal nets that the quiet states of a pin edge move. The reproduce check plans each hidden power table at three slews on the same count, every state of every output table at five points, and the operating point of every state. The leakage check is one operating point for each cell, counted as one run for each state. The hidden and spread checks run no simulation.
