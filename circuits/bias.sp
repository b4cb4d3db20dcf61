* -----------------------------------------------------------------------------
* bias.sp  IREF mirror and constant-swing CML tail bias
* -----------------------------------------------------------------------------

.subckt bias iref vbn vbi vdd vss

* IREF diode. The series slvt device holds the diode's drain near 0.2 V rather
* than at its gate level, so a tail at vbi with 0.15 to 0.4 V across it carries
* the diode's current per fin within about 10%.
Nref  rdrn  iref  vss   vss   nmos_lvt   l=20n  nfin=4      $ 50 uA at 12.5 uA/fin
Ncas  iref  iref  rdrn  vss   nmos_slvt  l=20n  nfin=24     $ about 2 uA/fin

* vbi filter
Rvbi  iref  vbi   {2k*rscale}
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

* start-up, pulls vbn up until it passes the inverter's threshold
Nkip  kick  vbn   vdd   vdd   pmos_lvt   l=20n  nfin=1
Nkin  kick  vbn   vss   vss   nmos_lvt   l=20n  nfin=2
Nsu   vdd   kick  vbn   vss   nmos_lvt   l=20n  nfin=24     $ 3 pF past 0.3 V in about 1 ns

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

.ends bias
