Behavioural slice: drive current into the far end

* -----------------------------------------------------------------------------
* drive_check.sp  Behavioural slice current into the far end
* -----------------------------------------------------------------------------

* Run from the project root after make osdi:
*   ngspice -b benches/behavioural/drive_check.sp
* Every block is behavioural, so the deck needs no PDK and runs at tt values.

.param vdd=0.7 rscale=1 cscale=1 wire=1
.temp 25
.option noinit

.include ser8to2.sp
.include cml_mux2.sp
.include ck8_buffer.sp
.include main_replica.sp
.include predriver.sp
.include main_driver.sp
.include bleed.sp
.include bias.sp
.include edge_detector.sp
.include delayer.sp
.include pg_offset.sp
.include pulse_switch.sp
.include pmos_mirror.sp
.include ../../circuits/top/guavel_tx.sp
.include ../../farend/farend.sp

* =============================================================================
* Sources
* =============================================================================

* supplies and reference
Vdd      vdd      0        {vdd}
Iref     vdd      iref     50u

* clocks, 25 ohm and 20 ps edges, one rising edge shared at t = 0
Vck2     ck2s     0        pulse(0 {vdd} 0 20p 20p 230p 500p)
Rck2     ck2s     ck2      25
Vck4p    ck4ps    0        pulse(0 {vdd} 0 20p 20p 105p 250p)
Rck4p    ck4ps    ck4p     25
Vck4n    ck4ns    0        pulse({vdd} 0 0 20p 20p 105p 250p)
Rck4n    ck4ns    ck4n     25
Vck8p    ck8ps    0        pulse({vdd-0.3} {vdd} 0 10p 10p 52.5p 125p)
Rck8p    ck8ps    ck8p     50
Vck8n    ck8ns    0        pulse({vdd} {vdd-0.3} 0 10p 10p 52.5p 125p)
Rck8n    ck8ns    ck8n     50

* Every register input carries the same level, so a word is eight zeros or
* eight ones and D holds each level for 8 UI. Words change 40 ps after CK2.
Vword    words    0        pulse(0 {vdd} 40p 20p 20p 480p 1n)
Rword    words    word     25

* idle until 1 ns
Vpd      pds      0        pwl(0 {vdd} 1n {vdd} 1.02n 0)
Rpd      pds      pd       1k

* =============================================================================
* Codes, from 1 kohm to 0 or VDD
* =============================================================================

.param h1r=0 h2r=0 h1f=0 h2f=0
.param tb1=2 ta2=1 tb2=2 off2=4

Rc1   pg1r_ta1 0 1k
Rc2   pg1r_ta0 0 1k
Vc3   c3 0 {vdd*floor(tb1/2)}
Rc3   c3 pg1r_tb1 1k
Vc4   c4 0 {vdd*(tb1-2*floor(tb1/2))}
Rc4   c4 pg1r_tb0 1k
Vh1r3 h1r3 0 {vdd*floor(h1r/8)}
Rh1r3 h1r3 pg1r_h3 1k
Vh1r2 h1r2 0 {vdd*(floor(h1r/4)-2*floor(h1r/8))}
Rh1r2 h1r2 pg1r_h2 1k
Vh1r1 h1r1 0 {vdd*(floor(h1r/2)-2*floor(h1r/4))}
Rh1r1 h1r1 pg1r_h1 1k
Vh1r0 h1r0 0 {vdd*(h1r-2*floor(h1r/2))}
Rh1r0 h1r0 pg1r_h0 1k

Rc5   pg1f_ta1 0 1k
Rc6   pg1f_ta0 0 1k
Vc7   c7 0 {vdd*floor(tb1/2)}
Rc7   c7 pg1f_tb1 1k
Vc8   c8 0 {vdd*(tb1-2*floor(tb1/2))}
Rc8   c8 pg1f_tb0 1k
Vh1f3 h1f3 0 {vdd*floor(h1f/8)}
Rh1f3 h1f3 pg1f_h3 1k
Vh1f2 h1f2 0 {vdd*(floor(h1f/4)-2*floor(h1f/8))}
Rh1f2 h1f2 pg1f_h2 1k
Vh1f1 h1f1 0 {vdd*(floor(h1f/2)-2*floor(h1f/4))}
Rh1f1 h1f1 pg1f_h1 1k
Vh1f0 h1f0 0 {vdd*(h1f-2*floor(h1f/2))}
Rh1f0 h1f0 pg1f_h0 1k

