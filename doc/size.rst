Sizing
======

``avert size`` sizes the unit current source and the unit resistor of a
fine-coarse current-steering DAC from the tables that ``avert characterise``
wrote, and writes the configuration that ``avert emit`` draws. It follows
the major-carry budget of the thesis "Sampling Time Error Calibration for
Time-Interleaved ADCs" (Section 5-5-3) and adds a yield rule for the whole
block. You run it from the project's root::

    ./avert size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -out cfg/trim8.tcl

``make size`` runs the same command for trim8. CI runs it again into
build/cfg, and signoff's rebuilt check compares that copy with the committed
cfg/trim8.tcl byte for byte.

Options
-------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Option
     - Default
     - Meaning
   * - ``-bits``
     - required
     - resolution, which must equal ``-fine`` plus ``-coarse``
   * - ``-fine``
     - required
     - binary fine bits, at least 1
   * - ``-coarse``
     - required
     - thermometer coarse bits, at least 1
   * - ``-iunit``
     - required
     - unit current in A; an SI prefix may follow (20n)
   * - ``-dnl``
     - required
     - DNL limit in LSB
   * - ``-sigma``
     - required
     - the thesis rule's k in sigma_carry <= DNL/k, and the block yield
       target (3 is 99.73 %)
   * - ``-out``
     - required
     - the configuration file; its name gives the block name
   * - ``-inl``
     - 1
     - INL limit in LSB, end-point line
   * - ``-span``
     - 0.6
     - full-scale span in V, which sets R1 = span / (2^bits - 1) / I_U
   * - ``-samples``
     - 40
     - Monte Carlo samples that sign-off runs at each corner
   * - ``-yield``
     - 0.9
     - probability that every sample at every corner passes
   * - ``-corners``
     - tt ss ff ss_hot
     - corners by name, from the ``[[corner]]`` tables of ``-limits``
   * - ``-data``
     - data/sky130
     - the characterised tables
   * - ``-seed``
     - 5
     - seed of the behavioural Monte Carlo, and base seed of the
       confirmation decks (seed x 10000 + deck)
   * - ``-draws``
     - 50000
     - DACs drawn by the behavioural Monte Carlo
   * - ``-pairs``
     - 1000
     - unit cell pairs and resistor pairs of the confirmation, at each
       corner
   * - ``-load``, ``-cvb``
     - 1p, 10p
     - output load and VB line capacitance of the noise estimate
   * - ``-noise``
     - none
     - noise limit in V rms at full scale from 1 Hz to 1 MHz (100u); size
       then runs the noise study and writes the least-area design that
       meets it at every corner
   * - ``-limits``
     - signoff/trim8.limits.toml
     - the locked limits file that defines the corners
   * - ``-jobs``, ``-work``
     - the number of cores, build/size
     - ngspice runs side by side, and their run folders

Bad input stops the command before any run and writes nothing. The
configuration is written whole at the end, or not at all.

Method
------

At the carry from code 2^m k + 2^m - 1 to 2^m k + 2^m, with m fine bits,
the 2^m - 1 fine units switch off and one coarse unit switches on. For unit
currents of relative sigma sigma_u and unit resistors of relative sigma
sigma_R the step has a sigma, in LSB, of

    sigma_carry^2 = (2^(2m) + 2^m - 1) sigma_u^2 + ((2^m - 1) + (2^m - 2)^2) sigma_R^2

which is 71 sigma_u^2 + 43 sigma_R^2 for m = 3. The thesis rule asks for
sigma_carry <= DNL/k.

A block with 31 carries, an INL limit and 40 samples at four corners needs
more than that, so size also runs a behavioural Monte Carlo. Each draw is one
DAC with normal unit and resistor errors. For fixed draws every output is
linear in sigma_u, so size finds, for each draw, the range of sigma_u over
which all its steps keep the DNL limit and all its codes keep the INL limit.
The share of draws that pass at a given sigma_u follows by counting. The
block passes sign-off when every one of samples x corners DACs passes, so
each DAC must pass with probability yield^(1 / (samples x corners)), or with
the two-sided coverage of -sigma if that is higher. The yield rule takes the
largest sigma_u that reaches it. size uses the smaller of the two rules.

