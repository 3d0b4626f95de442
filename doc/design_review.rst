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
     - ``tests/discover/discover_cells.rs``: ``dfrtp_1`` (two loops on opposite CLK
       phases, ff clocked on CLK with clear ``!RESET_B``), ``dlxtp_1`` (one
       loop, latch enabled by GATE), ``sdfxtp_1`` and ``edfxtp_1`` (two
       loops, ff clocked on CLK, the edfxtp_1 hold path a data path), and
       ``dlclkp_1`` (one loop). ``tests/discover/evaluate.rs``:
       ``dlxtp_from_an_inconsistent_loop_state`` and
       ``ring_stops_past_the_round_limit``. CI discovers and characterises
       all six cells.
   * - R2
     - dfrtp_1 CLK to Q at 10 ps and 174.9 fF: load energy subtracted on the
       rise only gives internal energies up to 300% off, with the sign flipped.
     - high
     - Subtract ``½·VDD·|∫i_load|`` on every output edge, in the model
       builder's ``power::internal_energy``.
     - ``energy::tests::internal_energy_takes_the_load_share_off_either_edge``
       (the same share comes off a rising and a falling load charge), and
       ``tests/energy.rs``, ``the_load_takes_half_of_c_v_squared_on_each_edge``
       (the kit inverter's load share within 1% of ½·C·VDD² on both edges).
       ``uxar check load`` compares every written rise_power and fall_power
       table at its largest load with a fresh run's supply energy less
       leakage less ½·C·VDD², and the planted fault ``drop_load_energy``
       fails it on all 8 arcs, RESET_B to Q included. ``tests/power.rs``,
       ``dfrtp_1_power_steps_by_half_c_v_squared_along_the_load``: the
       written rise_power and fall_power of dfrtp_1 CLK to Q step by
       +½·ΔC·VDD² and -½·ΔC·VDD² along the load axis, within 5%.
   * - R3
     - edfxtp_1 with DE = 1: a non-switching ``when`` on the CLK group drops
       the falling-clock energy in OpenSTA, so the bank reads 18% low.
     - high
     - An input pin's groups hold every quiet state of each edge once. The
       CLK falls of a flip-flop never move Q, so they are held by groups
       whose ``when`` strings cover every state between them (edfxtp_1: three
       fall groups split on whether the master flips).
     - ``uxar check hidden`` proves at switch level that each quiet state of
       every pin edge is held by exactly one written group and that no group
       holds a state whose edge moves an output. It passes on 32 of the 34
       pin edges. The two clock-gate CLK falls are left out and listed (see
       H1). The OpenSTA bank on a DE = 1 trace comes with the bank
       (``todo:bank``).
   * - R4
     - dfrtp_1 CLK hidden rise at 1.5 ns: a window that opens at the edge
       closes in the quiet start of the ramp and holds about 0 fJ.
     - high
     - Open the window at the ramp start and test settling only after the
       ramp ends and the output has crossed 50%.
     - ``measure::tests::a_slow_ramp_keeps_its_late_charge`` (a 1.5 ns
       slew, 400 ps of quiet, then the charge: the window holds the whole
       transient less leakage within 1 fJ) and
       ``settling_waits_for_the_later_of_the_ramp_end_and_the_crossing``.
       Hidden power windows settle after the ramp and after every stage output
       that the edge moves has crossed 50%:
       ``settling_waits_for_the_last_of_several_crossings_in_either_order``.
   * - R5
     - dfrtp_1 CLK to Q at 1.5 ns and 174.9 fF does not fit a fixed 3 ns
       transient.
     - high
     - The stop time comes from the ramp and the neighbouring point's
       measured delay and transition, scaled by the load ratio. A missed
       crossing reruns at twice the stop time, at most three times, and the
       point then fails by name.
     - ``bench::tests::settle_time_grows_with_the_neighbour_and_the_load`` and
       ``measure::tests::slew_missed_when_the_transient_stops_early``. CI
       characterises the (1.5 ns, largest load) corner of every dfrtp_1 and
       dlxtp_1 arc, and of every arc of the other four cells (sdlclkp_4 CLK
       to GCLK at 1.5 ns and 532.8 fF among them), and prints its stop time
       and reruns.
   * - R6
     - sdfxtp_1 needs 1,800 to 2,700 transients, so a flat limit of 1,500
       leaves it out.
     - high
     - Each stage computes its planned transients from the discovered arcs,
       cases and grids before it simulates, prints them with their
       core-seconds, and holds them (with the rerun allowance) as its limit.
     - CI prints each cell's planned count and the stage's limit, and after
       the stage each cell's transients against its plan (sdfxtp_1 plans
       496). ``plan::tests::small_cell_counts_match_a_count_by_hand`` tests
       the counts of a small made-up cell against counts written out in the
       test, and
       ``tests/simulation/plan_command.rs`` checks
       that ``uxar characterise`` plans what ``uxar plan`` prints for
       dfrtp_1.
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
     - ``make test`` runs ``uxar plan`` first. It prints the transients,
       model loads and core-seconds of every simulating stage and the fixed
       allowance of every other step, and fails before any simulation when
       the total passes 7,000 core-seconds. ``plan::tests`` tests a
       plan just under and just over the limit, and ``tests/simulation/plan_command.rs``
       a missing cell, a garbled grids file and a missing netlist. Events
       and the bank join the plan when they are built.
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
     - ``tests/discover/discover_cells.rs``, ``sdlclkp_4``: the ``tie`` finding names
       GATE and SCE and takes SCE as the test pin. ``tests/discover/findings.rs``,
       ``clock_gates_agree_with_their_statetables``: the choice agrees with
       the shipped ``clock_gate_test_pin``.
   * - R11
     - dfrtp_1: the rule "the port that carries the sources of pull-up
       devices" also matches Q (X19 is written VPWR, a_1283_21#, Q).
     - low
     - A rail touches channel terminals of one polarity only and no gate.
     - ``tests/discover/discover_cells.rs``, ``dfrtp_1``: VPWR and VGND are rails and
       Q is an output.
   * - R12
     - ngspice keeps every tran plot, so a long session grows without bound.
     - low
     - ``destroy all`` after each job's figures are read.
     - ``tests/simulation/pool.rs``, ``fifty_inverter_jobs_share_one_model_load``: 53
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
     - The CLK-fall groups split by whether the master flips: sdfxtp_1 draws
       23.42 fJ at 10 ps with the master still, and 41.03 fJ and 36.90 fJ
       with it falling and rising, in three groups (CI run of commit
       f356ee3).
       ``tests/discover/discover_cells.rs``,
       ``the_clock_fall_of_sdfxtp_1_flips_the_master_where_the_next_state_differs_from_q``,
       and the reproduce check, which reruns the written state of each
       group.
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