Vo2r2 o2r2 0 {vdd*floor(off2/4)}
Ro2r2 o2r2 pg2r_o2 1k
Vo2r1 o2r1 0 {vdd*(floor(off2/2)-2*floor(off2/4))}
Ro2r1 o2r1 pg2r_o1 1k
Vo2r0 o2r0 0 {vdd*(off2-2*floor(off2/2))}
Ro2r0 o2r0 pg2r_o0 1k
Va2r1 a2r1 0 {vdd*floor(ta2/2)}
Ra2r1 a2r1 pg2r_ta1 1k
Va2r0 a2r0 0 {vdd*(ta2-2*floor(ta2/2))}
Ra2r0 a2r0 pg2r_ta0 1k
Vb2r1 b2r1 0 {vdd*floor(tb2/2)}
Rb2r1 b2r1 pg2r_tb1 1k
Vb2r0 b2r0 0 {vdd*(tb2-2*floor(tb2/2))}
Rb2r0 b2r0 pg2r_tb0 1k
Vh2r3 h2r3 0 {vdd*floor(h2r/8)}
Rh2r3 h2r3 pg2r_h3 1k
Vh2r2 h2r2 0 {vdd*(floor(h2r/4)-2*floor(h2r/8))}
Rh2r2 h2r2 pg2r_h2 1k
Vh2r1 h2r1 0 {vdd*(floor(h2r/2)-2*floor(h2r/4))}
Rh2r1 h2r1 pg2r_h1 1k
Vh2r0 h2r0 0 {vdd*(h2r-2*floor(h2r/2))}
Rh2r0 h2r0 pg2r_h0 1k

Vo2f2 o2f2 0 {vdd*floor(off2/4)}
Ro2f2 o2f2 pg2f_o2 1k
Vo2f1 o2f1 0 {vdd*(floor(off2/2)-2*floor(off2/4))}
Ro2f1 o2f1 pg2f_o1 1k
Vo2f0 o2f0 0 {vdd*(off2-2*floor(off2/2))}
Ro2f0 o2f0 pg2f_o0 1k
Va2f1 a2f1 0 {vdd*floor(ta2/2)}
Ra2f1 a2f1 pg2f_ta1 1k
Va2f0 a2f0 0 {vdd*(ta2-2*floor(ta2/2))}
Ra2f0 a2f0 pg2f_ta0 1k
Vb2f1 b2f1 0 {vdd*floor(tb2/2)}
Rb2f1 b2f1 pg2f_tb1 1k
Vb2f0 b2f0 0 {vdd*(tb2-2*floor(tb2/2))}
Rb2f0 b2f0 pg2f_tb0 1k
Vh2f3 h2f3 0 {vdd*floor(h2f/8)}
Rh2f3 h2f3 pg2f_h3 1k
Vh2f2 h2f2 0 {vdd*(floor(h2f/4)-2*floor(h2f/8))}
Rh2f2 h2f2 pg2f_h2 1k
Vh2f1 h2f1 0 {vdd*(floor(h2f/2)-2*floor(h2f/4))}
Rh2f1 h2f1 pg2f_h1 1k
Vh2f0 h2f0 0 {vdd*(h2f-2*floor(h2f/2))}
Rh2f0 h2f0 pg2f_h0 1k

* =============================================================================
* Slice and far end
* =============================================================================

