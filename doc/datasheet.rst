=================
updrail datasheet
=================

1. Cells
========

The first release holds two DDPL gates, the CMOS-to-DDPL converter and two
plain cells on the 5.04 um row template of the updrail row template specification. Every cell is drawn by
the project's klayout.db drawer and finished by its ring pass, which adds the
rails, both guard rings, NWell, pSD, the boundary and the rail labels. Each
cell passes signoff's drc, abutment, lvs, pex, lef and original checks and the
project's guard deck (GR.1, GR.2, GR.3, RS.1 and KO.1) in the run named in
section 12. No cell Metal2 lies within 0.36 um of a rail's centre line, so a
supply via stack may be dropped anywhere along a rail.

The cells' sizes are given below beside the kit's cells of the same function.
The kit's cells sit on its 3.78 um rows without guard rings.

==============  ==========  ===========  ==========  ===================  ============
cell            width (um)  height (um)  area (um2)  kit cell             area (um2)
==============  ==========  ===========  ==========  ===================  ============
cmos2ddpl_1     24.96       5.04         125.80      none
ddpl_nand2_1    6.72        5.04         33.87       sg13g2_nand2_1       7.26
                                                     and sg13g2_and2_1    and 9.07
ddpl_xor2_1     9.12        5.04         45.96       sg13g2_xor2_1        14.52
                                                     and sg13g2_xnor2_1   and 14.52
inv_2           2.40        5.04         12.10       sg13g2_inv_2         7.26
tap_1           0.48        5.04         2.42        none
==============  ==========  ===========  ==========  ===================  ============

The areas are the figures ``CELL.area_um2`` of signoff's lvs check, and the
kit's areas are the sizes in its standard-cell LEF. A DDPL gate carries both
rails of its output, so it is set beside the kit's two cells of the two
functions together. ddpl_nand2_1 takes 2.1 times, ddpl_xor2_1 1.6 times and
inv_2 1.7 times the kit's area. The kit has no cell like cmos2ddpl_1.

The LEF of every cell gives the antenna areas of its signal pins, computed
from the layout by the LEF writer. An input carries the gate area on its net
and an output the area of the source and drain diffusions on its net, as the
table below gives them. No input touches a diffusion and no output drives a
gate. inv_2's input area equals the hand sum of its four channels,
2 x (0.74 + 1.12) um x 0.13 um = 0.4836 um2, which a unit test holds. Every
Via1 of a cell is written into the LEF with the pin or obstruction whose metal
it touches, so the router keeps its own cuts clear of the cell's cuts.

=============  ===========================  ==========================
cell           ANTENNAGATEAREA (um2)        ANTENNADIFFAREA (um2)
=============  ===========================  ==========================
cmos2ddpl_1    A 0.104, CLK 0.598           Y, Y_N 0.7905
ddpl_nand2_1   A, A_N, B, B_N 0.13,         Y, Y_N 0.7905
               CLK 0.39
ddpl_xor2_1    A, A_N, B, B_N 0.26,         Y, Y_N 0.7905
               CLK 0.39
inv_2          A 0.4836                     Y 1.0974
=============  ===========================  ==========================

2. Generators
=============

The table below records which generator made each cell and why.

==============  =========  ====================================================
cell            generator  reason
==============  =========  ====================================================
cmos2ddpl_1     drawer     not tried with lclayout, which placed no
                           ddpl_xor2_1 of 16 devices, and the 52-device
                           drawing takes the stage count as a parameter
ddpl_nand2_1    drawer     lclayout's cell was refused by the ring pass
ddpl_xor2_1     drawer     lclayout found no placement that met its
                           constraints and wrote no layout
inv_2           drawer     lclayout's cell was refused by the ring pass
tap_1           drawer     a cell with no device, made by the ring pass alone
==============  =========  ====================================================

The lclayout trial runs lclayout 0.0.18 with the project's technology file
``src/updrail/layout/lclayout_tech.py``, judges its layout and then applies the ring pass.
Its verdicts are written to ``build/lclayout/report.txt``. The runs below were
made on the 5.04 um row, on the same day as the run of section 12.

* ``make lclayout-0.29`` runs the trial with klayout 0.29.12 in a separate
  environment. lclayout placed and routed inv_2 in 3.5 s and ddpl_nand2_1 in
  23.0 s. The ring pass refused both cells, because their gate poly lies
  within 0.07 um (Gat.d) of the ring band between the two groups. For
  ddpl_nand2_1 its log reports that the minimum-area constraints were not
  satisfiable. For ddpl_xor2_1 it stopped after 46.8 s with the same message
  and wrote no layout.
* ``python3 -m updrail.layout.lclayout_trial ddpl_xor2_1`` with the klayout 0.30.12 that the
  project installs stopped after 47.9 s with a klayout type error in
  lclayout's notch filling step, as it did for the other cells in the first
  release, so no layout was written. inv_2 and ddpl_nand2_1 were not run
  again with this version.

In the trial of the first release on the 6.30 um row, lclayout's inv_2 was
4.32 um and its ddpl_nand2_1 14.40 um wide, against 2.40 um and 6.72 um as
drawn. It joined the gates of the two groups in Metal1, never in poly. Its
NWell started at 3.15 um instead of 2.20 um, and its pSD covered only the
PMOS Activ.

3. ddpl_nand2_1
===============

The gate has one stage per rail, as in the DDPL paper's NAND/AND gate (An
efficient low power DPA resistant Delay-based Dual-Rail Pre-charge logic,
Proposed Logic Style). Each stage is a PMOS header gated by CLK, a PMOS
pull-up network on the input rails that charges the internal node X, an NMOS
gated by CLK that discharges X during precharge, and an inverter from X to the
output rail. No keeper is used.

The devices are sized as follows.

=====================  ==============  ========  ==========
device                 kind            w (um)    l (um)
=====================  ==============  ========  ==========
header                 sg13_lv_pmos    1.00      0.13
pull-up network        sg13_lv_pmos    1.00      0.13
precharge              sg13_lv_nmos    0.50      0.13
output inverter        sg13_lv_pmos    1.12      0.13
output inverter        sg13_lv_nmos    0.74      0.13
=====================  ==============  ========  ==========

The rail Y stage lies in the left half of the cell and the rail Y_N stage in
the right half. The two precharge devices share one VSS diffusion and the two
headers one VDD diffusion. The guard deck measures the nearest diffusions of
the two rails' precharged nodes as X and X_N in the PMOS band, 2.170 um apart,
against the 1.00 um of the rail-node spacing, in the run named in section 12.
The figure equals the hand sum of the five gates and four diffusions between
the two nodes, 5 x 0.13 um + 4 x 0.38 um = 2.17 um, and a unit test holds the
two equal.

The pins land on these Metal1 and Metal2 track crossings, as the pin access
check of the build reports them.

======  ===========  ===========
pin     x (um)       y (um)
======  ===========  ===========
A       4.08         2.31
A_N     2.64         2.31
B       4.56         2.31
B_N     1.68         2.31
CLK     3.12         1.89
Y       0.72         4.41
Y_N     6.00         4.41
======  ===========  ===========

The study ``python3 -m updrail.studies.coupling`` drives two such gates from
ideal input rails at tt, 1.20 V and 25 C, with a 1 ns delay between early and
late rails. It decoded all four input pairs in the right order, the late rail
falling 1.02 to 1.04 ns after the early one.

4. ddpl_xor2_1
==============

The gate has the structure of the DDPL paper's XOR/XNOR gate (An efficient
low power DPA resistant Delay-based Dual-Rail Pre-charge logic, Table I), 16
devices with no keeper. Each rail has a PMOS header gated by CLK, two series
PMOS pairs in parallel between the header node and the internal node, an
NMOS precharge device gated by CLK and an output inverter. The pairs of rail Y
are gated by (A, B_N) and (A_N, B), and the pairs of rail Y_N by (A_N, B_N)
and (A, B), so that Y = CLK | ((A | B_N) & (A_N | B)) and
Y_N = CLK | ((A | B) & (A_N | B_N)). Every device has the size of the same
device in ddpl_nand2_1.

The eight pull-up devices and both headers form one diffusion strip, with
the two headers sharing the VDD diffusion in the middle. Each header node has
a diffusion at either end of its pull-up network, and the two are joined by a
Metal1 link on track 10. Every input drives one gate in each rail's network,
so the two gates of an input lie on either side of the clock and internal-node
straps that cross the channel. They are joined by Metal2 bars, which are part
of the input pins in the LEF. A_N is joined along the PMOS gate contact row,
B_N above the PMOS band just under the VDD keep-out, and B and A over the NMOS
band, A's bar on the edge of the VSS keep-out. A VDD bar lies between the bars
of A_N and B_N, and a VSS bar with two arms lies between those of A and B, so
that no two pins of different signals face each other. The shields are part
of the supply pins in the LEF.

