.. ---------------------------------------------------------------------------
.. datasheet.rst   sunode method and measured figures
.. ---------------------------------------------------------------------------

==================
sunode datasheet
==================

1. Design
=========

sunode reads one sequential cell's SPICE subcircuit and nothing else about
its function. The stages below run in order, each in its own module, and each
reads only what the stage before it wrote.

.. list-table::
   :header-rows: 1

   * - Stage
     - Module
     - Result
   * - Netlist
     - ``netlist``
     - devices, nets and ports; continuation lines, SI suffixes, ``m``,
       ``mult`` and ``nf`` are read, and an unknown model names its line
   * - Graph
     - ``graph``
     - MOS graph, supply and ground chains grown through resistor edges, and
       the DCCCs
   * - Levels
     - ``graph::levels``
     - drive graph, strongly connected components, broken feedback edges,
       one loop for each broken edge, and levels
   * - Recognise
     - ``logic``
     - pins, roles, the ``ff`` group, and every arc with its side states
   * - Decks
     - ``deck`` and ``decks/``
     - ngspice decks filled from templates
   * - Simulate
     - ``sim``
     - values of each run, cached by the hash of the stamped deck
   * - Measure
     - ``measure``, ``measure::constraint``
     - delay and slew tables, constraint tables, pin capacitance
   * - Write
     - ``liberty``, ``characterise``, ``report``
     - Liberty and the run report
   * - Extract
     - ``extract``
     - capacitance-only netlist from the kit's layout, through Magic
   * - Check
     - ``offgrid``, ``compare``, ``qcrit``
     - off-grid gate, arc findings against the kit, critical charge

2. Recognition
==============

A DCCC is grown from one channel edge and takes every edge at each of its
nets except the supply and ground chain nets, as in Tuning Methods for
Characterizing Complicated Functionality Circuits, section 2. Inside each
strongly connected component a depth-first search breaks the edges that close
cycles. It starts from the DCCC nearest the input ports; ties go to the DCCC
that sees more input ports and then more channels, so a renaming extraction
breaks the same edges. Each broken edge closes one elementary cycle, whose
nets are one loop's storage nets.

Roles are found at switch level. The cell is evaluated DCCC by DCCC in level
order to a fixed point; a net with no conducting path keeps its value and a
net pulled to both rails is X. A pin that forces a loop whatever else is an
asynchronous clear or preset, a pin that opens a loop at one level and closes
it at the other is the clock, and the loop that follows the other is the
slave. The recognised structure of dfrtp_4 is given below (``sunode arcs``).

.. list-table::
   :header-rows: 1

   * - Item
     - dfrtp_4
   * - DCCCs
     - 6, of which 3 form one strongly connected component
   * - Loops
     - master a_543_47# and a_761_289#, slave a_1108_47# and a_1283_21#
   * - ``ff``
     - ``clocked_on "CLK"``, ``next_state "D"``, ``clear "!RESET_B"``
   * - Arcs
     - CLK to Q ``rising_edge``; RESET_B to Q ``clear`` (fall only,
       ``positive_unate``); setup, hold, recovery, removal; pulse widths of
       CLK high, CLK low and RESET_B low

Every vector is replayed at switch level before it is simulated, and a
constraint vector must end differently with its two edges swapped.

3. Characterisation
===================

Every side state of every delay table is proved in ngspice: the output must
move from within 10% of one rail to within 10% of the other. The load index
of each cell runs from 0.5 fF to the load at which the output transition
reaches the header's ``default_max_transition``, found by a pre-sweep at the
smallest slew. A table is then swept over the slew and load index in each of
its side states, one ngspice process for each, and every point keeps the
largest delay and, apart from it, the largest slew of the states.

The table is checked as the off-grid gate of section 5 checks it. Every side
state is run on the full cell at every cell centre and at the centre of every
interval on the table's first and last slew and load (60 points on a 7 by 7
table), and the bilinear value must lie within 5% or 2 ps of the largest. An
interval inside the grid lies between two cells whose centres are run, so its
own centre is not; on an outer line it has a cell on one side only. Running
every interval centre on every grid line as well (120 points on a 7 by 7
table) took ``.ci/run`` at ``30473b3`` to 62 minutes on two cores with a busy
loop on each of the other six.

