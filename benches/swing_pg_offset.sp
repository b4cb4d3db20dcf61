Coarse offset output swing, shortest run and idle exit

* -----------------------------------------------------------------------------
* swing_pg_offset.sp  Coarse offset swing, two-UI run and idle exit
* -----------------------------------------------------------------------------

* supplies, reference current and bias
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Iref   vdd    iref   50u
Xbias  iref   vbn    vbi    vdd    vss    bias

* static codes through 1 kohm
Vlo    lo     0      0
Vhi    hi     0      {vdd}
Rpd    lo     pd     1k
Rh     hi     h      1k
Rl     lo     l      1k
Vpd    pdw    0      pwl(0 {vdd} 100p {vdd} 120p 0)
Rpdw   pdw    pdx    1k

* long runs, then a two-UI pulse, the shortest run that an edge detector
* gives, at 50 ohm and 15 ps edges
Vsp    sp     0      pwl(0 {vdd-0.32} 192.5p {vdd-0.32} 207.5p {vdd} 892.5p {vdd} 907.5p {vdd-0.32} 1492.5p {vdd-0.32} 1507.5p {vdd} 1617.5p {vdd} 1632.5p {vdd-0.32})
Vsn    sn     0      pwl(0 {vdd} 192.5p {vdd} 207.5p {vdd-0.32} 892.5p {vdd-0.32} 907.5p {vdd} 1492.5p {vdd} 1507.5p {vdd-0.32} 1617.5p {vdd-0.32} 1632.5p {vdd})

* setting 0, into delayer A as in the lane
Rg0p   sp     i0p    50
Rg0n   sn     i0n    50
Rd0p   vdd    a0n    {640*rscale}
Rd0n   vdd    a0p    {640*rscale}
Nd0a   a0n    i0p    c0     vss    nmos_slvt  l=20n  nfin=60
Nd0b   a0p    i0n    c0     vss    nmos_slvt  l=20n  nfin=60
Nd0t   c0     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut0  a0p a0n o0p o0n l l l pd vbn vdd vss  pg_offset
Xnext0 o0p o0n x0p x0n l l pd vbn vdd vss  delayer

* setting 7, into delayer A as in the lane
Rg1p   sp     i1p    50
Rg1n   sn     i1n    50
Rd1p   vdd    a1n    {640*rscale}
Rd1n   vdd    a1p    {640*rscale}
Nd1a   a1n    i1p    c1     vss    nmos_slvt  l=20n  nfin=60
Nd1b   a1p    i1n    c1     vss    nmos_slvt  l=20n  nfin=60
Nd1t   c1     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut1  a1p a1n o1p o1n h h h pd vbn vdd vss  pg_offset
Xnext1 o1p o1n x1p x1n l l pd vbn vdd vss  delayer

* setting 7 leaving idle, input held high
Rg2p   h      i2p    50
Rg2n   l      i2n    50
Rd2p   vdd    a2n    {640*rscale}
Rd2n   vdd    a2p    {640*rscale}
Nd2a   a2n    i2p    c2     vss    nmos_slvt  l=20n  nfin=60
Nd2b   a2p    i2n    c2     vss    nmos_slvt  l=20n  nfin=60
Nd2t   c2     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut2  a2p a2n o2p o2n h h h pdx vbn vdd vss  pg_offset
Xnext2 o2p o2n x2p x2n l l pd vbn vdd vss  delayer

* Long CML chains hold nodes set only by leakage (off decode stacks, sources
* of disabled selector pairs), where the operating point fails without a
* shunt on every node. 1 Gohm at 0.7 V is 0.7 nA.
.option rshunt=1e9
.tran 0.5p 2.1n 0 0.5p

.control
run

* settled swing and two-UI pulse peak, least over settings
let swing = 1
let pulse = 1
let out0 = v(o0p)-v(o0n)
meas tran high0 max out0 from=550p to=900p
meas tran low0 min out0 from=1250p to=1500p
meas tran peak0 max out0 from=1500p to=2100p
let swing = (swing+high0-abs(swing-high0))/2
let swing = (swing-low0-abs(swing+low0))/2
let pulse = (pulse+peak0-abs(pulse-peak0))/2
let out1 = v(o1p)-v(o1n)
meas tran high1 max out1 from=550p to=900p
meas tran low1 min out1 from=1250p to=1500p
meas tran peak1 max out1 from=1500p to=2100p
let swing = (swing+high1-abs(swing-high1))/2
let swing = (swing-low1-abs(swing+low1))/2
let pulse = (pulse+peak1-abs(pulse-peak1))/2
let swing_mv = swing*1000
let pulse_mv = pulse*1000
echo "swing_mv = $&swing_mv"
echo "pulse_mv = $&pulse_mv"

* idle exit to 90 % of the settled swing
let wake = v(o2p)-v(o2n)
let release = v(pdx)
let half = 0.5*mean(v(vdd))
meas tran settled avg wake from=1900p to=2100p
let level = 0.9*settled
meas tran wake_time trig release val=$&half fall=1 targ wake val=$&level rise=1
let wake_ps = wake_time*1e12
echo "wake_ps = $&wake_ps"
.endc

.end
