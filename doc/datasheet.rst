=================
Guavel datasheet
=================

1 Description
=============

Guavel is one transmit lane of an 850 nm VCSEL driver on ASAP7 at 0.7 V. A
32-bit word at 500 MHz is serialised to 16 Gb/s NRZ and leaves the die as
modulation current on TXP, which drives an AC-coupled laser biased off chip.
The driver sinks current from TXP for a one. Each rising and each falling edge
of the data gets two current pulses: PG1, with zero setup, charges the
laser's parasitic capacitance, and PG2, later, cancels the relaxation ringing.
Rising-edge pulses sink current at TXP, and falling-edge pulses source it
through PMOS mirrors.

The design is pre-layout, on the kit's predictive BSIM-CMG models. Resistors
and capacitors are ideal elements with a 15 % spread over corners, and every
net that a block drives carries 0.15 fF of wire load. Every figure below is
from the transistor schematic unless it says model.

2 Blocks
========

Each block is one subcircuit under ``circuits/``. The table gives the blocks
in the order of the data path.

==================  ====================================================================
Block               Function
==================  ====================================================================
``ser8to2``         CMOS 8:2 tree of latches and muxes on CK2 and CK4
``cml_mux2``        CML retimer and half-rate 2:1 mux on CK8, tail-less latches
``ck8_buffer``      two-stage CML clock buffer, pairs drawn as ten 3-fin units
``main_replica``    four CML delay stages and an output stage that align the main edge with PG1 at TXP
``predriver``       two tapered CML stages
``main_driver``     8 mA differential pair, 50 ohm back-termination on each side
``bleed``           servoed DC sink that holds TXP's mean, on in idle
``bias``            IREF mirror (vbi), constant-swing replica loop (vbn) and their start-up
``edge_detector``   CML divide-by-two clocked by the data (RED on D, FED on D swapped)
``delayer``         three CML buffers and a 4:1 CML selector with disable
``pg_offset``       PG2's coarse offset, a lead buffer, seven steps and an 8:1 selector
``pulse_switch``    CML XOR, switch driver and a current switch on a 4-bit DAC
``pmos_mirror``     PMOS mirror for the falling-edge pulses, 0.88 times, 50 uA standing current
==================  ====================================================================

3 Clocks, levels and bias
=========================

The bench supplies CK2 (2 GHz), CK4 (4 GHz, true and complement) and CK8
(8 GHz, CML, 0.3 V single-ended) through real source impedances, with their
rising edges on one grid. CML levels are VDD high and about 0.335 V below.
CML tails take ``vbn`` from the replica loop, which sets a swing of
0.335 V times VDD/0.7 V whatever the resistor spread, so every block swings
at least 300 mV at the slow supply. The main driver, the bleed and the DACs
take ``vbi`` from IREF (50 uA), so OMA does not follow the resistor spread.

At power-up the bias block opens the vbi filter and drives vbi from a
72 times copy of the IREF diode, whose gate an amplifier sets from a 1 times
copy, until a timer of 3 to 5.5 ns releases it. vbn has a PMOS kick. In idle
(``pd`` high) every CML tail is switched off at its gate, the DAC legs stay
at vbi with the switch pair held off, and the main driver's tail, the bleed
and both bias lines stay on. ``pd`` drives one small inverter in each block,
and the block's idle switches take a local copy from a second inverter, so the
PD register sees 60 fins of gate and every block wakes on one sharp edge. The
bleed holds TXP's mean at 0.476 times VDD below VDD (333 mV at tt).

4 Block characteristics
=======================

The figures below are from the whole sign-off run of commit 92e506a
(``.ci/run`` in a fresh clone, which runs ``signoff run signoff/guavel.toml``)
on the transistor schematic. The delayer rows are the specification's; every
other row with a limit is a binding row of the project's own.

