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

Results
-------

The figures come from ``signoff run signoff/trim8.toml --only drc,lvs,pex``
and ``signoff sim signoff/trim8.toml unit --corner tt,ss,ff,ss_hot`` on the
committed scripts. The LVS area includes the tap's implant, which reaches
0.125 µm past the cell edges.

===========  ==========================  ==============  ===========
Cell         drc, lvs, pex               LVS area (µm²)  Outline (µm)
===========  ==========================  ==============  ===========
trim8_unit   pass, 6 devices, 7 ports    96.61           15.96 × 5.96
trim8_dummy  pass, 6 devices, 1 port     96.61           15.96 × 5.96
trim8_res    pass, 1 device, 3 ports     96.41           2.24 × 43.04
===========  ==========================  ==============  ===========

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
unit array: 38 units, 34         72 slots of 15.96 × 5.96 µm, measured    6849          9000
dummies and spares, guard ring   slots; with a 0.6 µm tap ring 0.3 µm     about 7150
                                 outside them, estimated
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
colours. The two pictures above are copies in doc/pictures, 38 kB each,
which ``make doc-pictures`` draws again.

Tests
-----

tests/layout.test builds the unit and the dummy with Magic and checks their
one outline and their ports, and refuses a missing geometry key, a cell with
no generator and an even source stack. tests/build.test checks in a scratch
copy that touching a cell's script makes ``make -n gds`` list that cell and
every cell above it, and nothing else.
