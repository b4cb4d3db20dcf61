* -----------------------------------------------------------------------------
* pmos_mirror.sp  Falling-edge pulse mirror into TXP
* -----------------------------------------------------------------------------

.subckt pmos_mirror in out vbi vdd vss

* mirror
Nmin  in    in    vdd   vdd   pmos_slvt  l=20n  nfin=800    $ 3.1 uA/fin at 2.5 mA keeps in within 0.3 V of VDD
Nmou  out   in    vdd   vdd   pmos_slvt  l=20n  nfin=704    $ 0.88x, out at most in at TXP's one level

* standing current and its cancellation at out
Nstd  in    vbi   vss   vss   nmos_lvt   l=20n  nfin=4      $ 50 uA
Ncnl  out   vbi   vss   vss   nmos_lvt   l=20n  nfin=4      $ takes back the mirrored 50 uA at TXP's mean

* wire load
Cw1   in    vss   {0.15f*wire}
Cw2   out   vss   {0.15f*wire}

.ends pmos_mirror
