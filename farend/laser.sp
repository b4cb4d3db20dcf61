* -----------------------------------------------------------------------------
* laser.sp  VCSEL with series resistance and parasitic capacitance
* -----------------------------------------------------------------------------

.model farend_vcsel vcsel

.subckt farend_laser anode cathode pmw

* The junction adds 13 ohm at 4 mA, so the laser looks like 50 ohm at its bias
Rseries  anode     junction  37
Nvcsel   junction  cathode   pmw   farend_vcsel
Cpar     anode     cathode   1p

.ends farend_laser
