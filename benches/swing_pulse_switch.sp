Pulse switch XOR swing

* -----------------------------------------------------------------------------
* swing_pulse_switch.sp  Settled swing of the XOR and the switch driver
* -----------------------------------------------------------------------------

* supplies, bias, and idle until 1 ns, CMOS level through 1 kohm
Vdd   vdd   0     {vdd}
Vsup  vdd   sup   0
Vdmp  vdd   dmp   0
Vpd   pds   0     pwl(0 {vdd} 1n {vdd} 1.02n 0)
Rpd   pds   pd    1k
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* full-scale code through 1 kohm
Vhi   hi    0     {vdd}
Rc3   hi    c3    1k
Rc2   hi    c2    1k
Rc1   hi    c1    1k
Rc0   hi    c0    1k

* a and b at CML levels, 50 ohm and 15 ps edges, b 250 ps behind a
Vsap  sap   0     pulse({vdd-0.32} {vdd} 300p 15p 15p 485p 1n)
Vsan  san   0     pulse({vdd} {vdd-0.32} 300p 15p 15p 485p 1n)
Vsbp  sbp   0     pulse({vdd-0.32} {vdd} 550p 15p 15p 485p 1n)
Vsbn  sbn   0     pulse({vdd} {vdd-0.32} 550p 15p 15p 485p 1n)
Rsap  sap   iap   50
Rsan  san   ian   50
Rsbp  sbp   ibp   50
Rsbn  sbn   ibn   50

* output stages as the delayer's selector
Rap   vdd   an    {1280*rscale}
Ran   vdd   ap    {1280*rscale}
Cap   ap    0     {7.6f*cscale}
Can   an    0     {7.6f*cscale}
Naa   an    iap   ta    0     nmos_lvt   l=20n  nfin=20
Nab   ap    ian   ta    0     nmos_lvt   l=20n  nfin=20
Nat   ta    vbn   0     0     nmos_lvt   l=20n  nfin=20
Rbp   vdd   bn    {1280*rscale}
Rbn   vdd   bp    {1280*rscale}
Cbp   bp    0     {7.6f*cscale}
Cbn   bn    0     {7.6f*cscale}
Nba   bn    ibp   tb    0     nmos_lvt   l=20n  nfin=20
Nbb   bp    ibn   tb    0     nmos_lvt   l=20n  nfin=20
Nbt   tb    vbn   0     0     nmos_lvt   l=20n  nfin=20

* device, out on TXP and dump at the supply
Xdut  ap    an    bp    bn    c3    c2    c1    c0    out   dmp   pd    vbn   vbi   sup   0     pulse_switch
Vout  txp   out   0

* TXP at the bleed's mean, the driver balanced as in idle, and the far end as
* its pad and a matched line behind the coupling capacitor
Vxp   xs    0     {vdd-0.16}
Rxp   xs    xp    50
Rxn   xs    xn    50
Xdrv  xp    xn    txp   txn   vbi   vdd   0     main_driver
Xbld  txp   vbi   vdd   0     bleed
Cpp   txp   0     {150f*cscale}
Rlp   txp   lp    50
Ccp   lp    0     100n
Cpn   txn   0     {150f*cscale}
Rln   txn   ln    50
Ccn   ln    0     100n

.tran 0.5p 2.3n 0 0.5p

* The four windows hold, in turn, a high and b low, both high, a low and b
* high, and both low, so each XOR input moves the output once.
.meas tran xp1  avg v(xdut.xp)  from=1.40n to=1.53n
.meas tran xp2  avg v(xdut.xp)  from=1.65n to=1.78n
.meas tran xp3  avg v(xdut.xp)  from=1.90n to=2.03n
.meas tran xp4  avg v(xdut.xp)  from=2.15n to=2.28n
.meas tran xn1  avg v(xdut.xn)  from=1.40n to=1.53n
.meas tran xn2  avg v(xdut.xn)  from=1.65n to=1.78n
.meas tran xn3  avg v(xdut.xn)  from=1.90n to=2.03n
.meas tran xn4  avg v(xdut.xn)  from=2.15n to=2.28n
.meas tran yp1  avg v(xdut.yp)  from=1.40n to=1.53n
.meas tran yp2  avg v(xdut.yp)  from=1.65n to=1.78n
.meas tran yp3  avg v(xdut.yp)  from=1.90n to=2.03n
.meas tran yp4  avg v(xdut.yp)  from=2.15n to=2.28n
.meas tran yn1  avg v(xdut.yn)  from=1.40n to=1.53n
.meas tran yn2  avg v(xdut.yn)  from=1.65n to=1.78n
.meas tran yn3  avg v(xdut.yn)  from=1.90n to=2.03n
.meas tran yn4  avg v(xdut.yn)  from=2.15n to=2.28n

* least single-ended swing of the XOR and of the switch driver, in mV
.meas tran xor_a_mv    param='1000*min(xp1-xp2,xn2-xn1)'
.meas tran xor_b_mv    param='1000*min(xp3-xp2,xn2-xn3)'
.meas tran xor_ab_mv   param='1000*min(xp3-xp4,xn4-xn3)'
.meas tran driver_mv   param='1000*min(min(yp1-yp2,yn2-yn1),min(yp3-yp4,yn4-yn3))'
.meas tran swing_mv    param='min(min(xor_a_mv,xor_b_mv),min(xor_ab_mv,driver_mv))'

* In idle, with the full-scale code set, out must stay isolated from dump and
* the block must draw almost nothing. Swings above are taken 400 ps and more
* after pd falls.
.meas tran idle_out     avg i(vout)                     from=0.7n to=0.95n
.meas tran idle_block   avg par('i(vsup)+i(vdmp)+i(vout)')  from=0.7n to=0.95n
.meas tran idle_out_ua      param='idle_out*1e6'
.meas tran txp_idle   avg v(txp)   from=0.7n to=0.95n
.meas tran txp_idle_drop_mv param='1000*(vdd-txp_idle)'
.meas tran idle_current_ua  param='idle_block*1e6'
.end
