* -----------------------------------------------------------------------------
* pg_offset.sp  PG2 coarse offset, CML delay line with 8:1 selector
* -----------------------------------------------------------------------------

.subckt pg_offset inp inn outp outn sel2 sel1 sel0 pd vbn vdd vss

* -----------------------------------------------------------------------------
* Delay buffers
* -----------------------------------------------------------------------------

* The stages are CML with R and C loads, as in the delayer, so that the steps
* follow delayer A's span over the corners. Each step is one slow buffer. A
* two-UI run, the shortest an edge detector gives, passes every setting, and a
* one-UI run does not.

* buffer 1, fixed lead
Rl1p   vdd    d1p    {2560*rscale}                                  $ 10-fin tail at 12.5 uA/fin, 0.32 V
Rl1n   vdd    d1n    {2560*rscale}
Cl1p   d1p    vss    {6f*cscale}                                    $ fixed lead, adds to the reach at ff
Cl1n   d1n    vss    {6f*cscale}
Nb1a   d1n    inp    t1     vss    nmos_slvt  l=20n  nfin=15      $ 1.5x tail fins, as the bias replica
Nb1b   d1p    inn    t1     vss    nmos_slvt  l=20n  nfin=15
Nt1    t1     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10      $ 0.125 mA

* buffer 2
Rl2p   vdd    d2p    {2560*rscale}
Rl2n   vdd    d2n    {2560*rscale}
Cl2p   d2p    vss    {11.5f*cscale}                                 $ 24 ps a step at tt, 0.85 of delayer A's span
Cl2n   d2n    vss    {11.5f*cscale}
Nb2a   d2n    d1p    t2     vss    nmos_slvt  l=20n  nfin=15
Nb2b   d2p    d1n    t2     vss    nmos_slvt  l=20n  nfin=15
Nt2    t2     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10

* buffer 3
Rl3p   vdd    d3p    {2560*rscale}
Rl3n   vdd    d3n    {2560*rscale}
Cl3p   d3p    vss    {11.5f*cscale}
Cl3n   d3n    vss    {11.5f*cscale}
Nb3a   d3n    d2p    t3     vss    nmos_slvt  l=20n  nfin=15
Nb3b   d3p    d2n    t3     vss    nmos_slvt  l=20n  nfin=15
Nt3    t3     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10

* buffer 4
Rl4p   vdd    d4p    {2560*rscale}
Rl4n   vdd    d4n    {2560*rscale}
Cl4p   d4p    vss    {11.5f*cscale}
Cl4n   d4n    vss    {11.5f*cscale}
Nb4a   d4n    d3p    t4     vss    nmos_slvt  l=20n  nfin=15
Nb4b   d4p    d3n    t4     vss    nmos_slvt  l=20n  nfin=15
Nt4    t4     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10

* buffer 5
Rl5p   vdd    d5p    {2560*rscale}
Rl5n   vdd    d5n    {2560*rscale}
Cl5p   d5p    vss    {11.5f*cscale}
Cl5n   d5n    vss    {11.5f*cscale}
Nb5a   d5n    d4p    t5     vss    nmos_slvt  l=20n  nfin=15
Nb5b   d5p    d4n    t5     vss    nmos_slvt  l=20n  nfin=15
Nt5    t5     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10

* buffer 6
Rl6p   vdd    d6p    {2560*rscale}
Rl6n   vdd    d6n    {2560*rscale}
Cl6p   d6p    vss    {11.5f*cscale}
Cl6n   d6n    vss    {11.5f*cscale}
Nb6a   d6n    d5p    t6     vss    nmos_slvt  l=20n  nfin=15
Nb6b   d6p    d5n    t6     vss    nmos_slvt  l=20n  nfin=15
Nt6    t6     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10

* buffer 7
Rl7p   vdd    d7p    {2560*rscale}
Rl7n   vdd    d7n    {2560*rscale}
Cl7p   d7p    vss    {11.5f*cscale}
Cl7n   d7n    vss    {11.5f*cscale}
Nb7a   d7n    d6p    t7     vss    nmos_slvt  l=20n  nfin=15
Nb7b   d7p    d6n    t7     vss    nmos_slvt  l=20n  nfin=15
Nt7    t7     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10

* buffer 8
Rl8p   vdd    d8p    {2560*rscale}
Rl8n   vdd    d8n    {2560*rscale}
Cl8p   d8p    vss    {12.4f*cscale}                                 $ stands in for the next buffer it lacks
Cl8n   d8n    vss    {12.4f*cscale}
Nb8a   d8n    d7p    t8     vss    nmos_slvt  l=20n  nfin=15
Nb8b   d8p    d7n    t8     vss    nmos_slvt  l=20n  nfin=15
Nt8    t8     gbuf   vss    vss    nmos_lvt   l=20n  nfin=10

* -----------------------------------------------------------------------------
* Setting selector
* -----------------------------------------------------------------------------

