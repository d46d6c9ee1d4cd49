Device characterisation
=======================

``avert characterise`` measures the kit's devices in ngspice and writes the
tables that ``avert size`` reads. It takes no coefficient from memory or from
the kit's parameter files. For a transistor it runs a gm/ID sweep of every
geometry and a Monte Carlo of current-mirror pairs, and fits the Pelgrom
coefficients. For res_xhigh_po it measures the resistance against length and
the mismatch of resistor pairs.

You run it from the project's root::

    ./avert characterise -device nfet_01v8 -L {1 2 4 8} -mc 40 -seed 7

This writes the tables under build/data/sky130/nfet_01v8.
``./avert characterise -help`` lists every option with its default.
``make data`` characterises all three devices with the project's standard
lists and rewrites the committed tables under data/sky130. CI runs it again
into build/data and signoff's rebuilt check compares the two copies byte for
byte.

Options
-------

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Option
     - Default
     - Meaning
   * - ``-device``
     - required
     - nfet_01v8, pfet_01v8 or res_xhigh_po
   * - ``-L``
     - required
     - channel or resistor lengths in um
   * - ``-W``
     - 0.42 1 4 (transistors), the five kit widths (resistor)
     - widths in um; for res_xhigh_po only 0.35, 0.69, 1.41, 2.85 and 5.73
   * - ``-mc``
     - required
     - pairs for each geometry and current density, 2 or more
   * - ``-seed``
     - required
     - base seed, 0 to 200000
   * - ``-density``
     - 2e-8 5e-6 (nfet), 1e-8 2e-6 (pfet)
     - mirror currents in A per square (I_D L/W), at least one weak and one
       strong
   * - ``-area``
     - none
     - least and greatest gate area (um^2) of the mismatch geometries; the
       sweep still covers the whole grid
   * - ``-corners``
     - tt ss ff ss_hot
     - corners by name, defined by the ``[[corner]]`` tables of ``-limits``
   * - ``-limits``
     - signoff/trim8.limits.toml
     - the locked limits file that defines the corners
   * - ``-out``
     - build/data/sky130
     - tables go to OUT/DEVICE/
   * - ``-force``
     - off
     - overwrite tables that another command line wrote
   * - ``-jobs``
     - the number of cores
     - ngspice runs side by side, one thread each
   * - ``-work``
     - build/characterise
     - run folders, one for each deck

Lists may be given in braces as in the example, or quoted. Lengths beyond the
longest model bin (20 um for both nfet_01v8 and pfet_01v8) are drawn as series
stacks of equal devices, and every part must fall on the 0.005 um grid. The
tables give the stack count of each geometry.

Bad input stops the command before any deck runs, and nothing is written,
run folders included. This covers an -out or -work folder that can't be
written, and W and L lists that give fewer than three geometries or only one
width (within ``-area`` where it is given), because the fit needs both. A
deck that fails or prints no value stops the command after the runs. Then no
table is written, and the message names the deck and its log.

Every table begins with the command line that wrote it, without -out, -jobs,
-work and -force. A run that would overwrite a table with another command
line in its first line, or with none, is refused unless you give -force. Only
the tables that the run would write are compared, so ``make data`` can write
its three command lines into one folder, and running the same command line
again is never refused. Every finished deck prints one line with
its CPU time and peak memory.

How the decks are built
-----------------------

Every deck runs in a folder of its own with the ``.spiceinit`` lines that
signoff writes (one thread, ``ng_nomodcheck``). The kit header is the corner's
library section written out line by line, with the resistor and capacitor
files of the corner's passive corner. Mismatch decks use the ``_mm`` section
of the same process (``MC_MM_SWITCH=1``) and ``.option seed``, which is how
signoff builds its own Monte Carlo runs.

The gm/ID sweep puts every geometry on one gate and one drain, with V_DS at
VDD/2 (V_SD for the pfet), and sweeps V_GS from 0.1 V to 1.8 V in 25 mV
steps. gm, gds and gmbs come from each device's operating point. For a stack
they are combined into the stack's own gm and gds by solving the series chain.

A mismatch deck holds the pairs of one geometry at one current density. Each
pair is a diode-connected reference fed by the mirror current and an output
held at VDD/2. A deck holds at most about 1000 kit devices, because the cost of
a deck grows faster than its size, and larger pair counts are split over
several decks. Deck k of a corner takes the seed ``seed * 10000 + k``, with the
decks numbered in sorted order of width, length and density, so the order in
which you give the lists does not change the tables. The same seeds are used
at every corner.

Resistors are measured with 50 mV across them and their top end at VDD, the
way R1 sits in the DAC. A mismatch deck holds pairs of equal resistors.

