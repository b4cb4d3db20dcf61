* -----------------------------------------------------------------------------
* main_replica.sp  Behavioural main-path delay matched to PG1
* -----------------------------------------------------------------------------

.subckt main_replica inp inn outp outn pd vbn vdd vss

* idle flag
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)

* first stage
Bst1   lim1  vss   V = tanh(3*v(inp,inn)/0.32)
Rst1   lim1  mid   {1k*rscale}
Cst1   mid   vss   {6.3f*cscale}

* second stage
Bst2   lim2  vss   V = tanh(3*v(mid))
Rst2   lim2  out   {1k*rscale}
Cst2   out   vss   {6.3f*cscale}

* CML levels, both sides high in idle
Boutp  outp  vss   V = v(vdd,vss) - 0.16*(1 - v(out))*(1 - v(idle))
Boutn  outn  vss   V = v(vdd,vss) - 0.16*(1 + v(out))*(1 - v(idle))

.ends main_replica
