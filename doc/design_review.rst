=====================
Guavel design review
=====================

1 Findings
==========

The plan of the slice was reviewed before any design work by reading and
arithmetic, and revised (R1 to R10). A second round on the first transistor
blocks, with short block runs, an independent calculation of the far end and
runs of the lane bench, added R11 to R21, and a third round on the revised
plan, by arithmetic only, added R22 to R26. A fourth round, on the lane at
every corner and the plan for the logic, added R27 to R44. Each finding below keeps its
failing case, its severity, the fix taken and the test or run that covers
it. Where the part that a finding concerns is not built yet, the finding
stands in ``signoff/pending`` under that part, with its rule. Figures named
"sign-off run" come from the whole ``signoff run signoff/guavel.toml`` of the
commit that the datasheet names.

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
     - Bench ``txp_headroom`` at all five corners, binding rows
       ``headroom_mirror`` and ``headroom_tail`` (at least 100 mV), with the
       pulse charge at codes 0, 8 and 15. Bench ``mirror_pulse``, row
       ``pulse_peak`` (at most 2.5 mA).
   * - R2
     - A tail mirrored from a fixed IREF into a spread resistor gives 0.255 V
       of CML swing at ff, under the 0.3 V that a latch needs.
     - serious
     - The bias block's replica loop holds I times R at 0.32 V at every
       corner. The main driver, bleed and DACs stay on IREF.
     - The ``swing_*`` benches at every corner (binding rows ``swing_*``, at
       least 300 mV), the ``serializer`` and ``edge_toggle`` benches at
       16 Gb/s at every corner, and the lane at every corner in the sign-off
       run.
   * - R3
     - A self-synchronising PRBS7 checker reads a dead or inverted loopback as
       a perfect eye, and an 8-bit count of 256 errors stores 0.
     - serious
     - The checker locks a reference LFSR, refuses an all-zero lock, closes a
       point with under 25 % or over 75 % ones, and saturates at 511.
     - Cases ``stuck_low``, ``stuck_high`` and ``inverted`` of the logic bench (bench ``logic``, row ``logic_bench``),
       which end in FAIL with causes 7, 8 and 9, and case ``count_256``, whose
       map point of 256 errors reads 256. ``tb/unit/prbs_check_tb.sv``
       (``tests/test_rtl_units.py``) runs the checker on clean, 3-error,
       256-error, stuck and inverted streams.
   * - R4
     - A trim range of 60 mV leaves one of 20 mismatch seeds beyond reach with
       9 to 76 % probability.
     - serious
     - Trim of 120 mV in 7 bits.
     - Bench ``sampler`` at every corner in the sign-off run of commit
       b0fc64c: 20 seeds each trim to 3.14 mV or less and the planted
       90 mV to 2.11 mV or less (rows ``sampler_offset`` and
       ``sampler_planted_trim``), and the trim reaches 120 mV both ways (rows
       ``sampler_trim_reach_down`` and ``_up``). The untrimmed spread is wider
       than this finding assumed, because the DAC pairs add offsets of their
       own; the margin left is listed in ``signoff/pending``.
   * - R5
     - With delayers A and B in parallel only 6 of 16 code pairs differ, the
       step that PG2 would need breaks the 16 ps row at ss, and PG2 could not
       start later than 56 ps.
     - serious
     - A feeds B, a 10 ps step at design centre, and a PG2 coarse offset in
       eight steps that reaches 150 ps at every corner.
     - Bench ``delayer`` at every corner, and bench ``pulse_timing`` over all
       16 tap pairs and PG2's reach at every corner (rows ``pulse_pairs`` and
       ``pulse_pg2_reach``). The model's search sweeps PG2's offset first
       (``tests/test_model_search.py``).
   * - R6
     - Stated noise closes 16 to 20 % of OMA at 1e-12, so 55 % of ISI closure
       leaves the model's eye under 30 %.
     - serious
     - ISI closure stays under 45 % of OMA, with the noise bandwidth and the
       reference OMA stated.
     - Bench ``model`` at every corner in the sign-off run of commit
       b0fc64c, which prints the ISI eye and each noise and jitter term on
       its own row: ISI closes 29.1 to 34.8 % of OMA and the eye at 1e-12 is
       41.3 to 48.7 % (row ``model_eye_1e12``).
   * - R7
     - Training as first planned needed 232 to 278 us against 200 us.
     - serious
     - A tracking cross of 12 points, heights first, at most 80 evaluations,
       and a 190 us time-out in TRAIN. Revision 4 caps the search at 64
       crosses with PG2's offsets first (R28).
     - The ``model`` bench trains the RTL in Icarus on the model at every
       corner and prints ``training_us`` from the RTL's own counter (row
       ``training``, at most 200 us) with its crosses and points (row
       ``training_crosses``, at most 64). Case ``train_recorded`` of the
       logic bench trains once on recorded ss_hot block figures.
   * - R8
     - The idle light sits at the mid-level, so half the idle bits match by
       chance and wake could read zero on a lane that never woke.
     - serious
     - A bit counts only where it clears the mid-level by 10 % of OMA, the
       checked run opens at 32 correct bits in a row, and wake runs from the
       idle-exit request at the PD register's input.
     - ``tests/test_measure.py`` on synthetic waveforms, and the lane at every
       corner in the sign-off run (row ``wake``).
   * - R9
     - The model's pulse timing left out the PG2 offset and the stages after
       the delayers, placing PG2 12 to 28 ps late on transistors.
     - serious
     - The main path's replica matches the main edge at TXP to PG1's start,
       and every pulse's delay from D to TXP is measured on one bench.
     - Bench ``main_align`` at every corner (rows ``align_pg1r_ps`` and
       ``align_pg1f_ps``, within 3 ps) and bench ``pulse_timing`` at every
       corner (delay of the main edge and of every pulse start). The model's
       block run measures the main edge and every pulse from D to TXP at the
       corner, loaded as in the lane, and the lane compares the model's eye
       with its own at the model's codes (rows ``agreement_height`` and
       ``agreement_width``, sign-off run of commit b0fc64c).
   * - R10
     - The power table left out the XOR gates, level shifters, the retimer's
       latches and the PG2 offsets.
     - minor
     - The corrected table gives 74 mA, 3.2 pJ/bit.
     - The lane bench prints energy per bit and the current of each supply
       pin (row ``energy`` at tt).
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
     - The sampler registers its decision on CKS, with a clock-to-q of
       271 to 286 ps at 1 mV of input (bench ``sampler``, sign-off run of commit
       b0fc64c). Case ``capture_sweep`` of the logic bench (bench ``logic``, row ``logic_bench``) moves CKS over all 256
       codes of the CK2 period at 271 and 286 ps of clock-to-q, with the
       decision unknown for 50 ps around each change, and the loopback delay
       over a full CK2 period in 8 steps, and finds no error and no unknown
       decision. ``tb/unit/sampler_capture_tb.sv`` does the same on the
       capture alone.
   * - R12
     - The bleed switched off in idle, so TXP and the coupling capacitor idled
       0.08 V higher, and on wake the laser averaged 4.8 mA for about 10 us,
       longer than the whole lane run, with about 11 % more bandwidth than in
       mission.
     - serious
     - The bleed has no pd port and stays on in idle, and the main driver's
       tail stays on and splits equally, so TXP and the laser keep their
       mission bias in idle.
     - The ``bleed_mean`` bench in idle and mission. The lane starts the
       coupling capacitor at its mission value and prints TXP's mean against
       it (``txp_shift_mv``).
   * - R13
     - The PMOS mirror's output had 1.2 times the input's fins, so falling
       pulses at code 15 reached 2.71 to 3.26 mA against 1.99 to 2.41 mA
       sunk.
     - serious
     - The mirror's ratio is 0.88, set at TXP's one level, and the DAC's
       legs give at most 2.49 mA.
     - Bench ``mirror_pulse`` at every corner, row ``pulse_peak`` (largest
       sourced and sunk current at code 15, in a zero and in a one, at most
       2.5 mA) and row ``mirror_gain``.
   * - R14
     - PG2 of one edge overlaps PG1 of the next in 1-0-1-0 data, which left
       the mirror 87.6 mV at ss_cold.
     - serious
     - The register block clamps one polarity's PG1 plus PG2 height at
       HSUM_MAX, set by the headroom bench.
     - Bench ``txp_headroom`` with PG2 across its reach and 1-0-1-0 data at
       HSUM_MAX, rows ``headroom_mirror`` and ``headroom_tail``. Case
       ``hsum_clamp`` of the logic bench (bench ``logic``, row ``logic_bench``) writes heights above HSUM_MAX in both
       orders and reads them clamped and flagged, as ``tb/unit/registers_tb.sv``
       does on the register block alone.
   * - R15
     - The DAC gates sat at 0 V in idle, so waking pulled vbi down 19 to
       27 mV and the main tail was still 2.4 % low 5 ns later.
     - moderate
     - The DAC gates stay at vbi in idle and the switch pair is held off.
     - Bench ``pulse_switch_wake`` at every corner, and the lane's row
       ``lane_oma_drift`` (OMA of the first 32 checked bits against the same
       pattern one PRBS7 period later, at most 2 %). In the sign-off run of
       commit 92e506a vbi and vbn were within 0.32 % at the request, and the
       drift missed 2 % at every corner from the first two checked bits
       (design failures, 8.6).
   * - R16
     - The trace was 54.7 - 3.4j ohm at 8 GHz, because the skin term's
       internal inductance was added to the inductance taken from 50 ohm.
     - moderate
     - The external inductance leaves 50 ohm at 8 GHz with the internal term,
       still 3 dB at 8 GHz, with 55 sections.
     - Bench ``farend``, rows ``trace_z0_8ghz`` and ``trace_loss_8ghz``, and
       ``tests/test_farend.py`` (pulse within 1 ps and 1 % of the line model).
   * - R17
     - Tracking an edge at most 3 steps from its last position can score a
       worse code set above a better one.
     - serious
     - Tracking goes on until the edge is bracketed before a code set is
       scored.
     - Case ``edge_jump`` of the logic bench (bench ``logic``, row ``logic_bench``), in which one code moves an edge by
       5 codes: every cross scores the analytic opening of its codes and the
       training ends on the analytic best. ``tests/test_model_trainer.py``
       tracks an edge that jumps by 5 on the Python reference.
   * - R18
     - Heights searched first can switch PG2 off for good from a wrong
       offset.
     - serious
     - PG2's coarse offset is searched first at a fixed non-zero height.
     - Case ``pg2_offset`` of the logic bench (bench ``logic``, row ``logic_bench``), which starts from offset 3 and
       finds the known good offsets of both polarities.
   * - R19
     - No state ran the margin map or retraining.
     - serious
     - SCAN from MISSION and RETRAIN from IDLE.
     - Cases ``scan_map`` and ``retrain`` of the logic bench (bench ``logic``, row ``logic_bench``). The ``model`` bench
       scans and retrains after every corner's training.
   * - R20
     - The whole transistor lane had no operating point, ``.ic`` with
       ``uic`` left internal device nodes at 0 V, and one Newton iteration
       cost 23 to 31 ms.
     - serious
     - The lane starts from zero with supplies and IREF ramped, IREF behind
       1 Mohm, the far end at its DC state, the codes through 1 kohm and the
       clocks held while the bias settles. It runs at 2 ps, which a recorded
       1 ps run showed to move wake, OMA and eye by under 1 ps and 1 %.
     - The lane at every corner in the sign-off run, printing its time
       points, iterations and CPU time (row ``lane_cpu_report``).
   * - R21
     - The lane bench could run behavioural blocks, which ngspice takes
       before the transistor netlist with only a warning.
     - serious
     - The lane takes every leaf from the signed netlist and refuses any
       other subcircuit or any behavioural element. The behavioural lane and
       the code search are a separate script outside sign-off.
     - Row ``lane_transistor_blocks`` (13), and ``tests/test_lane.py``, which
       shows a deck with one behavioural block refused.
   * - R22
     - A 1 ps lane that settles its bias for 24 ns costs 48 CPU-minutes.
     - serious
     - The bias block settles vbi and vbn within 0.5 % in 2 ns by a start-up
       circuit of its own, and the clocks restart 2 ns before the idle exit.
     - Bench ``bias_startup`` at every corner (row ``bias_startup_ns``, at
       most 2 ns), and the lane's row ``lane_bias_settled`` (vbi and vbn
       within 0.5 % at the idle-exit request).
   * - R23
     - The pulses' net charge moves TXP's mean by up to 40 mV, which the
       bleed's replica does not see.
     - serious
     - The headroom bench starts the coupling capacitor at the steady state
       of its codes and pattern, and the lane starts it at its codes' mission
       mean.
     - Bench ``txp_headroom`` (start, mean in the run and steady state
       printed) and the lane's ``txp_shift_mv``.
   * - R24
     - A clamped trainer step changes nothing, so the search cannot move
       along the HSUM_MAX clamp.
     - serious
     - After a clamped step the trainer moves one code from the other pulse
       of that polarity.
     - Case ``clamp_split`` of the logic bench (bench ``logic``, row ``logic_bench``), whose best split of the rising
       heights lies on the clamp at 12 and 3, away from the start at 6 and 4,
       and ``tests/test_rtl_trainer.py``, whose eye has its best there too.
       The model's code search does the same (``tests/test_model_search.py``).
   * - R25
     - The model's per-code block runs would take 35 CPU-minutes a corner.
     - serious
     - Offset, tap A, tap B and height are measured separately in one deck,
       with a sample of full codes checked to sum within 2 ps.
     - The model's block run steps each code through its static input and
       takes 284 to 369 CPU-s a corner; at ss and ff four full PG2 codes of
       each polarity meet their sum within 1.46 ps (row ``model_sum_error``,
       sign-off run of commit b0fc64c).
   * - R26
     - The mirror's current follows TXP, so PG2f is 22 % larger in a one than
       in a zero.
     - moderate
     - The mirror's ratio is set at TXP's one level, and the block runs
       measure each pulse landing in a zero and in a one.
     - Bench ``mirror_pulse`` (row ``pulse_peak`` in both cases) and bench
       ``pulse_switch_charge`` (charge per code in a zero and in a one, row
       ``charge_nonrising_steps``). The model's block run measures every
       height landing in a one and in a zero, and the model takes a rising
       edge's pulses in a one and a falling edge's in a zero.
   * - R27
     - A logic bench that wakes Python every CK2 cycle and trains at every
       corner costs 6 to 15 CPU-minutes, and it has no corner's block figures.
     - serious
     - Python wakes once a point and a Verilog buffer plays out the point's
       decisions, each code set's eye is computed once, per-corner training
       runs in the ``model`` bench, and the logic bench trains once on
       recorded ss_hot block figures (``tests/cases/blocks_ss_hot.json``) and
       runs its other cases on analytic eyes. Budget 5 CPU-minutes.
     - The logic bench prints ``cpu_s`` for each case and in all (row
       ``logic_cpu_report``).
   * - R28
     - The search needed 100 to 104 crosses, 173 to 180 us, against TRAIN's
       190 us time-out.
     - serious
     - One algorithm with a fixed order, PG2's offsets first, then two
       rounds, at most 64 crosses, run the same way by the Python reference
       trainer (``model/trainer.py``).
     - Case ``same_as_python`` of the logic bench, in which the RTL and the
       Python reference visit the same points and code sets with the same
       scores, and ``tests/test_rtl_trainer.py`` on a second eye. The
       ``model`` bench prints the RTL's crosses and points at every corner
       (row ``training_crosses``).
   * - R29
     - A delayer load that moves PG2 is trained out, so it cannot be the
       fault that moves a model row.
     - serious
     - A fault that training cannot undo, such as a main-driver tail with
       half its fins, caught by ``model_eye_1e12``.
     - Fault ``main_tail_half`` (``signoff/faults.toml``), a patch that
       draws each of the main tail's 16 units with 20 fins instead of 40.
       The model bench on a patched copy of commit f84d539 gave 28.6 % at
       ff_hot and 29.96 % at ff_cold against 30 %, and 33.8 to 37.6 % at
       tt and the slow corners, so the row catches it at the fast corners
       alone.
   * - R30
     - Retraining by resuming the search takes at least 25 crosses (43 us)
       against the 20 us goal.
     - moderate
     - RETRAIN skips BIAS and TRIM and runs one bracketed cross and a height
       step up or down on each pulse, at most 9 crosses.
     - Case ``retrain`` of the logic bench, and the ``model`` bench's
       ``retrain_us`` and ``retrain_crosses`` at every corner (rows
       ``retrain_crosses``, at most 9, and ``retrain_stretch``, 20 us, which
       gates nothing).
   * - R31
     - A time-out in every state sends a healthy lane to FAIL when the host
       reads the map late, and the capture case swept only the loopback
       delay.
     - serious
     - SCAN returns to MISSION when its 256 points are done and the map stays
       readable there. Only BIAS, TRIM, TRAIN, SCAN and RETRAIN have
       time-outs. The capture case moves CKS over the whole CK2 period.
     - Case ``scan_map`` of the logic bench reads the whole map 200 us after
       the scan, in MISSION, and case ``capture_sweep`` moves CKS over all
       256 phase codes.
   * - R32
     - The peak-distortion eye exceeds the eye of a real pattern, because the
       laser's step responses do not superpose.
     - serious
     - The worst history of the peak-distortion walk is run through the
       waveform model, and the worse of the two stands.
     - Not covered yet: the repair is not built.
   * - R33
     - Every eye height is divided by an OMA taken from bits after three
       equal bits, which reach 85 % of the settled levels.
     - serious
     - OMA is the settled amplitude of a square wave of 16 ones and 16
       zeros, in the lane and in the model. The pattern generator already
       sends that square wave (``prbs_gen``, mission pattern 2).
     - Not covered yet: the lane and the model do not measure it.
   * - R34
     - The model's peak-distortion path is never compared with transistors.
     - serious
     - Peak distortion on the lane's own optical step responses beside the
       model's, with their difference printed.
     - Not covered yet: the repair is not built.
   * - R35
     - The emphasis comparison's single pulse keeps zero setup, where the
       reference's conventional emphasis tunes it.
     - moderate
     - A single pulse with free setup, an ideal-drive panel and waveform
       eyes above 16 Gb/s.
     - Not covered yet: the comparison is not made again.
   * - R36
     - The model's far end reads its own trace constants, so another channel
       needs a patch.
     - minor
     - The trace is an argument of the model's far end (``model/network.py``,
       ``eye.prepare`` and the ladder generator), by default the package
       trace.
     - ``tests/test_model_network.py`` and ``tests/test_model_eye.py``: a
       16 mm trace passed in (4.00 dB at 8 GHz) gives the figures of the
       module's constants set to 16 mm, and the generated ladder is
       unchanged.
   * - R37
     - The main driver works in triode at TXP's one level, losing 9 to 21 %
       of its current.
     - serious
     - Three redesigns of the output stack with the pair's gate lowered
       reached 77 to 89 % while holding the tail row, and the third closed
       the model's eye at the fast corners through its divider's
       compensation, so the stack is as before.
     - Row ``main_sink_share`` (``txp_headroom``, every corner), on the
       pending list after three recorded attempts (design failures, 14.1).
       The lane prints ``txp_swing_mv`` against ``tail_swing_mv``.
   * - R38
     - No mismatch run covers the currents that set OMA and the pulse
       heights.
     - serious
     - The IREF diode with its copies, the main tail, the bleed, the DAC
       legs and the PMOS mirror are unit arrays, and the mirror's ratio went
       from 0.88 to 0.8. The benches whose start the units had broken at
       ss_cold were mended first (design failures, 14.3 and 14.5).
     - Bench ``mismatch`` (20 seeds, ss_cold and ff_cold) and its rows. The
       mirror-gain and seed rows are met. The pulse, headroom and share rows
       are on the pending list after three recorded attempts (design
       failures, 14.2).
   * - R39
     - PG1f starts 3.07 ps after the main edge at ss_hot at its trained
       height 6, outside 3 ps.
     - moderate
     - ``main_align`` runs heights 4, 8 and 15 in one run. The mirror's
       16-fin units start PG1f earlier, and the main replica's delay
       capacitors went from 3.48 to 3.40 fF, which recentres PG1r and PG1f.
     - Rows ``align_pg1r_ps`` and ``align_pg1f_ps`` on the worst height,
       every corner.
   * - R40
     - The lane's idle exit comes while the bias start-up is still running.
     - moderate
     - The request comes at 10.25 ns, after the start-up sequence ends at
       every corner, and vbi carries 1.5 pF against the kick of the DAC legs
       at wake.
     - Row ``wake_bias_move`` (lane, every corner), and the lane's print of
       the start-up state at the request.
   * - R41
     - The loopback's gain assumes 1.6 mW of OMA, so the sampler sees 310 to
       374 mVppd.
     - moderate
     - The receiver's gain is set at the tt lane's settled OMA, the model
       bench's ``oma_settled_uw`` at tt (1498.47 uW).
     - Row ``rx_swing_lane_oma`` (``farend``, tt).
   * - R42
     - Planted slips in the code under the agreement rows and the search
       passed every test.
     - serious
     - Known-answer tests with unequal values in both orders. The model
       comparison now refuses a transistor figure that is not a positive
       number.
     - ``tests/test_agreement.py`` (the lane's model comparison, the eye
       measurement with a raised zero level, the delayer deck's step and
       span arithmetic run in ngspice on known edges) and
       ``tests/test_model_search.py`` (the offset sweep keeps offset 0 on a
       tie). Each test failed on its slip planted by hand in a scratch copy.
   * - R43
     - The sampler bench prints the seed count it was asked for, so its row
       cannot fail.
     - serious
     - The bench prints the number of distinct seeds it measured.
     - ``tests/test_sampler.py``, a stubbed run cut to 3 seeds prints
       ``seeds = 3``.
   * - R44
     - Some CPU figures, a sampler limit and two pending reasons are not from
       the run that they name.
     - minor
     - Rows or plain words for each, from a named run.
     - Not covered yet: the documents are not restated.
