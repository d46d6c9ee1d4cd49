Settling bench
==============

The settling bench holds trim8 to the row settling: the output settles to
within 0.5 LSB in at most 2 µs after the mid-code carry step, with 1 pF on
OUT. It is a ``command`` bench of signoff (benches/settling.tcl, with the
package lib/avert/settling.tcl) and uses the procedures of the linearity
bench (doc/linearity.rst) for its plateaus, checks and ngspice runs.
signoff runs it once for each corner, without mismatch. Each run writes its
ngspice decks into folders of its own under the run folder, around the
netlist and model header that signoff hands over, and prints its figures.

The bench steps the inputs from code 127 to code 128, where every fine unit
turns off and one coarse unit turns on, and back to 127. For each direction
it measures the time from the input edge until OUT stays within 0.5 LSB of
its final value, and the glitch, the largest distance from the final value
in the window. The LSB is the run's own, (V(0) − V(255))/255 of its DC
plateaus.

You run it for one corner with::

    signoff sim signoff/trim8.toml settling --corner tt --schematic

Until the trim8 layout exists, signoff judges the row on the schematic
netlist, in the item settling/schematic. Outside signoff,
``tclsh benches/settling.tcl -read FOLDER -corner tt`` measures the
plateaus.txt and waveform.txt that a run left in FOLDER and simulates
nothing.

Method
------

The bench first solves the DC plateaus of codes 0, 127, 128 and 255 with
the sweep of the linearity bench, its transient fallback included, and
checks every plateau as that bench does: every node within the rails, the
supply current, the decoder lines at their rails and every value a number.
The table plateaus.txt in the run folder keeps them. The probed nets come
from the labels of xschem/trim8/trim8.sch, and a net that the netlist lacks
ends the run with a message that names it.

One transient then starts from the plateau of 127, whose node voltages
become its initial condition (``.ic``). The inputs are voltage sources: code
127 until 2 µs, code 128 from 2.001 µs, and code 127 again from 32.001 µs,
with edges of 1 ns. The decoder of the netlist, built of the kit's
sky130_fd_sc_hd cells, shapes the edges of its lines. Each window is 30 µs,
more than seven time constants of a 4 pF load.

============================  ==========================================
Transient setting             Value
============================  ==========================================
load on OUT                   1 pF
reltol, vntol, abstol         1e-4, 1e-8 V, 1e-14 A
method, solver                gear, KLU
print step, largest step      10 ns, 100 ns
edges                         2 µs (127 to 128), 32 µs (back to 127)
stop                          62 µs
============================  ==========================================

Against a run at reltol 1e-6 with a largest step of 50 ns, the settle times
agree within 0.001 µs. A largest step of 250 ns gives them within
0.002 µs, and one of 1 µs gives 2.5 % more.

The ngspice log is read line by line as in the linearity bench, and a line
that the bench does not know ends the run. The last point of each window
(at 32 µs, code 128, and at 62 µs, code 127) must pass the plateau checks of
the linearity bench, so a figure only comes from a physical run. The trace
of OUT is kept in waveform.txt in the run folder.

Extraction
----------

For each window, from its edge to its end, with the checked plateau of the
target code as the final value (128 for the step up, 127 for the step
down):

- the settle time is the last time that OUT lies outside ±0.5 LSB of the
  final value, measured from the edge. The crossing back into the band is
  interpolated linearly between the last sample outside and the first one
  inside, so a trace that leaves the band late and comes back is measured
  from its last entry.
- the glitch is the largest \|V(OUT) − final\| in the window, in LSB. It
  holds the step itself, about 1 LSB, and what the carry adds to it.

A run fails, prints no figure and exits non-zero when a window's last
sample lies outside the band (the trace has not settled), when a window
holds fewer than 20 samples or stops short of its end, when a value is not
a number, or when the last sample of a window lies more than 0.1 LSB from
the plateau of its code.

Figures
-------

=================  ====================================================
Figure             Meaning
=================  ====================================================
settle_us          the worse of the two settle times (µs), which the row
                   judges
settle_up_us       settle time of the step from 127 to 128 (µs)
settle_down_us     settle time of the step from 128 to 127 (µs)
glitch_lsb         the worse of the two glitches (LSB)
glitch_up_lsb      glitch of the step from 127 to 128 (LSB)
glitch_down_lsb    glitch of the step from 128 to 127 (LSB)
lsb_mv             the run's LSB, (V(0) − V(255))/255 (mV)
tau_us             hand time constant 8 r1 × 1 pF (µs)
hand_settle_us     tau × ln(step / 0.5 LSB), with the step \|V(127) −
                   V(128)\| of the plateaus in LSB (µs)
