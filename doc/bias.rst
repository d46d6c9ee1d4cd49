Bias block
==========

The bias block trim8_bias sets the unit current I_U of every unit cell and
gives the cascode bias V_CAS. A resistor R_B from VDD feeds a reference
branch of M copies of the unit's own source stack, cascode and output
switch, with the switch drain tied to VB, so the branch is a diode and
carries

    I_REF = (VDD - VB) / R_B,    I_U = I_REF / M

R_B is res_xhigh_po, the material of the output resistor R1, so the span
255 I_U R1 goes as R1/R_B and the resistor corner cancels. What is left is
the drift of VB over process and temperature. R_B is a string of equal
segments with a tap one segment above VB, so V_CAS comes from the same
current and needs none of its own:

    V_CAS = VB + (VDD - VB) R_cas / (R_top + R_cas)

VB is decoupled to VSS by an nfet_01v8 used as a MOS capacitor. The block
has no start-up circuit, because R_B always pushes current into the diode.
Every nfet_01v8 body and the body of every resistor segment is on VSS, and
the block holds no ideal element.

=====  =========  ============================================
Port   Direction  Description
=====  =========  ============================================
VB     output     gate line of the unit sources
VCAS   output     gate line of the unit cascodes
VDD    supply     1.8 V
VSS    supply     ground, substrate and the capacitor's plate
=====  =========  ============================================

``avert emit`` draws the schematic from cfg/trim8.tcl with the procedure
``::avert::schematic::bias``. The table gives the devices of the committed
configuration.

===========  ==================================  =====  ======  ==  ==============================
Instance     Role                                W      L       m   Terminals
                                                 (µm)   (µm)
===========  ==================================  =====  ======  ==  ==============================
XRb1..XRb6   R_top, res_xhigh_po                 0.35   112.81  1   VDD to VCAS through t1 to t5
XRb7         R_cas, res_xhigh_po                 0.35   112.81  1   VCAS to VB
XMsrc1..3    reference source stack              0.79   14.975  10  VSS up to src, gates on VB
XMcas        reference cascode                   1.0    4.0     10  D cas, G VCAS, S src
XMsw         reference switch, closes the diode  0.42   0.5     10  D VB, G VDD, S cas
XMcap        VB capacitor                        9.285  20      8   G VB, D, S and B on VSS
===========  ==================================  =====  ======  ==  ==============================