Review of the built changes
---------------------------

The first slice departs from the plan in eight places: forcing switches set
the storage state instead of ``.nodeset``, transients run with ``bg_tran``,
pin capacitance is the charge over the input ramp, every input has a series
resistor, one pool serves a whole stage, the stop time comes from the
neighbouring point, the unseen check picks its own points, and confirmation
runs inside characterisation. A fresh reading of the plan, the issue and these
changes hunted faults with failing cases. Each row names the case, and the
tests now in ``tests/`` cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test
   * - V1
     - dlclkp_1 and sdlclkp_4: in every CLK->GCLK case CLK moves GCLK, so no
       delay case leaves the output still for CLK's capacitance, and the
       stage stopped for every cell of the run.
     - high
     - The candidate states are the cases of every arc, delay arcs first.
     - ``probes.rs``, ``clock_gate_inputs_have_a_quiet_capacitance_state``
       (run by ``make checks``).
   * - V2
     - dfrtp_1 CLK: charge over a 100 ps ramp gives 1.878 fF rising, against
       2.071 fF over the whole swing. At a 1.5 ns ramp the two agree.
     - medium
     - Not changed. A driver's delay is set by the charge drawn before its
       output crosses, and the charge that internal nodes pull after the ramp
       arrives later. The case stands in ``signoff/pending`` as
       ``miss:capacitance_window``.
     - ``probes.rs``, ``capacitance_counts_the_charge_that_follows_the_ramp``
       (ignored, listed).
   * - V3
     - The unseen check ran three points on the table's diagonal, so 38 of
       49 grid values could be 30% wrong and pass. A library with three
       dlxtp_1 values raised by 30% passed.
     - high
     - The check runs the middle of every interval, 36 points for a 7 by 7
       table.
     - ``unseen_points.rs``, both tests, and
       ``checks::unseen::tests::points_cover_every_interval_off_the_grid``.
   * - V4
     - The check judged the written library, which the previous verdict had
       already filtered, so a missed arc was not judged again and the next
       write put it back.
     - medium
     - The check judges the raw figures of every characterised cell.
     - ``flow.rs``, ``an_arc_that_missed_stays_out_after_the_next_check``.
   * - V5
     - A failed characterisation left the earlier figures, which the writer
       then used.
     - medium
     - The stage removes the figures of its cells before it starts and writes
       new ones through a temporary file.
     - ``characterise_command.rs``, ``a_failed_run_leaves_no_earlier_figures``.
   * - V6
     - Six cells on two workers, one batch for every load column, took 30
       deck loads where 6 are the least.
     - medium
     - The stage took the cells in groups no larger than the pool and shared
       each group's workers by planned transients. The repair of the runs
       replaced the groups: every batch holds every cell, and a worker loads
       each deck of a batch once at most.
     - ``pool_stage.rs``, ``six_cells_on_two_workers_share_every_column``,
       and ``characterise::tests::characterise_loads_follow_the_batches``.
   * - V7
     - A batch smaller than the pool ran on the first workers whatever decks
       they held, so one rerun cost two deck loads.
     - low
     - A small batch goes to the workers that hold its decks.
     - ``pool_stage.rs``, ``a_single_rerun_goes_to_the_worker_that_holds_its_deck``.
   * - V8
     - The checks and ``discover --confirm`` ran with no plan and no
       transient limit.
     - low
     - Each prints its planned transients and holds them as its limit.
     - ``flow.rs``, ``the_checks_print_a_plan_before_simulating``.
   * - V9
     - A storage net missing from the extracted netlist became a floating
       node in ngspice, so its switch forced nothing.
     - low
     - The harness refuses a storage net that is not a node of the netlist.
     - ``flow.rs``, ``a_storage_net_missing_from_the_netlist_is_refused``,
       and ``harness::tests::a_storage_net_missing_from_the_netlist_fails``.

The same reading ran changes that did not fail: ``alter`` of a resistor and a
capacitor in a running session, the storage levels of every delay case of the
six cells at 0.3 ns, delays with the edge at 0.3 ns against 3 ns, the stop
times over the whole flow, and every interval of the fourteen tables against
the bound.

Review of the six-cell changes
------------------------------

