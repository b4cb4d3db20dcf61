Bleed servo response to a supply step

* -----------------------------------------------------------------------------
* bleed_step.sp  Bleed servo settling after a 20 mV supply step
* -----------------------------------------------------------------------------

.include $ROOT/farend/farend.sp

* supply steps up 20 mV at 5 ns, driver balanced as in idle
Vdd   vdd   0     pwl(0 {vdd} 5n {vdd} 5.02n {vdd+0.02})
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias
Vxp   xp    0     {vdd-0.16}
Vxn   xn    0     {vdd-0.16}

* driver, bleed and far end
Xdrv  xp    xn    txp   txn   vbi   vdd   0     main_driver
Xdut  txp   vbi   vdd   0     bleed
Xfar  txp   pmw   rxp   rxn   0     farend
Xdum  txn   0     farend_dummy

.tran 1p 30n

* sink gate before and after, its overshoot and late movement
.meas tran vb0       avg v(xdut.vb) from=4n  to=5n
.meas tran vb1       avg v(xdut.vb) from=29n to=30n
.meas tran vb_peak   max v(xdut.vb) from=5n  to=30n
.meas tran vb_dip    min v(xdut.vb) from=5n  to=30n
.meas tran late_hi   max v(xdut.vb) from=10n to=30n
.meas tran late_lo   min v(xdut.vb) from=10n to=30n
.meas tran vb_move_mv        param='1000*(vb1-vb0)'
.meas tran vb_overshoot_mv   param='1000*max(vb_peak-max(vb0,vb1),min(vb0,vb1)-vb_dip)'
.meas tran vb_drift_5ns_mv   param='1000*(late_hi-late_lo)'
.end
