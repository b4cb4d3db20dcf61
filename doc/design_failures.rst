=========================
Guavel design failures
=========================

1 Far end
=========

1.1 Singular matrix at the bond wire
------------------------------------

The operating point failed at the bond-wire node, which sits between the open
100 nF coupling capacitor and a laser junction that does not conduct at 0 V.
A 1 Gohm leak now spans the coupling capacitor, and the laser model carries a
1 nS junction leak.

1.2 Ladder pulse peak early against the line model
--------------------------------------------------

With 40 sections and 1 to 10 ps edges the ladder's pulse peaked 4 to 7 ps
before the inverse FFT of S21. Lumped sections add group delay near their
cut-off, and a flat-topped pulse has a poorly defined peak. The ladder now has
60 sections (cut-off near 250 GHz) and the test pulse is 62.5 ps with 20 ps
edges. The peak agrees within 1.0 ps and 0.7 %.

1.3 Ladder tail decayed faster than the model's
-----------------------------------------------

The line model kept its skin term down to DC while the ladder's skin branches
stopped at 300 MHz. Both now take a skin onset at 100 MHz from the same
constants.

1.4 Ladder too slow for the lane
--------------------------------

Two full traces with 18 branches a section took 52 s for 20 ns. The branches
are now 1.5 a decade up to 300 GHz, and TXN sees a plain matched load instead
of a second trace. The far end now takes about 10 s for 20 ns.

1.5 Laser took 44 % of the driver's current
-------------------------------------------

With 50 ohm of series resistance plus the junction's 13 ohm the laser looked
like 63 ohm and took 44 % of the switched current. The series resistance is
37 ohm, so the laser looks like 50 ohm at 4 mA and 8 mA of switched tail gives
3.94 mA pp at tt.

1.6 Silent failures in the far-end bench
----------------------------------------

ngspice exits 0 on a missing vector, and ``.control`` vectors do not carry
from one analysis to the next. The far-end runner treats "not available" as a
failure, and the bench passes OMA on with ``set oma_value = $&oma_mw``.

2 Measurement
=============

2.1 Alignment called a clean PRBS7 ambiguous
--------------------------------------------

Latencies L and L + 127 score the same on PRBS7, and the first sameness test
compared bit windows that the end of the record cut differently. The
alignment now finds the shifts under which the sent pattern repeats, ignores
delays within 1.5 UI of any of them, and reports the smallest.

2.2 wrdata layout guessed from the column count
-----------------------------------------------

Four columns can be two vectors in the default layout or three under a single
time scale. The reader takes the layout as an argument and fails when a value
column repeats the time column.

2.3 Eye centre at the edge of a flat top
----------------------------------------

Taking the maximum opening picked the first phase of a flat top. The centre of
the flat top is taken now, wrapped around the UI.

3 Bias, bleed and mirror
========================

3.1 Swing under 300 mV at ss_hot
--------------------------------

The replica of the bias loop ignored the leakage of a CML pair's off half,
which lowers the high level and takes tail current, so the swing was 299 mV
at ss_hot and 9 mV under the replica at ff_hot. The replica now carries two
copies of the off half, leaking from its tail.

3.2 Slow start of vbi and vbn
-----------------------------

vbi took about 40 ns to settle from power-up, because IREF alone charged 2 pF,
and vbn about 14 ns, because its amplifier is biased from vbi. vbi now has
500 fF and the loop has an 8-fin start-up pull-up, giving 5 to 11 ns for vbn
and 10 to 18 ns for vbi.

3.3 IREF diode short of its current density
-------------------------------------------

A plain diode sits at about 0.43 V, where these devices carry more than the
tails do at 0.15 V, so a tail at vbi carried only 82 % of 12.5 uA a fin. A
series slvt device now holds the reference drain near 0.2 V, where the tails
sit.

3.4 Bleed replica in triode
---------------------------

The bleed servo's replica driver pair had its gates at VDD, so its TXP half
sat in triode with 40 mV across it and the mean came out wrong. The gates sit
at the CML mid-level, as the real pair does in idle, and the replica's TXN
half has its own 6.4 kohm load so it takes only its share of the tail.

