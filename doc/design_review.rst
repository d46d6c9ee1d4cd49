Design review
=============

The plan of avert-dnl was reviewed before the first cell was drawn, and the
work on characterise, size, the trim8 schematic and the noise benches was
reviewed again before it was handed out (rows R10 to R14). This table
holds the project's answer to each finding: the case that fails, how serious it
is, the fix in the design or the reason for none, and the test or sign-off run
that covers it. A covering part that is not built yet is named as such, and its
test arrives with that part. The open parts stand as rows of signoff/pending.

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
       carry_sigma and carry_agreement. Not built yet: the linearity bench
       and the trim8 top cell (pending rows trim8:spec:*).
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
       fit set (1.5541 % against 1.5435 %, 10 % allowed). Not built yet:
       the size confirmation (pending row avert:size) and the carry_sigma
       row.
   * - R3
     - Cold operating points on a 354-transistor proxy cost 2 s each, so
       66 codes and 160 runs break the 60-minute CI.
     - serious
     - The linearity bench reaches each code by continuation, and a run
       may use 10 s of CPU on the extracted netlist.
     - Not built yet: the timed ``signoff sim signoff/trim8.toml
       linearity`` run, recorded with the bench.
   * - R4
     - Faults that name a 40-sample row re-simulate it, about 80 CPU
       minutes for three faults, on top of rebuilding the layout.
     - serious
     - The spec faults name dnl_systematic, span or supply, which run
       without mismatch at four corners.
     - Not built yet: the four planted faults (pending rows
       avert:fault:*), whose times signoff writes to report.json.
   * - R5
     - The sigma of 40 samples has 11.3 % standard error. A perfect
       prediction misses the 0.75 to 1.25 window at one corner 2.6 % of
       the time, and a factor of sqrt(2) passes about 17 % of the time.
     - serious
     - The 1000-pair confirmation keeps the prediction within about 2 %. A
       unit test holds the carry-sigma formula to a hand calculation with
       the sqrt(71) and sqrt(43) terms. A fixed-seed miss stays listed and
       never changes a limit.
     - Not built yet: the size unit tests and the carry_sigma row.
   * - R6
     - Sizing to sigma_carry = DNL/3 for one carry gives a probability of
       0.04 that 40 samples pass DNL and 0.01 for INL.
     - serious
     - size treats -sigma as a block yield target and sizes with its own
       behavioural Monte Carlo so that 40 samples at four corners pass with
       90 % probability (sigma_u about 1.1 %).
     - Not built yet: the size yield test, and the dnl and inl rows.
   * - R7
     - 31 weak-inversion units give about 205 uV rms of noise at full
       scale against 100 uV. A 4.7 pF load fixes it and breaks settling.
     - minor
     - The miss is expected and the row is a stretch row. size will offer a
       noise objective with strong-inversion units and an on-chip filter.
     - Not built yet: the noise bench (the stretch row is noted by signoff,
       which takes no pending row for it) and the size noise estimate
       against ``.noise``.
   * - R8
     - A bias that does not track R1 would still pass the wide span window
       (0.69 V at ss and 0.51 V at ff), so the span row cannot show it.
     - minor
     - The claim was dropped. The linearity bench prints the hand span
       255 I_U R1 from its own operating point, and a project test holds
       the span spread across corners to 6 %.
     - Not built yet: the linearity bench comparison and the span tracking
       test.
   * - R9
     - A test of the thesis example that compares two-decimal text, or uses
       a tolerance below 0.01 uV, fails on correct code.
     - minor
     - The test asserts 34.648 uV for the source part and 34.71 uV for the
       RMS total, each within 0.01 uV.
     - Not built yet: the size unit test (pending row avert:size).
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
       lists. Not built yet: the size confirmation decks (pending row
       avert:size).
   * - R11
     - A noise hand model with the units alone gives 205 uV where a
       38-unit proxy gives 254 uV from the units and 330 uV with the shared
       VB line, so a 20 % test fails on correct work.
     - serious
     - The hand model has unit, bias and resistor terms, with the unit
       noise factor from ``.noise`` of one unit.
     - Not built yet: the noise bench and the size noise study.
   * - R12
     - ngspice 45 gives res_xhigh_po no thermal noise, so the noise bench
       would drop the 61 uV resistor term.
     - serious
     - The noise bench adds each resistor's thermal noise in the bench only
       and prints that part apart.
     - Not built yet: the noise bench and its lone-resistor test.
   * - R13
     - Codes 8k+7 for k = 1 to 31 miss the 7 to 8 carry, so
       carry_agree_lsb would cover 30 carries.
     - minor
     - Codes 8k+7 for k = 0 to 30 and code 255, 67 codes in all.
     - Not built yet: the linearity bench test with a missing code.
   * - R14
     - The yield table quoted 0.97 for DNL at sigma_u 1.2 % and sigma_R
       0.88 %, where two programs give 0.981 and 0.980, so a test with a
       tolerance from 10^5 draws fails correct code.
     - minor
     - The table reads 0.98 and 0.94, and the test takes its tolerance
       from both draw counts.
     - Not built yet: the size yield test (pending row avert:size).
