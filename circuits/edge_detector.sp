* -----------------------------------------------------------------------------
* edge_detector.sp  CML divide-by-two clocked by the data
* -----------------------------------------------------------------------------

.subckt edge_detector inp inn qp qn pd vbn vdd vss

* -----------------------------------------------------------------------------
* Idle control
* -----------------------------------------------------------------------------

* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn   pdb    pd     vss    vss    nmos_lvt   l=20n  nfin=2
Npdp   pdb    pd     vdd    vdd    pmos_lvt   l=20n  nfin=2
Nlpn   pdl    pdb    vss    vss    nmos_lvt   l=20n  nfin=2      $ local pd, 8 fins of idle switches
Nlpp   pdl    pdb    vdd    vdd    pmos_lvt   l=20n  nfin=2
Cpdl   pdl    vss    {0.15f*wire}

* tail gate
Ntgn   vbt    pdb    vbn    vss    nmos_lvt   l=20n  nfin=2
Ntgp   vbt    pdl    vbn    vdd    pmos_lvt   l=20n  nfin=2
Noff   vbt    pdl    vss    vss    nmos_lvt   l=20n  nfin=2

* -----------------------------------------------------------------------------
* Data level shifter
* -----------------------------------------------------------------------------

* The latches have no tail device, because a tail, a clock pair and a data pair
* do not fit in 0.665 V. Their clock devices mirror two diodes fed from a vbn
* reference, so a clock device that is on carries a tail current and the latch
* swing follows the replica loop. A steering pair on the data pulls the idle
* diode down, so the PMOS sources never switch.

* PMOS reference
Nref   pb     vbt    vss    vss    nmos_lvt   l=20n  nfin=2      $ 25 uA
Npref  pb     pb     vdd    vdd    pmos_slvt  l=20n  nfin=6      $ 4 uA/fin, low density for a flatter mirror
Npoff  pb     pdb    vdd    vdd    pmos_lvt   l=20n  nfin=1

* diode sources and diodes
Nsrp   gp     pb     vdd    vdd    pmos_slvt  l=20n  nfin=30     $ x5 mirror, 125 uA
Nsrn   gn     pb     vdd    vdd    pmos_slvt  l=20n  nfin=30
Ndp    gp     gp     vss    vss    nmos_lvt   l=20n  nfin=8      $ 20 clock fins run 2.5x, margin for the mirror's loss at ss
Ndn    gn     gn     vss    vss    nmos_lvt   l=20n  nfin=8
Nzp    gp     pdl    vss    vss    nmos_lvt   l=20n  nfin=1
Nzn    gn     pdl    vss    vss    nmos_lvt   l=20n  nfin=1

* steering pair
Nsgp   gn     inp    sg     vss    nmos_lvt   l=20n  nfin=16
Nsgn   gp     inn    sg     vss    nmos_lvt   l=20n  nfin=16
Nsgt   sg     vbt    vss    vss    nmos_lvt   l=20n  nfin=16     $ 0.2 mA, above the 125 uA it steals

* -----------------------------------------------------------------------------
* Master latch, transparent while the data is low
* -----------------------------------------------------------------------------

Rmp    vdd    mp     {1280*rscale}                              $ 20 fins at 12.5 uA/fin, 0.32 V
Rmn    vdd    mn     {1280*rscale}

* track, takes the inverted output
Nmta   mn     qn     smt    vss    nmos_slvt  l=20n  nfin=30     $ pair at 1.5x, as the replica
Nmtb   mp     qp     smt    vss    nmos_slvt  l=20n  nfin=30
Nmtc   smt    gn     vss    vss    nmos_lvt   l=20n  nfin=20

* hold
Nmha   mn     mp     smh    vss    nmos_slvt  l=20n  nfin=30
Nmhb   mp     mn     smh    vss    nmos_slvt  l=20n  nfin=30
Nmhc   smh    gp     vss    vss    nmos_lvt   l=20n  nfin=20

* -----------------------------------------------------------------------------
* Slave latch, transparent while the data is high
* -----------------------------------------------------------------------------

Rsp    vdd    qp     {1280*rscale}
Rsn    vdd    qn     {1280*rscale}

* track
Nsta   qn     mp     sst    vss    nmos_slvt  l=20n  nfin=30
Nstb   qp     mn     sst    vss    nmos_slvt  l=20n  nfin=30
Nstc   sst    gp     vss    vss    nmos_lvt   l=20n  nfin=20

* hold
Nsha   qn     qp     ssh    vss    nmos_slvt  l=20n  nfin=30
Nshb   qp     qn     ssh    vss    nmos_slvt  l=20n  nfin=30
Nshc   ssh    gn     vss    vss    nmos_lvt   l=20n  nfin=20

* A symmetric divider sits balanced in idle and can wake into a runt. A weak
* pull on qn in idle tilts it, so the first state after idle is known.
Nqz1   qn     pdl    qz     vss    nmos_rvt   l=20n  nfin=1
Nqz2   qz     pdl    vss    vss    nmos_rvt   l=20n  nfin=1

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------

Cw1    pdb    vss    {0.15f*wire}
Cw2    vbt    vss    {0.15f*wire}
Cw3    pb     vss    {0.15f*wire}
Cw4    gp     vss    {0.15f*wire}
Cw5    gn     vss    {0.15f*wire}
Cw6    sg     vss    {0.15f*wire}
Cw7    mp     vss    {0.15f*wire}
Cw8    mn     vss    {0.15f*wire}
Cw9    smt    vss    {0.15f*wire}
Cw10   smh    vss    {0.15f*wire}
Cw11   qp     vss    {0.15f*wire}
Cw12   qn     vss    {0.15f*wire}
Cw13   sst    vss    {0.15f*wire}
Cw14   ssh    vss    {0.15f*wire}
Cw15   qz     vss    {0.15f*wire}

.ends edge_detector