The bars were redrawn in this release. In the first drawing pin A's bar lay
0.11 um from the VDD centre line, inside the rail keep-out, and the bars of A
and B_N ran 0.21 um apart. The table below sets the two drawings side by side.
The "before" figures come from the Liberty of commit abb87ce, the "after"
figures from the characterisation of commit 3e0126c, both through
``python3 -m updrail.studies.kit_comparison`` at input transition 0.0966 ns and
load 0.0234 pF. The couplings are read from ``signoff extract`` netlists of
the two drawings.

=====================================  ==============  ==============
figure                                 before          after
=====================================  ==============  ==============
width (sites) and area (um2)           19, 45.96       19, 45.96
KO.1 shapes in the keep-out            1               0
worst pin pair of different signals    A-B_N 1.178 fF  A_N-B_N 0.138 fF
A to Y fall delay, typ (ps)            222.3           224.1
A to Y fall delay, slow (ps)           341.1           344.0
capacitance of A, typ (fF)             3.91            4.40
energy per cycle, typ (fJ)             49.13           49.96
=====================================  ==============  ==============

The shields load A and B more and A_N and B_N less than before, because A and
B now lie next to the VSS shield. Coupling to a supply is the same in every
cycle.

The guard deck measures the nearest diffusions of the two rails' precharged
nodes as X and X_N in the PMOS band, 2.680 um apart, in the run named in
section 12.

The pins land on these Metal1 and Metal2 track crossings, as the pin access
check of the build reports them.

======  ===========  ===========
pin     x (um)       y (um)
======  ===========  ===========
A       7.44         2.31
A_N     5.04         2.31
B       6.48         2.31
B_N     2.16         2.31
CLK     4.56         1.89
Y       0.72         4.41
Y_N     8.40         4.41
======  ===========  ===========

5. cmos2ddpl_1
==============

cmos2ddpl_1 turns a CMOS signal A into a DDPL rail pair. While CLK is high
both rails are precharged high. After CLK falls, the rail that carries the
value of A falls at once and the other one falls a time delta later, when the
delayed clock CLK_D falls. Its ports are listed below.

======  =========  ==================================================
port    direction  function
======  =========  ==================================================
A       input      CMOS data, held steady while CLK is low
CLK     input      clock, high for precharge
Y       output     CLK | (!A & CLK_D), falls early when A is 1
Y_N     output     CLK | (A & CLK_D), falls early when A is 0
VDD     supply     1.20 V
VSS     supply     ground
======  =========  ==================================================

An input stage of two inverters makes A_B (!A) and A_T (A). A delay line
makes CLK_D from CLK. Each rail has a driver of the same structure, an
AND-OR-invert stage with a PMOS header gated by CLK, an NMOS precharge device
gated by CLK and an output inverter sized like the DDPL gates'. Its internal
node X = !(CLK | (A_B & CLK_D)) drives Y, and X_N drives Y_N from A_T.

The delay line is a chain of identical stages, each two inverters of two
stacked minimum-length devices (sg13_lv_pmos 0.5 um, sg13_lv_nmos 0.3 um, both
0.13 um long), and ends in a trim of unit loads on its output CLK_D. A unit is
a gate pair of the delay inverter's own input sizes, an sg13_lv_nmos of
0.3 um with its source and drain on VSS and an sg13_lv_pmos of 0.5 um with
its source and drain on VDD, so the trim switches with the line in every
cycle. The stage is written once in ``cells/cmos2ddpl_stage.spice``, the unit
in ``cells/cmos2ddpl_trim.spice`` and the rest of the converter in
``cells/cmos2ddpl_1.core.spice``. The stage count and the trim (0 to 12) in
``cells/cmos2ddpl_1.toml`` are read both by
``python3 -m updrail.circuits.delayline``, which writes the converter's
schematic, and by the drawer, so the schematic and the layout follow one pair
of parameters and neither is derived from the other. The library is set to
3 stages and trim 8. The same command writes the converter's node list from
``cells/cmos2ddpl_1.core.nodes.toml``, adding each stage output of the delay
line but the last (``XDL.D1``, ``XDL.D2`` at 3 stages) to CLK_D as delay
nodes, so the list follows the stage count.

5.1 Layout
----------

The drawer places, from left to right, the output inverter of Y, the driver
of Y, the input stage, the mirrored driver of Y_N, the output inverter of Y_N
and the inverters of the delay line with the trim units. With 3 stages and
trim 8 the cell is 52 sites (24.96 um) wide. Trims 1 to 6 fit beside the
inner tap columns at no cost in width, and each further unit adds about one
site. ``make trim-study`` (report ``doc/trim.txt``) draws the converter with
3 stages at every trim from 0 (49 sites) to 12 (57 sites), and every drawing
passes signoff's drc, abutment, lvs, lef and original checks, the pin access
check and the guard deck.
No Metal1 other than a column's own islands lies within 0.33 um of a column
between the device bands, and every link in the channel that crosses a column
is carried over it in Metal2. The nets that run along the cell are carried in
Metal2 as listed below.

=======  =======================  ============================================
net      Metal2 height            reaches
=======  =======================  ============================================
CLK      3.99 um, over the PMOS   both drivers' header and precharge gates and
                                  the first delay inverter
CLK_D    0.63 um, over the NMOS   the last delay inverter and both drivers'
                                  delayed-clock gates
X, X_N   2.31 um, in the channel  the NMOS and PMOS drains of each driver,
                                  across its data gate
A_B      2.96 um, at the pad row  the input stage's second inverter
=======  =======================  ============================================

The pins A and CLK are landings on the upper channel track (2.31 um), and Y
and Y_N on the top track (4.41 um). The Metal2 column of A lies between the
CLK bar above and the CLK_D bar below, so a router reaches A through a stacked
via from Metal3. The columns of CLK, Y and Y_N are open upwards.

The cell passes signoff's drc, abutment, lvs, pex, lef, original and rebuilt
checks in the run named in section 12. The guard deck measures the nearest
diffusions of the two rails' precharged nodes as X and X_N, 5.890 um apart,
because the input stage lies between the two drivers. ``tests/test_converters.py`` checks the
channel's clearance of the inner columns for 2, 5 and 10 stages and the
devices of every trim.

5.2 Delta and its setting
-------------------------

The delta study (``make delta-study``, report ``doc/delta.txt``) draws the
converter for 2 to 4 stages at every trim, extracts each drawing with
``signoff extract`` and simulates the extracted netlist with 5 fF on each rail
at tt 1.20 V (-40, 25 and 125 C) and ss 1.08 V (-40 and 125 C). It estimates
t_crit at ss from chains of extracted gates with 2 fF of wire on each rail,
for adder2's deepest path (ddpl_xor2_1 and four ddpl_nand2_1) and for
adder2_core's (ddpl_xor2_1 and two ddpl_nand2_1, loaded as in the block). The
figures below come from its run on the tree committed as 09539cf, which took
16.3 CPU minutes for 200 ngspice runs after drawing and extracting 39
settings.

==============================  ============  ============
figure at ss                    -40 C         125 C
==============================  ============  ============
t_crit, adder2's path           988 ps        947 ps
t_crit, adder2_core's path      664 ps        641 ps
delta, 3 stages, trim 0         991 ps        986 ps
delta, 3 stages, trim 8         1235 ps       1217 ps
delta, 3 stages, trim 12        1337 ps       1312 ps
delta, 4 stages, trim 0         1284 ps       1281 ps
margin, 3 stages, trim 8        20.0 %        22.2 %
least and largest trim step     25 / 43 ps    23 / 40 ps
==============================  ============  ============

One trim unit changes delta by 23 to 43 ps at ss, within the 66 ps and
64 ps that 10 % of adder2_core's t_crit allows, and the full trim adds 325 to
346 ps, more than the 294 to 297 ps of one stacked stage, so every delta
between two stage counts can be set. The steps are uneven because each group
of units adds its own Metal2 drop. The least setting whose margin over
adder2's path is at least 20 % of delta at ss at both temperatures is 3
stages and trim 8, and the parameter file holds it. adder2's deepest path
sets delta until adder2 exists, so adder2_core runs with a margin of about
46 % of delta over its own path. A unit test compares the parameter file
with the report's choice.

The study checks one figure against a second simulation. One stage of the
schematic, measured on its own at tt, 1.20 V and 25 C while driving a second
stage, takes 165 ps. The step from 3 to 4 stages at trim 0 is 179 ps at tt
25 C in the table, and the difference is the drawn wiring of the stage.

5.3 Timing model and input window
---------------------------------

The converter's Liberty gives Y and Y_N the function CLK, with one falling
arc from CLK under A and one under !A for each rail, and a rising arc for
precharge. The rail that A selects falls with CLK and the other one with
CLK_D. The Liberty writer refuses a converter whose fall of Y under A is not
shorter than under !A at every grid point, or whose fall of Y_N under !A is
not the shorter one, so a swapped delay path cannot be written as a model.

