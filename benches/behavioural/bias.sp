* -----------------------------------------------------------------------------
* bias.sp  Behavioural bias lines at their typical levels
* -----------------------------------------------------------------------------

.subckt bias iref vbn vbi vdd vss

* IREF lands on a 4-fin diode at 0.42 V
Riref  iref  vss   8.4k

* bias lines
Vvbn   vbn   vss   0.44     $ tail gate for 0.32 V swing at tt
Vvbi   vbi   vss   0.42     $ mirror gate, 12.5 uA/fin at tt

.ends bias
