* -----------------------------------------------------------------------------
* delayer.sp  Behavioural three-buffer delayer with 4:1 select
* -----------------------------------------------------------------------------

.subckt delayer inp inn outp outn sel1 sel0 pd vbn vdd vss

* idle flag and select bits, 0 to 1
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)
Bs1    s1    vss   V = 0.5 + 0.5*tanh((v(sel1,vss) - 0.5*v(vdd,vss))/0.02)
Bs0    s0    vss   V = 0.5 + 0.5*tanh((v(sel0,vss) - 0.5*v(vdd,vss))/0.02)

* tap 0
Btap0  tap0  vss   V = tanh(3*v(inp,inn)/0.32)

* three buffers, 10 ps each
Bb1    l1    vss   V = tanh(3*v(tap0))
Rb1    l1    tap1  {1k*rscale}
Cb1    tap1  vss   {12.9f*cscale}
Bb2    l2    vss   V = tanh(3*v(tap1))
Rb2    l2    tap2  {1k*rscale}
Cb2    tap2  vss   {12.9f*cscale}
Bb3    l3    vss   V = tanh(3*v(tap2))
Rb3    l3    tap3  {1k*rscale}
Cb3    tap3  vss   {12.9f*cscale}

* 4:1 selector
Bsel   lsel  vss   V = tanh(3*((1 - v(s1))*(1 - v(s0))*v(tap0) + (1 - v(s1))*v(s0)*v(tap1)
+                            + v(s1)*(1 - v(s0))*v(tap2) + v(s1)*v(s0)*v(tap3)))
Rsel   lsel  out   {1k*rscale}
Csel   out   vss   {8.5f*cscale}    $ 6 ps

* CML levels, both sides high in idle
Boutp  outp  vss   V = v(vdd,vss) - 0.16*(1 - v(out))*(1 - v(idle))
Boutn  outn  vss   V = v(vdd,vss) - 0.16*(1 + v(out))*(1 - v(idle))

.ends delayer