size then tries every res_xhigh_po width. The unit resistor length gives R1
from the sheet and end resistance of the characterised table at tt, and its
sigma_R comes from the resistor fit at the worst corner. For each width it
searches the unit source for the least gate area whose sigma_u meets the
allowed value at every corner by the Pelgrom fit with its width term. The
search covers W on a 0.01 um grid and L from the shortest to the longest
characterised length, as series stacks of equal parts beyond the 20 um
model bin, and reads gm/ID at I_U from the gm/ID tables at the same
inversion level I_U L/W. A geometry whose I_U/W lies outside the current
densities that the mismatch fit covered is never used, and a current that no
geometry covers is an error. The width with the least total area of units
and resistors wins. A width whose resistors alone, with the least source
that any split allows, cannot beat the best total is skipped.

The chosen unit cell (source stack, cascode and output switch, biased by a
replica with OUT held at 1.5 V) and the unit resistor are confirmed by a
direct Monte Carlo of 1000 pairs each at every corner, in decks of about
1000 kit devices with seeds of their own. If the confirmed sigma_u would drop
the yield below the target, size scales the fit by the worst ratio it found
and sizes and confirms once more. The predicted carry sigma of each corner
comes from the confirmed sigma_u and sigma_R.

The noise estimate is a hand model at tt and full scale, which size makes
after it has sized the bias. A ``.noise`` run of one unit on a quiet VB line
gives the unit's current noise spectrum S_u, and an AC source in the gate
of a copy gives its gm and its gate capacitance on VB. The model has three
terms, each passed through the output pole of R1 + R2 with the load and
0.1 pF of wiring and integrated from 1 Hz to 1 MHz:

* units: S_u of each unit that is on, through R1 + R2 (coarse) or R1 (fine),
  added in power;
* VB line: the noise of the M reference devices (M S_u) and of R_B (4kT/R_B)
  into the conductance M gm + 1/R_B, filtered by the VB capacitor and the
  gates of every unit and reference device, and added coherently over every
  unit that is on;
* resistors: 4kT (R1 + R2).

A second ``.noise`` run, of a unit on a one-unit replica line behind
``-cvb``, is the check of the VB line term (size-7.2).

Noise study
-----------

With ``-noise`` size looks for the least-area change that meets the limit
at every corner of ``-corners``. It runs the noise deck at each corner and
searches four levers with the hand model:

=============================  ===================================================
Lever                          Range
=============================  ===================================================
unit source                    sources of the tables with a lower gm/ID that still
                               meet the sized sigma_u; S_u and gm follow gm/ID,
                               the gate capacitance the gate area
mirror ratio M                 1, 1.5, 2, 3 and 4 times the sized M, up to the
                               1 µA bias budget at the corner that draws the most
VB capacitor                   1 to 8 times ``-cvb``
capacitor at OUT               from 0 up to the largest that settles one LSB to
                               half an LSB in 85 % of the settling row's limit,
                               at the corner with the most resistance
=============================  ===================================================

The area of a change is estimated from the layout plan's shares: the unit
array (9000 µm²) grows with the source's gate area, the mirror holds M
replicas, R_B shrinks with 1/M, and both capacitors are drawn at the VB
capacitor's density. The command prints the sized design and the proposal
(or, when nothing meets the limit, the quietest design it found) at each
corner, with the area against the area row.

If the sized design meets the limit, it is written unchanged. If a proposal
meets it, size takes it: a new source is confirmed by the same Monte Carlo,
the bias is sized again for the new M and VB capacitor, and a capacitor at
OUT is drawn as an nfet_01v8 MOS capacitor (keys cout_w, cout_l and cout_m),
sized from a probe at the full-scale output. The adopted design is estimated
again, and the command stops if it then misses the limit. If nothing meets
the limit, the command stops and writes nothing.

Last, size sizes the bias block for the chosen unit. It takes VB from an
operating point of the replica at tt, sets R_B so that I_REF/M gives the
span at tt, places the V_CAS tap as near 0.8 V as the segment count allows,
and sizes the VB capacitor to ``-cvb``. The bias guide (doc/bias.rst) gives
the steps and the checks that stop the command.

trim8
-----

