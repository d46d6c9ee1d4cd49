Layout
======

Every layout of trim8 is a Magic Tcl script in magic/trim8, written by
``avert emit`` from the configuration and the bodies in lib/avert/magic.
``make gds`` runs each script in Magic and writes build/mag/CELL.mag and
build/gds/CELL.gds. The bodies draw transistors with the kit's device
generators and place them with the helpers of lib/avert/draw.tcl (package
``avert::draw``), which the unit, the dummy and the resistor share and which
every later cell uses.

Unit cell
---------

The unit is folded for the array. The three 0.79/14.975 µm parts of the
source lie one above the other as parallel fingers under one poly sheet,
joined at alternate ends in li: the first and second on the right, the
second and third on the left. The first finger's free end goes to the p+
tap along the bottom edge, and the third finger's free end rises to the
cascode's source. The cascode (1/4 µm) and the two switches (0.42/0.5 µm)
lie in one row above the sheet, with the cascode at the right end and the
switches sharing their middle column, which an li link joins to the
cascode's drain. A row of metal 1 pads along the top edge lifts every
terminal to metal 2.

.. image:: pictures/trim8_unit.png
   :width: 100%

========  =========================================  =================================
Port      Shape                                      Use in the array
========  =========================================  =================================
VB        metal 2, full height, x = 1.39 µm          column line, abuts cell to cell
VCAS      metal 2, full height, above the cascode    column line, abuts cell to cell
VSS       metal 1 rail along the bottom, over the    row rail and column line, both
          tap, and metal 2, full height, x = 0.5 µm  abut cell to cell
ON, ONB   metal 2 terminal from the pad row down to  a via1 of the array joins it to
          0.53 µm                                    its decoder line's track
OUT       metal 2 terminal, as ON                    a via1 of the array joins it to
                                                     the OUT or FINE track
DUMP      metal 2 terminal, as ON                    a via1 joins it to the DUMP track
========  =========================================  =================================

The band from 0.53 µm to 5.45 µm holds no metal 1, so the array can run its
row tracks across every slot in metal 1 and join each terminal to its track
with a via1 of its own. The output switch's drain therefore ends on the OUT
terminal, and the contact that joins a slot to OUT or FINE belongs to the
array. The cell is 15.96 × 5.96 µm, 95.1 µm², and its source gates (three
0.79 × 14.98 µm gates, 35.5 µm²) fill 37.3 % of it.

The cell abuts on all four sides. The tap, the VSS rail and the column lines
run to the cell edges and join their neighbours', diffusion stays 0.2 µm
from the side edges and the pads stay 0.05 µm below the top edge. A 3 × 3
tile of units and dummies in alternation is clean in Magic's full DRC
(layout-2.3), and the kit's KLayout deck (``klayout -b -r
sky130A_mr.drc`` with feol and beol on) found nothing in the same tile.

Dummy
-----

The dummy (trim8_dummy) is drawn by the unit's body with the dummy flag set,
so it has the same outline, devices and metal 2 terminals. Every node is tied
to VSS, the inner nodes of the stack included: both finger columns run down
to the tap, the drain link runs on to the cascode's source column, and a
metal 1 bar along the pad row joins every pad to the VSS column. Its
schematic ties every terminal to VSS as well, so each of its six devices has
drain, gate and source on one net, which signoff's LVS treats as a shorted
dummy.

.. image:: pictures/trim8_dummy.png
   :width: 100%

The dummy keeps the VB and VCAS column lines, unconnected, so that both
columns run unbroken through the ring of the array. On its own the dummy
extracts them as two floating wires, about 0.7 fF each to VSS.

Array
-----

The array (trim8_array) places 72 slots in 12 rows of 6: the 38 active
units in the inner 10 rows of 4, and a ring of 34 dummies around them, of
which the two spare slots of the plan are part. Each slot is an instance of
trim8_unit or trim8_dummy named as in the array schematic (XC7, XF4_2,
XD2_1), so every unit sits where the switching order of the plan puts it.
The slots abut, so the tap rows, VSS rails and the VB, VCAS and VSS column
lines run unbroken from cell to cell. The emitted script carries the slots,
the row tracks and the list of vias as data, and the body
lib/avert/magic/trim8_array.tcl draws from them.

.. image:: pictures/trim8_array.png
   :width: 100%

Every row of slots carries the same 13 metal 1 tracks in the unit's band,
over all six slots. The eight gate tracks lie over the unit's VB poly sheet
and below its VB contact, so both lines of a pair cross VB alike and their
charge cancels. OUT lies between a VSS shield and the DUMP track, which
sits at VDD, and FINE between the DUMP track and a second VSS shield. In a
row without fine units the FINE track is a VSS track, and in the two dummy
rows every track is on VSS.

