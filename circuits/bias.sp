* -----------------------------------------------------------------------------
* bias.sp  IREF mirror, CML tail bias and their start-up
* -----------------------------------------------------------------------------

.subckt bias iref vbn vbi vdd vss

* IREF diode. The series slvt device holds the diode's drain near 0.2 V rather
* than at its gate level, so a tail at vbi with 0.15 to 0.4 V across it carries
* the diode's current per fin within about 10%.
Nref  rdrn  iref  vss   vss   nmos_lvt   l=20n  nfin=4      $ 50 uA at 12.5 uA/fin
Ncas  iref  iref  rdrn  vss   nmos_slvt  l=20n  nfin=24     $ about 2 uA/fin
Cref  iref  vss   {20f*cscale}                              $ damps the stiff diode node under a current source

* vbi filter, 2 kohm with its switch, open during start-up
Rvbi  iref  vf    {1.6k*rscale}
Nfsn  vf    boff  vbi   vss   nmos_lvt   l=20n  nfin=8      $ about 0.4 kohm on
Nfsp  vf    bon   vbi   vdd   pmos_lvt   l=20n  nfin=8
Cvbi  vbi   vss   {500f*cscale}

* replica half-circuit, 4 fins with 6.4 kohm, tapped at 0.75 of its drop
Rrp1  vdd   rtap  {4.8k*rscale}
Rrp2  rtap  rout  {1.6k*rscale}
Nrsw  rout  vdd   rtail vss   nmos_slvt  l=20n  nfin=6      $ pair at 1.5x tail fins
Nrtl  rtail vbn   vss   vss   nmos_lvt   l=20n  nfin=4

* Two copies of the off half leak from the tail at the stage's low level, so
* the load drops the swing less the high-side sag, not the tail current.
Nrof  vdd   rout  rtail vss   nmos_slvt  l=20n  nfin=12

* Swing reference, 0.251 V at the tap for 0.7 V (0.335 V of swing), in
* proportion to VDD. The slow supply still leaves 318 mV, above the 300 mV a
* latch needs, where 0.32 V scaled to 304 mV and the replica lost up to 5 mV.
Rrf1  vdd   ftap  {25.1k*rscale}
Rrf2  ftap  vss   {44.9k*rscale}

* error amplifier
Natl  atail vbi   vss   vss   nmos_lvt   l=20n  nfin=2      $ 25 uA
Nain  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=4
Naip  ctl   rtap  atail vss   nmos_slvt  l=20n  nfin=4
Nlda  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=6
Nldb  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=6

* output stage
Nopu  vbn   ctl   vdd   vdd   pmos_slvt  l=20n  nfin=36     $ same density as Nldb, 3x slew
Nopd  vbn   vbi   vss   vss   nmos_lvt   l=20n  nfin=6      $ 75 uA
Cvbn  vbn   vss   {3p*cscale}

* vbn start-up, pulls vbn up until it passes the inverter's threshold
Nkip  kick  vbn   vdd   vdd   pmos_lvt   l=20n  nfin=1
Nkin  kick  vbn   vss   vss   nmos_lvt   l=20n  nfin=2
Nsu   vdd   kick  vbn   vss   nmos_lvt   l=20n  nfin=24     $ 3 pF past 0.3 V in about 1 ns

* -----------------------------------------------------------------------------
* vbi start-up
* -----------------------------------------------------------------------------

* Timer, 4 ns at tt, 3 to 5.5 ns over corners. Ctm recharges through Rtm on
* every power-up, so the boost runs again after a supply loss.
Rtm   vdd   tm    {58k*rscale}
Ctm   tm    vss   {100f*cscale}
Nt0n  tx1   tm    vss   vss   nmos_lvt   l=20n  nfin=1
Nt0p  tx1   tm    vdd   vdd   pmos_lvt   l=20n  nfin=1
Nt9n  tx2   tx1   vss   vss   nmos_lvt   l=20n  nfin=1
Nt9p  tx2   tx1   vdd   vdd   pmos_lvt   l=20n  nfin=1
Nt1n  su    tx2   vss   vss   nmos_lvt   l=20n  nfin=8      $ drives the 192-fin switch
Nt1p  su    tx2   vdd   vdd   pmos_lvt   l=20n  nfin=8
Nt2n  sub   su    vss   vss   nmos_lvt   l=20n  nfin=8
Nt2p  sub   su    vdd   vdd   pmos_lvt   l=20n  nfin=8

