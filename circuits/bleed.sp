* -----------------------------------------------------------------------------
* bleed.sp  TXP mean-level sink, servoed on a termination replica
* -----------------------------------------------------------------------------

.subckt bleed txp vbi vdd vss

* sink at TXP
Nsnk  txp   vb    vss   vss   nmos_lvt   l=20n  nfin=256    $ 2.8 mA at tt, 1.7 to 4.5 mA over corners

* termination replica at 1/128
Rrt1  vdd   btap  {4.8k*rscale}
Rrt2  btap  bout  {1.6k*rscale}
Rrtn  vdd   bnrep {6.4k*rscale}
Ndsa  bout  mtap  dtail vss   nmos_slvt  l=20n  nfin=6      $ driver pair, balanced as in idle
Ndsb  bnrep mtap  dtail vss   nmos_slvt  l=20n  nfin=6
Ndtl  dtail vbi   vss   vss   nmos_lvt   l=20n  nfin=5      $ driver tail
Nsnr  bout  vb    vss   vss   nmos_lvt   l=20n  nfin=2

* The mean is held 0.476 of VDD below VDD (0.333 V at tt) rather than 0.28 V,
* which leaves the mirrors at TXP's peak and the tails at its trough at least
* 0.1 V each at every corner.
Rrf1  vdd   mtap  {16k*rscale}                              $ CML mid-level
Rrf2  mtap  ftap  {9k*rscale}                               $ mean level at the 0.75 tap
Rrf3  ftap  vss   {45k*rscale}

* error amplifier
Natl  atail vbi   vss   vss   nmos_lvt   l=20n  nfin=2      $ 25 uA
Nain  adio  ftap  atail vss   nmos_slvt  l=20n  nfin=4
Naip  ctl   btap  atail vss   nmos_slvt  l=20n  nfin=4
Nlda  adio  adio  vdd   vdd   pmos_slvt  l=20n  nfin=6
Nldb  ctl   adio  vdd   vdd   pmos_slvt  l=20n  nfin=6

* output stage
Nopu  vb    ctl   vdd   vdd   pmos_slvt  l=20n  nfin=12     $ same density as Nldb
Nopd  vb    vbi   vss   vss   nmos_lvt   l=20n  nfin=2      $ 25 uA
Cvb   vb    vss   {1p*cscale}

* wire load
Cw1   txp   vss   {0.15f*wire}
Cw2   vb    vss   {0.15f*wire}
Cw3   btap  vss   {0.15f*wire}
Cw4   bout  vss   {0.15f*wire}
Cw5   bnrep vss   {0.15f*wire}
Cw6   dtail vss   {0.15f*wire}
Cw7   mtap  vss   {0.15f*wire}
Cw8   ftap  vss   {0.15f*wire}
Cw9   atail vss   {0.15f*wire}
Cw10  adio  vss   {0.15f*wire}
Cw11  ctl   vss   {0.15f*wire}

.ends bleed
