Largest sunk and sourced pulse at code 15, TXP in a one and a zero

* -----------------------------------------------------------------------------
* mirror_pulse.sp  Code-15 pulse heights and mirror delay at TXP
* -----------------------------------------------------------------------------

.include $ROOT/farend/farend.sp

* supplies and bias
Vdd   vdd   0     {vdd}
Vpd   pds   0     0
Rpd   pds   pd    1k
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* full-scale code through 1 kohm
Vhi   hi    0     {vdd}
Rc3   hi    c3    1k
Rc2   hi    c2    1k
Rc1   hi    c1    1k
Rc0   hi    c0    1k

* -----------------------------------------------------------------------------
* TXP as in the slice
* -----------------------------------------------------------------------------

* D balanced to 300 ps, so the operating point charges the coupling capacitor
* to the bleed's mean, then a one to 1.3 ns and a zero after it
Vdp   dps   0     pwl(0p {vdd-0.16} 300p {vdd-0.16} 315p {vdd} 1300p {vdd} 1315p {vdd-0.32})
Vdn   dns   0     pwl(0p {vdd-0.16} 300p {vdd-0.16} 315p {vdd-0.32} 1300p {vdd-0.32} 1315p {vdd})
Rdp   dps   dp    50
Rdn   dns   dn    50
Xpre  dp    dn    xp    xn    pd    vbn   vdd   0     predriver
Xdrv  xp    xn    txp   txn   vbi   vdd   0     main_driver
Xbld  txp   vbi   vdd   0     bleed
Xfar  txp   pmw   rxp   rxn   0     farend
Xdum  txn   0     farend_dummy

* -----------------------------------------------------------------------------
* Rising-edge switch, sinking at TXP
* -----------------------------------------------------------------------------

* 80 ps pulses at 600 ps and 1.6 ns, long enough to settle
Vrap  raps  0     pwl(0p {vdd-0.32} 600p {vdd-0.32} 615p {vdd} 1600p {vdd} 1615p {vdd-0.32})
Vran  rans  0     pwl(0p {vdd} 600p {vdd} 615p {vdd-0.32} 1600p {vdd-0.32} 1615p {vdd})
Vrbp  rbps  0     pwl(0p {vdd-0.32} 680p {vdd-0.32} 695p {vdd} 1680p {vdd} 1695p {vdd-0.32})
Vrbn  rbns  0     pwl(0p {vdd} 680p {vdd} 695p {vdd-0.32} 1680p {vdd-0.32} 1695p {vdd})
Rrap  raps  rap   50
Rran  rans  ran   50
Rrbp  rbps  rbp   50
Rrbn  rbns  rbn   50
Xsr   rap   ran   rbp   rbn   c3 c2 c1 c0 sro   vdd   pd    vbn   vbi   vdd   0  pulse_switch
Vsr   txp   sro   0

* -----------------------------------------------------------------------------
* Falling-edge switch and mirror, sourcing into TXP
* -----------------------------------------------------------------------------

* an 80 ps pulse at 800 ps and a 30 ps one at 1 ns, both again 1 ns later
Vfap  faps  0     pwl(0p {vdd-0.32} 800p {vdd-0.32} 815p {vdd} 1000p {vdd} 1015p {vdd-0.32} 1800p {vdd-0.32} 1815p {vdd} 2000p {vdd} 2015p {vdd-0.32})
Vfan  fans  0     pwl(0p {vdd} 800p {vdd} 815p {vdd-0.32} 1000p {vdd-0.32} 1015p {vdd} 1800p {vdd} 1815p {vdd-0.32} 2000p {vdd-0.32} 2015p {vdd})
Vfbp  fbps  0     pwl(0p {vdd-0.32} 880p {vdd-0.32} 895p {vdd} 1030p {vdd} 1045p {vdd-0.32} 1880p {vdd-0.32} 1895p {vdd} 2030p {vdd} 2045p {vdd-0.32})
Vfbn  fbns  0     pwl(0p {vdd} 880p {vdd} 895p {vdd-0.32} 1030p {vdd-0.32} 1045p {vdd} 1880p {vdd} 1895p {vdd-0.32} 2030p {vdd-0.32} 2045p {vdd})
Rfap  faps  fap   50
Rfan  fans  fan   50
Rfbp  fbps  fbp   50
Rfbn  fbns  fbn   50
Xsf   fap   fan   fbp   fbn   c3 c2 c1 c0 sfo   vdd   pd    vbn   vbi   vdd   0  pulse_switch
Vmi   min   sfo   0
Xmir  min   mout  vbi   vdd   0     pmos_mirror
Vmo   mout  txp   0

.options method=gear
.tran 0.5p 2.2n 0 0.5p

.control
run

* A run cut short would clamp every window below and read zeros.
let last = time[length(time) - 1]
if last lt 2.2n - 1p
  echo "Error: the run ended at $&last s"
end

