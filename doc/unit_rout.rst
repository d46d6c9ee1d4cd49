Unit cell output resistance and current
=======================================

The unit cell trim8_unit sinks I_U = 20 nA. A long source transistor sets the
current, a cascode holds the source drain still, and one of two minimum-size
switches steers the current to OUT or to DUMP. Every device is an nfet_01v8
with its body on VSS. The source size comes from ``avert size``
(doc/size.rst), and the table gives the sizes of cfg/trim8.tcl.

==============  ============  ======  ======  ====
Instance        Role          W (µm)  L (µm)  Gate
==============  ============  ======  ======  ====
XMsrc1..XMsrc3  source        0.79    14.975  VB
XMcas           cascode       1.0     4.0     VCAS
XMon            output side   0.42    0.5     ON
XMoff           dump side     0.42    0.5     ONB
==============  ============  ======  ======  ====

The ports are VB, VCAS, ON, ONB, OUT, DUMP and VSS, in that order.

Source stack
------------

The kit's nfet_01v8 models have no bin longer than L = 20 µm, so a longer
source is drawn as a series stack. The configuration gives the total length
in src_l and the number of equal parts in src_stack, and every part is
src_l/src_stack long. With one part the source is XMsrc as above. With N
parts they are XMsrc1 at VSS up to XMsrcN under the node src, every gate on
VB and every body on VSS, and the nodes between them are src1 to src(N−1).
The node src keeps its name because the bench reads it.

The committed stack of three 0.79/14.975 µm parts reads as follows.

========  =====  ======  ======  ======
Instance  Drain  Source  W (µm)  L (µm)
========  =====  ======  ======  ======
XMsrc1    src1   VSS     0.79    14.975
XMsrc2    src2   src1    0.79    14.975
XMsrc3    src    src2    0.79    14.975
========  =====  ======  ======  ======

In the layout the parts are placed side by side to the left of the cascode,
with the source column of XMsrc1 tied to the tap. The drain column of each
part is also the source column of the next. Parts shorter than 0.25 µm
would bring their gate heads too close, so for them the columns are set
apart and joined with diffusion and local interconnect. The rails, ports
and abutment box are the same as for a single source.

Bench
-----

The bench benches/unit.sp biases the cell by hand. A 20 nA reference
flows into a replica unit with ON high and OUT tied to VB, so the reference
branch has the same source, cascode and switch as the unit it mirrors. V_CAS
comes from a 0.8 V source. A second unit with ON high has its OUT driven from
1.2 V to 1.8 V, and a third with ON low has its OUT held at 1.5 V. DUMP is tied
to VDD on every unit.

============  ==========================================================
Figure        Meaning
============  ==========================================================
iu_na         current into OUT of the unit that is on, at 1.5 V (nA)
rout_gohm     0.6 V over the change of that current from 1.2 V to 1.8 V (GΩ)
ioff_pa       current into OUT of the unit that is off, at 1.5 V (pA)
vsrc_mv       source drain voltage of the unit that is on, at 1.5 V (mV)
vb_mv         VB (mV)
headroom_mv   drain-source voltage of the replica cascode (mV)
============  ==========================================================

Two lines of the deck are not routine. The default gmin of 1e-12 S is placed
across every junction, which would cap the reading near 1 TΩ, so the deck
sets gmin to 1e-18 S. A plain ideal current source can also settle at a
false solution with VB far above the supply. A nodeset of 0.5 V kept the
2.2/20 source clear of it, but it lies below the 614 mV to 660 mV of VB that
the stacked source needs, and the stack of three then settled at VB 1314 V
and 9.51 nA at ss_hot with V_CAS 0.85 V. The reference is therefore a
behavioural source whose current gives way above VDD (I_REF times
(1 − tanh((VB − VDD)/50 mV))/2), which is exactly I_REF at every working
point and has no solution above the supply. The same ss_hot run then gives
20.001 nA.

You run the bench on the schematic netlist with::

    signoff sim signoff/trim8.toml unit --corner tt --schematic

One run takes about 0.4 s of ngspice CPU time on the schematic or the
extracted netlist (the tt deck that this command writes, run again under
time).

Cascode bias
------------