* shared load
Rlop   vdd    outp   {2560*rscale}
Rlon   vdd    outn   {2560*rscale}

* setting 0
Ns0a   outn   d1p    s0     vss    nmos_slvt  l=20n  nfin=15
Ns0b   outp   d1n    s0     vss    nmos_slvt  l=20n  nfin=15
Nst0   s0     g0     vss    vss    nmos_lvt   l=20n  nfin=10

* setting 1
Ns1a   outn   d2p    s1     vss    nmos_slvt  l=20n  nfin=15
Ns1b   outp   d2n    s1     vss    nmos_slvt  l=20n  nfin=15
Nst1   s1     g1     vss    vss    nmos_lvt   l=20n  nfin=10

* setting 2
Ns2a   outn   d3p    s2     vss    nmos_slvt  l=20n  nfin=15
Ns2b   outp   d3n    s2     vss    nmos_slvt  l=20n  nfin=15
Nst2   s2     g2     vss    vss    nmos_lvt   l=20n  nfin=10

* setting 3
Ns3a   outn   d4p    s3     vss    nmos_slvt  l=20n  nfin=15
Ns3b   outp   d4n    s3     vss    nmos_slvt  l=20n  nfin=15
Nst3   s3     g3     vss    vss    nmos_lvt   l=20n  nfin=10

* setting 4
Ns4a   outn   d5p    s4     vss    nmos_slvt  l=20n  nfin=15
Ns4b   outp   d5n    s4     vss    nmos_slvt  l=20n  nfin=15
Nst4   s4     g4     vss    vss    nmos_lvt   l=20n  nfin=10

* setting 5
Ns5a   outn   d6p    s5     vss    nmos_slvt  l=20n  nfin=15
Ns5b   outp   d6n    s5     vss    nmos_slvt  l=20n  nfin=15
Nst5   s5     g5     vss    vss    nmos_lvt   l=20n  nfin=10

* setting 6
Ns6a   outn   d7p    s6     vss    nmos_slvt  l=20n  nfin=15
Ns6b   outp   d7n    s6     vss    nmos_slvt  l=20n  nfin=15
Nst6   s6     g6     vss    vss    nmos_lvt   l=20n  nfin=10

* setting 7
Ns7a   outn   d8p    s7     vss    nmos_slvt  l=20n  nfin=15
Ns7b   outp   d8n    s7     vss    nmos_slvt  l=20n  nfin=15
Nst7   s7     g7     vss    vss    nmos_lvt   l=20n  nfin=10

* -----------------------------------------------------------------------------
* Tail gate decode
* -----------------------------------------------------------------------------

* PMOS switches pass vbn down a tree to the selected tail, since at 0.4 V a
* PMOS with its gate at vss conducts better than an NMOS with its gate at vdd.

* inverted selects
Ni2n   sel2b  sel2   vss    vss    nmos_lvt   l=20n  nfin=1
Ni2p   sel2b  sel2   vdd    vdd    pmos_lvt   l=20n  nfin=1
Ni1n   sel1b  sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Ni1p   sel1b  sel1   vdd    vdd    pmos_lvt   l=20n  nfin=1
Ni0n   sel0b  sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Ni0p   sel0b  sel0   vdd    vdd    pmos_lvt   l=20n  nfin=1

* idle control
* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn   pdb    pd     vss    vss    nmos_lvt   l=20n  nfin=1
Npdp   pdb    pd     vdd    vdd    pmos_lvt   l=20n  nfin=1
Nlpn   pdl    pdb    vss    vss    nmos_lvt   l=20n  nfin=2       $ local pd, 13 fins of idle switches
Nlpp   pdl    pdb    vdd    vdd    pmos_lvt   l=20n  nfin=2
Cpdl   pdl    vss    {0.15f*wire}

* buffer tails, on unless idle
Nrp    gbuf   pdl    vbn    vdd    pmos_lvt   l=20n  nfin=4       $ 4 fins for a 250 ps wake at ss
Nrd    gbuf   pdl    vss    vss    nmos_lvt   l=20n  nfin=1

* sel2 level
Nsw0   r0     sel2   gbuf   vdd    pmos_lvt   l=20n  nfin=4
Nsw1   r1     sel2b  gbuf   vdd    pmos_lvt   l=20n  nfin=4

* sel1 level
Nsw00  r00    sel1   r0     vdd    pmos_lvt   l=20n  nfin=4
Nsw01  r01    sel1b  r0     vdd    pmos_lvt   l=20n  nfin=4
Nsw10  r10    sel1   r1     vdd    pmos_lvt   l=20n  nfin=4
Nsw11  r11    sel1b  r1     vdd    pmos_lvt   l=20n  nfin=4

