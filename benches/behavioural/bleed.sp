* -----------------------------------------------------------------------------
* bleed.sp  Behavioural DC sink holding the mean of TXP
* -----------------------------------------------------------------------------

.subckt bleed txp vbi vdd vss

* The sink is an integrator on the error of TXP against VDD - 0.28 V. Its loop
* time constant is about 50 ns, so it sets the DC point and ignores the data.
Berr   vss   level I = 0.4m*(v(txp,vss) - v(vdd,vss) + 0.28)
Cint   level vss   1p

* sink, 1 mA per volt of level
Bsink  txp   vss   I = 1m*v(level,vss)

.ends bleed
