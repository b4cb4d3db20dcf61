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
cut-off, and a flat-topped pulse has a poorly defined peak. The test pulse is
62.5 ps with 20 ps edges, and the ladder has 55 sections, the fewest that
keep its peak within 1 ps and 1 % of the line model (0.98 ps and 0.55 %).

1.3 Ladder tail decayed faster than the model's
-----------------------------------------------

The line model kept its skin term down to DC while the ladder's skin branches
stopped at 300 MHz. Both now take a skin onset at 100 MHz from the same
constants.

1.4 Ladder too slow for the lane
--------------------------------

Two full traces with 18 branches a section took 52 s for 20 ns. The skin and
dielectric branches are now 3 a decade, spread over the arms and shunts with
at most three in each, and TXN sees a plain matched load instead of a second
trace. The far end alone takes about 4.5 CPU-s for 20 ns.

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


1.7 Trace 54.7 ohm at 8 GHz
---------------------------

The skin term's internal inductance was added on top of the inductance taken
from 50 ohm, so the trace was 54.7 - 3.4j ohm at 8 GHz and 61.5 ohm at 1 GHz.
The external inductance is now solved so that abs(Z0) is 50 ohm at 8 GHz with
the resistance and internal inductance counted, and the skin resistance went
from 2980 to 2782 ohm/m to keep 3.00 dB at 8 GHz.

1.8 Peak time snapped to the simulator's samples
------------------------------------------------

The pulse test interpolated the ngspice pulse onto the model's 0.1 ps grid
before fitting the parabola, so the estimate locked to ngspice's 0.25 ps
samples and moved in steps with the section count. Each peak is now taken on
its own samples.

1.9 Peak time not monotonic in the section count
------------------------------------------------

Ringing at the ladder's cut-off moves the peak of the flat top, so 59 and 60
sections miss 1 ps while 55 to 58 hold. The ladder has 55 sections, and a test
checks that 54 miss.

1.10 Sparse branches
--------------------

At 1.5 skin branches a decade the pulse's tail sum was 1.04 % high, and at one
dielectric branch a decade S21 was 0.1 dB high at 30 GHz. Three a decade of
each, spread over the arms and shunts, fix both. One branch to each arm or
shunt instead made abs(Z0) 50.35 ohm and moved it by 0.6 ohm with the order of
the spread.

1.11 Floating arm
-----------------

The generator left an arm with no skin branch floating, which gave a singular
matrix in the bench's known-line test. The arm now starts at the section
node.

1.12 Ideal line as the known line
---------------------------------

With an ideal transmission line as the known line the bench's transient
stopped with a time step too small at the receiver's photodiode source. The
known-line test uses a 75 ohm LC ladder instead.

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

2.4 OMA drift read from the pattern
-----------------------------------

The first OMA drift measure compared the mean of the ones less the mean of
the zeros in the first and the last 32 checked bits. The two windows hold
different patterns, so their ISI differs, and four code sets at tt read 2.1 to
3.2 % where the same bits one PRBS7 period apart moved by about 1 %. A fit of
each window to the current bit and the three before it swung by 10 % from
window to window. The lane now compares the first 32 checked bits with the
same pattern one PRBS7 period later, at the end of the run, which holds equal
ISI, and the run is 1 ns longer to reach it.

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

vbi charged its filter and every gate on it through 2 kohm from IREF alone
(about 3.7 ns a time constant), and vbn's amplifier is biased from vbi, so
vbi took 10 to 18 ns and vbn 5 to 11 ns to settle. A first 8-fin pull-up on
vbn brought little. During start-up the filter is now opened, so the IREF
diode settles alone in about 0.3 ns, and a 72 times copy of the IREF diode,
whose PMOS gate an amplifier sets so that a 1 times copy sits at the diode's
own voltage, drives vbi. A timer of 3 to 5.5 ns releases it. vbn has a three
times larger output stage and a PMOS kick. Both lines now settle within
0.5 % in 1.3 to 1.8 ns at tt and the fast corners and in 2.22 to 2.30 ns at
the slow corners, against the 2 ns that the lane's budget needs, because the
main driver's own 2 kohm and 200 fF tail-gate filter still draws about 23 uA
from vbi at 2 ns at ss_cold. The slow corners are open.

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

3.7 Mirror over the DAC current in a one
----------------------------------------

A 1:1 fin ratio lost about 20 % of the current with 0.12 V across the output
device, from the FinFET's soft saturation, so the output first had 1.2 times
the input's fins. With TXP at the bleed's mean the mirror then sourced 122 to
132 % of the DAC current where a pulse landed in a one (up to 3.19 mA),
because its output had 0.42 V across it against the input's 0.27 V. The
output now has 0.88 times the input's fins, set at TXP's one level, and
sources 90 to 98 % of the DAC current in a one and 76 to 86 % in a zero.

3.8 False peak from the bond wire
---------------------------------

The trapezoidal rule rang at a 0.5 ps step on the far end's bond wire and put
an 8 mV false peak on TXP in the headroom bench. That bench integrates with
gear at 1 ps, which agrees with the trapezoidal rule at 0.25 ps.

3.9 Mirror starved by overlapping pulses
----------------------------------------

In 1-0-1-0 data PG2 of one falling edge overlaps PG1 of the next, and the
pulses' net charge moves TXP's mean, which the bleed's replica does not see.
With one polarity's heights summing to 21 the mirror kept 62.6 mV at
ss_cold. The register block clamps the sum at HSUM_MAX, which the headroom
bench sets with every pulse as wide as tap B 3 gives: 15 on the current
blocks, where 16 leaves the mirror 96.5 mV at ss_cold.

3.10 Headroom bench faults
--------------------------

The CML data source of the headroom bench always left idle at the low level,
so a pattern that began with a one drove D inverted and the pulses landed on
the wrong transition. The source now starts at the first bit's level. A stop
time on the step grid left a last step of about 1e-21 s that did not
converge, so the stop falls half a step off the grid. With TXP held by
``.ic``, source stepping failed at IREF's node at ss_cold, so every node has
1 Gohm to ground (vbi moves by 0.1 mV) and a retry with gmin stepping
follows. The coupling capacitor's start, estimated from isolated pulse
charges, was up to 30 mV off, because overlapping pulses deliver less charge,
so a settle run now sets it.

