* -----------------------------------------------------------------------------
* bleed.sp  TXP mean-level sink, servoed on a termination replica
* -----------------------------------------------------------------------------

.subckt bleed txp vbi vdd vss

* Every device that sets the mean is drawn as units of one interleaved array
* with its match: the sink with the replica's sink, the replica pair and tail,
* and the error amplifier's pair and loads. A threshold offset then moves the
* mean by one unit's share.

* sink at TXP
Nsnk0  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32        $ 256 fins, 2.8 mA at tt, 1.7 to 4.5 mA over corners
Nsnk1  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32
Nsnk2  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32
Nsnk3  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32
Nsnk4  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32
Nsnk5  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32
Nsnk6  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32
Nsnk7  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=32

* termination replica at 1/64
Rrt1   vdd   btap  {2.4k*rscale}
Rrt2   btap  bout  {0.8k*rscale}
Rrtn   vdd   bnrep {3.2k*rscale}
Ndsa0  bout  mtap  dtail vss   nmos_slvt  l=20n  nfin=3         $ driver pair, balanced as in idle
Ndsa1  bout  mtap  dtail vss   nmos_slvt  l=20n  nfin=3
Ndsa2  bout  mtap  dtail vss   nmos_slvt  l=20n  nfin=3
Ndsa3  bout  mtap  dtail vss   nmos_slvt  l=20n  nfin=3
Ndsb0  bnrep mtap  dtail vss   nmos_slvt  l=20n  nfin=3
Ndsb1  bnrep mtap  dtail vss   nmos_slvt  l=20n  nfin=3
Ndsb2  bnrep mtap  dtail vss   nmos_slvt  l=20n  nfin=3
Ndsb3  bnrep mtap  dtail vss   nmos_slvt  l=20n  nfin=3
Ndtl0  dtail vbi   vss   vss   nmos_lvt   l=20n  nfin=2         $ driver tail
Ndtl1  dtail vbi   vss   vss   nmos_lvt   l=20n  nfin=2
Ndtl2  dtail vbi   vss   vss   nmos_lvt   l=20n  nfin=2
Ndtl3  dtail vbi   vss   vss   nmos_lvt   l=20n  nfin=2
Ndtl4  dtail vbi   vss   vss   nmos_lvt   l=20n  nfin=2
Nsnr0  bout  vb    vss   vss   nmos_lvt   l=20n  nfin=1
Nsnr1  bout  vb    vss   vss   nmos_lvt   l=20n  nfin=1
Nsnr2  bout  vb    vss   vss   nmos_lvt   l=20n  nfin=1
Nsnr3  bout  vb    vss   vss   nmos_lvt   l=20n  nfin=1

* The mean is held 0.476 of VDD below VDD (0.333 V at tt) rather than 0.28 V,
* which leaves the mirrors at TXP's peak and the tails at its trough at least
* 0.1 V each at every corner.
Rrf1   vdd   mtap  {16k*rscale}                              $ CML mid-level
Rrf2   mtap  ftap  {9k*rscale}                               $ mean level at the 0.75 tap
Rrf3   ftap  vss   {45k*rscale}

* error amplifier
Natl   atail vbi   vss   vss   nmos_lvt   l=20n  nfin=2       $ 25 uA
Nain0  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Nain1  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Nain2  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Nain3  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Nain4  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Nain5  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Nain6  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Nain7  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=1
Naip0  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Naip1  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Naip2  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Naip3  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Naip4  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Naip5  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Naip6  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Naip7  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=1
Nlda0  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nlda1  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nlda2  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nlda3  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nlda4  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nlda5  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nldb0  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nldb1  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nldb2  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nldb3  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nldb4  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=1
Nldb5  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=1

* output stage
Nopu   vb    ctl   vdd   vdd   pmos_slvt  l=20n  nfin=12      $ same density as Nldb
Nopd   vb    vbi   vss   vss   nmos_lvt   l=20n  nfin=2       $ 25 uA
Cvb    vb    vss   {1p*cscale}

* wire load
Cw1    txp   vss   {0.15f*wire}
Cw2    vb    vss   {0.15f*wire}
Cw3    btap  vss   {0.15f*wire}
Cw4    bout  vss   {0.15f*wire}
Cw5    bnrep vss   {0.15f*wire}
Cw6    dtail vss   {0.15f*wire}
Cw7    mtap  vss   {0.15f*wire}
Cw8    ftap  vss   {0.15f*wire}
Cw9    atail vss   {0.15f*wire}
Cw10   adio  vss   {0.15f*wire}
Cw11   ctl   vss   {0.15f*wire}

.ends bleed
