Pulse DACs waking on the shared vbi line

* -----------------------------------------------------------------------------
* pulse_switch_wake.sp  vbi and main tail as the pulse switches wake
* -----------------------------------------------------------------------------

.include $ROOT/farend/farend.sp

* supplies and bias
Vdd   vdd   0     {vdd}
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* idle until 0.5 ns, CMOS level through 1 kohm
Vpd   pds   0     pwl(0 {vdd} 500p {vdd} 520p 0)
Rpd   pds   pd    1k

* full-scale code through 1 kohm
Vhi   hi    0     {vdd}
Rc3   hi    c3    1k
Rc2   hi    c2    1k
Rc1   hi    c1    1k
Rc0   hi    c0    1k

* The driver holds a zero, so its whole tail flows in TXN's termination and
* the tail current is read from TXN alone.
Vxp   xps   0     {vdd-0.32}
Vxn   xns   0     {vdd}
Rxp   xps   xp    50
Rxn   xns   xn    50
Xdrv  xp    xn    txp   txn   vbi   vdd   0     main_driver
Xbld  txp   vbi   vdd   0     bleed
Xfar  txp   pmw   rxp   rxn   0     farend
Xdum  txn   0     farend_dummy

* a and b equal and static, as the delayers hold them before data arrives
Vah   ah    0     {vdd}
Val   al    0     {vdd-0.32}
Rap   ah    ap    50
Ran   al    an    50

* four pulse switches at full code, as in the slice
Xs1r  ap an ap an c3 c2 c1 c0 o1r vdd pd vbn vbi vdd 0  pulse_switch
Xs2r  ap an ap an c3 c2 c1 c0 o2r vdd pd vbn vbi vdd 0  pulse_switch
Xs1f  ap an ap an c3 c2 c1 c0 m1f vdd pd vbn vbi vdd 0  pulse_switch
Xs2f  ap an ap an c3 c2 c1 c0 m2f vdd pd vbn vbi vdd 0  pulse_switch
Vo1r  txp   o1r   0
Vo2r  txp   o2r   0
Xm1f  m1f   q1f   vbi   vdd   0     pmos_mirror
Xm2f  m2f   q2f   vbi   vdd   0     pmos_mirror
Vq1f  q1f   txp   0
Vq2f  q2f   txp   0

.tran 2p 6n 0 2p

* idle levels, the worst excursions after wake and the tail 5 ns later
.meas tran vbi_idle   avg v(vbi)                  from=300p to=500p
.meas tran vbi_low    min v(vbi)                  from=500p to=6n
.meas tran vbi_high   max v(vbi)                  from=500p to=6n
.meas tran vbi_late   avg v(vbi)                  from=5.4n to=5.6n
.meas tran tail_idle  avg par('vdd-v(txn)')       from=300p to=500p
.meas tran tail_low   min par('vdd-v(txn)')       from=500p to=6n
.meas tran tail_late  avg par('vdd-v(txn)')       from=5.4n to=5.6n
.meas tran tail_high  max par('vdd-v(txn)')       from=500p to=6n
.meas tran wake_vbi_dip_mv      param='1000*(vbi_idle-vbi_low)'
.meas tran wake_vbi_rise_mv     param='1000*(vbi_high-vbi_idle)'
.meas tran wake_tail_rise_pct   param='100*(tail_high-tail_idle)/tail_idle'
.meas tran wake_tail_dip_pct    param='100*(tail_idle-tail_low)/tail_idle'
.meas tran wake_tail_late_pct   param='100*(tail_idle-tail_late)/tail_idle'
.meas tran main_tail_ma         param='1000*tail_idle/(50*rscale)'

* Current into out in idle, from TXP for a rising switch and through the
* mirror into TXP for a falling one, each net of its level after wake.
.meas tran sink_idle    avg i(Vo1r)   from=300p to=500p
.meas tran source_idle  avg i(Vq1f)   from=300p to=500p
.meas tran source_awake avg i(Vq1f)   from=5n   to=6n
.meas tran idle_out_ua         param='1e6*sink_idle'
.meas tran idle_into_txp_ua    param='1e6*(source_idle-source_awake)'
.end
