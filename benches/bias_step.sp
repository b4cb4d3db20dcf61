Replica loop response to a supply step, 1 mA of tails turning on and a load step

* -----------------------------------------------------------------------------
* bias_step.sp  Replica loop settling and tail switch-on
* -----------------------------------------------------------------------------

* supply steps up 20 mV at 10 ns, 1 mA of tails leave idle at 30 ns
Vdd   vdd   0     pwl(0 {vdd} 10n {vdd} 10.02n {vdd+0.02})
Vpd   pd    0     pwl(0 {vdd} 30n {vdd} 30.02n 0)
Vpdm  pdm   0     0
Iref  vdd   iref  50u

* 20 uA drawn from vbn at 45 ns, as a leaky or shorted tail gate would
Ildn  vbn   0     pwl(0 0 45n 0 45.02n 20u)

* bias block
Xbias iref  vbn   vbi   vdd   0     bias

* lane gate load on vbn, 2000 fins of tails and their wire
Nlane 0     vbn   0     0     nmos_lvt   l=20n  nfin=2000
Clane vbn   0     {20f*wire}

* test stage in mission, inputs at CML levels
Vip   ip    0     {vdd}
Vin   in    0     {vdd-0.32}
Xtest ip    in    outp  outn  pdm   vbn   vdd   0     bias_step_stage

* tails that leave idle together, two 0.5 mA stages
Xon1  ip    in    o1p   o1n   pd    vbn   vdd   0     bias_step_stage
Xon2  ip    in    o2p   o2n   pd    vbn   vdd   0     bias_step_stage

.subckt bias_step_stage inp inn outp outn pd vbn vdd vss
Npdn  pdb   pd    vss   vss   nmos_lvt   l=20n  nfin=2
Npdp  pdb   pd    vdd   vdd   pmos_lvt   l=20n  nfin=2
Ntgn  vbt   pdb   vbn   vss   nmos_lvt   l=20n  nfin=4
Ntgp  vbt   pd    vbn   vdd   pmos_lvt   l=20n  nfin=4
Noff  vbt   pd    vss   vss   nmos_lvt   l=20n  nfin=4
Rlp   vdd   outn  {640*rscale}
Rln   vdd   outp  {640*rscale}
Nsp   outn  inp   tail  vss   nmos_slvt  l=20n  nfin=60
Nsn   outp  inn   tail  vss   nmos_slvt  l=20n  nfin=60
Ntl   tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=40
Cw1   outp  vss   {0.15f*wire}
Cw2   outn  vss   {0.15f*wire}
Cw3   tail  vss   {0.15f*wire}
Cw4   vbt   vss   {0.15f*wire}
Cw5   pdb   vss   {0.15f*wire}
.ends bias_step_stage

.tran 1p 60n

* swing before and after the supply step
.meas tran swing0    avg par('v(vdd)-v(outn)') from=8n  to=10n
.meas tran swing1    avg par('v(vdd)-v(outn)') from=28n to=30n
.meas tran swing0_mv param='1000*swing0'
.meas tran swing1_mv param='1000*swing1'

* largest swing after the step, and how far it still moves 5 ns on
.meas tran swing_peak max par('v(vdd)-v(outn)') from=10n to=30n
.meas tran late_hi    max par('v(vdd)-v(outn)') from=15n to=30n
.meas tran late_lo    min par('v(vdd)-v(outn)') from=15n to=30n
.meas tran step_overshoot_mv param='1000*(swing_peak-swing1)'
.meas tran drift_5ns_mv      param='1000*(late_hi-late_lo)'

* vbn when the tails leave idle
.meas tran vbn_before avg v(vbn) from=28n to=30n
.meas tran vbn_low    min v(vbn) from=30n to=45n
.meas tran vbn_after  avg v(vbn) from=43n to=45n
.meas tran tails_dip_mv   param='1000*(vbn_before-vbn_low)'
.meas tran tails_shift_mv param='1000*(vbn_after-vbn_before)'
.meas tran swing2      avg par('v(vdd)-v(o1n)') from=43n to=45n
.meas tran swing_on_mv param='1000*swing2'

* vbn under the 20 uA load step
.meas tran vbn_load_low   min v(vbn) from=45n to=60n
.meas tran vbn_load_end   avg v(vbn) from=58n to=60n
.meas tran load_dip_mv    param='1000*(vbn_after-vbn_load_low)'
.meas tran load_shift_mv  param='1000*(vbn_load_end-vbn_after)'
.end
