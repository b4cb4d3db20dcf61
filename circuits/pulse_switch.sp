* -----------------------------------------------------------------------------
* pulse_switch.sp  CML XOR current switch with 4-bit DAC tail
* -----------------------------------------------------------------------------

.subckt pulse_switch ap an bp bn code3 code2 code1 code0 out dump pd vbn vbi vdd vss

* -----------------------------------------------------------------------------
* Idle control
* -----------------------------------------------------------------------------

* pd drives only the first inverter, and the idle switches take pdl, a sharp
* local edge, so the PD register's load stays small (design failures, 8.6)
Npdn   pdb    pd     vss    vss    nmos_lvt   l=20n  nfin=2
Npdp   pdb    pd     vdd    vdd    pmos_lvt   l=20n  nfin=2
Nlpn   pdl    pdb    vss    vss    nmos_lvt   l=20n  nfin=8      $ local pd, 202 fins of idle switches
Nlpp   pdl    pdb    vdd    vdd    pmos_lvt   l=20n  nfin=8
Cpdl   pdl    vss    {0.15f*wire}

* tail gate
Ntgn   vbt    pdb    vbn    vss    nmos_lvt   l=20n  nfin=2
Ntgp   vbt    pdl    vbn    vdd    pmos_lvt   l=20n  nfin=2
Noff   vbt    pdl    vss    vss    nmos_lvt   l=20n  nfin=2

* -----------------------------------------------------------------------------
* Input a buffer
* -----------------------------------------------------------------------------

* One CML stage on a takes as long as the level shifter on b, so an edge on
* both reaches the XOR at the same time and gives no pulse.
Rap    vdd    a1p    {1280*rscale}                              $ 20 fins at 12.5 uA/fin, 0.32 V
Ran    vdd    a1n    {1280*rscale}
Naa    a1n    ap     sa     vss    nmos_lvt   l=20n  nfin=20
Nab    a1p    an     sa     vss    nmos_lvt   l=20n  nfin=20
Nat    sa     vbt    vss    vss    nmos_lvt   l=20n  nfin=20

* -----------------------------------------------------------------------------
* Input b, level shifter
* -----------------------------------------------------------------------------

* The XOR has no tail device, for the same headroom reason as a latch. Its
* lower devices mirror two diodes fed from a vbn reference, and a steering pair
* on b pulls the idle diode down.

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
Nsgp   gn     bp     sg     vss    nmos_lvt   l=20n  nfin=16
Nsgn   gp     bn     sg     vss    nmos_lvt   l=20n  nfin=16
Nsgt   sg     vbt    vss    vss    nmos_lvt   l=20n  nfin=16     $ 0.2 mA, above the 125 uA it steals

* -----------------------------------------------------------------------------
* XOR
* -----------------------------------------------------------------------------

Rxp    vdd    xp     {1280*rscale}                              $ 20 fins at 12.5 uA/fin, 0.32 V
Rxn    vdd    xn     {1280*rscale}

* b high, x follows a inverted
Nx1a   xp     a1p    s1     vss    nmos_slvt  l=20n  nfin=30
Nx1b   xn     a1n    s1     vss    nmos_slvt  l=20n  nfin=30
Nx1c   s1     gp     vss    vss    nmos_lvt   l=20n  nfin=23     $ 15 percent over, for 0.3 V at ss

* b low, x follows a
Nx2a   xp     a1n    s2     vss    nmos_slvt  l=20n  nfin=30
Nx2b   xn     a1p    s2     vss    nmos_slvt  l=20n  nfin=30
Nx2c   s2     gn     vss    vss    nmos_lvt   l=20n  nfin=23

* When a and b switch together the XOR output passes through zero for a few
* picoseconds. A fixed sink on xp keeps that crossing short of the switch
* threshold, so equal inputs leave the current at dump.
Nxo    xp     vbt    vss    vss    nmos_lvt   l=20n  nfin=2

