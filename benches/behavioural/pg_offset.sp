* -----------------------------------------------------------------------------
* pg_offset.sp  Behavioural PG2 coarse offset, eight steps
* -----------------------------------------------------------------------------

* one 25 ps step on a normalised single-ended signal
.subckt pg_offset_step in out vss
B1     l1    vss   V = tanh(3*v(in))
R1     l1    mid   {1k*rscale}
C1     mid   vss   {16.1f*cscale}   $ 12.5 ps
B2     l2    vss   V = tanh(3*v(mid))
R2     l2    out   {1k*rscale}
C2     out   vss   {16.1f*cscale}
.ends pg_offset_step

.subckt pg_offset inp inn outp outn sel2 sel1 sel0 pd vbn vdd vss

* idle flag and select bits, 0 to 1
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)
Bs2    s2    vss   V = 0.5 + 0.5*tanh((v(sel2,vss) - 0.5*v(vdd,vss))/0.02)
Bs1    s1    vss   V = 0.5 + 0.5*tanh((v(sel1,vss) - 0.5*v(vdd,vss))/0.02)
Bs0    s0    vss   V = 0.5 + 0.5*tanh((v(sel0,vss) - 0.5*v(vdd,vss))/0.02)

* delay line
Btap0  tap0  vss   V = tanh(3*v(inp,inn)/0.32)
X1     tap0  tap1  vss   pg_offset_step
X2     tap1  tap2  vss   pg_offset_step
X3     tap2  tap3  vss   pg_offset_step
X4     tap3  tap4  vss   pg_offset_step
X5     tap4  tap5  vss   pg_offset_step
X6     tap5  tap6  vss   pg_offset_step
X7     tap6  tap7  vss   pg_offset_step

* 8:1 selector
Bsel   lsel  vss   V = tanh(3*(
+          (1 - v(s2))*(1 - v(s1))*(1 - v(s0))*v(tap0) + (1 - v(s2))*(1 - v(s1))*v(s0)*v(tap1)
+        + (1 - v(s2))*v(s1)*(1 - v(s0))*v(tap2)       + (1 - v(s2))*v(s1)*v(s0)*v(tap3)
+        + v(s2)*(1 - v(s1))*(1 - v(s0))*v(tap4)       + v(s2)*(1 - v(s1))*v(s0)*v(tap5)
+        + v(s2)*v(s1)*(1 - v(s0))*v(tap6)             + v(s2)*v(s1)*v(s0)*v(tap7)))
Rsel   lsel  out   {1k*rscale}
Csel   out   vss   {11.3f*cscale}   $ 8 ps

* CML levels, both sides high in idle
Boutp  outp  vss   V = v(vdd,vss) - 0.16*(1 - v(out))*(1 - v(idle))
Boutn  outn  vss   V = v(vdd,vss) - 0.16*(1 + v(out))*(1 - v(idle))

.ends pg_offset