The scan, enable and clock-gate cells brought four changes: clock gates are
written as a ``latch`` group inside a ``clock_gating_integrated_cell`` with
the four ``clock_gate_*_pin`` attributes, the findings read the shipped
``statetable``, the Yosys design gained an enable register and a gated bank,
and ``uxar plan`` prints the CI plan before any simulation. A fresh reading of
the plan, the issue and these changes hunted faults with failing cases.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test
   * - C1
     - ``synth/map.ys`` named the unmapped cell types one by one. A register
       with an asynchronous load (``$_ALDFF_PP_``) and a global-clock
       register (``$_FF_``) were left in the mapped design and the script
       passed.
     - medium
     - The script fails on any internal cell left after mapping.
     - ``mapping.rs``, ``the_design_maps_and_leftovers_fail`` (run by
       ``make checks``): an asynchronous load, a set and reset pair, a latch
       with a reset and a plain gate each fail.
   * - C2
     - The plan counted cells × workers model loads, but a worker that
       balanced onto another deck at the end of one batch left its own deck
       unheld and reloaded it in the next. A stand-in run of the real pool in
       the characterise batch order took 21 loads on 2 workers against 12
       planned.
     - low
     - Characterise workers keep to their assigned decks, and a small batch
       takes one holder of each of its decks first, so the stage loads once
       for each worker in each group. The checks, which run one batch, move
       at most once a batch onto a held deck. Each stage holds its loads as a
       limit and fails past it.
     - ``pool_stage.rs``, ``six_cells_on_two_workers_stay_within_the_load_bound``
       and its 3, 4 and 8 worker runs (6, 6, 8 and 8 loads, each at its
       bound), ``a_batch_past_the_load_limit_fails_and_one_at_it_passes``,
       ``a_check_stays_within_its_batch_bound``,
       ``a_small_batch_takes_a_holder_of_each_deck`` (4 loads under the
       earlier choice of workers), and, since the repair let every worker
       move, ``pool::tests::a_worker_moves_on_as_each_deck_empties_and_never_back``.
   * - C3
     - The plan prices every transient at 0.45 s, but the ``.ci/run`` of
       commit 40df284 on 8 cores measured 1.21 s a transient in the
       capacitance check (235.2 s of analysis for 195).
     - low
     - Not changed. The specification fixes the rates of the plan. The
       ``.ci/run`` of commit f708fa7 held to 2 cores used about 2,858
       core-seconds (user plus system time) against its plan of 2,554, so
       the plan reads about 12% low, and the run took 31 min 47 s of the 60
       allowed. Each stage prints its measured analysis seconds beside its
       plan.
     - The ``.ci/run`` logs, stage summaries.
   * - C4
     - The judged total left out the reruns, although each stage allowed
       three for every delay point (4,410 in characterise).
     - low
     - A stage may rerun a tenth of its delay points, at least 3, with 3 at
       most for one point, and the total counted them with their loads until
       the repair, which holds them by count only (B5). A stage past its
       allowance fails by count.
     - ``pool_stage.rs``, ``reruns_past_the_allowance_fail_by_count``, and
       ``pool::limits::tests::reruns_are_a_tenth_of_the_points_and_at_least_three``.
   * - C5
     - A grids row for a misspelt cell, or with ``slew_ns`` for
       ``slews_ns``, was read without a word and added nothing.
     - low
     - The grids file refuses unknown keys, rows that add no breakpoint,
       cells that the shipped library lacks and rows on no delay arc.
     - ``grid::tests::added_breakpoints_parse_and_bad_ones_fail`` and
       ``grid::tests::added_points_on_no_delay_arc_fail``.
   * - C6
     - The unseen check never compared its points with the CI plan, so a
       results table larger than the grid ran past the judged plan.
     - low
     - The check stops before simulating when it has more points than the
       CI plan counts for its cells. The capacitance check, whose guard only
       compared its jobs with the same count worked out twice, now does the
       same against the plan's count of every input.
     - ``flow.rs``, ``an_unseen_check_past_the_plan_stops_before_simulating``
       and ``a_capacitance_check_past_the_plan_stops_before_simulating``.
   * - C7
     - Found while fixing C6: the test that the checks print a plan before
       their first transient read standard output and standard error one
       after the other, so it could not see their order, and it ran the
       whole capacitance check a second time.
     - low
     - The test reads both streams through one pipe and stops the check at
       its first progress line.
     - ``flow.rs``, ``the_checks_print_a_plan_before_simulating``.

The same reading ran changes that did not fail: OpenSTA reads the library
with no message and propagates the clock through dlclkp_1, Yosys
``clockgate`` picks dlclkp_1 (and sdlclkp_4 with SCE tied low when dlclkp_1
is removed), ``dfflibmap`` takes no clock gate for a latch, the written
delays at the slowest corner equal the slowest side state of each arc, every
finding of the six cells agrees, and the plan's transient counts equal what
the CI run ran. The two harness probes of ``tests/probes.rs``
(``storage_levels_hold_after_the_release`` and
``delay_does_not_depend_on_the_edge_start``) were run once on sdfxtp_1,
edfxtp_1, dlclkp_1 and sdlclkp_4 through ``UXAR_REVIEW_CELLS``. Every storage
net of the 20 delay cases held its level with no drift, and every delay from
an edge at 0.3 ns equalled the one from 3 ns to 0.01 ps. CI runs them on
dfrtp_1 and dlxtp_1 only, because the four cells add about 11 core-minutes.

Findings of the review of the energy and power plan
---------------------------------------------------

One more reading of the plan, before the energy work was filed, ran short
decks on the extracted dfrtp_1 and dlclkp_1.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - dfrtp_1's non-switching CLK rises at 0.1225 ns draw 17.73, 16.47 and
       17.74 fJ. All lie within 1 fJ of their mean, so one group forms on
       the 17.73 fJ state, and the 16.47 fJ state then misses the
       reproduction check by 7.1%.
     - high
     - A state joins a group only within 5% or 1 fJ of the written state,
       at the middle and both ends of the slew axis.
     - ``hidden::tests::a_state_joins_only_within_the_bound_of_the_written_state``
       runs the three states as a grouping case: the 16.47 fJ state stands
       alone. ``uxar check spread`` judges every state that a group holds
       at the three slews against the written table, and ``uxar check
       reproduce`` reruns each written state. In the CI run of commit
       f356ee3, 0 of 86 tables and 0 of 442 entries failed. The ``long_clock_inverter`` fault fails reproduce on
       3 of 3 entries of dlclkp_1's CLK hidden power.
   * - P2
     - The power checks and the model loads that the first budget left out
       take CI to about 8,370 core-seconds, 70 minutes on 2 cores.
     - high
     - Every stage plans its model loads as well as its transients, and CI
       prints the whole plan before any simulation.
     - ``make test`` runs ``uxar plan`` first. The leakage decks (one load
       and one operating point for each cell) are counted with
       characterisation, and the wiring check is its own row.
       ``plan::tests::stage_rows_of_two_small_cells`` counts
       both. The hidden power runs, the reproduce sample (every state as its
       own group, at three slews) and the leakage check are rows of the plan,
       ``tests/simulation/plan_command.rs`` checks dfrtp_1's counts.
   * - P3
     - dfrtp_1 after a CLK rise with D=0 and Q falling into 174.9 fF: the
       slave feedback node drains into VPB, and the supply current is still
       0.69 nA at 26 ns against 6.80 pA at the operating point.
     - medium
     - Leakage is the DC operating point of each state, with the loop nets
       set by nodesets and checked after the solve, and never a run's tail.
     - ``tests/leakage.rs``,
       ``a_clock_rise_leaves_a_tail_a_hundred_times_the_leakage``: 6.802 pA
       by operating point against 0.647 nA at 26 ns, and against 6.826 pA
       from a batch run of ngspice on that state alone.
       ``characterise::leakage::tests`` test the loop-level band just inside
       and just past 10% of VDD and a state that solved on the wrong side.
   * - P4
     - A library that lost sdfxtp_1's D≠Q CLK-fall group passes both the
       hidden and the reproduce check.
     - medium
     - The hidden check also proves at switch level that each pin edge's
       non-switching states are covered once.
     - ``hidden::tests::a_lost_or_doubled_group_fails`` and
       ``a_dropped_when_covers_a_moving_state``. The ``drop_clock_when``
       fault drops the ``when`` of sdfxtp_1's CLK rise group, and the hidden
       check fails on its CLK rise.
   * - P5
     - dlclkp_1's CLK falls with GCLK still: a ``when`` that names GCLK is
       weighted 0.65 by OpenSTA where the falls happen in 0.30 of cycles.
     - medium
     - A clock gate's ``when`` names input pins only. The CLK fall with GCLK
       still then cannot be parted from the fall that moves GCLK, so it is
       left out (H1).
     - ``hidden::tests::a_clock_gate_fall_that_no_when_can_part_is_refused``.
       The OpenSTA test on dlclkp_1 traces at 70% and 90% enable comes with
       the register bank (``todo:bank``).