3.11 Open-loop boost off by 2.5 %
---------------------------------

An open-loop PMOS mirror boost of 8 to 24 times saw 0.1 V more or less drain
voltage than its diode, depending on the corner, so the boosted vbi missed
by -2.5 % at ss_cold and +1.3 % at ff_hot, and Newton failed at the release.
The 1 times copy now shares the gate and drain conditions of the boost, and
an amplifier holds it at the IREF diode's voltage.

3.12 Release step on vbi
------------------------

A sharp switch edge at the boost's release left 3 to 4 mV on vbi, which the
filter needs 4 ns to remove. The switch now opens over about 1 ns through
50 kohm, which returns its gate charge to the boost.

3.13 Leakage of the boost switch
--------------------------------

An lvt NMOS switch with no gate drive leaked 1.3 mV off the settled vbi at
ff_hot, which pushed the settle there to 5.7 ns. An rvt switch alone was too
weak at ss. An lvt and an rvt device in series cut the leakage to 0.13 mV.

3.14 Newton at IREF's node
--------------------------

Steps of 20 to 50 ps fail at the IREF node during the supply ramp and at the
release, so the start-up benches hold a 10 ps step. The mission start-up
deck at ff_cold still stops with a time step too small at 0.49 ns. This is
open.

3.15 Swing at the slow supply
-----------------------------

The replica loop set 0.32 V times VDD/0.7 V, so CML swings were 298.9 to
305 mV at 0.665 V. The reference is now 0.335 V times VDD/0.7 V, and every
CML block swings at least 313 mV at ss_hot and ss_cold. A reference from
IREF through a resistor of the load's kind was not taken, because the swing
would then follow the resistor spread to about 272 mV at ff.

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

A 13-fin LSB gave 2.6 to 2.7 mA at code 15, and legs of 12, 24, 48 and 96
fins still peaked at 2.58 mA at ff_cold in a zero. A switch pair of 160 lvt
fins dropped its common source to 0.14 V at ss_hot and gave only 1.98 mA.
The switch pair is 240 slvt fins a side and the legs are 11, 23, 46 and 92
fins, which peak at 2.49 mA at ff_cold.

4.6 DAC legs charged from vbi at wake
-------------------------------------

The DAC leg gates sat at 0 V in idle, so waking pulled vbi down 21 to 27 mV,
and the main driver's tail dipped by up to 5.9 % and was still 1.45 % low
5 ns later. The leg gates now follow only the code and stay at vbi, and the
switch pair is held off in idle. The switch's common source now rises at
wake and lifts vbi 6 to 10 mV, which leaves the tail up to 0.55 % high 5 ns
after wake, and the off switches leak up to 3.1 uA from out at ff_hot.

4.7 Largest leg's gate lagged every pulse
-----------------------------------------

The switch's common source couples into every leg gate on each pulse. A
2-fin pass gate from vbi left the 96-fin gate low through a 30 ps pulse, so
the code 7 to 8 step landing in a one gave 1.1 fC. Pass gates of 3, 6, 12 and
24 fins give every code step at least 2.6 fC.

4.8 Sunk pulses smaller in a one
--------------------------------

A sunk pulse landing in a one is 14 to 37 % smaller than in a zero, because
the switch sits in triode at TXP's low level, and code 0 spills -4 to -13 fC
into TXP there. PG1r always lands in a one. This is open, and the model must
take the sunk charge by landing level as it does the sourced.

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

5.5 Codes stepped too fast in the pulse timing bench
----------------------------------------------------

The pulse timing bench took 28 decks and about 7 CPU-minutes a corner, so its
codes are now stepped through static inputs in two decks. With 60 ps of
settling after a code change, rising PG1 pulses read up to 3.5 ps early and
2.7 ps narrow at ss_hot, because a tap change pulls the delayer's buffer-tail
gate down about 30 mV by charge sharing and it recovers over about 200 ps.
Each generator now takes its next code as its own pulse ends and holds it
200 ps (delayer) or 230 ps (PG2 offset) before its next edge. A falling edge
that followed the rising pulse too closely made the falling pulses up to
2.4 ps late, so the single-code spacing between rising and falling edges is
kept. A trapezoidal step of 3 ps moved delays by up to 1 ps at ff_cold, and
the bench runs at 2 ps. It now takes 109 to 146 CPU-s a corner, over the
2 CPU-minute budget of a block bench.

5.6 Narrowest pulses short at ff_hot
------------------------------------

At ff_hot both tap B 0 pulses of PG1 fall short of full height: 0.61 mA
rising and 0.36 mA falling after the PMOS mirror, 23 % of the largest, so
only 15 of the 16 falling tap pairs count as distinct. This is open.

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

6.4 CK8 duty-cycle error over mismatch
--------------------------------------

The worst of 12 mismatch seeds gave 1.46 ps of duty-cycle error at tt and up
to 1.51 ps over the corners. A pair's offset moves the rising and falling
crossings apart, by 0.05 ps a millivolt in the first stage, which sees the
input clock's slope, and by 0.028 ps a millivolt in the second. The mismatch
run draws one 15 mV offset a device, so each 30-fin pair device is now drawn
as ten 3-fin units, and the worst seed is 0.63 to 0.72 ps over the corners
with swing, delay and current unchanged.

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

7.4 No operating point for the alignment bench
----------------------------------------------

