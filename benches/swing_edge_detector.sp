Edge detector latch swing

* -----------------------------------------------------------------------------
* swing_edge_detector.sp  Settled swing of both latches of RED and FED
* -----------------------------------------------------------------------------

* supplies, bias and idle control
Vdd   vdd   0     {vdd}
Vpd   pd    0     0
Iref  vdd   iref  50u

* A 1e12 ohm shunt on every node lets the operating point converge at ss,
* 0 C and 0.735 V, where Newton loses the ideal IREF source into the bias diodes.
.option rshunt=1e12
Xbias iref  vbn   vbi   vdd   0     bias

* data at CML levels, 50 ohm and 15 ps edges, rising every 1 ns
Vsp   sp    0     pulse({vdd-0.32} {vdd} 300p 15p 15p 485p 1n)
Vsn   sn    0     pulse({vdd} {vdd-0.32} 300p 15p 15p 485p 1n)
Rsp   sp    ip    50
Rsn   sn    in    50

* driver stage as the mux output
Rdp   vdd   dn    {640*rscale}
Rdn   vdd   dp    {640*rscale}
Nda   dn    ip    dt    0     nmos_slvt  l=20n  nfin=60
Ndb   dp    in    dt    0     nmos_slvt  l=20n  nfin=60
Ndt   dt    vbn   0     0     nmos_lvt   l=20n  nfin=40

* rising and falling edge detectors
Xred  dp    dn    rqp   rqn   pd    vbn   vdd   0     edge_detector
Xfed  dn    dp    fqp   fqn   pd    vbn   vdd   0     edge_detector

* next stages, delayer A and the PG2 offset stage as one 40-fin pair
Rl1p  vdd   l1n   {1280*rscale}
Rl1n  vdd   l1p   {1280*rscale}
Nl1a  l1n   rqp   t1    0     nmos_lvt   l=20n  nfin=40
Nl1b  l1p   rqn   t1    0     nmos_lvt   l=20n  nfin=40
Nl1t  t1    vbn   0     0     nmos_lvt   l=20n  nfin=40
Rl2p  vdd   l2n   {1280*rscale}
Rl2n  vdd   l2p   {1280*rscale}
Nl2a  l2n   fqp   t2    0     nmos_lvt   l=20n  nfin=40
Nl2b  l2p   fqn   t2    0     nmos_lvt   l=20n  nfin=40
Nl2t  t2    vbn   0     0     nmos_lvt   l=20n  nfin=40

.tran 0.5p 3.8n 0 0.5p

* Outputs change after rising data edges and masters after falling ones, so
* each pair of windows holds one settled level of each state.
.meas tran rqp1  avg v(rqp)      from=1.90n to=2.25n
.meas tran rqp2  avg v(rqp)      from=2.90n to=3.25n
.meas tran rqn1  avg v(rqn)      from=1.90n to=2.25n
.meas tran rqn2  avg v(rqn)      from=2.90n to=3.25n
.meas tran rmp1  avg v(xred.mp)  from=2.45n to=2.75n
.meas tran rmp2  avg v(xred.mp)  from=3.45n to=3.75n
.meas tran rmn1  avg v(xred.mn)  from=2.45n to=2.75n
.meas tran rmn2  avg v(xred.mn)  from=3.45n to=3.75n
.meas tran fqp1  avg v(fqp)      from=2.45n to=2.75n
.meas tran fqp2  avg v(fqp)      from=3.45n to=3.75n
.meas tran fqn1  avg v(fqn)      from=2.45n to=2.75n
.meas tran fqn2  avg v(fqn)      from=3.45n to=3.75n
.meas tran fmp1  avg v(xfed.mp)  from=1.90n to=2.25n
.meas tran fmp2  avg v(xfed.mp)  from=2.90n to=3.25n
.meas tran fmn1  avg v(xfed.mn)  from=1.90n to=2.25n
.meas tran fmn2  avg v(xfed.mn)  from=2.90n to=3.25n

* least single-ended swing, printed in mV
.meas tran red_mv   param='1000*min(min(abs(rqp1-rqp2),abs(rqn1-rqn2)),min(abs(rmp1-rmp2),abs(rmn1-rmn2)))'
.meas tran fed_mv   param='1000*min(min(abs(fqp1-fqp2),abs(fqn1-fqn2)),min(abs(fmp1-fmp2),abs(fmn1-fmn2)))'
.meas tran swing_mv param='min(red_mv,fed_mv)'

* low level against the supply, the headroom the next stage sees
.meas tran low_level_mv param='1000*(vdd-min(min(rqp1,rqp2),min(fqp1,fqp2)))'
.end