* sel0 level
Nsw000 g0     sel0   r00    vdd    pmos_lvt   l=20n  nfin=4
Nsw001 g1     sel0b  r00    vdd    pmos_lvt   l=20n  nfin=4
Nsw010 g2     sel0   r01    vdd    pmos_lvt   l=20n  nfin=4
Nsw011 g3     sel0b  r01    vdd    pmos_lvt   l=20n  nfin=4
Nsw100 g4     sel0   r10    vdd    pmos_lvt   l=20n  nfin=4
Nsw101 g5     sel0b  r10    vdd    pmos_lvt   l=20n  nfin=4
Nsw110 g6     sel0   r11    vdd    pmos_lvt   l=20n  nfin=4
Nsw111 g7     sel0b  r11    vdd    pmos_lvt   l=20n  nfin=4

* off tails held at vss
Nd0p   g0     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd0a   g0     sel2   vss    vss    nmos_lvt   l=20n  nfin=1
Nd0b   g0     sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Nd0c   g0     sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Nd1p   g1     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd1a   g1     sel2   vss    vss    nmos_lvt   l=20n  nfin=1
Nd1b   g1     sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Nd1c   g1     sel0b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd2p   g2     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd2a   g2     sel2   vss    vss    nmos_lvt   l=20n  nfin=1
Nd2b   g2     sel1b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd2c   g2     sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Nd3p   g3     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd3a   g3     sel2   vss    vss    nmos_lvt   l=20n  nfin=1
Nd3b   g3     sel1b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd3c   g3     sel0b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd4p   g4     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd4a   g4     sel2b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd4b   g4     sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Nd4c   g4     sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Nd5p   g5     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd5a   g5     sel2b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd5b   g5     sel1   vss    vss    nmos_lvt   l=20n  nfin=1
Nd5c   g5     sel0b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd6p   g6     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd6a   g6     sel2b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd6b   g6     sel1b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd6c   g6     sel0   vss    vss    nmos_lvt   l=20n  nfin=1
Nd7p   g7     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nd7a   g7     sel2b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd7b   g7     sel1b  vss    vss    nmos_lvt   l=20n  nfin=1
Nd7c   g7     sel0b  vss    vss    nmos_lvt   l=20n  nfin=1

* wire loads
Cw1    d1p    vss    {0.15f*wire}
Cw2    d1n    vss    {0.15f*wire}
Cw3    d2p    vss    {0.15f*wire}
Cw4    d2n    vss    {0.15f*wire}
Cw5    d3p    vss    {0.15f*wire}
Cw6    d3n    vss    {0.15f*wire}
Cw7    d4p    vss    {0.15f*wire}
Cw8    d4n    vss    {0.15f*wire}
Cw9    d5p    vss    {0.15f*wire}
Cw10   d5n    vss    {0.15f*wire}
Cw11   d6p    vss    {0.15f*wire}
Cw12   d6n    vss    {0.15f*wire}
Cw13   d7p    vss    {0.15f*wire}
Cw14   d7n    vss    {0.15f*wire}
Cw15   d8p    vss    {0.15f*wire}
Cw16   d8n    vss    {0.15f*wire}
Cw17   outp   vss    {0.15f*wire}
Cw18   outn   vss    {0.15f*wire}
Cw19   t1     vss    {0.15f*wire}
Cw20   t2     vss    {0.15f*wire}
Cw21   t3     vss    {0.15f*wire}
Cw22   t4     vss    {0.15f*wire}
Cw23   t5     vss    {0.15f*wire}
Cw24   t6     vss    {0.15f*wire}
Cw25   t7     vss    {0.15f*wire}
Cw26   t8     vss    {0.15f*wire}
Cw27   s0     vss    {0.15f*wire}
Cw28   s1     vss    {0.15f*wire}
Cw29   s2     vss    {0.15f*wire}
Cw30   s3     vss    {0.15f*wire}
Cw31   s4     vss    {0.15f*wire}
Cw32   s5     vss    {0.15f*wire}
Cw33   s6     vss    {0.15f*wire}
Cw34   s7     vss    {0.15f*wire}
Cw35   sel2b  vss    {0.15f*wire}
Cw36   sel1b  vss    {0.15f*wire}
Cw37   sel0b  vss    {0.15f*wire}
Cw38   gbuf   vss    {0.15f*wire}
Cw39   r0     vss    {0.15f*wire}
Cw40   r1     vss    {0.15f*wire}
Cw41   r00    vss    {0.15f*wire}
Cw42   r01    vss    {0.15f*wire}
Cw43   r10    vss    {0.15f*wire}
Cw44   r11    vss    {0.15f*wire}
Cw45   g0     vss    {0.15f*wire}
Cw46   g1     vss    {0.15f*wire}
Cw47   g2     vss    {0.15f*wire}
Cw48   g3     vss    {0.15f*wire}
Cw49   g4     vss    {0.15f*wire}
Cw50   g5     vss    {0.15f*wire}
Cw51   g6     vss    {0.15f*wire}
Cw52   g7     vss    {0.15f*wire}

.ends pg_offset
