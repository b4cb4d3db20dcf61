Replica loop start-up from a supply ramp

* -----------------------------------------------------------------------------
* bias_startup.sp  Bias start-up from a 1 ns supply ramp
* -----------------------------------------------------------------------------

* supply and reference current ramp together from zero
Vdd   vdd   0     pwl(0 0 1n {vdd})
Iref  vdd   iref  pwl(0 0 1n 50u)
Vpd   pd    0     0

* bias block
Xbias iref  vbn   vbi   vdd   0     bias

* settled copy, which gives the final vbi
Vddr  vddr  0     {vdd}
Irefr vddr  irefr 50u
Xref  irefr vbnr  vbir  vddr  0     bias

* lane gate load, 2000 fins on vbn and 1500 on vbi
Nlane 0     vbn   0     0     nmos_lvt   l=20n  nfin=2000
Clane vbn   0     {20f*wire}
Nlanb 0     vbi   0     0     nmos_lvt   l=20n  nfin=1500

* test stage, inputs at CML levels through 50 ohm
Vip   sp    0     pwl(0 0 1n {vdd})
Vin   sn    0     pwl(0 0 1n {vdd-0.32})
Rsp   sp    ip    50
Rsn   sn    in    50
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

.tran 1p 60n

* final levels
.meas tran swing_end    avg par('v(vdd)-v(outn)') from=55n to=60n
.meas tran swing_end_mv param='1000*swing_end'

* swing last entering 10 mV of its design value, vbi last entering 5 mV of the copy
.meas tran t_swing        when par('abs(v(vdd)-v(outn)-0.32*vdd/0.7)')=0.01 fall=last
.meas tran t_vbi          when par('v(vbir)-v(vbi)')=5m fall=last
.meas tran startup_ns     param='t_swing*1e9'
.meas tran vbi_startup_ns param='t_vbi*1e9'
.end
