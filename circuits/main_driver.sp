* -----------------------------------------------------------------------------
* main_driver.sp  Back-terminated CML modulation driver, 8 mA
* -----------------------------------------------------------------------------

.subckt main_driver inp inn txp txn vbi vdd vss

* back-termination
Rtp   vdd   txp   {50*rscale}
Rtn   vdd   txn   {50*rscale}

* switching pair
Nsp   txp   inp   tail  vss   nmos_lvt   l=20n  nfin=640   $ 12.5 uA/fin on, so the common source sits at 0.20 V at ss, under TXP's low point
Nsn   txn   inn   tail  vss   nmos_lvt   l=20n  nfin=640

* tail, IREF mirror
Ntail tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=640   $ 8 mA at 12.5 uA/fin

* The tail gate is filtered locally because the tail drain couples 640 fins
* of overlap capacitance into the shared vbi line on every edge.
Rbg   vbi   vbg   {2k*rscale}
Cbg   vbg   vss   {200f*cscale}

* wire load
Cw1   txp   vss   {0.15f*wire}
Cw2   txn   vss   {0.15f*wire}
Cw3   tail  vss   {0.15f*wire}
Cw4   vbg   vss   {0.15f*wire}

.ends main_driver
