trim8 schematic
===============

trim8 is drawn as a hierarchy of xschem schematics that ``avert emit``
writes from cfg/trim8.tcl. Every transistor and resistor is a kit device,
and the decoder places sky130_fd_sc_hd cells as instances of the kit's own
symbols. You emit and netlist the views with::

    make emit
    make netlist

The netlist of a cell holds every subcell under it, so
build/netlist/trim8.spice is the whole block.

Cells
-----

=============  ====================================================  ===================================
Cell           Contents                                              Ports
=============  ====================================================  ===================================
trim8_unit     source stack, cascode, two steering switches          VB VCAS ON ONB OUT DUMP VSS
trim8_dummy    the unit's devices with every terminal on VSS, the    VSS
               stack's inner nodes included
trim8_res      one res_xhigh_po unit resistor                        A B VSS
trim8_array    38 units, 32 dummies and 2 spares in the array plan   VB VCAS F1 F1B F2 F2B F4 F4B
                                                                     C1 CB1 ... C31 CB31 FINE OUT VDD VSS
trim8_ladder   R1, R2 as seven units, a dummy at each end            VDD FINE OUT VSS
trim8_bias     reference resistor, replica mirror, V_CAS tap, VB     VB VCAS VDD VSS
               capacitor (doc/bias.rst)
trim8_decoder  5-to-31 thermometer decoder and fine-bit drivers      D0 ... D7 F1 ... F4B C1 ... CB31
               (doc/decoder.rst)                                     VDD VSS
trim8          the four blocks above                                 D0 ... D7 OUT VDD VSS
=============  ====================================================  ===================================

The top cell joins the subcells by net name. Its inner nets are VB, VCAS,
FINE and the decoder lines F1 to F4B and C1 to CB31. A probe in a bench
can name the top-level nets (xdut.vb, xdut.vcas, xdut.fine), which keep
their names after extraction.

======  =========  ============================================
Port    Direction  Description
======  =========  ============================================
D0-D7   input      code, D7 is the MSB, 1.8 V CMOS levels
OUT     output     DAC output, falls as the code rises
VDD     supply     1.8 V
VSS     supply     ground and substrate
======  =========  ============================================

Kit devices
-----------

The counts below are from build/netlist/trim8.spice.

==========================  =====  ========================================
Part                        Count  Devices
==========================  =====  ========================================
active units                38     228 nfet_01v8
dummy units and spares      34     204 nfet_01v8
ladder                      10     10 res_xhigh_po_0p69 (two shorted dummies)
bias                        13     7 res_xhigh_po_0p35, 6 nfet_01v8
decoder                     68     240 transistors in sky130_fd_sc_hd cells
total                              695 kit devices
==========================  =====  ========================================

Array plan
----------

The active units fill four columns of ten rows. A ring of dummies
surrounds them, so the array is 6 slots wide and 12 high. The plan places
the 4-unit bit on the four centre slots, the 2-unit bit as a pair mirrored
through the centre and the 1-unit bit beside the 4-unit bit. The 31 coarse
segments and two spare slots, drawn as dummies, take the other 33 active
slots in a searched order that keeps the running first and second moments
of the switched segments near zero. doc/layout.rst (Switching order) gives
the plan, the search and the INL that a linear and a quadratic gradient of
1 % would cause, 0.030, 0.028 and 0.027 LSB. You can fix another grid with
the configuration keys plan_columns and plan_rows, which come together.

The array's instance names follow the plan: XC1 to XC31 for the segments,
XF1_1, XF2_1, XF2_2 and XF4_1 to XF4_4 for the fine bits, and XDrow_column
for the dummies and the spares.

Ladder
------

R1 sits in the middle of a row of nine unit resistors, with three units of
R2 on one side and four on the other, so that R1 and R2 share the row's
gradient. A dummy with both ends on VSS closes each end.

======  =====  =====  =====  =====  =====  =====  =====  =====  =====
XDL     XR2_1  XR2_2  XR2_3  XR1    XR2_4  XR2_5  XR2_6  XR2_7  XDR
======  =====  =====  =====  =====  =====  =====  =====  =====  =====

