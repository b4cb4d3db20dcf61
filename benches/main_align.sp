Main edge against PG1 pulse start at TXP, 16 Gb/s pattern

* -----------------------------------------------------------------------------
* main_align.sp  Main edge to PG1 pulse start skew at TXP
* -----------------------------------------------------------------------------

* far end
.include $ROOT/farend/farend.sp

* supplies
Vdd   vdd   0     {vdd}

* The run starts in idle, so the coupling capacitors take the charge they hold
* in the lane, and leaves idle before the first data edge.
Vpd   pd    0     pwl(0 {vdd} 150p {vdd} 170p 0)

* bias from IREF
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* static codes through 1 kohm
Vlo   lo    0     0
Vhi   hi    0     {vdd}
Rta1  lo    ta1   1k
Rta0  lo    ta0   1k
Rtb1  hi    tb1   1k
Rtb0  hi    tb0   1k
Rh3   hi    h3    1k
Rh2   hi    h2    1k
Rh1   hi    h1    1k
Rh0   hi    h0    1k

* data at CML levels, 50 ohm and 15 ps edges
Vsp   srcp  0     pwl(0 {vdd-0.32} 525p {vdd-0.32} 550p {vdd} 587.5p {vdd} 612.5p {vdd-0.32} 1025p {vdd-0.32} 1050p {vdd} 1462.5p {vdd} 1487.5p {vdd-0.32} 1525p {vdd-0.32} 1550p {vdd} 1962.5p {vdd} 1987.5p {vdd-0.32} 2025p {vdd-0.32} 2050p {vdd} 2087.5p {vdd} 2112.5p {vdd-0.32} 2150p {vdd-0.32} 2175p {vdd} 2275p {vdd} 2300p {vdd-0.32} 2400p {vdd-0.32} 2425p {vdd} 2525p {vdd} 2550p {vdd-0.32})
Vsn   srcn  0     pwl(0 {vdd} 525p {vdd} 550p {vdd-0.32} 587.5p {vdd-0.32} 612.5p {vdd} 1025p {vdd} 1050p {vdd-0.32} 1462.5p {vdd-0.32} 1487.5p {vdd} 1525p {vdd} 1550p {vdd-0.32} 1962.5p {vdd-0.32} 1987.5p {vdd} 2025p {vdd} 2050p {vdd-0.32} 2087.5p {vdd-0.32} 2112.5p {vdd} 2150p {vdd} 2175p {vdd-0.32} 2275p {vdd-0.32} 2300p {vdd} 2400p {vdd} 2425p {vdd-0.32} 2525p {vdd-0.32} 2550p {vdd})
Rsp   srcp  ip    50
Rsn   srcn  in    50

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

* The idle operating point fails to converge at ff_cold without a shunt on
* every node, because nets of the idle pulse switches float. Gear
* integration is used because trapezoidal steps collapse at the idle exit
* at ss_cold.
.options rshunt=1e9 method=gear

.control

* A 1 ps maximum step halves the CPU time of a 0.5 ps one and moved the
* offsets by under 0.05 ps at ss_cold.
tran 0.5p 1800p 0 1p
let d_diff = v(dp)-v(dn)

* main edge at TXP, mid-level of the settled swing
meas tran txm_high avg v(txm) from=960p  to=1030p
meas tran txm_low  avg v(txm) from=1400p to=1470p
let txm_mid = 0.5*(txm_high+txm_low)
meas tran main_r when v(txm)=$&txm_mid td=1000p fall=1
meas tran main_f when v(txm)=$&txm_mid td=1450p rise=1

* PG1r start, half height of its dip below the idle level
meas tran base_r avg v(txq) from=960p  to=1030p
meas tran dip_r  min v(txq) from=1040p to=1350p
let half_r = 0.5*(base_r+dip_r)
meas tran pulse_r when v(txq)=$&half_r td=1000p fall=1

* PG1f start, half height of its rise above the idle level
meas tran base_f avg v(txq) from=1400p to=1470p
meas tran peak_f max v(txq) from=1480p to=1750p
let half_f = 0.5*(base_f+peak_f)
meas tran pulse_f when v(txq)=$&half_f td=1450p rise=1

* D edges
meas tran d_r when d_diff=0 td=1000p rise=1
meas tran d_f when d_diff=0 td=1450p fall=1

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

* TXP's mean below VDD on both copies, from the idle level the coupling
* capacitors hold
meas tran txm_idle avg v(txm) from=50p to=150p
meas tran txq_idle avg v(txq) from=50p to=150p
meas tran vdd_idle avg v(vdd) from=50p to=150p
let txm_drop_mv = 1e3*(vdd_idle-txm_idle)
let txq_drop_mv = 1e3*(vdd_idle-txq_idle)
echo "txm_drop_mv = $&txm_drop_mv"
echo "txq_drop_mv = $&txq_drop_mv"
.endc
.end
