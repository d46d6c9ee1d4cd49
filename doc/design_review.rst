Design review
=============

The plan of avert-dnl was reviewed before the first cell was drawn. This table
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
     - Not built yet: the characterise fit test and the size confirmation
       (pending rows avert:characterise and avert:size), and the
       carry_sigma row.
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
