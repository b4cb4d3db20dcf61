Main path from D to TXP, 16 Gb/s pattern

* -----------------------------------------------------------------------------
* main_path.sp  Main path delay, TXP edges and tail headroom
* -----------------------------------------------------------------------------

* supplies
Vdd   vdd   0     {vdd}

* The run starts in idle, so the coupling capacitor takes the charge it holds
* in the lane, and leaves idle before the first data edge.
Vpd   pd    0     pwl(0 {vdd} 150p {vdd} 170p 0)

* bias from IREF
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* data at CML levels, 50 ohm and 15 ps edges
Vsp   srcp  0     pwl(0 {vdd-0.32} 525p {vdd-0.32} 550p {vdd} 587.5p {vdd} 612.5p {vdd-0.32} 1025p {vdd-0.32} 1050p {vdd} 1462.5p {vdd} 1487.5p {vdd-0.32} 1525p {vdd-0.32} 1550p {vdd} 1962.5p {vdd} 1987.5p {vdd-0.32} 2025p {vdd-0.32} 2050p {vdd} 2087.5p {vdd} 2112.5p {vdd-0.32} 2150p {vdd-0.32} 2175p {vdd} 2275p {vdd} 2300p {vdd-0.32} 2400p {vdd-0.32} 2425p {vdd} 2525p {vdd} 2550p {vdd-0.32} 3087.5p {vdd-0.32} 3112.5p {vdd} 3525p {vdd} 3550p {vdd-0.32} 3962.5p {vdd-0.32} 3987.5p {vdd} 4025p {vdd} 4050p {vdd-0.32} 4087.5p {vdd-0.32} 4112.5p {vdd} 4150p {vdd} 4175p {vdd-0.32} 4212.5p {vdd-0.32} 4237.5p {vdd} 4275p {vdd} 4300p {vdd-0.32})
Vsn   srcn  0     pwl(0 {vdd} 525p {vdd} 550p {vdd-0.32} 587.5p {vdd-0.32} 612.5p {vdd} 1025p {vdd} 1050p {vdd-0.32} 1462.5p {vdd-0.32} 1487.5p {vdd} 1525p {vdd} 1550p {vdd-0.32} 1962.5p {vdd-0.32} 1987.5p {vdd} 2025p {vdd} 2050p {vdd-0.32} 2087.5p {vdd-0.32} 2112.5p {vdd} 2150p {vdd} 2175p {vdd-0.32} 2275p {vdd-0.32} 2300p {vdd} 2400p {vdd} 2425p {vdd-0.32} 2525p {vdd-0.32} 2550p {vdd} 3087.5p {vdd} 3112.5p {vdd-0.32} 3525p {vdd-0.32} 3550p {vdd} 3962.5p {vdd} 3987.5p {vdd-0.32} 4025p {vdd-0.32} 4050p {vdd} 4087.5p {vdd} 4112.5p {vdd-0.32} 4150p {vdd-0.32} 4175p {vdd} 4212.5p {vdd} 4237.5p {vdd-0.32} 4275p {vdd-0.32} 4300p {vdd})
Rsp   srcp  ip    50
Rsn   srcn  in    50

* shaping stage makes D
Xshape ip   in    dp    dn    pd    vbn   vdd   0     main_replica

* D also clocks both edge detectors
Xred   dp   dn    rep   ren   pd    vbn   vdd   0     edge_detector
Xfed   dn   dp    fep   fen   pd    vbn   vdd   0     edge_detector

* main path
Xrep   dp   dn    rp    rn    pd    vbn   vdd   0     main_replica
Xpre   rp   rn    xp    xn    pd    vbn   vdd   0     predriver
Xdrv   xp   xn    txp   txn   vbi   vdd   0     main_driver

* far end and bleed
.include $ROOT/farend/farend.sp
Xfar  txp   pmw   rxp   rxn   0     farend
Xfdm  txn   0     farend_dummy
Xbl   txp   vbi   vdd   0     bleed

