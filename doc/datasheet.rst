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
net that a block drives carries 0.15 fF of wire load.

2 Blocks
========

Each block is one subcircuit under ``circuits/``. The table gives the blocks
in the order of the data path.

==================  ====================================================================
Block               Function
==================  ====================================================================
``ser8to2``         CMOS 8:2 tree of latches and muxes on CK2 and CK4
``cml_mux2``        CML retimer and half-rate 2:1 mux on CK8, tail-less latches
``ck8_buffer``      two-stage CML clock buffer
``main_replica``    three CML stages that align the main edge with PG1's start at TXP
``predriver``       two tapered CML stages
``main_driver``     8 mA differential pair, 50 ohm back-termination on each side
``bleed``           servoed DC sink that holds TXP's mean, on in idle
``bias``            IREF mirror (vbi) and constant-swing replica loop (vbn)
``edge_detector``   CML divide-by-two clocked by the data (RED on D, FED on D swapped)
``delayer``         three CML buffers and a 4:1 CML selector with disable
``pg_offset``       PG2's coarse offset, a lead buffer, seven steps and an 8:1 selector
``pulse_switch``    CML XOR, switch driver and a current switch on a 4-bit DAC
``pmos_mirror``     PMOS mirror for the falling-edge pulses, 50 uA standing current
==================  ====================================================================

3 Clocks, levels and bias
=========================

The bench supplies CK2 (2 GHz), CK4 (4 GHz, true and complement) and CK8
(8 GHz, CML, 0.3 V single-ended) through real source impedances, with their
rising edges on one grid. CML levels are VDD high and about 0.32 V below.
CML tails take ``vbn`` from the replica loop, which sets a swing of
0.32 V times VDD/0.7 V (304 mV at 0.665 V, 336 mV at 0.735 V) whatever the
resistor spread. The main driver, the bleed and the DACs take ``vbi`` from
IREF (50 uA), so OMA does not follow the resistor spread. In idle (``pd``
high) every CML tail is switched off at its gate, while the main driver's
tail, the bleed and both bias lines stay on. The bleed holds TXP's mean at
0.476 times VDD below VDD (333 mV at tt), lower than the planned 0.28 V,
because the mirrors lost their 0.1 V of headroom at 0.28 V.

4 Block characteristics
=======================

The figures below are from the whole sign-off run, ``make test`` in a fresh
clone of commit df14b07, on the transistor schematic. Rows marked (stretch)
in ``signoff/guavel.toml`` report them; the delayer rows are locked.

==============================================  ==============  =======  =======  =======  =======  =======
Figure                                          Bench           tt       ss_hot   ss_cold  ff_cold  ff_hot
==============================================  ==============  =======  =======  =======  =======  =======
Delayer step, largest of three (ps)             delayer         10.10    13.43    13.10    7.70     7.83
Delayer span (ps)                               delayer         29.97    39.63    38.64    22.31    22.65
CML swing, bias test stage (mV)                 swing_bias      319.4    303.7    303.0    335.3    331.4
CML swing, CK8 buffer (mV)                      swing_ck8       326.7    305.1    308.4    347.1    340.7
CML swing, retimer and mux (mV)                 swing_mux       336.7    312.6    305.3    363.4    373.1
CML swing, main replica (mV)                    swing_replica   319.3    300.7    302.7    335.9    335.4
CML swing, predriver (mV)                       swing_pre       319.3    301.6    302.7    335.8    335.4
CML swing, edge detector (mV)                   swing_edge      338.4    303.9    319.1    362.5    332.0
CML swing, delayer (mV)                         swing_delayer   321.3    301.9    304.3    339.2    335.5
CML swing, PG2 offset (mV)                      swing_offset    318.6    298.9    302.3    335.5    331.6
CML swing, pulse switch XOR (mV)                swing_switch    347.8    302.0    332.1    363.8    316.9
Least mirror headroom, codes 0 to 15 (mV)       txp_headroom    137.1    119.1    110.3    166.8    176.4
Least tail headroom, codes 0 to 15 (mV)         txp_headroom    154.2    137.5    130.3    179.6    185.7
Falling pulse charge, code 8 (fC)               txp_headroom    41.5     39.7     39.0     43.8     45.5
Falling pulse charge, code 15 (fC)              txp_headroom    76.2     69.3     70.1     81.4     83.2
Rising pulse charge, code 8 (fC)                txp_headroom    28.7     29.8     32.0     26.3     23.1
Rising pulse charge, code 15 (fC)               txp_headroom    56.6     54.6     58.8     55.9     50.5
Serializer bit errors over 72 bits              serializer      0        0        0        0        0
Edge detector toggle errors                     edge_toggle     0        0        0        0        0
==============================================  ==============  =======  =======  =======  =======  =======

The bench names above are shortened from ``swing_ck8_buffer``,
``swing_cml_mux2``, ``swing_main_replica``, ``swing_predriver``,
``swing_edge_detector``, ``swing_pg_offset`` and ``swing_pulse_switch``. The
swing of the PG2 offset falls 1.1 mV under 300 mV at ss_hot. The code-0
pulse charge is -4 to -11 fC, from the mirror gate kick and charge sharing in
the switch, and the charge rises with code at every corner.

The pulse timing bench ran in the same sign-off run at ss_hot and ff_cold. It
gave 16 distinct PG1 pulses of the 16 tap pairs at both corners, PG2 starts
of 303.1 and 169.9 ps after the data edge at offset 7 and tap A 3, and main
edge delays of 46.9 and 35.8 ps from D to TXP.

5 Far end
=========

The far end is the project's own model in ``farend/``. It does not follow the
chip's corner, except the pad's capacitance. The figures below are from the
``farend`` bench at every corner, on the model alone.

==========================================  ================
Figure                                      Value
==========================================  ================
Pad capacitance                             150 fF
Trace loss at 8 GHz (ladder, line model)    3.015, 2.999 dB
Coupling capacitor, bond wire               100 nF, 0.5 nH
VCSEL threshold, slope                      0.500 mA, 0.40 W/A
VCSEL 3 dB bandwidth at 4 mA                8.997 GHz
VCSEL series resistance, parasitic          37 ohm, 1 pF
Overshoot after a 2 to 6 mA step            +42.3 % of OMA
Undershoot after it                         -7.3 % at 148 ps
TIA output at 1.6 mW OMA                    399.6 mVppd
==========================================  ================

The series resistance is 37 ohm, not the planned 50 ohm, so that the laser
and its junction look like 50 ohm at 4 mA and take half of the switched
current.

6 Lane
======

The lane bench (``benches/lane.py``) runs the 32:8 stage's output registers
and the PD register (the kit's DFFHQNx1 cells), the kit's buffers for the
static codes, the slice of ``circuits/top/guavel_tx.sp`` and the far end in
one ngspice deck, starting in idle. With every block on transistors, ngspice
finds no operating point for this deck at tt, ss_cold and ff_cold, so the
lane's figures (bit errors, eye, OMA, wake and energy per bit) are not
measured yet. In the sign-off run of commit df14b07 the operating point
converged at ss_hot by source stepping, and the transient there had not
finished after its 15 minutes. The same deck with behavioural blocks
converges and carries PRBS7. The attempts are kept in
``doc/design_failures.rst``.

7 Verification status
=====================

``signoff run signoff/guavel.toml`` holds the locked rows. The delayer rows
are met at every corner. Every other locked row is listed in
``signoff/pending`` with its reason, together with the parts that are not
built: the sampler, the logic, the model, the flow, the wire-load study and
the four faults.
