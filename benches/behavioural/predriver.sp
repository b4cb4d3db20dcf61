* -----------------------------------------------------------------------------
* predriver.sp  Behavioural two-stage CML predriver
* -----------------------------------------------------------------------------

.subckt predriver inp inn outp outn pd vbn vdd vss

* idle flag
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)

* first stage
Bst1   lim1  vss   V = tanh(3*v(inp,inn)/0.32)
Rst1   lim1  mid   {1k*rscale}
Cst1   mid   vss   {5.2f*cscale}    $ 4 ps

* second stage
Bst2   lim2  vss   V = tanh(3*v(mid))
Rst2   lim2  out   {1k*rscale}
Cst2   out   vss   {5.2f*cscale}    $ 4 ps

* CML levels, both sides high in idle
Boutp  outp  vss   V = v(vdd,vss) - 0.16*(1 - v(out))*(1 - v(idle))
Boutn  outn  vss   V = v(vdd,vss) - 0.16*(1 + v(out))*(1 - v(idle))

.ends predriver