Review of the walk-in changes
-----------------------------

Sign-off's arcs check and a second script found the written delays 1 to 2%
fast. The shortest simulation traced it to a_465_47 of dlxtp_1 (see the
harness section of ``doc/characterisation.md``), and the plan was changed so
that every delay job walks the cell into its side state with real input
edges, with a second simulation on a plain deck in CI. A fresh reading of
that plan and the issue hunted faults with failing cases on single ngspice
decks at 122.5 ps and 0.5 fF. W1 to W5 come from it, and W6 and W7 were
found while building.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test
   * - W1
     - The plan's walk was the shortest one into the state, which has no
       moves where the inputs alone set every loop: dlxtp_1 D to Q with
       GATE=1, and the clock gates' CLK to GCLK rise with CLK=0. Those jobs
       kept the forced start, and a_465_369 sat at 0.40 V instead of
       0.80 V. Against a run that walked in, D to Q rise read 344.64 ps
       against 341.82 ps (+0.83%) and dlclkp_1 CLK to GCLK rise 123.89 ps
       against 122.81 ps (+0.88%).
     - high
     - Every walk passes a state where every output is the opposite of the
       side state's, so no walk is empty and the output switches into the
       state with a real edge.
     - ``discover_cells.rs``,
       ``every_delay_case_is_walked_into_through_the_opposite_output``,
       ``walk.rs``, ``walks_on_the_latch`` (run by ``make checks``: the
       forced start without a walk reads 1.32% fast), and ``uxar check walk``
       in CI.
   * - W2
     - The plan forced each loop that the start vector leaves unknown to the
       side state's own level, so the walk's clock edge wrote the level that
       was already there and Q never moved. dfrtp_1 RESET_B to Q fall with
       CLK=1 then read 209.09 ps against 207.56 ps (+0.74%) and a
       transition of 31.89 ps against 30.52 ps (+4.5%), because a_1217_47
       kept 1.15 V from the operating point where a walk that moved Q
       leaves -0.21 V.
     - high
     - Such loops are forced to the opposite of the side state's level, and
       the harness and the check run the same walk, so that the check
       differs from the harness only in the forcing switches, the gaps and
       the shared deck.
     - ``discover_cells.rs``,
       ``edfxtp_1_slave_left_unknown_is_forced_opposite_and_written_by_the_clock``,
       and ``uxar check walk``.
   * - W3
     - The plan compared the slowest case of each arc only. For dfrtp_1
       RESET_B to Q fall the slowest case differed between the two decks,
       and the 4.5% transition difference of W2 sat in a case that the
       comparison never looked at.
     - medium
     - The check compares and prints every case's delay and transition.
     - ``walk::tests::a_case_just_past_half_a_percent_misses_in_either_direction``,
       ``walk::tests::the_worst_case_is_found_in_either_order``.
   * - W4
     - The issue's dfrtp_1 RESET_B to Q figures (801.2 ps against 805.2 ps
       and 812.5 ps) were not reproduced. At 1.5 ns and 9.35 fF the review's
       walked-in decks gave 781.47 ps against 782.55 ps from the harness.
     - medium
     - No change beyond the walk. In sign-off's report of the ``.ci/run``
       of commit 122c395, the RESET_B to Q items of the walked-in library
       differ from ngspice by 0.83% or less. No run here reproduced the
       issue's figures, so their cause is not known.
     - Sign-off's arcs check.
   * - W5
     - The state check at the measured edge reads the storage nets and the
       output only, so it passes every deck of W1 and W2. A wrong history
       sits on nets that are not storage nets.
     - low
     - Not built. The nets behind an off device are not listed or printed.
       The walk check catches a wrong history through the delay and
       transition that it changes, case by case, which is what the tables
       hold. The state check still stops a walk that misses its state.
     - ``uxar check walk``, and ``walk.rs``, ``walks_on_the_latch``: a walk
       that closes the latch on the wrong level fails on both decks, naming
       ``v(xdut.a_560_47)``.
   * - W6
     - ngspice's default charge tolerance is larger than the charge of a
       femtofarad node, so every transient ran at its largest step. A
       650.7 ps input ran at 5 ps while Q rose in 26 ps, and dlxtp_1 GATE to
       Q rise read a transition of 26.20 ps against 25.72 ps at 0.5 ps
       (+1.9%). Sign-off's arcs check read the written 26.18 ps against
       25.83 ps.
     - medium
     - The decks set ``chgtol=1e-17`` and ``trtol=0.3``, and a delay job's
       largest step is 20 ps. The point reads 25.82 ps in 842 time points.
     - Sign-off's arcs check, whose slew items re-simulate the written
       transitions.
   * - W7
     - With the history fixed, sign-off's between-point items were still up
       to 2% below ngspice, while the direct runs at the same points agreed
       within 0.3% (sdlclkp_4 CLK to GCLK fall at 466.5 ps and 34.24 fF:
       direct 386.14 ps, sign-off 386.1 ps, table 378.5 ps). The shipped
       slew grid is too coarse between 282.3 ps and 1.5 ns for bilinear
       interpolation to 1%.
     - medium
     - Every delay arc gets two added slews, 0.4286 ns and 0.988 ns, in
       ``grids/tt.json``. Sign-off then moved its between points, and two of
       them were still past 1%, each within 0.1% of the harness's direct
       run: dlclkp_1 CLK to GCLK fall transition at 539.7 ps and 40.8 fF
       (+1.12%) and sdlclkp_4 CLK to GCLK fall delay at 1,244 ps and
       109.4 fF (-1.06%). The two clock gates also get two added loads, the
       geometric middles of their two largest load intervals.
     - ``uxar check unseen`` and sign-off's arcs check.

