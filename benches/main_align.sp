Main edge against PG1 pulse start at TXP, PG1 heights 15, 8 and 4

* -----------------------------------------------------------------------------
* main_align.sp  Main edge to PG1 pulse start skew at TXP
* -----------------------------------------------------------------------------

* The rows take the height whose offset lies farthest from zero. The bench
* leaves out PG2's pulses, PG1 taps other than A at 0 and B at 3, heights
* other than 4, 8 and 15, device mismatch, and the load of the lane's other
* pulse switches on vbi. Each edge is taken after at least 11 UI of zero and
* 7 UI of one, not inside a pattern.

* far end
.include $ROOT/farend/farend.sp

* supplies and IREF ramped from zero, IREF behind 1 Mohm and 20 fF of pin
* capacitance. Without the capacitance a tt run lost Newton at iref at 3.98 ns,
* in the bias start-up.
Vdd   vdd   0     pwl(0 0 100p {vdd})
Virs  irs   0     pwl(0 0 100p {vdd})
Iref  irs   iref  pwl(0 0 100p 50u)
Riref irs   iref  1meg
Ciref iref  0     {20f*cscale}
Xbias iref  vbn   vbi   vdd   0     bias

* Idle until 6 ns, past the bias start-up timer (3 to 5.5 ns over corners)
* and the bleed's settling of TXP.
Vpds  pds   0     pwl(0 0 100p {vdd} 6000p {vdd} 6020p 0)
Rpd   pds   pd    1k

* -----------------------------------------------------------------------------
* Data and codes
* -----------------------------------------------------------------------------

* One wake bit, then a rising and a falling edge at each PG1 height. The
* first pair comes 1 ns after the wake bit. At 0.4 ns after it, TXP on the
* pulse copy was still 2 mV off its level at ss_hot and PG1r read 0.3 ps
* early.
*
*   height   rising source   falling source   code change
*   15       7400 ps         7837.5 ps        8150 ps
*   8        8600 ps         9037.5 ps        9350 ps
*   4        9800 ps         10237.5 ps
Vsp   srcp  0     pwl(0 0 100p {vdd-0.32} 6375p {vdd-0.32} 6400p {vdd} 6437.5p {vdd} 6462.5p {vdd-0.32}
+                     7400p {vdd-0.32} 7425p {vdd} 7837.5p {vdd} 7862.5p {vdd-0.32}
+                     8600p {vdd-0.32} 8625p {vdd} 9037.5p {vdd} 9062.5p {vdd-0.32}
+                     9800p {vdd-0.32} 9825p {vdd} 10237.5p {vdd} 10262.5p {vdd-0.32})
Vsn   srcn  0     pwl(0 0 100p {vdd} 6375p {vdd} 6400p {vdd-0.32} 6437.5p {vdd-0.32} 6462.5p {vdd}
+                     7400p {vdd} 7425p {vdd-0.32} 7837.5p {vdd-0.32} 7862.5p {vdd}
+                     8600p {vdd} 8625p {vdd-0.32} 9037.5p {vdd-0.32} 9062.5p {vdd}
+                     9800p {vdd} 9825p {vdd-0.32} 10237.5p {vdd-0.32} 10262.5p {vdd})
Rsp   srcp  ip    50
Rsn   srcn  in    50

* Height codes through 1 kohm. Going from 15 to 8 to 4 only one leg, bit 2
* at the second change, charges its gate from vbi.
Vlo   lo    0     0
Vhi   hi    0     pwl(0 0 100p {vdd})
Vc3   cs3   0     pwl(0 0 100p {vdd} 9350p {vdd} 9370p 0)
Vc2   cs2   0     pwl(0 0 100p {vdd} 8150p {vdd} 8170p 0 9350p 0 9370p {vdd})
Vc1   cs1   0     pwl(0 0 100p {vdd} 8150p {vdd} 8170p 0)
Vc0   cs0   0     pwl(0 0 100p {vdd} 8150p {vdd} 8170p 0)
Rta1  lo    ta1   1k
Rta0  lo    ta0   1k
Rtb1  hi    tb1   1k
Rtb0  hi    tb0   1k
Rh3   cs3   h3    1k
Rh2   cs2   h2    1k
Rh1   cs1   h1    1k
Rh0   cs0   h0    1k

