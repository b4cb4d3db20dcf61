Bias start-up from power-up in mission with the clocks held, loaded as in the lane

* -----------------------------------------------------------------------------
* bias_startup_mission.sp  vbi and vbn settle from power-up, tails on
* -----------------------------------------------------------------------------

.include benches/bias_startup_lane.inc

* mission, every tail on
Vpd    pdsrc    0        0

* The step is capped at 10 ps. Larger steps lose Newton at the IREF node during
* the supply ramp and at the boost's release, and the last 8 ns of the 32 ns
* show that the final values hold.
.control
tran 1p 32n 0 10p uic
wrdata mission.txt v(vbi) v(vbn)
rusage cputime
.endc
.end