Review of the energy changes
----------------------------

The energy stage added component sources to the harness, energy windows to
every delay job, a leakage deck for each cell and the wiring check. A fresh
reading of the energy guide, the characterisation guide and the issue ran
copies of the harness and leakage decks of dfrtp_1, dlxtp_1 and the kit
inverter, with the window rule applied to their waveforms. E1 to E11 come
from it. The same reading found gear against the trapezoidal rule 0.06%
apart in energy and identical in delay, one state of the leakage deck equal
to the same state alone within 0.0005%, and every loop net of the 84 states
on its nodeset.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test
   * - E1
     - dfrtp_1's Q pull-up moved onto the clock buffer's source: delay
       (463.194 ps), rail energy (65.679 fJ) and n-well energy unchanged, the
       output driver at 0 fJ and the clock buffer at 36.5 fJ. The wiring
       check passes it.
     - medium
     - ``uxar check wiring`` also compares, in every stored window of a
       rising output, the output driver's charge with the load's, which it
       must cover.
     - ``wiring::tests::a_driver_must_deliver_at_least_its_load_charge``,
       ``attribution_needs_a_driver_and_a_load_source``. In a trial run of
       dfrtp_1 and dlxtp_1 the least ratio over 828 windows was 1.0147.
   * - E2
     - The kit inverter has no extracted capacitors, so its test passes with
       the n-well left out or its sign flipped (37.41, 37.48 and 37.56 fJ,
       all above C·VDD²).
     - medium
     - The test puts 5 fF from Y to VPB and checks that VPB takes back
       C·VDD² on the rise and delivers it on the fall. Input sources are
       integrated too, and every window's charges must sum to zero.
     - ``tests/energy.rs``,
       ``the_load_takes_half_of_c_v_squared_on_each_edge``: VPB -16.27 and
       +16.28 fJ against 16.2 fJ, 1.9e-23 C left over.
       ``bench::tests::charges_must_sum_to_zero_within_a_thousandth``.
   * - E3
     - The review read the rerun rule as leaving the first column's window
       time at 6 ns for two reruns.
     - medium
     - No change in the rule. A rerun doubles the settle time from at least
       6 ns, so the time after the ramp goes 6, 18, 36 and 72 ns. The rule
       is now one function and the guide says so.
     - ``bench::tests::every_rerun_at_least_doubles_the_time_after_the_ramp``.
   * - E4
     - A ``miss:wiring`` row lets CI pass a broken harness, and the issue
       names no such row.
     - medium
     - Not changed. A failing case stays in as a listed miss by the
       project's rule, and a listed row with no miss fails the check.
     - ``wiring::tests::a_miss_fails_unless_listed_and_a_listed_row_must_be_needed``.
   * - E5
     - The plan named no tests for the band, the hold, the loop-level bound,
       both orders of the settling end or a garbled input.
     - medium
     - The energy guide lists them.
     - The table of unit tests in ``doc/energy.md``.
   * - E6
     - 0.5 ns after dfrtp_1's D-fall walk move the supply still drew
       1.016 µA, and 0.169 fJ of it (0.45%) landed in the CLK to Q fall's
       window.
     - low
     - The last walk move is followed by at least 8 ns, and a window whose
       supply is outside the band when the ramp starts is a miss.
     - ``measure::tests::a_window_that_opens_on_an_unsettled_supply_misses``.
       With 2 ns and 4 ns, 20 of 630 dfrtp_1 and dlxtp_1 points still
       opened at up to 17 and 12.5 nA. With 8 ns none did.
   * - E7
     - The 10 nA band leaves the tail outside the window, always of one
       sign: 0.10 fJ (0.27%) on dfrtp_1 CLK to Q fall at 0.01 ns and
       0.5 fF.
     - low
     - Stated in the energy guide. The band is the issue's.
     - None.
   * - E8
     - The guide said the output driver's 36.8 fJ held the 14.5 fJ load
       share. The driver delivers C·VDD² (29.0 fJ) for the load.
     - low
     - The text is corrected.
     - None.
   * - E9
     - The guide's "the state that the edge leaves" read as the state before
       the edge, whose leakage (9.790 pW) is not the one used (8.209 pW).
     - low
     - The code uses the state after the edge, and the guide and comments
       now say so.
     - None.
   * - E10
     - sdfxtp_1's leakage deck of 32 states took 3.9 to 5.4 s to solve,
       against 0.45 s counted for one job.
     - low
     - An operating point counts one transient for each state it holds.
     - ``plan::tests::stage_rows_of_two_small_cells``,
       ``tests/simulation/plan_command.rs``.
   * - E11
     - The issue's role list has no plain "latch", and a window that never
       settles failed the whole stage, where the issue wants it named in
       the pending list.
     - low
     - The latch role stays for dlxtp_1. A failed point leaves its arc out,
       and characterisation fails only when the arc is not listed as
       ``arc:CELL/CORNER/RELATED/PIN/TIMING_TYPE``.
     - ``characterise::tests::failed_points_pass_only_when_their_arcs_are_listed``.

