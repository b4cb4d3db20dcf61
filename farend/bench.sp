Far end: trace loss and Z0, laser bandwidth and L-I, receiver gain

* -----------------------------------------------------------------------------
* bench.sp  Far-end figures at one corner
* -----------------------------------------------------------------------------

.include $ROOT/farend/farend.sp

* trace between 50 ohm ends, 1 V incident, far end changed for Z0
.param trace_end = 50
Vtrace   src      0        dc 0 ac 2
Rsource  src      near     50
Xtrace   near     far      0        farend_trace
Rload    far      0        {trace_end}

* bare laser from an ideal current source
Ilaser   0        anode    dc 4m ac 1
Nlaser   anode    0        light    farend_vcsel

* bare laser stepped 2 to 6 to 2 mA, 10 ps edges
Istep    0        stepped  pwl(0 2m 0.5n 2m 0.51n 6m 3.5n 6m 3.51n 2m)
Nstep    stepped  0        stepped_light  farend_vcsel

* whole far end from a sink at TXP, 50 ohm back-termination to VDD
Vdd      vdd      0        {vdd}
Rback    vdd      txp      {50*rscale}
Isink    txp      0        dc 4m ac 1
Xfar     txp      pmw      farrxp   farrxn   0        farend
Rfarp    farrxp   0        50
Rfarn    farrxn   0        50

* receiver driven by a light level, 50 ohm loads
Vlight   light_rx 0        dc 0 ac 1
Xrx      light_rx rxp      rxn      0        farend_receiver
Rrxp     rxp      0        50
Rrxn     rxn      0        50

* settled OMA of the tt lane
.csparam lane_oma_mw = 1.49847               $ model bench oma_settled_uw at tt

.control
set num_threads=1

* trace loss at 8 GHz
ac lin 1 8e9 8e9
let trace_loss_db = -db(v(far))
print trace_loss_db

* laser bandwidth at 4 mA
ac dec 100 1e8 3e10
let response = db(v(light)) - db(v(light)[0])
meas ac vcsel_bw_hz when response=-3.0103 fall=1
meas ac vcsel_peaking_db max response

* L-I, line through 2 mA and 6 mA
dc Ilaser 0 8m 0.5m
meas dc light_2ma_mw find v(light) at=2m
meas dc light_6ma_mw find v(light) at=6m
let slope_w_a = (light_6ma_mw - light_2ma_mw) / 4
let threshold_ma = 2 - light_2ma_mw / slope_w_a
let oma_mw = light_6ma_mw - light_2ma_mw
print slope_w_a threshold_ma oma_mw
set oma_value = $&oma_mw

* share of the TXP sink current that reaches the laser, and its bandwidth
ac dec 100 1e8 3e10
let share = mag(v(pmw)) / 400
let farend_response = db(share) - db(share[0])
meas ac farend_bw_hz when farend_response=-3.0103 fall=1
let laser_share = share[0]
print laser_share

* receiver gain, and swing at the OMA just measured and at the lane's
ac lin 1 1e8 1e8
let rx_gain_v_mw = mag(v(rxp) - v(rxn))
let rx_vppd_mv = 1000 * rx_gain_v_mw * $oma_value
let rx_lane_vppd_mv = 1000 * rx_gain_v_mw * lane_oma_mw
print rx_gain_v_mw rx_vppd_mv rx_lane_vppd_mv

* Ringing after each step, in % of the step's OMA. The windows hold the first and
* second extremes of this laser's ringing at 6 mA and at 2 mA.
tran 0.5p 6.5n 0 0.5p
meas tran step_high_mw avg v(stepped_light) from=2.6n  to=3.5n
meas tran step_low_mw  avg v(stepped_light) from=5.6n  to=6.5n
meas tran rise_peak_mw max v(stepped_light) from=0.5n  to=0.62n
meas tran rise_dip_mw  min v(stepped_light) from=0.6n  to=0.75n
meas tran fall_dip_mw  min v(stepped_light) from=3.5n  to=3.69n
meas tran fall_bump_mw max v(stepped_light) from=3.69n to=3.9n
let step_oma = step_high_mw - step_low_mw
let ring_rise_over_pct  = 100 * (rise_peak_mw - step_high_mw) / step_oma
let ring_rise_under_pct = 100 * (step_high_mw - rise_dip_mw) / step_oma
let ring_fall_under_pct = 100 * (step_low_mw - fall_dip_mw) / step_oma
let ring_fall_over_pct  = 100 * (fall_bump_mw - step_low_mw) / step_oma
print ring_rise_over_pct ring_rise_under_pct ring_fall_under_pct ring_fall_over_pct

* Input impedance with the far end open and shorted, for the post script's Z0.
* It comes last, so that every other analysis sees the 50 ohm end.
alterparam trace_end = 1t
reset
ac lin 8 1e9 8e9
let zin = 50 * v(near) / (v(src) - v(near))
wrdata trace_open.txt real(zin) imag(zin)
alterparam trace_end = 1u
reset
ac lin 8 1e9 8e9
let zin = 50 * v(near) / (v(src) - v(near))
wrdata trace_short.txt real(zin) imag(zin)
.endc
.end