Where a point misses, each of its coordinates that is no grid point joins its
axis as the Liberty writes it, the new points are run in every side state,
and the table is checked again, up to ``grid.load_points_max`` points an axis
(12). A missed cell centre adds nothing of its own when a missed point on a
grid line shares its slew or its load, so that a bend along one axis costs no
row or column on the other, and an axis short of room keeps the coordinates
of the largest errors. A table whose misses can gain no point has its arc left
out of the Liberty, and the run report lists it with its worst miss. The check
decks carry the gate's names and points, so the gate finds them in the
characterisation's cache.

The largest of several side states need not be smooth where the states
cross. In dfrtp_4's clear arc the fall slew of Q falls with RESET_B's slew
while CLK is high and rises while CLK is low, so the largest bends between
the slews 0.2823 and 0.6507 ns. With grid values from different states on
either side, the table read 42.26 ps at 0.4665 ns and 0.5 fF against 39.25 ps
direct, a point that the earlier check on the diagonal and the last intervals
did not reach (``tests/clear_slew.rs``). The check on the first load line
found it, and the table gained the slew 0.466527 ns, and the load
0.1149883 pF for a miss at the last slew, in one round.

Constraints are found by bisection after a long and a short run, in one
ngspice process for each table and side state (``decks/constraint.sp``, and
``decks/pulse.sp`` for pulse widths; the runs of each point are picked by
``decks/tries/bisect.sp``). Each point takes as many steps as its own window
needs for a last bracket of at most ``constraint.resolution`` (1 ps in every
specification): the count halves the window, from the long end to the short,
until it is no wider than the resolution, so a window of 6.033 ns takes 13
steps and leaves 0.74 ps, and a window of 1 ps or less takes none. At
tt_025C_1v80 the windows of setup, hold, recovery and removal run from
1.07 ns at the smallest slews to 11 ns at the largest, and those of pulse
widths from 0.53 ns to 5.5 ns, so a point takes 10 to 14 steps. Every run prints its values by name, and the Rust
side repeats each decision and fails the search on any mismatch or missing
value. Every side state is searched, and the largest value at each point is
written. The run report gives, for every table and side state, the widest
last bracket of its points and the transients that its searches ran.

Recovery and removal are searched from three histories, because a node in
dfrtp_4's master (between X33 and X16) floats while RESET_B is low, and its
level moves the answer. The histories are given in the table below. Each
vector of a preamble is held for 1 ns plus four times the header's
``default_max_transition`` (7 ns at tt_025C_1v80). The clock crosses its
threshold 0.5 ns after the start vector's hold plus its own full ramp and
twice that of the constrained pin, so the start vector asserts the pin
7.55 ns (both slews 0.01 ns) to 15 ns (both 1.5 ns) before the clock edge.

.. list-table::
   :header-rows: 1

   * - History
     - Preamble
     - Floating node
   * - operating point
     - none; the pin is asserted from the start
     - at its leakage level
   * - clock pulse under the pin
     - one vector with the clock closed and the pin asserted
     - charged by the pulse
   * - the pin asserted from the other value stored
     - the other value stored, then the clock at its open level; the start
       vector asserts the pin
     - kicked below ground by the pin's edge, relaxing over microseconds

In dfrtp_4 the last history needs the longest removal (181.8 ps against
171.9 ps from the operating point, both slews 0.01 ns), and the clock pulse
the longest recovery (``make sample JOBS=6`` at ``45d5714``, plain run
report). In a scratch deck of that history on the kit netlist
at 25 C (not committed), RESET_B's 20 ps fall took the node (a_805_47#) from
4 mV to -0.21 V, and it stood at -0.19 V 3 ns later, -0.18 V after 1 us and
-0.15 V after 3 us.

