* -----------------------------------------------------------------------------
* main_replica.sp  Main-path delay matched to PG1 pulse start
* -----------------------------------------------------------------------------

.subckt main_replica inp inn outp outn pd vbn vdd vss

* idle control
* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn  pdb   pd    vss   vss   nmos_lvt   l=20n  nfin=2
Npdp  pdb   pd    vdd   vdd   pmos_lvt   l=20n  nfin=2
Nlpn  pdl   pdb   vss   vss   nmos_lvt   l=20n  nfin=1    $ local pd, 4 fins of idle switches
Nlpp  pdl   pdb   vdd   vdd   pmos_lvt   l=20n  nfin=1
Cpdl  pdl   vss   {0.15f*wire}
Ntgn  vbt   pdb   vbn   vss   nmos_lvt   l=20n  nfin=2
Ntgp  vbt   pdl   vbn   vdd   pmos_lvt   l=20n  nfin=2
Noff  vbt   pdl   vss   vss   nmos_lvt   l=20n  nfin=2

* stage 1
R1p   vdd   m1n   {1280*rscale}
R1n   vdd   m1p   {1280*rscale}
N1p   m1n   inp   t1    vss   nmos_slvt  l=20n  nfin=30    $ pair at 1.5x tail fins
N1n   m1p   inn   t1    vss   nmos_slvt  l=20n  nfin=30
N1t   t1    vbt   vss   vss   nmos_lvt   l=20n  nfin=20    $ 0.25 mA, as the delayer buffers

* stage 2
R2p   vdd   m2n   {1280*rscale}
R2n   vdd   m2p   {1280*rscale}
N2p   m2n   m1p   t2    vss   nmos_slvt  l=20n  nfin=30
N2n   m2p   m1n   t2    vss   nmos_slvt  l=20n  nfin=30
N2t   t2    vbt   vss   vss   nmos_lvt   l=20n  nfin=20

* stage 3
R3p   vdd   m3n   {1280*rscale}
R3n   vdd   m3p   {1280*rscale}
N3p   m3n   m2p   t3    vss   nmos_slvt  l=20n  nfin=30
N3n   m3p   m2n   t3    vss   nmos_slvt  l=20n  nfin=30
N3t   t3    vbt   vss   vss   nmos_lvt   l=20n  nfin=20

* stage 4
R4p   vdd   m4n   {1280*rscale}
R4n   vdd   m4p   {1280*rscale}
N4p   m4n   m3p   t4    vss   nmos_slvt  l=20n  nfin=30
N4n   m4p   m3n   t4    vss   nmos_slvt  l=20n  nfin=30
N4t   t4    vbt   vss   vss   nmos_lvt   l=20n  nfin=20

* output stage, drives like the mux that makes D
R5p   vdd   outn  {640*rscale}
R5n   vdd   outp  {640*rscale}
N5p   outn  m4p   t5    vss   nmos_slvt  l=20n  nfin=60
N5n   outp  m4n   t5    vss   nmos_slvt  l=20n  nfin=60
N5t   t5    vbt   vss   vss   nmos_lvt   l=20n  nfin=40    $ 0.5 mA

* Each delay load is part ideal capacitor and part gate capacitance. The
* capacitor follows cscale and the gates do not, and this mix makes the delay
* track the pulse path from ss to ff. The delay is spread over four stages
* because fewer, slower ones shrink isolated bits and add pattern jitter.
C1p   m1p   vss   {3.40f*cscale}                             $ 3.8 ps of main delay per fF on all four, tt
C1n   m1n   vss   {3.40f*cscale}
C2p   m2p   vss   {3.40f*cscale}
C2n   m2n   vss   {3.40f*cscale}
C3p   m3p   vss   {3.40f*cscale}
C3n   m3n   vss   {3.40f*cscale}
C4p   m4p   vss   {3.40f*cscale}
C4n   m4n   vss   {3.40f*cscale}
Ng1p  vss   m1p   vss   vss   nmos_lvt   l=20n  nfin=18
Ng1n  vss   m1n   vss   vss   nmos_lvt   l=20n  nfin=18
Ng2p  vss   m2p   vss   vss   nmos_lvt   l=20n  nfin=18
Ng2n  vss   m2n   vss   vss   nmos_lvt   l=20n  nfin=18
Ng3p  vss   m3p   vss   vss   nmos_lvt   l=20n  nfin=18
Ng3n  vss   m3n   vss   vss   nmos_lvt   l=20n  nfin=18
Ng4p  vss   m4p   vss   vss   nmos_lvt   l=20n  nfin=18
Ng4n  vss   m4n   vss   vss   nmos_lvt   l=20n  nfin=18

* The PMOS gates sit near their threshold over the CML swing, so their
* capacitance rises as the threshold falls when hot. This slows the main edge
* by about 0.5 ps more from 0 to 85 C, as the pulse path slows.
Nq1p  vdd   m1p   vdd   vdd   pmos_lvt   l=20n  nfin=20
Nq1n  vdd   m1n   vdd   vdd   pmos_lvt   l=20n  nfin=20
Nq2p  vdd   m2p   vdd   vdd   pmos_lvt   l=20n  nfin=20
Nq2n  vdd   m2n   vdd   vdd   pmos_lvt   l=20n  nfin=20
Nq3p  vdd   m3p   vdd   vdd   pmos_lvt   l=20n  nfin=20
Nq3n  vdd   m3n   vdd   vdd   pmos_lvt   l=20n  nfin=20
Nq4p  vdd   m4p   vdd   vdd   pmos_lvt   l=20n  nfin=20
Nq4n  vdd   m4n   vdd   vdd   pmos_lvt   l=20n  nfin=20

* wire load
Cw1   pdb   vss   {0.15f*wire}
Cw2   vbt   vss   {0.15f*wire}
Cw3   m1p   vss   {0.15f*wire}
Cw4   m1n   vss   {0.15f*wire}
Cw5   t1    vss   {0.15f*wire}
Cw6   m2p   vss   {0.15f*wire}
Cw7   m2n   vss   {0.15f*wire}
Cw8   t2    vss   {0.15f*wire}
Cw9   m3p   vss   {0.15f*wire}
Cw10  m3n   vss   {0.15f*wire}
Cw11  t3    vss   {0.15f*wire}
Cw12  m4p   vss   {0.15f*wire}
Cw13  m4n   vss   {0.15f*wire}
Cw14  t4    vss   {0.15f*wire}
Cw15  outp  vss   {0.15f*wire}
Cw16  outn  vss   {0.15f*wire}
Cw17  t5    vss   {0.15f*wire}

.ends main_replica
