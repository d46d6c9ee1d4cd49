Noise bench
===========

The noise bench gives the figure of the row noise, the output noise of
trim8 at OUT from 1 Hz to 1 MHz into the 1 pF load, held to 100 µV rms as a
stretch row. It is a ``command`` bench of signoff (benches/noise.tcl, with
the package lib/avert/noise.tcl) and reuses the procedures of the linearity
bench. signoff runs it once for each corner, without mismatch. Each run
solves the DC plateaus of codes 0 and 255, runs one ``.noise`` analysis at
each code and prints its figures. Code 255 is full scale and gives the
row's figure. At code 0 every unit steers its current to VDD, so only the
ladder is left.

You run it for one corner with::

    signoff sim signoff/trim8.toml noise --corner tt --schematic

The bench prints its progress on stderr, each line beginning with
``noise:``, and its figures on stdout. It writes each deck into a folder of
its own under the run folder (sweep1 for the plateaus, noise255 and noise0
for the two analyses). Each noise folder keeps the listing noise2.txt of
every integrated contribution and the spectrum noise1.raw. Outside signoff
you must set SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST as signoff does, and ``-config`` names a configuration
other than cfg/trim8.tcl.

Method
------

The bench takes the plateaus of codes 0 and 255 from the sweep of the
linearity bench, with its plateau checks and its fallback (Linearity bench,
sections Method and Fallback). The node voltages of each plateau become
``.nodeset`` lines of the noise deck of that code. The lone resistors of the
sweep give R1 and one R_B segment at the operating point.

==================  ==================================================
Noise deck          Value
==================  ==================================================
ngspice mode        ``ngbehavior=spe``, as in the linearity bench
reltol, vntol,      1e-6, 1e-8 V, 1e-14 A
abstol
solver              Sparse (no KLU)
inputs              D0 to D7 as DC sources at the code
load                1 pF from OUT to VSS
analysis            ``noise v(out) vin dec 20 1 1meg 1``
input source        Vin (``ac 1``) across Rin of 1 Ω, on a node of
                    its own
==================  ==================================================

With KLU, the noise analysis of ngspice 45 exits with status 1 after the
operating point and prints no message, so the deck uses the Sparse solver.
``.noise`` needs an input source, and Vin and Rin see nothing of the block,
so the bench reads the output noise only. One point a summary makes ngspice
list the integrated noise of every device.

Thermal noise of the resistors
------------------------------

In ngspice 45 the kit's res_xhigh_po makes no thermal noise in its body,
because the body resistance is an expression. Only the two contact heads of
each resistor make noise. In ``tclsh tests/noise.test``, a chain of eight
ladder units (941 kΩ) into 1 pF gives 2.40 µV rms over the band from the
heads alone, and 60.68 µV with the thermal noise that the bench adds.

The bench therefore adds the thermal noise in its own decks. Across every
res_xhigh_po of the ladder and of the bias it places an ideal resistor of
the same value with a VCCS of −1/R in parallel. The VCCS makes no noise and
cancels the conductance of the resistor, so the DC and AC solutions are
unchanged and each pair adds a current noise of 4kT/R at the corner's
temperature. The pairs are named Rthermal_ladder_N and Gthermal_ladder_N for
the ladder units and Rthermal_bias_N and Gthermal_bias_N for the R_B
segments, and the deck's comments name the kit instance of each. The
netlist and the kit's models are not changed.

The bench finds the resistors by walking the subcircuits of the netlist from
trim8 down, through xlad (trim8_ladder and trim8_res) and xbias
(trim8_bias), and maps each end to its flattened node (xdut.xlad.n1,
xdut.fine, xdut.xbias.t1). R is the lone resistor of the same width and
length at the run's operating point, R1 for a ladder unit and one R_B
segment for the bias. Note that R is the chord at 0.1 V across a lone
resistor, not the small-signal resistance at each segment's own voltages.
The end dummies XDL and XDR have both ends on VSS and are skipped.

Checks
------

=====================  ==================================================
Check                  Bound
=====================  ==================================================
resistors              every res_xhigh_po below trim8 is in the ladder or
                       the bias, has the geometry of R1 or of an R_B
                       segment with m = 1, and there are 2^fine ladder
                       units and rb_top + rb_cas segments
probed nets            every net that the linearity bench probes is in
                       the netlist
operating point        the plateau checks of the linearity bench, and OUT
                       within 0.01 LSB of the plateau in the run's own LSB
listing                every line reads ``name = number``, once
contributions          each one falls into a group and none is below zero
input                  Rin adds nothing at OUT
sum                    the root-sum-square of the groups within 0.1 % of
                       onoise_total