The alignment bench's idle operating point failed at ff_cold, and the
transient collapsed at the idle exit at ss_cold, because nets of the idle
pulse blocks float. Shunts of 1 Gohm on every node and gear integration
carried it until the DAC of 4.6 moved it again: gmin stepping then failed on
singular internal device nodes at ff_cold even with every source at zero. The
bench now starts from zero with supplies and IREF ramped and ``uic``, stays
idle until 6 ns, past the bias start-up, and takes its far ends' DC state
from a first run at a 10 ps step in which the coupling capacitors are cut
off, so TXN's dummy load does not pull the shared driver tail. A first
settle run that left TXN's capacitor uncharged put TXP at 0.336 V instead of
0.410 V at ff_cold. ngspice holds one maximum step for a run, and a 2 ps step
moved PG1r's offset by 0.18 ps, so two 100 GHz sines in quadrature on
isolated capacitors, which start just before the idle exit, hold the step
under 1 ps through the data while the settle runs at 10 ps. A 1 ps step over
the whole run moved the offsets by under 0.03 ps at ss_cold and cost 159 s.

7.5 Falling pulse late against the main edge
--------------------------------------------

PG1f starts 3.7 to 5.5 ps after PG1r at TXP, and the pulse path slows 0.5 to
1.2 ps more than the main path from 0 to 85 C, so PG1f reached 2.96 ps after
the main edge at ss_hot. Part of each replica delay load is now PMOS gate
capacitance, which rises when hot, and both pulse starts lie within 2.78 ps of
the main edge at every corner. The margin is thin, and with doubled wire loads
PG1f is 3.24 ps late at ss_hot.

With the faster mirror of 3.7 and the new alignment bench, PG1r sat
2.998 ps before the main edge at ss_cold, 0.002 ps inside the window. The
replica's eight delay capacitors went from 3.67 to 3.48 fF, which puts PG1r
1.27 to 2.03 ps before and PG1f 1.09 to 2.54 ps after the main edge over the
corners.

7.6 Idle exit taken as the first data edge
------------------------------------------

Started in idle, the replica and predriver swing benches took the idle exit
as their first edge and printed -319 mV. The first edge is now sought after
400 ps.

7.7 Ideal stand-in for the bleed
--------------------------------

The replica and predriver swing benches held TXP at VDD - 0.28 V through an
ideal source and sink. They now carry the bleed and the far end and start in
idle, with TXP 312 to 326 mV below VDD, and the least swing at ss_hot fell
from 300.7 to 298.1 mV (replica) and from 301.6 to 299.9 mV (predriver).

7.8 Alignment bench over its budget
-----------------------------------

main_align took 118 to 148 CPU-s a corner at a 0.5 ps step. A 1 ps maximum
step takes 70 to 88 CPU-s and moved the offsets by under 0.05 ps at ss_cold.

8 Lane
======

8.1 Flip-flop with its clock low under the default solver
---------------------------------------------------------

A single DFFHQNx1_ASAP7_75t_R with its clock low has no operating point with
ngspice's default solver, but converges under KLU. The lane runs under KLU
and no longer needs an operating point at all (8.2), so CK2 starts low and
one rising edge loads IDLE into the PD register.

8.2 No operating point for the whole transistor lane
----------------------------------------------------

