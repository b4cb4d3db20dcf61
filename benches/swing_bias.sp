Swing of a CML test stage biased from the replica loop

* -----------------------------------------------------------------------------
* swing_bias.sp  CML test stage swing on vbn
* -----------------------------------------------------------------------------

* supplies and reference current
Vdd   vdd   0     {vdd}
Vpd   pd    0     0
Iref  vdd   iref  50u

* bias block
Xbias iref  vbn   vbi   vdd   0     bias

* data at CML levels, 50 ohm and 20 ps edges, 400 ps runs
Vsp   srcp  0     pulse({vdd-0.32} {vdd} 100p 20p 20p 380p 800p)
Vsn   srcn  0     pulse({vdd} {vdd-0.32} 100p 20p 20p 380p 800p)
Rsp   srcp  ip    50
Rsn   srcn  in    50

* test stage, 0.5 mA tail with the idle gate of the CML blocks
Npdn  pdb   pd    0     0     nmos_lvt   l=20n  nfin=2
Npdp  pdb   pd    vdd   vdd   pmos_lvt   l=20n  nfin=2
Ntgn  vbt   pdb   vbn   0     nmos_lvt   l=20n  nfin=4
Ntgp  vbt   pd    vbn   vdd   pmos_lvt   l=20n  nfin=4
Noff  vbt   pd    0     0     nmos_lvt   l=20n  nfin=4
Rlp   vdd   outn  {640*rscale}
Rln   vdd   outp  {640*rscale}
Nsp   outn  ip    tail  0     nmos_slvt  l=20n  nfin=60
Nsn   outp  in    tail  0     nmos_slvt  l=20n  nfin=60
Ntl   tail  vbt   0     0     nmos_lvt   l=20n  nfin=40
Cw1   outp  0     {0.15f*wire}
Cw2   outn  0     {0.15f*wire}
Cw3   tail  0     {0.15f*wire}

* next stage, an equal copy
Rnp   vdd   nxn   {640*rscale}
Rnn   vdd   nxp   {640*rscale}
Nnp   nxn   outp  ntail 0     nmos_slvt  l=20n  nfin=60
Nnn   nxp   outn  ntail 0     nmos_slvt  l=20n  nfin=60
Nnt   ntail vbt   0     0     nmos_lvt   l=20n  nfin=40

.tran 0.5p 1700p

* settled levels at the end of each run
.meas tran high_p   avg v(outp)  from=1200p to=1280p
.meas tran low_p    avg v(outp)  from=800p  to=880p
.meas tran high_n   avg v(outn)  from=800p  to=880p
.meas tran low_n    avg v(outn)  from=1200p to=1280p
.meas tran swing_mv param='500*((high_p-low_p)+(high_n-low_n))'
.meas tran vbn      avg v(vbn)   from=800p  to=1280p
.meas tran vbi      avg v(vbi)   from=800p  to=1280p
.meas tran tail     avg v(tail)  from=800p  to=1280p
.meas tran vbn_mv   param='1000*vbn'
.meas tran vbi_mv   param='1000*vbi'
.meas tran tail_mv  param='1000*tail'
.end