integration            the bench's own integration of the output spectrum
                       within 3 % of onoise_total
=====================  ==================================================

A run that fails a check prints no figure, exits 1 and names the failure.
The ngspice logs are read as in the linearity bench, so a log line that the
bench does not know also ends the run. The resistor check runs before any
simulation.

ngspice 45 gives the integrated contributions in V rms, not V², and the
root of the sum of their squares is onoise_total. The groups therefore add in
power. Each device is listed with its total and then its parts (``.id``,
``.1overf``, ``.rd`` and so on for a transistor, ``_thermal`` and ``_1overf``
for a resistor), and the bench takes the totals only.

==========  ==========================================================
Group       Contributions
==========  ==========================================================
units       transistors of the array (xdut.xarr), the dummies included
bias        transistors of the bias (xdut.xbias), the added R_B
            resistors and the heads of the R_B segments
resistors   the added ladder resistors and the heads of the ladder units
decoder     transistors of the decoder's standard cells (xdut.xdec)
capacitor   the MOS capacitor at OUT (xdut.xmcout) that a low-noise
            design of ``avert size -noise`` may add; trim8 has none
input       Rin, which must add nothing
==========  ==========================================================

The bench integrates the output spectrum onoise_spectrum itself, by
trapezoids of S²f over the logarithm of frequency, so that the check does
not rest on the integration of ngspice.

Figures
-------

==================  ====================================================
Figure              Meaning
==================  ====================================================
noise_uv            output noise at code 255 (µV rms), the row's figure
noise_unit_uv       units group at code 255 (µV rms)
noise_res_uv        resistors group at code 255 (µV rms)
noise_bias_uv       bias group at code 255, R_B included (µV rms)
noise_rb_uv         thermal noise of the R_B segments alone, a part of
                    noise_bias_uv (µV rms)
noise_decoder_uv    decoder group at code 255 (µV rms)
noise_zero_uv       output noise at code 0 (µV rms)
cpu_s               CPU time of the run, ngspice and the bench (s)
fallback_codes      codes that the plateau solver took by its fallback
==================  ====================================================

No row judges the figures other than noise_uv.

Results
-------

The figures come from ``signoff sim signoff/trim8.toml noise --corner C
--schematic`` with C in turn tt, ss, ff and ss_hot, on the schematic
netlist. All values are in µV rms, and every run solved both plateaus by the
sweep alone.

======  ======  ======  =========  ======  ======  =======  ======
Corner  Total   Units   Resistors  Bias    R_B     Decoder  Code 0
======  ======  ======  =========  ======  ======  =======  ======
tt      227.57  180.81  60.46      124.25  30.45   0.015    60.56
ss      230.10  183.08  60.92      125.38  30.77   0.020    60.98
ff      223.40  177.26  59.78      122.12  29.99   0.009    59.98
ss_hot  239.29  192.56  66.34      125.63  32.56   0.014    66.61
======  ======  ======  =========  ======  ======  =======  ======

Every corner misses the 100 µV row by more than a factor of two. The units
and the bias make most of the noise. The bias group without R_B is 120.5 µV
at tt, and its largest part is the reference source XMsrc1 (74 µV), whose
noise on VB every unit copies. The resistors group is the kT/C of the 1 pF
load behind R1 + R2 (941 kΩ), cut by the output pole at 169 kHz, 60.8 µV by
hand at tt. Code 0 leaves the ladder alone and gives nearly the same
figure. At ss_hot the resistors group is about 10 % higher, mostly from the
temperature. The bench's own integration of the spectrum agreed with
onoise_total within 0.03 % at every corner and both codes.

Cost
----

The table gives the CPU time of each run (cpu_s) and the ngspice CPU time of
its decks, from the four runs above, made one after another on a machine
that other jobs were sharing.

======  ========  =========  ==============  ============
Corner  cpu_s     Sweep (s)  Code 255 (s)    Code 0 (s)
======  ========  =========  ==============  ============
tt      7.81      1.94       2.53            2.50
ss      7.88      1.78       2.57            2.55
ff      8.02      1.98       2.64            2.68
ss_hot  10.23     2.74       3.11            3.58
======  ========  =========  ==============  ============

The rest, under 1 s a run, is the bench itself. Most of it goes to reading
the two listings, of 19286 lines each. In the CI run of commit 34d52f0
(``bash .ci/run`` on a clean clone, 8 cores), the four runs of ``signoff
run`` took 9.48 s (tt), 9.44 s (ss), 8.78 s (ff) and 8.65 s (ss_hot) by
cpu_s, a mean of 9.09 s and 36 s in all, and gave the same figures as the
table of results.

Tests
-----