V_CAS sets how the voltage below the switch is shared between the source and
the replica cascode. The source drain sits at V_CAS minus the cascode gate
voltage, and the replica cascode has VB minus that voltage across it. Both
must stay saturated at every corner. In weak inversion that takes a few
thermal voltages, and the output resistance keeps rising with the source
drain voltage. The tables give the worst corner of each figure from
``signoff sim signoff/trim8.toml unit --corner C --schematic --at vcas=V`` at
the four corners, with the unit of each table in
build/netlist/trim8_unit.spice. To make that netlist, you copy cfg/trim8.tcl
with the source keys changed, emit the copy with ``avert emit`` into a scratch
folder and netlist its trim8_unit.sch with lib/avert/xschem_netlist.sh into
build/netlist. ``make -B netlist`` restores the committed netlist afterwards.

The figures of both tables, and those of the other cascodes below, come from
a version of the bench whose reference was an ideal 20 nA source with a
nodeset of 0.5 V on VB. The behavioural reference of benches/unit.sp gives
the same figures to the digits shown, except the least output resistance
from 0.75 V up, which differs by at most 0.07 % (44411 GΩ against 44440 GΩ
for the stack at 1.0 V), and the 1.0/8.0 cascode.

The first table is for the single 2.2/20 source of the hand design in the
architecture (src_w 2.2, src_l 20, src_stack 1).

=======  =============  =================  ===============  ===============
V_CAS    least vsrc_mv  least headroom_mv  most iu_na       least rout_gohm
=======  =============  =================  ===============  ===============
0.55 V   14.0 (ss)      461.9 (ss_hot)     20.655 (ss)      58.8 (ss)
0.60 V   55.0 (ss)      412.4 (ss_hot)     20.198 (ss)      230 (ss)
0.70 V   136.2 (ss)     329.3 (ss_hot)     20.011 (ss)      4132 (ss)
0.80 V   217.7 (ss)     247.3 (ss_hot)     20.004 (ff)      11006 (ss)
0.90 V   299.7 (ss)     165.2 (ss_hot)     20.004 (tt)      13768 (ff)
1.00 V   382.2 (ss)     84.3 (ss_hot)      20.006 (ss_hot)  14414 (ff)
=======  =============  =================  ===============  ===============

With the 2.2/20 source at 0.8 V, the source and the replica cascode both
keep at least 217 mV, and at least eight thermal voltages at the
temperature of each corner. Raising V_CAS to 1.0 V adds at most 40 % to the
output resistance while the replica headroom falls to 84 mV at ss_hot.

The second table is for a stack of three 0.75/15 µm parts, close to the
committed 0.79/44.925 µm, with the 1.0/4.0 cascode and the 0.42/0.5 switches
unchanged (src_w 0.75, src_l 45, src_stack 3).

=======  =============  =================  ===============  ===============
V_CAS    least vsrc_mv  least headroom_mv  most iu_na       least rout_gohm
=======  =============  =================  ===============  ===============
0.55 V   14.9 (ss)      614.7 (ff)         20.368 (tt)      59.7 (ss)
0.60 V   54.9 (ss)      538.6 (ff)         20.238 (ss)      129 (ss)
0.70 V   136.2 (ss)     448.1 (ff)         20.027 (ss)      1285 (ss)
0.75 V   176.9 (ss)     407.0 (ff)         20.006 (ss)      5659 (ss)
0.80 V   217.7 (ss)     366.0 (ff)         20.002 (ss)      15773 (ss)
0.90 V   299.7 (ss)     283.7 (ff)         20.001 (ff)      38678 (ff)
1.00 V   382.2 (ss)     201.1 (ff)         20.001 (ff)      44440 (ff)
=======  =============  =================  ===============  ===============

The source drain voltage is set by the cascode, so from 0.7 V up it is the
same as for the 2.2/20 source. The stack needs a higher VB, which gives the
replica cascode more headroom, and its least headroom moves from ss_hot to
ff. Both rows hold at every corner from 0.7 V up, and their margin grows
with V_CAS. V_CAS stays at 0.8 V, the middle of the 0.7 V to 0.9 V window
that the bias block must meet at every corner, because there the least
output resistance is already 358 times the limit and a bias that drifts to
either edge of the window still passes both rows. With the committed source
at 0.7 V, 0.85 V and 0.9 V, the same command gives a least output
resistance of 1384 GΩ (ss), 28382 GΩ (ss) and 36937 GΩ (ff), and a unit
current of 20.026 nA or less.