==============================================  =========  =======  =======  =======  =======  =======
Figure                                          Limit      tt       ss_hot   ss_cold  ff_cold  ff_hot
==============================================  =========  =======  =======  =======  =======  =======
Delayer step, largest of three (ps)             <= 16      10.03    13.30    13.02    7.65     7.74
Delayer span (ps)                               >= 12      29.73    39.25    38.37    22.12    22.39
Bias start-up, idle (ns)                        <= 2       1.80     2.24     2.30     1.42     1.33
Bias start-up, mission (ns)                     <= 2       1.80     2.25     2.31     1.42     1.33
CML swing, bias test stage (mV)                 >= 300     333.1    315.8    316.6    349.6    341.7
CML swing, CK8 buffer (mV)                      >= 300     342.3    319.1    323.2    363.7    355.5
CML swing, retimer and mux (mV)                 >= 300     348.7    323.0    316.6    376.2    385.0
CML swing, main replica (mV)                    >= 300     333.7    314.4    316.6    351.1    350.5
CML swing, predriver (mV)                       >= 300     333.7    314.9    316.5    351.3    350.5
CML swing, edge detector (mV)                   >= 300     357.9    318.5    335.5    385.0    352.7
CML swing, delayer (mV)                         >= 300     336.0    315.6    318.3    354.8    350.2
CML swing, PG2 offset (mV)                      >= 300     333.3    313.0    316.2    350.8    347.1
CML swing, pulse switch XOR (mV)                >= 300     362.7    313.4    346.3    379.9    330.8
CK8 duty-cycle error, 12 seeds (ps)             <= 1.5     1.11     1.17     1.13     1.07     1.12
Least mirror headroom at HSUM_MAX (mV)          >= 100     133.6    107.8    100.2    171.9    180.6
Least tail headroom at HSUM_MAX (mV)            >= 100     145.4    127.8    119.3    172.9    180.0
Largest pulse current at code 15 (mA)           <= 2.5     2.361    2.202    2.265    2.490    2.414
Mirror gain in a one (%)                        <= 100     93.4     92.1     90.4     95.7     98.2
Non-rising charge steps, codes 0 to 15          0          0        0        0        0        0
PG1r start less main edge at TXP (ps)           +/- 3      -1.75    -2.00    -2.03    -1.77    -1.27
PG1f start less main edge at TXP (ps)           +/- 3      1.73     2.54     2.15     1.09     1.90
Main edge delay, D to TXP (ps)                             40.21    46.78    45.60    35.07    35.58
Distinct PG1 tap pairs                          >= 16      16       16       16       16       16
PG2 start at offset 7, tap A 3 (ps)             >= 150     228.1    300.8    294.5    169.4    171.4
Serializer bit errors over 72 bits              0          0        0        0        0        0
Edge detector toggle errors                     0          0        0        0        0        0
==============================================  =========  =======  =======  =======  =======  =======

The headroom rows hold with one polarity's PG1 plus PG2 height at
HSUM_MAX = 15, every pulse as wide as tap B 3 gives at the corner, 1-0-1-0
data, PG2 starting 105 to 145 ps after its edge and the coupling capacitor
at the steady state of that pattern. A trial of the same bench at a sum of
16, on the blocks before the replica's last change, left the mirror 96.5 mV
at ss_cold. PG2's start is measured from the main edge of the same
sign at TXP. The alignment rows give each PG1's start less the main edge's
time at TXP. The CK8 duty-cycle error is the worst of the same 12 seeds as
in earlier runs, where it was 0.62 to 0.71 ps; ngspice draws one threshold
offset a device in netlist order, and the two inverters that now buffer pd
come first in the CK8 buffer, so every later device draws a new offset.
With them moved to the end of the subcircuit the bench gave 0.646 ps at tt
again (design failures, 8.7).

5 Emphasis and codes
====================

Each pulse generator takes a tap A code (setup), a tap B code (width), a
4-bit height and, for PG2, a 3-bit coarse offset. The register block clamps
the sum of the PG1 and PG2 heights of one polarity at HSUM_MAX = 15. The tt
codes below were confirmed on the transistor lane in twenty-one runs, listed with
their scores in ``tests/cases/codes_tt.toml``.

=========  ======  =====  =====  ======
Generator  Offset  Tap A  Tap B  Height
=========  ======  =====  =====  ======
PG1r       -       0      3      6
PG2r       3       0      2      5
PG1f       -       0      2      6
PG2f       3       1      2      4
=========  ======  =====  =====  ======

The table below gives the pulse charge at codes 0, 8 and 15 from the
``pulse_switch_charge`` bench at tt, for a pulse landing in a zero and in a
one. The charge rises with every code step at every corner.

==================  ===========  ===========  ===========
Pulse, landing      Code 0 (fC)  Code 8 (fC)  Code 15 (fC)
==================  ===========  ===========  ===========
Sunk, in a zero     -1.5         38.9         70.0
Sunk, in a one      -6.7         29.9         54.8
Sourced, in a zero  -0.1         33.1         57.8
Sourced, in a one   -0.2         37.5         65.5
==================  ===========  ===========  ===========

6 Far end
=========

The far end is the project's own model in ``farend/``. It does not follow the
chip's corner, except the pad's capacitance. The figures below are from the
``farend`` bench of the same sign-off run, on the model alone.

==========================================  ================
Figure                                      Value
==========================================  ================
Pad capacitance                             150 fF
Trace loss at 8 GHz (ladder)                2.996 dB
Trace abs(Z0) at 1 and 8 GHz (ladder)       57.5, 50.0 ohm
Coupling capacitor, bond wire               100 nF, 0.5 nH
VCSEL threshold, slope                      0.500 mA, 0.40 W/A
VCSEL 3 dB bandwidth at 4 mA                8.997 GHz
VCSEL series resistance, parasitic          37 ohm, 1 pF
Overshoot after a 2 to 6 mA step            42.3 % of OMA
Undershoot after it                         7.3 % of OMA
TIA output at 1.6 mW OMA                    399.6 mVppd
==========================================  ================