tests/noise.test runs in about 12 s of CPU time. It sorts a hand-written
listing (tests/cases/noise/good.txt) into its groups and makes one failing
copy for each check of the listing: a transistor, a kit resistor and a
source outside the groups, a missing onoise_total, a value that is not a
number, a garbled line, a name given twice, an empty listing, a noisy Rin
and a negative contribution. Totals 0.09 % from the groups on either side
pass and 0.11 % fail, and the larger of two unit contributions is named in
both orders. Written spectra (white and one pole) integrate to their closed
forms within 0.2 %, a spectrum short of the band fails, and the own
integration passes at 2.99 % from onoise_total and fails at 3.01 %.

On the recorded tt plateau of the linearity tests, an operating point 0.0099
LSB from the plateau passes and one 0.0101 LSB away fails, in both
directions, and points with VB at −0.83 V, a decoder line at mid-rail or a
probed net missing are refused. On build/netlist/trim8.spice the walk finds
the 8 ladder units and 7 R_B segments with their flattened ends and skips the
dummies. Copies of the netlist with an R_B segment of another length, ladder
units of another width, a segment with m = 2, a ladder unit shorted and a
res_xhigh_po in the array each fail, naming the cause.

A chain of eight ladder units (tests/cases/noise/chain.spice) into 1 pF
with the bench's thermal resistors gives 60.68 µV against 60.84 µV for kT/C
through its pole, and 2.40 µV from the kit's heads alone. The bench at tt
prints every figure, and its units, bias, resistors and total each lie
within 20 % of the hand model of ``avert size`` (the keys noise_unit_uv,
noise_bias_uv, noise_res_uv and noise_uv of the configuration). The same
comparison with the bias and resistor figures swapped must fail for those
two and pass for the units and the total, so a bench that mixes up the two
groups fails the tests. Code 0 agrees with the chain within 3 %, and the
groups add up to the total. A netlist with the line C5 renamed ends the run
naming the net, and a run without the SIGNOFF variables fails.

Low-noise sizing
----------------

trim8 keeps the sizing that ``make size`` writes, and the noise row stays a
printed stretch row that misses. The noise study of ``avert size`` (Sizing,
section Noise study) shows that no change within the characterised tables
and the settling row reaches 100 µV. You run it with::

    ./avert size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -noise 100u -out build/study/trim8.tcl -work build/study

It exits 1 and writes nothing, after 117 s of wall time on 8 cores (most
of it the Monte Carlo confirmation that every ``avert size`` runs). It
searched 42 designs: the sized source
(no source of the tables reaches a lower gm/ID at the sized sigma_u of
1.087 %), mirror ratios from 10 to 42 within the 1 µA bias budget, VB
capacitors from 10 pF to 80 pF, and up to 1.17 pF on chip at OUT, which
settles one LSB within 85 % of the 2 µs limit at ss.

===========================  =======  =======  ======  ======
Hand model (µV rms)          tt       ss       ff      ss_hot
===========================  =======  =======  ======  ======
sized design, units          177.8    189.8    164.3   199.2
sized design, VB line        122.7    137.4    106.8   135.9
sized design, resistors      58.4     58.8     57.8    64.2
sized design, total          223.8    241.6    204.3   249.6
quietest design, units       125.1    133.5    115.8   139.2
quietest design, VB line     52.8     59.0     46.1    58.3
quietest design, resistors   41.8     41.9     41.6    45.8
quietest design, total       142.1    151.8    131.4   157.7
===========================  =======  =======  ======  ======

The quietest design takes M = 42, an 80 pF VB capacitor and 1.17 pF at OUT,
and adds about 10600 µm², so the block would come to about 28600 µm²
against the 20000 µm² of the area row. At tt the hand model of the sized
design lies within 2 % of the bench (223.8 µV against 227.6 µV).

The units alone keep it above the limit. Their term is N q V/(2C) times
the unit's noise factor, where V is one coarse step (8 LSB) and C the
capacitance at OUT, so it does not fall with I_U, and C can grow only as far
as settling allows. With the VB line and the resistors at their quietest
(about 60 µV and 46 µV at ss_hot), 100 µV needs the units below about
75 µV, a third of their power at the largest C. The channel noise of a unit
follows its gm/ID, so the source would need a gm/ID near 4, against 14.5
today. That is strong inversion at 20 nA: a source far longer than the
45 µm that the tables cover, whose saturation voltage (about 2/(gm/ID),
0.5 V) is more than the 0.30 V that the cascode leaves it at ss even with
V_CAS at the top of its 0.7 V to 0.9 V window (Unit cell output
resistance and current). The
mirror ratio is the one lever that lowers both the noise and the area: M =
20 takes 400 nA from the bias and shrinks R_B by half.
