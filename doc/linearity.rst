Linearity bench
===============

The linearity bench holds trim8 to the rows monotonic, dnl, inl,
dnl_systematic, supply, span, carry_sigma and carry_agreement. It is a
``command`` bench of signoff (benches/linearity.tcl, with the package
lib/avert/linearity.tcl). signoff runs it once for each corner and
mismatch sample, and each run writes one ngspice deck in its own folder
around the netlist and model header that signoff hands over, runs one
ngspice process and prints its figures.

You run it for one corner with::

    signoff sim signoff/trim8.toml linearity --corner tt --schematic

Until the trim8 layout exists, signoff judges every row on the schematic
netlist, in the items ROW/schematic.

Method
------

The deck drives D0 to D7 from behavioural sources that follow one swept
voltage, so a single DC sweep visits 67 codes: 0, 1, 2, 4, 8k for k = 1 to
31, 8k + 7 for k = 0 to 30, and 255. Each code sits on a plateau, and the
sweep reaches it from the last one, which avoids a cold operating point at
every code. The supply first ramps up with code 0 on the inputs. While the
inputs change between two plateaus, a conductance of 1 mS holds OUT and FINE
near the voltages that the next code should give, and it is released on
every plateau, so the plateau values carry no trace of it.

Three settings are not the usual ones.

* ngspice runs with ``ngbehavior=spe`` in place of signoff's
  ``ngbehavior=hsa``. In the HSPICE mode every point of a DC sweep started
  from scratch, as costly as a cold operating point. The Spectre mode gave
  the same operating point of trim8 to the last printed digit, nominal and
  with mismatch, and tests/linearity.test compares a plateau with a cold
  operating point under signoff's own start-up lines.
* reltol is 1e-6, vntol 1e-8 V and abstol 1e-14 A, because the DNL comes
  from differences of plateau voltages near 1.5 V.
* bypass and the KLU solver are on, which cut the time per iteration.

From the plateau voltages V(code) of OUT the bench takes the weight of each
fine bit, V(0) − V(1), V(0) − V(2) and V(0) − V(4), and of each coarse unit,
V(8(k−1)) − V(8k). A behavioural loop builds all 256 outputs from these
weights. Steps are counted in the direction of the transfer, which falls as
the code rises, in the LSB of the end points (B(0) − B(255))/255.

=================  ====================================================
Figure             Meaning
=================  ====================================================
min_step_lsb       smallest step of the behavioural transfer (LSB)
dnl_lsb            largest |step − 1| (LSB)
inl_lsb            largest |INL| against the end-point line (LSB)
span_v             V(0) − V(255) at transistor level (V)
idd_ua             supply current at code 255, bias included (µA)
carry_ratio        (the 127 to 128 step in the run's own LSB − 1), over
                   carry_sigma_lsb of cfg/trim8.tcl at the run's corner
carry_agree_lsb    largest difference between the 31 carries 8k+7 to
                   8k+8 at transistor level and in the behavioural loop
hand_span_v        255 I_U R1 from the run's own operating point (V)
cpu_s              ngspice CPU time of the run (s), not judged
=================  ====================================================

The carry_sigma row takes the sigma of carry_ratio over the 40 samples of
a corner. The offset of one LSB does not change a sigma, and it makes the
figure read as the carry error in predicted sigmas. For hand_span_v, I_U is
(VDD − VB)/(R_B M), with R_B as rb_top + rb_cas segments. R1 and one R_B
segment are lone resistors of the configuration's geometry in the same
deck at the same corner.

A run fails, and prints no figure, when ngspice reports an error or a
singular matrix, when the table lacks a code or holds a value that is not a
number, or when the configuration lacks a key or the corner.

Results
-------

The figures come from ``signoff run signoff/trim8.toml --only spec -j 6``
on the schematic netlist. The worst column is over the samples that
finished.

======  ========  ==========  =========  =========  ============  ===========
Corner  Finished  Least step  Worst DNL  Worst INL  Carry sigma   Carry agree
======  ========  ==========  =========  =========  ============  ===========
tt      35 of 40  0.584       0.416      0.934      0.995         0.00245
ss      36 of 40  0.653       0.365      0.952      1.084         0.00243
ff      21 of 40  0.593       0.408      0.685      0.864         0.00245
ss_hot  39 of 40  0.614       0.386      0.847      1.081         0.00245
======  ========  ==========  =========  =========  ============  ===========

Every sample that finished meets its row. 29 of the 160 sample runs stop on
an ngspice error during a code step, most of them at ff. The errors arise
inside the kit's res_xhigh_po model ("out of range for ^" in its voltage
coefficient) or as a singular matrix, while Newton iterations run far from
the solution, and the bench refuses such a run rather than trust its
plateaus. These rows therefore stand open in signoff/pending with the
figures above.

The runs without mismatch give these figures.

======  =======  ========  ========  ========  ===========  ======
Corner  DNL      INL       Span (V)  Hand (V)  Supply (µA)  CPU (s)
======  =======  ========  ========  ========  ===========  ======
tt      0.00251  0.01125   0.60001   0.60003   0.960        9.07
ss      0.00248  0.01111   0.59342   0.59345   0.826        8.67
ff      0.00251  0.01135   0.60566   0.60568   1.140        7.95
ss_hot  0.00251  0.01132   0.60719   0.60721   0.845        7.88
======  =======  ========  ========  ========  ===========  ======

The nominal DNL of 0.0025 LSB is the output resistance of the units and the
FINE node's swing, and the INL of 0.011 LSB is the bow of the finite output
resistance (doc/unit_rout.rst). The spans lie within 1.35 % of their mean,
and the hand span agrees with the measured one to 0.005 %.

Cost
----

A nominal run takes 7.9 s to 9.1 s of ngspice CPU on the schematic, of
which about 2 s is parsing. The sample runs take longer where Newton needs
gmin stepping at a code step: on average 18.9 s at tt, 15.5 s at ss, 48.6 s
at ff and 9.1 s at ss_hot, with the longest at 85 s (ff). So the 10 s budget
of finding R3 holds for the nominal runs and not for the samples. The 164
runs cost about 62 CPU minutes against the 27 that the CI budget planned.

=============================  ===========
CI step                        CPU minutes
=============================  ===========
unit tests, data, size, emit   15 (est.)
linearity, 164 runs            62
unit and bias benches          1
total so far                   78
=============================  ===========

The first step is the 13 CPU minutes measured for the sizing guide plus
about 2 for the decoder, bias and linearity tests, an estimate from their
run times. On a 2-core machine that is about 40 minutes of wall time, estimated from
these CPU times and not run there, before the layout, the settling and noise
benches and the faults are added. The plan's 60 minutes will not hold once
they are, unless the sample runs get cheaper.

Tests
-----

tests/linearity.test holds the behavioural loop to hand calculations (an
ideal DAC, one coarse weight of 8.6 LSB giving DNL 0.59624 and INL 0.29812,
a negative step, the worse of two errors in both orders, and cases just past
0.5 LSB DNL and 1 LSB INL). It runs the bench on recorded tables with code 7
missing, a value that is not a number and an ngspice error, each of which
must fail. On build/netlist/trim8.spice it runs the bench at the four
corners and checks the carry agreement, the span against the hand span,
the span spread against 6 %, and the supply against 48 I_U (38 units and
the 10-unit reference). It also compares the plateau at code 128 with a
cold operating point under signoff's start-up lines, 5e-8 LSB apart.
