===========================
updrail design review table
===========================

1. Findings of the first review
===============================

The table below carries one row for each finding DR-1 to DR-15 of the design
review of the updrail architecture. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
Where the covering part is not built yet, the row names that part, and the
finding stands on ``signoff/pending`` as ``plan:review:DR-n``. "make test"
below is the run of ``make test`` that ``.ci/run`` makes.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - A decode bench that compares with models written from the converter's
       own Liberty misses rails swapped after the delay line.
     - high
     - Decode compares with truth tables written apart from every generated
       view. The Liberty writer refuses a converter whose arc under A is not
       the shorter one for Y.
     - The decode bench (signoff bench ``decode``) compares the order of
       every rail with the truth tables of ddpl_nand2_1 and ddpl_xor2_1,
       which no generated view feeds, and with an iverilog run of the
       Verilog models, at both corners in make test. signoff's faults check catches both
       ``rails_swapped`` entries: ``rails_swapped_decode`` by spec decode and
       ``rails_swapped_liberty`` by the Liberty writer's refusal.
       ``tests/test_characterise.py`` holds the refusal for swapped and for equal
       delays.
   * - DR-2
     - A strike that pulls charge out of a low floating node never upsets it,
       and a bisection reports its upper bound as a passing charge.
     - high
     - Strikes drive a node away from its present level. A node not upset at
       the top of the range prints "no upset up to Qmax".
     - The qcrit bench (``updrail.benches.qcrit``, signoff bench ``qcrit``)
       reads each node's level at its strike time from an unstruck run of the
       same input vector and drives it away from that level. A case that
       40 fC does not upset is printed as "no upset up to 40 fC" and never
       enters the least charge. ``tests/test_qcrit.py`` holds a node that
       never upsets to that outcome after one run, a run in which no node
       upsets to a failure, and a bisection whose bracket lies just above or
       just below 10 fC to a met or missed target. In make test every early-side
       case of both gates and the converter prints no upset, at both
       corners. The hand check of each floating X against C x VDD / 2 is
       given under DR-12.
   * - DR-3
     - Two 0.30 um side segments in a one-site cell leave a 0.18 um Activ gap.
     - medium
     - The ring pass draws every band solid in a one-site cell.
     - tap_1 passes signoff's drc and abutment in make test, and
       ``tests/test_ring.py`` checks that tap_1's bands have no hole. In the
       routed adder2_core, tap_1 ends every row and fills every empty site,
       and the block passes signoff's routed check (DRC and LVS) in make
       test. fill_1 is not built (pending).
   * - DR-4
     - Precharged nodes found by their CLK gate miss the output rails.
     - medium
     - Each DDPL cell commits a node list with its precharged nodes and rail
       pairs.
     - The node lists of ddpl_nand2_1, ddpl_xor2_1 and cmos2ddpl_1 are
       checked against their schematics by ``tests/test_nodes.py``. The guard
       deck finds each listed node through the layout net matched to the
       schematic. In ``tests/test_guard.py`` it reports Y and Y_N drains
       0.99 um apart (case rs_outputs_close) and X and X_N drains 0.99 um apart
       (rs_close) below the limit, and fails on a listed net that is absent
       (rs_absent_node), a garbled node list and a layout that does not match.
       signoff's spec rail_spacing passes on every cell in make test. The
       qcrit bench, the second reader of the node lists, fails when a listed
       node is not a net of the extracted netlist
       (``tests/test_qcrit.py``, test_listed_node_missing_from_the_netlist_fails).
       The converter's node list is generated with its schematic and names
       the delay line's stage outputs by their path (``XDL.D1``), which
       ``tests/test_nodes.py`` and ``tests/test_delayline.py`` check for 1 to
       5 stages.
   * - DR-5
     - A pitch rule measured from tap to tap misses a missing end tap.
     - medium
     - GR.3 is a coverage rule with every point within 0.30 um of a tap
       centre, and the template adds a tap at each ring corner.
     - ``tests/test_ring.py`` walks every tapped segment of every drawn cell in
       10 nm steps. The guard deck's GR.3 counts a gap 10 nm past 0.30 um in
       the middle and at the end of a segment and none at exactly 0.30 um
       (``tests/test_guard.py``, cases tap_gap_*). signoff's faults check
       catches both ``tap_removed`` patches (inner tap of ddpl_nand2_1, end
       tap of ddpl_xor2_1) by spec guard_taps in make test.
   * - DR-6
     - Flip-flops clocked one or two buf_4 levels later than the gates that
       feed them store the heavier rail.
     - high
     - A fixed buf_4 tree feeds every clocked cell from one level.
     - adder2_core's description holds a fixed tree of two inv_2 levels, in
       which three leaves feed all eleven clocked cells, none more than
       four, and the flow inserts no cell. The flip-flop study gives each
       form's margin with D from a converter on the flip-flop's own clock
       (in the run of ee609f7, D rises 130 ps after CLK at ss for the chosen reset form, whose hold is -297 ps at 125 C and -414 ps at -40 C). adder2 with its buf_4 tree, the drawn ddpl_dff_1 and
       the block_margin bench's hold figure are not built (pending).
   * - DR-7
     - A delay line of long-channel inverters sized at 125 C fails at -40 C.
     - high
     - Stacked minimum-length stages, and the margin required at both
       temperatures.
     - The converter's delay line is built of stacked minimum-length stages
       with a trim in its schematic and its layout, which pass signoff's lvs
       in make test. The block_margin bench measures the first late crossing
       less the last early crossing over every rail of the extracted
       adder2_core, and the specification's row block_margin judges it at tt
       and ss, each at -40 C and 125 C, in make test (302 to 527 ps at the
       library's 3 stages and trim 8). ``tests/test_block_margin.py`` holds
       margins of 0 and just below, unequal crossings in both orders, rails
       within one step, and missing or garbled results.
   * - DR-8
     - Level checks see neither the flip-flop's state nor the converter's
       input window.
     - medium
     - ddpl_dff_1 brings its state out on QC. The converter's window is now
       also stated in Liberty (second review, case 5).
     - The converter's window is stated in Liberty as non_seq_setup_falling
       and non_seq_hold_falling arcs, which signoff's arcs check notes as not
       simulated. The decode bench moves A 25 ps outside the stated setup and
       hold and halfway into the hold at both corners in make test. The
       decode bench's flip-flop cases judge QC against the stored value at
       both corners in make test (datasheet section 7). ddpl_dff_1's
       Liberty states its storage in a statetable with QC's
       state_function, and signoff's logic check runs it on a DDPL
       sequence at both corners in make test. The decode bench's window
       cases judge its setup and hold (datasheet sections 7 and 13.2).
   * - DR-9
     - Clock-tree synthesis adds buf_4 cells, so the block fails LVS.
     - high
     - OpenROAD inserts no cell and the script compares the routed netlist
       with the description.
     - ``flow/adder2_core.tcl`` runs no clock-tree synthesis, repair or
       buffering, and writes the database only after
       ``updrail.block.compare`` finds the routed netlist, taps and fill
       aside, equal to the description. ``tests/test_block.py`` fails the
       comparison on an inserted buffer, a missing instance, two exchanged
       pins and a garbled netlist, and passes the equal one. signoff's
       routed check passes on adder2_core in make test.
   * - DR-10
     - A pSD band along the row opens both rings.
     - medium
     - The ring pass draws pSD per cell, a strip over each ptap segment and a
       cut around each ntap segment. Device Activ stays 0.36 um and gates
       0.48 um from the cell side.
     - The kit's drc passes on the five drawn cells and on every abutted pair in
       make test. ``tests/test_ring.py`` refuses a device just inside either
       clearance. The guard deck's GR.1 passes on every drawn cell through
       signoff's spec guard_rings in make test, and counts a ring opened by a
       one-grid gap and a PMOS channel in a ptap hole (``tests/test_guard.py``,
       cases ring_gap and ring_mixed). The routed block waits for adder2
       (pending as plan:block:guard_deck).
   * - DR-11
     - Inner ring segments tapped only at the sides break LU.d and LU.d1 in
       cells wider than about 12 um.
     - high
     - The ring pass places an inner tap column, a Cont with its own Metal1
       island, at least every 24 sites.
     - ``tests/test_ring.py`` checks the columns' reach for 24 to 97 sites,
       and ``tests/test_template.py`` refuses a template with columns 25
       sites apart. cmos2ddpl_1, 55 sites wide with columns at sites 12 and
       36, passes the kit's drc (LU.d and LU.d1 included) in make test, and
       ``tests/test_converters.py`` checks that its channel Metal1 keeps clear
       of every column for 2, 5 and 10 stages. The routed adder2_core passes
       the kit's drc in signoff's routed check in make test. ddpl_dff_1,
       263 sites wide with eleven columns, passes the kit's drc and
       abutment in make test, and ``tests/test_flipflop_layout.py`` checks
       that its gates keep clear of every column. The drc on ddpl_fa_1
       waits for that cell (pending).
   * - DR-12
     - A keeper adds a data-dependent energy term and slows the late rail.
     - high
     - No keeper in a DDPL gate. Capacitance on X stiffens it where the
       charge target needs it.
     - ``cells/ddpl_nand2_1.spice`` has no keeper, and signoff's lvs matches
       the layout to it. The energy benches of ddpl_nand2_1 and
       ddpl_xor2_1 give NED at most 0.19 % and NSD at most 0.07 % at both
       corners and both loads in make test. The qcrit bench strikes the
       gates without keeper. Their floating X nodes upset at 3.4 to 5.0 fC,
       and each is held against C x VDD / 2 from its capacitance, measured
       with a 0.25 fC strike. The bench fails outside a factor of two, and the
       ratios of the datasheet's run lie between 1.3 and 1.6.
       ``make hardening-study`` adds 0 to 24 fF on X and X_N of ddpl_nand2_1
       at ss and finds no value that reaches 10 fC (7.81 fC on X and 5.31 fC
       on X_N at best), because a lifted node makes the late rail fall more
       than 10 % of delta early, and 24 fF slows each gate by about 0.5 ns.
       The failing case of this finding (11 fF reaching 10.2 fC) counted a
       flip only. No cell is hardened, so the energy and qcrit benches on a
       hardened sizing and block_margin at 20 ns wait for a later design
       change (pending, with the qcrit row listed as missed).
       ``tests/test_hardening.py`` holds the study's netlist edit, its
       choice of capacitance and its reading of the delta study's report.
   * - DR-13
     - The benches did not fit the 60-minute CI.
     - high
     - The budget is kept in CPU-minutes per stage.
     - make test prints each stage's time, and the datasheet's budget table
       records them, the block's place, route and stream stage included.
       The block, energy and qcrit benches print their own ngspice CPU time
       at each corner, and the datasheet gives them.
   * - DR-14
     - Delay-line steps up to 1.57 ns cannot place delta just below t_crit.
     - medium
     - One step moves delta by at most 10 % of t_crit.
     - The delay line ends in a trim of 0 to 12 unit loads on CLK_D, a
       second generator parameter. ``make delta-study`` writes delta against
       (stages, trim) on the extracted converter. One trim unit moves delta
       by 23 to 43 ps at ss, within 10 % of adder2_core's t_crit (64 to
       66 ps), and the trim range (325 to 349 ps) reaches one stacked stage
       (294 to 297 ps). ``make trim-study`` passes every drawn check at every
       trim. signoff's faults check plants ``delta_below_tcrit``, which
       sets 2 stages and trim 1, the largest delta whose margin at ss is
       negative (-4.0 ps at -40 C, against +24.2 ps one trim unit more), and
       block_margin catches it in make test.
   * - DR-15
     - ngspice starts a symmetric SR latch at its metastable point.
     - medium
     - Every bench of a cell with an SR latch starts with one unjudged cycle.
     - The decode bench does not judge its first cycle, and
       ``tests/test_decode.py`` fixes its vector list with cycle 0 outside
       the judged ones. Each of the block bench's four runs starts with one
       unjudged cycle, and ``tests/test_block_bench.py`` proves that its
       partition judges every operand pair exactly once and no first cycle.
       Every run of the flip-flop study starts with one unjudged write
       cycle, and its timing runs write the opposite value first and check
       that it was stored. The decode bench's flip-flop cases start with
       one unjudged write cycle, which ``tests/test_decode_dff.py`` holds.
       The flip-flop's energy and strike benches remain (pending).

