* -----------------------------------------------------------------------------
* sampler.sp  Loopback StrongARM sampler with threshold and trim DACs
* -----------------------------------------------------------------------------

.subckt sampler inp inn cks thr5 thr4 thr3 thr2 thr1 thr0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q vdd vss

* -----------------------------------------------------------------------------
* Termination
* -----------------------------------------------------------------------------

* The DAC outputs sit at the same share of VDD (0.786), so the three input
* pairs always share one common mode.
Rtp    inp    vt     {50*rscale}
Rtn    inn    vt     {50*rscale}
Rvu    vdd    vt     {15k*rscale}                                   $ VDD - 0.15 V at tt, 10 uA
Rvd    vt     vss    {55k*rscale}
Cvt    vt     vss    {2p*cscale}                                    $ holds vt against the pairs' common-mode kick

* -----------------------------------------------------------------------------
* Clock buffer
* -----------------------------------------------------------------------------

Nc1n   ckb    cks    vss    vss    nmos_lvt   l=20n  nfin=3      $ light load on the CKS line
Nc1p   ckb    cks    vdd    vdd    pmos_lvt   l=20n  nfin=4
Nc2n   ck     ckb    vss    vss    nmos_lvt   l=20n  nfin=9      $ 4 ps edge on the tail, precharge and register
Nc2p   ck     ckb    vdd    vdd    pmos_lvt   l=20n  nfin=12

* -----------------------------------------------------------------------------
* StrongARM
* -----------------------------------------------------------------------------

* Each DAC drives a pair equal to the input pair at the same common mode, so
* in the nominal cell a DAC voltage is an input voltage at every corner; under
* mismatch each pair's own offsets also change a code's weight. The decision
* is high when inp - inn exceeds the sum of the two DAC voltages.

* input and DAC pairs
Nia    xa     inp    tail   vss    nmos_lvt   l=20n  nfin=6      $ 25 uA/fin at 0.55 V, gm/ID 3.9
Nib    xb     inn    tail   vss    nmos_lvt   l=20n  nfin=6
Nha    xa     hdn    tail   vss    nmos_lvt   l=20n  nfin=6
Nhb    xb     hup    tail   vss    nmos_lvt   l=20n  nfin=6
Nta    xa     tdn    tail   vss    nmos_lvt   l=20n  nfin=6
Ntb    xb     tup    tail   vss    nmos_lvt   l=20n  nfin=6
Ntl    tail   ck     vss    vss    nmos_lvt   l=20n  nfin=2      $ slow tail, see below

* The tail and the integration capacitors set a 30 ps integration, so the
* latch engages while xa and xb still hold the input's difference. A 12-fin
* tail emptied both nodes in 5 ps, and the decision then followed the
* simulator's time step by up to 10 mV.
Cxa    xa     vss    {3f*cscale}
Cxb    xb     vss    {3f*cscale}

* latch
Nla    oa     ob     xa     vss    nmos_lvt   l=20n  nfin=4      $ 1 mV decides in 76 ps at tt, 107 ps at ss_cold
Nlb    ob     oa     xb     vss    nmos_lvt   l=20n  nfin=4
Nua    oa     ob     vdd    vdd    pmos_lvt   l=20n  nfin=4      $ as the NMOS pair, and 15 mV on it moves the threshold only 0.4 mV
Nub    ob     oa     vdd    vdd    pmos_lvt   l=20n  nfin=4

* precharge
Npoa   oa     ck     vdd    vdd    pmos_lvt   l=20n  nfin=2      $ recharges well within the low half of CKS
Npob   ob     ck     vdd    vdd    pmos_lvt   l=20n  nfin=2
Npxa   xa     ck     vdd    vdd    pmos_lvt   l=20n  nfin=2
Npxb   xb     ck     vdd    vdd    pmos_lvt   l=20n  nfin=2

* -----------------------------------------------------------------------------
* Output latch and register
* -----------------------------------------------------------------------------

* The SR latch sees oa and ob through inverters, so both outputs carry the
* same load whatever the latch holds.
Nda1   da     oa     vss    vss    nmos_lvt   l=20n  nfin=1      $ one fin, a light load on oa
Nda2   da     oa     vdd    vdd    pmos_lvt   l=20n  nfin=1
Ndb1   db     ob     vss    vss    nmos_lvt   l=20n  nfin=1
Ndb2   db     ob     vdd    vdd    pmos_lvt   l=20n  nfin=1

