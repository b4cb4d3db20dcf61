* -----------------------------------------------------------------------------
* ser8to2.sp  Behavioural CMOS 8:2 serialiser tree
* -----------------------------------------------------------------------------

* master-slave flop on normalised levels, loads when open falls
.subckt ser8to2_flop d q open shut init vss
Bmst   vss   mst   I = 1m*((v(open) + v(init)*v(shut))*tanh(3*v(d))
+                          + (1 - v(init))*v(shut)*tanh(3*v(mst)) - v(mst))
Cmst   mst   vss   1f
Bslv   vss   q     I = 1m*((v(shut) + v(init)*v(open))*tanh(3*v(mst))
+                          + (1 - v(init))*v(open)*tanh(3*v(q)) - v(q))
Cslv   q     vss   1f
.ends ser8to2_flop

.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4p ck4n qap qan qbp qbn vdd vss

* clocks, 0 to 1
Bck2   ck2h  vss   V = 0.5 + 0.5*tanh((v(ck2,vss) - 0.5*v(vdd,vss))/0.03)
Bck2b  ck2l  vss   V = 1 - v(ck2h)
Bck4   ck4h  vss   V = 0.5 + 0.5*tanh(v(ck4p,ck4n)/0.06)

* Every flop passes its input at the operating point, so the tree starts from
* its inputs and never from the balanced point of a hold loop.
Binit  init  vss   V = time > 0 ? 0 : 1

* inputs, normalised
Bn0    n0    vss   V = tanh((v(d0,vss) - 0.5*v(vdd,vss))/0.05)
Bn1    n1    vss   V = tanh((v(d1,vss) - 0.5*v(vdd,vss))/0.05)
Bn2    n2    vss   V = tanh((v(d2,vss) - 0.5*v(vdd,vss))/0.05)
Bn3    n3    vss   V = tanh((v(d3,vss) - 0.5*v(vdd,vss))/0.05)
Bn4    n4    vss   V = tanh((v(d4,vss) - 0.5*v(vdd,vss))/0.05)
Bn5    n5    vss   V = tanh((v(d5,vss) - 0.5*v(vdd,vss))/0.05)
Bn6    n6    vss   V = tanh((v(d6,vss) - 0.5*v(vdd,vss))/0.05)
Bn7    n7    vss   V = tanh((v(d7,vss) - 0.5*v(vdd,vss))/0.05)

* first rank, on the falling CK2 edge, mid-way through the logic's bit
Xf0    n0    f0    ck2h  ck2l  init  vss   ser8to2_flop
Xf1    n1    f1    ck2h  ck2l  init  vss   ser8to2_flop
Xf2    n2    f2    ck2h  ck2l  init  vss   ser8to2_flop
Xf3    n3    f3    ck2h  ck2l  init  vss   ser8to2_flop
Xf4    n4    f4    ck2h  ck2l  init  vss   ser8to2_flop
Xf5    n5    f5    ck2h  ck2l  init  vss   ser8to2_flop
Xf6    n6    f6    ck2h  ck2l  init  vss   ser8to2_flop
Xf7    n7    f7    ck2h  ck2l  init  vss   ser8to2_flop

* second rank, on the rising CK2 edge
Xr0    f0    r0    ck2l  ck2h  init  vss   ser8to2_flop
Xr1    f1    r1    ck2l  ck2h  init  vss   ser8to2_flop
Xr2    f2    r2    ck2l  ck2h  init  vss   ser8to2_flop
Xr3    f3    r3    ck2l  ck2h  init  vss   ser8to2_flop
Xr4    f4    r4    ck2l  ck2h  init  vss   ser8to2_flop
Xr5    f5    r5    ck2l  ck2h  init  vss   ser8to2_flop
Xr6    f6    r6    ck2l  ck2h  init  vss   ser8to2_flop
Xr7    f7    r7    ck2l  ck2h  init  vss   ser8to2_flop

* The last bit of each lane leaves after the next rising CK2 edge, so d6 and
* d7 take a third rank on the falling edge.
Xt6    r6    t6    ck2h  ck2l  init  vss   ser8to2_flop
Xt7    r7    t7    ck2h  ck2l  init  vss   ser8to2_flop

* 4:1 select by CK2 and CK4, d0 first
Bsa    lqa   vss   V = tanh(3*(v(ck2h)*(1 - v(ck4h))*v(r0) + v(ck2l)*v(ck4h)*v(r2)
+                            + v(ck2l)*(1 - v(ck4h))*v(r4) + v(ck2h)*v(ck4h)*v(t6)))
Rsa    lqa   qa    {1k*rscale}
Csa    qa    vss   {8f*cscale}
Bsb    lqb   vss   V = tanh(3*(v(ck2h)*(1 - v(ck4h))*v(r1) + v(ck2l)*v(ck4h)*v(r3)
+                            + v(ck2l)*(1 - v(ck4h))*v(r5) + v(ck2h)*v(ck4h)*v(t7)))
Rsb    lqb   qb    {1k*rscale}
Csb    qb    vss   {8f*cscale}

* CMOS outputs
Bqap   qap   vss   V = 0.5*v(vdd,vss)*(1 + v(qa))
Bqan   qan   vss   V = 0.5*v(vdd,vss)*(1 - v(qa))
Bqbp   qbp   vss   V = 0.5*v(vdd,vss)*(1 + v(qb))
Bqbn   qbn   vss   V = 0.5*v(vdd,vss)*(1 - v(qb))

.ends ser8to2
