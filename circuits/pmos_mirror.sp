* -----------------------------------------------------------------------------
* pmos_mirror.sp  Falling-edge pulse mirror into TXP
* -----------------------------------------------------------------------------

.subckt pmos_mirror in out vbi vdd vss

* The output has 0.8 of the input's fins. With TXP at its one level it has
* more voltage across it than the input, and the FinFET's output conductance
* would otherwise source more than the DAC sinks. The ratio leaves room for
* mismatch: at 0.88 the worst of the 20 mismatch seeds reached a gain
* of 107.8 % at ff_cold, and at 0.8 it reaches 96.8 %.

* Both devices are 16-fin units of one interleaved array, 25 in and 20 out,
* so a threshold offset of one unit moves the ratio by its share alone. At
* 6.25 uA/fin the input sits lower than at 3.1, and the falling DAC keeps
* 240 mV at ss_cold.
Nmin00  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16           $ 400 fins
Nmin01  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin02  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin03  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin04  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin05  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin06  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin07  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin08  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin09  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin10  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin11  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin12  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin13  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin14  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin15  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin16  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin17  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin18  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin19  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin20  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin21  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin22  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin23  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmin24  in     in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou00  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16           $ 320 fins, 0.8x
Nmou01  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou02  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou03  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou04  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou05  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou06  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou07  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou08  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou09  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou10  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou11  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou12  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou13  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou14  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou15  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou16  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou17  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou18  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16
Nmou19  out    in     vdd    vdd    pmos_slvt  l=20n  nfin=16

* standing current and its cancellation at out
Nstd    in     vbi    vss    vss    nmos_lvt   l=20n  nfin=4                $ 50 uA
Ncnl    out    vbi    vss    vss    nmos_lvt   l=20n  nfin=4                $ 50 uA against the mirrored 40 uA

* wire load
Cw1     in     vss    {0.15f*wire}
Cw2     out    vss    {0.15f*wire}

.ends pmos_mirror