* ngspice holds one maximum step for a whole run, and a 10 ps step loses
* Newton at iref at the idle exit (ff_cold) and at the wake bit (tt). Two
* sines in quadrature on isolated capacitors hold the step near 1.3 ps where
* their phase, a PWL, advances at 60 GHz: through the idle exit, and from 45
* to 150 ps after each source edge, from D through both TXP starts and the
* pulse's extreme. Elsewhere the phase stands still and the step is up to
* 10 ps.
Vph   phase 0     pwl(0p 0.0000 5990p 0.0000 6155p 62.2035 6420p 62.2035 6587.5p 125.3495
+                     7445p 125.3495 7550p 164.9336 7882.5p 164.9336 7987.5p 204.5177
+                     8645p 204.5177 8750p 244.1017 9082.5p 244.1017 9187.5p 283.6858
+                     9845p 283.6858 9950p 323.2699 10282.5p 323.2699 10387.5p 362.8540)
Bpc1  pace1 0     v = sin(v(phase))
Cpc1  pace1 0     1p
Bpc2  pace2 0     v = cos(v(phase))
Cpc2  pace2 0     1p

* shaping stage makes D
Xshape ip   in    dp    dn    pd    vbn   vdd   0     main_replica

* -----------------------------------------------------------------------------
* Main path on its own TXP copy
* -----------------------------------------------------------------------------

Xrep   dp   dn    rp    rn    pd    vbn   vdd   0     main_replica
Xpre   rp   rn    xp    xn    pd    vbn   vdd   0     predriver
Xdrv   xp   xn    txm   txmn  vbi   vdd   0     main_driver
Xblm   txm  vbi   vdd   0     bleed
Xfarm  txm  pmwm  rxmp  rxmn  0     farend
Xfdmm  txmn 0     farend_dummy

* -----------------------------------------------------------------------------
* PG1r and PG1f on a second TXP copy
* -----------------------------------------------------------------------------

* edge detectors, FED on D swapped
Xred   dp   dn    rep   ren   pd    vbn   vdd   0     edge_detector
Xfed   dn   dp    fep   fen   pd    vbn   vdd   0     edge_detector

* PG2 offsets load the detectors as in the lane
Xo2r   rep  ren   o2rp  o2rn  lo    lo    lo    pd    vbn   vdd   0     pg_offset
Xo2f   fep  fen   o2fp  o2fn  lo    lo    lo    pd    vbn   vdd   0     pg_offset

* PG1r, A at tap 0, B at tap 3 so the pulse reaches its full height
Xa1r   rep  ren   a1rp  a1rn  ta1   ta0   pd    vbn   vdd   0     delayer
Xb1r   a1rp a1rn  b1rp  b1rn  tb1   tb0   pd    vbn   vdd   0     delayer
Xs1r   a1rp a1rn  b1rp  b1rn  h3 h2 h1 h0 txq vdd pd vbn vbi vdd 0  pulse_switch

* PG1f, through its mirror
Xa1f   fep  fen   a1fp  a1fn  ta1   ta0   pd    vbn   vdd   0     delayer
Xb1f   a1fp a1fn  b1fp  b1fn  tb1   tb0   pd    vbn   vdd   0     delayer
Xs1f   a1fp a1fn  b1fp  b1fn  h3 h2 h1 h0 m1f vdd pd vbn vbi vdd 0  pulse_switch
Xm1f   m1f  txq   vbi   vdd   0     pmos_mirror

* main driver held split, as in idle, with the bleed
Xdrvq  vdd  vdd   txq   txqn  vbi   vdd   0     main_driver
Xblq   txq  vbi   vdd   0     bleed
Xfarq  txq  pmwq  rxqp  rxqn  0     farend
Xfdmq  txqn 0     farend_dummy

