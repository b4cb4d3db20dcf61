Bias start-up from power-up in idle, loaded as in the lane

* -----------------------------------------------------------------------------
* bias_startup.sp  vbi and vbn settle from power-up in idle
* -----------------------------------------------------------------------------

.include benches/bias_startup_lane.inc

* idle, as the lane starts
Vpd    pdsrc    0        pwl(0 0 100p {vdd})

* The step is capped at 10 ps. Larger steps lose Newton at the IREF node during
* the supply ramp and at the boost's release, and the last 8 ns of the 32 ns
* show that the final values hold.
.control
tran 1p 32n 0 10p uic
wrdata idle.txt v(vbi) v(vbn)
rusage cputime
.endc
.end
