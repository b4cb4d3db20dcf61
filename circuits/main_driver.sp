* -----------------------------------------------------------------------------
* main_driver.sp  Back-terminated CML modulation driver, 8 mA
* -----------------------------------------------------------------------------

.subckt main_driver inp inn txp txn vbi vdd vss

* back-termination
Rtp   vdd   txp   {50*rscale}
Rtn   vdd   txn   {50*rscale}

* gate divider
* The pair's gate takes 0.7 of the predriver's levels, 0.46 V high at
* ss_cold, which holds the tail node near 0.17 V there. The pair then keeps
* more of its current at TXP's lowest point than with its gate at VDD. Both
* gates pass their mid level together at every crossing, where the tail node
* dips about 60 mV, and the ratio is set for 0.1 V of tail headroom at that
* dip. Cap and Can compensate the divider for most of the gate's capacitance,
* and their load sets the predriver's least swing at ss_hot.
Rap   inp   gp    {5k*rscale}
Rbp   gp    vss   {11.5k*rscale}
Cap   inp   gp    {155f*cscale}
Ran   inn   gn    {5k*rscale}
Rbn   gn    vss   {11.5k*rscale}
Can   inn   gn    {155f*cscale}

* switching pair
Nsp   txp   gp    tail  vss   nmos_slvt  l=20n  nfin=2560   $ 3 uA/fin on
Nsn   txn   gn    tail  vss   nmos_slvt  l=20n  nfin=2560

* tail, sixteen interleaved units at 1.6 uA/fin
Nt00  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt01  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt02  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt03  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt04  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt05  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt06  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt07  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt08  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt09  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt10  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt11  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt12  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt13  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt14  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320
Nt15  tail  vbt   vss   vss   nmos_lvt   l=20n  nfin=320

* reference current, 200 uA from IREF
* Ncs holds the drain of Nbi near the IREF diode's own, as in the bias block.
Nbi0  bc    vbi   vss   vss   nmos_lvt   l=20n  nfin=4
Nbi1  bc    vbi   vss   vss   nmos_lvt   l=20n  nfin=4
Nbi2  bc    vbi   vss   vss   nmos_lvt   l=20n  nfin=4
Nbi3  bc    vbi   vss   vss   nmos_lvt   l=20n  nfin=4
Ncs   bp    vbi   bc    vss   nmos_slvt  l=20n  nfin=96
Nbp0  bp    bp    vdd   vdd   pmos_slvt  l=20n  nfin=12
Nbp1  bp    bp    vdd   vdd   pmos_slvt  l=20n  nfin=12
Nbp2  bp    bp    vdd   vdd   pmos_slvt  l=20n  nfin=12
Nbp3  bp    bp    vdd   vdd   pmos_slvt  l=20n  nfin=12
Nbm0  vbd   bp    vdd   vdd   pmos_slvt  l=20n  nfin=12
Nbm1  vbd   bp    vdd   vdd   pmos_slvt  l=20n  nfin=12
Nbm2  vbd   bp    vdd   vdd   pmos_slvt  l=20n  nfin=12
Nbm3  vbd   bp    vdd   vdd   pmos_slvt  l=20n  nfin=12

* replica of pair and tail at 1/38
* The replica pair's gate is at the pair's high level, so the replica tail
* works at the main tail's drain voltage and the tail current does not depend
* on how far it is out of saturation.
Rrc   vdd   gr    {5k*rscale}
Rrd   gr    vss   {11.5k*rscale}
Nrp   vbd   gr    rt    vss   nmos_slvt  l=20n  nfin=68
Nrt0  rt    vbd   vss   vss   nmos_lvt   l=20n  nfin=34
Nrt1  rt    vbd   vss   vss   nmos_lvt   l=20n  nfin=34
Nrt2  rt    vbd   vss   vss   nmos_lvt   l=20n  nfin=34
Nrt3  rt    vbd   vss   vss   nmos_lvt   l=20n  nfin=34

* The tail gate is filtered locally because the tail drain couples its overlap
* capacitance into vbt on every edge. The filter is small and the reference
* 200 uA because only the reference current charges vbd and vbt at power-up.
* With 100 uA, 2 kohm and 400 fF the tail carried 38 % of its current 3.75 ns
* after power-up at ss_hot, when the lane requests the idle exit.
Rbg   vbd   vbt   {500*rscale}
Cbg   vbt   vss   {100f*cscale}

* wire load
Cw1   txp   vss   {0.15f*wire}
Cw2   txn   vss   {0.15f*wire}
Cw3   tail  vss   {0.15f*wire}
Cw4   vbt   vss   {0.15f*wire}
Cw5   gp    vss   {0.15f*wire}
Cw6   gn    vss   {0.15f*wire}
Cw7   vbd   vss   {0.15f*wire}

.ends main_driver