* From 3 ns on, a 2.5 mA sink follows every rising edge of D at TXP, as the
* largest PG1r pulse would, to find the tail's least headroom. It spans the
* TXP edge at every corner, so it is wider than a real pulse.
Ipls  txp   0     pwl(0 0 3160p 0 3175p 2.5m 3260p 2.5m 3275p 0 4035p 0 4050p 2.5m 4135p 2.5m 4150p 0 4160p 0 4175p 2.5m 4260p 2.5m 4275p 0 4285p 0 4300p 2.5m 4385p 2.5m 4400p 0)

.control
tran 0.5p 4500p

* settled TXP levels
let d_diff = v(dp)-v(dn)
meas tran txp_high avg v(txp) from=960p  to=1030p
meas tran txp_low  avg v(txp) from=1400p to=1470p
let txp_mid = 0.5*(txp_high+txp_low)
let txp_20 = txp_low+0.2*(txp_high-txp_low)
let txp_80 = txp_low+0.8*(txp_high-txp_low)

* delay from D to TXP after seven equal bits
meas tran delay_rise trig d_diff val=0 td=1000p rise=1 targ v(txp) val=$&txp_mid td=1000p fall=1
meas tran delay_fall trig d_diff val=0 td=1450p fall=1 targ v(txp) val=$&txp_mid td=1450p rise=1

* TXP edges, 20-80
meas tran edge_fall trig v(txp) val=$&txp_80 td=1000p fall=1 targ v(txp) val=$&txp_20 td=1000p fall=1
meas tran edge_rise trig v(txp) val=$&txp_20 td=1450p rise=1 targ v(txp) val=$&txp_80 td=1450p rise=1

* tail headroom over the whole run
meas tran tail_min min v(xdrv.tail) from=300p to=4500p
let cml_min = 1
foreach tail xrep.t1 xrep.t2 xrep.t3 xrep.t4 xrep.t5 xpre.t1 xpre.t2
  meas tran this_min min v($tail) from=300p to=4500p
  if this_min < cml_min
    let cml_min = this_min
  end
end
meas tran txp_min  min v(txp)       from=300p to=4500p
let pair_vds = v(txp)-v(xdrv.tail)
meas tran pair_min min pair_vds     from=300p to=4500p

let main_delay_rise_ps = 1e12*delay_rise
let main_delay_fall_ps = 1e12*delay_fall
let main_delay_ps = 0.5e12*(delay_rise+delay_fall)
let txp_fall_ps = 1e12*edge_fall
let txp_rise_ps = 1e12*edge_rise
let txp_swing_mv = 1e3*(txp_high-txp_low)
let txp_min_mv = 1e3*txp_min
let tail_vds_min_mv = 1e3*tail_min
let pair_vds_min_mv = 1e3*pair_min
let cml_tail_vds_min_mv = 1e3*cml_min
echo "main_delay_ps = $&main_delay_ps"
echo "main_delay_rise_ps = $&main_delay_rise_ps"
echo "main_delay_fall_ps = $&main_delay_fall_ps"
echo "txp_rise_ps = $&txp_rise_ps"
echo "txp_fall_ps = $&txp_fall_ps"
echo "txp_swing_mv = $&txp_swing_mv"
echo "txp_min_mv = $&txp_min_mv"
echo "tail_vds_min_mv = $&tail_vds_min_mv"
echo "pair_vds_min_mv = $&pair_vds_min_mv"
echo "cml_tail_vds_min_mv = $&cml_tail_vds_min_mv"

* TXP's mean below VDD, from the idle level the coupling capacitor holds
meas tran txp_idle avg v(txp) from=50p to=150p
meas tran vdd_idle avg v(vdd) from=50p to=150p
let txp_drop_mv = 1e3*(vdd_idle-txp_idle)
echo "txp_drop_mv = $&txp_drop_mv"
.endc
.end
