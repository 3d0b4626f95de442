Design review findings
======================

Findings R1 to R13 come from the design review of the plan, held before any
code was written. A second reading of the plan found five more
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
     - ``tests/discover_cells.rs``: ``dfrtp_1`` (two loops on opposite CLK
       phases, ff clocked on CLK with clear ``!RESET_B``), ``dlxtp_1`` (one
       loop, latch enabled by GATE), and ``sdfxtp_1``, ``edfxtp_1`` and
       ``dlclkp_1``. ``tests/evaluate.rs``:
       ``dlxtp_from_an_inconsistent_loop_state`` and
       ``ring_stops_past_the_round_limit``. CI discovers dfrtp_1 and dlxtp_1;
       the other cells are discovered in CI with the scan and clock-gate
       issue.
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
     - ``plan::tests::stop_time_grows_with_the_neighbour_and_the_load`` and
       ``measure::tests::slew_missed_when_the_transient_stops_early``. CI
       characterises the (1.5 ns, largest load) corner of every dfrtp_1 and
       dlxtp_1 arc and prints its stop time and reruns. The sdlclkp_4 corner
       comes with that cell.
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
     - ``tests/discover_cells.rs``, ``dfrtp_1``: VPWR and VGND are rails and
       Q is an output.
   * - R12
     - ngspice keeps every tran plot, so a long session grows without bound.
     - low
     - ``destroy all`` after each job's figures are read.
     - ``tests/pool.rs``, ``fifty_inverter_jobs_share_one_model_load``: 53
       jobs in one worker session, one model load, and one plot left after
       every job.
   * - R13
     - The kit ships no header at 125 C.
     - low
     - A corner's operating conditions come from its own definition.
     - Not built yet: the slow corners (``todo:corner:ss_125C``).

Cases of the second reading
---------------------------

The second reading of the plan named five cases. Each was run as the shortest
ngspice simulation that shows it, on the extracted netlists at tt (single
transients, linear 0.1 ns input ramps, 5 fF loads). The runs were one-off
decks outside the repository, and the figures below are from them. The parts
that the cases concern (constraint searches and power tables) are not built
yet, so their rules are written into the characterisation guide and the cases
stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - State
   * - S1
     - dlclkp_1: GATE falls just before CLK rises. A setup search that fails a
       point only on a wrong final value or a 10% push-out of the
       clock-to-output delay accepts offsets from 142 ps to 173 ps, at which
       GCLK pulses up to 1.80 V and ends low. GCLK first stays under 0.18 V
       at 174 ps. dlxtp_1's closing GATE edge moves Q on no side state, so a
       latch setup has no clock-to-output delay to push out.
     - high
     - A clock-gate point also fails when GCLK leaves its expected level by
       more than 10% of VDD at any time. A latch setup is judged by the
       push-out of the data-to-output delay.
     - Not built yet (``miss:review:runt_gclk``).
   * - S2
     - The plan let a class of arcs take a wider unseen-point figure, so an
       arc 9% off between points could be written.
     - high
     - The unseen check has one bound, 5% or 2 ps, and no allowance. An arc
       that misses is left out and listed by name with its error.
     - Fixed. ``checks::unseen::tests`` test the bound just inside and just
       past in both units.
   * - S3
     - sdfxtp_1, SCE rising before CLK: the setup time is 140.1 ps when the
       capture changes to 1 (D = 0, SCD = 1) and 273.4 ps when it changes to
       0 (D = 1, SCD = 0), so a table from one side state is 133 ps short for
       the other.
     - high
     - Each constraint point is the largest value over every side state and
       stored value that its ``when`` allows, and the unseen check runs each
       of them.
     - Not built yet (``miss:review:constraint_side_states``).
   * - S4
     - sdfxtp_1, CLK falling with Q = 0: the supply energy over 1 ns is
       35.9 fJ when D rose while CLK was high (the master flips) and 23.0 fJ
       when D stayed low. One CLK-fall group holds one of them.
     - medium
     - Split the CLK-fall group by whether the master changes, and make the
       reproduction check run every state that a group's ``when`` covers.
     - Not built yet (``miss:review:clock_fall_energy``).
   * - S5
     - A doubled pin capacitance would reach the library unseen, and minimum
       pulse width has no check.
     - medium
     - Sign-off compares pin capacitance within a factor of 1.35, which
       catches a factor of 2. ``uxar check capacitance`` also compares every
       written rise and fall capacitance with the RC delay of a 50 kΩ drive,
       within a ratio of 1.3 either way. Pulse width gets a check by runs
       just above and below it when it is characterised.
     - Capacitance handled (``checks::capacitance::tests``; run in CI).
       Pulse width not built yet (``miss:review:pulse_width``).