2. Findings of the review of the changed plan
=============================================

The table below carries one row for each finding DR-16 to DR-20, which the
review of the changed plan raised. Where the covering part is not built yet,
the row names that part, and the finding stands on ``signoff/pending`` as
``plan:review:DR-n``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-16
     - A strike in a converter's delay line brings its late rail down early
       while its own order survives, so the bench prints no upset although
       the next gate decodes wrongly.
     - high
     - Every late rail is judged by its first half-swing crossing, glitches
       included, against t_crit, also on nodes with no early inputs.
     - The qcrit bench judges both output rails of the struck cell by their
       first half-swing crossing after CLK falls, glitches included. The
       late rail falling before its unstruck time less 10 % of delta, the
       wrong rail falling first, or a rail that never falls is an upset. The
       converter's delay-line nodes (CLK_D and each stage output) are struck
       just after CLK falls, and in make test they upset by bringing the late
       rail down early while the converter's own order survives.
       ``tests/test_qcrit.py`` holds a late rail that glitches through half
       swing and recovers to an upset, a glitch that stays above half swing
       to none, a late rail 5 ps either side of 10 % of delta, the wrong rail
       first and a rail that never falls. The strike with early inputs
       delayed to the block's t_crit is not built (pending as
       ``plan:review:late_rail_strikes``).
   * - DR-17
     - A hold found by decoded order is about 0.2 ns, while a change of A
       after the early rail lets the late rail fall near 0.7 ns instead of
       1.5 ns.
     - high
     - The hold is the earliest change of A that leaves the late rail no
       earlier than its nominal time less 10 % of delta. signoff's arcs check
       cannot see it, so a 'tool:' row with the decode bench and an OpenSTA
       test stands in.
     - The characteriser finds the hold by rail timing (0.66 ns and 0.60 ns
       at typ_1p20V_25C, 1.08 ns and 1.00 ns at slow_1p08V_125C, for A rising
       and falling). In the decode bench a change 25 ps after the hold leaves
       the late rail on time and a change halfway into it makes the late rail
       early, at both corners in make test. signoff notes the window arcs as
       not simulated, so no signoff item fails and no 'tool:' row of signoff
       stands. The OpenSTA test ``tests/test_sta.py`` misses two of its three
       cases, because OpenSTA 3.1.0 checks non_seq arcs against the clock's
       source time. They are listed misses, and the decode bench stands in
       (pending as a 'tool:' row).
   * - DR-18
     - Relative limits on the block's energy admit about 21 fF of coupling
       between rails, and the block's single supply also feeds cells that
       switch with the data.
     - high
     - The project rows ``adder2_core_coupling`` (at most 1 fF between rails
       of two different DDPL signals in the extracted block that exists) and
       ``adder2_spread`` (at most 5 fJ spread of the DDPL gates' energy per
       cycle on their own supply) are in ``signoff/updrail.toml`` beside
       ``adder2_ned`` and ``adder2_nsd``.
     - The bench ``rail_coupling`` prints the largest rail coupling of the
       extracted adder2_core in make test, and ``tests/test_rail_coupling.py``
       holds it to cases just over and under 1 fF, unequal pairs in both
       orders, split capacitors, coupled rails of one signal and missing or
       garbled netlists, and compares one routed pair with a hand figure. The
       row misses at 1.225 fF (d_a1_n / d_b1_n) and is listed on pending. The
       energy_adder2 bench for the spread row is not built (pending).
   * - DR-19
     - A load on QC makes the flip-flop's 0-to-1 transition draw about
       5.8 fJ more, so its energy depends on the load connected to QC.
     - high
     - QC is a verification pin with a small max_capacitance, the block flow
       fails when QC is connected, and energy_dff is measured with QC at
       that load.
     - The flip-flop study runs every form with QC open and at 1 fF, the
       planned max_capacitance (in the run of ee609f7 the chosen reset form shows NED 1.33 % and NSD 0.48 % at ss with QC loaded, against 1.33 % and 0.50 % open). The Liberty
       gives QC a max_capacitance of 1 fF, which ``tests/test_flipflop_charz.py``
       holds. The energy_dff bench and a unit test of the block flow with
       QC connected are not built (pending).
   * - DR-20
     - 32 vectors at 20 ns and both corners exceed the bench stage's budget
       before energy_adder2 and the latch strikes are counted.
     - medium
     - The block benches run at the shortest period that holds each phase
       with 30 % to spare, energy_adder2 takes 16 transitions, and the bench
       stage is budgeted at 120 CPU-minutes.
     - The block bench runs at 6.3 ns, the shortest period at which each
       phase holds its slow-corner events with 30 % to spare (34.8 % in the
       run named in the datasheet), and the datasheet gives its CPU time, and
       those of the energy and qcrit benches. energy_adder2 is not built
       (pending).

