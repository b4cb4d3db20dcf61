* -----------------------------------------------------------------------------
* bias.sp  IREF mirror, CML tail bias and their start-up
* -----------------------------------------------------------------------------

.subckt bias iref vbn vbi vdd vss

* IREF diode. The series slvt device holds the diode's drain near 0.2 V rather
* than at its gate level, so a tail at vbi with 0.15 to 0.4 V across it carries
* the diode's current per fin within about 10%.
* The diode and the copies of vbi in this block (Natl, Nopd) are drawn as
* 1-fin units of one interleaved array, so that a threshold offset drawn for a
* unit moves the diode and its copies by its share of fins only.
Nref0 rdrn  iref  vss   vss   nmos_lvt   l=20n  nfin=1      $ 4 units, 50 uA at 12.5 uA/fin
Nref1 rdrn  iref  vss   vss   nmos_lvt   l=20n  nfin=1
Nref2 rdrn  iref  vss   vss   nmos_lvt   l=20n  nfin=1
Nref3 rdrn  iref  vss   vss   nmos_lvt   l=20n  nfin=1
Ncas  iref  iref  rdrn  vss   nmos_slvt  l=20n  nfin=24     $ about 2 uA/fin
Cref  iref  vss   {20f*cscale}                              $ damps the stiff diode node under a current source

* vbi filter, open during start-up. The switch adds 1.2 kohm at tt and 1.8 kohm
* at ss_cold to the 1.6 kohm, which lowers the filter's corner.
Rvbi  iref  vf    {1.6k*rscale}
Nfsn  vf    foff  vbi   vss   nmos_lvt   l=20n  nfin=8
Nfsp  vf    fon   vbi   vdd   pmos_lvt   l=20n  nfin=8
Cvbi  vbi   vss   {1.5p*cscale}                             $ holds vbi when the pulse switches wake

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
Natl0 atail vbi   vss   vss   nmos_lvt   l=20n  nfin=1      $ 2 units, 25 uA
Natl1 atail vbi   vss   vss   nmos_lvt   l=20n  nfin=1
Nain  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=4
Naip  ctl   rtap  atail vss   nmos_slvt  l=20n  nfin=4
Nlda  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=6
Nldb  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=6

* output stage
Nopu  vbn   ctl   vdd   vdd   pmos_slvt  l=20n  nfin=36     $ same density as Nldb, 3x slew
Nopd0 vbn   vbi   vss   vss   nmos_lvt   l=20n  nfin=1      $ 6 units, 75 uA
Nopd1 vbn   vbi   vss   vss   nmos_lvt   l=20n  nfin=1
Nopd2 vbn   vbi   vss   vss   nmos_lvt   l=20n  nfin=1
Nopd3 vbn   vbi   vss   vss   nmos_lvt   l=20n  nfin=1
Nopd4 vbn   vbi   vss   vss   nmos_lvt   l=20n  nfin=1
Nopd5 vbn   vbi   vss   vss   nmos_lvt   l=20n  nfin=1
Cvbn  vbn   vss   {3p*cscale}

* vbn start-up, pulls vbn up until it passes the inverter's threshold
Nkip  kick  vbn   vdd   vdd   pmos_lvt   l=20n  nfin=3      $ threshold 0.37 to 0.41 V, under every final vbn
Nkin  kick  vbn   vss   vss   nmos_lvt   l=20n  nfin=1
Nkbp  kickb kick  vdd   vdd   pmos_lvt   l=20n  nfin=2
Nkbn  kickb kick  vss   vss   nmos_lvt   l=20n  nfin=2
Nsup  vbn   kickb vdd   vdd   pmos_lvt   l=20n  nfin=48     $ 3 pF to 0.37 V in 1 ns at ss_cold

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
Nt1n  sus   tx2   vss   vss   nmos_lvt   l=20n  nfin=2
Nt1p  sus   tx2   vdd   vdd   pmos_lvt   l=20n  nfin=2
Nt2n  subs  sus   vss   vss   nmos_lvt   l=20n  nfin=2
Nt2p  subs  sus   vdd   vdd   pmos_lvt   l=20n  nfin=2

* The switch onto vbi opens over about 1 ns, so its gate charge returns to the
* boost while the switch still conducts. A sharp edge left 3 to 4 mV on vbi,
* which the 2 kohm filter then takes 4 ns to remove.
Rsu   sus   su    {50k*rscale}
Rsb   subs  sub   {50k*rscale}

