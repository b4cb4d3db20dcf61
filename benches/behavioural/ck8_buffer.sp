* -----------------------------------------------------------------------------
* ck8_buffer.sp  Behavioural CML clock buffer
* -----------------------------------------------------------------------------

.subckt ck8_buffer inp inn outp outn pd vbn vdd vss

* idle flag
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)

* limiting stage
Blim   lim   vss   V = tanh(3*v(inp,inn)/0.32)
Rlim   lim   out   {1k*rscale}
Cout   out   vss   {5.2f*cscale}    $ 4 ps

* CML levels, both sides high in idle
Boutp  outp  vss   V = v(vdd,vss) - 0.16*(1 - v(out))*(1 - v(idle))
Boutn  outn  vss   V = v(vdd,vss) - 0.16*(1 + v(out))*(1 - v(idle))

.ends ck8_buffer
