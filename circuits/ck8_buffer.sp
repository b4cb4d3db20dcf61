* -----------------------------------------------------------------------------
* ck8_buffer.sp  Two-stage CML buffer for the 8 GHz clock
* -----------------------------------------------------------------------------

.subckt ck8_buffer inp inn outp outn pd vbn vdd vss

* idle control
Npdn   pdb    pd     vss    vss    nmos_lvt   l=20n   nfin=2
Npdp   pdb    pd     vdd    vdd    pmos_lvt   l=20n   nfin=2
Cpdb   pdb    vss    {0.15f*wire}

* tail gate
Ntgn   vt     pdb    vbn    vss    nmos_lvt   l=20n   nfin=2     $ static gate, no current
Ntgp   vt     pd     vbn    vdd    pmos_lvt   l=20n   nfin=2
Noff   vt     pd     vss    vss    nmos_lvt   l=20n   nfin=2
Cvt    vt     vss    {0.15f*wire}

* first stage
R1p    vdd    m1p    {1280*rscale}
R1n    vdd    m1n    {1280*rscale}
N1a    m1n    inp    s1     vss    nmos_slvt  l=20n   nfin=30    $ 1.5x the tail, as in the bias replica
N1b    m1p    inn    s1     vss    nmos_slvt  l=20n   nfin=30
N1t    s1     vt     vss    vss    nmos_lvt   l=20n   nfin=20    $ 0.25 mA at 12.5 uA/fin
Cm1p   m1p    vss    {0.15f*wire}
Cm1n   m1n    vss    {0.15f*wire}
Cs1    s1     vss    {0.15f*wire}

* second stage
R2p    vdd    outp   {1280*rscale}
R2n    vdd    outn   {1280*rscale}
N2a    outn   m1p    s2     vss    nmos_slvt  l=20n   nfin=30
N2b    outp   m1n    s2     vss    nmos_slvt  l=20n   nfin=30
N2t    s2     vt     vss    vss    nmos_lvt   l=20n   nfin=20    $ 0.25 mA, light load inside cml_mux2
Cop    outp   vss    {0.15f*wire}
Con    outn   vss    {0.15f*wire}
Cs2    s2     vss    {0.15f*wire}

.ends ck8_buffer