3.5 Servo error of 5 mV at ss
-----------------------------

A one-stage amplifier left 5 mV of error in the bleed servo at ss. A second
stage, as in the bias loop, brings it under 0.5 mV.

3.6 TXP mean at VDD - 0.28 V starves the mirrors
------------------------------------------------

With TXP's mean at VDD - 0.28 V and a code-15 falling pulse, the least PMOS
source-drain voltage was 86, 80, 71, 106 and 112 mV at tt, ss_hot, ss_cold,
ff_cold and ff_hot, under the 0.1 V that the mirrors need, while the tails had
170 to 246 mV. The bleed now holds the mean at 0.476 times VDD below VDD
(333 mV at tt). In the sign-off run of commit df14b07 the ``txp_headroom``
bench then gave the mirrors at least 110.3 mV and the tails at least 130.3 mV
at every corner.

3.7 Mirror short by 20 % at 0.12 V
----------------------------------

A 1:1 fin ratio lost about 20 % of the current with 0.12 V across the output
device, from the FinFET's soft saturation. The output has 1.2 times the input
fins.

3.8 False peak from the bond wire
---------------------------------

The trapezoidal rule rang at a 0.5 ps step on the far end's bond wire and put
an 8 mV false peak on TXP in the headroom bench. That bench integrates with
gear at 1 ps, which agrees with the trapezoidal rule at 0.25 ps.

4 Edge detector and pulse switch
================================

4.1 Pulse switch sourced current in idle
----------------------------------------

With its tails off, both outputs of the switch driver floated to VDD and
turned on both switch devices, so 0.51 mA flowed from dump into out in idle.
Pulling one output low was not enough, because the driver pair tied the other
output to it through its common source. PMOS headers on both driver loads now
turn off in idle, and both outputs are pulled down, leaving 0.006 uA.

4.2 XOR glitch with both inputs equal
-------------------------------------

A Gilbert XOR passes through zero when both inputs switch together, which put
4.2 fC (6 % of code 15) into TXP for a zero-width code. Adding delay to one
input made it worse. A regenerating switch-driver stage and a 2-fin offset
sink on one XOR output bring it to 0.007 fC at tt and 0.30 fC at ss_hot.

4.3 Divider woke at its metastable point
----------------------------------------

The symmetric latches of the edge detector rested balanced in idle, and the
first toggle after wake was a runt. A weak idle tilt on one output now sets
the state, at a cost of 14 to 29 uA of idle current a detector.

4.4 Latch swing did not follow the corners
------------------------------------------

The tail-less clock devices mirror a diode from a PMOS source whose voltage
moves with VDD, so the first latch swung 0.29 to 0.37 V across corners. A
lower-density slvt mirror and a 2.5 times clock-device ratio give 304 to
363 mV.

4.5 DAC over 2.5 mA and starved at ss
-------------------------------------

A 13-fin LSB gave 2.6 to 2.7 mA at code 15, so the LSB is 12 fins. A switch
pair of 160 lvt fins then dropped its common source to 0.14 V at ss_hot and
gave only 1.98 mA. The switch pair is 240 slvt fins a side.

5 Delayer and coarse offset
===========================

5.1 Operating point lost in large decks
---------------------------------------

Decks holding many delayers spent 8 to 12 minutes in gmin stepping or gave
up, because nodes set only by leakage (off decoder stacks, the sources of
disabled selector pairs) float. The decoder is a PMOS pass tree with about
half the devices, pg_offset has eight buffers instead of fifteen, and the
decks set ``.option rshunt=1e9``.

5.2 Swing short of 320 mV
-------------------------

Equal-fin lvt pairs left the tails little headroom, and a diode bias did not
follow the corners, giving about 298 mV. slvt pairs at 1.5 times the tail fins
on the real bias block give 321 mV at tt.

5.3 Slow wake
-------------

With 2-fin pass devices on the tail gates the delayer took 285 ps to wake at
ss_cold. 4-fin pass devices bring it to 184 ps.

5.4 Narrow falling pulse lost in the mirror
-------------------------------------------