The whole lane never reached an operating point. The BSIM-CMG model has no
Newton voltage limiting, every device carries internal nodes 1 mohm from its
pins, and IREF was an ideal current source into a diode stack, so Newton ran
far off (IREF's node at 1e5 V) and the singular node it named changed from
run to run. ``.ic`` on the named nodes with ``uic`` left the internal device
nodes at 0 V and collapsed the step within 200 ps, and ngspice's ``optran``
ended in a state whose coupling capacitor had lost its charge. The lane now
needs no operating point. Every node starts at 0 V with ``uic``, the supplies
and IREF ramp up in 100 ps, and IREF has 1 Mohm of source impedance. The far
end, whose 100 nF coupling capacitor and bias-tee inductor never reach DC in
such a start, takes its node voltages, the capacitor's charge and the
inductor's current from an operating point of the far end alone at the same
corner, with TXP held at its mission mean for the run's codes.

8.3 Extracted buffers collapse the step
---------------------------------------

The kit's extracted BUFx2 cells, which carried the static codes, collapse the
time step to femtoseconds within 150 ps of any start. The codes come from
their sources through 1 kohm instead, as DC levels from the register block,
and the PD register drives ``pd`` directly.

8.4 Lane run time
-----------------

ngspice holds one maximum step for the whole run, so the bias settle costs as
much as the data. The clocks are held static while the bias settles and
restart 2 ns before the idle exit. At tt the lane of commit 97110eb took
988.9 CPU-s at a 1 ps step (15,634 time points, 48,243 iterations) and 626.3
CPU-s at 2 ps (8,879 points, 30,403 iterations). The 2 ps run moved wake by
0.5 ps, OMA by 0.36 %, eye height by 0.05 % of OMA and eye width by 0.11 ps,
so the lane runs at 2 ps. A 5 ps step lags every optical crossing by 1.2 ps
and a 10 ps step fails at 0.28 ns.

8.5 Bias not settled at the idle exit
-------------------------------------

In the same runs of commit 97110eb, vbi reached only 0.250 V of its 0.420 V
and vbn 0.289 V of 0.427 V at the idle-exit request 3.75 ns after power-up.
The light locked 2.55 ns after the request, the first 32 checked bits had
half the OMA of the last 32, and only 119 bits were checked. At ss_hot only
81 bits were checked. The bias block's start-up (3.2) now settles both
lines within 1.3 to 2.3 ns.

8.6 OMA drift after wake
------------------------

In the sign-off run of commit d9bebe1 the OMA of the first 32 checked bits at
ss_cold was 4.62 % under that of the same pattern one PRBS7 period later,
against 2 %, with vbi and vbn within 0.06 % at the request. The first five
checked bits differed from their repeats by up to 0.28 mW and the rest by
under 0.01 mW. Against the same waveforms one period later, D differed by up
to 0.31 V until 0.9 ns after the request and TXP by up to 31 mV until
1.15 ns, while the light locked 0.86 ns after the request, so the first
checked bits still carried the wake of the CML path and the driver, not a
change of bias. The other corners gave 0.15 to 1.93 %.

The first attempt, not kept, released the predriver from idle through two
1-fin inverters loaded by 40 fF, so that the light would wait for D and the
pulses. Its slow edge turned the predriver's tails on over more than a
nanosecond: wake at ss_cold went to 2.61 ns, the first checked bits still
differed from their repeats by up to 0.26 mW, only 134 bits were checked, and
the alignment bench, whose data follows the idle exit by 0.4 ns, put PG1r
24.4 ps off the main edge at ss_hot.

A lane run at ss_cold with more nodes probed then found a cause. The PD
register, one DFFHQNx1, drove pd straight into 986 fins of idle switches in
the 20 block instances, 768 of them the pulse switches' PMOS load switches,
and took 0.65 ns to pull pd down. Each pass gate of a tail line conducts
only once pd is well under vbn, so the blocks woke one after another as pd
crept down: the predriver's tail line was 7 % short of vbn 0.6 ns after the
request and 1 % short at 0.8 ns.

The second attempt, which is kept, buffers pd in every block: pd drives one
small inverter a block (60 fins in all), and the idle switches take a local pd
from a second inverter. pd now falls in about 50 ps at ss_cold, D carries the
new data 0.55 ns after the request, the wake at ss_cold fell from 0.86 to
0.74 ns, the eye height there rose from 51.1 to 67.9 % of OMA because the
first checked bits no longer closed it, and the drift fell to 2.19 %. What is
left sits in the first two checked bits, which overshoot their repeats by 0.29
and 0.23 mW: the retimer's latches wake holding no data and put out about
0.15 ns of stale bits, which the predriver and the pulse switches send to the
laser, so the first new bits follow a history that PRBS7 never has.

Three more attempts tried to keep the stale bits from the laser, none kept:

- The third released the predriver and the pulse switches about 0.21 ns
  later than the rest at ss_cold, through a 1-fin inverter into 12 fF squared
  by a second inverter, with pass gates four times as wide so that their tails
  came up within 50 ps of release. At ss_cold the first checked bits then
  differed from their repeats by at most 0.05 mW and the drift was 0.43 %,
  and a control run with the wider pass gates but no late release gave 2.21 %.
  But the retimer flushes at a fixed time, about 0.3 ns after the CK2 edge
  that releases pd, while the delay of an inverter into a capacitor halves at
  the fast corners, so at tt and ff_hot the output stage woke before the flush.
- The fourth took the delay from the clock: ser8to2 registered pd on the next
  rising CK2 edge, and the predriver and the pulse switches took that late
  release, with the wider pass gates.
- The fifth released only the predriver a CK2 cycle late, so that the pulse
  switches would already carry the pulses of the edges before its first bits.

With the light starting after the flush, the first checked bits still
landed in the light's rise from the idle level and differed from their
repeats by up to 0.52 mW, and TXP differed from its repeat by 13 to 35 mV for
about 0.15 ns after the predriver's outputs had settled.
A start from the idle level leaves the first bits after it with a history
that their repeats do not have, and which checked bit comes first depends on
where the request falls in the pattern, so each attempt moved the drift
between corners rather than below 2 % at all of them. Drift in % at tt,
ss_cold and ff_hot, from one schematic lane run each, outside sign-off:

=============================================  =======  =======  =======
Blocks                                         tt       ss_cold  ff_hot
=============================================  =======  =======  =======
Before (sign-off run of commit d9bebe1)        0.71     4.62     0.51
Second attempt, pd buffered in each block      3.04     2.19     4.03
Third, late release by an inverter delay       2.99     0.43     4.31
Fourth, late release on CK2, both stages       1.21     2.33     5.70
Fifth, late release on CK2, predriver only     1.31     1.88     4.82
=============================================  =======  =======  =======

The second attempt has the lowest worst case and is the one kept. The
fourth and fifth also put the first checked bit in the light's rise at
ff_hot, where the eye height fell to 44.6 and 44.9 % from the second
attempt's 58.3 %. The drift stays open with its figures in the sign-off
run.

8.7 Two benches after the pd buffers
------------------------------------

In the first sign-off run with pd buffered in each block, of commit af21390,
two block benches stopped. The retimer's swing bench drove pd through the
kit's extracted BUFx2, and with pd loaded only by the first inverters
ngspice's step collapsed at ff_cold, as the extracted buffers did in the
lane (section 8.3), and a run of that bench alone did not finish in 400 s.
The headroom bench held pd at 0 V by an ideal source, and its transient
failed on its first step at ss_cold, with ngspice naming the source's
branch. Both benches then drove pd from its source through 25 ohm:
the swing bench ran in 28 s at ff_cold with the same swings at the other
corners. In the next sign-off run, of commit 867488b, the headroom bench
passed at ss_cold but failed on its first step at ff_cold instead, naming
the laser's cathode. The bench held both ends of the trace at TXP's mean
during the operating point and released them at the first step; it now
holds only the coupling capacitor's line end, and TXP follows through the
trace's resistance. Run alone at every corner, the bench then gave 100.2 to
180.6 mV of mirror headroom and 119.3 to 180.0 mV of tail headroom, each
within 0.6 mV of its figure with both ends held (100.2 mV for the mirror at
ss_cold against 100.7 mV).

The same change moved the CK8 duty-cycle error over the same 12 seeds from
0.65 to 1.11 ps at tt, still under 1.5 ps. ngspice draws one threshold offset
a device in netlist order, and the CK8 buffer's two new inverters come before
its pair devices; with them moved to the end of the subcircuit the bench gave
0.646 ps again, so the sample of offsets changed, not the circuit. The worst
of 12 seeds therefore spreads by at least that much with the draw.

9 Eye width
===========

9.1 Width lost at the laser
---------------------------

The first run of the whole transistor lane at tt, made during the design
review on the blocks of commit 1440789 with the codes of the behavioural
search, gave an eye 0.474 UI wide. D's crossings spread
only 0.14 ps, while the optical crossings spread 31.6 ps (rising 23.6 ps,
falling 15.5 ps, their means 8.7 ps apart), so the width was lost at the
laser. The lane of commit 97110eb, with the same codes and vbi still 40 %
short at the idle exit, gave 0.458 UI and a 33.9 ps spread. The lane now
prints the spread of the optical crossings after lock by edge and by the run
of equal bits before each edge.

9.2 First attempt: a settled bias
---------------------------------

With the bias block's start-up, the DAC biased in idle and the mirror set at
TXP's one level (the blocks of commit c257919), the same codes gave 0.610 UI
and a spread of 24.4 ps (rising 15.1 ps, falling 14.3 ps, means 7.3 ps
apart). Those codes sum to 26 and 24 height codes on one polarity, over
HSUM_MAX.

9.3 Second attempt: codes on transistors
----------------------------------------

Twenty code sets within the clamp, in five rounds (``tests/cases/codes_tt.toml``),
took the width to 0.712 UI and the spread to 18.0 ps (rising 9.0 ps,
falling 12.8 ps, means 6.0 ps apart) in the kept run v19 of commit a1f39d2.
Weaker falling emphasis narrowed the gap between the rising and falling
means, and moving height from PG1r to PG2r shortened the falling spread.

9.4 Largest cause left: ringing after a rise
--------------------------------------------

In run v19 a falling edge after two ones crosses 8.5 ps before its boundary
and one after a single one 2.5 ps after it, and a rising edge after a single
zero crosses 5.9 ps late against 0.7 ps after three. The laser's relaxation
ringing after a rise pulls the second bit of a pair of ones down, so its
falling edge comes early. More PG2r height cuts it (v18: -6.6 ps with PG2r
at 7), at some cost in eye height. The remaining spread is for the model's
code search to close, with the crossings by pattern as its target.

10 Sampler
==========

10.1 Offset that moved with the time step
-----------------------------------------

With a 12-fin tail the StrongARM emptied its integrating nodes in about 5 ps,
so a decision rested on a few time steps, and the measured offset of one
seed moved by up to 10 mV between a 1 ps and a 4 ps step. A 2-fin tail and
3 fF on each integrating node stretch the integration to about 30 ps. A 4 ps
step then agrees with 1 ps within 0.3 mV on seeds 0 and 1 at tt, ss_cold and
ff_hot.

10.2 Sampler bench over its budget
----------------------------------

A quarter of the decisions fell back to gmin stepping for their operating
point, which took the bench over 2 CPU-minutes a corner. The bench now gives
the operating point starting values on the pins and on the cell's code
inverters, chosen from each code, and runs 385 to 403 decisions in 62 to 80
CPU-s at tt, ss_cold and ff_hot.

10.3 Untrimmed spread wider than the trim was set for
-----------------------------------------------------

The threshold and trim DACs each drive a pair of the input pair's size, and
each pair adds its own offset, so the untrimmed offset spreads about 47 mV
sigma at tt instead of 25 to 33 mV. Every seed trims to 2.45 mV or less, but
the worst of the 20 (+110.2 mV at ss_cold) lies 14 mV inside the nominal
cell's trim reach there. This is not mended and stands in ``signoff/pending``
(``sampler_trim_margin``).

11 Model and its block run
==========================

11.1 Far end linear about the bias
----------------------------------

With the laser's junction linearised at 4 mA, the model's one level after a
4 mA step came out 3.7 % of OMA low against ngspice on ``farend/farend.sp``
driven by the same current (4.7 % at worst). The junction's large-signal
curve is now fed back through the loop around it until the current
converges, and the worst difference is 0.7 % of OMA.

11.2 Reflections in the pulse timing
------------------------------------

The block run first ended TXP in the far end's matched dummy, as the pulse
timing bench does. At ff_hot a PG2r pulse landing after D fell again came out
up to 1.9 ps wider, and four full codes missed their separable sum by 1.86 ps
against 2 ps. The timing decks now hold TXP at its mission mean with a
source, as the main edge's Norton measurement does, and the worst difference
at ff_hot is 0.80 ps.

11.3 First stepped code early
-----------------------------

The first PG2 code of the stepped deck starts from the deck's operating
point, and its falling pulse came 2 ps early at ss_hot. The first code is
run twice and only the second counts. The pulse timing bench's own PG2 deck
starts the same way, and its offset-0 falling start is read by no row.

11.4 Lane figures without the lock bit
--------------------------------------

The lane's first run with the model comparison stopped after its ngspice run
at ss_cold, because the comparison read the lock bit from figures that did
not carry it. The lane figures now carry it. The same run's waveforms,
measured again, gave 0 errors in 164 bits, 65.5 % and 0.721 UI, and the
model's eye of the same bits 69.2 % and 0.763 UI.

12 Crossed corners
==================

12.1 Retimer swing at ss with low passives
------------------------------------------

At ss with R and C -15 % (0 and 85 C, 0.665 V) the retimer and mux swung
297.5 and 297.2 mV. The bias loop asks for 1.35 times the current of the
locked slow corners there, and the 1:1 PMOS copy that feeds the phase diode
keeps 0.185 V across it and passes 90 % of the steering current instead of
96 %. The phase diodes went from 31 to 29 fins, which gave 311.3 and 309.6 mV
at those crossings.

12.2 Edge detector and XOR swing at ss, 85 C, low passives
----------------------------------------------------------

At ss, 85 C, 0.665 V with R and C -15 % the edge detector swung 275.3 mV and
the pulse switch's XOR 267.9 mV. Both bias their tail-less stages through two
mirrors whose output devices leave saturation at 1.35 times the current of
the locked slow corners. PMOS sources from 30 to 34 fins lowered the swing
to 271.8 and 255.0 mV, and NMOS diodes from 8 to 7 fins raised it to 292.2
and 273.1 mV. A third attempt pulled the idle diode down with a weak cross
pair and an rvt steering pair, widened the diodes with the clock devices (9
and 23 fins in the edge detector, 10 and 29 in the XOR) and took the XOR's
input buffer tail from 20 to 24 fins. It gave 310.3 and 307.5 mV at the
crossing and at least 318.5 mV at every locked corner, but the edge
detector became 1.4 to 2.4 ps slower, so PG1f landed 3.23 to 4.68 ps after
the main edge at tt, ss_hot, ss_cold and ff_hot against 3 ps, and the
largest pulse at ff_cold rose to 2.510 mA against 2.5 mA. None of the three
was kept, and the crossing stands in ``signoff/pending``
(``crossed_ss_rc_low``). PG1f already sits 2.54 ps after the main edge at
ss_hot, so a fix here needs an edge detector no slower than today's, or the
PG1 alignment recentred first.

12.3 Bench convergence at two crossings
---------------------------------------

The edge detector's swing bench found no operating point at ss, 0 C, 0.735 V
with R and C +15 %, with Newton lost at the ideal IREF source into the bias
diodes. A 1e12 ohm shunt on every node mends it and leaves the locked
corners' figures as they were. The headroom bench's first transient step
collapsed at the laser junction at ff, 85 C, 0.735 V with R and C +15 %, and
a collapsed first step now takes the gmin-stepping retry of a failed
operating point.

13 Logic and training
=====================

13.1 A score that saw only the height
-------------------------------------

The trainer first scored a code set by the smaller of its two openings, each
as a share of its arm: 2H against V in 64ths. On the model's ss_hot eye the
threshold arm opens about 33 of its 64 codes and the phase arm about 22 of its
32, so V was always the smaller and the score never saw a change of width,
while the model's eye at 1e-12 is limited by its width there. The logic
bench's training on the recorded ss_hot block figures reached 87.6 % of the
model search's score, against 90 %. The Python reference trainer, on the same
figures with noise, loopback delay 37/32 UI and seeds 4 to 9, gave 29.0 to
39.5 against the search's 47.2, 71 % on average. Two other changes were tried
on the reference with seeds 1 to 3: an equal score accepted as a step gave
67 to 96 %, scattered by the noise, and the product H times V ranked every
trial as the sum did. The score is now the sum 2H + V, which gave 38.7 to
43.1 (86.6 % on average) on seeds 4 to 9.

The sign-off run of commit 30360ef then trained at every corner, and the
trained codes scored 75.1 % of the search at tt, 91.2 % at ss_hot, 89.4 % at
ss_cold, 79.3 % at ff_cold and 77.1 % at ff_hot. The climbs stop near the
start heights, because one height step moves the eye by less than a code,
while the search takes PG1r to 8 or 9 at ss and PG2r to 9 to 12 at tt and ff.
A fifth score was tried on the Python reference with that run's block
figures: the sum with each edge refined by the error count of its first
closed point (256 less the count, in 256ths of a code). With seeds 1 to 3 it
gave 78 to 82 % at tt, 82 to 98 % at ss_hot, 98 to 99 % at ss_cold, 78 to
94 % at ff_cold and 70 to 87 % at ff_hot, against 80.0, 81.7, 82.3, 74.0 and
79.4 % for the plain sum with seed 1. It held 90 % with every seed at
ss_cold alone, so it was not taken into the RTL, where it needs a 16-bit
score and four stored counts. The
256-decision points leave about one code of noise on each edge, which limits
how closely the search can follow the model's own. The row
``training_vs_search`` is on the pending list with these figures.

13.2 Cross state kept from a rejected trial
-------------------------------------------

A trial whose eye moved past its own half width left the tracked cross
centred where that eye was, so the next trial started from a closed centre
and scored 0 although its codes were as good as the kept ones. After every
rejected trial the tracked cross now returns to the one of the kept codes, in
the RTL and the Python reference alike.

13.3 Pattern generator slow in simulation
-----------------------------------------

The PRBS7 generator worked out its 32 bits a word in a loop inside a
continuous assignment, which Icarus spent about 55 % of a training run's time
on. The loop now runs inside the clocked block, once an edge.

13.4 Checker counts that wrapped at 256
---------------------------------------

The Python reference checker summed decisions that came as numpy uint8, so
its counts of ones and of the inverted recurrence wrapped at 256 and a
stuck-high stream read as no ones. It now takes plain integers.

13.5 A cross started on the eye's edge
--------------------------------------

Acquisition took the lowest open phase of its eight points as the first
cross's centre. On the block figures of the lane bench at ss_hot with the
divided-gate main driver of section 14.1, the lowest open point (phase 8)
sat on the eye's left edge. With the loopback's noise the first cross found its centre closed,
and a cross with a closed centre measures no edge, so it never moves. Every
later cross scored 0 and the RTL ended in FAIL with cause 6 after 24.8 us,
while the Python reference with its own noise draw recovered. Acquisition
now takes the middle of the longest run of open points, the eight points
taken as a ring one UI round, in the RTL and the Python reference alike. The
same blocks then trained in 73.1 us and 37 crosses (training runner on the
working tree of commit 7fae68c).

13.6 The recorded training case at the loopback's new gain
----------------------------------------------------------

With the receiver's gain set at the tt lane's settled OMA of 1.50 mW
instead of 1.6 mW, the logic bench's ``train_recorded`` case, the RTL trained
on the recorded ss_hot block figures, reached 81.5 % of the model search's
score against the 90 % that the case asks, where the former gain gave
91.2 %. The gain changed only the loopback's noise draws. The Python
reference trainer on the same figures (noise on, sampler offset 17 mV,
loopback delay 37/32 UI, seeds 1 to 8) gave 79.9 to 91.0 %, and 87.4 % with
the noise off, so the case had passed on one lucky draw.

The cause is the size of one step. On those figures one PG2r height step
widens the eye by about 0.6 of a phase code at its 1/256 contour, while each
edge of a 256-decision point carries about one code of noise; the model's
score at 1e-12 rises from 39.0 to 46.1 % between PG2r heights 4 and 8 with
PG1r at 6, and the noise-free cross score only from 87 to 93. At the 1/256
contour computed from the loopback's table, the width at a threshold offset
of 20 or 40 mV either way moves 0 to 5 codes between PG2r heights 2 and 9,
against 4 codes at 0, so an offset arm would gain little.

Three more changes were tried on the Python reference, with the block
figures of the sign-off run of commit 5e51bfd at tt, ss_hot, ff_cold and
ff_hot and the recorded ss_hot file, seeds 1 to 3 (the least of the three
at each):

- each edge refined by the error count of its first closed point: 81.5 %
  on the recorded file, 71.8 to 84.6 % at the four corners;
- that refinement with height steps of two codes in the first round: 88.5 %
  on the recorded file, 72.2 to 87.1 % at the corners;
- an equal score accepted on a step up in height: 94.6 % on the recorded
  file, 68.9 to 79.1 % at the corners.

None holds 90 % at every corner, and the last passes the recorded case
alone, so none was taken into the RTL. The case stays in the logic bench
as a listed miss, printed with its reason and counted in
``listed_misses``, not in ``failures``; the shortfall is the pending row
``training_vs_search``.

14 Circuit repairs of the fourth review round
=============================================

14.1 Main driver out of triode
------------------------------

The main pair took its gate from the predriver at VDD, so its common source
sat at VDD less the pair's Vgs, 0.26 V at tt and 0.33 V at ff_hot, and the
pair left saturation as TXP fell. In DC sweeps of the driver alone the sink
was 8.38 mA at TXP 0.55 V, 7.64 mA at 0.28 V and 6.77 mA at 0.22 V (tt). The
``txp_headroom`` bench, with a new measurement of the pair's channel current
at TXP's lowest point against the same device with TXP held at the run's
mean, gave 82.9 % at tt on the design before this change. DC sweeps bound the
choices: a single 20 nm device keeps only 91 to 93 % of its current from
0.35 V down to 0.20 V, and two in series 94 to 96 %, so a tail-less pair
cannot hold 98 %. A pair over a tail can, but only with its gate near 0.36 to
0.40 V, a pair of 2560 slvt fins and a tail near 2 uA/fin.

Three attempts were run, each in ``txp_headroom`` on the working tree.

* A divider at 0.55 of the predriver's levels, compensated by 150 fF, under
  a 3840-fin slvt pair and a 16-unit tail at 1.6 uA/fin gave 98.96 % at
  ss_cold, but the tail node fell to 39 mV against the 100 mV row. Both
  gates pass their mid level together at every data crossing, where each
  device carries half the current at 0.11 V under the high level, and the
  tail node dips about 85 mV.
* Gates pulled up to a shunt rail by a switch and down by a resistor, meant
  to cross near their high level, left the tail at 28 mV, because the switch
  is a source follower while it charges the gate.
* A divider at 0.68, then 0.70 (5 k over 11.5 k, 155 fF), under a 2560-fin
  pair kept the tail at 0.1 V through the crossing dip. It gave 88.9 % at tt,
  87.2 % at ss_cold, 83.0 % at ff_cold and 77.2 % at ff_hot. The 3840-fin
  pair of the first drawing had loaded the predriver to 286.9 mV of swing at
  ss_hot, so the predriver's second stage went to 2.5 mA into 128 ohm
  (301.0 mV at ss_hot).

The third went through a whole sign-off run (commit 7fae68c). It raised the
model bench's settled OMA at tt from 1499 to 1579 uW and carried PRBS7
without error at every corner, but the model's eye at 1e-12 fell to 25.0 %
at ff_cold and 23.9 % at ff_hot, under the 30 % row, and the search itself
found only 29.3 at ff_cold against 42.6 before. The divider's compensation
capacitor follows the corner's capacitor spread, while the pair's gate
capacitance does not. In a deck of the bias block and the driver alone, the
gate's level after an edge crept by 19 mV over 5 ns at ff_cold, fell back by
11 mV at ss_cold and moved 3 mV at tt, and that slow tail of the main current
closed the eye where the spread is largest. The main driver and the
predriver went back to the design before, and ``main_sink_share`` stays on
the pending list with that
design's figures. Two failures of the divided-gate design remain recorded
here because they bear on any later attempt.

In the first lane run of the divided-gate stack at ss_hot the checker locked
late and the run found no window of 32 bits with its repeat, because only a
100 uA reference charged the tail gate's 1 pF at power-up, and the tail
carried 38 % of its current 3.75 ns after power-up. A 200 uA reference and a
500 ohm and 100 fF filter gave 99.8 % at 3.75 ns. That change moved the
headroom bench's coupling-capacitor start, and its sweep at ff_cold settled
0.46 mV past its start on the stressed side. The margin went from 2 to 4 mV,
and a sweep that still ends past its start now runs once more from its own
steady state, which reads the headroom lower, never higher. That bench change
stays.

14.2 Matched arrays and the mismatch bench
------------------------------------------

The ``mismatch`` bench draws a 15 mV sigma threshold offset on every device
of the bias block, the main driver, the bleed, the four pulse switches and
the two mirrors (each instance its own copy), for 20 seeds, and holds TXP in
DC at the seed's own idle mean plus the nominal excursions of the
``txp_headroom`` and ``mirror_pulse`` benches. One device at +15 mV on the
design before this change moved the idle mean by up to 22 mV (the bleed's
error amplifier), the code-15 pulse by 7.3 % (the IREF diode) and the
sourced pulse's gain by 19.6 points (the mirror's output), and over 20 seeds
at ss_cold the mirror gain reached 161 % and the mirror headroom fell to
5.8 mV.