cpu_s              CPU time of the run, ngspice and the bench (s)
fallback_codes     plateaus solved by the fallback transient
=================  ====================================================

A run with -read prints every figure but cpu_s.

Results
-------

The figures come from ``signoff sim signoff/trim8.toml settling --corner X
--schematic`` for X = tt, ss, ff and ss_hot on the schematic netlist. Every
plateau came from the sweep, so no code needed the fallback.

======  ==========  ==========  ===========  ===========  =========  =======
Corner  Up (µs)     Down (µs)   Glitch up    Glitch down  LSB (mV)   CPU (s)
======  ==========  ==========  ===========  ===========  =========  =======
tt      0.647       0.672       1.095        1.113        2.353      15.6
ss      0.740       0.770       1.094        1.115        2.327      14.9
ff      0.552       0.573       1.097        1.111        2.375      17.0
ss_hot  0.741       0.766       1.094        1.112        2.381      15.9
======  ==========  ==========  ===========  ===========  =========  =======

The worst settle time, 0.770 µs at ss, meets the 2 µs row with a margin of
2.6 times. The step down is the slower at every corner, by 0.021 to
0.031 µs, and its glitch is the larger. Of the CPU time, the transient takes
11 to 13 s, the four plateaus about 3 s and the bench itself under 1 s.

Cost
----

In the CI run of commit 34d52f0 (``bash .ci/run`` on a clean clone, 8
cores), the four runs of ``signoff run`` took 11.56 s (tt), 10.82 s (ss),
11.04 s (ff) and 9.40 s (ss_hot) by cpu_s, a mean of 10.71 s and 43 s in
all, and none needed the fallback.

Hand comparison
---------------

OUT drives the load through R1 and R2, eight unit resistors between VDD and
OUT, and the current sources are high-impedance, so the load sees
tau = (R1 + R2) × 1 pF = 8 r1 × 1 pF. r1 is a lone resistor of the
configuration's geometry with 0.1 V across it, in the plateau deck at the
run's corner. An exponential step of S LSB enters the band of 0.5 LSB after
tau ln(S / 0.5). The step 127 to 128 is 0.99997 LSB at every corner, so the
hand figure is tau ln 2.

======  ========  =============  =========  ==========
Corner  tau (µs)  Hand (µs)      Up         Down
======  ========  =============  =========  ==========
tt      0.941     0.652          −0.8 %     +3.0 %
ss      1.082     0.750          −1.4 %     +2.7 %
ff      0.800     0.555          −0.5 %     +3.3 %
ss_hot  1.082     0.750          −1.3 %     +2.1 %
======  ========  =============  =========  ==========

The measured settle times lie within 3.3 % of the hand figure. With 4 pF in
place of 1 pF (tests/settling.test), the tt settle times grow 4.03 times up
and 3.91 times down.

Tests
-----

tests/settling.test holds the extraction to hand-made traces in
tests/cases/settling, written by make.tcl there around plateaus.txt (a tt
run's table, reduced by tests/cases/linearity/reduce.tcl): a clean
exponential step each way against tau ln(step / 0.5 LSB), a crossing
interpolated from either side of the band, a trace that leaves the band at
10.2 µs and is measured from its entry at 10.275 µs, a trace that never
settles, traces that end 0.49 LSB out (passes) and 0.51 LSB out (fails),
unequal settle times and glitches in both orders (the worse is reported
either way), too few samples, a window without samples and a value that is
not a number. Through the bench's -read path it checks the printed figures,
and that a trace that never settles, traces 0.3 and 0.11 LSB from their
plateau at the end, a trace cut at 40 µs, a trace that stops 31 ns before
the window's end, a missing trace, a garbled trace and a plateau with a
decoder line at mid-rail each fail without a figure. Traces 0.09 LSB from
their plateau and 29 ns short of the window's end pass.

A stand-in ngspice (tests/cases/standin/ngspice) runs the bench's own path
without a simulation. It answers the sweep with the four plateaus of
plateaus.txt and the transient with a hand-made trace of OUT, every other
node at the plateau of its code. The clean trace gives the figures of the
-read path, and a trace cut at 40 µs fails on the window's end. A decoder
line at mid-rail at the end of the step up and VB at 2.5 V at the end of
the step down each fail the end-point checks.

On build/netlist/trim8.spice it runs the bench at tt and holds both settle
times within 15 % of the hand figure and the window ends to the plateaus of
128 and 127 within 1 µV. It writes the bench's deck again with 4 pF in
place of 1 pF in a test copy, runs it, measures it with the bench's
procedures and expects 3.4 to 4.6 times the settle times. A netlist with
the line C5 renamed ends the run naming the net, and a run outside signoff
without its variables fails. The file takes 20 to 30 s of CPU.