Each constraint table starts from the specification's axis,
``grid.constraint_slew``, on each of its slews: five log-spaced slews over
the specification's range, 0.01, 0.0349964, 0.122474, 0.428627 and 1.5 ns.
After the grid is searched, the table is checked as the off-grid gate of
section 5 checks it, every gate point by three runs of each side state on the
full cell. Where a point misses them, each axis on which it lies between grid
points gains that interval's centre, the new rows and columns are searched,
and the table is checked again. A table whose misses can gain no slew,
because their axes hold ``constraint.points_max`` points, stops: up to four
of its misses are searched in full, and unless every miss was searched and
lies within the bound, the table's arc is left out of the Liberty and the
run report's list of left-out parts gives the worst error found, with its
table value, direct value and bound. Slews and values are held as the
Liberty writes them (ten significant digits), so the gate that reads the
Liberty back finds the same grid and the same interpolated values; the check
decks of the last round are the gate's own, and the gate finds them in the
characterisation's cache. The run report lists each table's axes, the slews
it gained and the runs of its checks.

The release specifications allow 12 points an axis. The two sample
specifications, which CI characterises, allow 5, so their tables keep the
start axis: on two cores a round of refinement of the sample does not fit in
CI's 60 minutes. At five slews a table of most constraint arcs of the sample
misses the gate, and those arcs are left out of the sample Liberty and listed
in ``signoff/pending`` with their measured error (section 8).

Every deck prints its values with ``print`` under ``set numdgt=17``, which
gives 17 digits after the point and carries every double exactly. ``$&``
echoes only six significant digits, so a run within that of a limit was
decided apart by the replay. A search deck also makes its limits once and
prints them, and the replay compares against the printed limits, because
ngspice's number reader is not correctly rounded (``1.95e0`` reads one unit
in the last place high).

Each run is judged by the criterion that the check and the vector call for.
The measurement of each criterion is a snippet under ``decks/criteria/``,
filled with the output and its threshold and placed in the bisection deck,
which defines ``base``, ``tref``, ``tstop``, ``run``, ``reference`` and the
limit vectors (``limit_rail``, ``limit_band``, ``limit_push_out``,
``limit_glitch``, ``limit_peak``) for it. The criteria and the checks that
use them are given in the table below. The reference delay is that of the
long run.