* SR latch, qs high when oa falls
Nsa1   qs     db     vss    vss    nmos_lvt   l=20n  nfin=1
Nsa2   qs     qr     vss    vss    nmos_lvt   l=20n  nfin=1
Nsa3   sa     db     vdd    vdd    pmos_lvt   l=20n  nfin=2      $ series pair, twice the pull-down fins
Nsa4   qs     qr     sa     vdd    pmos_lvt   l=20n  nfin=2
Nsb1   qr     da     vss    vss    nmos_lvt   l=20n  nfin=1
Nsb2   qr     qs     vss    vss    nmos_lvt   l=20n  nfin=1
Nsb3   sb     da     vdd    vdd    pmos_lvt   l=20n  nfin=2
Nsb4   qr     qs     sb     vdd    pmos_lvt   l=20n  nfin=2

* The register takes the latch on the falling edge of CKS, a half period after
* the decision starts, so a slow decision near zero input still lands.

* master, open while CKS is high
Nm1n   qs     ck     m1     vss    nmos_lvt   l=20n  nfin=1      $ minimum devices throughout the register
Nm1p   qs     ckb    m1     vdd    pmos_lvt   l=20n  nfin=1
Nm2n   m2     m1     vss    vss    nmos_lvt   l=20n  nfin=1
Nm2p   m2     m1     vdd    vdd    pmos_lvt   l=20n  nfin=1
Nm3n   m3     m2     vss    vss    nmos_lvt   l=20n  nfin=1
Nm3p   m3     m2     vdd    vdd    pmos_lvt   l=20n  nfin=1
Nm4n   m3     ckb    m1     vss    nmos_lvt   l=20n  nfin=1
Nm4p   m3     ck     m1     vdd    pmos_lvt   l=20n  nfin=1

* slave, open while CKS is low
Ns1n   m2     ckb    s1     vss    nmos_lvt   l=20n  nfin=1
Ns1p   m2     ck     s1     vdd    pmos_lvt   l=20n  nfin=1
Ns2n   q      s1     vss    vss    nmos_lvt   l=20n  nfin=2      $ drives a register input in the logic
Ns2p   q      s1     vdd    vdd    pmos_lvt   l=20n  nfin=2
Ns3n   s3     q      vss    vss    nmos_lvt   l=20n  nfin=1
Ns3p   s3     q      vdd    vdd    pmos_lvt   l=20n  nfin=1
Ns4n   s3     ck     s1     vss    nmos_lvt   l=20n  nfin=1
Ns4p   s3     ckb    s1     vdd    pmos_lvt   l=20n  nfin=1

* -----------------------------------------------------------------------------
* Threshold DAC
* -----------------------------------------------------------------------------

* Two R-2R ladders, one on the code and one on its complement, so code 32
* gives no threshold. Each output is scaled to 0.325 of its ladder swing
* around 0.786 VDD, so a step is a fixed share of VDD: 7.06 mV at tt and
* 6.71 mV at ss_cold on the sampler bench's nominal cell.

* complement bits, each about 1 kohm as the pins' own drive
Nh5n   hb5    thr5   vss    vss    nmos_lvt   l=20n  nfin=5
Nh5p   hb5    thr5   vdd    vdd    pmos_lvt   l=20n  nfin=7
Nh4n   hb4    thr4   vss    vss    nmos_lvt   l=20n  nfin=5
Nh4p   hb4    thr4   vdd    vdd    pmos_lvt   l=20n  nfin=7
Nh3n   hb3    thr3   vss    vss    nmos_lvt   l=20n  nfin=5
Nh3p   hb3    thr3   vdd    vdd    pmos_lvt   l=20n  nfin=7
Nh2n   hb2    thr2   vss    vss    nmos_lvt   l=20n  nfin=5
Nh2p   hb2    thr2   vdd    vdd    pmos_lvt   l=20n  nfin=7
Nh1n   hb1    thr1   vss    vss    nmos_lvt   l=20n  nfin=5
Nh1p   hb1    thr1   vdd    vdd    pmos_lvt   l=20n  nfin=7
Nh0n   hb0    thr0   vss    vss    nmos_lvt   l=20n  nfin=5
Nh0p   hb0    thr0   vdd    vdd    pmos_lvt   l=20n  nfin=7