The DAC legs became 1, 2, 4 and 8 units of 11 fins, and the bleed's sink,
replica and amplifier pair became unit arrays with the replica at 1/64. Three attempts at the mirror were run with the main
driver and bias before this change, at ss_cold and ff_cold:

* 25 input and 22 output units of 32 fins: the worst gain 106.7 % at ss_cold;
* the same count of 16-fin units: 100.1 % at ss_cold and 107.8 % at ff_cold;
* 8-fin units: 100.3 % at ff_cold, with the input's higher density taking
  the DAC's drain from 240 to 192 mV at ss_cold.

The kept mirror has 25 input and 20 output units of 16 fins, a ratio of 0.8,
whose worst seed gives 96.2 % at ff_cold and 90.0 % at ss_cold with the
bias block's units of section 14.3 (bench mismatch on the working tree), at
the cost of 9 % of the sourced pulse. A fourth trial
with 10-fin DAC units brought the worst code-15 pulse under 2.5 mA at
ff_cold (2.478 mA) but the mirror gain to 100.5 %. The pulse row is set by
the bias block, whose offsets move every DAC leg together (17 to 22 % above
nominal in the worst seed), and the headroom rows by the bleed's replica
servo, which moves TXP's mean by about 40 mV, and by the main driver's two
single pair devices, which split unequally in idle. The pulse, headroom and
share rows stay on the pending list with the figures of the sign-off run.