3. Cases of the second review
=============================

The second review raised five cases by reading the architecture and the
specification. Each is entered below with its outcome. A case on a part that
is not built yet stands on ``signoff/pending`` as a ``plan:review`` row or as
a project row of ``signoff/updrail.toml``, and its rule is given in section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 48

   * - case
     - statement
     - outcome
     - evidence and rows
   * - 1
     - Coupling between rails of two different signals charges the coupling
       capacitance only when the signals differ, so block energy depends on
       the data. No bench measured it.
     - still open, listed
     - Shown by ``python3 -m updrail.studies.coupling``: two ddpl_nand2_1
       gates at tt, 1.20 V and 25 C with 5 fF between their Y rails. The pair
       drew 93.4 fJ per cycle when the rails fell together and 100.8 fJ when
       they fell 1 ns apart. With the coupling removed the spread fell to
       -0.04 fJ, so 7.47 fJ is due to the coupling, against 7.2 fJ from
       C V squared. ``tests/test_coupling.py`` repeats the run and holds
       it within 30 % of the hand figure. The routing rule is in section 4,
       the project rows ``adder2_ned`` and ``adder2_nsd`` and
       ``plan:review:rail_coupling`` stand on pending.
   * - 2
     - The flip-flop's SR latches toggle only when the stored bit changes,
       which leaks the register's Hamming distance, and no limit applied.
     - not built yet
     - ddpl_dff_1 is not drawn. The project rows ``dff_ned_*`` and
       ``dff_nsd_*`` hold it to the gate limits of 3 % and 1 % and stand on
       pending.
   * - 3
     - The qcrit strike window, from the falling CLK edge to the late event,
       misses output latches and flip-flop internals while CLK is high.
     - not built yet
     - The qcrit bench strikes the group-1 cells, which have no latch. Its
       rule is in section 4, and ``plan:review:latch_strikes`` stands on
       pending.
   * - 4
     - A strike that advances a late rail before t_crit flips the next gate,
       yet the cell bench counts it as harmless.
     - in part
     - The qcrit bench counts a late rail that falls more than 10 % of delta
       before its unstruck time as an upset, also when the cell's own order
       survives (DR-16). The strike with the early inputs delayed to t_crit
       is not built, and ``plan:review:late_rail_strikes`` stands on pending.
   * - 5
     - The converter's input window is absent from Liberty, so static timing
       passes blocks that decode wrongly.
     - resolved
     - cmos2ddpl_1's Liberty states the window as non_seq_setup_falling and
       non_seq_hold_falling arcs from CLK to A at both corners, and the
       decode bench's window cases judge it. The OpenSTA test stands as a
       listed miss of the tool (DR-17).