* -----------------------------------------------------------------------------
* Far-end start
* -----------------------------------------------------------------------------

* The laser side of each far end starts at its DC state, found by the settle
* run below, so the measured run sees no laser turn-on through the coupling
* capacitor.
.param m_anode=0 m_junction=0 m_cathode=0
.param q_anode=0 q_junction=0 q_cathode=0
.ic v(xfarm.anode)={m_anode} v(xfarm.xlaser.junction)={m_junction}
.ic v(xfarm.cathode)={m_cathode} v(xfarm.bond)={m_cathode} v(xfarm.tee)={m_cathode}
.ic v(xfarq.anode)={q_anode} v(xfarq.xlaser.junction)={q_junction}
.ic v(xfarq.cathode)={q_cathode} v(xfarq.bond)={q_cathode} v(xfarq.tee)={q_cathode}

* Nets of the idle pulse blocks float without the shunt. Trapezoidal steps
* collapse at the idle exit at ss_cold, so Gear integration is used.
.options klu rshunt=1e9 method=gear

.control
set numdgt=10

* -----------------------------------------------------------------------------
* Settle run, far ends cut off at DC
* -----------------------------------------------------------------------------

* A 100 nF coupling capacitor cannot charge in a transient, so the settle run
* shrinks all four to find the DC levels of both sides. The bias-tee inductors
* start at the laser bias, as a uic start would otherwise force their current
* through the bias source at once.
let ibias = @i.xfarm.ibias[dc]
alter @c.xfarm.ccouple[capacitance] = 1e-18
alter @c.xfarq.ccouple[capacitance] = 1e-18
alter @c.xfdmm.ccouple[capacitance] = 1e-18
alter @c.xfdmq.ccouple[capacitance] = 1e-18
alter @l.xfarm.lbias[ic] = $&ibias
alter @l.xfarq.lbias[ic] = $&ibias

* Only the end state of the settle run is used, so it runs at reltol 0.01. This
* moved the offsets by under 0.002 ps at ss_hot.
option reltol=0.01
tran 10p 6000p 0 10p uic

let last = length(time) - 1
let m_line = v(xfarm.line)[last]
let q_line = v(xfarq.line)[last]
let m_bond = v(xfarm.bond)[last]
let q_bond = v(xfarq.bond)[last]
let m_txn = v(txmn)[last]
let q_txn = v(txqn)[last]
let m_couple = m_line - m_bond
let q_couple = q_line - q_bond
let m_anode = v(xfarm.anode)[last]
let q_anode = v(xfarq.anode)[last]
let m_junction = v(xfarm.xlaser.junction)[last]
let q_junction = v(xfarq.xlaser.junction)[last]
let m_cathode = v(xfarm.cathode)[last]
let q_cathode = v(xfarq.cathode)[last]
set settle_m_line = $&m_line
set settle_q_line = $&q_line
set m_couple = $&m_couple
set q_couple = $&q_couple
set m_txn = $&m_txn
set q_txn = $&q_txn
set ibias = $&ibias
alterparam m_anode = $&m_anode
alterparam q_anode = $&q_anode
alterparam m_junction = $&m_junction
alterparam q_junction = $&q_junction
alterparam m_cathode = $&m_cathode
alterparam q_cathode = $&q_cathode
reset

* -----------------------------------------------------------------------------
* Measured run
* -----------------------------------------------------------------------------

* The coupling capacitors hold the charge of TXP's idle level from the settle
* run, and the TXP side rings out of its zero start long before the idle exit.
* The settle run's looser tolerance is set back to the default.
option reltol=0.001
alter @c.xfarm.ccouple[ic] = $m_couple
alter @c.xfarq.ccouple[ic] = $q_couple
alter @c.xfdmm.ccouple[ic] = $m_txn
alter @c.xfdmq.ccouple[ic] = $q_txn
alter @l.xfarm.lbias[ic] = $ibias
alter @l.xfarq.lbias[ic] = $ibias

tran 1p 10550p 0 10p uic