.. list-table::
   :header-rows: 1

   * - Snippet
     - Passes when
     - Used for
   * - ``edge.sp``
     - the output ends within 10% of its new rail and its delay is at most
       10% over the reference
     - flip-flop setup and recovery
   * - ``clean_edge.sp``
     - as ``edge.sp``, and once the output is within 5% of its new rail it
       moves no further than 10% of the swing from it
     - flip-flop hold, latch setup (delay from the data edge), flip-flop and
       latch pulse widths, the clock gate's enabling setup and disabling
       hold, and its low clock pulse that takes a new enable
   * - ``steady.sp``
     - the output keeps its level within 10% of the swing throughout
     - removal, latch hold, the clock gate's disabling setup and enabling
       hold, and any setup or hold whose pass shows no output edge
       (edfxtp_1's DE)
   * - ``follow.sp``
     - the gated clock swings at least 90% away from its rail and is back
       within 10%, with the return at most 10% over the reference
     - the clock gate's clock pulse widths

A pulse run is timed from the edge at which the output answers. A
flip-flop captures on its closing edge, so its pulse of the other level
(dfrtp_4's low clock pulse) is timed from the pulse's second edge; timed from
the first, its reference delay would hold the whole long pulse and the 10%
push-out would never bind (design review T9).

Pin capacitance is the charge drawn from the driving source over the swing,
for rise and fall, with the other inputs held at the clock arc's start.

Every deck reads the corner's models through a library that sunode writes
into the out folder (``OUT/models/``, in a folder named by the hash of its
text, ``src/models.rs``): the corner's section of the kit's model library
alone, with each file path made absolute, so that the kit's files are still
read where they lie. ngspice parses every section of a ``.lib`` file and the
files that each includes before it keeps the one named, and on this machine
starting a dfrtp_4 constraint deck took 9.2 s with the kit's library against
0.5 s with the section alone (one ngspice process on an idle core, the deck
stopped before its first run). The same nine-point setup table printed the
same values both ways.

A deck names the library by its absolute path, so that the decks under
``OUT/decks/`` run with ``ngspice -b`` from any folder. Before the cache key is
taken, the path of each ``.lib`` line is replaced by the SHA-256 of that
file's content, and the files it includes are covered by the hash of the
model closure in the deck's stamp (design review K5). A copy of the project
at another path, such as the copies in which ``signoff`` reruns the cell for
its planted faults, therefore finds every deck in the cache. ``make test``
checks this on every run: ``scripts/cache_copy`` copies the project and the
out folders of the main job to ``build/copy/sunode`` and runs
``make characterise`` there with the same binary, which must run no deck.

4. Extraction
=============

``sunode extract`` runs Magic in batch mode with the sky130A technology on a
copy of the kit's layout and writes a capacitance-only netlist with the kit's
ports in their order (script ``scripts/extract.tcl``). The netlist is read by
the same reader, graph and recognition as the kit's, and a run specification
with ``variant = ["extracted"]`` characterises it. dfrtp_4 extracts to 34
transistors and 118 capacitors. Against the netlist that ``signoff extract``
writes, every device and every net's total capacitance agree, the largest
difference being rounding (``tests/extract.rs``, limit 1%).

5. Off-grid gate
================

``sunode offgrid`` checks every delay and slew table of a written Liberty at
points the table does not hold: every cell centre, and the centre of every
interval on the table's first and last slew and load. Each point is simulated
directly on the full cell in every side state of the table, and the table
value, interpolated as OpenSTA does, must lie within 5% or 2 ps of the
largest. The characterisation's last check runs the same decks, so in CI the
gate finds its delay runs in the cache. The gate runs in CI on both samples
and fails CI when a table misses. Where a table has several side states, the
characterisation keeps the largest delay and, apart from it, the largest slew
at each point; taking the slew of the slowest state alone made dfrtp_4's
extracted clear arc miss the gate by 12.6% where the slowest state changes.

The same command checks every setup, hold, recovery and removal table at the
centre of every interval of each axis at every grid point of the other axis
and at every cell centre, and every pulse-width table at the centre of each
interval of its one axis. Each axis is read by the variable that its
``lu_table_template`` names, related or constrained pin transition, and the
table is interpolated as OpenSTA's check tables are. A point is decided by
three runs of every side state with the characterisation's criterion on the
full cell (``decks/tries/check.sp``): the long end, which gives the reference
delay, a run above the interpolated value, which must pass in every side
state, and a run below it, which must fail in at least one. The two runs lie
5% of the interpolated value divided by 1.05, or 2 ps, whichever is larger,
from it, so that a point that passes them lies within 5% of the direct value
or 2 ps. A point that misses them is searched in full in every side state to
the resolution of section 3; the largest answer is its direct value, and the
point passes when the table lies within 5% of it or 2 ps. The specification
can name points that are searched in full at every run
(``[[constraint.point]]``); ``specs/hd_sample.toml`` names the nine points of
dfrtp_4 that were measured on the 3-point sample. A run that fails, a value
that is missing or garbled, a decision of the deck that the replay does not
repeat, a long end that fails and a named point of no written table all fail
the gate.

``sunode offgrid --search-every-point`` searches every gate point in full
instead, which ``sunode grid-study`` (``make constraint-grid-study``) uses to
give each table's worst error with the 3-point axis and with the
specification's.

6. Critical charge
==================

``sunode qcrit`` injects a double-exponential current pulse (tau_rise 5 ps,
tau_fall 150 ps) at each storage net of each loop, for both stored values,
both clock levels and at -40, 25 and 125 C, and finds the charge that flips
the net and the output by a logarithmic bisection of 14 steps between 0.1 fC
and 200 fC. A net that does not flip at 200 fC is reported as driven in that
phase. The state is clocked in, and the pulse comes 10 us after the clock
reaches the phase under test, because a net that floats in the held phase
reaches its leakage balance only after microseconds (dlxtp_1's a_659_47#
rises from 1.17 V to 1.39 V at 25 C, and the latch's charge at 1 by 1.1%).
ngspice chooses its own step, with breakpoints over the pulse's rising edge.

Every search runs on the cell reduced for its storage net and output
(section 7), with the storage net free to move in either phase. Every
decision is repeated in Rust from the printed voltages, about the midpoint
that the deck printed, and every result is run again on the whole cell at
0.95 Q and 1.05 Q with the injected charge integrated from the source
current (within 1%). A case that flips or holds against its search on the
whole cell is a miss: it is written in the report with its figures and
stands in ``signoff/pending``. An injected charge beyond 1% fails the run.

A deck whose reduction keeps the whole cell is its own full-deck twin. The
others are run again on the whole cell, every one by ``make release-qcrit``
and in CI one of each storage net of dfrtp_4 and dlxtp_1, with the stored
value alternating from net to net. A reduced charge more than 2%
(``qcrit.tolerance``) from its twin, or a driven verdict against a charge
below 200 fC / 1.02, fails the command. Each report gives the transistors
and core-seconds of every deck, the error of every case against its twin and
a histogram of those errors in 0.25% bins between -2% and 2% with open end
bins, as a table and as an SVG file beside it. The reports under
``reports/qcrit/`` are committed, and CI compares fresh dfrtp_4 and dlxtp_1
runs with them within 2%.

7. Reduction
============

Every proof, table sweep, constraint and pulse-width search, pin
capacitance deck and critical-charge search runs on a reduced copy of the
cell, cut down to what that deck measures, as in Tuning Methods for
Characterizing Complicated Functionality Circuits, sections 3 and 4. The
reduction is found once for each stimulus and measured net, and the off-grid
gate and the full-netlist checks of the critical charge still run the full
cell.

The deck's stimulus is run at switch level: each preamble vector and the
start vector in turn, then the ramps in every order that keeps each pin's own
edges in order, and before every change a copy of the state with the moving
pins at X. A charge search also settles a copy of the state before and
after the clock's ramp with its storage net held at X, as the pulse can hold
it whatever drives it. A net that took one known value in every record is
held; every other net moves, and so does every net joined to a moving net by
a channel whose gate is not held off, because a node inside a conducting
stack carries current although its switch-level value stays. The rules below are then
applied in order.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reduced deck
   * - Held net
     - tied to its rail in the subcircuit (a held input port is left to its
       own source, which is already at the rail)
   * - Device with no moving terminal
     - removed
   * - Device whose gate is held off and whose source or drain moves
     - kept, gate tied off (design review O3)
   * - DCCC with no moving net
     - removed, except a device whose gate is on a kept moving net, which
       stays with its other terminals tied
   * - Cone
     - the DCCCs that hold a measured net, and every DCCC that drives a
       moving input of one of them
   * - Beyond the cut
     - ``reduce.depth`` levels of DCCCs driven by kept nets are kept, and a
       moving gate of a kept device whose driver is cut away is held at its
       level at the end of the stimulus (parked)
   * - Cut load, at every depth
     - each kept net that gates a device cut away carries a grounded
       capacitor, the sum of the measured gate capacitance of those devices
       (at depth 0 the first level beyond the cone, deeper the level after
       the last kept one)
   * - Wiring capacitor to a removed net
     - moved to ground

The gate capacitance of each device geometry is measured once a corner in
ngspice (``decks/cutcap.sp``), with the drain ramped against the gate as at an
inverter input, so that the overlap counts with its Miller factor. Driving
inv_4's inputs from inv_1, the capacitor matches the rising edge of the net
within 2.1%, and half or twice the value misses by 35% to 87%. On the falling
edge the capacitor is 16% slow, because most of inv_4's Miller charge arrives
after the 50% point, so a single grounded capacitor cannot stand for a cut
inverter on both edges (``tests/cutcap.rs``, a listed miss).

An output of the last kept level needs that load too. At depth 1,
dfrbp_1's CLK to Q fall deck cuts the Q_N inverter (X3, X29) away behind its
driver, whose output a_1847_47# drives nothing else, and that driver's input
is the net that drives Q's output stage. The reduced deck of
``dfrbp_1_clock_to_q_fall_at_depth_1_keeps_the_cut_load`` (``tests/reduce.rs``)
reads Q's fall slew at 0.01 ns and 0.5 fF as 22.80 ps with the measured gates
of X3 and X29 at the cut (2.06 fF) and 22.91 ps on the full deck. The same
reduced deck with that capacitor deleted, run once with ``ngspice -b`` outside
the tests at commit ``7e02b29``, read 25.08 ps (+9.5%).

A plan that changes nothing writes the cell as read, so that the deck and its
full twin are the same text and the twin is answered from the simulation
cache. Every reduced deck is written under ``OUT/decks/CORNER/`` beside its full
twin (``.full.sp``), and the run report lists each deck's transistor count.
``sunode arcs CELL --reduce`` prints what each kind of deck keeps, ties and
cuts. Each characterisation also runs a fixed set of decks on the full cell:
every proof, the smallest slew with the smallest load of every delay and slew
table (every side state, the worst compared with the written value), the
middle slews of the first side state of every constraint table and every pin
capacitance. A proof
must agree, and a delay or slew must lie within 5% or 2 ps of its full twin,
whichever is larger, or the characterisation fails. Constraint and
capacitance differences are reported. The release targets run the twin of
every table point and of every constraint side state.

The depth study (``make reduction-study JOBS=4``, ``sunode study`` on
``specs/hd_study.toml`` at commit ``a810d8e``, four workers on cores 4 to 7,
67 minutes; report ``reports/reduction.md``) characterised the six release
cells, dfrbp_1 and dfxbp_1 without reduction and at depths 0, 1 and 2, with
the full twin of every delay and slew table point. dfrbp_1 and dfxbp_1 join
the six because their Q decks cut the Q_N inverter away, which no deck of the
six does (design review C5). Its findings are these.

* The six release cells cut nothing from their timing decks but held side
  inputs: GATE's two inverters in dlxtp_1's D to Q decks, the DE inverter in
  edfxtp_1's, the SCE inverter and one SCD device in sdfxtp_1's. Their delays
  and slews are the same at every depth.
* All 2,058 delay and slew points lie within 5% or 2 ps of their full twins
  at every depth. At depth 1 the worst is 1.22% (1.75 ps) on dlxtp_1, and
  dfrbp_1's worst is 0.21% (0.83 ps) on delay and 0.81% (0.78 ps) on slew,
  with the Q_N inverter's gates at the cut. At depth 0, which also cuts
  the inverter's driver away and leaves its gates at the cut, dfrbp_1's
  worst slew is 4.93% (3.73 ps), within the specification's bound but
  close to it.
* Depth 0 reads ten pin capacitances 13.7% to 24.7% high (RESET_B, SET_B,
  SCD and SCE). Each cut device's gate capacitance is measured with its drain
  swinging against the gate, as at an inverter input, but most devices behind
  those pins sit in stacks, whose inner drains swing little, so the Miller
  share counted is not there. Depth 1 keeps every pin capacitance within
  1.15% of its twin, so the specifications use depth 1, the smallest studied
  depth that meets both bounds.
* The summed core-seconds were 3,551 without reduction and 3,338, 3,126 and
  2,984 at depths 0, 1 and 2. These do not measure the reduction alone. The
  unreduced pass and depth 0 ran while other runs held the other four cores,
  and depths 1 and 2 on a quieter machine, so dfrtp_4, whose timing decks are
  the same at every depth, took 424, 419, 386 and 380 core-seconds. Only
  dfrbp_1 and dfxbp_1 at depth 0 (1.30 and 1.22 times) stand clear of that
  11% spread. The paper's gains of 1.14 to 16.6 times come from memories,
  where most of the array lies outside each measurement's cone.

8. Measured figures
===================

The figures below come from ``make test`` on the sample specification
``specs/hd_sample.toml`` (dfrtp_4, dlxtp_1 and dlclkp_1 on the kit's SPICE
netlists at tt_025C_1v80). The run report is
``reports/hd_sample_tt_025C_1v80.md`` and the sign-off figures are those of
``signoff run signoff/hd_sample_plain.toml`` on the same Liberty.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - sign-off verdict, all four planted faults caught
     - SIGNOFF PASS
     - ``signoff run signoff/hd_sample_plain.toml``
   * - kit median error, delays and slews (limit 25%)
     - 19.2%
     - same, figure ``kit_median_error_tt_025C_1v80_plain_pct``
   * - worst interpolation miss of a delay, 60 points a 7 by 7 table
     - 20.52 ps (2.65%), dfrtp_4 RESET_B to Q
     - ``make test`` at ``32a2b54``, run report
   * - worst interpolation miss of a slew
     - 2.77 ps (3.47%, bound 3.99 ps), dfrtp_4 RESET_B to Q, on an 8 by 8
       grid after one round
     - same
   * - pin capacitance, dfrtp_4 CLK, D, RESET_B
     - 1.33, 1.09, 1.89 fF
     - same
   * - pin capacitance, dlxtp_1 D, GATE
     - 1.33, 1.33 fF
     - same
   * - pin capacitance, dlclkp_1 CLK, GATE
     - 2.64, 1.28 fF
     - same
   * - kit median error on sunode's extraction, dfrtp_4 (limit 10%)
     - 2.8%
     - ``signoff run signoff/hd_sample_extracted.toml``
   * - worst off-grid error, plain sample
     - 5.80 ps (3.64%), dlclkp_1 CLK to GCLK cell_rise (bound 7.97 ps)
     - ``sunode offgrid --spec specs/hd_sample.toml`` in ``make test`` at
       ``32a2b54``
   * - worst off-grid error, extracted dfrtp_4
     - 6.45 ps (3.74%), RESET_B to Q fall_transition (bound 8.61 ps)
     - ``sunode offgrid --spec specs/hd_sample_extracted.toml``, same
   * - dfrtp_4 RESET_B to Q fall_transition at 0.4665 ns, kit netlist, the
       largest of four side states
     - 39.25 ps direct at 0.5 fF (table 39.25 ps, 42.26 ps before the
       refinement); 41.10 ps at 1.06 fF (table 41.01 ps, 43.62 ps before)
     - ``tests/clear_slew.rs``
   * - constraint tables written and passing the off-grid gate, plain and
       extracted
     - 2 of 2 each: dfrtp_4 removal of RESET_B and RESET_B pulse width
     - ``make sample JOBS=6`` at ``45d5714``, ``reports/hd_sample_offgrid.md``
       and ``reports/hd_sample_extracted_offgrid.md``
   * - dfrtp_4 removal of RESET_B at both slews 0.01 ns, plain and extracted
     - 181.8 ps and 288.0 ps, both from the pin asserted with 1 stored
       (171.9 ps and 276.0 ps from the operating point)
     - same, run reports
   * - dfrtp_4 removal after RESET_B falls 3 ns before CLK, kit netlist,
       searched apart from the table
     - 181.77 ps at both slews 0.01 ns (table 181.77 ps); 291.65 ps at CLK
       0.9643 ns, RESET_B 0.0225 ns (table 282.50 ps, bound 14.58 ps)
     - ``tests/clear_history.rs``
   * - constraint arcs left out, plain sample
     - 10 arcs, the smallest miss 3.31 ps against a bound of 2.46 ps
       (dlxtp_1 rise setup), the largest 19.22 ps against 6.26 ps (dfrtp_4
       recovery)
     - same, ``reports/hd_sample_tt_025C_1v80.md``, left-out parts
   * - constraint arcs left out, extracted dfrtp_4
     - 4 arcs, the largest miss 24.04 ps against 5.67 ps (recovery)
     - same, ``reports/hd_sample_extracted_tt_025C_1v80.md``
   * - widest last bracket of a constraint search
     - 0.94 ps
     - same, run reports
   * - worst constraint error between points, 3-point and five-slew axes,
       every gate point searched
     - 3-point: 23.72 ps against a bound of 5.97 ps (dlclkp_1 high clock
       pulse); five slews: 16.48 ps against 9.66 ps (dfrtp_4 high clock
       pulse); 3 of 20 tables pass on each
     - ``make constraint-grid-study`` at ``177c2f5``,
       ``reports/constraint_grid.md``
   * - dfrtp_4 critical charge, lowest and highest found
     - 9.70 fC (a_543_47# at 1, clock high, -40 C), 139.9 fC (a_1108_47# at
       0, clock high, 125 C); 20 of 48 cases driven
     - ``make release-qcrit JOBS=6`` at ``ea5cf47``,
       ``reports/qcrit/sky130_fd_sc_hd__dfrtp_4.md``
   * - largest injected-charge error of dfrtp_4
     - 0.167%, against 0.008% with the step held to 10 ps before
     - same
   * - largest reduced-deck charge error against the full-deck twin
     - +0.418% (plain edfxtp_1, a_791_264# at 1, clock low, 25 C)
     - same, ``reports/qcrit/``

The capacitances are below the kit's, because the kit's SPICE netlist has no
wiring or junction parasitics.