These figures are from ``make size``, which runs the command at the top of
this page with ``-data data/sky130``, and which wrote the committed
cfg/trim8.tcl. Each DAC must pass with probability 0.99934
(0.9^(1/160)), which is above the 0.99730 of a 3 sigma block target. The
thesis rule allows sigma_carry = 0.5/3 = 0.1667 LSB.

==========  ============  ===========  ===========  ===================================
Resistor    sigma_R       sigma_u,     sigma_u,     Outcome
(µm)        (fit, worst)  thesis rule  yield rule
==========  ============  ===========  ===========  ===================================
0.35/15.99  1.951 %       1.267 %      0.356 %      no source in the tables reaches it
0.69/37.33  0.910 %       1.847 %      1.115 %      0.75/44.79 source, 1483 µm²
1.41/79.69  0.435 %       1.949 %      1.149 %      0.70/44.835 source, 2092 µm²
2.85        skipped                                 8 resistors alone 3749 µm²
5.73        skipped                                 8 resistors alone 15310 µm²
==========  ============  ===========  ===========  ===================================

The 0.69 µm resistor wins. The first confirmation of the 0.75/44.79 µm
source gave a worst sigma_u of 1.134 % against 1.115 % by the fit, and a
probability of 0.852 that all 160 samples pass. size scaled the fit by 1.0256
and chose the source below, whose confirmation gives 0.923.

=======================  ===============================================
Quantity                 Value
=======================  ===============================================
Unit source              0.79/44.925 µm, three parts of 14.975 µm
gm/ID at I_U             14.54 (tt), 12.60 to 14.83 over the corners
Unit resistor            res_xhigh_po 0.69/37.33 µm, R1 117.648 kΩ at tt
Cascode, switches        1.0/4.0 µm, 0.42/0.5 µm, V_CAS 0.8 V
Gate area of 38 units    1349 µm² (35.5 µm² each)
Area of 8 resistors      206 µm²
Units and resistors      1555 µm²
=======================  ===============================================

The hand design of the architecture (2.2/20 µm sources and the same
resistors) has 1672 µm² of gate and 1878 µm² in all, and its unit sigma
is 1.23 % by the fit at tt and ff, above the 1.115 % that the yield rule
allows.
Note that the least gate area is not the least cell area. The stack of three
lies in a trim8_unit cell of 201.29 µm², against 106.66 µm² for the 2.2/20
source (doc/unit_rout.rst).

======  =================  ====================  =====================
Corner  sigma_u fit /      sigma_R fit /         predicted carry sigma
        confirmed          confirmed
======  =================  ====================  =====================
tt      1.066 % / 1.085 %  0.909 % / 0.913 %     0.1093 LSB
ss      1.042 % / 1.065 %  0.909 % / 0.913 %     0.1079 LSB
ff      1.087 % / 1.103 %  0.909 % / 0.913 %     0.1106 LSB
ss_hot  0.925 % / 0.947 %  0.910 % / 0.913 %     0.0998 LSB
======  =================  ====================  =====================

The fit lies 1.4 % to 2.3 % below the 1000-pair confirmation at every
corner. That is about one standard error of a sigma from 1000 pairs
(2.2 %), and the confirmed values are the ones recorded. The carry sigma is
recorded in LSB only. The bias block makes I_U track 1/R (doc/bias.rst), so
the span and the LSB stay near 0.6 V and 2.353 mV at every corner.

The noise estimate at tt and full scale is 178 µV from the units
(0.73 x 2qI a unit at 100 kHz), 123 µV from the VB line (M 10, 10 pF and
0.188 pF of gate a unit) and 58 µV from R1 + R2, 224 µV rms in all against
the 100 µV stretch row. The noise study of trim8 is in the noise guide
(doc/noise.rst).

trim11
------

The 11-bit configuration trim11 has 7 fine and 255 coarse units. At 20 nA
its R1 is 14.66 kΩ, which the 0.35, 0.69 and 1.41 µm resistors reach only
below the shortest characterised length of 10 µm, so size skips them. With
the INL limit of 1 LSB, the INL of 255 coarse units asks for sigma_u of
0.394 % (2.85 µm resistor) and 0.397 % (5.73 µm), and the lowest sigma_u
that any geometry of the tables reaches at 20 nA is 0.503 % (5/45 µm), so
the command stops with "no split of the carry budget can be met inside the
characterised range". The thesis treats the INL of this DAC as unimportant,
and with ``-inl 4`` the command runs::

    ./avert size -bits 11 -fine 3 -coarse 8 -iunit 20n -dnl 0.5 -sigma 3 -inl 4 -out build/trim11/trim11.tcl

