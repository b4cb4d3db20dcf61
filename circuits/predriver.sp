* -----------------------------------------------------------------------------
* predriver.sp  Two tapered CML stages ahead of the main driver
* -----------------------------------------------------------------------------

.subckt predriver inp inn outp outn pd vbn vdd vss

* idle control
* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn  pdb   pd    vss   vss   nmos_lvt   l=20n  nfin=2
Npdp  pdb   pd    vdd   vdd   pmos_lvt   l=20n  nfin=2
Nlpn  pdl   pdb   vss   vss   nmos_lvt   l=20n  nfin=2    $ local pd, 8 fins of idle switches
Nlpp  pdl   pdb   vdd   vdd   pmos_lvt   l=20n  nfin=2
Cpdl  pdl   vss   {0.15f*wire}
Ntgn  vbt   pdb   vbn   vss   nmos_lvt   l=20n  nfin=4
Ntgp  vbt   pdl   vbn   vdd   pmos_lvt   l=20n  nfin=4
Noff  vbt   pdl   vss   vss   nmos_lvt   l=20n  nfin=4

* stage 1, 0.5 mA
R1p   vdd   m1n   {640*rscale}
R1n   vdd   m1p   {640*rscale}
N1p   m1n   inp   t1    vss   nmos_slvt  l=20n  nfin=60    $ pair at 1.5x tail fins, as the bias replica
N1n   m1p   inn   t1    vss   nmos_slvt  l=20n  nfin=60
N1t   t1    vbt   vss   vss   nmos_lvt   l=20n  nfin=40    $ 12.5 uA/fin

* stage 2, 2 mA into the driver pair
R2p   vdd   outn  {160*rscale}
R2n   vdd   outp  {160*rscale}
N2p   outn  m1p   t2    vss   nmos_slvt  l=20n  nfin=240
N2n   outp  m1n   t2    vss   nmos_slvt  l=20n  nfin=240
N2t   t2    vbt   vss   vss   nmos_lvt   l=20n  nfin=160   $ taper of 4, TXP 20-80 of 11 ps at ss_hot

* wire load
Cw1   pdb   vss   {0.15f*wire}
Cw2   vbt   vss   {0.15f*wire}
Cw3   m1p   vss   {0.15f*wire}
Cw4   m1n   vss   {0.15f*wire}
Cw5   t1    vss   {0.15f*wire}
Cw6   outp  vss   {0.15f*wire}
Cw7   outn  vss   {0.15f*wire}
Cw8   t2    vss   {0.15f*wire}

.ends predriver