The trace is 12 mm, a ladder of 55 sections with skin and dielectric
branches, the fewest that keep its pulse within 1 ps and 1 % of the line
model. Its external inductance leaves 50 ohm at 8 GHz with the skin term's
internal inductance. The series resistance of the laser is 37 ohm, not the
planned 50 ohm, so that the laser and its junction look like 50 ohm at 4 mA
and take half of the switched current.

7 Lane
======

The lane bench (``benches/lane.py``) runs the 32:8 stage's output registers
and the PD register (the kit's DFFHQNx1 cells), the slice of
``circuits/top/guavel_tx.sp`` with every leaf from the signed transistor
netlist, and the far end in one ngspice deck. Every node starts at 0 V, the
supplies and IREF (behind 1 Mohm) ramp up in 100 ps, one CK2 edge loads IDLE,
and the clocks stay static while the bias settles. The far end starts at its
DC state from an operating point of the far end alone with TXP at its
mission mean for the codes. The static codes come through 1 kohm. The clocks
restart at 1.75 ns, the idle exit is requested at 3.75 ns, and PRBS7 runs to
14.75 ns at a 2 ps step. The figures below are from the same sign-off run,
with the codes of section 5.

==============================================  =========  =======  =======  =======  =======  =======
Figure                                          Limit      tt       ss_hot   ss_cold  ff_cold  ff_hot
==============================================  =========  =======  =======  =======  =======  =======
Bit errors                                      0          0        0        0        0        0
Bits checked                                    >= 127     164      164      164      164      164
Eye height (% of OMA)                           >= 45      67.0     66.7     67.9     59.9     58.3
Eye width (UI)                                  >= 0.55    0.711    0.656    0.672    0.651    0.635
OMA (uW)                                                   1213     1133     1226     1189     1138
Wake (ns)                                       <= 3       0.73     0.74     0.74     0.72     0.73
Energy less laser bias (pJ/bit)                 <= 5 tt    1.76     1.46     1.44     2.20     2.24
OMA drift after wake (%)                        <= 2       3.04     2.40     2.18     3.99     4.03
vbi and vbn error at the request (%)            <= 0.5     0.072    0.038    0.062    0.076    0.316
TXP's mean less its start (mV)                             4.2      11.5     8.8      -1.1     -1.8
Optical crossing spread (ps)                               18.1     21.5     20.5     21.8     22.8
Rising less falling crossing mean (ps)                     6.0      5.0      5.3      5.9      6.2
Transistor leaves                               13         13       13       13       13       13
Time points                                                9518     9509     9513     9575     9543
Newton iterations                                          33350    32260    32966    33861    33206
CPU time (s)                                               705      708      725      737      714
==============================================  =========  =======  =======  =======  =======  =======

A bit counts as correct only where it clears the mid-level by 10 % of OMA.
Wake runs from the idle-exit request at the PD register's input to the centre
of the first bit of an error-free run to the end. The eye limits are the
specification's at the slow corners. The OMA drift compares the first 32
checked bits with the same pattern one PRBS7 period later. The crossing
spread is the peak-to-peak spread of the optical mid-level crossings of the
checked bits against the bit boundaries. A short run proves no low error
rate, and ngspice's devices are silent in transient.

The three eyes below are from lane runs at tt with emphasis off, PG1 only and
all four pulses (``tests/cases/codes_off.toml``, ``codes_pg1.toml`` and
``codes_tt.toml``), each ``signoff sim signoff/guavel.toml lane --corner tt``
at commit af21390, as ``make eyes`` runs them.

===================  ==========  ==========  ==========  ==========
Codes                Errors      Height (%)  Width (UI)  OMA (uW)
===================  ==========  ==========  ==========  ==========
Emphasis off         0 of 164    60.2        0.646       1193
PG1 only             0 of 164    63.1        0.621       1221
All four pulses      0 of 164    67.0        0.711       1213
===================  ==========  ==========  ==========  ==========

.. image:: plots/eyes_tt.png

8 Verification status
=====================

``signoff run signoff/guavel.toml`` holds the locked rows and the project's
own. In the sign-off run of commit 92e506a the lane met every locked row that
it measures at every corner that the row holds (bit errors, bits checked, the
slow-corner eye, wake and energy), and the eye also met the 0.65 UI goal at
both slow corners. The model agreement rows wait for the model. The
project's own rows missed in that run are the bias start-up at the slow
corners (2.24 to 2.31 ns against 2 ns) and the lane's OMA drift after wake at
every corner (2.18 to 4.03 % against 2 %), both on the pending list with
their attempts in the design failures. Two earlier runs with the same
blocks, of commits af21390 and 867488b, gave the same lane figures, but
block benches failed at one corner each in them (the retimer swing and
headroom benches in the first, the headroom bench in the second), which the
later commits mended (design failures, 8.7). Every row that is not met, and
every part that is not built (the sampler, the logic, the model, the flow,
the wire-load study and the four faults), is listed in ``signoff/pending``
with its reason. Only a run whose last line is SIGNOFF PASS is signed off.
