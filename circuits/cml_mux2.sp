* -----------------------------------------------------------------------------
* cml_mux2.sp  CML retimer and half-rate 2:1 select on CK8
* -----------------------------------------------------------------------------

* ---- latch with tail-less clock devices, tracks while ct is up -----------------
.subckt cml_mux2_latch dp dn qp qn ct ch vdd vss
Rp     vdd    qp     {2560*rscale}                      $ 10 fins at 12.5 uA/fin, 0.32 V
Rn     vdd    qn     {2560*rscale}

* track
Nta    qn     dp     st     vss    nmos_slvt  l=20n   nfin=15    $ 1.5x the clock device, as in the bias replica
Ntb    qp     dn     st     vss    nmos_slvt  l=20n   nfin=15
Nct    st     ct     vss    vss    nmos_lvt   l=20n   nfin=10

* hold
Nha    qn     qp     sh     vss    nmos_slvt  l=20n   nfin=15
Nhb    qp     qn     sh     vss    nmos_slvt  l=20n   nfin=15
Nch    sh     ch     vss    vss    nmos_lvt   l=20n   nfin=10

Cqp    qp     vss    {0.15f*wire}
Cqn    qn     vss    {0.15f*wire}
Cst    st     vss    {0.15f*wire}
Csh    sh     vss    {0.15f*wire}
.ends cml_mux2_latch

* ---- retimer and select --------------------------------------------------------
.subckt cml_mux2 ap an bp bn ck8p ck8n dp dn pd vbn vdd vss

* idle control
* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn   pdb    pd     vss    vss    nmos_lvt   l=20n   nfin=2
Npdp   pdb    pd     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nlpn   pdl    pdb    vss    vss    nmos_lvt   l=20n   nfin=2     $ local pd, 8 fins of idle switches
Nlpp   pdl    pdb    vdd    vdd    pmos_lvt   l=20n   nfin=2
Cpdl   pdl    vss    {0.15f*wire}
Cpdb   pdb    vss    {0.15f*wire}

* tail gate
Ntgn   vt     pdb    vbn    vss    nmos_lvt   l=20n   nfin=2     $ static gate, no current
Ntgp   vt     pdl    vbn    vdd    pmos_lvt   l=20n   nfin=2
Noff   vt     pdl    vss    vss    nmos_lvt   l=20n   nfin=2
Cvt    vt     vss    {0.15f*wire}

* The latches and the select have no tail, because tail, clock pair and data
* pair do not fit in 0.665 V. Their clock devices mirror cp and cn, which are fed
* from a vbn tail through devices held at the bias replica's drain voltages.

* clock steering
Nkt    sk     vt     vss    vss    nmos_lvt   l=20n   nfin=32    $ 0.4 mA, edges of a few ps on 90 fins
Nka    ka     ck8p   sk     vss    nmos_slvt  l=20n   nfin=48    $ 1.5x the tail, as in the replica
Nkb    kb     ck8n   sk     vss    nmos_slvt  l=20n   nfin=48
Npa    ka     ka     vdd    vdd    pmos_slvt  l=20n   nfin=128   $ 3 uA/fin, so ka stays above sk
Npb    kb     kb     vdd    vdd    pmos_slvt  l=20n   nfin=128
Nqa    cp     ka     vdd    vdd    pmos_slvt  l=20n   nfin=128   $ 1:1 copy into the phase diode
Nqb    cn     kb     vdd    vdd    pmos_slvt  l=20n   nfin=128

* clock phase references, diodes with the drain voltage of a clock device
Nda    xa     cp     vss    vss    nmos_lvt   l=20n   nfin=29    $ 29 for 32 holds 0.3 V at ss with R and C -15 %
Nca    cp     vdd    xa     vss    nmos_slvt  l=20n   nfin=48    $ a pair device at VDD sets xa
Ndb    xb     cn     vss    vss    nmos_lvt   l=20n   nfin=29
Ncb    cn     vdd    xb     vss    nmos_slvt  l=20n   nfin=48
Nza    cp     pdl    vss    vss    nmos_lvt   l=20n   nfin=2     $ idle pull-down
Nzb    cn     pdl    vss    vss    nmos_lvt   l=20n   nfin=2
Csk    sk     vss    {0.15f*wire}
Cka    ka     vss    {0.15f*wire}
Ckb    kb     vss    {0.15f*wire}
Ccp    cp     vss    {0.15f*wire}
Ccn    cn     vss    {0.15f*wire}
Cxa    xa     vss    {0.15f*wire}
Cxb    xb     vss    {0.15f*wire}

* retimer on a, flip-flop on the falling CK8 edge
X1a    ap  an  a1p a1n  cp  cn  vdd vss  cml_mux2_latch
X2a    a1p a1n a2p a2n  cn  cp  vdd vss  cml_mux2_latch

* retimer on b, flip-flop and half latch
X1b    bp  bn  b1p b1n  cp  cn  vdd vss  cml_mux2_latch
X2b    b1p b1n b2p b2n  cn  cp  vdd vss  cml_mux2_latch
X3b    b2p b2n b3p b3n  cp  cn  vdd vss  cml_mux2_latch

* select, a while CK8 is high
Rdp    vdd    dp     {640*rscale}                       $ 40 fins at 12.5 uA/fin, 0.32 V
Rdn    vdd    dn     {640*rscale}
Nsa1   dn     a2p    sa     vss    nmos_slvt  l=20n   nfin=60
Nsa2   dp     a2n    sa     vss    nmos_slvt  l=20n   nfin=60
Nsac   sa     cp     vss    vss    nmos_lvt   l=20n   nfin=40    $ 0.5 mA for three 20-fin loads
Nsb1   dn     b3p    sb     vss    nmos_slvt  l=20n   nfin=60
Nsb2   dp     b3n    sb     vss    nmos_slvt  l=20n   nfin=60
Nsbc   sb     cn     vss    vss    nmos_lvt   l=20n   nfin=40
Cdp    dp     vss    {0.15f*wire}
Cdn    dn     vss    {0.15f*wire}
Csa    sa     vss    {0.15f*wire}
Csb    sb     vss    {0.15f*wire}

.ends cml_mux2
