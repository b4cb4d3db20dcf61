* -----------------------------------------------------------------------------
* farend.sp  Off-die load of TXP and TXN, with loopback
* -----------------------------------------------------------------------------

.include trace.sp
.include laser.sp
.include receiver.sp

* =============================================================================
* TXP: pad, trace, coupling, bond wire, laser
* =============================================================================

* The driver sinks current from TXP for a one. The laser hangs from its supply with
* the cathode towards the chip, so that sinking raises the laser current.

.subckt farend txp pmw rxp rxn vss

Cpad     txp      vss      {150f*cscale}
Xtrace   txp      line     vss       farend_trace
Ccouple  line     bond     100n
Lbond    bond     cathode  0.5n

* The leak gives the bond-wire node a DC path. Without it the operating point
* meets a singular matrix before the laser junction turns on.
Rleak    line     bond     1g

* laser, its supply and bias-tee
Xlaser   anode    cathode  pmw       farend_laser
Vlaser   anode    vss      3.3
Lbias    cathode  tee      1u
Ibias    tee      vss      4m

Xrx      pmw      rxp      rxn       vss       farend_receiver

.ends farend

* =============================================================================
* TXN: pad and a matched load
* =============================================================================

* A terminated trace looks like 50 ohm from the pad, so the trace is left out
* here to halve the cost of the channel in a lane run.

.subckt farend_dummy txn vss

Cpad     txn      vss      {150f*cscale}
Ccouple  txn      term     100n
Rterm    term     vss      50

.ends farend_dummy