4. Rules for parts not built yet
================================

The following rules bind the parts that later releases add.

* Routing of adder2 keeps each signal's rail pair at least two Metal2 pitches
  from the rails of every other signal, or shields it with a supply wire. An
  energy bench of adder2's DDPL logic runs on the netlist extracted with
  coupling capacitance and is held to the rows ``adder2_ned`` (5 %),
  ``adder2_nsd`` (1.5 %), ``adder2_coupling`` (1 fF between rails of two
  different signals) and ``adder2_spread`` (5 fJ, DDPL gates on their own
  supply).
* ddpl_dff_1 is built from dual-rail storage that returns to a precharged
  state in every cycle, so that its switching is the same for all data. Its
  energy over the four data transitions is held to ``dff_ned_*`` and
  ``dff_nsd_*``.
* The qcrit bench chooses the strike window of each node from the time that
  node floats or holds by feedback. Output latches and flip-flop internals are
  also struck while CLK is high, and Q, QC and the captured value are judged
  over the whole hold phase.
* The qcrit bench strikes each late-side node just after CLK falls, with the
  cell's early inputs delayed to the block's t_crit. A late rail that falls
  before t_crit counts as an upset even when the cell's own order survives.

5. Findings of the review of the third change
=============================================

The table below carries one row for each finding DR-21 to DR-24, which the
review of the third change raised. Where the covering part is not built yet,
the row names that part, and the finding stands on ``signoff/pending`` as
``plan:review:DR-n``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-21
     - Pin A's Metal2 bar of ddpl_xor2_1 lies 0.11 um from the VDD centre
       line, so a supply via stack on the rail shorts A to VDD, and no cell
       check sees it.
     - high
     - Rule KO.1 of the guard deck keeps cell Metal2 0.36 um from a rail's
       centre line, and the xor2's bars are redrawn clear of it.
     - The guard deck's KO.1 counts cell Metal2 inside either rail's
       keep-out and prints ``guard.keepout_violations``, which the project
       row ``rail_keepout`` holds at 0. ``tests/test_guard.py`` counts one
       shape 10 nm inside the keep-out of each rail and of both, none at the
       limit and none in a cell without Metal2. ddpl_xor2_1 was redrawn from
       one shape in the keep-out to none, and every cell passes the row in
       make test. The routed adder2_core passes signoff's routed check (LVS
       included) in make test.
   * - DR-22
     - The extracted ddpl_xor2_1 couples A to B_N by 1.178 fF, more than the
       block's 1 fF row before any wire is routed.
     - medium
     - Every DDPL cell holds the coupling between pins of different signals
       to 0.2 fF per pair, and its drawer separates such bars.
     - The bench ``pin_coupling`` (``updrail.benches.pin_coupling``) reads
       the extracted netlist of every DDPL cell and prints its worst pair of
       pins of different signals, and the project row ``pin_coupling`` holds
       the worst at 0.2 fF. After the redraw the worst pair of ddpl_xor2_1
       is A_N-B_N at 0.138 fF (A-B_N was 1.178 fF), ddpl_nand2_1's A-B
       0.136 fF, and the converter has none. ``tests/test_pin_coupling.py``
       holds pairs just over and under the limit, unequal pairs in both
       orders, a pair split over two capacitors, and missing or garbled
       netlists, and compares two drawn Metal2 bars extracted by signoff
       (0.874 fF) with the hand figure from the kit's Metal2 sidewall
       coefficient, run length and spacing (0.889 fF). The block's coupling
       row ``adder2_core_coupling`` is judged on the extracted block by the
       bench ``rail_coupling`` and misses at 1.225 fF, most of it in the
       routed wires (listed on pending).
   * - DR-23
     - With the characteriser and the decode bench in one stage and the
       writers in another, the simulation and view stages import each other.
     - low
     - The package is split into template, circuits, layout, views, sim,
       models, block, benches and studies, which import in that order only.
       The ngspice runner and the characteriser form the sim stage ahead of
       the Liberty and Verilog writers, and the decode bench sits in the
       benches stage after them.
     - ``tests/test_imports.py`` reads every import of the package, also
       inside functions, and fails on a circle, on an import against the
       stage order and on a product module that imports a study. It passes
       on the package in make test, and its described packages in
       ``tests/cases/imports`` show each failure, a module outside the stages
       and an unreadable module.
   * - DR-24
     - With eight parallel runs, the block bench's unjudged cycles raise its
       cost to about 53 CPU-minutes, and the benches overrun the 120
       CPU-minute stage.
     - low
     - Each bench is budgeted on its own row with the unjudged cycles of its
       partition, and the bench stage is raised to 160 CPU-minutes.
     - The datasheet gives the block bench's own ngspice CPU time at both
       corners, 20 cycles per corner with the four unjudged ones, about 3
       CPU-minutes each, and the energy and qcrit benches' own times.

