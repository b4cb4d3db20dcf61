* -----------------------------------------------------------------------------
* delayer.sp  Three-buffer CML delay line with 4:1 tap selector
* -----------------------------------------------------------------------------

.subckt delayer inp inn outp outn sel1 sel0 pd vbn vdd vss

* -----------------------------------------------------------------------------
* Delay buffers
* -----------------------------------------------------------------------------

* buffer 1
Rl1p   vdd    d1p    {1280*rscale}                                  $ 20-fin tail at 12.5 uA/fin, 0.32 V
Rl1n   vdd    d1n    {1280*rscale}
Cl1p   d1p    vss    {7.6f*cscale}                                  $ less than buffer 2, as tap 0 sees a faster edge
Cl1n   d1n    vss    {7.6f*cscale}
Nb1a   d1n    inp    t1     vss    nmos_slvt  l=20n  nfin=30      $ 1.5x tail fins, as the bias replica
Nb1b   d1p    inn    t1     vss    nmos_slvt  l=20n  nfin=30
Nt1    t1     gbuf   vss    vss    nmos_lvt   l=20n  nfin=20      $ 0.25 mA

* buffer 2
Rl2p   vdd    d2p    {1280*rscale}
Rl2n   vdd    d2n    {1280*rscale}
Cl2p   d2p    vss    {8.2f*cscale}                                  $ with its loads, 10 ps a step at tt
Cl2n   d2n    vss    {8.2f*cscale}
Nb2a   d2n    d1p    t2     vss    nmos_slvt  l=20n  nfin=30
Nb2b   d2p    d1n    t2     vss    nmos_slvt  l=20n  nfin=30
Nt2    t2     gbuf   vss    vss    nmos_lvt   l=20n  nfin=20

* buffer 3
Rl3p   vdd    d3p    {1280*rscale}
Rl3n   vdd    d3n    {1280*rscale}
Cl3p   d3p    vss    {9.5f*cscale}                                  $ stands in for the next buffer it lacks
Cl3n   d3n    vss    {9.5f*cscale}
Nb3a   d3n    d2p    t3     vss    nmos_slvt  l=20n  nfin=30
Nb3b   d3p    d2n    t3     vss    nmos_slvt  l=20n  nfin=30
Nt3    t3     gbuf   vss    vss    nmos_lvt   l=20n  nfin=20

* -----------------------------------------------------------------------------
* Tap selector
* -----------------------------------------------------------------------------

* shared load
Rlop   vdd    outp   {1280*rscale}
Rlon   vdd    outn   {1280*rscale}
Clop   outp   vss    {11f*cscale}                                   $ sets B's narrowest pulse, which the PMOS mirror must pass at ff
Clon   outn   vss    {11f*cscale}

* tap 0
Ns0a   outn   inp    s0     vss    nmos_slvt  l=20n  nfin=30
Ns0b   outp   inn    s0     vss    nmos_slvt  l=20n  nfin=30
Nst0   s0     g0     vss    vss    nmos_lvt   l=20n  nfin=20

* tap 1
Ns1a   outn   d1p    s1     vss    nmos_slvt  l=20n  nfin=30
Ns1b   outp   d1n    s1     vss    nmos_slvt  l=20n  nfin=30
Nst1   s1     g1     vss    vss    nmos_lvt   l=20n  nfin=20

* tap 2
Ns2a   outn   d2p    s2     vss    nmos_slvt  l=20n  nfin=30
Ns2b   outp   d2n    s2     vss    nmos_slvt  l=20n  nfin=30
Nst2   s2     g2     vss    vss    nmos_lvt   l=20n  nfin=20

* tap 3
Ns3a   outn   d3p    s3     vss    nmos_slvt  l=20n  nfin=30
Ns3b   outp   d3n    s3     vss    nmos_slvt  l=20n  nfin=30
Nst3   s3     g3     vss    vss    nmos_lvt   l=20n  nfin=20

* -----------------------------------------------------------------------------
* Tail gate decode
* -----------------------------------------------------------------------------

* PMOS switches pass vbn down a tree to the selected tail, since at 0.4 V a
* PMOS with its gate at vss conducts better than an NMOS with its gate at vdd.

* inverted selects
Ni1n   sel1b  sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Ni1p   sel1b  sel1   vdd    vdd    pmos_lvt   l=20n  nfin=1
Ni0n   sel0b  sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Ni0p   sel0b  sel0   vdd    vdd    pmos_lvt   l=20n  nfin=1

* idle control
* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn   pdb    pd     vss    vss    nmos_lvt   l=20n  nfin=1
Npdp   pdb    pd     vdd    vdd    pmos_lvt   l=20n  nfin=1
Nlpn   pdl    pdb    vss    vss    nmos_lvt   l=20n  nfin=2       $ local pd, 9 fins of idle switches
Nlpp   pdl    pdb    vdd    vdd    pmos_lvt   l=20n  nfin=2
Cpdl   pdl    vss    {0.15f*wire}

* buffer tails, on unless idle
Nrp    gbuf   pdl    vbn    vdd    pmos_lvt   l=20n  nfin=4       $ 4 fins for a 200 ps wake at ss_cold
Nrd    gbuf   pdl    vss    vss    nmos_lvt   l=20n  nfin=1

* sel1 level
Nsw0   r0     sel1   gbuf   vdd    pmos_lvt   l=20n  nfin=4
Nsw1   r1     sel1b  gbuf   vdd    pmos_lvt   l=20n  nfin=4

* sel0 level
Nsw00  g0     sel0   r0     vdd    pmos_lvt   l=20n  nfin=4
Nsw01  g1     sel0b  r0     vdd    pmos_lvt   l=20n  nfin=4
Nsw10  g2     sel0   r1     vdd    pmos_lvt   l=20n  nfin=4
Nsw11  g3     sel0b  r1     vdd    pmos_lvt   l=20n  nfin=4

* off tails held at vss
Nd0p   g0     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd0a   g0     sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Nd0b   g0     sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Nd1p   g1     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd1a   g1     sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Nd1b   g1     sel0b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd2p   g2     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd2a   g2     sel1b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd2b   g2     sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Nd3p   g3     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd3a   g3     sel1b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd3b   g3     sel0b  vss    vss    nmos_lvt   l=20n  nfin=1

* wire loads
Cw1    d1p    vss    {0.15f*wire}
Cw2    d1n    vss    {0.15f*wire}
Cw3    d2p    vss    {0.15f*wire}
Cw4    d2n    vss    {0.15f*wire}
Cw5    d3p    vss    {0.15f*wire}
Cw6    d3n    vss    {0.15f*wire}
Cw7    outp   vss    {0.15f*wire}
Cw8    outn   vss    {0.15f*wire}
Cw9    t1     vss    {0.15f*wire}
Cw10   t2     vss    {0.15f*wire}
Cw11   t3     vss    {0.15f*wire}
Cw12   s0     vss    {0.15f*wire}
Cw13   s1     vss    {0.15f*wire}
Cw14   s2     vss    {0.15f*wire}
Cw15   s3     vss    {0.15f*wire}
Cw16   sel1b  vss    {0.15f*wire}
Cw17   sel0b  vss    {0.15f*wire}
Cw18   gbuf   vss    {0.15f*wire}
Cw19   r0     vss    {0.15f*wire}
Cw20   r1     vss    {0.15f*wire}
Cw21   g0     vss    {0.15f*wire}
Cw22   g1     vss    {0.15f*wire}
Cw23   g2     vss    {0.15f*wire}
Cw24   g3     vss    {0.15f*wire}

.ends delayer