The cascode can stay at 1.0/4.0. The same command on the stack of three with
only the cascode changed shows that a 2.0/4.0 cascode raises the least
output resistance at 0.8 V to 24.0 TΩ (ss) but adds nothing at 0.9 V
(38.8 TΩ at ff), and it takes 25 mV from the replica headroom. A 1.0/8.0
cascode lowers the least output resistance at 0.9 V to 27.4 TΩ (ff), or to
27.0 TΩ (ss_hot) with the behavioural reference.

Output resistance limit
-----------------------

A coarse unit draws its current from OUT, so its current falls as OUT falls.
With an output resistance R_out it carries I_U − (VDD − V_OUT)/R_out. Let R =
R1 + R2 = 8·R1 and let n coarse units be on. OUT then sits n·R·I_U below VDD,
every unit loses n·R·I_U/R_out, and the output moves back up by n times that
through R. The error is

    e(n) = −n²·R²·I_U / R_out

which grows as n². Against the end-point line, the largest deviation of a
parabola lies at mid-scale and is a quarter of the full-scale error, so in
LSB (I_U·R1) the integral nonlinearity is

    INL = R²·N² / (4·R1·R_out) = 16·N²·R1 / R_out

With N = 31 coarse units this is 15376·R1/R_out.

The coarse units also see the fine part of the code, because the fine steps
move OUT too. At code k = 8n + f, with f fine units on, the first-order error
in LSB is

    ε(k) = −(R1/R_out)·(8·n·k + f·(n + f))

where 8·n·k comes from the coarse units and f·(n + f) from the fine ones. The
fine units sit on FINE, which swings by at most 38 LSB, and their current
passes through R1 alone, so their term never exceeds 266·R1/R_out. Evaluated
over all 256 codes against the end-point line, ε gives a largest INL of
16234·R1/R_out at code 127. The coarse term alone gives 16256·R1/R_out, so
the fine units change the result by 0.1 %. The difference from 15376 comes
from the end-point line, which runs to code 255 and not to code 248.

The bow must stay under 0.05 LSB, so R_out must be at least 324700·R1. R1
is largest at the high resistor corner (res_xhigh_po at 2300 Ω/sq against
2000 Ω/sq typical), where it is 135.2 kΩ. The limit is therefore 44 GΩ, and
this is the minimum of the unit_rout row. The same error also adds at most
1716·R1/R_out of DNL, which is 0.005 LSB at the limit.

The row uses the chord from 1.2 V to 1.8 V and not a small-signal value,
because the bow follows the total current change over the swing. The chord
is lower than the small-signal value at 1.5 V (12073 GΩ against 14180 GΩ at
tt), because the output switch acts as a second cascode only while it is
saturated, and it leaves saturation near the low end of the swing.

Unit current bounds
-------------------

The bench feeds exactly 20 nA into a replica of the unit, so the unit
departs from 20 nA only by the systematic error of its own mirror. The
replica switch is in triode with its drain at VB, while the unit switch is
saturated with the cascode drain near 1.1 V. The cascode attenuates this
difference of about 0.57 V, and the source with its cascode (1.4·10^11 Ω at
tt, from the hand calculation below) turns it into about 4 pA, or 0.02 %.

The unit_current row allows 19.6 nA to 20.4 nA (±2 %). The span window of
0.45 V to 0.75 V is ±25 % about 0.60 V. It must also absorb the ±6 % V_GS
drift of I_REF and the errors of the bias block, and a third shorter output
resistor must still fail it at one corner. Giving the unit mirror 2 % leaves
the rest of that margin to the bias block. The bound also trips when the
source loses its drain voltage, as the cascode bias table shows at 0.55 V,
where ss reads 20.655 nA with 14 mV on the source drain.

Results
-------

These figures are for the committed cell (a stack of three 0.79/14.975 µm
parts) with V_CAS at 0.8 V, from ``signoff sim signoff/trim8.toml unit
--corner C --schematic`` on build/netlist/trim8_unit.spice.