14.3 The wake kicked vbi
------------------------

With the idle-exit request moved after the bias start-up (10.25 ns against
the filter's close at 8.74 ns at ss_hot, the latest corner), vbi still moved
0.886 % within 0.1 ns of the request at ff_hot (lane bench, working tree).
A deck of the bias block with the lane's loads, each load taken out in turn,
placed the kick in the four pulse switches: their DAC leg gates sit on vbi
through the pass gates, and the legs' common drain rises from 0 V at wake.
vbi's capacitor went from 0.5 to 1.5 pF, which gave 0.296 % at ff_hot and
0.177 % at ss_hot in the lane. The larger capacitor slowed the start-up
(2.495 ns with 1 pF at ss_hot, 3.275 ns with 2.5 pF in a deck of the bias
block with the lane's loads). Holding the legs' common drain at its mission
level in idle would remove the kick at its source.

The later request also closed ``lane_oma_drift``: the drift was the start-up
still moving vbi during the data, and it fell to 0.19 % at ff_hot and 1.13 %
at ss_hot in the same runs. A 10 ps step through the static settle, with two
pacing sines from the clocks' restart, saved about 3,000 time points but
brought 1,901 rejected ones and a 1.34 ps mean step in the data, so the lane
keeps its 2 ps step throughout.

To win the start-up time back, the boost's copy went from 72x to 216x, its
amplifier to 4x, and the switches' gate resistors got bypass devices, which
took ``bias_startup_ns`` to 2.19 ns at ss_hot and 2.27 ns at ss_cold. The IREF
diode became four 1-fin units, its copies in the bias block units too, and
the main tail 16 units of 40 fins. These changes together took the operating
point of several decks at ss_cold off the Newton path that had reached it,
"Transient op failed, timestep too small": the edge detector's swing bench and
the pulse-timing bench in the sign-off run of commit 7fae68c, and the model's
charge deck, the headroom bench and the mission start-up deck at ff_cold in
that of commit 5e51bfd. Putting back any one of the boost and unit changes
restored the swing bench, and so did a nodeset near the bias lines' levels
(vbi 0.45 V, vbn 0.44 V) with every change in, while the same nodeset broke
the earlier bias block there. With no time left to run every bench again,
the bias block and the main driver went back to their earlier netlists with
only vbi's 1.5 pF kept, and the benches start as before. A start that does
not depend on Newton's path, such as the lane's ramp from zero, is the
repair that these benches need before the bias block is next changed.

After the mends of section 14.5 the units alone went back in, without the
boost's changes: the IREF diode as four 1-fin units with its copies in the
bias block, and the main tail as 16 units of 40 fins. Units in parallel
solve the same equations as the single device. Each deck that had lost its
start ran at ss_cold with them (the edge detector's and the predriver's
swing benches, the pulse-timing bench, the model bench with its charge
deck, the headroom bench) and the mission start-up at ff_cold, each once by
``signoff sim`` on the working tree, and the ``mismatch`` bench's worst
code-15 pulse fell from 2.803 to 2.713 mA at ff_cold and from 2.478 to
2.420 mA at ss_cold.

14.4 PG1 alignment at its trained heights
-----------------------------------------

At height 4 PG1f started 3.59 ps after the main edge at ss_hot on the blocks
before this change (``main_align`` with three heights in one run, against a
0.4 ps reference run), outside 3 ps. The bench now runs heights 15, 8 and 4
in one measured run, 1.4 ns apart, with the height code changed between the
pairs and the pacing sines gated on around each edge, in 78 to 120 CPU-s.
With the divided-gate driver of section 14.1 the falling TXP edge came 2.5 to
5.2 ps after the rising one, and only a replica skewed the other way held
both rows. With the driver as before and the mirror of section 14.2, whose
16-fin units start PG1f earlier, both rows held at every corner and height
with PG1r at -1.65 to -2.42 ps and PG1f at +1.14 to +1.80 ps. The replica's
delay capacitors went from 3.48 to 3.40 fF, which moves the main edge about
0.3 ps earlier and leaves PG1r at -1.46 to -2.07 ps and PG1f at +1.32 to
+2.02 ps, at least 0.93 ps inside each limit (``main_align`` at every corner
on the working tree).

14.5 Benches that lost their start after the revert
----------------------------------------------------

The whole sign-off run of commit ef5288e, with the bias block and the main
driver back on their earlier netlists, failed on two benches, not on a
figure. The predriver's swing bench lost its operating point at ss_cold: a
singular matrix in the shaping stage, with every gmin and source step
failing. The headroom bench found its operating point at ss_hot and ff_hot
and then lost the first time step, within 0.05 ps, on the laser junction
and on a node of the trace; its retry with gmin stepping failed the same
way. Run again by hand on that run's decks, the headroom bench's first
deck at ff_hot started under every option tried (trapezoidal integration,
tighter tolerances, a second-order limit, a longer iteration limit) except
one: without the 1 Gohm from every node to ground that the bench had
carried since the bias block lost IREF's node at ss_cold. Every deck that
the run had written, at all five corners, then started, and the bench ran
whole at ss_hot, ss_cold, ff_cold and ff_hot. The shunt reached the laser's
own nodes too. The predriver's bench now carries 1 Tohm from every node to
ground, as the edge detector's swing bench does; its swing at the other four
corners moved by under 0.02 mV. Both are mends in the benches; a start that
does not depend on Newton's path is still the finding ``swing_bench_start``.
