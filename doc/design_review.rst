Design review
=============

Each row of this table is a finding against the design of avert-dnl. Rows
R1 to R9 concern the plan, rows R10 to R14 characterise, size, the trim8
schematic and the noise benches, rows R15 to R23 the linearity bench, the
new-user repair and the sub-cell layouts, and rows R24 to R29 the top-level
layout and the sign-off after extraction. A row gives the case that fails, how
serious it is, the fix in the design or the reason for none, and the test or
sign-off run that covers it. A covering part that is not built yet is named as
such, and its test arrives with that part. The open parts stand as rows of
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A mismatch row with samples but no corners runs at tt only, so DNL,
       INL and the carry-sigma proof would never be judged at ss, ff or
       ss_hot, and a tt-only prediction would pass.
     - serious
     - Every Monte Carlo row of the locked limits names all four corners.
       Span and supply are plain corner rows.
     - ``signoff run signoff/trim8.toml``, rows monotonic, dnl, inl,
       carry_sigma and carry_agreement, judged on the schematic at tt, ss,
       ff and ss_hot with 40 samples each by the linearity bench
       (doc/linearity.rst). Not built yet: the trim8 layout, so the rows
       themselves stay open in signoff/pending.
   * - R2
     - The kit's width factor on nfet_01v8 threshold mismatch makes narrow
       units match worse than their area says. A fit without a width term,
       pushed toward narrow long units by the least-area search, predicts
       sigma 1.2 % for a true 1.7 %.
     - serious
     - characterise covers a W by L grid with series stacks and fits a width
       term. size stays inside the characterised range and confirms the
       chosen geometry with 1000 pairs at each corner.
     - Characterisation part: ``make data`` fits a width term (a1 of
       0.75 mV um^2 for nfet_01v8 at every corner, doc/characterise.rst),
       and characterise-4.3 in tests/characterise.test holds the tt fit to
       a direct Monte Carlo of 400 pairs of 0.7/30 um at 20 nA, outside the
       fit set (1.5541 % against 1.5435 %, 10 % allowed). Sizing part:
       ``make size`` confirms the chosen 0.79/44.925 um stack of three with
       1000 pairs at each corner, and the fit lies 1.4 % to 2.3 % below it
       (doc/size.rst). size-5.1 to size-5.4 in tests/size.test print the
       difference at each corner and fail past 10 %, and size-4.3 and
       size-4.5 hold the search inside the characterised range. Not built
       yet: the carry_sigma row.
   * - R3
     - Cold operating points on a 354-transistor proxy cost 2 s each, so
       66 codes and 160 runs break the 60-minute CI.
     - serious
     - The linearity bench reaches each code by continuation, and a run
       may use 10 s of CPU on the extracted netlist.
     - Timed on the schematic (doc/linearity.rst, Cost): a nominal run
       takes 7.9 s to 9.1 s of ngspice CPU, but sample runs that need gmin
       stepping at a code step take 9 s to 49 s on average by corner, so
       the 164 runs cost about 62 CPU minutes against 27 planned. Not
       built yet: the run on the extracted netlist.
   * - R4
     - Faults that name a 40-sample row re-simulate it, about 80 CPU
       minutes for three faults, on top of rebuilding the layout.
     - serious
     - The spec faults name dnl_systematic, span or supply, which run
       without mismatch at four corners.
     - Not built yet: the four planted faults (pending rows
       ``avert:fault:*``), whose times signoff writes to report.json.
   * - R5
     - The sigma of 40 samples has 11.3 % standard error. A perfect
       prediction misses the 0.75 to 1.25 window at one corner 2.6 % of
       the time, and a factor of sqrt(2) passes about 17 % of the time.
     - serious
     - The 1000-pair confirmation keeps the prediction within about 2 %. A
       unit test holds the carry-sigma formula to a hand calculation with
       the sqrt(71) and sqrt(43) terms. A fixed-seed miss stays listed and
       never changes a limit.
     - size-1.2 and size-1.3 hold the carry factors to sqrt(71), sqrt(43)
       and the two-bit hand values, so a sqrt(2) error fails. The recorded
       carry sigma comes from 1000-pair sigmas (size-5.5). Not built yet:
       the carry_sigma row.
   * - R6
     - Sizing to sigma_carry = DNL/3 for one carry gives a probability of
       0.04 that 40 samples pass DNL and 0.01 for INL.
     - serious
     - size treats -sigma as a block yield target and sizes with its own
       behavioural Monte Carlo so that 40 samples at four corners pass with
       90 % probability (sigma_u about 1.1 %).
     - size-3.1 and size-3.2 hold the behavioural Monte Carlo to the
       reference probabilities, and size-2.1 to size-2.4 hold its DNL and
       INL edges to hand calculations. ``make size`` allows sigma_u 1.115 %
       by the yield rule against 1.847 % by the thesis rule
       (doc/size.rst). Not built yet: the dnl and inl rows.
   * - R7
     - 31 weak-inversion units give about 205 uV rms of noise at full
       scale against 100 uV. A 4.7 pF load fixes it and breaks settling.
     - minor
     - The miss is expected and the row is a stretch row. size will offer a
       noise objective with strong-inversion units and an on-chip filter.
     - The noise bench gives 227.6 uV at tt and 223.4 to 239.3 uV over
       the four corners on the schematic (``signoff sim signoff/trim8.toml
       noise --corner C --schematic``, doc/noise.rst), printed as a
       stretch row. ``avert size -noise 100u`` searches the source, the
       mirror ratio, the VB capacitor and a capacitor at OUT within the
       settling row, finds nothing that meets 100 uV (the quietest design
       gives 157.7 uV at ss_hot for about 10600 um² more), and writes
       nothing, so trim8 keeps its sizing (doc/noise.rst, Low-noise
       sizing). size-9.x and size-10.x hold the study.
   * - R8
     - A bias that does not track R1 would still pass the wide span window
       (0.69 V at ss and 0.51 V at ff), so the span row cannot show it.
     - minor
     - The claim was dropped. The linearity bench prints the hand span
       255 I_U R1 from its own operating point, and a project test holds
       the span spread across corners to 6 %.
     - The linearity bench prints hand_span_v, 255 I_U R1 with I_U from
       VB and a lone R_B segment and R1 from a lone unit resistor in the
       same run, and tests/linearity.test holds the span to it and the
       span spread over the four corners to 6 % (doc/linearity.rst).
   * - R9
     - A test of the thesis example that compares two-decimal text, or uses
       a tolerance below 0.01 uV, fails on correct code.
     - minor
     - The test asserts 34.648 uV for the source part and 34.71 uV for the
       RMS total, each within 0.01 uV.
     - size-1.1 in tests/size.test asserts 49.04, 34.648 and 34.71 uV,
       each within 0.01 uV.
   * - R10
     - Monte Carlo decks grow worse than linearly: 4000 kit devices cost
       56 s and 3.1 GB where 1000 cost 3.2 s, and a 6000-device confirmation
       deck 115 s and 4.7 GB a corner.
     - serious
     - Decks of at most about 1000 kit devices, one geometry and density
       each, run side by side, each with a seed of its own, with signoff's
       ``.spiceinit`` lines.
     - Characterisation part: ``make data`` ran 268 decks, the largest
       1.9 s of CPU and 410 MB, 217 s of CPU in all (doc/characterise.rst,
       Cost). characterise-3.1 shows that the seeds follow the sorted
       lists. Sizing part: ``make size`` ran 48 confirmation decks a round
       (unit cell decks of 100 pairs, 1000 kit devices, and resistor decks
       of 500 pairs, each with its own seed), 398 s of ngspice CPU for two
       rounds, the largest deck 0.78 GB (doc/size.rst, Cost).
   * - R11
     - A noise hand model with the units alone gives 205 uV where a
       38-unit proxy gives 254 uV from the units and 330 uV with the shared
       VB line, so a 20 % test fails on correct work.
     - serious
     - The hand model has unit, bias and resistor terms, with the unit
       noise factor from ``.noise`` of one unit.
     - size's estimate takes the unit's spectrum (0.73 x 2qI a unit at
       100 kHz at tt), gm and gate capacitance from ``.noise`` and ``.ac``
       of one unit, builds the VB line from the bias's mirror and R_B
       behind the VB capacitor and the unit gates, and adds 4kTR of R1 +
       R2: 223.8 uV at tt (cfg/trim8.tcl). The noise bench at tt gives
       227.6 uV, with 180.8 uV from the units against 177.8 uV by the
       model; tests/noise.test holds both within 20 %, and size-7.2 holds
       the VB line term to ``.noise`` of a replica line.
   * - R12
     - ngspice 45 gives res_xhigh_po no thermal noise, so the noise bench
       would drop the 61 uV resistor term.
     - serious
     - The noise bench adds each resistor's thermal noise in the bench only
       and prints that part apart.
     - The noise bench adds an ideal resistor with a −1/R VCCS across
       every res_xhigh_po of the ladder and the bias, and prints the
       resistors and R_B apart. tests/noise.test: eight ladder units into
       1 pF give 60.68 uV against 60.84 uV by hand, and 2.40 uV without
       the added resistors.
   * - R13
     - Codes 8k+7 for k = 1 to 31 miss the 7 to 8 carry, so
       carry_agree_lsb would cover 30 carries.
     - minor
     - Codes 8k+7 for k = 0 to 30 and code 255, 67 codes in all.
     - The linearity bench visits codes 0, 1, 2, 4, 8k, 8k+7 for k = 0 to
       30 and 255, and tests/linearity.test fails a table without code 7.
   * - R14
     - The yield table quoted 0.97 for DNL at sigma_u 1.2 % and sigma_R
       0.88 %, where two programs give 0.981 and 0.980, so a test with a
       tolerance from 10^5 draws fails correct code.
     - minor
     - The table reads 0.98 and 0.94, and the test takes its tolerance
       from both draw counts.
     - size-3.2 takes its tolerance as three standard errors of both the
       10^5 tool draws and the 2 x 10^5 reference draws.
   * - R15
     - The linearity runs cost 30.3 CPU minutes with 29 runs refused, and a
       whole-run transient fallback costs 85 to 100 s a run, so a few
       fallbacks break the 60-minute CI on 2 cores.
     - serious
     - The sweep switches each unit's new side on before its old side off,
       with OUT, FINE and the decoder lines held between plateaus. A plateau
       that the sweep refuses is solved alone by a 50 us transient from the
       last accepted plateau, and the sweep goes on from there. The bench
       prints its CPU and fallback count.
     - All 164 runs of ``signoff sim signoff/trim8.toml linearity --corner
       tt,ss,ff,ss_hot --schematic --samples 40`` finished by the sweep, at
       a mean of 9.0 s to 11.5 s of CPU a corner and 14.6 s at most
       (doc/linearity.rst). linearity-3.10 forces a refusal on ff sample 28
       and holds the fallback to the bench's sweep and to a whole-run
       transient within 1 uV. ``taskset -c 0,1 bash .ci/run`` took 20 min
       45 s (doc/linearity.rst, CI).
   * - R16
     - Under a layout fault only nets labelled in the top cell keep their
       names, so a bench that probes an unlabelled net is voided instead of
       failing its row.
     - serious
     - The bench takes the nets it probes from the labels of the trim8
       schematic and ends a run that lacks one with a message naming it.
       The top cell labels VB, VCAS, FINE and every decoder line.
     - linearity-3.1 (C5 renamed in the netlist), linearity-2.13 and
       linearity-2.19 to 2.20. Not built yet: the top layout and the
       opened-drain fault caught by the DNL item.
   * - R17
     - A doubled unit width does not fit a folded slot, so a patch that
       widens it in place shorts the next row, and the fault turns into an
       error once the top layout exists.
     - serious
     - The fault joins a spare slot's source fingers in parallel with the
       segment's and gives the segment twice the width in the schematic.
       The switching order keeps a spare slot beside a coarse segment.
     - plan-2.3: the plan names its spare slot (row 2, column 1, beside
       c27, c1 and c7) and checks that it shares a side with a segment.
       The fault coarse_width_doubled of signoff/trim8.toml joins the spare
       to c7 level by level and is caught by dnl_systematic on the
       schematic. In a copy with its patch, ``signoff run --only drc,lvs``
       passes the array and ``signoff extract`` gives two 0.79 um devices
       at each level of c7's stack (doc/layout.rst, Planted faults). Not
       built yet: the fault on the extracted top.
   * - R18
     - Ten cells of the unit's outline cannot match the bias schematic's
       devices of mult 10, and drawn that way the bias takes about
       4500 um^2 against its 3600 um^2 share.
     - minor
     - The reference is drawn as a compact mirror of the schematic's
       devices, and the VB capacitor may use the MIM capacitor.
     - Not built yet: the bias layout and its LVS.
   * - R19
     - The new-user repair and the bench repair would both rewrite the
       linearity bench and its guide, and the later layouts need the shared
       layout package of the array work.
     - minor
     - The new-user repair leaves the bench alone, and the ladder, bias
       and decoder layouts follow the array layout.
     - The order of the work. The bench repair landed first, and the
       new-user repair changed neither lib/avert/linearity.tcl nor
       doc/linearity.rst. The shared layout package (lib/avert/draw.tcl)
       and the folded unit and dummy exist and the unit, the dummy and the
       resistor use the package. Not built yet: the array layout, then the
       ladder, bias and decoder layouts.
   * - R20
     - ``make data`` writes three command lines into one folder, so a
       refusal of any folder that holds other tables stops its second
       command.
     - minor
     - The refusal compares only the tables that the run would overwrite,
       and the command line that a table records leaves out -out, -jobs,
       -work and -force.
     - characterise-7.6 runs ``make data`` twice into one empty folder and
       gets all three devices both times. characterise-7.4 refuses another
       seed over the same tables and leaves them unchanged, accepts the same
       command line with other -jobs and -work, lets another corner write
       beside them, and overwrites with -force. characterise-7.5 refuses a
       table whose first line names no command line.
   * - R21
     - A plateau check of the supply current against the 8 uA row would
       void a run instead of measuring it, so a supply fault would be an
       error and not a catch.
     - minor
     - The plateau check keeps only physical bounds: current drawn from
       VDD, above 0 and below 1 mA.
     - linearity-2.6 (-1.8 mA), linearity-2.8 (0.9999 mA and 1 pA pass)
       and linearity-2.9 (1.0001 mA and 0 fail).
   * - R22
     - A cold operating point on an ff sample whose sweep was refused meets
       the same singular-matrix warnings that the bench refuses.
     - minor
     - The cold-point test uses an ff sample whose sweep finishes.
     - linearity-3.7: codes 0, 127 and 255 of ff sample 3 equal cold
       operating points under signoff's start-up lines within 1 uV, and
       the cold points pass the plateau checks.
   * - R23
     - The dummy's stack keeps its inner nodes, so all 204 dummy devices are
       compared and simulated, with 136 floating nodes.
     - minor
     - Every terminal of a dummy, inner nodes included, is tied to VSS.
     - ``signoff run signoff/trim8.toml --only drc,lvs,pex``: trim8_dummy
       passes drc, lvs (6 devices, 1 port) and pex, and layout-2.1 finds
       VSS as its only port. The schematic netlist has no floating node
       left, but a nominal linearity run costs the same: 13.1 s of CPU
       before and 13.6 s after, the means of 24 runs each (``signoff sim
       signoff/trim8.toml linearity --schematic --samples 0``, six rounds of
       the four corners), because the shorted devices are still simulated.
   * - R24
     - OUT and FINE run in metal 1 beside the switch-gate lines, and one
       switching neighbour puts about 20 fC on OUT at the mid-code carry,
       which takes about 3.9 us to settle at ss. 4.4 fC on VB leaves OUT
       0.5 LSB out at 2 us.
     - serious
     - Every OUT and FINE track is flanked by static tracks (DUMP, VSS), a
       unit's two gate lines cross VB as a symmetric pair, and the array
       emitter writes its track plan as a table.
     - The array draws 13 tracks a row with OUT between VSS and DUMP, FINE
       between DUMP and VSS and the gate pairs over the VB sheet, and
       writes magic/trim8/trim8_array.tracks. layout-3.1 to 3.10 check the
       shields, refuse a gate line beside OUT, and read the entries back
       from the built array. ``make coupling`` on the extracted array gives
       +0.339 fF net into OUT, -2.416 fF into FINE and -0.083 fF into VB at
       the mid-code carry, and coupling-7.1 holds the OUT figure to a sum
       over its capacitors. Not built yet: the settling and glitch runs on
       the extracted top.
   * - R25
     - The build made CELL.gds from its own script alone, so a fault copy
       that patches a sub-cell would leave the parent's GDS stale, and the
       extracted top would miss the fault.
     - serious
     - A parent's script names its subcells in one line, a cell's GDS
       depends on the GDS of every cell under it, and sub-cells are built
       first.
     - build-1.2 to build-1.9 in a scratch copy: touching the unit lists
       the unit and every cell above it, touching the resistor lists the
       resistor and the top, touching nothing lists nothing. build-2.1 to
       2.8 stop make on a missing sub-cell, a loop or a garbled line. Not
       built yet: each fault's figure on the extracted top.
   * - R26
     - The noise bench finds its resistors by instance path, and the
       extracted top is flat and renumbered, so the noise row would lose
       its figure while CI stays green.
     - serious
     - Every bench finds its devices on a flat netlist by model, geometry
       and connection.
     - Not built yet: the benches on the extracted top.
   * - R27
     - A test that takes the VB label off a clean top expects a failure,
       but with LVS matching signoff names VB from the schematic anyway.
     - minor
     - The label test removes the label in a copy that also carries the
       opened-drain patch.
     - Not built yet: the top layout and its label test.
   * - R28
     - A settling test against tau ln(step / 0.5 LSB) within 5 % fails on
       any real layout.
     - minor
     - tau is measured as the OUT pole and compared with (R1 + R2)(1 pF +
       C_OUT from extraction), and the glitch is judged apart.
     - Not built yet: the pole test on the extracted top.
   * - R29
     - F2, F2B, F4 and F4B feed two rows each, so the array takes 72
       gate-line entries for 68 decoder lines, and fault patches written
       before the array is redrawn would no longer apply.
     - minor
     - The array emitter writes the row-track plan with a drain contact for
       every slot before any fault patch, and the decoder takes its output
       positions from it.
     - The unit ends its output drain on a terminal, and the array draws a
       via for every slot from a list in its script. The track table gives
       the 72 entries (layout-3.1, layout-3.9), and switch_drain_open,
       which deletes c16's via, fails the array's lvs. Not built yet: the
       decoder outputs at the table's positions and the second entry of
       switch_drain_open on the extracted top.