* Each pulse is taken above the current just ahead of it. Windows are in ps
* from the start of the level, which begins at 0 for the one and 1 ns for
* the zero.
let shift = 0
foreach level one zero
  let t1 = (shift + 540) * 1p
  let t2 = (shift + 595) * 1p
  let t3 = (shift + 600) * 1p
  let t4 = (shift + 760) * 1p
  let t5 = (shift + 655) * 1p
  let t6 = (shift + 688) * 1p
  meas tran rb_$level  avg i(vsr) from=$&t1 to=$&t2
  meas tran rp_$level  max i(vsr) from=$&t3 to=$&t4
  meas tran rs_$level  avg i(vsr) from=$&t5 to=$&t6
  meas tran txp_$level avg v(txp) from=$&t1 to=$&t2
  let t1 = (shift + 740) * 1p
  let t2 = (shift + 795) * 1p
  let t3 = (shift + 800) * 1p
  let t4 = (shift + 960) * 1p
  let t5 = (shift + 855) * 1p
  let t6 = (shift + 888) * 1p
  meas tran ib_$level  avg i(vmi) from=$&t1 to=$&t2
  meas tran ip_$level  max i(vmi) from=$&t3 to=$&t4
  meas tran is_$level  avg i(vmi) from=$&t5 to=$&t6
  meas tran fb_$level  avg i(vmo) from=$&t1 to=$&t2
  meas tran fp_$level  max i(vmo) from=$&t3 to=$&t4
  meas tran fs_$level  avg i(vmo) from=$&t5 to=$&t6
  let shift = shift + 1000
end

* heights above the standing level, mA
let sunk_one_ma        = 1e3 * (rp_one - rb_one)
let sunk_zero_ma       = 1e3 * (rp_zero - rb_zero)
let sourced_one_ma     = 1e3 * (fp_one - fb_one)
let sourced_zero_ma    = 1e3 * (fp_zero - fb_zero)
let dac_one_ma         = 1e3 * (rs_one - rb_one)
let dac_zero_ma        = 1e3 * (rs_zero - rb_zero)
let mirror_settled_gain_one_pct  = 100 * (fs_one - fb_one) / (is_one - ib_one)
let mirror_settled_gain_zero_pct = 100 * (fs_zero - fb_zero) / (is_zero - ib_zero)
let txp_one_mv         = 1e3 * txp_one
let txp_zero_mv        = 1e3 * txp_zero
let mirror_in_peak_one_ma  = 1e3 * (ip_one - ib_one)
let mirror_in_peak_zero_ma = 1e3 * (ip_zero - ib_zero)

* Mirror delay on the 30 ps pulse, between the midpoints of the half-height
* crossings of the input and the output current
let shift = 0
foreach level one zero
  let t1 = (shift + 960) * 1p
  let t2 = (shift + 995) * 1p
  let t3 = (shift + 995) * 1p
  let t4 = (shift + 1150) * 1p
  meas tran db_in_$level   avg i(vmi) from=$&t1 to=$&t2
  meas tran dp_in_$level   max i(vmi) from=$&t3 to=$&t4
  meas tran db_out_$level  avg i(vmo) from=$&t1 to=$&t2
  meas tran dp_out_$level  max i(vmo) from=$&t3 to=$&t4
  let half_in  = 0.5 * (db_in_$level + dp_in_$level)
  let half_out = 0.5 * (db_out_$level + dp_out_$level)
  meas tran in_up_$level    when i(vmi)=$&half_in  rise=1 td=$&t3
  meas tran in_down_$level  when i(vmi)=$&half_in  fall=1 td=$&t3
  meas tran out_up_$level   when i(vmo)=$&half_out rise=1 td=$&t3
  meas tran out_down_$level when i(vmo)=$&half_out fall=1 td=$&t3
  let shift = shift + 1000
end
let mirror_delay_one_ps  = 0.5e12 * (out_up_one + out_down_one - in_up_one - in_down_one)
let mirror_delay_zero_ps = 0.5e12 * (out_up_zero + out_down_zero - in_up_zero - in_down_zero)

echo "txp_one_mv = $&txp_one_mv"
echo "txp_zero_mv = $&txp_zero_mv"
echo "sunk_one_ma = $&sunk_one_ma"
echo "sunk_zero_ma = $&sunk_zero_ma"
echo "sourced_one_ma = $&sourced_one_ma"
echo "sourced_zero_ma = $&sourced_zero_ma"
echo "mirror_in_peak_one_ma = $&mirror_in_peak_one_ma"
echo "mirror_in_peak_zero_ma = $&mirror_in_peak_zero_ma"
echo "dac_one_ma = $&dac_one_ma"
echo "dac_zero_ma = $&dac_zero_ma"
echo "mirror_settled_gain_one_pct = $&mirror_settled_gain_one_pct"
echo "mirror_settled_gain_zero_pct = $&mirror_settled_gain_zero_pct"
echo "mirror_delay_one_ps = $&mirror_delay_one_ps"
echo "mirror_delay_zero_ps = $&mirror_delay_zero_ps"
.endc
.end
