* -----------------------------------------------------------------------------
* pulse_switch.sp  Behavioural XOR current switch with 4-bit DAC
* -----------------------------------------------------------------------------

.subckt pulse_switch ap an bp bn code3 code2 code1 code0 out dump pd vbn vbi vdd vss

* idle flag
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)

* input stages
Bina   lima  vss   V = tanh(5*v(ap,an)/0.32)
Rina   lima  a     {1k*rscale}
Cina   a     vss   {5.2f*cscale}    $ 4 ps
Binb   limb  vss   V = tanh(5*v(bp,bn)/0.32)
Rinb   limb  b     {1k*rscale}
Cinb   b     vss   {5.2f*cscale}

* XOR, 1 while a and b differ
Bxor   xor   vss   V = 0.5 - 0.5*v(a)*v(b)
Rxor   xor   steer {1k*rscale}
Cxor   steer vss   {2.6f*cscale}    $ 2 ps

* DAC tail, 162.5 uA a step, off in idle
Bdac   tail  vss   V = 162.5m*(1 - v(idle))*(
+                      8*(0.5 + 0.5*tanh((v(code3,vss) - 0.5*v(vdd,vss))/0.02)) +
+                      4*(0.5 + 0.5*tanh((v(code2,vss) - 0.5*v(vdd,vss))/0.02)) +
+                      2*(0.5 + 0.5*tanh((v(code1,vss) - 0.5*v(vdd,vss))/0.02)) +
+                        (0.5 + 0.5*tanh((v(code0,vss) - 0.5*v(vdd,vss))/0.02)))

* current switch, tail in mA per volt
Bout   out   vss   I = 1m*v(tail,vss)*v(steer,vss)*tanh(max(v(out,vss), 0)/0.04)
Bdump  dump  vss   I = 1m*v(tail,vss)*(1 - v(steer,vss))*tanh(max(v(dump,vss), 0)/0.04)

.ends pulse_switch
