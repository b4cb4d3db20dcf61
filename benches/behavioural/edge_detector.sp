* -----------------------------------------------------------------------------
* edge_detector.sp  Behavioural divider clocked by the data
* -----------------------------------------------------------------------------

.subckt edge_detector inp inn qp qn pd vbn vdd vss

* idle flag and clock, both 0 to 1
Bidle  idle  vss   V = 0.5 + 0.5*tanh((v(pd,vss) - 0.5*v(vdd,vss))/0.02)
Bclk   clk   vss   V = 0.5 + 0.5*tanh(6*v(inp,inn)/0.32)

* Idle and the operating point reset the divider to the state it holds with
* the clock low, so it starts from a defined state and never from the
* balanced point of its loop.
Breset reset vss   V = time > 0 ? v(idle) : 1

Bmst   vss   mst   I = 1m*((1 - v(reset))*((1 - v(clk))*tanh(-3*v(slv)) + v(clk)*tanh(3*v(mst)))
+                          - v(reset) - v(mst))
Cmst   mst   vss   1f
Bslv   vss   slv   I = 1m*((1 - v(reset))*(v(clk)*tanh(3*v(mst)) + (1 - v(clk))*tanh(3*v(slv)))
+                          + v(reset) - v(slv))
Cslv   slv   vss   1f

* output stages
Bst1   lim1  vss   V = tanh(3*v(slv))
Rst1   lim1  mid   {1k*rscale}
Cst1   mid   vss   {4.7f*cscale}
Bst2   lim2  vss   V = tanh(3*v(mid))
Rst2   lim2  out   {1k*rscale}
Cst2   out   vss   {5.2f*cscale}

* CML levels, both sides high in idle
Bqp    qp    vss   V = v(vdd,vss) - 0.16*(1 - v(out))*(1 - v(idle))
Bqn    qn    vss   V = v(vdd,vss) - 0.16*(1 + v(out))*(1 - v(idle))

.ends edge_detector
