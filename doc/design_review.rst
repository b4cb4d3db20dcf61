=====================
Guavel design review
=====================

1 Findings
==========

The plan of the slice was reviewed before any design work by reading and
arithmetic, and revised. A second reading of the plan and the specification
added findings R11 and R12. Each finding below keeps its failing case, its
severity, the fix taken and the test or run that covers it. Where the part
that a finding concerns is not built yet, the finding stands in
``signoff/pending`` under that part, with its rule.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - TXP's high level left the PMOS mirrors 9 to 43 mV with a 3 mA
       falling pulse, and overlapping PG1f and PG2f needed TXP above VDD. A
       3 mA rising pulse took the low side to 0.25 V at ss.
     - serious
     - The bleed holds TXP's mean at 0.476 times VDD below VDD (333 mV at
       tt), each edge's pulse current is at most 2.5 mA, and PG1 and PG2
       never overlap on one edge. At VDD - 0.28 V the mirrors kept only 71 to
       112 mV, so the mean was moved down.
     - Bench ``txp_headroom`` at all five corners, DAC codes 0, 8 and 15,
       patterns 0000000-1-0 and 1111111-0-1 (rows ``headroom_mirror`` and
       ``headroom_tail``): at least 110.3 mV and 130.3 mV in the sign-off run of
       commit df14b07.
   * - R2
     - A tail mirrored from a fixed IREF into a spread resistor gives 0.255 V
       of CML swing at ff, under the 0.3 V that a latch needs.
     - serious
     - The bias block's replica loop holds I times R at 0.32 V at every
       corner. The main driver, bleed and DACs stay on IREF.
     - The ``swing_*`` benches at every corner (rows ``swing_*``), and the
       ``serializer`` and ``edge_toggle`` benches at 16 Gb/s at every corner.
       The lane at ff_cold and ff_hot waits for the lane to run. The replica
       sets 0.32 V times VDD/0.7 V, so the swing is 304 mV at the slow
       supply.
   * - R3
     - A self-synchronising PRBS7 checker reads a dead or inverted loopback as
       a perfect eye, and an 8-bit count of 256 errors stores 0.
     - serious
     - The checker locks a reference LFSR, refuses an all-zero lock, closes a
       point with under 25 % or over 75 % ones, and saturates at 511.
     - Not covered yet: the logic is not built.
   * - R4
     - A trim range of 60 mV leaves one of 20 mismatch seeds beyond reach with
       9 to 76 % probability.
     - serious
     - Trim of 120 mV in 7 bits.
     - Not covered yet: the sampler is not built.
   * - R5
     - With delayers A and B in parallel only 6 of 16 code pairs differ, the
       step that PG2 would need breaks the 16 ps row at ss, and PG2 could not
       start later than 56 ps.
     - serious
     - A feeds B, a 10 ps step at design centre, and a PG2 coarse offset in
       eight steps that reaches 150 ps at every corner.
     - Bench ``delayer`` at every corner, and bench ``pulse_timing`` over all
       16 tap pairs and every offset at ss_hot and ff_cold.
   * - R6
     - Stated noise closes 16 to 20 % of OMA at 1e-12, so 55 % of ISI closure
       leaves the model's eye under 30 %.
     - serious
     - ISI closure stays under 45 % of OMA, with the noise bandwidth and the
       reference OMA stated.
     - Not covered yet: the model is not built.
   * - R7
     - Training as first planned needed 232 to 278 us against 200 us.
     - serious
     - A tracking cross of 12 points, heights first, at most 80 evaluations,
       and a 190 us time-out in TRAIN.
     - Not covered yet: the logic is not built.
   * - R8
     - The idle light sits at the mid-level, so half the idle bits match by
       chance and wake could read zero on a lane that never woke.
     - serious
     - A bit counts only where it clears the mid-level by 10 % of OMA, the
       checked run opens at 32 correct bits in a row, and wake runs from the
       idle-exit request at the PD register's input.
     - ``tests/test_measure.py`` on synthetic waveforms. The lane run at tt
       waits for the lane's operating point.
   * - R9
     - The model's pulse timing left out the PG2 offset and the stages after
       the delayers, placing PG2 12 to 28 ps late on transistors.
     - serious
     - The main path's replica matches the main edge at TXP to PG1's start,
       and every pulse's delay from D to TXP is measured on one bench.
     - Bench ``pulse_timing`` at ss_hot and ff_cold (delay of the main edge
       and of every pulse start). The model's side is not built yet.
   * - R10
     - The power table left out the XOR gates, level shifters, the retimer's
       latches and the PG2 offsets.
     - minor
     - The corrected table gives 74 mA, 3.2 pJ/bit.
     - The lane bench prints energy per bit and the current of each supply
       pin. It waits for the lane's operating point.
   * - R11
     - Sampler decisions change at CKS plus clock-to-q, and CKS moves with
       PHASE against CK2. With the eye centre 460 ps after a CK2 edge and
       40 ps of clock-to-q, decisions change exactly on the next CK2 edge, so
       the checker can count errors inside an open eye.
     - serious
     - Decisions are registered on CKS, then taken on whichever CK2 edge is
       safe for the current phase, with that choice held within each point.
       The logic bench must sweep the loopback delay over a full CK2 period
       with real clock-to-q.
     - Not covered yet: the sampler and the logic are not built. The rule is
       kept in their rows of ``signoff/pending``.
   * - R12
     - The bleed switched off in idle, so TXP and the coupling capacitor idled
       0.08 V higher, and on wake the laser averaged 4.8 mA for about 10 us,
       longer than the whole lane run, with about 11 % more bandwidth than in
       mission.
     - serious
     - The bleed has no pd port and stays on in idle, and the main driver's
       tail stays on and splits equally, so TXP and the laser keep their
       mission bias in idle.
     - The ``bleed_mean`` bench shows TXP's mean 333 mV below VDD in idle and
       327 mV in mission at tt. The lane starts from the idle operating
       point. The repeat of the tt eye with the coupling capacitor at its
       mission value waits for the lane to run.