=====  =================  ======  ====================================
Track  Height (µm)        Kind    Net in row 4
=====  =================  ======  ====================================
0 - 7  0.56 + 0.40 k      gate    C21, CB21, F2, F2B, F1, F1B, C16, CB16
8      3.76 to 3.90       shield  VSS
9      4.04 to 4.30       output  OUT
10     4.44 to 4.70       dump    VDD
11     4.84 to 5.10       output  FINE, or VSS in a row with no fine unit
12     5.24 to 5.38       shield  VSS
=====  =================  ======  ====================================

Heights are above the bottom edge of the row's slots, and gate tracks are
0.26 µm wide. A row takes the line pairs of its units from left to right,
the true line below its complement, and a row with three segments leaves
its top two gate tracks on VSS.

Each active slot joins its terminals to its row with four via1 cuts drawn
by the array: ON and ONB on their line's tracks, DUMP on the DUMP track,
and OUT on the OUT track, or on FINE for a fine unit. The OUT via is the
output switch's drain contact, so a patch that deletes one line of the via
list opens one segment's drain.

The gate lines enter at the left edge. Each gate track ends on a via1
0.5 µm left of the slots, and metal 2 carries it over the guard ring to the
edge, where its port label sits. F2, F2B, F4 and F4B feed two rows each, so
the array has 72 entries for 68 decoder lines, and the level above joins
the two entries of each (signoff/trim8.toml lists them as joined). On the
right, OUT, FINE and the DUMP tracks end on three metal 2 columns that leave
the array upward over the ring. VB and VCAS run in metal 3 along the top
and bottom dummy rows, with a via2 onto every column line, so both reach
every unit from both ends.

``avert emit`` writes the plan as magic/trim8/trim8_array.tracks, which the
decoder and the top read. A track line gives a row, its track index, the
net and the track's bottom and top, and an entry line gives a gate line,
its row, its track and the height of its centre. The emitter refuses a
plan that puts a line beside OUT or FINE with no static track between
them, a line whose complement is not on the track above, a row with more
lines than gate tracks, and tracks closer than 0.14 µm.

=====================  ==============================================================
Port                   Shape
=====================  ==============================================================
VB, VCAS               metal 3 bus along the top and the bottom dummy row
F1 to F4B, C1 to CB31  metal 2 at the left edge, one for each entry (72)
OUT, FINE, VDD         metal 2 columns on the right, labelled above the ring
VSS                    metal 1 of the guard ring, on its left side
=====================  ==============================================================

Guard ring
----------

A continuous p+ tap ring, 0.6 µm wide with licon, li, mcon and metal 1 over
its whole length, surrounds the dummies 0.3 µm outside the slots at the top
and bottom and 1.5 µm and 2.1 µm outside at the left and right, where the
entry vias and the output columns sit. Every row's VSS rail and VSS tracks
run into the ring's metal 1. Only metal 2 and metal 3 cross it.

``make check-guard`` runs lib/avert/check_guard.tcl in Magic. It flattens
build/mag/trim8_array.mag, groups the p+ tap into connected regions, keeps
the one under the array's own VSS label, and floods the plane from outside
the layout. Every transistor that the flood reaches lies outside the ring,
and a ring with a gap lets the flood in. It then compares the count of
enclosed transistors with the schematic's. On the committed array it
prints::

   check-guard: schematic trim8_array holds 432 transistors
   check-guard: VSS label on metal1 at (0.9, 36.66) um
   check-guard: ring spans (0.6, 0) um to (100.56, 73.32) um in 12 tiles, 1 of 13 p+ tap regions
   check-guard: ring encloses 432 of 432 layout transistors, schematic holds 432
   check-guard: pass

It fails, naming the reason, on a missing or unreadable layout or netlist,
a cell with no VSS label of its own, a label on no p+ tap, a ring with a gap
(with the point where the flood got in), transistors outside the ring, and
a count that differs from the schematic's. ``ARRAY_CELL`` names another
cell.

Switching-line coupling
-----------------------

``make coupling`` extracts the array with ``signoff extract`` and runs
lib/avert/coupling.tcl, which sums C·ΔV over every capacitor between a
victim and a decoder line that switches at the mid-code carry (127 to 128:
F1, F2 and F4 fall, their complements rise, C16 rises and CB16 falls). The
net coupling is that charge over VDD. OUT is held to the 2 fF budget, and
FINE and VB are reported.

======  ==============  =======================================================
Victim  Net coupling    Largest charges (fC)
======  ==============  =======================================================
OUT     +0.339 fF       C16 +0.867, F4 −0.629, F4B +0.623
FINE    −2.416 fF       F4 −3.175, F2 −1.665, F1 −0.872
VB      −0.083 fF       F4 −5.535, F4B +5.465, F2 −5.310
======  ==============  =======================================================