* A run cut short would leave the last windows empty.
let last = time[length(time) - 1]
if last lt 10550p - 1p
  echo "Error: the measured run ended at $&last s"
end
let d_diff = v(dp) - v(dn)

* -----------------------------------------------------------------------------
* Idle exit
* -----------------------------------------------------------------------------

* TXP's mean below VDD on both copies just before the idle exit
meas tran txm_idle avg v(txm) from=5900p to=6000p
meas tran txq_idle avg v(txq) from=5900p to=6000p
meas tran vdd_idle avg v(vdd) from=5900p to=6000p
let txm_drop_mv = 1e3 * (vdd_idle - txm_idle)
let txq_drop_mv = 1e3 * (vdd_idle - txq_idle)
echo "txm_drop_mv = $&txm_drop_mv"
echo "txq_drop_mv = $&txq_drop_mv"

* TXP at the idle exit against its DC level from the settle run
let txm_settle_mv = 1e3 * (txm_idle - $settle_m_line)
let txq_settle_mv = 1e3 * (txq_idle - $settle_q_line)
echo "txm_settle_mv = $&txm_settle_mv"
echo "txq_settle_mv = $&txq_settle_mv"

* vbi and vbn at the idle exit against the end of the run
meas tran vbi_exit avg v(vbi) from=5900p to=6000p
meas tran vbn_exit avg v(vbn) from=5900p to=6000p
meas tran vbi_end  avg v(vbi) from=10250p to=10550p
meas tran vbn_end  avg v(vbn) from=10250p to=10550p
let vbi_error = 100 * abs(vbi_exit - vbi_end) / vbi_end
let vbn_error = 100 * abs(vbn_exit - vbn_end) / vbn_end
let bias_error_pct = vbi_error
if vbn_error > vbi_error
  let bias_error_pct = vbn_error
end
echo "bias_error_pct = $&bias_error_pct"

* -----------------------------------------------------------------------------
* Offsets at each height
* -----------------------------------------------------------------------------