* -----------------------------------------------------------------------------
* Switch driver
* -----------------------------------------------------------------------------

* In idle both driver outputs would float to VDD and turn on both switches,
* which would then pass current from dump into out. Both loads are cut off
* and both outputs pulled low instead, so out stays isolated. The biased legs
* hold sd at 0 V in idle, so the off switches leak 0.3 uA from out at tt and
* 3 uA at ff_hot.

Nhyp   yhp    pdl    vdd    vdd    pmos_slvt  l=20n  nfin=96     $ under 10 mV at 0.5 mA
Nhyn   yhn    pdl    vdd    vdd    pmos_slvt  l=20n  nfin=96
Ryp    yhp    yp     {640*rscale}                               $ 40 fins at 12.5 uA/fin, 0.32 V
Ryn    yhn    yn     {640*rscale}
Nzyp   yp     pdl    vss    vss    nmos_lvt   l=20n  nfin=2
Nzyn   yn     pdl    vss    vss    nmos_lvt   l=20n  nfin=2
Nya    yn     xp     sy     vss    nmos_slvt  l=20n  nfin=60
Nyb    yp     xn     sy     vss    nmos_slvt  l=20n  nfin=60
Nyt    sy     vbt    vss    vss    nmos_lvt   l=20n  nfin=40

* -----------------------------------------------------------------------------
* Current switch and DAC
* -----------------------------------------------------------------------------

Nswo   out    yp     sd     vss    nmos_slvt  l=20n  nfin=240
Nswd   dump   yn     sd     vss    nmos_slvt  l=20n  nfin=240

* Every leg is built from one 11-fin unit, one unit for bit 0 up to eight for
* bit 3, interleaved in one array, so a threshold offset moves the code-15
* current by one unit's share. A 12-fin unit put the code-15 pulse at 2.58 mA
* at ff_cold in a zero.
Nd00   sd     g0     vss    vss    nmos_lvt   l=20n  nfin=11       $ 140 uA a unit
Nd10   sd     g1     vss    vss    nmos_lvt   l=20n  nfin=11
Nd11   sd     g1     vss    vss    nmos_lvt   l=20n  nfin=11
Nd20   sd     g2     vss    vss    nmos_lvt   l=20n  nfin=11
Nd21   sd     g2     vss    vss    nmos_lvt   l=20n  nfin=11
Nd22   sd     g2     vss    vss    nmos_lvt   l=20n  nfin=11
Nd23   sd     g2     vss    vss    nmos_lvt   l=20n  nfin=11
Nd30   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11       $ 165 fins in all
Nd31   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11
Nd32   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11
Nd33   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11
Nd34   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11
Nd35   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11
Nd36   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11
Nd37   sd     g3     vss    vss    nmos_lvt   l=20n  nfin=11

* Leg gates follow the code alone and stay at vbi in idle. Switching them at
* wake would charge 165 fins of gate from the shared vbi line and pull the
* main driver's tail down for several nanoseconds. The pass gates scale with
* their legs, because sd couples into each gate on every pulse and a 2-fin
* pass gate left the largest leg's gate low for most of a pulse.

* bit 0
Nn0n   eb0    code0  vss    vss    nmos_lvt   l=20n  nfin=1
Nn0p   eb0    code0  vdd    vdd    pmos_lvt   l=20n  nfin=1
Ni0n   e0     eb0    vss    vss    nmos_lvt   l=20n  nfin=1
Ni0p   e0     eb0    vdd    vdd    pmos_lvt   l=20n  nfin=1
Ng0n   g0     e0     vbi    vss    nmos_lvt   l=20n  nfin=3      $ one fin of pass gate for four of leg
Ng0p   g0     eb0    vbi    vdd    pmos_lvt   l=20n  nfin=3
Ng0d   g0     eb0    vss    vss    nmos_lvt   l=20n  nfin=2

