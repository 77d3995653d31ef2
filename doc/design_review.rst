.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and the tests that cover them
.. ---------------------------------------------------------------------------

=====================
sunode design review
=====================

1. Findings
===========

The design review found the faults below. Each row gives the case that fails,
its severity, the change made to the design, and the test or run that covers
it now. A row whose cover arrives with a later part of the release says so,
and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - dfrtp_4's slave transmission gate (X19, X31) joins the master
       inverter's output a_761_289# to the slave node a_1108_47#, so master
       and slave share one DCCC and one strongly connected component of three
       DCCCs. A loop taken as a whole component makes the flip-flop a latch.
     - high
     - A storage loop is one elementary cycle closed by one broken feedback
       edge. Roles come from switch-level behaviour, not from structure.
     - ``tests/graph.rs`` (``dfrtp_4_is_one_component_with_two_loops``) and
       ``tests/logic.rs`` (``dfrtp_4_is_a_flip_flop_with_clear``,
       ``sdfxtp_1_is_a_scan_flip_flop_with_two_loops``,
       ``edfxtp_1_feeds_its_state_back_through_the_hold_mux``).
   * - L1
     - A failed measurement inside a ``.control`` bisection reads as false,
       so a search walks to a wrong answer, exits 0 and is cached.
     - high
     - Every step prints its values by name. The Rust side checks each step,
       repeats each decision and fails the run on any error line.
     - ``src/sim.rs`` tests (failed measurement, missing value and garbled
       value line give an error and no cache entry) and the bisection replay
       tests in ``src/measure/constraint.rs``, and for the charge search
       ``failed_or_missing_step_fails`` and ``replay_rejects_tampered_output``
       in ``tests/qcrit.rs``.
   * - L2, B3
     - sunode's own Magic extraction is not the netlist that ``signoff``
       simulates with ``parasitics = "c"``, and the difference eats into the
       5% arc bound.
     - high
     - A test compares sunode's extraction with the netlist that
       ``signoff extract`` writes: same devices, every net within 1%.
     - ``tests/extract.rs`` (``dfrtp_4_matches_signoff_extract``: the same 34
       transistors and every net within 1%; the largest difference found was
       rounding, 3e-16 relative), and the extracted sample signed off in CI
       (``signoff/hd_sample_extracted.toml``).
   * - B1, L3
     - The CI budget undercounted constraints, twins and faults.
     - high
     - Fixed subsets for twins, off-grid points and paths, a fixed step count,
       faults in one configuration, and a time measured on two cores.
     - ``.ci/run`` timed under ``taskset -c 0,1``, with the figure in the
       README.
   * - O2
     - One pass criterion for every constraint makes latch setup track the
       offset and leaves removal with no passing end.
     - high
     - A criterion for each check (flip-flop setup and recovery, flip-flop
       hold, latch setup, latch hold, removal, pulse width).
     - The dfrtp_4 constraint tests: at the reported setup, hold, recovery
       and removal the cell passes and 30% short it fails, in a second run
       (``dfrtp_passes_at_each_answer_and_fails_short_of_it``), and the same
       for dlxtp_1's setup and hold on the closing edge
       (``dlxtp_passes_at_each_answer_and_fails_short_of_it``), both in
       ``src/measure/constraint.rs``.
   * - O3
     - Removing gate-off devices whose junctions load a switching net made
       dlxtp_1's D to Q 4.9% fast at tt and 6.1% fast at ss_n40C_1v60.
     - high
     - Such devices are kept with the gate tied off.
     - ``gate_off_device_stays_on_a_moving_net_and_goes_on_a_static_one``
       and ``dlxtp_1_transparent_latch_keeps_its_keeper_tied_off`` in
       ``tests/reduce.rs``. ``dlxtp_1_without_its_keeper_fails_the_twins_gate``
       runs the keeper-removed deck against its full twin; at tt it is
       5.00% fast on the rise, on the bound, and stands in
       ``signoff/pending`` as a listed miss.
   * - B4
     - The doubled-length fault moves both the charge search and its
       0.95 Q and 1.05 Q check, so a self-consistent new charge passes.
     - high
     - Every charge is committed in the cell's report, and a fresh run must
       lie within ``qcrit.tolerance`` of it.
     - ``sunode qcrit --check reports/qcrit`` on dfrtp_4 in CI, and the
       ``doubled_restore_length`` fault of ``signoff/hd_sample_plain.toml``:
       doubling X0's length moves a_1108_47#'s charge at 1 by 9.3% to 14.2%
       against the committed report, beyond the 2% tolerance.
   * - B2
     - On the plain netlist dfrtp_4's CLK to Q rise was 33% from the kit on
       one table, so the 25% median may be missed.
     - high
     - No change to the bound. The median is measured on the whole sample,
       and a cell that misses is left out and listed by name with its median.
     - ``signoff run signoff/hd_sample_plain.toml`` (reference check) in CI.
   * - O4
     - No rule produced a clock gate, so dlclkp_1 would read as a latch.
     - medium
     - A ``latch_posedge`` clock-gate rule.
     - ``tests/logic.rs`` (``dlclkp_1_is_a_latch_posedge_clock_gate``: a
       ``statetable``, the clock-gate pin attributes and CLK to GCLK
       ``combinational`` ``positive_unate``), and dlclkp_1 signed off in
       ``signoff/hd_sample_plain.toml``.
   * - O5
     - A static boolean difference with free state writes false ``when``
       attributes and two-way clear arcs.
     - medium
     - Clock, enable, clear, preset and state stay in the sequential group;
       ``when`` ranges over the other data pins; asynchronous arcs carry only
       the forced edge.
     - ``tests/logic.rs`` (``dfrtp_4_arcs``: no ``when`` on CLK to Q, the
       clear arc with the falling edge only), the committed
       ``reports/arc_findings.md`` of all six cells and its check in
       ``tests/compare.rs`` (``committed_findings_report_holds``).
   * - B5
     - The sample had no unate clock arc on which to plant the inverted
       sense.
     - medium
     - dlclkp_1 joins the plain sample and the fault goes on CLK to GCLK.
     - The ``inverted_clock_gate_sense`` fault of
       ``signoff/hd_sample_plain.toml``, caught by ``signoff``'s liberty
       check in CI.
   * - L4
     - One load index cannot fit every cell and corner, and a fixed 8 ns deck
       cannot hold the last interval at ss_n40C_1v60.
     - medium
     - A load index per cell and corner from a pre-sweep, and a stop time per
       point with a settling check.
     - The load pre-sweep, the unsettled-point test of the table deck, and
       the off-grid gate (``sunode offgrid``, ``tests/offgrid.rs``) in CI on
       every table of both samples. The ss_n40C_1v60 run comes with the
       release corners, which are not built yet.
   * - L5
     - The cache key ignored model files that the library includes and the
       ``.spiceinit``.
     - medium
     - The key covers the include closure and the ``.spiceinit`` text.
     - ``src/sim.rs`` test in which a changed included file misses.

