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

* tail, IREF mirror, sixteen interleaved units
Nt00  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40    $ 8 mA at 12.5 uA/fin in all
Nt01  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt02  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt03  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt04  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt05  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt06  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt07  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt08  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt09  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt10  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt11  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt12  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt13  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt14  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40
Nt15  tail  vbg   vss   vss   nmos_lvt   l=20n  nfin=40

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
