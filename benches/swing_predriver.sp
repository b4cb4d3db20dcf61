Predriver swing into the main driver, 16 Gb/s pattern

* -----------------------------------------------------------------------------
* swing_predriver.sp  Predriver output swing at 16 Gb/s
* -----------------------------------------------------------------------------

* supplies
Vdd   vdd   0     {vdd}

* The run starts in idle, so the coupling capacitor takes the charge it holds
* in the lane, and leaves idle before the first data edge.
Vpd   pd    0     pwl(0 {vdd} 150p {vdd} 170p 0)

* bias from IREF
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* data at CML levels, 50 ohm and 15 ps edges
Vsp   srcp  0     pwl(0 {vdd-0.32} 525p {vdd-0.32} 550p {vdd} 587.5p {vdd} 612.5p {vdd-0.32} 1025p {vdd-0.32} 1050p {vdd} 1462.5p {vdd} 1487.5p {vdd-0.32} 1525p {vdd-0.32} 1550p {vdd} 1962.5p {vdd} 1987.5p {vdd-0.32} 2025p {vdd-0.32} 2050p {vdd} 2087.5p {vdd} 2112.5p {vdd-0.32} 2150p {vdd-0.32} 2175p {vdd} 2275p {vdd} 2300p {vdd-0.32} 2400p {vdd-0.32} 2425p {vdd} 2525p {vdd} 2550p {vdd-0.32})
Vsn   srcn  0     pwl(0 {vdd} 525p {vdd} 550p {vdd-0.32} 587.5p {vdd-0.32} 612.5p {vdd} 1025p {vdd} 1050p {vdd-0.32} 1462.5p {vdd-0.32} 1487.5p {vdd} 1525p {vdd} 1550p {vdd-0.32} 1962.5p {vdd-0.32} 1987.5p {vdd} 2025p {vdd} 2050p {vdd-0.32} 2087.5p {vdd-0.32} 2112.5p {vdd} 2150p {vdd} 2175p {vdd-0.32} 2275p {vdd-0.32} 2300p {vdd} 2400p {vdd} 2425p {vdd-0.32} 2525p {vdd-0.32} 2550p {vdd})
Rsp   srcp  ip    50
Rsn   srcn  in    50

* shaping stage, device and its load
Xshape ip   in    dp    dn    pd    vbn   vdd   0     main_replica
Xdut   dp   dn    xp    xn    pd    vbn   vdd   0     predriver
Xload  xp   xn    txp   txn   vbi   vdd   0     main_driver

* far end and bleed, as in the slice
.include $ROOT/farend/farend.sp
Xfar  txp   pmw   rxp   rxn   0     farend
Xfdm  txn   0     farend_dummy
Xbl   txp   vbi   vdd   0     bleed

* 1 Tohm from every node to ground: without it the operating point lost
* Newton at ss_cold on a singular matrix in the shaping stage; the swing
* moves by under 0.02 mV at the other corners.
.option rshunt=1e12

.control
tran 0.5p 2800p
let src_diff = v(srcp)-v(srcn)
let out_diff = v(xp)-v(xn)

* delay from source to output, first data edge after the idle exit
meas tran edge_src when src_diff=0 rise=1 td=400p
meas tran edge_out when out_diff=0 rise=1 td=400p
let shift = edge_out-edge_src

* one bit window at the output, isolated bits and the last settled bit of each run
let ui = 62.5p
let t0 = 537.5p+shift
let t1 = 1475p+shift
let t2 = 1975p+shift
let t3 = 2037.5p+shift
let t4 = 1350p+shift
let t5 = 912.5p+shift
let t0e = t0+ui
let t1e = t1+ui
let t2e = t2+ui
let t3e = t3+ui
let t4e = t4+ui
let t5e = t5+ui
meas tran one_iso  max out_diff from=$&t0 to=$&t0e
meas tran zero_iso min out_diff from=$&t1 to=$&t1e
meas tran zero_alt min out_diff from=$&t2 to=$&t2e
meas tran one_alt  max out_diff from=$&t3 to=$&t3e
meas tran one_run  avg out_diff from=$&t4 to=$&t4e
meas tran zero_run avg out_diff from=$&t5 to=$&t5e

* least of the six, in mV
let least = one_iso
if -zero_iso < least
  let least = -zero_iso
end
if -zero_alt < least
  let least = -zero_alt
end
if one_alt < least
  let least = one_alt
end
if one_run < least
  let least = one_run
end
if -zero_run < least
  let least = -zero_run
end
let swing_mv = 1e3*least
echo "swing_mv = $&swing_mv"

* TXP's mean below VDD, from the idle level the coupling capacitor holds
meas tran txp_idle avg v(txp) from=50p to=150p
meas tran vdd_idle avg v(vdd) from=50p to=150p
let txp_drop_mv = 1e3*(vdd_idle-txp_idle)
echo "txp_drop_mv = $&txp_drop_mv"
.endc
.end