6. Findings of the review of the fourth change
==============================================

The table below carries one row for each finding DR-25 to DR-29, which the
review of the fourth change raised. The flip-flop's circuit study covers
DR-26 to DR-28 on schematics. The drawn cell, its energy_dff bench and
adder2's block_margin bench are not built, so those findings also stand on
``signoff/pending`` as ``plan:review:DR-n``, and so do DR-25 and DR-29,
whose parts are not built at all.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR-25
     - Three times the Metal2 spacing leaves the same free track as two
       times, so a study of two, three and four times finds no rule for
       adder2.
     - medium
     - The routing study runs at two, four and six times the spacing on
       adder2_core and on adder2.
     - Not built. The routing study is the next issue of the block
       (pending).
   * - DR-26
     - Balanced latches leave the internal converters' input stages
       switching with the data, worth NED 5 to 7.5 % and NSD 2 to 3 %.
     - high
     - The balancing covers every node that switches with the stored
       value. The reset form feeds both converters from a latch pair that
       switches once in every cycle and has no input stage. The complement
       form gives each complement latch a stage matched to the converter's
       input stage and the rail gates it drives.
     - ``make dff-study`` (``doc/dff_study.txt``, section 4) gives the
       energy part by part for every form. In its run of ee609f7 the
       paper's form draws 13.6 to 16.0 fJ in its latches and 8.1 to 12.7 fJ in its input stages in a change of data at tt and none without, and the chosen reset form draws 0.00 fJ in input stages and 51.6 to 52.1 fJ in its latches whatever the data. energy_dff on the drawn cell
       is not built (pending).
   * - DR-27
     - energy_dff is judged only at a QC load that no block has, and a
       latch that is only toggled has no defined start.
     - medium
     - The study runs every form with QC open and at the planned
       max_capacitance of 1 fF, and the toggled parity of the reset and
       complement forms from both start states, with a sequence that holds
       each unchanged case at both cycle parities.
     - The study's sequence check (``check_sequence`` in
       ``tests/test_dff_study.py``) and its parity check, which fails a
       form whose two start states do not give opposite parity in every
       judged cycle (section 3 of the report prints the parity per cycle).
       energy_dff on the drawn cell is not built (pending).
   * - DR-28
     - A delta line and the arbiter need not scale alike, so a stored
       value at -40 C is checked nowhere.
     - medium
     - The study gives each arbiter's least resolved separation beside
       delta_f and delta at tt and ss, each at -40 C and 125 C, and fails
       a form whose delta_f or delta does not exceed it.
     - The study's timing section (``updrail.studies.dff_timing``, tested
       in ``tests/test_dff_timing.py``). In its run of ee609f7 the chosen reset form resolves 59.4 ps at D and 134.4 ps at the slave at ss and -40 C, against a delta of 1076 ps and a delta_f of 334 ps. block_margin's
       decoding of registered outputs at -40 C needs adder2 (pending).
   * - DR-29
     - energy_adder2's 16 transitions apply at most 17 of adder2's 32
       vectors.
     - medium
     - energy_adder2 runs a chain of 33 cycles that applies all 32 vectors.
     - Not built (pending with adder2).

