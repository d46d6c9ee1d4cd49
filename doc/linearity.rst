Linearity bench
===============

The linearity bench holds trim8 to the rows monotonic, dnl, inl,
dnl_systematic, supply, span, carry_sigma and carry_agreement. It is a
``command`` bench of signoff (benches/linearity.tcl, with the package
lib/avert/linearity.tcl). signoff runs it once for each corner and
mismatch sample. Each run writes its ngspice decks into folders of its own
under the run folder, around the netlist and model header that signoff
hands over, and prints its figures.

You run it for one corner with::

    signoff sim signoff/trim8.toml linearity --corner tt --schematic

Until the trim8 layout exists, signoff judges every row on the schematic
netlist, in the items ROW/schematic.

Method
------

The bench visits 67 codes: 0, 1, 2, 4, 8k for k = 1 to 31, 8k + 7 for
k = 0 to 30, and 255. One DC sweep reaches all of them. D0 to D7 are
behavioural sources that follow the swept voltage, the supply ramps up in
eight points with code 0 on the inputs, and each code sits on a plateau
that the sweep reaches from the one before, so no code needs a cold
operating point.

Between two plateaus the sweep takes five points. The inputs move a
quarter of the way at each of the first four, and the fifth repeats the
fourth. At these points a conductance of 1 mS holds OUT and FINE near the
voltages that the codes give, and holds every decoder line of the
schematic near its rail. A line that rises reaches its rail at the second
point and a line that falls leaves its rail only then, so the switch to
the new side of each unit turns on before the old one turns off and the
cascode stays in saturation. On every plateau the holds are zero, so the
plateau values carry no trace of them.

===========================================  ============================
Sweep setting                                Value
===========================================  ============================
ngspice mode                                 ``ngbehavior=spe``
reltol, vntol, abstol                        1e-6, 1e-8 V, 1e-14 A
bypass, solver                               on, KLU
points between plateaus                      5 (inputs at 1/4, 1/2, 3/4,
                                             1, 1)
hold conductance                             1 mS
===========================================  ============================

In the HSPICE mode of ngspice every point of a DC sweep starts from scratch,
so the bench selects the Spectre mode. tests/linearity.test compares
plateaus with cold operating points under signoff's own start-up lines.
reltol is tight because the DNL comes from differences of plateau voltages
near 1.5 V.

Plateau checks
--------------

Every plateau is checked before it is used.

================  ===================================================
Check             Bound
================  ===================================================
node voltages     every node of the block, the nodes inside the kit's
                  device models included, within VSS − 0.1 V and
                  VDD + 0.1 V
supply current    drawn from VDD, above 0 and below 1 mA
decoder lines     each line of the schematic within 10 % of VDD of the
                  rail that the code asks
numbers           every value a finite number
================  ===================================================

The supply bound is a physical one, far above the 8 µA row, so that a
supply fault is measured by its row and not voided. The bench takes the
probed nets (VB, VCAS, FINE and the 68 decoder lines) from the labels of
xschem/trim8/trim8.sch, and a net that the netlist lacks ends the run with
a message that names it. The ngspice logs are read line by line. Gmin
stepping, singular-matrix warnings and range errors of the kit's
res_xhigh_po expression are Newton failures that ngspice recovered from,
and the bench counts them and leaves the verdict to the plateau checks.
Any other line that the bench does not know ends the run.

The table plateaus.txt in the run folder keeps every net of the netlist at
every plateau, with the method that solved it. The nodes inside the kit's
device models are checked but not kept.

Fallback
--------

A plateau that the sweep does not reach, or that fails a check, is solved
again alone. A transient with backward Euler (``method=gear maxord=1
trtol=1000``) starts from the last accepted plateau, whose node voltages
become its initial condition, switches the inputs to the refused code in
20 ns and is read after 50 µs. It must write a rawfile whose last point
lies within 0.1 % of that stop time, and its end point is checked like any
plateau. The sweep then goes on from there, with the transient's node
voltages as nodesets of its first point. A code 0 that the first sweep does
not reach is solved by a transient of 200 µs from a supply ramp of 10 µs. A
run whose fallback fails a check prints no figure and exits non-zero,
naming the code, the node and the value. ngspice 45 exits 1 after an
aborted transient, and the run then ends naming the aborted analysis and
the log.

