* -----------------------------------------------------------------------------
* pmos_mirror.sp  Falling-edge pulse mirror into TXP
* -----------------------------------------------------------------------------

.subckt pmos_mirror in out vbi vdd vss

* The output has fewer fins than the input. With TXP at its one level it has
* 0.42 V across it against the input's 0.27 V, and the FinFET's output
* conductance would otherwise source about a quarter more than the DAC sinks.
Nmin  in    in    vdd   vdd   pmos_slvt  l=20n  nfin=800    $ 3.1 uA/fin at 2.5 mA keeps in within 0.3 V of VDD
Nmou  out   in    vdd   vdd   pmos_slvt  l=20n  nfin=704    $ 0.88x, under the DAC's current with TXP at its one level

* standing current and its cancellation at out
Nstd  in    vbi   vss   vss   nmos_lvt   l=20n  nfin=4      $ 50 uA
Ncnl  out   vbi   vss   vss   nmos_lvt   l=20n  nfin=4      $ takes back the mirrored 50 uA at TXP's mean

* wire load
Cw1   in    vss   {0.15f*wire}
Cw2   out   vss   {0.15f*wire}

.ends pmos_mirror