7. Review of the flip-flop circuit
==================================

The circuit study chose a form of ddpl_dff_1, and one reviewer who had no
part in it read the architecture, the issue that asked for the study and
the study's report of 180ae82, which had chosen the complement form. The
table below carries one row for each finding FF-1 to FF-8 with the failing
case as reported, whether it was found to hold, the fix and the run or test
that covers it. The study was run again at ee609f7 after the fixes, and at
ce61c39 after finding LF-1 of section 8; the figures in the rows below are
those of ee609f7.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - FF-1
     - The complement form balances by cancellation. From the 0-to-1 to
       the 1-to-0 change its input stages move from 7.97 to 12.61 fJ, its
       latches from 39.68 to 37.01 fJ and QC from 1.82 to -0.60 fJ, while
       the total moves 0.77 fJ, so unmatched wiring after extraction can
       use up the NED room. Found to hold.
     - high
     - The choice weighs the part-by-part spread that the parts cancel.
       The reset form balances its converters by structure, and its QC
       latch and complement QC latch now drive an inverter on both
       outputs, so one output inverter rises in every change whatever its
       direction. The complement form is kept as measured.
     - The report's part table and the part spread in the choice table
       (3.91 fJ for the reset form against 13.12 fJ for the complement form in the run of ee609f7). energy_dff printing each part's spread on the
       extracted cell is not built (pending).
   * - FF-2
     - PS's window, NOR(Q, Q_N), closes only when a Q rail precharges, so a
       heavy user load on Q and Q_N can keep it open into PM's window and
       let the parity toggle twice. Found to hold in principle, not
       measured.
     - medium
     - The window is NOR(Q, Q_N, CLK), which closes at the CLK rise
       whatever loads the rails carry. PM's window opens only after M's
       late rail falls while CLK is high, on the internal rails M and M_N.
     - The parity check of every run of the toggled forms, with three
       inv_2 on Q in the unbalanced runs.
   * - FF-3
     - The two .ic start states of the parity probably end in the same
       phase, because the first window overwrites one latch. Found not to
       hold: a run of the complement form from both start states at tt
       showed PM as 1010... and 0101... over all 17 cycles.
     - medium
     - The study samples PM before every falling edge, prints it and fails
       a form whose two start states give the same or no parity in any
       judged cycle.
     - ``parity_phases`` and its tests in ``tests/test_dff_study.py``, and
       section 3 of the report.
   * - FF-4
     - The master of the complement form needs 112.5 ps between D's rails
       at ss and -40 C against 59.4 ps for the paper's arbiter, while the
       block rows guarantee only a positive margin at -40 C.
       Found to hold.
     - medium
     - The choice weighs the least resolved separation at D. The
       block_margin bench must judge each master's arriving separation
       against the least resolved separation at the same corner and
       temperature.
     - The choice table. The block_margin judgement needs adder2
       (pending as plan:review:dff_separation).
   * - FF-5
     - The report's hold margin subtracted a negative Liberty hold, so it
       counted time in which D precharges into a master that is still
       open. Hold was not measured at -40 C. Found to hold.
     - medium
     - The report gives the margin of the architecture's section 2 (CLK
       rise at the flip-flop to the first D rail's rise), the hold at the
       corner's temperature and at -40 C, and the room between them, and
       fails a form whose margin is not positive or not above the hold.
       Hold with unequal D rail loads is not measured.
     - The timing section of the report and ``assess`` in
       ``tests/test_dff_study.py``. Hold under unequal D loads is listed
       (pending with the drawn cell's decode cases).
   * - FF-6
     - A strike on MQ early in the high phase, on PS while CLK is high, on
       a transmission-gate crossing or on a losing arbiter branch is not
       covered.
     - medium
     - The node lists of every form name the arbiters' branch nodes and
       outputs, the latches, the complements and both parity latches.
       Striking them in both phases, and judging M's late rail against its
       early rail plus the slave's least resolved separation, belongs to
       the latch strikes of the qcrit bench. Static gates for the crossings
       are not adopted.
     - ``tests/test_dff_circuit.py`` loads every node list. The strikes
       are not built (pending as plan:review:latch_strikes).
   * - FF-7
     - The choice rule decided a near tie (3.066 against 3.056) on sites,
       delay and energy alone, leaving out separation, setup and how the
       balance is reached. Found to hold.
     - medium
     - The forms that meet the rows are ranked by six figures with equal
       weight, each relative to the best: sites, clock to Q at ss, energy
       at tt, part spread, least resolved separation at D and setup at ss.
       The rule was changed after this review, and the change is stated
       in the report.
     - ``choose`` and its tests in ``tests/test_dff_study.py`` and the
       choice table of the report (the reset form, 6.072 against 9.631, in the run of ee609f7).
   * - FF-8
     - The worst NSD over the four transitions (0.601 %) was above the one
       over every cycle (0.561 %) that was judged, QC was judged only from
       1.25 ns into each cycle, and the QC load section ignored the spread
       already used. Found to hold.
     - low
     - Each run is judged by the greater of both measures. QC is judged
       over the whole cycle where the value stays and from 0.8 ns where it
       changes, and a later CLK to QC is a finding. The QC load section
       gives the worst NED and NSD with QC open and loaded.
     - ``judged_spread``, the QC window and late-QC tests in
       ``tests/test_dff_study.py``.

8. Findings of the flip-flop's layout
=====================================

Drawing, extracting and simulating ddpl_dff_1 turned up the faults in the
table below, each found by a run or a check named in its row and not by a
review. Each row gives the failing case, its severity, the fix and the run
or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - LF-1
     - On the extracted cell, QC never took the value 1 and Q and Q_N fell
       28 ps apart at tt. Once both of the slave arbiter's input rails have
       fallen, the winning branch node drains through both branch PMOS
       into the losing one, and the 0.3 um pull-down of S_N and R_N could
       not pull about 25 fF of drawn wiring below the latches' threshold in
       that time. In the schematic, S_N and R_N failed the same way with
       30 fF added to each.
     - high
     - The arbiter's output NMOS are 0.74 um. The schematics are written
       again and ``make dff-study`` was run again on them.
     - The decode bench on the extracted cell at both corners, 0 mismatches
       in a run of its flip-flop cases on the netlist that signoff extract wrote
       from the drawing of ce61c39, and ``make dff-study`` run again at
       ce61c39, which chose the reset form again.
   * - LF-2
     - The guard deck's KLayout comparer paired the parity crossing's two
       outputs CS_N and CR_N by a guess that the devices then refused, so
       the deck could not find the cell's nodes, while netgen matched it.
     - medium
     - The deck compares again with the guessed nets given to each other
       in every other order, at most six nets, and takes the order that
       matches. The check still needs a whole match.
     - ``tests/test_guard.py`` matches the drawn flip-flop and leaves a
       mismatch with no guessed nets standing. ``doc/guard.txt`` in make
       test.
   * - LF-3
     - CLK coupled to D and Q_N by 1.79 fF and 1.77 fF when the pin nets'
       Metal3 tracks ran on tracks next to the clock's, against 0.2 fF.
     - high
     - Pin tracks are kept apart, VSS wires fill the free tracks between
       the clock's and a pin's track, the NOR3 of Q, Q_N and CLK holds its
       clock gate 2.4 um away behind a VSS strap, and a VDD wire in Metal2
       shields Q_N from the output converter's clock drop.
     - The pin-coupling figures of datasheet section 13.1 (worst 0.192 fF,
       CLK to Q_N), and ``tests/test_tracks.py`` and
       ``tests/test_flipflop_layout.py`` on the pin tracks and shields.
   * - LF-4
     - Moving the converter's drawing into a shared core left the planted
       rails_swapped patch unable to apply, which only signoff's faults
       check found, as an error.
     - medium
     - The patch is carried along with the code it changes.
     - ``tests/test_faults.py`` applies every planted fault to the tree.

9. Findings of the flip-flop's models
=====================================

Characterising ddpl_dff_1 and running signoff's model checks on it turned up
the faults in the table below, each found by a run or a test named in its
row.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - MF-1
     - signoff's logic sampler drove D_N low while CLK was high and the
       drawn cell then stored 1 where the statetable gives 0 (20 of 92
       steps differ).
     - medium
     - signoff runs the cell on a DDPL sequence (every transition of the
       stored value, each rail first), and the decode bench's window cases
       stand in for the setup and hold that signoff then does not simulate
       (plan:review:dff_constraints).
     - signoff's logic check in make test, and the window cases of the
       decode bench (datasheet section 7).
   * - MF-2
     - With D falling at the bisection's setup edge, QC stored 1 while Q
       and Q_N fell only 28 ps apart, against about 700 ps.
     - high
     - A value counts as stored only when the late rail falls no earlier
       than in a run with the rail fallen early, less 10 % of that run's
       separation, in the characteriser and in the decode bench.
     - ``tests/test_flipflop_charz.py`` (late rail 1 ps early fails) and
       ``tests/test_decode_dff.py`` (separation just under 90 % fails).
   * - MF-3
     - A hold searched with the rail fallen at the bisection's setup edge
       failed the decode bench's hold_ok case at slow, whose own setup edge
       lay 3 to 6 ps later, and a rail fallen 25 ps earlier stored with
       every rise that one edge allows, so no hold was bracketed.
     - medium
     - The setup is stated 25 ps before the bisection's edge, the hold is
       searched with the rail fallen at the stated setup, and a low pulse
       shorter than one edge turns back as a triangle.
     - The model cell of ``tests/test_flipflop_charz.py``, and the decode
       bench's hold cases at both corners in make test.
   * - MF-4
     - The leakage of a transient state was about 10 uW at typ, against
       5.3 nW at the operating point that signoff's arcs check takes.
     - medium
     - Leakage is the operating point guided by the transient's last
       point. The current of the floating arbiter branch is left to
       energy_dff (plan:review:dff_arbiter_current).
     - signoff's arcs check (leakage items) in make test.
   * - MF-5
     - The kit comparison read sg13g2_inv_2 at 0.0468 pF while labelling
       it 0.0234 pF, because the reader ignored a table's own index.
     - low
     - Tables are read on their own index and interpolated where the kit's
       index misses the point, which the report marks.
     - ``tests/test_reading.py`` and ``tests/test_kit_comparison.py``.

10. Findings on the datasheet's statements
==========================================

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DS-1
     - cmos2ddpl_1's negative setup and the study's separation read as
       the drawn cells' margins.
     - medium
     - Datasheet sections 5.3 and 13 state their limits.
     - No test: plan:review:dff_separation stays pending.
