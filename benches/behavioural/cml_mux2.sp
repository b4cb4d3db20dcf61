* -----------------------------------------------------------------------------
* cml_mux2.sp  Behavioural CML retimer and half-rate 2:1 mux
* -----------------------------------------------------------------------------

.subckt cml_mux2 ap an bp bn ck8p ck8n dp dn pd vbn vdd vss

* idle flag and clock, both 0 to 1
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)
Bclk   clk   vss   V = 0.5 + 0.5*tanh(6*v(ck8p,ck8n)/0.3)

* Every latch passes at the operating point, so the retimer starts from its
* inputs and never from the balanced point of a hold loop.
Bhigh  high  vss   V = time > 0 ? v(clk) : 1
Blow   low   vss   V = time > 0 ? 1 - v(clk) : 1

* flip-flop on a, loads on the falling CK8 edge
Bam    vss   am    I = 1m*(v(high)*tanh(3*v(ap,an)/0.32) + (1 - v(high))*tanh(3*v(am)) - v(am))
Cam    am    vss   1f
Bas    vss   as    I = 1m*(v(low)*tanh(3*v(am)) + (1 - v(low))*tanh(3*v(as)) - v(as))
Cas    as    vss   1f

* flip-flop and half latch on b, so b moves on the rising edge
Bbm    vss   bm    I = 1m*(v(high)*tanh(3*v(bp,bn)/0.32) + (1 - v(high))*tanh(3*v(bm)) - v(bm))
Cbm    bm    vss   1f
Bbs    vss   bs    I = 1m*(v(low)*tanh(3*v(bm)) + (1 - v(low))*tanh(3*v(bs)) - v(bs))
Cbs    bs    vss   1f
Bbl    vss   bl    I = 1m*(v(high)*tanh(3*v(bs)) + (1 - v(high))*tanh(3*v(bl)) - v(bl))
Cbl    bl    vss   1f

* select, a while CK8 is high
Bsel   lsel  vss   V = tanh(3*(v(clk)*v(as) + (1 - v(clk))*v(bl)))
Rsel   lsel  m1    {1k*rscale}
Csel   m1    vss   {5.2f*cscale}

* output stages
Bst1   l1    vss   V = tanh(3*v(m1))
Rst1   l1    m2    {1k*rscale}
Cst1   m2    vss   {5.2f*cscale}
Bst2   l2    vss   V = tanh(3*v(m2))
Rst2   l2    out   {1k*rscale}
Cst2   out   vss   {5.2f*cscale}

* CML levels, both sides high in idle
Bdp    dp    vss   V = v(vdd,vss) - 0.16*(1 - v(out))*(1 - v(idle))
Bdn    dn    vss   V = v(vdd,vss) - 0.16*(1 + v(out))*(1 - v(idle))

.ends cml_mux2