* ladder on the code
Rhpt   hp0    vss    {200k*rscale}
Rhp0   thr0   hp0    {200k*rscale}
Rhp01  hp0    hp1    {100k*rscale}
Rhp1   thr1   hp1    {200k*rscale}
Rhp12  hp1    hp2    {100k*rscale}
Rhp2   thr2   hp2    {200k*rscale}
Rhp23  hp2    hp3    {100k*rscale}
Rhp3   thr3   hp3    {200k*rscale}
Rhp34  hp3    hp4    {100k*rscale}
Rhp4   thr4   hp4    {200k*rscale}
Rhp45  hp4    hp5    {100k*rscale}
Rhp5   thr5   hp5    {200k*rscale}

* ladder on the complement
Rhnt   hn0    vdd    {200k*rscale}
Rhn0   hb0    hn0    {200k*rscale}
Rhn01  hn0    hn1    {100k*rscale}
Rhn1   hb1    hn1    {200k*rscale}
Rhn12  hn1    hn2    {100k*rscale}
Rhn2   hb2    hn2    {200k*rscale}
Rhn23  hn2    hn3    {100k*rscale}
Rhn3   hb3    hn3    {200k*rscale}
Rhn34  hn3    hn4    {100k*rscale}
Rhn4   hb4    hn4    {200k*rscale}
Rhn45  hn4    hn5    {100k*rscale}
Rhn5   hb5    hn5    {200k*rscale}

* outputs
Rhpo   hp5    hup    {23.1k*rscale}
Rhpu   vdd    hup    {64.2k*rscale}
Rhpd   hup    vss    {771k*rscale}
Chp    hup    vss    {50f*cscale}                                   $ holds the gate against kickback
Rhno   hn5    hdn    {23.1k*rscale}
Rhnu   vdd    hdn    {64.2k*rscale}
Rhnd   hdn    vss    {771k*rscale}
Chn    hdn    vss    {50f*cscale}

* -----------------------------------------------------------------------------
* Trim DAC
* -----------------------------------------------------------------------------

* As the threshold DAC with one more bit and scaled to 0.192 of the ladder
* swing, 2.09 mV a step at tt and 1.98 mV at ss_cold. Code 64 is zero.

* complement bits
Nt6n   tb6    trim6  vss    vss    nmos_lvt   l=20n  nfin=5
Nt6p   tb6    trim6  vdd    vdd    pmos_lvt   l=20n  nfin=7
Nt5n   tb5    trim5  vss    vss    nmos_lvt   l=20n  nfin=5
Nt5p   tb5    trim5  vdd    vdd    pmos_lvt   l=20n  nfin=7
Nt4n   tb4    trim4  vss    vss    nmos_lvt   l=20n  nfin=5
Nt4p   tb4    trim4  vdd    vdd    pmos_lvt   l=20n  nfin=7
Nt3n   tb3    trim3  vss    vss    nmos_lvt   l=20n  nfin=5
Nt3p   tb3    trim3  vdd    vdd    pmos_lvt   l=20n  nfin=7
Nt2n   tb2    trim2  vss    vss    nmos_lvt   l=20n  nfin=5
Nt2p   tb2    trim2  vdd    vdd    pmos_lvt   l=20n  nfin=7
Nt1n   tb1    trim1  vss    vss    nmos_lvt   l=20n  nfin=5
Nt1p   tb1    trim1  vdd    vdd    pmos_lvt   l=20n  nfin=7
Nt0n   tb0    trim0  vss    vss    nmos_lvt   l=20n  nfin=5
Nt0p   tb0    trim0  vdd    vdd    pmos_lvt   l=20n  nfin=7

* ladder on the code
Rtpt   tp0    vss    {200k*rscale}
Rtp0   trim0  tp0    {200k*rscale}
Rtp01  tp0    tp1    {100k*rscale}
Rtp1   trim1  tp1    {200k*rscale}
Rtp12  tp1    tp2    {100k*rscale}
Rtp2   trim2  tp2    {200k*rscale}
Rtp23  tp2    tp3    {100k*rscale}
Rtp3   trim3  tp3    {200k*rscale}
Rtp34  tp3    tp4    {100k*rscale}
Rtp4   trim4  tp4    {200k*rscale}
Rtp45  tp4    tp5    {100k*rscale}
Rtp5   trim5  tp5    {200k*rscale}
Rtp56  tp5    tp6    {100k*rscale}
Rtp6   trim6  tp6    {200k*rscale}