A must hold still in a window around the falling edge of CLK, which the
Liberty states as non_seq_setup_falling and non_seq_hold_falling arcs from
CLK to A. The setup is the latest change of A before the edge that still lets
the new value's rail fall first. The hold is the earliest change after the
edge that leaves the late rail of the held value no earlier than its nominal
time less 10 % of delta. Both are found by a bisection of ten ngspice runs on
the extracted converter with 0.0966 ns edges and 4 fF on each rail. The
figures below are read from the Liberty committed with commit 26138e7, the
converter at 3 stages and trim 8, the delays at 0.0966 ns and 0.004 pF.

The setup bounds only the order of the rails. A negative setup means that
the rail of A's new value still falls first when A changes after the edge,
not that it falls on time. Near the setup, the selected rail falls well
after its CLK arc, which shortens the rails' separation by as much, so the
arcs and delta hold only for an A that settles some time before the falling
edge. That time is not characterised, and the decode bench's window cases
judge the order and the late rail but not the early rail's time.

=============================  ===============  =================
figure                         typ_1p20V_25C    slow_1p08V_125C
=============================  ===============  =================
CLK to the selected rail       146.1 ps         219.3 ps
CLK to the other rail          896.5 ps         1453.2 ps
CLK to either rail, rising     117.9 to 118.8   169.1 to 170.8
                               ps               ps
setup, A rising / falling      -2 / -64 ps      -8 / -99 ps
hold, A rising / falling       623 / 567 ps     1029 / 939 ps
=============================  ===============  =================

The difference of the two falling arcs, 750 ps and 1234 ps, is delta under
these loads.

6. Timing, energy and leakage
=============================

inv_2, ddpl_nand2_1, ddpl_xor2_1 and cmos2ddpl_1 are characterised at
typ_1p20V_25C and slow_1p08V_125C by ``updrail.sim.characterise`` on the netlists that
``signoff extract`` writes. Each arc is run in ngspice at every point of a 5 x 5 grid of input
transitions (0.0186 to 1.263 ns, 20 % to 80 % of a straight ramp) and loads
(0.001 to 0.06 pF), one thread per run and eight runs at a time. A DDPL cell
is precharged before every run. Its data arcs are falling arcs, each with one
full state of the other inputs as its condition, and CLK carries a rising arc
for precharge and a falling arc with all inputs low. Pin capacitance is charge
over swing, and leakage is the static power of every source in three input
states. ``updrail.models.liberty`` writes one library per corner to ``lib/`` and
``updrail.models.verilog`` writes the models to ``verilog/`` from the typical
library, with the delays at 0.0966 ns and 0.004 pF. signoff's logic, liberty
and arcs checks pass on the four cells at both corners in the run named in
section 12. ddpl_dff_1 is characterised in the same run of
``updrail.sim.characterise`` by its own decks (section 13.2). Each library states the supply in voltage_map groups, and every
cell, tap_1 included, has pg_pin groups for VDD (primary_power) and VSS
(primary_ground), to which every signal pin is related. signoff notes the converter's window arcs as not simulated, and
the decode bench of section 7 judges them.

The cells are set beside the kit's cells of the same function below, at input
transition 0.0966 ns and load 0.0234 pF, a point of the library's grid. The
kit's tables of sg13g2_inv_2 carry their own load index, which does not hold
0.0234 pF, so its figures are interpolated linearly between the neighbouring
entries. The figures come from ``python3 -m updrail.studies.kit_comparison`` on
the Liberty committed with commit f3fc247 (report ``doc/kit_comparison.txt``). A DDPL cell's delay and slew
are those of its falling data arc. Its energy per cycle is each rail's
precharge by CLK plus the mean of the rail's data discharges, without the
load's CV^2, and the kit cell's is the rise plus fall energy of input A.

=================  ==========  ==========  =========  ==========  ==========
cell               delay (ps)  slew (ps)   C_A (fF)   E (fJ)      leak (pW)
=================  ==========  ==========  =========  ==========  ==========
typ_1p20V_25C
inv_2              79.9        53.7        6.67       6.34        116.0
sg13g2_inv_2       77.0        60.3        5.67       5.58        126.0
ddpl_nand2_1       175.0       87.9        1.46       40.85       196.9
sg13g2_nand2_1     147.6       129.1       2.89       4.41        81.2
ddpl_xor2_1        224.1       97.0        4.40       49.96       218.3
sg13g2_xor2_1      210.5       148.6       5.75       15.59       184.8
slow_1p08V_125C
inv_2              104.5       76.1        6.48       5.41        606.8
sg13g2_inv_2       105.4       84.9        5.34       4.53        612.9
ddpl_nand2_1       262.8       144.2       1.43       33.90       1226.2
sg13g2_nand2_1     208.1       197.1       2.72       3.70        316.2
ddpl_xor2_1        344.0       157.9       4.35       41.35       1518.9
sg13g2_xor2_1      314.9       233.8       5.31       12.54       861.6
=================  ==========  ==========  =========  ==========  ==========

A DDPL gate precharges and discharges both output rails in every cycle,
whatever the data, so its energy per cycle is 9 times (ddpl_nand2_1) and 3
times (ddpl_xor2_1) that of the kit's single-rail cell at both corners.
The kit's delays and slews are the mean of its rising and falling edges, and
sg13g2_xor2_1's arc is the one with B low.

signoff re-simulates the delays, slews, capacitances, leakage and the CLK
pin's energy, but not the energy of the data arcs. The energy per cycle is
therefore checked against a second simulation in ``tests/test_characterise.py``:
ddpl_nand2_1's schematic is characterised at one grid point and the composed
energy, 36.2 fJ, is compared with one whole precharge and evaluation cycle in
ngspice, 33.2 fJ, which must agree within 25 %. The whole cycle also holds the
input rails that fall without moving an output, which no arc carries.

7. Decode bench
===============