Figures
-------

From the plateau voltages V(code) of OUT the bench takes the weight of each
fine bit, V(0) − V(1), V(0) − V(2) and V(0) − V(4), and of each coarse unit,
V(8(k−1)) − V(8k). A behavioural loop builds all 256 outputs from these
weights. Steps are counted in the direction of the transfer, which falls as
the code rises, in the LSB of the end points (B(0) − B(255))/255.

=================  ====================================================
Figure             Meaning
=================  ====================================================
min_step_lsb       smallest step of the behavioural transfer (LSB)
dnl_lsb            largest \|step − 1\| (LSB)
inl_lsb            largest \|INL\| against the end-point line (LSB)
span_v             V(0) − V(255) at transistor level (V)
idd_ua             supply current at code 255, bias included (µA)
carry_ratio        (the 127 to 128 step in the run's own LSB − 1), over
                   carry_sigma_lsb of cfg/trim8.tcl at the run's corner
carry_agree_lsb    largest difference between the 31 carries 8k+7 to
                   8k+8 at transistor level and in the behavioural loop
hand_span_v        255 I_U R1 from the run's own operating point (V)
cpu_s              CPU time of the run, ngspice and the bench (s)
fallback_codes     codes solved by the fallback transient
plateaus_checked   plateau checks made, the refused ones included
=================  ====================================================

No row judges the last three. The carry_sigma row takes the sigma of
carry_ratio over the 40 samples of a corner. For hand_span_v, I_U is
(VDD − VB)/(R_B M), with R_B as rb_top + rb_cas segments. R1 and one R_B
segment are lone resistors of the configuration's geometry in the same
deck at the same corner.

Results
-------

The figures come from ``signoff sim signoff/trim8.toml linearity --corner
tt,ss,ff,ss_hot --schematic --samples 40 -j 6`` on the schematic netlist
with the searched switching order of doc/layout.rst, run on an 8-core
machine. Every one of the 164 runs finished by the sweep alone, so no code
needed the fallback.

======  ==========  =========  =========  ===========  ===========
Corner  Least step  Worst DNL  Worst INL  Carry sigma  Carry agree
======  ==========  =========  =========  ===========  ===========
tt      0.583       0.417      0.705      0.846        0.00245
ss      0.577       0.423      0.717      0.868        0.00243
ff      0.592       0.408      0.689      0.822        0.00245
ss_hot  0.614       0.386      0.646      0.865        0.00245
======  ==========  =========  =========  ===========  ===========

The switching order decides which instance each mismatch draw of a sample
lands on, so a new order draws new samples of the same statistics. Under
the centre-out order the same run gave worst INL figures of 0.85 to
0.95 LSB and carry sigmas of 1.02 to 1.08, while the worst DNL and the
least step stayed within 0.001 LSB of the figures above.

Every sample meets every row at every corner. The runs without mismatch
give these figures.

======  =======  ========  ========  ========  ===========
Corner  DNL      INL       Span (V)  Hand (V)  Supply (µA)
======  =======  ========  ========  ========  ===========
tt      0.00251  0.01125   0.60001   0.60003   0.960
ss      0.00248  0.01111   0.59342   0.59345   0.826
ff      0.00251  0.01135   0.60566   0.60568   1.140
ss_hot  0.00251  0.01132   0.60719   0.60721   0.845
======  =======  ========  ========  ========  ===========

The nominal DNL of 0.0025 LSB is the output resistance of the units and the
FINE node's swing, and the INL of 0.011 LSB is the bow of the finite output
resistance (doc/unit_rout.rst). The spans lie within 1.35 % of their mean,
and the hand span agrees with the measured one to 0.005 %.

Cost
----

The CPU time of a run (cpu_s, ngspice and the bench together) over the 41
runs of each corner in the 2-core CI run (``taskset -c 0,1 bash .ci/run``
on a clean clone of commit 71f1790), where every run finished by the
sweep alone:

======  =========  ============  ==============
Corner  Mean (s)   Largest (s)   Fallback codes
======  =========  ============  ==============
tt      7.78       9.88          0
ss      8.31       10.88         0
ff      9.26       11.99         0
ss_hot  8.50       10.44         0
======  =========  ============  ==============

The 164 runs took 23.1 CPU minutes, a mean of 8.46 s a run. The sum of
cpu_s agrees with the 23.5 CPU minutes that the CI step took as a whole.
The 8-core run of the results above, six runs at a time, took 32.4 CPU
minutes, a mean of 11.9 s a run and 16.5 s at most. Its corner means
were 13.1 s (tt), 13.8 s (ss), 10.3 s (ff) and 10.2 s (ss_hot).

The sweep shape was chosen on the 19 ff samples that the first bench
refused, and then run on all 160 samples. Each variant ran with
signoff's own headers and netlists of those samples, and the table gives
ngspice's CPU alone. A gmin stepping is ngspice's fall-back to a cold
operating point after a failed sweep point, and the first point of every
run counts one.

==========================================  ======  ==============  ============  ========
Sweep between plateaus                      Runs    Gmin steppings  Non-physical  Mean CPU
==========================================  ======  ==============  ============  ========
inputs in one step, OUT and FINE held       19 ff   8 to 47 a run   3 runs        23.0 s
the same, decoder lines held at 10 mS       19 ff   1 to 42 a run   none          15.5 s
lines at 1 mS, four steps, both sides       160     1175 in all,    none          20.6 s
switched together, itl2 = 1000                      591 at ss_hot
the same, eight steps                       160     389 in all      none          14.1 s
lines at 1 mS, four steps, new side first,  160     0 or 1 a run    none          9.1 s
itl2 = 50 (chosen)
the same, two steps, itl2 = 1000            160     641 in all,     1 run         13.6 s
                                                    481 at ff
==========================================  ======  ==============  ============  ========

With both sides of the changing units switched together, the sweep passes a
point where both switch gates sit near mid-rail, the cascode leaves
saturation and every node of the unit moves. Newton then fails on about
one code change in two for some samples, always on the same kind of change
for a given sample, and ngspice falls back to a cold operating point.

CI
--

The same 2-core run took 20 min 45 s of wall time and 36 CPU minutes in
all, against the 60 minutes that CI allows.

==============================  ==========  ===========
CI step                         Wall (s)    CPU (min)
==============================  ==========  ===========
make test                       291         5.3
make data                       65          2.1
make size-check                 178         4.9
signoff run                     710         23.5
==============================  ==========  ===========

The signoff step holds the 164 linearity runs (23.1 CPU minutes) and the
unit and bias benches. The same CI on 6 cores (``taskset -c 2-7``, commit
5c1bad4, run beside the 2-core one) took 11 min 2 s.

Tests
-----

tests/linearity.test holds the behavioural loop to hand calculations (an
ideal DAC, one coarse weight of 8.6 LSB giving DNL 0.59624 and INL 0.29812,
a negative step, the worse of two errors in both orders, and cases just past
0.5 LSB DNL and 1 LSB INL). On a recorded table (tests/cases/linearity/good,
reduced from a nominal tt run by tests/cases/linearity/reduce.tcl) it makes
one failing copy for each check: a ladder node at 487 V, VB at −0.83 V with
OUT in range, a supply current of −1.8 mA, a decoder line at mid-rail, a
code missing, a value that is not a number and a garbled row. Values just
inside every bound pass and values just past it fail, and the worse of two
nodes or two lines is named in both orders. A recorded log of recovered
Newton failures is counted, and a log with a line the bench does not know
fails.

On build/netlist/trim8.spice it runs the bench at the four corners and
checks the carry agreement, the span against the hand span, the span spread
against 6 % and the supply against 48 I_U. A netlist with the line C5
renamed ends the run naming the net. Plateaus of the nominal tt run and of
ff sample 3 (codes 0, 127 and 255) equal cold operating points under
signoff's start-up lines within 1 µV, and the cold points pass the checks.
All 256 codes of tt sample 5, swept at transistor level, give the DNL and
INL of the behavioural loop within 0.01 LSB, and the same comparison
catches a swapped fine weight and a coarse weight of the wrong sense.

The figures behind the rows dnl, inl, monotonic, carry_sigma and
carry_agreement are held to hand values within 1e-6 LSB on tables of OUT
built for the purpose (tests/cases/linearity/hand, written by make.tcl
there). OUT falls from 1.8 V by 2 mV for each unit of weight, and each table
takes the place of OUT in the recorded table, so every plateau check still
passes. carry_ratio takes a carry sigma of 0.2 LSB from a test copy of the
configuration.

=====================  ==============================  ==============================
Case                   Weights                         Hand figures (LSB)
=====================  ==============================  ==============================
carry_miss             ideal, OUT at 63 up 0.25        carry_agree_lsb 0.25
carry_pair_a, _b       ideal, carries at 39 and 199    carry_agree_lsb 0.30 in both
                       off by 0.10 and 0.30            orders
coarse_7p4             segment 16 of 7.4               DNL 0.599057, INL 0.299528,
                                                       least step 0.400943,
                                                       carry_ratio −2.995283
coarse_8p6             segment 16 of 8.6               DNL 0.596244, INL 0.298122,
                                                       least step 0.997653,
                                                       carry_ratio 2.981221
carry_step             segments 16 and 17 of 8.3       carry_ratio 1.5, DNL 0.3,
                       and 7.7                         INL 0.3, least step 0.7
bow_above, bow_below   segment k of 8 ± 0.01 (k − 16)  INL 1.2, DNL 0.15,
                                                       least step 0.85
=====================  ==============================  ==============================

The bench's -read path prints the same figures. Three deliberate test bugs
in tests/faults, each applied to a copy of the bench, must move a figure by
more than 0.01 on its case. In the CI run of commit 025c2b6, with
linearity_carry_self.patch (each behavioural carry taken from the measured
plateaus) carry_miss gave carry_agree_lsb 0. With
linearity_abs_dropped.patch (DNL and INL without abs()) coarse_7p4 gave DNL 0.0024 and bow_above gave INL 0. With
linearity_carry_offset.patch (carry_ratio without its 1 LSB) carry_step
gave 6.5.

The fallback's own checks are tested with a stand-in ngspice
(tests/cases/standin/ngspice), which answers each kind of deck with a log,
a rawfile and an exit code of the case. The sweep stops before its first
point, so code 0 goes to the cold fallback, which the stand-in answers with
the code 0 plateau of the recorded table and a log of
tests/cases/linearity/fallback. A transient that ngspice 45 aborts (exit 1),
one that stops at 37 µs and exits 0, one 0.11 % short of its stop time, one
without a rawfile, a rawfile without points, a rawfile one value short and
an end point with a decoder line at mid-rail each end the run non-zero with
their message and print no figure. A transient 0.09 % short of its stop is
taken for code 0.

The fallback is tested on ff sample 28 with the one-step sweep of the
first bench, which tests/faults/linearity_one_step.patch (a deliberate test
bug) applies to a copy of the bench. Run over the 40 ff samples in a
patched copy (``signoff sim signoff/trim8.toml linearity --corner ff
--schematic --samples 40``), that sweep lands only this sample on a
plateau that the checks refuse: code 48, with a ladder node at about
1000 V. The bench refuses it, solves it by the fallback and
goes on, and every plateau agrees with the bench's own sweep of the same
sample and with a whole-run transient (200 µs for code 0, then 100 µs a
code) within 1 µV. In the make test run of this design the forced run took
60 s of CPU and the whole-run transient 155 s. The cold fallback from a supply ramp reaches the
nominal plateau of code 0 within 1 µV.