R2 runs from FINE through XR2_1 to XR2_7 to OUT, and R1 from VDD to FINE.

Symbol
------

xschem/trim8/trim8.sym is the symbol view of the block. Inputs D0 to D7
are on the left and OUT, VDD and VSS on the right. To use it, add
xschem/trim8 to XSCHEM_LIBRARY_PATH in your xschemrc and place trim8.sym
beside the kit's symbols. Starting xschem with xschem/xschemrc, as under
Viewing the results, adds the folder for you. The netlister then descends
into trim8.sch and its subcells. tests/schematic.test places it with a MIM capacitor in a
user's schematic (tests/cases/symbol/user.sch) and checks the netlist.

Every cell has a symbol of the same form, because xschem netlists a
hierarchy through the symbols of its subcells.

Viewing the results
-------------------

xschem/xschemrc loads the kit's xschemrc from $PDK_ROOT and adds the folder
xschem/trim8 to XSCHEM_LIBRARY_PATH. It finds that folder from its own place,
so xschem can start from any working folder. With the kit's xschemrc alone
the project's symbols are not found, and a netlist of trim8 reports "Symbol
not found: trim8_decoder.sym". xschem also needs the folder ~/.xschem,
because some runs without it exit with no netlist. In the commands below,
ROOT stands for the project's root folder.

You open the top schematic from the project's root with::

    make schematic

or from any folder with::

    mkdir -p ~/.xschem
    xschem --rcfile ROOT/xschem/xschemrc ROOT/xschem/trim8/trim8.sch

To write a netlist without a window, you run::

    xschem -n -s -q -x -r -o OUTDIR --rcfile ROOT/xschem/xschemrc ROOT/xschem/trim8/trim8.sch

This writes OUTDIR/trim8.spice with every subcell as a subckt. Keep ``-r``,
because without it the messages of a batch run are lost. A missing symbol
shows as "Symbol not found" in the messages and as "IS MISSING" in the
netlist, and xschem then exits with a non-zero code. schematic-4.1 in
tests/schematic.test runs this command from a scratch folder outside the
project and fails on either message. Note that ``make netlist`` writes the
LVS form instead, with the top cell as a subckt with its ports, through
lib/avert/xschem_netlist.sh, and that signoff reads that netlist.

``make gds`` writes the Magic views into build/mag and the GDS files into
build/gds, for trim8_unit, trim8_dummy, trim8_res and trim8_array, the
cells that have a layout. You open a cell in Magic with the kit's
technology from the project's root with::

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/mag/trim8_unit.mag

and in KLayout with the kit's technology and layer colours with::

    klayout -nn $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyt \
        -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/trim8_unit.gds

Without a display, Magic reads its commands from standard input. This prints
the bounding box of the cell in µm::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
        build/mag/trim8_unit.mag <<'EOF'
    select top cell
    units microns
    puts [box values]
    quit -noprompt
    EOF

``make plots`` draws the characterisation figures from the tables under
data/sky130 into build/plots as SVG files, which a web browser opens. The
gnuplot script (.gp) and data (.dat) of each figure lie beside it, and
``make plots DATA=FOLDER`` draws the tables of another folder. The figures
need gnuplot and are not committed.

========================================  =====================================================
File                                      Figure
========================================  =====================================================
gmid_nfet_01v8_CORNER.svg,                gm/ID against I_D/W, a curve for each length and
gmid_pfet_01v8_CORNER.svg                 width
pelgrom_nfet_01v8_CORNER.svg,             single-device sigma(V_T) against 1/sqrt(W L),
pelgrom_pfet_01v8_CORNER.svg              measured by width and fitted for each width
pelgrom_res_xhigh_po_CORNER.svg           single-device sigma(R/R) against 1/sqrt(W L),
                                          measured by width and the fitted line
========================================  =====================================================

CORNER is tt, ss, ff or ss_hot, which gives 20 figures. The Device
characterisation guide links each of them under Plots.
