Design review findings
======================

The design was reviewed before any code was written, and the findings R1 to R13
below came out of that review. A second reading of the plan found five more
cases, listed as S1 to S5. Each row gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. Where the fix
belongs to a part that is not built yet, the row says so, and the part stands
in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - dfrtp_1: a union-find over channels merges master and slave into one
       strongly connected set, so no clock role and no ff group result.
     - high
     - Transmission gates and pass devices are cut before the union. Loops
       are found for each clock phase with the off devices dropped, one state
       bit to a loop, and the switch-level evaluator works on the whole graph
       from a consistent loop state, stopping at its count limit.
     - ``discover`` tests on dfrtp_1 (two loops on opposite CLK phases, ff
       clocked on CLK with clear ``!RESET_B``) and dlxtp_1 (one loop, latch
       enabled by GATE), and the inconsistent-start test on dlxtp_1. The
       sdfxtp_1, edfxtp_1 and dlclkp_1 cases come with the scan and
       clock-gate cells.
   * - R2
     - dfrtp_1 CLK to Q at 10 ps and 174.9 fF: load energy subtracted on the
       rise only gives internal energies up to 300% off, with the sign flipped.
     - high
     - Subtract ½·VDD·|∫i_load| on every output edge.
     - Not built yet: the energy split (``todo:energy``) and the load check
       with its planted fault (``todo:fault:drop_load_energy``).
   * - R3
     - edfxtp_1 with DE = 1: a non-switching ``when`` on the CLK group drops
       the falling-clock energy in OpenSTA, so the bank reads 18% low.
     - high
     - The falling CLK edge goes in a group with no ``when`` and no rise table.
     - Not built yet: internal and hidden power (``todo:power``) and the bank
       (``todo:bank``).
   * - R4
     - dfrtp_1 CLK hidden rise at 1.5 ns: a window that opens at the edge
       closes in the quiet start of the ramp and holds about 0 fJ.
     - high
     - Open the window at the ramp start and test settling only after the
       ramp ends and the output has crossed 50%.
     - Not built yet: comes with the energy windows (``todo:energy``).
   * - R5
     - dfrtp_1 CLK to Q at 1.5 ns and 174.9 fF does not fit a fixed 3 ns
       transient.
     - high
     - The stop time comes from the ramp and the neighbouring point's
       measured delay and transition, scaled by the load ratio. A missed
       crossing reruns at twice the stop time, at most three times, and the
       point then fails by name.
     - ``plan::stop_time_grows_with_the_neighbour_and_the_load`` and the
       ``measure`` missed-crossing tests. CI characterises the (1.5 ns,
       largest load) corner of every dfrtp_1 and dlxtp_1 arc and prints its
       stop time and reruns. The sdlclkp_4 corner comes with that cell.
   * - R6
     - sdfxtp_1 needs 1,800 to 2,700 transients, so a flat limit of 1,500
       leaves it out.
     - high
     - Each stage computes its planned transients from the discovered arcs,
       cases and grids before it simulates, prints them with their
       core-seconds, and holds them (with the rerun allowance) as its limit.
     - CI prints each cell's planned count and the stage's limit. The
       sdfxtp_1 count comes with that cell.
   * - R7
     - dlclkp_1 GATE setup: bilinear interpolation at 1.0 ns related slew is
       14 times the 2 ps bound, and no check looked between constraint
       points.
     - high
     - Constraint tables start at 7 related by 3 constrained slews and gain
       points where the unseen check needs them.
     - Not built yet: constraint characterisation (``todo:timing``). The
       unseen check runs on every delay and transition table now.
   * - R8
     - CI reached about 10,800 core-seconds, 90 minutes on 2 cores.
     - medium
     - Every stage plans its core-seconds from its counts and prints them.
     - CI prints the planned core-seconds of characterisation. Events and
       the bank are not built yet, so the total over all stages comes with
       them.
   * - R9
     - dlclkp_1's event count matrix has rank 3.
     - medium
     - Gated-off cycles hold the clock at either level and some data pulses
       stay inside the opaque phase.
     - Not built yet: the event model (``todo:events``).
   * - R10
     - sdlclkp_4's GATE and SCE feed one NOR, so no functional rule names SCE
       the test pin.
     - low
     - Symmetric inputs are tied by pin name and the findings say so.
     - Comes with the clock-gate cells.
   * - R11
     - dfrtp_1: the rule "the port that carries the sources of pull-up
       devices" also matches Q (X19 is written VPWR, a_1283_21#, Q).
     - low
     - A rail touches channel terminals of one polarity only and no gate.
     - ``discover`` test on dfrtp_1: VPWR and VGND are rails and Q is an
       output.
   * - R12
     - ngspice keeps every tran plot, so a long session grows without bound.
     - low
     - ``destroy all`` after each job's figures are read.
     - The session test runs more than 50 jobs on one loaded deck and checks
       one model load and a plot list that never grows.
   * - R13
     - The kit ships no header at 125 C.
     - low
     - A corner's operating conditions come from its own definition.
     - Not built yet: the slow corners (``todo:corner:ss_125C``).