Xslice word word word word word word word word pd ck2 ck4p ck4n ck8p ck8n iref
+ pg1r_ta1 pg1r_ta0 pg1r_tb1 pg1r_tb0 pg1r_h3 pg1r_h2 pg1r_h1 pg1r_h0
+ pg1f_ta1 pg1f_ta0 pg1f_tb1 pg1f_tb0 pg1f_h3 pg1f_h2 pg1f_h1 pg1f_h0
+ pg2r_o2 pg2r_o1 pg2r_o0 pg2r_ta1 pg2r_ta0 pg2r_tb1 pg2r_tb0 pg2r_h3 pg2r_h2 pg2r_h1 pg2r_h0
+ pg2f_o2 pg2f_o1 pg2f_o0 pg2f_ta1 pg2f_ta0 pg2f_tb1 pg2f_tb0 pg2f_h3 pg2f_h2 pg2f_h1 pg2f_h0
+ txp txn vdd vdd vdd vdd 0 guavel_tx

* current into the far end, positive into its pad
Vfar     txp      farpad   0
Xfar     farpad   pmw      rxp      rxn      0        farend
Rrxp     rxp      0        50
Rrxn     rxn      0        50
Xdummy   txn      0        farend_dummy

* =============================================================================
* Runs
* =============================================================================

.control
pre_osdi build/osdi/vcsel.osdi
set num_threads=1

* ---- emphasis off ------------------------------------------------------------

* The last two edges of D, a rising one near 4.8 ns and a falling one near
* 5.3 ns, are late enough for the bleed and the coupling to settle.
tran 0.5p 5.6n 0 0.5p
linearize v(vdd) v(txp) i(vfar) v(xslice.dp) v(xslice.dn)
let far_off = i(vfar)
let data = v(xslice.dp) - v(xslice.dn)
set plot_off = $curplot

meas tran txp_idle_v find v(txp) at=0.95n
meas tran vdd_v      find v(vdd) at=0.95n
meas tran edge_rise  when data=0 rise=last
meas tran edge_fall  when data=0 fall=last
let txp_idle_mv = 1000 * (vdd_v - txp_idle_v)

* A one pulls current out of the far end, so the step is zero minus one.
meas tran far_zero_a find far_off at=4.75n
meas tran far_one_a  find far_off at=5.25n
let far_step_ma = 1000 * (far_zero_a - far_one_a)
let far_mid = (far_zero_a + far_one_a) / 2
meas tran main_at when far_off=far_mid fall=last
let main_delay_ps = 1e12 * (main_at - edge_rise)

let rise_end = edge_rise + 300p
let fall_end = edge_fall + 300p
let peak_end = edge_rise + 100p
set rise_at = $&edge_rise
set fall_at = $&edge_fall
set rise_end = $&rise_end
set fall_end = $&fall_end
set peak_end = $&peak_end
set txp_idle_mv = $&txp_idle_mv
set far_step_ma = $&far_step_ma
set main_delay_ps = $&main_delay_ps

* ---- emphasis on, PG1 height 9 and PG2 height 5 -----------------------------

alterparam h1r=9
alterparam h2r=5
alterparam h1f=9
alterparam h2f=5
reset
tran 0.5p 5.6n 0 0.5p
linearize i(vfar)
let pulse = i(vfar) - {$plot_off}.far_off

* Pulse charge out of the far end after the rising edge (PG1r and PG2r) and
* into it after the falling edge (PG1f and PG2f).
meas tran rise_charge integ pulse from=$rise_at to=$rise_end
meas tran fall_charge integ pulse from=$fall_at to=$fall_end
meas tran rise_peak   min   pulse from=$rise_at to=$peak_end
let half_peak = rise_peak / 2
meas tran pulse_at when pulse=half_peak fall=1 from=$rise_at
let rise_charge_fc = -1e15 * rise_charge
let fall_charge_fc = 1e15 * fall_charge
let pg1r_peak_ma = -1000 * rise_peak
let pulse_start_ps = 1e12 * (pulse_at - $rise_at)

echo "txp_idle_mv = $txp_idle_mv"
echo "far_step_ma = $far_step_ma"
echo "main_delay_ps = $main_delay_ps"
echo "pulse_start_ps = $&pulse_start_ps"
echo "pg1r_peak_ma = $&pg1r_peak_ma"
echo "rise_charge_fc = $&rise_charge_fc"
echo "fall_charge_fc = $&fall_charge_fc"
.endc

.end