* ladder on the complement
Rtnt   tn0    vdd    {200k*rscale}
Rtn0   tb0    tn0    {200k*rscale}
Rtn01  tn0    tn1    {100k*rscale}
Rtn1   tb1    tn1    {200k*rscale}
Rtn12  tn1    tn2    {100k*rscale}
Rtn2   tb2    tn2    {200k*rscale}
Rtn23  tn2    tn3    {100k*rscale}
Rtn3   tb3    tn3    {200k*rscale}
Rtn34  tn3    tn4    {100k*rscale}
Rtn4   tb4    tn4    {200k*rscale}
Rtn45  tn4    tn5    {100k*rscale}
Rtn5   tb5    tn5    {200k*rscale}
Rtn56  tn5    tn6    {100k*rscale}
Rtn6   tb6    tn6    {200k*rscale}

* outputs
Rtpo   tp6    tup    {108.2k*rscale}
Rtpu   vdd    tup    {58.0k*rscale}
Rtpd   tup    vss    {338k*rscale}
Ctp    tup    vss    {50f*cscale}
Rtno   tn6    tdn    {108.2k*rscale}
Rtnu   vdd    tdn    {58.0k*rscale}
Rtnd   tdn    vss    {338k*rscale}
Ctn    tdn    vss    {50f*cscale}

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------

Cw1    vt     vss    {0.15f*wire}
Cw2    ckb    vss    {0.15f*wire}
Cw3    ck     vss    {0.15f*wire}
Cw4    xa     vss    {0.15f*wire}
Cw5    tail   vss    {0.15f*wire}
Cw6    xb     vss    {0.15f*wire}
Cw7    hdn    vss    {0.15f*wire}
Cw8    hup    vss    {0.15f*wire}
Cw9    tdn    vss    {0.15f*wire}
Cw10   tup    vss    {0.15f*wire}
Cw11   oa     vss    {0.15f*wire}
Cw12   ob     vss    {0.15f*wire}
Cw13   da     vss    {0.15f*wire}
Cw14   db     vss    {0.15f*wire}
Cw15   qs     vss    {0.15f*wire}
Cw16   qr     vss    {0.15f*wire}
Cw17   sa     vss    {0.15f*wire}
Cw18   sb     vss    {0.15f*wire}
Cw19   m1     vss    {0.15f*wire}
Cw20   m2     vss    {0.15f*wire}
Cw21   m3     vss    {0.15f*wire}
Cw22   s1     vss    {0.15f*wire}
Cw23   s3     vss    {0.15f*wire}
Cw24   hb5    vss    {0.15f*wire}
Cw25   hb4    vss    {0.15f*wire}
Cw26   hb3    vss    {0.15f*wire}
Cw27   hb2    vss    {0.15f*wire}
Cw28   hb1    vss    {0.15f*wire}
Cw29   hb0    vss    {0.15f*wire}
Cw30   hp0    vss    {0.15f*wire}
Cw31   hp1    vss    {0.15f*wire}
Cw32   hp2    vss    {0.15f*wire}
Cw33   hp3    vss    {0.15f*wire}
Cw34   hp4    vss    {0.15f*wire}
Cw35   hp5    vss    {0.15f*wire}
Cw36   hn0    vss    {0.15f*wire}
Cw37   hn1    vss    {0.15f*wire}
Cw38   hn2    vss    {0.15f*wire}
Cw39   hn3    vss    {0.15f*wire}
Cw40   hn4    vss    {0.15f*wire}
Cw41   hn5    vss    {0.15f*wire}
Cw42   tb6    vss    {0.15f*wire}
Cw43   tb5    vss    {0.15f*wire}
Cw44   tb4    vss    {0.15f*wire}
Cw45   tb3    vss    {0.15f*wire}
Cw46   tb2    vss    {0.15f*wire}
Cw47   tb1    vss    {0.15f*wire}
Cw48   tb0    vss    {0.15f*wire}
Cw49   tp0    vss    {0.15f*wire}
Cw50   tp1    vss    {0.15f*wire}
Cw51   tp2    vss    {0.15f*wire}
Cw52   tp3    vss    {0.15f*wire}
Cw53   tp4    vss    {0.15f*wire}
Cw54   tp5    vss    {0.15f*wire}
Cw55   tp6    vss    {0.15f*wire}
Cw56   tn0    vss    {0.15f*wire}
Cw57   tn1    vss    {0.15f*wire}
Cw58   tn2    vss    {0.15f*wire}
Cw59   tn3    vss    {0.15f*wire}
Cw60   tn4    vss    {0.15f*wire}
Cw61   tn5    vss    {0.15f*wire}
Cw62   tn6    vss    {0.15f*wire}

.ends sampler