2. Review of the recognition changes
=====================================

A separate review with no part in the design read three changes to the
recognition: every table carries all side states that sensitise it and the
slowest delay or largest constraint among them is written; the depth-first
search that breaks feedback edges starts from the DCCC nearest the inputs; and
switch-level evaluation runs component by component in level order to a fixed
point. The review ran ``sunode arcs`` on dfrtp_4, dfstp_2 and sdfxtp_1 and then
on the 68 flip-flops, latches and clock gates of the kit netlist. The table
below gives the findings and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - edfxtp_1 has two broken edges that carry the same net (a_791_264#),
       so two probes sit on one net and one loop never holds; recognition
       stops at "one clock for 2 of 3 loops". edfxbp_1 and the sedfxtp cells
       fail the same way.
     - high
     - Key loops and probes by the net carried, not by the edge.
     - Probes are one per net carried. ``tests/logic.rs``
       (``edfxtp_1_feeds_its_state_back_through_the_hold_mux``: three broken
       edges, two loops, an ``ff`` group).
   * - R2
     - With R1 mended, edfxtp_1's DE=0 rows select the hold path, so the
       series test and the output-function sequence start from an unknown
       state. Recognition assumes that every data row writes the state.
     - high
     - Test the series order over all data rows and seed the state before
       rows that hold.
     - The series order is tested over all data rows and every capture
       starts from a seeded state; same test as R1.
   * - R3
     - edfxtp_1's DE setup and hold have cases where a passing check makes no
       output edge (DE falling stores IQ), so no vector is built.
     - high
     - Add constraint vectors whose pass keeps the stored value with no
       glitch, judged like removal.
     - Where no stored state shows a pass as an output edge, the vectors
       whose pass keeps the output are used and judged with the steady
       criterion; same test as R1 (DE's tables hold both stored states).
   * - R4
     - dfrtp_4's RESET_B pulse at CLK high can clear the slave but not the
       closed master, so Q falls and comes back after release. A deck that
       only times the falling crossing would pass it.
     - medium
     - The pulse-width criterion also requires the output to hold the forced
       value after release.
     - The RESET_B pulse-width search and its 30%-short test at both clock
       levels.
   * - R5
     - dfbbp_1, dfbbn and sdfbb cells stop at "loop 0 is opened by both CLK
       and RESET_B", because SET_B dominates RESET_B.
     - medium
     - Test forcing with the other asynchronous candidates inactive and
       record which pin dominates.
     - Not in the first release's cells; named here only.
   * - R6
     - Several side states per table multiply decks: sdfxtp_1 has 4 vectors
       for each CLK to Q table and 8 for each clock pulse width.
     - medium
     - The slowest side state of a delay table is chosen by a probe at one
       point; constraints search every side state at each point.
     - ``.ci/run`` timed on two cores, with the figure in the README.
   * - R7
     - Ties in the search start were broken by device names. Renamed devices
       changed the broken nets in 12 of 40 permutations of dfrtp_4, and the
       reverse-order test could not show it because the graph sorts devices
       by name first.
     - low
     - Ties are broken on structure (input ports seen, channel count) and
       successors are visited in the same order.
     - ``tests/graph.rs``
       (``dfrtp_4_reads_the_same_under_renamed_devices``, 40 fixed-seed
       renamings; it failed before the change).
   * - R8
     - A cell that does not settle at switch level was not reported.
     - low
     - Vector replay fails when the cell does not settle.
     - ``src/logic/switch.rs`` (``ring_of_three_stages_does_not_settle``).
   * - R9
     - The vector replay ran only the passing order, so a vector that does not
       sensitise its check would still be searched.
     - low
     - Constraint vectors are replayed with the two edges swapped and must
       end differently.
     - The dfrtp_4 recognition tests, which build and replay every vector.
   * - R10
     - Delay arcs are built for the first output only, so dfxbp_1 and
       dfrbp_1 would lack CLK to Q_N.
     - low
     - Build the delay arcs of every output.
     - Not in the first release's cells (each has one output); named here
       only.

3. Cases from the second design review
======================================

A second review read the design and raised the first two cases below (S1
and S2) without simulating them. Each was checked with the shortest run that
shows it, at tt_025C_1v80. The last two (S3 and S4) were found by
``signoff run`` on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - dlclkp_1's enable setup against rising CLK has no usable criterion.
       The latch row cannot apply, because GCLK is held low while the latch
       is open, and the flip-flop row accepts a disable that lets a runt
       GCLK pulse through before the latch node falls.
     - high
     - A clock-gate setup criterion: when disabling, GCLK must stay below 10%
       of the swing through the high clock phase; when enabling, GCLK must
       give a full pulse with clock-to-output at most 10% over the
       reference.
     - ``runt_fails_the_disabling_criterion`` and
       ``dlclkp_passes_at_each_answer_and_fails_short_of_it`` in
       ``src/measure/constraint.rs``. In ngspice at tt, disabling offsets
       just below the found 116.7 ps gave runt GCLK pulses of 0.19 V to
       1.04 V that fell back while CLK was high, and every one failed the
       new criterion.
   * - S2
     - One constraint table covers side states with different limits, and
       one searched vector may be the easier one. In dfrtp_4 the RESET_B
       pulse width needs 253.1 ps with CLK low and 205.2 ps with CLK high
       (slew 10 ps), and the CLK high pulse 120.8 ps when storing 0 against
       113.5 ps when storing 1.
     - high
     - Every table carries each side state that sensitises it (clock level,
       other data and stored state); each is searched and the largest value
       at each point is written. The run report lists every side state.
     - ``make characterise`` (run report ``reports/hd_sample_tt_025C_1v80.md``),
       ``tests/logic.rs`` (``dfrtp_4_clear_pulse_is_tried_at_both_clock_levels``)
       and ``side_states_merge_to_the_largest_in_either_order`` in
       ``src/measure/constraint.rs``. sdfxtp_1's SCE and edfxtp_1's DE come
       with those cells.
   * - S3
     - dfrtp_4's removal depends on the history of a floating node between
       X10 and X16 in the master. After a clock pulse under reset it is
       charged, and RESET_B released 268.9 ps after CLK (CLK slew 10 ps,
       RESET_B slew 500 ps) passes. From the operating point it is not, and
       the cell fails up to about 282 ps. ``signoff run`` found this.
     - high
     - Recovery and removal are searched from both histories and the worst
       is written (332.2 ps at that point).
     - ``signoff run signoff/hd_sample_plain.toml`` (arcs check) and
       ``tests/logic.rs`` (``dfrtp_4_removal_is_searched_from_every_history``).
   * - S4
     - dlclkp_1's CLK low pulse was searched only with the enable already
       latched high, where GCLK just follows CLK and 62.5 ps sufficed (CLK
       slew 10 ps). A low pulse must also let the latch take a new enable,
       and from GATE=1 with 0 latched the cell still failed at 65.6 ps.
       ``signoff run`` found this.
     - high
     - The low-pulse table also searches the vector in which the latch takes
       a new enable and GCLK rises at the closing edge; the worst (136.5 ps)
       is written.
     - ``signoff run signoff/hd_sample_plain.toml`` (arcs check) and the run
       report ``reports/hd_sample_tt_025C_1v80.md``.

4. Faults found by the gates
============================

The project's own gates and runs found the faults below after the reviews.
Each was mended at its cause and is covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - dfrtp_4's clear arc on its extracted netlist kept, at each grid point,
       the slowest side state's delay with that state's slew. Where the
       slowest state changes between points the slew jumps, and the off-grid
       gate found fall_transition 8.89 ps (12.6%) off at 1.0754 ns and
       0.5 fF, against a 3.52 ps bound.
     - high
     - Each point keeps the largest delay and, apart from it, the largest
       slew of all side states, in the characterisation and in the gate.
     - ``sunode offgrid --spec specs/hd_sample_extracted.toml`` in CI (now
       3.34% at worst on that table) and ``worst_of_states_in_both_orders``
       in ``src/measure/mod.rs``.
   * - G2
     - ``$&`` prints six significant digits, so a transient whose end was set
       1 ps past its stop time ended before it once the stop time neared
       1 us. The load pre-sweep of sdfxtp_1 and edfxtp_1 on their extracted
       netlists failed at its 4 pF point, and both cells were left out of the
       extracted release run.
     - high
     - The end clears the stop time by 0.1% of it as well
       (``decks/presweep.sp``, ``decks/table.sp``).
     - ``make release-extracted-tt``, whose report lists any cell left out.
   * - G3
     - Magic lists an extraction's capacitors in an order that changes from
       run to run. Every deck that inlines the extracted cell then missed the
       simulation cache, and the inverted-sense fault, whose build
       characterised both samples again, took CI past 60 minutes on two
       cores.
     - medium
     - The extraction writes its capacitors sorted and renumbered, and that
       fault's build characterises the plain sample, the one that holds
       dlclkp_1.
     - ``capacitors_are_written_in_one_order`` in ``src/extract.rs`` and the
       CI time in the README.
   * - G4
     - The replay read each search decision from values that ``$&`` echoed
       to six significant digits. In sdfrtp_1's hold of SCD against CLK
       (fall table, CLK and SCD slews 0.5 ns, tt_025C_1v80) step 8 printed a
       delay of 2.5355E-10 against a reference of 2.305E-10, on the 10%
       push-out. The deck decided fail and the replay pass, so the cell was
       left out of the Liberty.
     - high
     - Every deck prints its values with ``print`` under ``set numdgt=17``
       (that delay is 2.53550000000005602e-10 against a limit of
       2.53550000000003638e-10), and each search deck prints the limits
       that its decisions read, which the replay compares against.
     - ``tests/ties.rs`` on a recording of that search and at each limit,
       and ``printed_limits_decide_at_every_supply`` in
       ``tests/criteria.rs``.
   * - G5
     - dfrtp_4's removal missed by 11.8 ps (bound 9.2 ps) after Q held 1
       and RESET_B fell 3 ns before CLK.
     - high
     - Recovery and removal also start from the other value stored.
     - ``tests/clear_history.rs``.
   * - G6
     - dfrtp_4's clear fall_transition missed by 3.0 ps (bound 2.0 ps) at
       0.4665 ns, 0.5 fF, where the side states' largest slew bends between
       checked points.
     - high
     - Every side state is checked at every cell centre and outer interval.
     - ``tests/clear_slew.rs``.

5. Review of the deck snippets and the cell-kind type
=====================================================

A further review, with no part in the change, read the restructuring of the
constraint decks, the recognition steps and the cell-kind type before it was
built. It read the code, OpenSTA's ``Sequential`` class and Yosys's
``dfflibmap`` pass, and ran nothing. The table below gives its findings and
what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Snippets named by check would judge some tables by the wrong
       criterion: edfxtp_1's DE setup and hold pass with no output edge, and
       dlclkp_1's hold is steady on one edge and an edge on the other.
     - medium
     - A snippet is chosen by the criterion's rule alone and named by it
       (``edge``, ``clean_edge``, ``steady``, ``follow``). Each prints
       exactly the values that the replay reads for that rule.
     - ``snippets_print_the_fields_that_the_replay_reads`` in
       ``tests/criteria.rs``, and the datasheet table of checks by snippet.
   * - T2
     - Limits written into the snippets would give each limit two sources,
       and the replay would notice only a run that falls between them.
     - medium
     - Every limit and band is filled in from the constants that
       ``Criterion::passes`` uses.
     - ``snippets_and_replay_agree_at_each_limit`` in ``tests/criteria.rs``:
       19 drawn output waveforms in ngspice, on both sides of each limit and
       with the larger glitch first and last. The deck's decision, the
       replay's and the expected one must agree.
   * - T3
     - The renames move the context of three planted-fault patches, so a
       fault would no longer apply.
     - medium
     - ``pulse_charge_unit``, ``dropped_feedback_edge`` and
       ``inverted_clock_gate_sense`` were written again against the new
       code, with the error text "no storage loop" kept.
     - ``git apply --check`` on all four patches, run by hand, and the fault
       runs of ``signoff/hd_sample_plain.toml`` in CI.
   * - T4
     - Renamed deck parameters change every cache key, so sameness of the
       written figures can only be shown by running again.
     - medium
     - The 141 constraint, pulse-width and charge-search decks of the six
       release cells and the sample were written by the code before and
       after the change. They are equal apart from the new names and
       comments, and in the charge decks the order of the printed lines.
       The figures were then made again with an empty cache.
     - ``make sample`` and the ``sunode qcrit`` runs of every committed
       charge report, from an empty cache, reproduce both Liberty samples,
       their run and off-grid reports and every report under
       ``reports/qcrit/`` byte for byte. The release run reports
       (``reports/hd_seq_*``) were not made again.
   * - T5
     - A latch open while its enable is low (dlxtn_1, ``enable "!GATE_N"``)
       failed every search with "runs against its enable", because the
       enable expression was compared with a pin name.
     - medium
     - The sequential group holds the clock pin and the level at which the
       master is open. The ``clocked_on`` and ``enable`` text is built only
       where Liberty is written.
     - ``dlxtn_1_is_open_while_its_enable_is_low`` in ``tests/logic.rs``.
   * - T6
     - Flip-flops with both clear and preset need ``clear_preset_var1`` and
       ``clear_preset_var2``, and scan or negative-edge clock gates need
       other gating attributes and statetable rows.
     - medium
     - The clock gate keeps its own pins in the group. The other groups
       come with the cells that need them; dfbbp, sdfbb and sdlclkp fail
       recognition today (finding R5).
     - Not built; named here.
   * - T7
     - Reusing ``Async`` for the candidates of the asynchronous-pin step
       would either file a loop's forced value as the output value or lose
       the loop index and value that a dominance rule needs.
     - medium
     - The candidates have their own record (pin, level, loop and forced
       value), checked before they are merged. ``Async`` then holds its
       candidates and the forced output.
     - ``sunode arcs`` on all 437 subcircuits of the kit netlist gives the
       same output before and after the change (50 recognised, 387 refused
       with the same text).
   * - T8
     - Writing the group from the cell kind could move
       ``clock_gating_integrated_cell`` or the internal M0 pin, and would tie
       the writer to recognition.
     - low
     - The writer holds the ``ff``, ``latch`` and ``statetable`` groups as
       Liberty does. One function, ``sequential_groups`` in
       ``src/characterise.rs``, fills them from the cell kind.
     - ``sequential_groups_match_the_sample_library`` in
       ``tests/liberty.rs``.
   * - T9
     - A flip-flop's low clock pulse is timed from its first edge, while the
       output answers at the second. The reference delay then holds the
       whole long pulse, so the 10% push-out never binds. This was so before
       the change, in all four flip-flops.
     - medium
     - Mended in section 7: a pulse on a flip-flop's clock is timed from
       the edge on which it captures, so the low pulse is timed from its
       second edge. The written low pulses moved (``make sample``).
     - ``flip_flop_pulses_are_timed_from_the_edge_that_answers`` and
       ``flip_flop_low_pulse_binds_at_the_written_value`` in
       ``src/measure/constraint.rs``.

6. Review of the reduction
=========================

A review with no part in the change read the plan of the deck reduction
against section 7 of the architecture, finding O3 and sections 3 and 4 of
Tuning Methods for Characterizing Complicated Functionality Circuits, before
the reduction was wired into the stages. It ran the reduction over every deck
of the six release cells and a few ngspice decks of its own. The table below
gives its findings and what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No timing deck of the six release cells reaches the cut. Each
       preamble moves every storage net, and every DCCC of these cells
       drives the output, so the cone is the whole cell and only side
       inputs are tied. The delay and slew twins cannot catch a wrong
       depth or cut-capacitance rule on these cells.
     - high
     - A test cell, dfrtp_4 with Q also driving two inverters inside the
       cell, whose timing decks reach the cut at every depth. The release
       cells are reduced as they are; the study reports what that gains.
     - ``components_that_drive_no_needed_component_are_cut_by_depth`` in
       ``tests/reduce.rs``, and the depth study.
   * - R2
     - A kept device beyond the cut can have its gate on a moving net whose
       driver is cut away (dfrtp_4's D capacitance deck at depth 1 keeps
       the master's X30 and X33 on a_761_289#). The plan had no rule for it.
     - medium
     - Such a gate is held at its level at the end of the stimulus and
       listed as parked, in the same spirit as the unloaded outputs of the
       last kept level. The pin capacitances it touches stayed within 1.7%
       of the full deck in the review's run.
     - ``sunode arcs CELL --reduce`` prints every parked net, and the pin
       capacitance twins are reported for every pin.
   * - R3
     - One gate capacitance a geometry, measured with the drain swinging
       against the gate, overstates devices whose drain is static. Every
       device of a DCCC with no moving net has a static drain (dfrtp_4's
       RESET_B at depth 0 read 15% high).
     - medium
     - A device of a DCCC with no moving net whose gate is on a kept moving
       net stays as a transistor with its other terminals tied, so its load
       needs no measurement. The measured capacitor stands only for the
       level cut away, at depth 0 the first beyond the cone and at every
       depth since the cut-load repair of section 7.
     - ``gate_capacitance_stands_in_for_a_cut_inverter`` in
       ``tests/cutcap.rs``. Its falling edge is 16% slow and is a listed
       miss in ``signoff/pending``.
   * - R4
     - The twins bound of 5% or 2 ps is the same as the bound that
       ``signoff`` puts on the written tables, so a reduction error near
       the bound leaves nothing for interpolation.
     - medium
     - No change, because both bounds are the specification's. The off-grid
       gate stays on full decks, so it measures interpolation and reduction
       together.
     - The off-grid gate in CI and ``signoff run`` on both samples.
   * - R5
     - A load lost inside the cell adds a nearly fixed delay, which weighs
       most at the smallest slew and load, not at the middle slew.
     - low
     - The twin point of every delay and slew table is the smallest slew
       with the smallest load (``twins::TABLE_POINT``).
     - The twin rows of both samples in CI.
   * - R6
     - The twin of a table point is the worst of its side states, so an
       error in one side state is hidden where another is slower.
     - low
     - No change in this release. Every side state runs at the twin point
       on the full cell, and the worst is compared with the written value,
       which is what a timer reads.
     - Not covered. Per side state rows would need each state's reduced
       value kept after the merge.
   * - R7
     - A net that switch level calls static can droop in the analog run.
       dlxtp_1's a_193_47# sags 73 mV while a_560_47# falls at
       ss_n40C_1v60, and tying it made D to Q fall 1.3% fast.
     - low
     - No change. The ties are listed by ``sunode arcs CELL --reduce``.
     - Not covered at ss_n40C_1v60, whose corner is not built yet.
   * - R8
     - Architecture 7.4 has the release run run every twin, and the plan
       ran them only in the study.
     - low
     - The release targets run ``sunode characterise --every-twin``.
     - The release run reports.

The review also found that a table point run in a one-point deck and in a
49-point deck agreed within 0.01 ps, so a one-point twin is a fair
comparison with a table entry.

7. Repairs before the charge searches
=====================================

A characterisation of cells outside the release and a read of the reduction
and the simulation pool found the faults below, besides the tie of G4 and the
low pulse of T9. Rows K5 and C5 carry the IDs of the architecture's review.
Each was mended at its cause and is covered as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CL1
     - Beyond depth 0 the outputs of the last kept level were left
       unloaded. dfrbp_1's CLK to Q fall deck at depth 1 cuts the Q_N
       inverter (X3, X29) away behind its driver, whose input is the net
       that drives Q's output stage, and Q's fall slew at 0.01 ns and
       0.5 fF read 25.08 ps against 22.91 ps on the full deck (+9.5%,
       datasheet section 7), so the twins gate failed a characterisation
       of the cell at tt.
     - high
     - Every kept net that gates a device cut away, at every depth, carries
       the measured gate capacitance of those devices (22.80 ps with it).
     - ``dfrbp_1_clock_to_q_fall_at_depth_1_keeps_the_cut_load``,
       ``every_cut_net_carries_a_load_at_every_depth`` and
       ``a_plan_with_no_cut_carries_no_load`` in ``tests/reduce.rs``, and
       the depth study on dfrbp_1 and dfxbp_1.
   * - K5
     - The corner's section library lay in a fixed folder under the
       system's temporary folder, which another user can own and a reboot
       can empty. Naming it in the project instead puts the project's path
       into every cache key, so ``signoff``'s fault copies ran every deck
       again (25.3 minutes for the plain sign-off in the CI run at
       ``e0cd59d``, against about 13 before).
     - medium
     - The library is written to ``OUT/models/``. Before the key is taken,
       the path of each ``.lib`` line is replaced by the SHA-256 of that
       file's content.
     - ``section_library_is_keyed_by_its_content`` in ``src/sim.rs``, and
       ``scripts/cache_copy`` in ``make test``, which runs
       ``make characterise`` in a copy at another path and fails unless it
       runs no deck; its judgement of the log is tested in
       ``tests/cache_copy.rs`` (one deck run in either characterisation,
       a missing, extra or garbled count and a missing log all fail).
   * - C5
     - The six release cells cut nothing from their timing decks, so the
       depth study passed whatever load the cut carried.
     - medium
     - dfrbp_1 and dfxbp_1, whose Q decks cut the Q_N inverter, join the
       study (``specs/hd_study.toml``) with every table twin at depths 1
       and 2.
     - ``reports/reduction.md``.
   * - IM1
     - ``src/sim.rs`` named the reducer's record in every job, and
       ``src/deck.rs`` and ``src/reduce/`` imported each other, so the pool
       at the ground floor of the crate knew the reduction.
     - low
     - A job is deck text and its expected values. The bench that reduces
       a deck notes what it kept and writes it beside its twin. The reducer
       reads a stimulus through its own ``Drive`` trait, and the
       cut-capacitance runs moved to ``src/measure/cutcap.rs``.
     - ``farm-studio look`` on the merged repairs showed no circle and no
       import running back up. It is not run in CI.

8. Constraint tables to the specification's bound
=================================================

The review of architecture 5.3, 7.3 and 10.2 (findings C1 to C3 of the
architecture's review) found that the 3-point constraint tables could not be
held to the specification's bound of 5% or 2 ps between their points, and
that nine fixed bisection steps left last brackets of up to 21 ps. The table
below gives each finding, what was built and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A finer search does not make a 3-point constraint grid accurate:
       dfrtp_4's fall setup of D at CLK 1.0 ns, D 0.01 ns interpolated to
       10.90 ps against 3.13 ps direct, and the rise hold of D along the
       CLK slew is not monotone.
     - high
     - Each search takes the step count that its own window needs for a
       last bracket of at most ``constraint.resolution`` (1 ps). Each
       constraint table starts from five log-spaced slews on each axis and
       gains the centre of every interval where the gate misses, up to
       ``constraint.points_max`` points (12 in the release specifications,
       5 in the CI samples, where a round of refinement does not fit); a
       table that still misses has its arc left out of the Liberty and
       listed with its measured error. At five slews 10 constraint arcs of
       the plain sample and 4 of the extracted dfrtp_4 are left out and
       stand in ``signoff/pending``; this finding is therefore covered for
       the arcs written, not met for the others.
     - ``step_count_follows_the_window`` in ``src/measure/constraint.rs``;
       ``an_axis_gains_a_centre_in_order_as_the_liberty_writes_it`` and
       ``a_full_axis_or_a_garbled_slew_fails`` and
       ``worst_searched_miss_by_its_share_in_both_orders`` in
       ``src/measure/refine.rs``; the widest last bracket of every table in
       the run reports (0.94 ps at most); ``reports/constraint_grid.md``
       (3 of 20 tables within the bound on the 3-point axis and on five
       slews, every gate point searched).
   * - C2
     - The gate's points miss the worst error: the rise hold of D at CLK
       0.255 ns, D 0.01 ns interpolated to -14.41 ps against -4.68 ps
       direct, a point that the diagonal and last-interval pattern of the
       delay gate never visits.
     - medium
     - ``sunode offgrid`` checks every constraint table at the centre of
       every interval of each axis at every grid point of the other and at
       every cell centre (pulse widths at the centre of each interval), and
       searches the points that ``[[constraint.point]]`` names in full.
     - ``gate_points_cover_every_interval_at_every_grid_point_and_every_cell_centre``,
       ``constraint_table_off_the_grid_in_both_axes_and_the_last_interval``
       and ``the_sample_names_the_measured_points_of_the_three_point_grid``
       in ``tests/offgrid_constraint.rs``; the gate on both samples in
       ``make test``, whose reports are ``reports/hd_sample_offgrid.md`` and
       ``reports/hd_sample_extracted_offgrid.md``.
   * - C3
     - Full searches at every gate point do not fit CI.
     - medium
     - Each gate point is decided by three runs of every side state (the
       long end, the interpolated value plus 5%/1.05 or 2 ps, which must
       pass in every side state, and minus it, which must fail in one);
       only a point that misses is searched in full. The characterisation
       runs the same three-run decks in the last round of each table's
       refinement, and the gate finds them in the characterisation's cache.
     - ``recorded_setup_and_hold_points_pass_above_and_fail_below``,
       ``missing_garbled_or_contradicted_runs_fail``,
       ``half_width_and_bound_just_past_each_limit``,
       ``worst_searched_point_in_both_orders`` and
       ``worst_table_of_a_check_in_both_orders`` in
       ``tests/offgrid_constraint.rs`` (setup and hold runs recorded from
       dfrtp_4's gate); CI timing in the README.

9. Critical charge on the reduced deck
======================================

The charge searches of architecture 6 now run on the reduced deck of
architecture 7. A review of that change (commit ``1c72225`` against
``b001bc4``) by a reader who had not written it, and a second simulation of
one latch case written apart from sunode's decks, found the cases below.
The review read the whole change and the plan's sections 6, 7, 10.2 and 11,
ran the unit tests, a probe of every committed report and of every plain
deck's plan with and without the upset rule, and one ``--check`` of
dfrtp_4; it ran no extracted netlist, no ``--write`` and no sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The twelve committed reports predated the reduction section, so the
       new reader refused every one and CI's charge check and sign-off's
       two charge faults failed on a clean tree.
     - high
     - ``make release-qcrit`` rewrote the twelve reports with their
       histograms in the same change.
     - The CI charge check of dfrtp_4 and dlxtp_1 against
       ``reports/qcrit/``.
   * - Q2
     - Every run printed "beyond qcrit.tolerance" in its twin summary, the
       text by which sign-off recognises the doubled-length fault, so any
       failure of the command counted as that fault's catch.
     - medium
     - The summary says "outside the 2% of qcrit.tolerance"; only a charge
       compared with the committed report says "beyond".
     - ``decks_that_keep_the_whole_cell_are_their_own_twins`` in
       ``tests/qcrit.rs``.
   * - Q3
     - dfrtp_4 keeps 34 of 34 transistors in every deck, so its twins were
       the same deck under another title and could never disagree, at a
       third of the check's run time.
     - medium
     - A deck whose reduction writes the cell as read is its own twin and
       runs once. CI twins one deck that cuts something on each storage
       net, and checks dlxtp_1 (16 of 18 transistors) beside dfrtp_4.
     - ``twins_of_ci_take_one_cutting_deck_of_each_net`` and
       ``decks_that_keep_the_whole_cell_are_their_own_twins``.
   * - Q4
     - The upset rule changed no plan of the 40 plain release decks: the
       clock's ramp, probed at X, already moves every loop net, and the
       report blamed the pulse for what is kept.
     - low
     - The report names the preamble and the clock's move as the cause.
       The rule stays for a phase that no input moves, and what lies
       beyond switch level is left to the twins.
     - ``a_pulsed_net_keeps_the_loop_that_held_inputs_would_tie`` in
       ``tests/reduce.rs`` and ``upset_reaches_the_loop_and_its_output_only``
       in ``src/logic/switch.rs``.
   * - Q5
     - The reduction test of the upset asserted on an empty list of tied
       nets with a condition that any list of DN alone would pass.
     - medium
     - The test states its transparent phase and asserts exactly no tied
       net and the two devices tied off. A held loop that the pulse alone
       moves cannot arise in a search deck, whose clock always ramps, so
       none is tested.
     - The test itself.
   * - Q6
     - The reader accepted a bin count of "x" or 7, a deck keeping 99 of 34
       transistors, an error column that the charges contradict, a deck of
       an unknown net, a section 5 that contradicts the charge table and a
       check cell "flipped at 0.95 Q, held at 1.05 Q" read as passing; the
       comparison never read the committed twins.
     - medium
     - The reader checks each of these against the rest of the report, and
       the comparison holds fresh twins to the committed ones.
     - ``edits_that_contradict_the_report_fail`` and
       ``misses_of_another_kind_and_whole_cell_twins_are_compared``.
   * - Q7
     - ``--write`` failed on a miss of the full-netlist check, so the
       extracted reports of ``make release-qcrit`` were never written after
       a plain miss; a miss of another kind matched a listed one.
     - medium
     - ``--write`` writes the miss and prints its ``signoff/pending`` row;
       the release target runs both netlists whatever the first gives; a
       miss matches a listed one only with the same runs missed.
     - ``misses_of_another_kind_and_whole_cell_twins_are_compared``.
   * - Q8
     - The CI twins were all stored-0 decks, which never meet a pull-up
       restorer such as dfrtp_4's X0; a reduced charge of 199 fC against a
       driven twin failed outright.
     - low
     - The CI twins alternate the stored value from net to net, and a
       charge within qcrit.tolerance of q_max agrees with a driven twin.
       The bar of reduced against full is qcrit.tolerance (2%), tighter
       than architecture 7.4, which asks only for the full-netlist check.
     - ``twin_error_by_hand_in_both_orders`` and
       ``twins_of_ci_take_one_cutting_deck_of_each_net``.
   * - Q9
     - A deck could print the cache's own name for its run time.
     - low
     - ``sim`` fails a deck that prints it. The time is the single-thread
       wall time of the run, which the reports call core-seconds as the
       run reports do; a report needs every time and fails without one.
     - ``seconds_of_a_run_come_back_from_the_cache`` in ``src/sim.rs``.
   * - Q10
     - ``sunode qcrit`` read every cell from the kit netlist even with an
       extracted specification, so the committed reports under
       ``reports/qcrit/extracted/`` held the kit netlist's charges.
     - high
     - It reads each cell as the characterisation does, and the report
       names the extracted netlist; an unreadable variant fails the report.
     - The rewritten reports under ``reports/qcrit/extracted/``.
   * - Q11
     - A deck written apart from sunode's gave 9.79 fC for dlxtp_1's
       a_560_47# at 1 with GATE low at 25 C, against sunode's 9.6845 fC.
       The pulse came 2 ns after GATE fell, while the floating node
       a_659_47# between X2 and X10 was still rising by subthreshold
       current from 1.17 V toward its leakage balance of 1.39 V, which the
       other deck's operating point starts from.
     - medium
     - The pulse comes 10 us after the phase edge, and the step is left to
       ngspice's error control with breakpoints over the pulse's edge; with
       the hold at 2 ns the relaxed step moved no dfrtp_4 or dlxtp_1 charge
       by more than 0.05%, and doubling the hold moves none by more than
       0.1%.
     - ``dlxtp_1_latch_charge_is_taken_at_the_leakage_balance`` in
       ``tests/qcrit.rs`` (9.79 fC within 0.3%).

The figures of Q11 come from runs that are not committed, named here. The
second deck is a script of its own that runs one transient a charge on the
kit's tt section and bisects the charge to 1e-5 of the bracket; it reproduced
9.79 fC, and with ``save all`` it read every net of the cell at the pulse in
both decks (a_659_47# at 1.1748 V in sunode's deck and 1.3924 V in its own,
at 25 C). Setting that one net to the other deck's level until 10 ps before
the pulse swapped the two answers (9.6879 and 9.7932 fC). The effect of the
step was taken with ``sunode qcrit --spec specs/hd_sample.toml
sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1`` built from ``ea5cf47``
with the hold set back to 2 ns, against the committed reports of
``b001bc4``; the effect of the hold length with the same command built with
the hold at 20 us, against the run at 10 us. The figures of Q3 and Q4 are
the review's own runs: one ``--check`` of dfrtp_4 on one worker (330 s, of
which about 99 s were its four twins) and a probe of every plain deck's plan
with and without the upset.