* Windows are in ps from each height's rising source edge, and its falling
* source edge comes 437.5 ps later.
let worst_r = 0
let worst_f = 0
let worst_r_height = 0
let worst_f_height = 0
let shift = 7400
foreach height 15 8 4
  let rise = shift * 1p
  let fall = (shift + 437.5) * 1p
  let before_rise = rise - 65p
  let at_rise = rise + 5p
  let before_fall = fall - 62.5p
  let at_fall = fall + 7.5p
  let from_rise = rise - 25p
  let from_fall = fall - 12.5p

  * main edge at TXP, mid-level of the settled swing
  meas tran txm_high_$height avg v(txm) from=$&before_rise to=$&at_rise
  meas tran txm_low_$height  avg v(txm) from=$&before_fall to=$&at_fall
  let txm_mid = 0.5 * (txm_high_$height + txm_low_$height)
  meas tran main_r_$height when v(txm)=$&txm_mid td=$&from_rise fall=1
  meas tran main_f_$height when v(txm)=$&txm_mid td=$&from_fall rise=1

  * PG1r start, half height of its dip below the level before it
  let t1 = rise + 15p
  let t2 = rise + 325p
  meas tran base_r_$height avg v(txq) from=$&before_rise to=$&at_rise
  meas tran dip_r_$height  min v(txq) from=$&t1 to=$&t2
  let half_r = 0.5 * (base_r_$height + dip_r_$height)
  meas tran pulse_r_$height when v(txq)=$&half_r td=$&from_rise fall=1

  * PG1f start, half height of its rise above the level before it
  let t1 = fall + 17.5p
  let t2 = fall + 287.5p
  meas tran base_f_$height avg v(txq) from=$&before_fall to=$&at_fall
  meas tran peak_f_$height max v(txq) from=$&t1 to=$&t2
  let half_f = 0.5 * (base_f_$height + peak_f_$height)
  meas tran pulse_f_$height when v(txq)=$&half_f td=$&from_fall rise=1

  * D edges
  meas tran d_r_$height when d_diff=0 td=$&from_rise rise=1
  meas tran d_f_$height when d_diff=0 td=$&from_fall fall=1

  * A missing edge or pulse would be found at the next pair instead.
  let found_r = 0 * vector(3)
  let found_r[0] = main_r_$height
  let found_r[1] = pulse_r_$height
  let found_r[2] = d_r_$height
  let found_f = 0 * vector(3)
  let found_f[0] = main_f_$height
  let found_f[1] = pulse_f_$height
  let found_f[2] = d_f_$height
  let latest_r = rise + 325p
  let latest_f = fall + 287.5p
  if maximum(found_r) > latest_r
    echo "Error: an edge after the rising source edge at height $height is missing"
  end
  if maximum(found_f) > latest_f
    echo "Error: an edge after the falling source edge at height $height is missing"
  end

  let main_delay_rise = 1e12 * (main_r_$height - d_r_$height)
  let main_delay_fall = 1e12 * (main_f_$height - d_f_$height)
  let pg1r_delay = 1e12 * (pulse_r_$height - d_r_$height)
  let pg1f_delay = 1e12 * (pulse_f_$height - d_f_$height)
  let pg1r_offset = 1e12 * (pulse_r_$height - main_r_$height)
  let pg1f_offset = 1e12 * (pulse_f_$height - main_f_$height)
  echo "main_delay_rise_h{$height}_ps = $&main_delay_rise"
  echo "main_delay_fall_h{$height}_ps = $&main_delay_fall"
  echo "pg1r_delay_h{$height}_ps = $&pg1r_delay"
  echo "pg1f_delay_h{$height}_ps = $&pg1f_delay"
  echo "pg1r_offset_h{$height}_ps = $&pg1r_offset"
  echo "pg1f_offset_h{$height}_ps = $&pg1f_offset"
  if abs(pg1r_offset) > abs(worst_r)
    let worst_r = pg1r_offset
    let worst_r_height = $height
  end
  if abs(pg1f_offset) > abs(worst_f)
    let worst_f = pg1f_offset
    let worst_f_height = $height
  end

  * Leg gates against their level for this height, vbi when on and 0 V when
  * off, before both edges. A gate still charging from the code change, or
  * a code that did not arrive, voids the run.
  meas tran vbi_r avg v(vbi) from=$&before_rise to=$&at_rise
  meas tran vbi_f avg v(vbi) from=$&before_fall to=$&at_fall
  let gate_error = 0
  foreach leg 0 1 2 3
    let on = floor($height / 2^$leg) - 2 * floor($height / 2^($leg + 1))
    meas tran gate_rr avg v(xs1r.g$leg) from=$&before_rise to=$&at_rise
    meas tran gate_fr avg v(xs1f.g$leg) from=$&before_rise to=$&at_rise
    meas tran gate_rf avg v(xs1r.g$leg) from=$&before_fall to=$&at_fall
    meas tran gate_ff avg v(xs1f.g$leg) from=$&before_fall to=$&at_fall
    let errors = 0 * vector(4)
    let errors[0] = abs(gate_rr - on * vbi_r)
    let errors[1] = abs(gate_fr - on * vbi_r)
    let errors[2] = abs(gate_rf - on * vbi_f)
    let errors[3] = abs(gate_ff - on * vbi_f)
    if maximum(errors) > gate_error
      let gate_error = maximum(errors)
    end
  end
  let gate_error_mv = 1e3 * gate_error
  echo "gate_error_h{$height}_mv = $&gate_error_mv"
  if gate_error_mv > 1
    echo "Error: a DAC leg gate is $&gate_error_mv mV off its level at height $height"
  end

  let shift = shift + 1200
end

* -----------------------------------------------------------------------------
* Rows, on the height farthest from zero
* -----------------------------------------------------------------------------

echo "pg1r_offset_ps = $&worst_r"
echo "pg1f_offset_ps = $&worst_f"
echo "pg1r_worst_height = $&worst_r_height"
echo "pg1f_worst_height = $&worst_f_height"
.endc
.end