The decode bench (signoff bench ``decode``, ``python3 -m updrail.benches.decode``)
proves that the DDPL cells pass the order of discharge on as their truth
tables say. Two extracted cmos2ddpl_1 convert CMOS inputs A and B into rail
pairs, which drive the extracted ddpl_nand2_1 and ddpl_xor2_1 together, with
a 10 ns clock. Cycle 0 is not judged, and cycles 1 to 4 carry the vectors 00,
01, 10 and 11. Every rail's first fall through half swing is decoded, a
signal being 1 when its plain rail falls first. The decoded values of the
converters and of both gates are compared with the truth tables in
``cells/*.truth.toml``, which no generated view feeds, and an iverilog run of
the Verilog models on the same vectors is decoded and compared the same way. Two rails that fall within
one 10 ps time step count as a mismatch.

In a fifth cycle, further converters have A moved against the falling edge:
25 ps before the stated setup, 25 ps after the stated hold and halfway into
the hold, for A rising and for A falling, beside two converters with A held.
The first two must decode to the value that the window promises with the late
rail on time, and the third must make the late rail early. The bench prints
``mismatches``, which the specification's row decode holds at 0. It also
compares delta of one converter with the delta study and fails when the ratio
leaves 0.8 to 1.25.

The table below gives the results of the run named in section 12.

======================================  ===============  =================
figure                                  typ_1p20V_25C    slow_1p08V_125C
======================================  ===============  =================
mismatches                              0                0
late rail, A changed after the hold     -46 ps           -89 ps
late rail, A changed halfway into it    -394 ps          -649 ps
delta for A = 0, bench / study          787 / 777 ps     1291 / 1281 ps
======================================  ===============  =================

The late-rail figures are for A rising and are measured from the held
converter's late rail. The limit is 10 % of delta, 79 ps and 130 ps. signoff's
faults check plants the converter with its rails exchanged after the delay
line, in schematic and layout together, and the bench counts 16 mismatches
at both corners.

The bench also carries ddpl_dff_1's cases in a run of its own. A third
extracted cmos2ddpl_1 drives D and D_N from a CMOS sequence 0 0 0 1 1 1 0
1 0, in which each of the four transitions comes at least twice, into the
extracted flip-flop with 2 fF on Q and Q_N and 1 fF on QC. Cycle 0 writes
and is not judged (DR-15). In each later cycle, D is decoded, Q and Q_N are
decoded against D of the previous evaluation, and QC must lie within 10 %
of a rail at the stored value, over the whole cycle where the value stays
and from the CLK fall where it changes (DR-8). A wrong value, and two rails
within one time step, count as mismatches. In a run of these cases on the
netlist that ``signoff extract`` wrote from the drawing of ce61c39, every
cycle decoded with no mismatch at both corners, as the table below gives.

======================================  ===============  =================
figure                                  typ_1p20V_25C    slow_1p08V_125C
======================================  ===============  =================
mismatches                              0                0
CLK fall to the early rail of Q or Q_N  145 to 173 ps    218 to 267 ps
Q and Q_N apart                         697 to 747 ps    1141 to 1226 ps
CLK rise to QC's half swing             660 to 815 ps    1057 to 1322 ps
======================================  ===============  =================

A further run of its own judges the flip-flop's stated setup and hold of
D and D_N, read from the corner's Liberty, on eight flip-flops whose rails
come from ideal sources with 0.0966 ns edges. Each first writes the other
value, and in the tested cycle only the selecting rail moves. It falls 25 ps
before the stated setup (setup_ok), at 70 % of it (setup_short), or at the
stated setup with its rise 25 ps after the stated hold (hold_ok) or with a
low pulse 30 % shorter than setup and hold together (hold_short). In the
next cycle the value counts as stored when QC holds it at the CLK fall and
at the cycle's end, its rail of Q and Q_N falls first, and the rails keep
at least 90 % of the separation of the cycle ahead. The ok cases must store
the value and the short cases must not, or the case counts as a mismatch.
signoff does not simulate these constraints on this cell, so these cases
stand in for them (section 13.2). In runs of ``signoff sim signoff/updrail.toml
decode`` at each corner on the tree of commit f3fc247, every case gave its
expected result, as the table below gives with the separation kept as a
share of the cycle ahead's. A negative share is a wrong order.

=================  ==================  ==================
case               typ_1p20V_25C       slow_1p08V_125C
=================  ==================  ==================
setup_ok_D         stored, 1.070       stored, 1.073
setup_short_D      disturbed, 0.039    disturbed, 0.042
hold_ok_D          stored, 1.070       stored, 1.073
hold_short_D       disturbed, 0.039    disturbed, 0.042
setup_ok_D_N       stored, 0.935       stored, 0.932
setup_short_D_N    disturbed, -0.037   disturbed, -0.039
hold_ok_D_N        stored, 0.935       stored, 0.932
hold_short_D_N     disturbed, -0.037   disturbed, -0.039
=================  ==================  ==================

OpenSTA 3.1.0, the version on this machine, reads the window arcs but checks
them against the clock's source time instead of its falling edge. The test
``tests/test_sta.py`` therefore misses two of its three cases, a change of A
inside the hold and a window that is met, and lists them as misses of the
tool. Its third case, a late A, passes only because that OpenSTA reports a
setup violation at every arrival. The decode bench's window cases stand in.

8. Energy per cycle
===================

The energy benches ``energy_nand2`` and ``energy_xor2``
(``updrail.benches.energy``) show that the energy per cycle of a DDPL gate
does not depend on its data. Each drives the extracted gate from two extracted
cmos2ddpl_1 whose CMOS inputs change during precharge, through one sequence
of 17 cycles that holds each of the 16 ordered input transitions exactly
once after one unjudged first cycle. The energy of a cycle is VDD times the
integral of the gate's own supply current over the whole precharge and
evaluation, so the converters and the load inverters have supplies of their
own. The balanced load is one inv_2 on each output rail, and the unbalanced
one three inv_2 on one rail and one on the other, run in both orders, the
worse of which is reported. NED is (max E - min E) / max E and NSD the
standard deviation over the mean, as the DDPL paper defines them (An
efficient low power DPA resistant Delay-based Dual-Rail Pre-charge logic,
Simulation Results). Every cycle's output order is decoded against the
truth table, and a mismatch fails the bench. The period is 4.9 ns, the
shortest at which each phase holds its slow-corner events with 30 % to spare.

The figures below come from the CI run named in section 12, with the converter at 3 stages and trim 8. The unbalanced rows give the worse of the two orders.

==================  ==========  =========  =========  ========  ========
gate, corner        load        mean E     max - min  NED (%)   NSD (%)
                                (fJ)       (fJ)
==================  ==========  =========  =========  ========  ========
ddpl_nand2_1 typ    balanced    52.886     0.094      0.178     0.067
ddpl_nand2_1 typ    unbalanced  72.577     0.123      0.169     0.059
ddpl_nand2_1 slow   balanced    42.495     0.071      0.168     0.064
ddpl_nand2_1 slow   unbalanced  57.887     0.088      0.151     0.058
ddpl_xor2_1 typ     balanced    59.652     0.048      0.080     0.025
ddpl_xor2_1 typ     unbalanced  79.336     0.068      0.086     0.027
ddpl_xor2_1 slow    balanced    47.853     0.040      0.083     0.027
ddpl_xor2_1 slow    unbalanced  63.243     0.050      0.079     0.027
==================  ==========  =========  =========  ========  ========

Every figure meets the specification's rows (NED at most 3 %, NSD at most
1 %) and the stretch rows (1 % and 0.3 %). The kit's sg13g2_nand2_1 and
sg13g2_xor2_1 run in the same bench over the same transitions with CMOS
inputs and one sg13g2_inv_1 load. Note that a static gate returns charge to
VDD on some edges, so a cycle's energy can be negative and its NED above
100 %. In the benches' runs on commit ef3a944, at typ the kit's nand2 had a mean of 1.865 fJ with NED 119.0 % and NSD
223.8 %, and its xor2 a mean of 4.791 fJ with NED 119.6 % and NSD 124.3 %.
The converter's input stage switches only when A changes, so the converter
leaks its input's Hamming distance (NED 8.2 to 10.1 % and NSD 3.6 to 4.1 %
over both benches and corners).

The benches write the gate's raw supply current, and
``updrail.benches.energy_check`` recomputes every energy, NED and NSD from
it with numpy's trapezoid rule. In the runs on commit ef3a944 ngspice's
integration and the recomputation differed by at most 8.6e-4 of the largest
cycle charge (on the kit's nand2), and the bench fails beyond 2e-3. At one transition, ``tests/test_energy.py``
compares the energy with a hand figure, C V^2 summed over the output rails
with their loads, X and X_N and the pull-up networks' inner nodes, from the
capacitances of the extracted netlist. In those runs the bench's energy was 1.21 to
1.23 times the hand figure, within the test's band of 0.9 to 1.6, which refuses
both twice and half the energy. The rest is the input devices' channel charge
and short-circuit current. The benches took 4.2 and 4.5 CPU-minutes
(energy_nand2) and 4.3 and 4.7 CPU-minutes (energy_xor2) of ngspice at typ
and slow in that run.

9. Pin coupling
===============

Capacitance between two pins of a DDPL cell that carry different signals is
charged only in the cycles in which the two signals differ, so it adds a
data-dependent energy that no routing rule can remove. Every DDPL cell holds
it to 0.2 fF per pair, which leaves 0.8 fF of the block's 1 fF per pair for
the wires. The bench ``pin_coupling`` (``updrail.benches.pin_coupling``) reads
the netlist that ``signoff extract`` writes for each DDPL cell, sums the
capacitors between every pair of pins of different signals (inputs of
different signals, and every input against every output) and prints each
cell's worst pair. The project row ``pin_coupling`` bounds the worst of all.
Coupling to CLK and the supplies is the same in every cycle and is not
judged.

The worst pairs in the run named in section 12 are given below.

=============  =================  ============
cell           worst pair         coupling (fF)
=============  =================  ============
cmos2ddpl_1    none (A-Y, A-Y_N)  0
ddpl_nand2_1   A-B                0.136
ddpl_xor2_1    A_N-B_N            0.138
=============  =================  ============

ddpl_dff_1 joined the bench after that run. In the netlist that
``signoff extract`` wrote at commit 2c47410, it has no capacitor between
any pair that the bench judges.

The bench's figure is compared with a hand figure in
``tests/test_pin_coupling.py``. Two parallel Metal2 bars, 3.84 um long and
0.21 um apart, are drawn on a cell of the row and extracted by
``signoff extract``. The kit's Magic extraction file gives Metal2 a sidewall
coupling of 40.981 aF/um over (s - 0.033 um), so the hand figure is
0.889 fF against 0.874 fF extracted, and the test fails outside a factor of
1.5 either way.

10. Demonstrator block adder2_core
==================================

adder2_core is the combinational core of the demonstrator, built from the
group 1 cells alone. Four cmos2ddpl_1 convert the CMOS inputs a0, a1, b0 and
b1. One ddpl_xor2_1 forms s0 and the AND rail of one ddpl_nand2_1 forms c1.
Two ddpl_xor2_1 form p1 and s1, and three ddpl_nand2_1 form
c2 = NAND(NAND(a1, b1), NAND(p1, c1)). An inv_2 drives each of the six
output ports (s0, s1, c2 and their complements) from its rail, so the ports
show the order of discharge as the order of rising edges. The clock enters
one inv_2, which drives three leaf inv_2, and each leaf feeds at most four
of the eleven clocked cells.

The block is described once in ``cells/adder2_core.toml``, from which
``updrail.block.netlist`` writes the structural Verilog
``verilog/adder2_core.v`` and the SPICE netlist ``cells/adder2_core.spice``.
signoff's rebuilt check compares both with the ones just built.

``flow/adder2_core.tcl`` places and routes the block in OpenROAD. It reads
the kit's technology LEF, the project's LEF and typical Liberty, floorplans
on updrail_site, makes the Metal1 and Metal2 tracks of the template and the
Metal3 to Metal5 tracks at the technology LEF's pitches, and ends every row
with tap_1. The supply grid holds the Metal1 followpins and straps on Metal4
(1.0 um wide, 19.20 um pitch) and Metal5 (1.0 um wide, 10.08 um pitch) only,
because straps on Metal2 or Metal3 leave the converter no legal place. Every
empty site is filled with tap_1, because gaps of one or two sites between
ringed cells break the kit's Activ, pSD and NWell spacing rules, and the
supply nets are connected again after the fill. Each of the 22 DDPL rails
gets a non-default rule of twice the technology LEF's spacing on Metal2 to
Metal5, and signals are routed on Metal2 to Metal5. The script inserts no
cell. Before it writes the database it compares the routed netlist, taps and
fill aside, with the description and fails on any difference.
``updrail.block.stream`` then streams the GDS from the routed DEF and the
cells' GDS with every port labelled on metal in the top cell.

The results of ``make block`` at commit 26138e7, with the converter at 3
stages and trim 8, are given below.

===================================  ========================================
figure                               value
===================================  ========================================
cells                                4 cmos2ddpl_1, 3 ddpl_xor2_1,
                                     4 ddpl_nand2_1, 10 inv_2, 319 tap_1
                                     (10 row ends and 309 fill)
die                                  76.17 um by 40.04 um
core                                 66.24 um by 25.20 um, 5 rows
utilisation without fill             53.8 %
wire length                          915 um (Metal2 273, Metal3 380,
                                     Metal4 260)
vias                                 224
detailed-route violations            0
antenna violations (check_antennas)  0 nets
route time                           52.7 s wall on 2 threads
place, route and stream stage        54.7 s wall
===================================  ========================================

The antenna count is the project's own figure. signoff's routed check does
not judge antennas for a cell library, and check_antennas reads the antenna
areas of the cells' LEF. The routed block passes signoff's routed check,
which finds every row cell used as now drawn, no violation in the kit's
KLayout DRC deck and 344 devices matched in LVS, in the run named in
section 12.

10.1 Block bench
----------------

The signoff bench ``block`` (``updrail.benches.block``) simulates the
netlist that ``signoff extract`` writes from the routed GDS, wires included,
at both corners. The CMOS inputs change a quarter period into precharge. The
16 operand pairs are split over four ngspice runs by a fixed partition, run
r holding the four pairs with (a + b) mod 4 = r, and each run starts with one
unjudged cycle. At each output port pair the port that rises first through
half swing shows the rail that fell first, and the decoded (s0, s1, c2) of
every cycle is compared with the arithmetic sum and with an iverilog run of
the block's structural Verilog over the cells' models. Two ports that rise
within one 10 ps step, a port that never rises and a port that rises before
CLK falls count as mismatches. The bench prints ``mismatches``, which the
specification's row block_decode holds at 0.

The period is 6.3 ns with a 50 % duty cycle, the shortest at which each phase
holds its events with 30 % to spare at the slow corner. At a 20 ns period the
slow corner's rails were back high 0.54 ns and every converter's delayed
clock 1.73 ns after CLK rose, and the latest late port crossed half swing
2.40 ns after CLK fell, so 1.3 x 2.40 ns gives 3.12 ns per phase. The
results of the CI run named in section 12 are given below.

===========================  ===============  =================
figure                       typ_1p20V_25C    slow_1p08V_125C
===========================  ===============  =================
mismatches                   0                0
precharge events (ns)        1.145            1.803
evaluation events (ns)       1.447            2.337
spare of the later phase     117.7 %          34.8 %
ngspice CPU (min)            3.45             3.58
wall time (min)              1.72             1.73
===========================  ===============  =================

The CPU figures count all 20 cycles of the four runs, the four unjudged ones
included.

10.2 Guard deck on the block
----------------------------

The guard deck also runs on the routed block's GDS, with the instance names
and placements of its DEF. GR.1, GR.2 and GR.3 are judged on the merged block
around each instance, so ring segments that abutted cells share are judged
once, and RS.1 on every instance with a node list, its nodes named under the
instance (for example xor_s0/X). KO.1 is judged on the cells only, because
routed Metal2 may cross a rail. The block's counts join the figures of the
cells. In the run named above the deck counts no ring fault and no tap gap
on any of the 340 instances, and the least rail-node spacing is 2.170 um, at
each of the four ddpl_nand2_1 instances.

10.3 Rail coupling in the block
-------------------------------

The signoff bench ``rail_coupling`` (``updrail.benches.rail_coupling``) reads
the extracted block and prints the largest coupling between rails of two
different DDPL signals, the part of it that lies between the pins of one
cell, read from the cell's own extracted netlist, and the next pairs. The
project row adder2_core_coupling bounds the largest at 1 fF. In the run named
above it misses, as the table below gives.

=================  ============  ==================  =================
pair               total (fF)    inside one cell     wires and between
                                 (fF)                cells (fF)
=================  ============  ==================  =================
d_a1_n / d_b1_n    1.225         0.153               1.072
d_c1_n / d_p1_n    1.013         0.153               0.860
d_a0_n / d_b0      0.909         0.137               0.771
d_a1_n / d_b1      0.864         0.137               0.727
=================  ============  ==================  =================

Every DDPL rail is routed with twice the technology LEF's spacing, as the
architecture sets it, and two pairs stay above 1 fF. In trials on an earlier
placement, four times the spacing on Metal2 to Metal5 brought the worst pair
from 1.174 fF to 0.722 fF at about four times the route time. That rule is
not adopted, and the miss stands on the pending list.

The bench's figure is compared with a hand figure in
``tests/test_rail_coupling.py``. The test reads the routed DEF with net names,
takes the pair of rails of two signals whose largest facing run holds the
most coupling and at least 90 % of the pair's total, and computes the kit's
Magic sidewall coupling of every facing run. It extracts the block on its own
and fails when the extracted coupling of that pair lies outside a factor of
1.25 of the hand figure.

10.4 Timing margin
------------------

The signoff bench ``block_margin`` (``updrail.benches.block_margin``)
measures the condition of section 2 of the architecture directly on the
extracted block. In every judged cycle it takes each rail's first fall
through half swing, calls the earlier rail of each dual-rail signal early and
the other late, and prints the first late crossing less the last early one
over all eleven signals. Its vectors hold the block's longest and shortest
paths: 7 and 13 (a1a0 b1b0 = 11 01 and 01 11), where g2 waits for both p1 and
c1 and c2 comes three gates on, and 0 and 15, which make every converter
rail the late rail once. They run in two ngspice runs, each with one
unjudged cycle, at the block bench's 6.3 ns period. The specification's row
block_margin requires a positive margin at tt and ss, each at -40 C and
125 C. The figures below come from the CI run named in section 12, with the
converter at 3 stages and trim 8.

=========  =========  ===========  ==============  ================
corner     temp       margin (ps)  t_crit (ps)     ngspice CPU (min)
=========  =========  ===========  ==============  ================
tt         -40 C      302.3        427.4           1.05
tt         125 C      337.4        437.1           0.92
ss         -40 C      518.4        725.1           1.24
ss         125 C      526.8        698.7           1.13
=========  =========  ===========  ==============  ================

The least margin is set in every case by vector 7, with the first late
crossing on d_b0_n and the last early one on d_c2. The bench's t_crit, the
last early crossing less the latest converter early rail, is about 60 ps
above the delta study's estimate of section 5.2, because the block carries
its own loads and wires.

signoff's faults check plants ``delta_below_tcrit``, which sets the converter
to 2 stages and trim 1 and rebuilds the converter, the block and their
extractions in its copy (``make converter-block``). ``make margin-study``
rebuilt the block at settings on both sides of the crossing and gave these
margins at ss.

==============  ===========  ===========
stages, trim    -40 C (ps)   125 C (ps)
==============  ===========  ===========
1, 11           -8.0         -6.2
1, 12           10.3         9.4
2, 0            -38.9        -17.4
2, 1            -4.0         16.0
2, 2            24.2         42.9
==============  ===========  ===========

2 stages and trim 1 is the largest delta whose margin at ss is negative, and
one trim unit more makes it positive, so the fault lies within one unit of
t_crit. It fails only at -40 C, the case that a delay line sized at the hot
corner would miss, and block_margin catches it.

11. Critical charge
===================

The bench ``qcrit`` (``updrail.benches.qcrit``) finds how much charge upsets
each precharged and delay node of cmos2ddpl_1, ddpl_nand2_1 and ddpl_xor2_1,
as their node lists name them. It runs on the extracted cells at both
corners. Each gate is fed by two extracted cmos2ddpl_1 whose CMOS inputs are
held at one input vector, and each output rail drives one inv_2. A run starts
from the operating point with CLK high, and CLK falls after 0.5 ns. Every
listed node is struck at every input vector by a double-exponential current
of 5 ps rise and 50 ps fall, which drives the node away from the level it
holds at the strike time in an unstruck run of the same vector (charge into
a low node, out of a high one).

The strike time follows the node. A precharged node is struck 20 ps after
every early rail of the cell, at its inputs and its output, has fallen below
10 % of VDD, and a delay node as soon as CLK has fallen below 10 % of VDD.
Both wait until the node lies within 10 % of VDD of a rail, so no node is
struck while its own edge is still moving. Note that a late-side node then
floats, while an early-side node has already switched and is held by the
network that switched it.

A strike is an upset when either output rail of the struck cell never falls,
when the late rail falls first, or when the late rail's first crossing of
half swing, glitches included, comes earlier than its unstruck crossing less
10 % of delta, the two rails' separation in the unstruck run. The least
upsetting charge of a case is found by a strike at Qmax = 40 fC and seven
halvings of the bracket, which resolves it to 0.3125 fC. A case that 40 fC
does not upset is printed as "no upset up to 40 fC" and is never counted as a
charge. Each node keeps the least charge over its input vectors, with the
vector that gave it, and the figure ``qcrit.least_fc`` is the least over every
node, which the specification's row holds at 10 fC or more. The charge that
each strike delivered is integrated from the current of a probe source in
series, and a run fails when it differs from the requested charge by more
than 2 %.

The table below gives the least charge of every node in the CI run named in
section 12, with the converter at 3 stages and trim 8. RS.1 is the spacing of the cell's two rails'
precharged diffusions that the guard deck reports. The vector is that of the
least charge at ss.

==============  =======  ==========  ==========  ==========  =========  ========
cell            node     kind        typ (fC)    slow (fC)   vector     RS.1
                                                                        (um)
==============  =======  ==========  ==========  ==========  =========  ========
cmos2ddpl_1     X        precharged  16.875      12.188      A=0        5.890
cmos2ddpl_1     Y        precharged  22.188      15.000      A=0        5.890
cmos2ddpl_1     X_N      precharged  16.875      12.500      A=1        5.890
cmos2ddpl_1     Y_N      precharged  21.875      15.000      A=1        5.890
cmos2ddpl_1     CLK_D    delay       20.000      19.062      A=0        -
cmos2ddpl_1     XDL.D1   delay       5.000       4.375       A=0        -
cmos2ddpl_1     XDL.D2   delay       10.312      8.750       A=0        -
ddpl_nand2_1    X        precharged  4.062       3.750       A=1 B=1    2.170
ddpl_nand2_1    Y        precharged  24.688      16.875      A=1 B=1    2.170
ddpl_nand2_1    X_N      precharged  3.750       3.438       A=0 B=0    2.170
ddpl_nand2_1    Y_N      precharged  25.312      17.188      A=0 B=0    2.170
ddpl_xor2_1     X        precharged  4.688       4.375       A=0 B=0    2.680
ddpl_xor2_1     Y        precharged  26.250      17.812      A=1 B=1    2.680
ddpl_xor2_1     X_N      precharged  5.000       4.375       A=0 B=1    2.680
ddpl_xor2_1     Y_N      precharged  26.250      17.812      A=0 B=1    2.680
==============  =======  ==========  ==========  ==========  =========  ========

The least charge is 3.438 fC at ss and 3.750 fC at tt, both on X_N of
ddpl_nand2_1, so the row misses and stands on the pending list. Every
floating X and X_N of the two gates misses 10 fC at both corners, and so does
the converter's first delay-line output XDL.D1 (and XDL.D2 at ss). A strike
on a delay-line node advances CLK_D and with it the late rail, while the
converter's own order survives, so only the late-rail rule catches it. The
converter's X and X_N are held low through their series NMOS pair until CLK_D
falls, which is why they withstand 12 fC or more, and the output rails, held
by their inverters, withstand 15 fC or more. In every vector the early-side
nodes have already switched at the strike time, and none of them was upset
by 40 fC.

The bench holds each floating X against the hand figure C x VDD / 2, with C
read from the step that a 0.25 fC strike leaves on the node in the same
bench. A node that pulls the step back from its peak by a fifth or more is
held, not floating, and gets no hand figure (the converter's X and X_N). The
bench fails when a ratio lies outside 0.5 to 2. In the run above C was
4.25 to 5.29 fF and the ratio 1.355 to 1.592 at typ and 1.378 to 1.592 at
slow. The bench's charge lies 1.36 to 1.59 times above C x VDD / 2, and that
difference was not analysed further. The capacitances of the
extracted ddpl_nand2_1 summed as in the energy bench's hand figure give
5.76 fF on X and 5.27 fF on X_N, against 5.00 and 4.25 fF measured, because
the zero-bias junction and full gate capacitance overstate the node at 0 V.

The bench made 248 ngspice runs at each corner for its 46 cases (15 nodes at
every vector), of which the 20 cases that 40 fC did not upset took one run
each. Its CPU time in that run is given in section 12.

The limits of this bench are these. It judges only the struck cell's own
output rails. The MID node inside each delay stage and the converter's input
stage (A_B, A_T) are not on the node list and are not struck, although a
strike on them can also advance a rail. The cell's early inputs arrive at
their converter's time, not delayed to the block's t_crit, so a late rail is
judged against its own unstruck time, which is listed on the pending list.

11.1 Hardening study
--------------------

No keeper is used in a DDPL gate, so a stiffer X can only come from added
capacitance. ``make hardening-study`` (``updrail.studies.hardening``) adds
a capacitor from X and from X_N to VSS in the extracted ddpl_nand2_1 and
runs the qcrit bench on both nodes at ss, 1.08 V and 125 C for 0 to 24 fF
per node. It also measures the late rail's delay, runs the energy bench at a
10 ns period, and estimates the area of the capacitance drawn as an
sg13_lv_pmos gate on the node with its source, drain and bulk on VDD. The
figures below come from the run that wrote ``doc/hardening.txt`` in commit
edb4242.

The least charge of each node against the added capacitance is given below.

=========  ==========  ==========  ================
C per      X (fC)      X_N (fC)    late rail
node (fF)                          delay (ps)
=========  ==========  ==========  ================
0          3.750       3.438       217
4          5.938       4.688       307
8          7.500       5.000       391
12         7.812       5.000       472
16         7.500       5.000       550
20         7.188       5.312       627
24         7.188       5.312       702
=========  ==========  ==========  ================

No capacitance up to 24 fF brings either node to 10 fC. Without added
capacitance a strike flips X through its output inverter's threshold. From
4 fF on, the least upsetting charge lifts X only part of the way, and the
late rail then falls more than 10 % of delta early when its late input
arrives, because the pull-up starts from the lifted level. The capacitance
slows the late rail in proportion, so the charge that such an advance needs
levels off near 7.5 fC on X and 5 fC on X_N, whose pull-up has two PMOS in
series. The node capacitance that the bench reads with its 0.25 fC strike
grows by the added value (X from 5.04 to 29.30 fF), so the capacitors are on
the nodes. The earlier estimate that 11 fF on X reaches 10.2 fC counted only
a flip.

The cost at 24 fF per node, the largest value tried, is given below against
the gate without added capacitance.

=====================================  ==========  ==========
figure                                 0 fF        24 fF
=====================================  ==========  ==========
late rail delay, 125 C (ps)            217         702
late rail delay, -40 C (ps)            224         762
energy per cycle, balanced (fJ)        42.51       97.84
NED / NSD, balanced (%)                0.174 /     0.085 /
                                       0.069       0.034
NED / NSD, unbalanced (%)              0.156 /     0.073 /
                                       0.061       0.030
cell area (um2), lower bound           33.87       55.64
=====================================  ==========  ==========

The capacitance is charged once in every cycle whatever the data, so NED and
NSD fall while the energy grows by about 2.3 fJ per fF on each node. The
PMOS gate capacitor gives 11.40 fF/um2 over 0 to VDD / 2, so 24 fF takes
2.11 um2 of gate per node, at least 9 more sites with one gate 1 um wide on
each node (contacts and spacing not counted).

The hardened sizing does not fit the demonstrator's delta. Each gate of a
path is slowed by about 0.5 ns, so adder2's five-gate t_crit would grow from
0.99 ns to about 3.7 ns at -40 C, against a delta of 1.24 ns at 3 stages and
trim 8, and no setting of the delta study reaches the 4.6 ns that 20 % of
margin would then need. The 10 ns evaluation phase of the 20 ns period
would still hold the converter's delay, delta and the hardened t_crit
(5.1 ns at most). Note that a longer delta also widens the 10 % of delta by
which a late rail may advance, so the levers left for a later design change
are a stronger pull-up, a longer delta, and the advance rule itself. None of
them was tried here.

The qcrit bench's hand check compares the least charge with C x VDD / 2, the
charge of a flip. On the hardened nodes the least charge comes from an
advance and lies below half of it from 16 fF on, so the bench refuses those
runs. That check must tell a flip from an advance before a hardened sizing
is adopted, which stands with DR-12 on the pending list.

12. Continuous integration time
===============================

The CPU time of each stage is kept against the budget in CPU-minutes. The
figures below come from ``make test`` in a clean clone of commit 44c2a87,
run by ``.ci/run`` with an empty HOME on an 8-core machine, as printed by its
stage lines. CPU time is user plus system time of the stage and its children.

==============================  ============  ===========  ===================
stage                           wall (s)      CPU (s)      budget (CPU-min)
==============================  ============  ===========  ===================
install and unit tests          185.3         238.3        5
cell generation, LEF, pin       18.5          18.4         15
access and guard deck
extraction and                  771.3         5760.6       60
characterisation
block place, route and stream   55.2          93.7         10
signoff checks of cells and     1369.0        6570.4       45 + 180 + 30
block, with the benches at
both corners and five faults
==============================  ============  ===========  ===================

Extraction and characterisation take 96.0 CPU-minutes against their budget
of 60. The characteriser's ngspice runs took 95.6 CPU-minutes, of which
ddpl_dff_1's grid, window searches and leakage are about 58, set against
the 37.4 CPU-minutes of the four other cells in the run of commit 340072a.
The miss stands on ``signoff/pending``. Every other stage is within its
budget.

signoff runs the benches and the faults inside its own run, partly side by
side, so one row holds the three budgets. The benches printed their own
ngspice CPU time in that run as given below. The faults check took 528 s of
signoff's wall time, and the whole of ``.ci/run`` took 40 min 5 s.

===================  ==================================  =================
bench                runs                                CPU (min)
===================  ==================================  =================
block                4 runs of 5 cycles at each corner   3.23 + 3.40
block_margin         2 runs of 3 cycles at each corner   0.90 + 0.87 +
                     and temperature                     1.14 + 1.07
energy_nand2         4 runs of 17 cycles at each corner  3.51 + 3.60
energy_xor2          4 runs of 17 cycles at each corner  3.75 + 4.01
qcrit                248 runs of one evaluation at       9.87 + 11.31
                     each corner
===================  ==================================  =================

The order of each sum is typ, then slow, and for block_margin -40 C before
125 C at each corner. The qcrit bench's 21.2 CPU-minutes lie inside the
estimate of about 47 in the budgets of the updrail architecture (section 9).
The decode bench, whose flip-flop window cases add two runs of three cycles,
prints no CPU time.

The unit tests run ngspice for the coupling study of section 3, for a
converter of two stages and for one grid point and one whole cycle of
ddpl_nand2_1, run signoff extract on a converter of two stages, on two
Metal2 bars and on the routed block, and build the block when no routed
block is there yet.

13. ddpl_dff_1 circuit
======================

The circuit of ddpl_dff_1 was chosen by ``make dff-study``
(``updrail.studies.dff``), which simulates three forms as schematics and
writes ``doc/dff_study.txt``. The study first ran at commit ee609f7 and
chose the reset form. It was run again at commit ce61c39, after the
arbiters' output NMOS were widened for the drawn wiring (section 13.1), and
chose the reset form again. The figures below are from that run (727
ngspice runs, 189 CPU-minutes, 44 minutes on six workers). The
schematics are generated by ``updrail.circuits.dff`` from
``cells/ddpl_dff_parts.spice`` and the converter's own generator, with the
master's internal converter at one stage and no trim
(``cells/ddpl_dff_1.toml``) and the output converter at the library's
setting of three stages and trim 8.

Every form has the ports D, D_N, CLK, Q, Q_N and QC. A master arbiter on D
and D_N, enabled while CLK is low, writes the master's storage. An internal
converter clocked by the inverted clock re-encodes it on the rails M and M_N
while CLK is high, with a delay delta_f. A slave arbiter on M and M_N writes
the slave's storage, QC shows the stored value, and the output converter
drives Q and Q_N in the next evaluation. The three forms differ in their
storage, as follows.

==========  ==============================================================
form        storage
==========  ==============================================================
paper       One NAND SR latch in the master and one in the slave, as in the
            flip-flop design of the DDPL paper. The latches, both
            converters' input stages and QC toggle only when the stored
            value changes.
reset       A pair of NAND SR latches in the master and in the slave. The
            arbiter sets one latch of the pair, and both are cleared once
            both rails of the converter that reads them have fallen. Both
            converters take the pair's outputs and have no input stage. QC
            is held in a latch of its own beside a complement QC latch, both
            with an inverter on each output.
complement  The paper's latches, each with a complement latch written
            through a parity that toggles in every cycle, so that exactly
            one latch of each pair toggles. Matched stages copy the
            converters' input stages and the QC inverter.
==========  ==============================================================

The reset form is chosen, because it meets the flip-flop's energy rows at
both corners with QC open and loaded and from both parity start states, its
balance does not rest on parts cancelling each other, and it has the least
sum of the six figures of the study's choice (6.071 against 8.875 for the
complement form). The complement form also meets the rows but resolves a
wider rail separation at D, needs a longer setup and spreads 13.1 fJ across
its parts against 4.0 fJ. The forms' figures are given below, with the
energy at tt and the timing at ss and 125 C unless stated. A separation is
the least resolved rail separation of the arbiter at D or at the slave's
input M.

=================================  ==========  ==========  ==========
figure                             paper       reset       complement
=================================  ==========  ==========  ==========
devices                            140         208         216
estimated width (sites)            136         201         209
mean energy per cycle, tt (fJ)     270.7       357.0       334.2
worst NED, tt / ss (%)             10.63 /     1.19 /      1.53 /
                                   11.49       1.38        1.68
worst NSD, tt / ss (%)             5.27 /      0.43 /      0.50 /
                                   5.59        0.51        0.57
part spread (fJ)                   --          3.99        13.06
separation at D, -40 C (ps)        53.1        53.1        65.6
separation at M, -40 C (ps)        56.2        68.8        65.6
delta_f, -40 C (ps)                335         334         333
CLK to Q early / late (ps)         173 / 1252  181 / 1261  181 / 1261
CLK to QC (ps)                     526         577         562
setup (ps)                         184         166         213
hold, 125 C / -40 C (ps)           -262 /      -262 /      -332 /
                                   -344        -332        -496
=================================  ==========  ==========  ==========

The figures are the schematics'. The drawn ddpl_dff_1 is slower (section
7 gives its timing on the extracted netlist) and resolves a wider rail
separation at D than its schematic: a separation that the schematic
resolves can make the drawn cell store the wrong value. The drawn cell's
least resolved separation is not measured yet.

The worst NED and NSD are the greater over every judged cycle and over the
means of the four transitions, over both loads (one inv_2 on each output
rail, and three on Q), QC open and at 1 fF, and both parity start states.
The part spread is the sum of each supply part's range over the four
transitions. The paper's form fails the rows and is not ranked. Its
data-dependent energy, the changed transitions less the unchanged ones, is
27.4 fJ at tt, 1.30 times C V^2 of the nodes that toggle on a change of data
(21.0 fJ from the latches' and input stages' device capacitances). In every
form, delta_f and delta at ss and 125 C agree within 1 ps between the energy
runs, where D comes from a converter, and the timing runs, where D comes
from inverters.

The planned QC max_capacitance is 1 fF (C V^2 = 1.44 fJ at tt), with which
the reset form shows no higher NED or NSD than with QC open. The hold margin of
section 2 of the architecture, the time from the CLK rise at the flip-flop
to the first rise of D's rails with the converter that drives D on the same
clock, is 82 ps at tt and 130 ps at ss, above the hold of every form.

13.1 Layout
-----------

ddpl_dff_1 is drawn in the reset form by ``updrail.layout.flipflop`` on the
5.04 um row and finished by the ring pass. Its schematic
``cells/ddpl_dff_1.spice`` and node list are the reset form's, written by
``updrail.circuits.dff``. The cell is 263 sites wide (126.24 um, 636.25 um2)
and holds the 208 devices of the schematic, against 52.62 um2 of the kit's
sg13g2_dfrbp_1.

Each subcircuit instance is drawn as pairs of PMOS and NMOS chains from one
x. An output whose PMOS and NMOS regions lie at the same x is joined across
the channel by one Metal1 spine, and gates of one net at the same x are
joined in the channel as in the other cells. A region with a signal contact
is 0.69 um long between gates and 0.50 um at a chain's end, so that its
Metal2 clears the Metal2 of the gates beside it. The transmission gates of
the parity crossing and of the parity latches, whose PMOS and NMOS gates are
driven in opposite senses, have their NMOS chain placed after the PMOS
chain. In the master arbiter, the regions between the two branches are
0.76 um long, which keeps the precharged nodes of D and D_N 1.02 um apart.
Both converters are drawn by the converter's own code without the input
stage, the internal one with 1 stage and no trim, the output one with 3
stages and trim 8.

The parts are joined on ten horizontal Metal3 tracks, one over each Metal1
track from 0.63 um to 4.41 um, with a vertical Metal2 stub and Via2 at each
terminal. This is the kit's preferred direction for both layers. The track
router ``updrail.layout.tracks`` gives each net one track, takes the track
that needs the least Metal2, and rips up and routes again the nets in the
way of one that finds none, at most 3000 times. Metal2 stays 0.36 um from
the rails' centre lines, and the LEF covers the Metal3 as pins and
obstructions. The pins D, D_N, CLK and QC lie on the upper channel track,
and Q and Q_N on the top track as the converter's outputs do.

The layout holds the coupling of CLK to every other pin under the 0.2 fF of
section 9 as well, although the pin-coupling bench leaves CLK out. CLK runs
on the lowest track and every other pin at least 1.6 um above it. Wherever
a pin's track runs beside the clock's with no other net between them, a
VSS wire takes a free track between the two, because
Magic's sidewall coupling reaches 8 um but stops at the nearest facing
wire. The NOR3 that reads Q, Q_N and CLK holds its clock gate 2.4 um from
the gate of Q_N, behind a VSS strap that rises across the channel, and a
VDD wire in Metal2 on the supply strap of the Y_N inverter stands between
the output converter's clock drop and the Metal2 of Q_N. The table below
gives the coupling of CLK to each other pin in the netlist that
``signoff extract`` wrote at commit 2c47410, summed by
``updrail.benches.pin_coupling.measure``.

==========  ==========  ===========
pin         pin         fF
==========  ==========  ===========
CLK         Q_N         0.192
CLK         D           0.076
CLK         Q           0.049
CLK         D_N         0.025
==========  ==========  ===========

No other pair has a coupling capacitor in that netlist. Of the worst pair,
CLK and Q_N, 0.085 fF lies within the output converter, whose own layout
gives cmos2ddpl_1 0.095 fF between CLK and Y_N. That share was found by a
Magic extraction of a copy of the cell's GDS with Q_N's Metal2 at the
converter removed, on the drawing before the VDD shield was added.

The guard deck, which reads Via2 and Metal3 in a cell's own netlist, finds
no ring, tap or keep-out fault and spaces the precharged nodes of D and D_N
1.020 um apart (XMA.NA to XMA.NB) and those of Q and Q_N 1.310 um apart
(``doc/guard.txt``). Its KLayout comparer matches the two outputs of the
parity crossing by a guess that the devices then refuse, so the deck
compares again with the guessed nets given to each other in every other
order, which matches the cell. signoff's drc, abutment (with every other
row cell), lvs, pex, lef and original checks pass on the cell in a run of
``signoff run --only drc,abutment,lvs,pex,lef,original`` on a
configuration that lists the library's cells and ddpl_dff_1 with the
library's settings, made on the GDS of commit 2c47410, where pex gives
209.0 fF of wiring capacitance. ddpl_dff_1 is in the library's own
sign-off configuration, where make test judges it by those checks, the
decode bench, the pin-coupling bench and, with the models of section 13.2,
signoff's liberty, logic and arcs checks. The routed check's demand that a
block use it stands on ``signoff/pending``, because adder2_core holds no
register.

energy_dff on the extracted cell, the strikes on its latch nodes and its
hold with unequal loads on D and D_N are not built, and they stand on
``signoff/pending``.

13.2 Timing model
-----------------

``updrail.sim.flipflop`` characterises ddpl_dff_1 at both corners on the
netlist that ``signoff extract`` writes, inside the run of
``updrail.sim.characterise`` that ``make lib`` starts. Each point of the
library's 5 x 5 grid is one ngspice run of eight cycles in which D and D_N
write 0, 1, 1, 0, 0, 1, 0 and 1. CLK takes the grid's transition, Q and
Q_N the grid's load and QC a load of its own index, 0.1 to 1 fF, which
ends at QC's max_capacitance. The rails of D have 0.0966 ns edges. The
selecting rail falls 0.1 ns after CLK's fall has ended and the other one
0.8 ns later, and both rise 0.1 ns after CLK's rise, with the precharge of
the cell that drives them. Every judged cycle must show the stored value on
QC from the CLK fall after its capture to the cycle's end, and on Q and Q_N
in the right order, or the run fails. Each arc takes the slowest cycle that
its condition allows.

The Liberty gives the cell the statetable below, which ``updrail.models.verilog``
turns into the Verilog model. IS is set when D falls first and IR when
D_N does, both are cleared in precharge, and CLK's rise copies them into IQ,
which QC shows (state_function). Rails that fall together leave the master
unknown. The rows are tried in order.

==========  ===========  ==========
CLK D D_N   IS IR IQ     IS IR IQ
            (now)        (next)
==========  ===========  ==========
R - -       H L -        L L H
R - -       L H -        L L L
R - -       L L -        L L X
H - -       - - -        L L N
L L L       L L -        X X N
L L H       L L -        H L N
L H L       L L -        L H N
L - -       - - -        N N N
==========  ===========  ==========

Q and Q_N have the function CLK. Each carries a rising and a falling arc
from CLK under QC and under !QC, and the Liberty writer refuses a cell whose
Q does not fall sooner under QC, or whose Q_N does not fall sooner under
!QC, at every grid point. QC has one rising_edge arc from CLK and a
max_capacitance of 1 fF. D and D_N carry setup_rising (the rail's fall) and
hold_rising (its rise) against CLK as scalars, found at 0.0966 ns edges.

A value is stored when QC is within 10 % of its rail at the CLK fall after
the capture and at the end of that cycle, the value's rail of Q and Q_N
falls first, and the other rail falls no earlier than in a run with the
selecting rail fallen early, less 10 % of that run's separation. Near the
setup the cell can store the right value on QC while Q and Q_N fall only
about 30 ps apart, which the last condition refuses. The setup is the
latest fall of the selecting rail before CLK's rise, with the other rail
high, that stores the value, found by a bisection of ten runs from -0.5 to
1.0 ns and stated 25 ps longer, because other loads and periods move that
edge by a few ps. The master's latch holds a value once set, so the rail's
rise is bounded only by the low pulse that sets it. The hold is the
earliest rise that still stores the value with the rail fallen at the stated
setup, found by a bisection from a low pulse of 20 ps, which turns back as a
triangle before the rail reaches VSS, to a rise 0.1 ns after CLK's. A rail
that meets both is stored, and one that falls earlier has a longer pulse.

Leakage is the operating point of every source in three states, each guided
by the last point of a transient that writes the state. The transient alone
leaves the winning branch of the arbiter that last resolved part way
between the rails, and its inverter then draws about 10 uW at typ and 4 to
5 uW at slow, still 3 to 4 ns after the last edge. That current belongs to the
energy per cycle, which the energy_dff bench is to measure, and not to the
leakage.

The table below sets the figures of the Liberty committed with commit
f3fc247 beside those of sg13g2_dfrbp_1, from ``doc/kit_comparison.txt``.
Delays are at 0.0966 ns and 0.0234 pF, CLK to QC at 1 fF, and the kit's
setup and hold at 0.0966 ns on both transitions, interpolated in its
tables. The kit's delays are of its rising CLK, and ddpl_dff_1's CLK to Q
of its falling CLK, which starts the evaluation that shows the value.

=============================  ==========  ==============  ==========  ==============
figure                         ddpl_dff_1  sg13g2_dfrbp_1  ddpl_dff_1  sg13g2_dfrbp_1
                               typ         typ             slow        slow
=============================  ==========  ==============  ==========  ==============
area (um2)                     636.25      52.62           636.25      52.62
CLK to Q, early rail (ps)      201.6       286.6 / 261.6   310.5       429.1 / 398.3
CLK to Q, late rail (ps)       930.1       --              1504.6      --
CLK to QC, rise / fall (ps)    812.5 /     --              1312.6 /    --
                               655.4                       1048.5
setup of D (ps)                229.6       125.8 / 123.2   342.4       205.2 / 191.3
hold of D (ps)                 -25.2       -68.8 / -40.8   -33.6       -109.0 / -55.3
=============================  ==========  ==============  ==========  ==============

The kit's figures are given for its rising and falling edge. ddpl_dff_1's
setup is that of D's fall and its hold that of D's rise. D_N's setup is
190.0 ps at typ and 276.5 ps at slow, and its hold -18.7 ps and -27.4 ps.
The leakage is 5.27 nW at typ and 26.2 nW at slow.

ddpl_dff_1 takes 12.1 times the kit's area. Its early rail falls sooner
after the evaluating CLK edge than the kit's Q after its clock edge, and its
late rail 729 ps later at typ, about delta, as the converter's does. Its
setup is longer than the kit's, because the master's arbiter must resolve
before CLK rises with the rails' separation kept. Its hold is negative at
both corners, so rails that rise with the precharge of a driver on the same
clock meet it.

signoff's liberty, logic and arcs checks pass on the cell at both corners
in the run named in section 12, the arcs check on every delay, slew,
capacitance and leakage figure. signoff's logic check runs the cell on a
sequence that a DDPL driver gives, every transition of the stored value
with each rail first, because its own sampler drives a rail low during
precharge, which no DDPL driver does. With a sequence, signoff does not
simulate setup and hold, so the decode bench's window cases (section 7)
stand in for them.