======================  ===============================================
Quantity                Value
======================  ===============================================
Unit source             0.72/45 µm, three parts of 15 µm
Unit resistor           res_xhigh_po 2.85/20.43 µm, R1 14.658 kΩ at tt
sigma_u, thesis rule    1.921 %
sigma_u, yield rule     1.164 % (2.85 µm resistor, sigma_R 0.605 %)
sigma_u fit/confirmed   1.106/1.130 % (tt), 1.131/1.152 % (ff, worst)
Carry sigma             0.0921 to 0.1049 LSB
Units and resistors     8955 µm²
Noise estimate          240 µV rms at tt
======================  ===============================================

As for trim8, the first confirmation (0.68/44.85 µm) fell short of the
yield target (0.880) and the second round chose the source above (0.923).
The configuration is not committed, because trim11 has no limits file.

Cost
----

``make size`` without the bias step took 133 s of wall time on 8 cores,
with 6.7 min of user and 1.1 min of system CPU time. The 96 confirmation decks of the two rounds
(10 unit cell decks of 100 pairs, 1000 kit devices each, and 2 resistor
decks of 500 pairs at each corner) used 398 s of ngspice CPU time, the
largest 0.78 GB. Each behavioural Monte Carlo run of 50000 DACs took 12.9 s
(timed alone, ``avert::yield::draws 3 5 0.0091 50000 5 0.5 1.0``). The trim11
run took 326 s of wall time with 4 workers, and its Monte Carlo of 262 units
took 14.1 s for 10000 DACs, so about 70 s for 50000. The bias step adds
about 1.5 s (one replica operating point, a capacitor probe and the check at
four corners). ``make size JOBS=3`` with the bias step took 354 s of wall
time and 11.8 min of CPU time on a machine that other runs were sharing.

CI runs the tests (1.5 min of CPU time for ``make test``), ``make data``
(3.6 min) and ``make size-check`` (7.8 min, as ``make size`` above), about
13 CPU minutes for the first row of the CI budget in the architecture, which
planned 8. The confirmation takes two rounds for trim8 and is most of it. On
a 2-core machine that row should take about 7 minutes of wall time, which is
estimated from these CPU times and not run.

Checks
------

tests/size.test holds the method to hand calculations and to the committed
configuration.

=========  =========================================================================
Tests      What they hold
=========  =========================================================================
size-1.x   the thesis example (49.04, 34.648 and 34.71 µV, each within 0.01 µV),
           the sqrt(71) and sqrt(43) carry factors and the two-bit factors by
           hand, and the thesis rule at its edge
size-2.x   the DNL and INL edges of one high or low coarse unit against a hand
           calculation, a step just past each edge, and the greatest of
           unequal edges in both orders
size-3.x   the yield Monte Carlo of 10^5 DACs against the reference
           probabilities (0.04, 0.980 and 0.944), within three standard errors
           of both draw counts
size-4.x   the least-area pick in both orders, whole numbers for -dnl and
           -sigma read as real numbers, a source a hair above the allowed
           sigma refused, the worst corner in both corner orders, and a
           current that no table covers
size-5.x   the fit against the confirmation at each corner (more than 10 % is
           a listed miss), the recorded carry sigma, R1 against a lone
           resistor in ngspice, and gm/ID against the source's own operating
           point
size-6.x   bad input: a clear message, exit code 1 and no file
size-7.1   the resistor term of the noise estimate against kT/C through the
           output pole and the band (58.37 µV against 58.32 µV), and the
           total against the recorded one
size-7.2   the VB line term against ``.noise`` of a one-unit replica line
size-9.x   each term of the hand model against its closed form on a white
           spectrum, the largest capacitor at OUT and the area change by
           hand, the study with a limit just above and just below the sized
           design and the quietest design, the least-area proposal with the
           sources in either order, and bad input to the study
size-10.x  ``-noise`` on a quick run at tt: just above the sized estimate
           (written unchanged), just below it (a change that meets it), and
           below the quietest design (exit 1, nothing written)
=========  =========================================================================