Each gate line couples about 1.5 fF into VB, and the pairs cancel to
0.083 fF in all. OUT takes 0.35 fF from C16 inside the rising unit itself,
where the ON terminal runs 0.62 µm from the OUT terminal and ONB 1.46 µm.
The same asymmetry in the seven fine units gives FINE its −2.4 fF, of which
about an eighth reaches OUT through the ladder (R1 against R2 = 7 R1). The
extraction gives OUT 308 fF of wiring capacitance in all, 146 fF of it to
VSS, which lies in parallel with the 1 pF load.

Planted faults
--------------

Three [[fault]] entries of signoff/trim8.toml plant a patch of
tests/faults in a copy of the project.

====================  ====================================================  ==================================
Fault                 Patch                                                 Caught by
====================  ====================================================  ==================================
switch_drain_open     deletes c16's OUT via from the array script           lvs of trim8_array
guard_ring_removed    deletes the ring from the array script                ``make check-guard``, label on no
                                                                            p+ tap
coarse_width_doubled  gives c7 a unit of 1.58 µm source fingers in the      spec:dnl_systematic on the
                      schematic, and joins the spare slot's fingers to      schematic
                      c7's in the layout
====================  ====================================================  ==================================

The doubled width cannot be drawn inside a folded slot, so the fault draws
the spare at row 2, column 1 as a cell whose three source fingers are freed
from VSS, with its cascode and switches still shorted to VSS. Its second
join (src2) reaches c7's left finger column in li across the gap between the
two slots. Its first join (src1) and its top (src) run along the two VSS
tracks of row 2, which the patch cuts, to c7's right end, where src1 drops
through a metal 2 jumper onto the freed end of CB7's track. In a copy with
the patch, ``signoff run --only drc,lvs`` passes the array (432 devices and
74 ports match), and ``signoff extract`` gives two 0.79 µm devices in
parallel at each level of c7's stack.

``signoff run signoff/trim8.toml --only faults`` catches all three. The
opened drain leaves OUT one source or drain short in LVS, the removed ring
fails the check with the label on no p+ tap, and the doubled segment gives
a systematic DNL of 8.48 to 10.22 LSB over the four corners against the
0.5 LSB limit.

Results
-------

The figures come from ``signoff run signoff/trim8.toml --only drc,lvs,pex``
and ``signoff sim signoff/trim8.toml unit --corner tt,ss,ff,ss_hot`` on the
committed scripts. The LVS area includes the tap's implant, which reaches
0.125 µm past the cell edges.

===========  ===========================  ==============  ==============
Cell         drc, lvs, pex                LVS area (µm²)  Outline (µm)
===========  ===========================  ==============  ==============
trim8_unit   pass, 6 devices, 7 ports     96.61           15.96 × 5.96
trim8_dummy  pass, 6 devices, 1 port      96.61           15.96 × 5.96
trim8_res    pass, 1 device, 3 ports      96.41           2.24 × 43.04
trim8_array  pass, 432 devices, 74 ports  7455.2          100.56 × 73.92
===========  ===========================  ==============  ==============

Extraction gives the array 2228 fF of wiring capacitance. With the array
as the only library cell, DRC takes 9.4 s of CPU (Magic and the kit's
KLayout deck), LVS 3.7 s and extraction 3.2 s.

On the extracted unit both unit rows are met at all four corners. Its
extraction couples OUT by 0.35 fF to ON, 0.23 fF to VB and 0.24 fF to VSS,
and by less than 0.02 fF to ONB, DUMP and the cascode's drain. At the
mid-code carry the rise of segment c16's ON line therefore couples
0.35 fF into OUT, of the about 2 fF of net switching-line coupling that the
carry allows the whole array.

======  ==============  ===================
Corner  Unit current    Output resistance
======  ==============  ===================
tt      20.002 nA       21472 GΩ
ss      20.002 nA       16096 GΩ
ff      20.002 nA       23722 GΩ
ss_hot  20.002 nA       19331 GΩ
======  ==============  ===================

Area
----

The area row (20000 µm², stretch) is shared out as below. The measured
column holds what is drawn today, the others are estimates until their
cells are drawn.

===============================  =======================================  ============  ===========
Part                             Today                                    Area (µm²)    Budget (µm²)
===============================  =======================================  ============  ===========
unit array: 38 units, 34         trim8_array, LVS area, measured          7455          9000
dummies and spares, guard ring
ladder: R1, R2, end dummies      10 resistors of 96.41 µm², measured      964           1200
bias: R_B, mirror, VB capacitor  estimate of ``avert size``               3459          3600
decoder: 68 kit cells with taps  cells alone, estimated                   about 600     1500
top-level routing and pins       not drawn                                              2700
trim8                                                                                   18000
===============================  =======================================  ============  ===========

