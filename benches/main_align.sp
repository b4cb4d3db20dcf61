Main edge against PG1 pulse start at TXP, 16 Gb/s pattern

* -----------------------------------------------------------------------------
* main_align.sp  Main edge to PG1 pulse start skew at TXP
* -----------------------------------------------------------------------------

* far end
.include $ROOT/farend/farend.sp

* supplies and IREF ramped from zero, IREF behind 1 Mohm
Vdd   vdd   0     pwl(0 0 100p {vdd})
Virs  irs   0     pwl(0 0 100p {vdd})
Iref  irs   iref  pwl(0 0 100p 50u)
Riref irs   iref  1meg
Xbias iref  vbn   vbi   vdd   0     bias

* Idle until 6 ns, past the bias start-up timer (3 to 5.5 ns over corners)
* and the bleed's settling of TXP.
Vpds  pds   0     pwl(0 0 100p {vdd} 6000p {vdd} 6020p 0)
Rpd   pds   pd    1k

* static codes through 1 kohm
Vlo   lo    0     0
Vhi   hi    0     pwl(0 0 100p {vdd})
Rta1  lo    ta1   1k
Rta0  lo    ta0   1k
Rtb1  hi    tb1   1k
Rtb0  hi    tb0   1k
Rh3   hi    h3    1k
Rh2   hi    h2    1k
Rh1   hi    h1    1k
Rh0   hi    h0    1k

* data at CML levels, 50 ohm and 15 ps edges
Vsp   srcp  0     pwl(0 0 100p {vdd-0.32} 6375p {vdd-0.32} 6400p {vdd} 6437.5p {vdd} 6462.5p {vdd-0.32}
+                     6875p {vdd-0.32} 6900p {vdd} 7312.5p {vdd} 7337.5p {vdd-0.32} 7375p {vdd-0.32} 7400p {vdd})
Vsn   srcn  0     pwl(0 0 100p {vdd} 6375p {vdd} 6400p {vdd-0.32} 6437.5p {vdd-0.32} 6462.5p {vdd}
+                     6875p {vdd} 6900p {vdd-0.32} 7312.5p {vdd-0.32} 7337.5p {vdd} 7375p {vdd} 7400p {vdd-0.32})
Rsp   srcp  ip    50
Rsn   srcn  in    50

* ngspice holds one maximum step for a whole run. Two 100 GHz sines in
* quadrature on isolated capacitors start just before the idle exit, and their
* truncation error holds the step under about 1 ps through the data, while the
* settle before them runs at 10 ps.
Vpc1  pace1 0     sin(0 1 100g 5950p)
Cpc1  pace1 0     1p
Vpc2  pace2 0     sin(0 1 100g 5952.5p)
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
alter @c.xfarm.ccouple[ic] = $m_couple
alter @c.xfarq.ccouple[ic] = $q_couple
alter @c.xfdmm.ccouple[ic] = $m_txn
alter @c.xfdmq.ccouple[ic] = $q_txn
alter @l.xfarm.lbias[ic] = $ibias
alter @l.xfarq.lbias[ic] = $ibias

* The paced step moved the offsets by under 0.03 ps at ss_cold against a 1 ps
* maximum step over the whole run.
tran 1p 7650p 0 10p uic
let d_diff = v(dp)-v(dn)

* main edge at TXP, mid-level of the settled swing
meas tran txm_high avg v(txm) from=6810p to=6880p
meas tran txm_low  avg v(txm) from=7250p to=7320p
let txm_mid = 0.5*(txm_high+txm_low)
meas tran main_r when v(txm)=$&txm_mid td=6850p fall=1
meas tran main_f when v(txm)=$&txm_mid td=7300p rise=1

* PG1r start, half height of its dip below the idle level
meas tran base_r avg v(txq) from=6810p to=6880p
meas tran dip_r  min v(txq) from=6890p to=7200p
let half_r = 0.5*(base_r+dip_r)
meas tran pulse_r when v(txq)=$&half_r td=6850p fall=1

* PG1f start, half height of its rise above the idle level
meas tran base_f avg v(txq) from=7250p to=7320p
meas tran peak_f max v(txq) from=7330p to=7600p
let half_f = 0.5*(base_f+peak_f)
meas tran pulse_f when v(txq)=$&half_f td=7300p rise=1

* D edges
meas tran d_r when d_diff=0 td=6850p rise=1
meas tran d_f when d_diff=0 td=7300p fall=1

let main_delay_rise_ps = 1e12*(main_r-d_r)
let main_delay_fall_ps = 1e12*(main_f-d_f)
let pg1r_delay_ps = 1e12*(pulse_r-d_r)
let pg1f_delay_ps = 1e12*(pulse_f-d_f)
let pg1r_offset_ps = 1e12*(pulse_r-main_r)
let pg1f_offset_ps = 1e12*(pulse_f-main_f)
echo "main_delay_rise_ps = $&main_delay_rise_ps"
echo "main_delay_fall_ps = $&main_delay_fall_ps"
echo "pg1r_delay_ps = $&pg1r_delay_ps"
echo "pg1f_delay_ps = $&pg1f_delay_ps"
echo "pg1r_offset_ps = $&pg1r_offset_ps"
echo "pg1f_offset_ps = $&pg1f_offset_ps"

* TXP's mean below VDD on both copies just before the idle exit
meas tran txm_idle avg v(txm) from=5900p to=6000p
meas tran txq_idle avg v(txq) from=5900p to=6000p
meas tran vdd_idle avg v(vdd) from=5900p to=6000p
let txm_drop_mv = 1e3*(vdd_idle-txm_idle)
let txq_drop_mv = 1e3*(vdd_idle-txq_idle)
echo "txm_drop_mv = $&txm_drop_mv"
echo "txq_drop_mv = $&txq_drop_mv"

* TXP at the idle exit against its DC level from the settle run
let txm_settle_mv = 1e3*(txm_idle-$settle_m_line)
let txq_settle_mv = 1e3*(txq_idle-$settle_q_line)
echo "txm_settle_mv = $&txm_settle_mv"
echo "txq_settle_mv = $&txq_settle_mv"

* vbi and vbn at the idle exit against the end of the run
meas tran vbi_exit avg v(vbi) from=5900p to=6000p
meas tran vbn_exit avg v(vbn) from=5900p to=6000p
meas tran vbi_end  avg v(vbi) from=7350p to=7650p
meas tran vbn_end  avg v(vbn) from=7350p to=7650p
let vbi_error = 100*abs(vbi_exit-vbi_end)/vbi_end
let vbn_error = 100*abs(vbn_exit-vbn_end)/vbn_end
let bias_error_pct = vbi_error
if vbn_error > vbi_error
  let bias_error_pct = vbn_error
end
echo "bias_error_pct = $&bias_error_pct"
.endc
.end