At ff_cold the narrowest PG1f pulse (tap B 0, 7.5 ps) reached 22 % of its
height through the PMOS mirror, so only 15 of 16 tap pairs were distinct.
The delayer's output capacitor went from 8.2 to 11 fF, which gives that pulse
0.77 mA and 16 distinct pairs.

6 Serializer
============

6.1 Slow runs with the registers
--------------------------------

The kit's flip-flop netlist holds 10 micro-ohm resistors. ngspice's default
solver took 22 minutes for 5.8 ns of the serializer bench, and KLU
(``.option klu``) takes about 2 minutes.

6.2 Tree of flip-flops
----------------------

The first tree used 30 latches, which was slow to simulate and added
latency. A tree of 18 latches samples at the same instants.

6.3 Retimer swing low and spread
--------------------------------

With lvt pairs and plain diodes the retimer swung 287 mV at tt and 276 to
365 mV over the corners, because its clock node sat 15 mV below vbn at ss and
above it at ff. The mirror chain now sits at the replica's drain voltages,
which gives 305 to 373 mV.

7 Main path
===========

7.1 Slow TXP edge at ss_hot
---------------------------

TXP's 20-80 rise was 15.4 ps at ss_hot, because the predriver's first stage
was too weak for the second stage's large pair. Both stages were resized and
the driver pair moved to 640 lvt fins, giving 10.8 ps.

7.2 Replica delay did not follow the pulse path
-----------------------------------------------

The replica's delay was almost all ideal RC, so it scaled by 1.28 and 0.77
at ss and ff while the pulse path scaled by 1.18 and 0.86. Each delay node now
carries part ideal capacitor and part MOS gate capacitance.

7.3 Pattern jitter from two slow stages
---------------------------------------

Two slow replica stages left 2.5 ps of pattern jitter and shrank an isolated
bit to 277 mV at ss_hot. Four smaller stages bring the jitter under 0.2 ps.

7.4 Floating nets in the alignment bench
----------------------------------------

In the alignment bench the idle operating point failed at ff_cold, and the
transient collapsed at the idle exit at ss_cold, because nets of the idle
pulse blocks float. The bench sets ``.options rshunt=1e9 method=gear``.

8 Lane
======

8.1 No operating point with the kit's flip-flops
------------------------------------------------

A single DFFHQNx1_ASAP7_75t_R with its clock low has no DC solution in
ngspice: gmin stepping, source stepping and the transient start all fail.
With its clock high it converges, so the lane starts with CK2 high and the
clocks are phased so that every rising edge still falls on the CK2 grid.

8.2 No operating point for the whole transistor lane
----------------------------------------------------

The whole lane, with every block on transistors and the kit's register and
buffer cells, still has no operating point. Each block alone converges with
pd high and with pd low, the slice and far end without the kit's cells
converge in about 50 s, and the same deck with behavioural blocks and the
kit's cells converges in 37 s with ``.option klu rshunt=1e9``. With the
transistor blocks, gmin stepping, source stepping and the transient start
fail, flagging singular internal nodes of single devices (the gate-capacitor
devices of main_replica, and devices in the delayers and in the kit's
buffers). These were tried and failed: the default solver, KLU, 1 Gohm on
every node, both together, more gmin and source steps, node sets taken from
the converged slice, an initial condition on every node with ``uic``, and a
PD register that holds the slice idle through an inverter. Swapping one
transistor block at a time into the behavioural lane converged for
main_replica, ck8_buffer, cml_mux2, predriver, main_driver and bias, and
failed for the others, which may also come from mixing behavioural levels
with transistor inputs. In the sign-off run of commit df14b07 the operating
point converged at ss_hot by source stepping and failed at tt, ss_cold and
ff_cold (ff_hot did not finish its operating point in 15 minutes). This
failure is open.

8.3 Lane run time
-----------------

One ngspice evaluation of an ASAP7 device takes about 10 us here, and the lane
holds about 2,100 devices. At the 1 ps step that every lane run must keep,
13.5 ns of lane takes 13,500 steps or more, so the lane cannot meet its
6 CPU-minute budget on the default solver. KLU took the serializer bench from
22 minutes to 2, and the lane deck sets it. At ss_hot, where the lane's
operating point converged, 15 minutes of transient did not reach the end of
the run.