* The boost and the filter switch follow two gates later, so the boost is cut
* from vbi before its own devices turn off and give no step on vbi.
Nt3n  sd1   sub   vss   vss   nmos_lvt   l=20n  nfin=1
Nt3p  sd1   sub   vdd   vdd   pmos_lvt   l=20n  nfin=1
Nt4n  sd2   sd1   vss   vss   nmos_lvt   l=20n  nfin=1
Nt4p  sd2   sd1   vdd   vdd   pmos_lvt   l=20n  nfin=1
Nt5n  bon   sd2   vss   vss   nmos_lvt   l=20n  nfin=4
Nt5p  bon   sd2   vdd   vdd   pmos_lvt   l=20n  nfin=4
Nt6n  boff  bon   vss   vss   nmos_lvt   l=20n  nfin=4
Nt6p  boff  bon   vdd   vdd   pmos_lvt   l=20n  nfin=4

* The amplifier sets the PMOS gate so that a copy of the IREF diode at 1x sits
* at the diode's own voltage. The 48x copy then sits there too, because both
* PMOS devices see the same gate and nearly the same drain.
Risl  iref  ir2   {20k*rscale}                              $ keeps switching off the IREF node
Nla   ad    ad    vdd   vdd   pmos_lvt   l=20n  nfin=8
Nlb   bpd   ad    vdd   vdd   pmos_lvt   l=20n  nfin=8
Noap  bpd   ir2   ot    vss   nmos_lvt   l=20n  nfin=8
Noan  ad    rep   ot    vss   nmos_lvt   l=20n  nfin=8
Not   ot    ir2   ots   vss   nmos_lvt   l=20n  nfin=4      $ 50 uA
Nots  ots   bon   vss   vss   nmos_lvt   l=20n  nfin=8
Ngpu  bpd   bon   vdd   vdd   pmos_lvt   l=20n  nfin=2

* 1x copy, 50 uA
Npbd  rep   bpd   vdd   vdd   pmos_lvt   l=20n  nfin=20     $ gate near ad at 50 uA, so the amplifier is balanced
Nrc   rep   rep   rd2   vss   nmos_slvt  l=20n  nfin=24
Nrr   rd2   rep   vss   vss   nmos_lvt   l=20n  nfin=4

* 48x copy, 2.4 mA while it runs, switched onto vbi
Npbo  bdt   bpd   vdd   vdd   pmos_lvt   l=20n  nfin=960
Nbdc  bdt   bdt   bdd   vss   nmos_slvt  l=20n  nfin=1152
Nbdr  bdd   bdt   vss   vss   nmos_lvt   l=20n  nfin=192
Nbdz  bdt   boff  vss   vss   nmos_lvt   l=20n  nfin=2
Nbtn  bdt   su    vbi   vss   nmos_lvt   l=20n  nfin=192    $ about 0.1 kohm, vbi follows within 1 mV
Nbtp  bdt   sub   vbi   vdd   pmos_lvt   l=20n  nfin=192

* wire load
Cw1   iref  vss   {0.15f*wire}
Cw2   rdrn  vss   {0.15f*wire}
Cw3   vbi   vss   {0.15f*wire}
Cw4   rtap  vss   {0.15f*wire}
Cw5   rout  vss   {0.15f*wire}
Cw6   rtail vss   {0.15f*wire}
Cw7   ftap  vss   {0.15f*wire}
Cw8   atail vss   {0.15f*wire}
Cw9   adio  vss   {0.15f*wire}
Cw10  ctl   vss   {0.15f*wire}
Cw11  vbn   vss   {0.15f*wire}
Cw12  kick  vss   {0.15f*wire}
Cw13  vf    vss   {0.15f*wire}
Cw14  tm    vss   {0.15f*wire}
Cw15  su    vss   {0.15f*wire}
Cw16  sub   vss   {0.15f*wire}
Cw17  bon   vss   {0.15f*wire}
Cw18  boff  vss   {0.15f*wire}
Cw19  ir2   vss   {0.15f*wire}
Cw20  ad    vss   {0.15f*wire}
Cw21  bpd   vss   {0.15f*wire}
Cw22  ot    vss   {0.15f*wire}
Cw23  rep   vss   {0.15f*wire}
Cw24  bdt   vss   {0.15f*wire}
Cw25  tx1   vss   {0.15f*wire}
Cw26  tx2   vss   {0.15f*wire}
Cw27  sd1   vss   {0.15f*wire}
Cw28  sd2   vss   {0.15f*wire}
Cw29  ots   vss   {0.15f*wire}
Cw30  rd2   vss   {0.15f*wire}
Cw31  bdd   vss   {0.15f*wire}

.ends bias