The review also suspected that the fixed allowances for the test steps
predate the new tests. They were measured again in the CI run that the
README cites.

Review of the internal power tables
-----------------------------------

The internal power work writes an internal_power group on every output arc,
judges it between grid points with the unseen check and against a hand figure
with the load check, and plants the ``drop_load_energy`` fault. A fresh reading
of the issue, the energy guide and the code ran copies of the project with
edited results and libraries, the planted patch, and OpenSTA on one instance of
dfrtp_1, dlclkp_1 and sdlclkp_4 with its power debug output. V1 to V9 come from
it. The same reading found the fault caught on all 8 arcs, the dfrtp_1 load
steps at 1.0036 and 0.9967 of ½·ΔC·VDD², and OpenSTA reading dfrtp_1 CLK to Q
at 0.3709 µW against 0.370 µW from the tables.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test
   * - V1
     - dlclkp_1 held enabled: OpenSTA reads 5.79 µW against 4.87 µW from
       its ``GATE`` group (+18.9%), and sdlclkp_4 9.58 µW against 8.54 µW,
       because GCLK's function names CLK and OpenSTA then weights every CLK
       group alike.
     - high
     - Not changed in the library. The split groups are what the states
       draw, and the issue asks for them. The energy guide states how
       OpenSTA weights them, and the case stands as
       ``miss:opensta_gclk_when`` for the register bank to measure.
     - ``tests/opensta_power.rs``,
       ``opensta_weights_a_gate_held_enabled_by_its_gate_group`` (listed,
       skipped by ``make checks``);
       ``opensta_reads_dfrtp_1_clock_to_q_power_as_its_tables``.
   * - V2
     - The load check took 5% of the whole table, about 12 fJ at 175 fF on a
       cell's own 29 to 43 fJ, so dfrtp_1 RESET_B to Q split on D instead of
       CLK passed at 2.8%.
     - medium
     - Each state of a table is judged on its own, in percent of the cell's
       own energy, the table less the load share that the edge stores or
       takes off.
     - ``load::tests::the_percentage_is_of_the_cells_own_energy``,
       ``every_state_of_a_table_is_judged_on_its_own``.
   * - V3
     - dfrtp_1 CLK to Q with the rising state's energy removed: the writer
       wrote fall_power alone, every check passed, and OpenSTA read half the
       flop's internal power.
     - medium
     - The writer refuses an arc whose stored energy does not hold every
       discovered side state, the model builder an edge with a delay table
       and no state, and the load check a group without an edge of its
       timing group.
     - ``power::tests::a_garbled_or_empty_arc_fails``,
       ``load::tests::a_group_without_an_edge_of_its_timing_group_fails``.
   * - V4
     - A library with one rise_power table doubled but for the value that
       the load check reads, and with the power template's variables
       swapped, passed the load check while OpenSTA read +48%.
     - medium
     - The load check refuses a template over other variables and reads
       every written value back against the model built from the stored
       windows.
     - ``tests/liberty/load_check.rs``,
       ``the_written_tables_read_back_as_the_model_builds_them``,
       ``a_power_template_over_other_variables_fails``.
   * - V5
     - A verdict left from grouping sdlclkp_4's states four ways judged none
       of the two groups written, and a miss under an old ``when`` was
       dropped with no word.
     - medium
     - ``uxar liberty`` fails when a verdict has no row for a table that it
       writes. The planted fault's copy writes its library with no verdict.
     - ``tests/liberty/liberty_command.rs``,
       ``a_verdict_that_did_not_judge_a_written_table_fails``.
   * - V6
     - dfrtp_1 with RESET_B toggling as often as CLK: the split of RESET_B
       into two groups changes OpenSTA's shares, 0.2384 µW against
       0.2715 µW with one group.
     - low
     - Not changed. It matters only where the reset toggles, and the energy
       guide states it.
     - None.
   * - V7
     - The energy guide held placeholders for the CI run's figures.
     - low
     - Filled from the CI run that the README cites.
     - None.
   * - V8
     - The written library did not say that its power tables follow the
       switching power split model.
     - low
     - The header defines and sets ``switching_power_split_model``.
     - ``tests/liberty/liberty_writer.rs``,
       ``sample_reads_cleanly_in_opensta_and_yosys``.
   * - V9
     - Leaving out one group of a split arc would give the groups that stay
       its weight in OpenSTA (by reasoning).
     - low
     - A missed power table, or any left-out power item of an arc, leaves
       out every group of the arc.
     - ``tests/liberty/liberty_command.rs``,
       ``failed_power_table_leaves_out_only_its_power``;
       ``tests/liberty/liberty_writer.rs``,
       ``left_out_arc_and_cell_are_not_written``.

Review of the hidden power change
---------------------------------

