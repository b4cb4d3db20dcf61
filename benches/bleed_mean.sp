TXP mean level held by the bleed, idle and a balanced pattern

* -----------------------------------------------------------------------------
* bleed_mean.sp  TXP mean level with driver, bleed and far end
* -----------------------------------------------------------------------------

.include $ROOT/farend/farend.sp

* supplies
Vdd   vdd   0     {vdd}
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* driver inputs, balanced idle to 1 ns, then 1100 at 16 Gb/s, 50 ohm and 15 ps edges
Vsp   srcp  0     pwl(0 {vdd-0.16} 1000p {vdd-0.16} 1015p {vdd} 1125p {vdd} 1140p {vdd-0.32} 1250p {vdd-0.32} 1265p {vdd} 1375p {vdd} 1390p {vdd-0.32} 1500p {vdd-0.32} 1515p {vdd} 1625p {vdd} 1640p {vdd-0.32} 1750p {vdd-0.32} 1765p {vdd} 1875p {vdd} 1890p {vdd-0.32} 2000p {vdd-0.32} 2015p {vdd} 2125p {vdd} 2140p {vdd-0.32} 2250p {vdd-0.32} 2265p {vdd} 2375p {vdd} 2390p {vdd-0.32} 2500p {vdd-0.32} 2515p {vdd} 2625p {vdd} 2640p {vdd-0.32} 2750p {vdd-0.32} 2765p {vdd} 2875p {vdd} 2890p {vdd-0.32} 3000p {vdd-0.32} 3015p {vdd})
Vsn   srcn  0     pwl(0 {vdd-0.16} 1000p {vdd-0.16} 1015p {vdd-0.32} 1125p {vdd-0.32} 1140p {vdd} 1250p {vdd} 1265p {vdd-0.32} 1375p {vdd-0.32} 1390p {vdd} 1500p {vdd} 1515p {vdd-0.32} 1625p {vdd-0.32} 1640p {vdd} 1750p {vdd} 1765p {vdd-0.32} 1875p {vdd-0.32} 1890p {vdd} 2000p {vdd} 2015p {vdd-0.32} 2125p {vdd-0.32} 2140p {vdd} 2250p {vdd} 2265p {vdd-0.32} 2375p {vdd-0.32} 2390p {vdd} 2500p {vdd} 2515p {vdd-0.32} 2625p {vdd-0.32} 2640p {vdd} 2750p {vdd} 2765p {vdd-0.32} 2875p {vdd-0.32} 2890p {vdd} 3000p {vdd} 3015p {vdd-0.32})
Rsp   srcp  xp    50
Rsn   srcn  xn    50

* driver, bleed and far end
Xdrv  xp    xn    txp   txn   vbi   vdd   0     main_driver
Vsnk  txp   txps  0
Xdut  txps  vbi   vdd   0     bleed
Xfar  txp   pmw   rxp   rxn   0     farend
Xdum  txn   0     farend_dummy

.tran 1p 3100p

* mean drop below VDD, idle and over the last six pattern periods
.meas tran idle     avg v(txp)      from=500p  to=1000p
.meas tran mission  avg v(txp)      from=1515p to=3015p
.meas tran sink     avg i(Vsnk)     from=500p  to=1000p
.meas tran txp_idle_drop_mv    param='1000*(vdd-idle)'
.meas tran txp_mean_drop_mv    param='1000*(vdd-mission)'
.meas tran bleed_ma            param='1000*sink'
.end
