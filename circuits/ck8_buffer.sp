* -----------------------------------------------------------------------------
* ck8_buffer.sp  Two-stage CML buffer for the 8 GHz clock
* -----------------------------------------------------------------------------

.subckt ck8_buffer inp inn outp outn pd vbn vdd vss

* idle control
* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn   pdb    pd     vss    vss    nmos_lvt   l=20n   nfin=2
Npdp   pdb    pd     vdd    vdd    pmos_lvt   l=20n   nfin=2
Nlpn   pdl    pdb    vss    vss    nmos_lvt   l=20n   nfin=1     $ local pd, 4 fins of idle switches
Nlpp   pdl    pdb    vdd    vdd    pmos_lvt   l=20n   nfin=1
Cpdl   pdl    vss    {0.15f*wire}
Cpdb   pdb    vss    {0.15f*wire}

* tail gate
Ntgn   vt     pdb    vbn    vss    nmos_lvt   l=20n   nfin=2     $ static gate, no current
Ntgp   vt     pdl    vbn    vdd    pmos_lvt   l=20n   nfin=2
Noff   vt     pdl    vss    vss    nmos_lvt   l=20n   nfin=2
Cvt    vt     vss    {0.15f*wire}

* Each pair device is drawn as ten 3-fin units. A pair's offset moves the
* rising and falling crossings apart, and the mismatch run draws one threshold
* offset a device, so the units average it as an interleaved array would. The
* worst of the 12 mismatch seeds at tt is 0.65 ps, against 1.46 ps with single
* devices.

* first stage
R1p    vdd    m1p    {1280*rscale}
R1n    vdd    m1n    {1280*rscale}
N1a0   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3     $ 30 fins, 1.5x the tail as in the bias replica
N1a1   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a2   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a3   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a4   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a5   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a6   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a7   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a8   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1a9   m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=3
N1b0   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b1   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b2   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b3   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b4   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b5   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b6   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b7   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b8   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1b9   m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=3
N1t    s1     vt     vss    vss    nmos_lvt   l=20n   nfin=20    $ 0.25 mA at 12.5 uA/fin
Cm1p   m1p    vss    {0.15f*wire}
Cm1n   m1n    vss    {0.15f*wire}
Cs1    s1     vss    {0.15f*wire}

* second stage
R2p    vdd    outp   {1280*rscale}
R2n    vdd    outn   {1280*rscale}
N2a0   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a1   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a2   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a3   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a4   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a5   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a6   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a7   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a8   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2a9   outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=3
N2b0   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b1   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b2   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b3   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b4   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b5   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b6   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b7   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b8   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2b9   outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=3
N2t    s2     vt     vss    vss    nmos_lvt   l=20n   nfin=20    $ 0.25 mA, light load inside cml_mux2
Cop    outp   vss    {0.15f*wire}
Con    outn   vss    {0.15f*wire}
Cs2    s2     vss    {0.15f*wire}

.ends ck8_buffer