Switching order
---------------

The array plan (lib/avert/plan.tcl) holds four columns of ten active rows
inside a ring of dummies. The 4-unit bit takes the four centre slots, the
2-unit bit a pair mirrored through the centre and the 1-unit bit the slot
beside them. The 31 coarse segments and two spare slots fill the other 33
active slots in the switching order below, which is searched so that the
running sums of the first moment (x, y) and of the second moment
(x² + y², less its mean) of the switched segments stay near zero. The
spare slots are drawn as dummies, and the one at row 2, column 1 sits
beside segments c27, c1 and c7, where a later fault can join its source
fingers in parallel with a segment's.

=====  =====  =====  =====  =====  =====
d      d      d      d      d      d
d      c27    c3     c12    c24    d
d      s      c7     c10    c30    d
d      c1     c5     c14    c18    d
d      c21    f2     f1     c16    d
d      c23    f4     f4     c8     d
d      c19    f4     f4     c28    d
d      c15    c29    f2     c20    d
d      c17    c25    c26    c22    d
d      c31    c11    c4     c6     d
d      c9     c13    c2     s      d
d      d      d      d      d      d
=====  =====  =====  =====  =====  =====

Here d is a dummy, s a spare, f1, f2 and f4 the fine bits and c1 to c31 the
segments in switching order. Row 0 is at the top.

The search starts from a greedy walk, which takes at each step the free
slot that keeps the worst running sum smallest, and then tries every swap
of two slots, segments and spares alike, keeping the cheapest, until no
swap helps or 20000 trials are spent. The cost is the worst of the three
gradient INL figures and the running x and y sums, in fine steps. It has
no random part, so every emit gives the same order, and it takes about
0.3 s, so ``avert emit`` runs it each time. This plan's search stops after
6851 trials.

A linear gradient changes the unit current by 1 % from one edge of the
active units to the other, and the quadratic one by 1 % from the centre to
a corner. The INL figures come from the behavioural loop of the linearity
bench, and ``avert emit`` prints them with the moments.

========================================  ==================  ==================
Figure                                    Centre-out order    Searched order
========================================  ==================  ==================
INL, linear across the columns            0.059 LSB           0.030 LSB
INL, linear along the rows                0.036 LSB           0.028 LSB
INL, quadratic                            0.159 LSB           0.027 LSB
largest running first moment              1.17 at segment 29  0.90 at segment 1
largest running second moment             3.73 at segment 16  0.65 at segment 29
========================================  ==================  ==================

The moments are in half-widths and squared half-widths of the active
units. The first moment of 0.90 is segment c1 on its own. tests/plan.test
holds the column figure at code 8 to a hand calculation (−0.029727 LSB), a
value that a swapped axis (−0.020078) or a sign error (+0.029727) would
miss.

Pictures
--------

``make pictures`` draws build/pictures/CELL.png for every built layout with
KLayout (lib/avert/picture.py, run by ``$PYTHON_EXE``) in the kit's layer
colours. The three pictures above are copies in doc/pictures (38 kB for
the unit and the dummy, 107 kB for the array), which ``make doc-pictures``
draws again.

Tests
-----

tests/layout.test builds the unit and the dummy with Magic and checks their
one outline and their ports, and refuses a missing geometry key, a cell with
no generator and an even source stack. tests/build.test checks in a scratch
copy that touching a cell's script makes ``make -n gds`` list that cell and
every cell above it, and nothing else.

For the array, tests/layout.test counts the plan's 72 entries for 68 lines
and the shields of every OUT and FINE track, makes the emitter refuse a
stack with a gate line beside OUT (and write nothing), OUT beside the pad
row, a split pair, a row with too many lines and tracks 0.13 µm apart, and
reads the track table back. It then builds the array in Magic and reads
the built view back: every slot's instance name at the corner that the plan
gives it, and every entry label at the left edge at the height of its track
in the table, both ways. A table with one entry moved by 0.4 µm disagrees
with the built array.

tests/guard.test runs the guard-ring check on small rings of
tests/cases/guard (closed, with a gap one tap width long, with the label
beside the ring, with a transistor outside, two rings with one labelled, a
labelled ring inside a subcell) and on a missing layout, a non-Magic file, a
cut-short or missing netlist and a count one transistor short. It builds the
committed array and a copy with the guard_ring_removed patch, and checks
that the first passes and the second fails.

tests/coupling.test holds the report to hand sums over small netlists of
tests/cases/coupling, to just over and just inside the 2 fF budget, to two
victims in both orders and to refused inputs, and compares the OUT figure
of the extracted array with a sum over its OUT capacitors written out in the
test.
