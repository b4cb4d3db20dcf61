* -----------------------------------------------------------------------------
* pmos_mirror.sp  Behavioural 1:1 mirror for the falling pulses
* -----------------------------------------------------------------------------

.subckt pmos_mirror in out vbi vdd vss

* diode side, about 0.31 V at 2.5 mA
Bdiode vdd   in    I = v(vdd,in)/200 + 40m*pow(max(v(vdd,in) - 0.15, 0), 2)

* mirrored current, 1 V per mA
Bcopy  copy  vss   V = 1k*(v(vdd,in)/200 + 40m*pow(max(v(vdd,in) - 0.15, 0), 2))
Rcopy  copy  slow  {1k*rscale}
Ccopy  slow  vss   {2.6f*cscale}    $ 2 ps

* output, sourced into TXP while the drain keeps 0.1 V
Bout   vdd   out   I = 1m*v(slow,vss)*tanh(max(v(vdd,out), 0)/0.04)

.ends pmos_mirror