* bit 1
Nn1n   eb1    code1  vss    vss    nmos_lvt   l=20n  nfin=1
Nn1p   eb1    code1  vdd    vdd    pmos_lvt   l=20n  nfin=1
Ni1n   e1     eb1    vss    vss    nmos_lvt   l=20n  nfin=1
Ni1p   e1     eb1    vdd    vdd    pmos_lvt   l=20n  nfin=1
Ng1n   g1     e1     vbi    vss    nmos_lvt   l=20n  nfin=6
Ng1p   g1     eb1    vbi    vdd    pmos_lvt   l=20n  nfin=6
Ng1d   g1     eb1    vss    vss    nmos_lvt   l=20n  nfin=2

* bit 2
Nn2n   eb2    code2  vss    vss    nmos_lvt   l=20n  nfin=1
Nn2p   eb2    code2  vdd    vdd    pmos_lvt   l=20n  nfin=1
Ni2n   e2     eb2    vss    vss    nmos_lvt   l=20n  nfin=1
Ni2p   e2     eb2    vdd    vdd    pmos_lvt   l=20n  nfin=1
Ng2n   g2     e2     vbi    vss    nmos_lvt   l=20n  nfin=12
Ng2p   g2     eb2    vbi    vdd    pmos_lvt   l=20n  nfin=12
Ng2d   g2     eb2    vss    vss    nmos_lvt   l=20n  nfin=2

* bit 3
Nn3n   eb3    code3  vss    vss    nmos_lvt   l=20n  nfin=1
Nn3p   eb3    code3  vdd    vdd    pmos_lvt   l=20n  nfin=1
Ni3n   e3     eb3    vss    vss    nmos_lvt   l=20n  nfin=1
Ni3p   e3     eb3    vdd    vdd    pmos_lvt   l=20n  nfin=1
Ng3n   g3     e3     vbi    vss    nmos_lvt   l=20n  nfin=24
Ng3p   g3     eb3    vbi    vdd    pmos_lvt   l=20n  nfin=24
Ng3d   g3     eb3    vss    vss    nmos_lvt   l=20n  nfin=2

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------

Cw1    pdb    vss    {0.15f*wire}
Cw2    vbt    vss    {0.15f*wire}
Cw3    a1p    vss    {0.15f*wire}
Cw4    a1n    vss    {0.15f*wire}
Cw5    sa     vss    {0.15f*wire}
Cw6    pb     vss    {0.15f*wire}
Cw7    gp     vss    {0.15f*wire}
Cw8    gn     vss    {0.15f*wire}
Cw9    sg     vss    {0.15f*wire}
Cw10   xp     vss    {0.15f*wire}
Cw11   xn     vss    {0.15f*wire}
Cw12   s1     vss    {0.15f*wire}
Cw13   s2     vss    {0.15f*wire}
Cw14   yhp    vss    {0.15f*wire}
Cw15   yhn    vss    {0.15f*wire}
Cw16   yp     vss    {0.15f*wire}
Cw17   yn     vss    {0.15f*wire}
Cw18   sy     vss    {0.15f*wire}
Cw19   sd     vss    {0.15f*wire}
Cw20   out    vss    {0.15f*wire}
Cw21   dump   vss    {0.15f*wire}
Cw22   eb0    vss    {0.15f*wire}
Cw23   e0     vss    {0.15f*wire}
Cw24   g0     vss    {0.15f*wire}
Cw25   eb1    vss    {0.15f*wire}
Cw26   e1     vss    {0.15f*wire}
Cw27   g1     vss    {0.15f*wire}
Cw28   eb2    vss    {0.15f*wire}
Cw29   e2     vss    {0.15f*wire}
Cw30   g2     vss    {0.15f*wire}
Cw31   eb3    vss    {0.15f*wire}
Cw32   e3     vss    {0.15f*wire}
Cw33   g3     vss    {0.15f*wire}

.ends pulse_switch