Tables
------

Each device gets one set of files a corner under OUT/DEVICE/, which is
data/sky130/DEVICE/ for the committed tables. The first line names the
command, the second is the header row.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Columns
   * - gmid_CORNER.txt
     - w_um, l_um, stack, vgs_v (vsg_v for the pfet), id_a, idw_a_um,
       gmid_1_v, gdsid_1_v
   * - mismatch_CORNER.txt (transistor)
     - w_um, l_um, stack, id_a, idw_a_um, gmid_1_v, pairs,
       sigma_di_pair_pct (sigma of the pair's delta I/I),
       sigma_i_one_pct (single device, pair / sqrt 2), sigma_dvgs_pair_mv
       (pair sigma over gm/ID), fit_i_one_pct, residual_pct
   * - fit_CORNER.txt (transistor)
     - name, value, unit: a0, a1, ab, the residuals, and the covered range
       of W, L and I_D/W (for each length as idw_min_lN and idw_max_lN)
   * - resistance_CORNER.txt
     - w_um, l_um, r_ohm
   * - mismatch_CORNER.txt (resistor)
     - w_um, l_um, pairs, sigma_dr_pair_pct, sigma_r_one_pct,
       fit_r_one_pct, residual_pct
   * - fit_CORNER.txt (resistor)
     - name, value, unit: ar, the residuals, the covered range, and the
       sheet and end resistance of each width (sheet by drawn width)

The transistor fit is for a single device::

    sigma(I/I) * sqrt(W L) = sqrt((gm/ID * (a0 + a1/W))^2 + ab^2)

a0 and a1 give sigma(V_T) * sqrt(W L), and ab is a current-factor term that
the two densities separate from the threshold term. The fit weights each
point's relative residual by its pair count. The resistor fit is
sigma(R/R) = ar / sqrt(w l). ``size`` must not use a geometry or a current
density outside the covered range.

Fitted coefficients
-------------------

From ``make data`` (nfet and pfet with ``-W '0.42 1 5' -L '1 2 5 15 45'
-area '2 80' -mc 80``, seeds 7 and 8, res_xhigh_po with the five widths,
``-L '10 40 160 640' -mc 100``, seed 9). Residuals are the rms of the
relative residuals of the 22 transistor points or the 20 resistor points,
against an expected 7.9 % (80 pairs) and 7.1 % (100 pairs) from sampling
alone.

.. list-table::
   :header-rows: 1

   * - Device
     - Corner
     - a0 (mV um)
     - a1 (mV um^2)
     - ab (% um)
     - Residual rms (%)
   * - nfet_01v8
     - tt
     - 3.4146
     - 0.75129
     - 0
     - 9.0
   * - nfet_01v8
     - ss
     - 3.4173
     - 0.74464
     - 0
     - 9.0
   * - nfet_01v8
     - ff
     - 3.4134
     - 0.75509
     - 0
     - 9.0
   * - nfet_01v8
     - ss_hot
     - 3.4217
     - 0.75414
     - 0
     - 9.0
   * - pfet_01v8
     - tt
     - 6.0468
     - -0.15046
     - 0
     - 9.0
   * - pfet_01v8
     - ss
     - 6.0585
     - -0.17219
     - 0
     - 9.1
   * - pfet_01v8
     - ff
     - 6.0410
     - -0.13701
     - 0
     - 9.0
   * - pfet_01v8
     - ss_hot
     - 6.0584
     - -0.14854
     - 0
     - 9.0

.. list-table::
   :header-rows: 1

   * - Corner
     - ar (% um)
     - Residual rms (%)
     - Sheet at 0.69 um (ohm/sq)
   * - tt
     - 4.6146
     - 7.0
     - 2174.6
   * - ss
     - 4.6150
     - 7.0
     - 2500.8
   * - ff
     - 4.6142
     - 7.0
     - 1848.4
   * - ss_hot
     - 4.6162
     - 7.0
     - 2500.8

The fit found no current-factor term (ab = 0) in either transistor, because
the kit's mismatch moves only the threshold. The pfet's width term is near
zero, because the kit applies no width factor to pfet_01v8 mismatch. The
corners agree closely, because every corner uses the same seeds and the
mismatch does not depend on the corner.

Plots
-----

``make plots`` draws the tables under data/sky130 as SVG figures into
build/plots, with gnuplot (Debian package gnuplot-nox). The figures are not
committed, so the links below work once you have run ``make plots``. A
gm/ID figure has one curve for each length (by colour) and width (by dash).
A sigma figure shows the measured single-device sigma, coloured by width,
with the fitted curve of each width for a transistor and the one fitted line
for the resistor.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss_hot
   * - nfet_01v8 gm/ID against I_D/W
     - `tt <../build/plots/gmid_nfet_01v8_tt.svg>`__
     - `ss <../build/plots/gmid_nfet_01v8_ss.svg>`__
     - `ff <../build/plots/gmid_nfet_01v8_ff.svg>`__
     - `ss_hot <../build/plots/gmid_nfet_01v8_ss_hot.svg>`__
   * - nfet_01v8 sigma(V_T) against 1/sqrt(W L)
     - `tt <../build/plots/pelgrom_nfet_01v8_tt.svg>`__
     - `ss <../build/plots/pelgrom_nfet_01v8_ss.svg>`__
     - `ff <../build/plots/pelgrom_nfet_01v8_ff.svg>`__
     - `ss_hot <../build/plots/pelgrom_nfet_01v8_ss_hot.svg>`__
   * - pfet_01v8 gm/ID against I_D/W
     - `tt <../build/plots/gmid_pfet_01v8_tt.svg>`__
     - `ss <../build/plots/gmid_pfet_01v8_ss.svg>`__
     - `ff <../build/plots/gmid_pfet_01v8_ff.svg>`__
     - `ss_hot <../build/plots/gmid_pfet_01v8_ss_hot.svg>`__
   * - pfet_01v8 sigma(V_T) against 1/sqrt(W L)
     - `tt <../build/plots/pelgrom_pfet_01v8_tt.svg>`__
     - `ss <../build/plots/pelgrom_pfet_01v8_ss.svg>`__
     - `ff <../build/plots/pelgrom_pfet_01v8_ff.svg>`__
     - `ss_hot <../build/plots/pelgrom_pfet_01v8_ss_hot.svg>`__
   * - res_xhigh_po sigma(R/R) against 1/sqrt(W L)
     - `tt <../build/plots/pelgrom_res_xhigh_po_tt.svg>`__
     - `ss <../build/plots/pelgrom_res_xhigh_po_ss.svg>`__
     - `ff <../build/plots/pelgrom_res_xhigh_po_ff.svg>`__
     - `ss_hot <../build/plots/pelgrom_res_xhigh_po_ss_hot.svg>`__

Checks of the tables
--------------------

tests/characterise.test holds the tables to second measurements. All figures
are from the committed tt tables.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Check
     - Result
     - Tolerance
   * - Fit against a direct Monte Carlo of 400 pairs of 0.7/30 um (2 x 15)
       at 20 nA, a geometry outside the fit set
     - direct 1.5435 %, fit 1.5541 % (single device)
     - 10 %
   * - Fitted sigma(V_T) of 1/15 um against the kit's slope with its length,
       width and area factors
     - within 15 %, and a factor of sqrt(2) either way fails
     - 15 %
   * - gm/ID from the operating point against the slope of ln(I_D) in the
       sweep (0.42/45 at 0.5 V, 1/15 at 0.7 V, pfet 1/15 at 0.8 V)
     - within 2 %
     - 2 %
   * - Resistance of 0.69/40 um against a lone resistor driven by a current
     - within 0.01 %
     - 0.01 %
   * - Fitted sigma(R/R) of 0.69/40 um against the kit's slope
     - within 10 %, and a factor of sqrt(2) either way fails
     - 10 %

Cost
----

``make data`` ran 268 decks (92 for each transistor and 84 for the resistor)
in 175 s of user and 42 s of system CPU, 30 s of wall time with 8 workers.
The largest decks are the 0.42/45 um stacks with 80 pairs (480 devices),
about 1.9 s of CPU and 410 MB each. On a 2-core machine the same run should
take about two minutes; that is estimated from the CPU total, not measured.

Kit model fault at ss
---------------------

At the ss corner the nfet_01v8 bin that holds W = 0.42 um and L near 20 um
gives a negative gds below V_DS of about 0.1 V, and operating points with a
device there in triode fail to converge. A V_DS sweep of one 0.42/20 um device
at V_GS 0.6 V and 27 C (a scratch ngspice deck with the ss header, not kept)
read -7.3e-8 S at 0.1 V. characterise-6.2 in tests/characterise.test keeps the
failing case, a stack of two 0.42/20 um parts at 10 nA, as a listed miss in
tests/misses, beside characterise-6.1, where 15 um parts solve.
The bottom device of every stack is in triode, so stacks of 0.42/20 um parts
fail at ss and ss_hot, and so did some single 0.42/20 um mirrors at ss_hot.
In the same V_DS sweep, W = 0.5 um at 20 um and lengths of 18 um or less at
0.42 um stayed positive. The standard lists
therefore use 15 um parts (L = 45 um is three of them). If you ask for such a
geometry, the command stops and names the failed decks.
