* -----------------------------------------------------------------------------
* receiver.sp  Linear photodiode and TIA model for the loopback
* -----------------------------------------------------------------------------

* The outputs swing 400 mVppd differential at the settled OMA of the tt lane
* when each side is loaded by 50 ohm, as at the sampler, and twice that when
* left open.

.subckt farend_receiver pmw rxp rxn vss

.param rx_oma_mw  = 1.49847                    $ settled tt OMA, model bench oma_settled_uw
.param rx_vppd    = 0.4                        $ loaded by 50 ohm a side
.param rx_gain    = {2 * rx_vppd / rx_oma_mw}  $ V/mW differential, open circuit

* photocurrent, AC coupled at 1 MHz
Epd      sense   vss     pmw     0       1
Chp      sense   hp      159p
Rhp      hp      vss     1k

* one pole, 20 ps 10-90 %
Etia     amp     vss     hp      vss     1
Rtia     amp     shaped  1k
Ctia     shaped  vss     9.1f

* 50 ohm outputs about VDD - 0.15 V
Vcm      cm      vss     {vdd - 0.15}
Ep       outp    cm      shaped  vss     {rx_gain / 2}
En       outn    cm      shaped  vss     {-rx_gain / 2}
Rp       outp    rxp     50
Rn       outn    rxn     50

.ends farend_receiver