The hidden power and leakage change was read once more, against the plan
and the issue, by a reviewer who recomputed the groups from copies of the
built cell descriptions, raw figures and library. The OpenSTA figures below
are worked by OpenSTA's weighting rule from those tables, not run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - dlclkp_1 CLK fall: the group ``!GATE`` (20.52 fJ) was written although
       it also held CLK=1 GATE=0 GCLK=1, whose fall moves GCLK, and no group
       held CLK=1 GATE=1 GCLK=0 (35.4 to 36.2 fJ). With GATE moving after the
       CLK rise at 70% enable, OpenSTA would read the CLK-fall hidden power
       34% low. sdlclkp_4 the same.
     - high
     - A pin edge whose quiet states share a ``when`` vector with moving ones
       is refused, left out of the library and listed as
       ``arc:CELL/tt/CLK/fall/hidden_power`` with its energies.
     - ``hidden::tests::a_clock_gate_fall_that_no_when_can_part_is_refused``;
       ``uxar check hidden`` finds no group on either edge and passes them
       on their left-out rows only.
   * - H2
     - A listed ``miss:hidden`` row excused any later fault on its pin edge,
       such as a group that lost its ``when``.
     - medium
     - No ``miss:hidden`` row stands. A left-out row excuses an edge only
       while no group holds it.
     - ``hidden::tests::a_failure_passes_only_when_listed_and_a_listed_pass_fails``.
   * - H3
     - OpenSTA weights a ``when`` by the pins' average duty: dlclkp_1's GATE
       groups ``!CLK`` and ``CLK`` read 11.50 fJ of hidden power a cycle
       against 15.09 fJ with GATE moving while CLK is low (-24%), and
       dfrtp_1 with D toggling in half the cycles 46.6 fJ against 43.2 fJ
       (+7.9%).
     - medium
     - Not changed: the groups hold what the states draw. Listed as
       ``miss:opensta_when_duty``.
     - OpenSTA against ngspice on single cells with the data launched in
       each clock phase comes with the register bank (``todo:bank``).
   * - H4
     - dlclkp_1 held enabled: its leakage ``when`` strings name GCLK, so
       OpenSTA may give 0.25 of the weight to CLK&GATE&!GCLK, which no
       state holds, and read 7.61 pW against 11.11 pW.
     - low
     - Not changed. The ``when`` strings are full products over every pin,
       as in the kit's own library, and the case is a few picowatts.
     - None. OpenSTA's leakage report of a held dlclkp_1 comes with the
       register bank.

The same reading recomputed, without a fault, the states and pin edges of all
six cells, the coverage of every pin edge of the four flip-flops and latches,
every covered state against its written table (worst 0.99 of the bound), the
merging of rise and fall groups, the leakage minterms and loop levels, and the
hidden power runs against their plan.

Review of the shared hidden power runs
--------------------------------------

One run then came to serve every slew of a quiet state, each ramp after the
pin's own return edge. A second reading compared the result sets of the
flow runs of commits c25ff18 (every slew after the walk alone) and b83abfa
(the shared runs) and read the new code.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A window that had not closed when its pin moved back would take in
       the return edge's charge (sdfxtp_1 SCD rise from CLK=0 D=0 SCD=0
       SCE=1 Q=0 at 10 ps closed 4.87 ns after its ramp, 1.1 ns before the
       return).
     - high
     - A window gives the time of the next edge, and one that closes after
       it is a miss that reruns the whole run with its settle time doubled.
     - ``measure::tests::a_window_must_close_before_the_next_edge``,
       ``bench::tests::the_slews_of_one_state_share_a_run_with_the_pin_moved_back_between_them``.
   * - C2
     - The first ramp of a run followed an edge held 0.5 ns before its
       return, the later ones an edge held 6 ns, so sdfxtp_1's D fall with
       SCE high read 1.172 and 1.171 fJ and then 1.057 fJ (10%).
     - medium
     - The unmeasured edge after the walk is held for the window's tail,
       as every measured edge is.
     - ``bench::tests::the_slews_of_one_state_share_a_run_with_the_pin_moved_back_between_them``
       checks the spacing.
   * - C3
     - A deselected data pin's edge depends on how long the pin rested at
       its other level: edfxtp_1 D fall with DE low, 1.40 fJ 8 ns after the
       return against 2.42 fJ after the walk.
     - medium
     - Not changed. Listed as ``miss:hidden_history``. A clock's edge
       follows its return as the shared run has it.
     - The rest that a design gives its data pins comes with the event
       traces (``todo:events``).
   * - C4
     - A state with no return (a CLK fall that flips the master) is run
       after the walk alone and can join a group whose written state was run
       after its return: dfrtp_1's CLK fall, 1.65 fJ apart against an
       allowance of 1.89 fJ.
     - low
     - Not changed. The grouping bound holds on the figures as measured,
       and the spread check judges them.
     - ``uxar check spread``.
   * - C5
     - An output that moved on a ramp and moved back with the return passed.
     - low
     - Every output is checked before each return.
     - ``bench::tests::the_slews_of_one_state_share_a_run_with_the_pin_moved_back_between_them``
       counts the checks.
   * - C6
     - A rerun of a shared run was charged as one rerun though it runs every
       slew.
     - low
     - A rerun is charged one for each slew that it runs, as the plan counts
       them.
     - None beyond the stage's allowance.

The same reading found, without a fault, that each run's windows are read
back in order, that no state without a return is shared, and that the gap
after a return follows the walk's rule for its last move.


Review of the budget, constraint and corner plan
------------------------------------------------

