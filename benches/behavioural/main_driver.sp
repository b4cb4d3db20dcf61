* -----------------------------------------------------------------------------
* main_driver.sp  Behavioural 8 mA back-terminated output driver
* -----------------------------------------------------------------------------

.subckt main_driver inp inn txp txn vbi vdd vss

* steering, +1 sinks the whole tail from txp
Bsw    lim   vss   V = tanh(3*v(inp,inn)/0.32)
Rsw    lim   steer {1k*rscale}
Csw    steer vss   {5.2f*cscale}    $ 4 ps

* 8 mA tail, split equally when the predriver idles
Btxp   txp   vss   I = 4m*(1 + v(steer))*tanh(max(v(txp,vss), 0)/0.03)
Btxn   txn   vss   I = 4m*(1 - v(steer))*tanh(max(v(txn,vss), 0)/0.03)

* back-termination
Rtxp   vdd   txp   {50*rscale}
Rtxn   vdd   txn   {50*rscale}

.ends main_driver