The configuration keys are bias_m (M), rb_w and rb_l (width and length of
one segment), rb_top and rb_cas (segments above and below the tap), and
cvb_w, cvb_l and cvb_m (the capacitor's width, length and count). They
come as a group, a configuration with some of them and not all is refused,
and cvb_l may not exceed the 20 µm of the longest nfet_01v8 model bin.

Sizing
------

``avert size`` sizes the bias after it has chosen the unit source and the
unit resistor (doc/size.rst). The steps are these.

#. M is the target reference current of 200 nA over I_U, rounded, so 10
   for trim8.
#. VB comes from an operating point of one replica unit at I_U at the
   nominal corner, with VCAS at 0.8 V. The replica is fed from a current
   that gives way above the supply, as in the unit bench, because a plain
   ideal source can settle the stacked source at a false VB in the
   kilovolts. The run gave 636.44 mV at tt.
#. R_B is (VDD - VB)/(M I_U), 5.818 MΩ. The segments are of the narrowest
   res_xhigh_po width in the tables, for the least area, and the resistance
   of one segment is the sheet and end resistance of the resistor table at
   tt. size takes the fewest equal segments whose best tap puts V_CAS
   within 10 mV of 0.8 V, with each segment inside the characterised
   lengths, because every segment adds two contact heads. Six segments
   give 0.830 V at best, and seven, tapped after six, give 0.8027 V.
#. One 10/20 µm nfet_01v8 with its gate at VB is probed for its
   capacitance, from the AC current of its gate at VB's operating point.
   It gave 1.3466 pF at tt, so the capacitor is the least count of such
   devices that reaches the ``-cvb`` value of the noise estimate (10 pF),
   eight, with the width trimmed down so that the eight give 10 pF.
#. The bias as drawn is simulated at every corner. size stops and writes
   nothing if V_CAS leaves 0.7 V to 0.9 V at any corner, if the block draws
   more than 1 µA, or if I_U at tt or the capacitor at tt misses its
   target by more than 1 % or 2 %.

The step prints its choices and the check of every corner, and the
configuration carries a comment line with the figures at tt.

Results
-------

The operating points come from the bias check of ``make size``, which
wrote the committed cfg/trim8.tcl. The span is 255 I_U R1 with R1 of each
corner from the resistor tables, and it stays within 1.2 % of 0.6 V,
because R1 and R_B move together.

======  =======  =========  ==========  ========  ========  ================
Corner  VB (mV)  V_CAS (V)  I_REF (nA)  I_U (nA)  Span (V)  VB capacitor (pF)
======  =======  =========  ==========  ========  ========  ================
tt      636.41   0.8027     199.944     19.994    0.5998    10.002
ss      649.15   0.8136     171.963     17.196    0.5933    9.983
ff      625.51   0.7933     237.430     23.743    0.6055    10.034
ss_hot  622.35   0.7906     175.969     17.597    0.6070    9.810
======  =======  =========  ==========  ========  ========  ================

The bench benches/bias.sp ramps VDD from 0 V to 1.8 V in 10 µs and runs
to 300 µs. Besides trim8_bias it holds the gate load of the 38 units of
trim8 (one trim8_unit with m=38, switched on, on a supply of its own), so
VDD carries the bias block alone. It prints the final V_CAS, VB and supply
current, and the time from the start of the ramp until VB (start_us) and
V_CAS (vcas_start_us) stay within 1 % of their operating point at full
supply. A node under 0.1 V counts as outside the window, so a bias that is
dead at its operating point too reads the stop time. The deck integrates
with the gear method, because the trapezoidal rule rings the capacitor
currents by 0.5 nA from one point to the next after settling.

The bench is the bias bench of signoff/trim8.toml, whose rows bias_vcas,
bias_current and bias_startup judge V_CAS, the supply current and start_us.
trim8_bias has no layout, so signoff runs the bench on the schematic netlist,
and the three rows stand in signoff/pending as open items of the layout.

The figures below are from ``tclsh tests/bias.test``, which runs the bench
on the schematic netlist as signoff does. ``signoff sim signoff/trim8.toml
bias --corner C --schematic`` gives the same figures at each of the four
corners. One run takes 1.1 s (ff) to 5.7 s (ss) of ngspice CPU time.

======  =========  =======  ===========  ========  ==============  =============
Corner  V_CAS (V)  VB (mV)  Supply (µA)  start_us  vcas_start_us   Hand model
                                                                   (µs)
======  =========  =======  ===========  ========  ==============  =============
tt      0.8027     636.41   0.1999       48.05     46.05           65.70
ss      0.8136     649.15   0.1720       54.55     52.35           75.63
ff      0.7933     625.51   0.2374       41.85     40.15           56.33
ss_hot  0.7906     622.35   0.1760       56.75     54.35           74.25
======  =========  =======  ===========  ========  ==============  =============

Start-up bound
--------------

At first VB charges through R_B from the rising supply, and the diode takes
over as VB nears its operating point. The hand model is

    C dV/dt = (VDD(t) - V)/R_B - I_REF exp(k (V - VB))

where k follows from the small-signal conductance g at VB as
k = (g - 1/R_B)/I_REF, and C is the whole capacitance on VB. The test
reads C and g from an AC run of the bench circuit at its operating point
(18.66 pF and 3.081 µS at tt, so k = 14.55 /V, the gm/ID of the source) and
integrates the model with the same ramp. A MOS gate has less capacitance
below threshold than at VB, so the model, which uses the capacitance at VB
throughout, is an upper estimate. The charging part alone is
R_B C ln(VDD/(VDD - VB)), 47 µs at tt, and the exponential approach to the
1 % window adds the rest. The bench lies at 0.72 to 0.76 of the hand
model at every corner.

The bound is 80 µs, the hand model at its slowest corner (75.6 µs at ss)
rounded up. A trim DAC sets its code once at power-up and has no start-up
requirement of its own, so the bound holds the block to its design and
catches a reference that starts at half its current or with twice its
capacitance. The bench stops at 300 µs, so a bias that never starts fails
by a wide margin.

Area
----

The estimate takes each resistor segment with the margins of the committed
trim8_res cell around its body (2.24 µm by 43.03 µm around a 0.69/37.33 µm
resistor, so 1.55 µm across and 5.70 µm along), and each transistor with
its gate area.

===========================================  ===========
Part                                         Area (µm²)
===========================================  ===========
R_B, 7 segments of 1.90 µm by 118.51 µm      1576
Reference branch, 10 x (35.49 + 4.0 + 0.21)  397
Reference resistor and mirror                1973
VB capacitor, 8 x 9.285 µm by 20 µm          1486
Whole block                                  3459
===========================================  ===========

The resistor part is a ceiling. The kit's Magic generator
(``sky130::sky130_fd_pr__res_xhigh_po_0p35_draw`` with nx 7 and a guard
ring) places the seven segments side by side in one ring in 6.99 µm by
118.63 µm (829 µm²). The mirror part is a floor. Drawn as ten cells like
trim8_unit (201.29 µm² each), the mirror would take about 2000 µm².

The VB capacitor is as large as the reference resistor, because the gate
gives only 6.7 fF/µm² at VB. Its size follows the ``-cvb`` value that the
noise estimate of ``avert size`` assumes, and the capacitance on VB sets
the start-up time. The noise estimate of ``avert size`` at tt and full
scale, run with the committed source and other ``-cvb`` values, shows what
the capacitor buys.

=========  ==============  ======================
``-cvb``   VB line (µV)    Total estimate (µV rms)
=========  ==============  ======================
0          714             738
2.5 pF     325             375
5 pF       253             314
10 pF      196             271
20 pF      155             243
=========  ==============  ======================

The noise row is a stretch row that every value misses. 5 pF would save
743 µm² and 11 µs of start-up at tt (37.25 µs from benches/bias.sp with
the capacitor netlisted as four devices) for 43 µV more of the estimate. Note
that the estimate models the VB line as one replica at I_U behind
the capacitor and leaves out R_B and the M = 10 reference.

Checks
------

=================  =================================================================
Tests              What they hold
=================  =================================================================
bias-1.1           the netlist of cfg/trim8.tcl: port order, the R_B chain from VDD
                   through VCAS to VB, M copies of the unit's devices, the switch
                   drain on VB, the capacitor, every body on VSS
bias-2.1           I_REF at tt against (VDD - VB)/R_B with R_B from a lone segment in
                   ngspice, within 1 % (one segment short is 17 % off), V_CAS against
                   the tap within 2 mV, and I_U within 1 % of 20 nA
bias-2.2           the capacitor at tt against 10 pF within 2 %
bias-3.1 to 3.4    start-up at each corner: VB and V_CAS enter their windows before
                   200 µs and end on their operating points, V_CAS inside 0.7 V to
                   0.9 V, supply above 0 and at most 1 µA
bias-3.5           the bench's start time between 0.5 and 1 times the hand model at
                   every corner
bias-4.1 to 4.3    the start figure on stand-in cells that enter the window from above
                   and below (29.05 µs against 29.09 µs by hand), that end 1.01 %
                   off (the stop time), and on a bias with R_B open at VDD (the stop
                   time)
bias-5.x           a missing or garbled bias key refused by the schematic and by the
                   configuration reader
size-8.x           in tests/size.test, the segment count, R_B and tap by hand, the
                   10 mV edge of the tap, the capacitor count and width by hand, bad
                   input, and the committed keys against the tables
config-4.x, 5.x    in tests/config.test, each bias key just past its range, garbled,
                   or missing from the group
=================  =================================================================