When the first constraint work showed that the CI budget could not hold the
remaining parts, the plan was changed in four places: the walk before each
measured edge, the constraint definitions, the budget with a fixed CI sample,
and the slow corners. One more reading of the plan and three short decks found
five faults. B1 and B5 are fixed in the repair of the runs and the plan. B2
and B3 belong to the flip-flop constraints and B4 to the latch constraints,
which are not built yet and stand in ``signoff/pending`` as
``todo:timing`` rows.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A fixed 8 ns gap does not settle a walk edge into the largest load:
       dfrtp_1 RESET_B to Q fall in the state CLK=1, D=1, whose walk ends
       with the CLK rise that sets Q. At 1.5 ns and 0.175 pF at tt, 394 nA
       still flowed 8 ns after the ramp started, and at the slow corner Q
       crossed 50% only 9.5 ns after a 5 ns ramp.
     - medium
     - The window opens only when the walk's supply current passes the
       window's own settle test. A job whose walk has not settled is a
       miss and reruns with its settle time doubled, and a move that moves
       an output is followed by three settle times. The 8 ns is the least
       gap, not the rule.
     - ``tests/walk.rs``,
       ``the_slowest_walk_opens_its_window_settled_or_reruns`` (run by
       ``make checks``) runs that point through the stage's reruns, prints
       the supply current when its ramp starts and the reruns it took, and
       shows that the same window opened 1 ns after the last walk move
       misses. ``measure::tests::a_window_that_opens_on_an_unsettled_supply_misses``.
       The slow corner is not built (``todo:corner:ss_n40C``).
   * - B2
     - 1,500 core-seconds cannot pay for the constraint searches: about 550
       searches of the shipped tables and 120 more for second side states
       and unseen points, at 4 to 6 runs of 0.9 s, are 2,500 to 4,900
       core-seconds.
     - high
     - A constraint run integrates no energy, so it has no 8 ns last gap and
       no tail. The plan counts a constraint search run at its own rate,
       measured on a dfrtp_1 D setup run with a 1 ns settle after its walk.
     - Built with the flip-flop constraints: the constraint stage prints its
       planned and measured core-seconds on the two-core run.
   * - B3
     - edfxtp_1's DE constraint in a state where D equals Q can never fail:
       Q stayed above 1.791 V at five offsets from -208 ps to +192 ps, so
       the search would use its 14 runs and fail every DE point.
     - high
     - A constraint arc is searched only in the side states in which a late
       constrained edge changes what is stored, and the findings name each
       state dropped.
     - Built with the flip-flop constraints: edfxtp_1's DE arcs hold only
       states with D differing from Q, and a search asked for in a state
       where D equals Q is refused before any run.
   * - B4
     - A latch reference keyed on the related slew judges two of three D
       slews against a D to Q delay 80 to 170% off (the shipped cell_fall
       at 0.5 fF is 196, 355 and 531 ps at D slews of 0.01, 0.5 and 1.5 ns).
     - medium
     - The reference is keyed on the slew of the edge whose delay is
       judged: the related slew for flip-flops and clock gates, the
       constrained slew for latches.
     - Built with the latch constraints: dlxtp_1's setup at the 0.01 and
       1.5 ns D slews each use their own reference, printed with the search.
   * - B5
     - A plan of 7,000 core-seconds leaves no room for its own error: the
       run of 550e936 used 5,100 core-seconds on 2 cores against a printed
       4,850, and a plan 10% short at 7,000 would run 64 minutes.
     - medium
     - The plan costs each kind of run at the rate that the two-core run
       measured, and must stay under 6,500 core-seconds. There is no
       wall-clock gate, because limits are counts. Every stage prints its
       analysis and wall seconds against its plan.
     - ``plan::tests::a_plan_just_under_the_budget_passes_and_just_over_fails``
       holds the limit at 6,500, and ``tests/simulation/plan_command.rs`` fails a plan
       over it. The closing note of the repair gives planned against used,
       stage by stage, on the two-core run.

Review of the repaired runs and plan
------------------------------------

The repair changed the step of a run, the pool's hand-out of decks, the
models check's leakage decks and the plan's costs. A fresh reading of the
changed plan and the issue, with the built cells of fb92ea7 on two cores,
found three faults and two cases it suspected but could not show.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The load check took its step from the written transition at the next
       smaller load: dfrtp_1 CLK to Q fall read 293.4 ps at 65.9 fF and so
       ran at 100 ps, then measured 748.8 ps at 174.9 fF. Eleven of its 30
       points were timed again, and the check failed with "11 more reruns
       would pass the load check stage's allowance of 3", because those runs
       came out of the allowance for missed crossings.
     - high
     - A check estimates the transition at its own point: the load check
       scales the neighbour's transition by the load ratio (778.7 ps for the
       case above). A point timed again at the smaller step is held apart
       from the reruns, one for each delay point, and not costed.
     - ``bench::tests::the_expected_transition_follows_the_two_smaller_loads``
       (the case above starts at 20 ps),
       ``tests/simulation/pool_stage.rs``, ``reruns_past_the_allowance_fail_by_count``
       (20 points timed again pass, a 21st fails, apart from the reruns).
       Every stage prints its reruns and its points timed again.
   * - Q2
     - The models check was planned at 74 core-seconds and used 238: its
       one leakage deck of all 84 states solved at 0.36 to 0.42 s a state,
       against 0.05 s on a deck of one cell, because ngspice applies each
       nodeset by a pass over every node of the deck. Each solve ran alone,
       so the other core sat idle. The printed total still came out near the
       run only because the hidden power tables were costed at their bound.
     - medium
     - The models check solves a leakage deck a cell on each side, in a
       batch on the model set and on fresh workers for the whole section,
       and the plan counts its loads as they run. The plan costs the hidden
       power tables of the groups that it expects, one for each set of
       internal nets that a pin edge's quiet states move, and prints the run
       limit beside the expected runs.
     - The models check of the two-core CI run of 20fc8bf compared the same
       796 figures with a largest difference of 0, in 53 s.
       ``hidden::tests::the_plan_expects_a_group_for_each_set_of_moving_nets``,
       and ``tests/simulation/plan_command.rs`` checks the characterise row. The
       closing note gives each stage's plan against its use.
   * - Q3
     - A deck whose load makes ngspice exit restarts its worker, which then
       forgets the failed deck, while the pool still counted it as held:
       every later job of that deck loaded it again (8 loads and 8 restarts
       for 8 jobs on 2 workers, against a bound of 2), and the stage failed
       on its load limit, not on the missing include.
     - low
     - A job whose deck did not load reports it, the worker is then counted
       on no deck, and the batch refuses the deck's other jobs with the
       load's message.
     - ``pool::tests::the_jobs_of_a_deck_that_failed_to_load_are_refused``,
       ``tests/simulation/pool_stage.rs``,
       ``a_deck_that_fails_to_load_is_loaded_once_a_worker``.

The same reading compared the libraries of 550e936 and fb92ea7 entry by
entry and found none past the issue's tolerances (the closest, edfxtp_1
CLK to Q rise_transition at 0.2823 ns and 1.33 fF, 0.215% and 0.088 ps).
It replayed the measured jobs of the two-core run through the pool's rule
for 8 workers and found wall time times workers 1.065 times the analysis of
characterise and unseen; that is a replay, and the measured figure is in the
closing note. It suspected two cases it could not show: at a slow corner an
arc whose energy window never settles would now confirm and then fail its
delay points by name, where it was left out at confirmation before; and a
hidden power state with no return runs one slew a job, about 0.5 s each,
against the 0.3 s of the kind's mean. Neither is changed: the first fails
loudly, by point, and the slow corner is not built; the second is inside the
kind's measured mean.