======  ======  =========  ========  =======  ======  ===========
Corner  iu_na   rout_gohm  ioff_pa   vsrc_mv  vb_mv   headroom_mv
======  ======  =========  ========  =======  ======  ===========
tt      20.002  21475      0.010002  235.11   636.45  402.83
ss      20.002  16097      0.010002  217.71   659.61  443.07
ff      20.002  23716      0.010002  252.41   613.61  362.99
ss_hot  20.002  19331      0.010002  257.24   632.32  376.54
======  ======  =========  ========  =======  ======  ===========

The next figures are from the extracted layout, from ``signoff sim
signoff/trim8.toml unit --corner C`` after ``signoff run signoff/trim8.toml
--only drc,lvs,pex,spec -v``, which passes both rows on the same netlist.

======  ======  =========  ==========  =======  ======  ===========
Corner  iu_na   rout_gohm  ioff_pa     vsrc_mv  vb_mv   headroom_mv
======  ======  =========  ==========  =======  ======  ===========
tt      20.002  21476      0.00064705  235.11   636.47  402.85
ss      20.002  16094      0.00064705  217.71   659.63  443.09
ff      20.002  23719      0.00064705  252.41   613.63  363.01
ss_hot  20.002  19329      0.2846      257.24   632.34  376.56
======  ======  =========  ==========  =======  ======  ===========

Both rows hold at every corner. The output resistance is about 365 times
the limit at the worst corner (ss). The 2.2/20 source of the hand
configuration gave 11006 GΩ there. The cell is 53.82 µm by 3.74 µm
(201.29 µm², signoff's area figure), against 28.52 µm by 3.74 µm for the
2.2/20 source, because the three parts lie side by side.

Note that the schematic netlists give no drain areas, so there ioff_pa reads
the same 0.010 pA floor of the model at every corner and is not a junction
leakage. The extracted netlist carries the drain areas, and the leakage then
rises to 0.28 pA at ss_hot. All 31 coarse units off leak about 9 pA, which
moves OUT by about 8 µV (0.004 LSB) through R1 + R2.

Hand calculation
----------------

The test tests/unit_rout.test runs ngspice on the unit at tt with OUT at
1.5 V and the bench bias. It reads gm, gds and gmbs of every device in the
current path and stacks them as cascodes. Each stage above a resistance R
below it gives

    R_stage = r + R·(1 + (gm + gmbs)·r),   r = 1/gds

Source and cascode together give r_src + r_cas + (gm_cas + gmbs_cas)·r_cas·r_src.
At 1.5 V the output switch is saturated, so it is a third stage and not an
on-resistance. Run it with ``tclsh tests/unit_rout.test``.

The test reads the source parts from the netlist, so a source stack adds
one stage for each part, stacked from VSS up with the same formula. The
lower parts of a stack work in triode, so the saturation check takes the
voltage across the whole source. The figures below are from the committed
cell.

=======  =========  =========  =========  ========
Device   gm (S)     gds (S)    gmbs (S)   vds (V)
=======  =========  =========  =========  ========
XMsrc1   2.130e-07  8.328e-07  5.146e-08  0.0212
XMsrc2   2.595e-07  5.141e-07  6.181e-08  0.0307
XMsrc3   3.949e-07  3.092e-09  9.134e-08  0.1832
XMcas    4.649e-07  2.077e-09  1.013e-07  0.8602
XMon     4.932e-07  5.782e-09  6.884e-08  0.4047
=======  =========  =========  =========  ========

==================================  ==========
Quantity                            Value (Ω)
==================================  ==========
source stack alone                  9.399e+08
source and cascode                  2.576e+11
source, cascode and switch (hand)   2.530e+13
small-signal from .ac at 1 mHz      2.522e+13
==================================  ==========

The hand value is 0.29 % above the small-signal one. The test allows 10 %.
The stacked formula is exact for the gm, gds and gmbs model of the
devices, and what it leaves out (junction conductances and the 1e-18 S
gmin) is far below 1 %. A wrong stage count is off by about a factor of 100,
and dropping gmbs makes the hand value 38 % low, so both fail the 10 %
tolerance.

The same test runs benches/unit.sp itself on the schematic netlist at tt and
compares its chord with the hand value at mid-swing. The chord reads
2.148e+13 Ω against 2.530e+13 Ω by hand, 15 % lower, because the output
switch leaves saturation near 1.2 V. The test allows 25 %, so a factor of 2
in the bench's figure or a reversed sign fails it.