* The boost turns off 2.5 ns later, once vbi is cut from it.
Nt3n  sd1   subs  vss   vss   nmos_lvt   l=20n  nfin=1
Nt3p  sd1   subs  vdd   vdd   pmos_lvt   l=20n  nfin=1
Nt4n  sd2   sd1   vss   vss   nmos_lvt   l=20n  nfin=1
Nt4p  sd2   sd1   vdd   vdd   pmos_lvt   l=20n  nfin=1
Rdl   sd2   sd3   {50k*rscale}
Cdl   sd3   vss   {50f*cscale}
Nt5n  bon   sd3   vss   vss   nmos_lvt   l=20n  nfin=4
Nt5p  bon   sd3   vdd   vdd   pmos_lvt   l=20n  nfin=4
Nt6n  boff  bon   vss   vss   nmos_lvt   l=20n  nfin=4
Nt6p  boff  bon   vdd   vdd   pmos_lvt   l=20n  nfin=4

* The filter switch closes 0.5 ns after the amplifier turns off, once the kick
* that its turn-off gives the IREF node has died away.
Rfd   boff  fd    {50k*rscale}
Cfd   fd    vss   {10f*cscale}
Nt7n  fon   fd    vss   vss   nmos_lvt   l=20n  nfin=1
Nt7p  fon   fd    vdd   vdd   pmos_lvt   l=20n  nfin=1
Nt8n  foff  fon   vss   vss   nmos_lvt   l=20n  nfin=1
Nt8p  foff  fon   vdd   vdd   pmos_lvt   l=20n  nfin=1

* The amplifier sets the PMOS gate so that a copy of the IREF diode at 1x sits
* at the diode's own voltage. The 72x copy then sits there too, because both
* PMOS devices see the same gate and nearly the same drain. The 72x copy
* carries 3.6 mA while it runs. The main driver's own 2 kohm gate filter still
* draws about 20 uA from vbi at 2 ns at the slow corners, which sets the margin.
Risl  iref  ir2   {20k*rscale}                              $ keeps switching off the IREF node
Nla   ad    ad    vdd   vdd   pmos_lvt   l=20n  nfin=8
Nlb   bpd   ad    vdd   vdd   pmos_lvt   l=20n  nfin=8
Noap  bpd   ir2   ot    vss   nmos_lvt   l=20n  nfin=8
Noan  ad    rep   ot    vss   nmos_lvt   l=20n  nfin=8
Not   ot    ir2   ots   vss   nmos_lvt   l=20n  nfin=4      $ 50 uA
Nots  ots   bon   vss   vss   nmos_lvt   l=20n  nfin=8
Ngpu  bpd   bon   vdd   vdd   pmos_lvt   l=20n  nfin=2

* 1x copy, 50 uA
Npbd  rep   bpd   vdd   vdd   pmos_lvt   l=20n  nfin=24     $ gate near ad at 50 uA, so the amplifier is balanced
Nrc   rep   rep   rd2   vss   nmos_slvt  l=20n  nfin=24
Nrr   rd2   rep   vss   vss   nmos_lvt   l=20n  nfin=4

* 72x copy, switched onto vbi
Npbo  bdt   bpd   vdd   vdd   pmos_lvt   l=20n  nfin=1728
Nbdc  bdt   bdt   bdd   vss   nmos_slvt  l=20n  nfin=1728
Nbdr  bdd   bdt   vss   vss   nmos_lvt   l=20n  nfin=288
Nbdz  bdt   boff  vss   vss   nmos_lvt   l=20n  nfin=2
Nbtn  bdt   su    btm   vss   nmos_lvt   l=20n  nfin=288
Nbtr  btm   su    vbi   vss   nmos_rvt   l=20n  nfin=288    $ in series, an lvt alone leaked 1.3 mV off vbi at ff_hot
Nbtp  bdt   sub   vbi   vdd   pmos_lvt   l=20n  nfin=288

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
Cw32  sus   vss   {0.15f*wire}
Cw33  subs  vss   {0.15f*wire}
Cw34  sd3   vss   {0.15f*wire}
Cw35  kickb vss   {0.15f*wire}
Cw36  fd    vss   {0.15f*wire}
Cw37  fon   vss   {0.15f*wire}
Cw38  foff  vss   {0.15f*wire}
Cw39  btm   vss   {0.15f*wire}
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
