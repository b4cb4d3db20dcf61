Delayer output swing at every tap

* -----------------------------------------------------------------------------
* swing_delayer.sp  Delayer output swing, one-UI pulse and idle exit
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
Vpd    pdw    0      pwl(0 {vdd} 2100p {vdd} 2120p 0)
Rpdw   pdw    pdx    1k

* long runs, then a one-UI pulse of each sign, 50 ohm and 15 ps edges
Vsp    sp     0      pwl(0 {vdd-0.32} 192.5p {vdd-0.32} 207.5p {vdd} 592.5p {vdd} 607.5p {vdd-0.32} 992.5p {vdd-0.32} 1007.5p {vdd} 1055p {vdd} 1070p {vdd-0.32} 1292.5p {vdd-0.32} 1307.5p {vdd} 1692.5p {vdd} 1707.5p {vdd-0.32} 1755p {vdd-0.32} 1770p {vdd})
Vsn    sn     0      pwl(0 {vdd} 192.5p {vdd} 207.5p {vdd-0.32} 592.5p {vdd-0.32} 607.5p {vdd} 992.5p {vdd} 1007.5p {vdd-0.32} 1055p {vdd-0.32} 1070p {vdd} 1292.5p {vdd} 1307.5p {vdd-0.32} 1692.5p {vdd-0.32} 1707.5p {vdd} 1755p {vdd} 1770p {vdd-0.32})

* tap 0, loaded by delayer B and an XOR input
Rg0p   sp     i0p    50
Rg0n   sn     i0n    50
Rd0p   vdd    a0n    {640*rscale}
Rd0n   vdd    a0p    {640*rscale}
Nd0a   a0n    i0p    c0     vss    nmos_slvt  l=20n  nfin=60
Nd0b   a0p    i0n    c0     vss    nmos_slvt  l=20n  nfin=60
Nd0t   c0     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut0  a0p a0n o0p o0n l l pd vbn vdd vss  delayer
Xnext0 o0p o0n x0p x0n l h pd vbn vdd vss  delayer
Rx0p   vdd    y0n    {1280*rscale}
Rx0n   vdd    y0p    {1280*rscale}
Cx0p   y0p    vss    {1f*cscale}
Cx0n   y0n    vss    {1f*cscale}
Nx0a   y0n    o0p    z0     vss    nmos_lvt   l=20n  nfin=20
Nx0b   y0p    o0n    z0     vss    nmos_lvt   l=20n  nfin=20
Nx0t   z0     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* tap 1, loaded by delayer B and an XOR input
Rg1p   sp     i1p    50
Rg1n   sn     i1n    50
Rd1p   vdd    a1n    {640*rscale}
Rd1n   vdd    a1p    {640*rscale}
Nd1a   a1n    i1p    c1     vss    nmos_slvt  l=20n  nfin=60
Nd1b   a1p    i1n    c1     vss    nmos_slvt  l=20n  nfin=60
Nd1t   c1     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut1  a1p a1n o1p o1n l h pd vbn vdd vss  delayer
Xnext1 o1p o1n x1p x1n l h pd vbn vdd vss  delayer
Rx1p   vdd    y1n    {1280*rscale}
Rx1n   vdd    y1p    {1280*rscale}
Cx1p   y1p    vss    {1f*cscale}
Cx1n   y1n    vss    {1f*cscale}
Nx1a   y1n    o1p    z1     vss    nmos_lvt   l=20n  nfin=20
Nx1b   y1p    o1n    z1     vss    nmos_lvt   l=20n  nfin=20
Nx1t   z1     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* tap 2, loaded by delayer B and an XOR input
Rg2p   sp     i2p    50
Rg2n   sn     i2n    50
Rd2p   vdd    a2n    {640*rscale}
Rd2n   vdd    a2p    {640*rscale}
Nd2a   a2n    i2p    c2     vss    nmos_slvt  l=20n  nfin=60
Nd2b   a2p    i2n    c2     vss    nmos_slvt  l=20n  nfin=60
Nd2t   c2     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut2  a2p a2n o2p o2n h l pd vbn vdd vss  delayer
Xnext2 o2p o2n x2p x2n l h pd vbn vdd vss  delayer
Rx2p   vdd    y2n    {1280*rscale}
Rx2n   vdd    y2p    {1280*rscale}
Cx2p   y2p    vss    {1f*cscale}
Cx2n   y2n    vss    {1f*cscale}
Nx2a   y2n    o2p    z2     vss    nmos_lvt   l=20n  nfin=20
Nx2b   y2p    o2n    z2     vss    nmos_lvt   l=20n  nfin=20
Nx2t   z2     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* tap 3, loaded by delayer B and an XOR input
Rg3p   sp     i3p    50
Rg3n   sn     i3n    50
Rd3p   vdd    a3n    {640*rscale}
Rd3n   vdd    a3p    {640*rscale}
Nd3a   a3n    i3p    c3     vss    nmos_slvt  l=20n  nfin=60
Nd3b   a3p    i3n    c3     vss    nmos_slvt  l=20n  nfin=60
Nd3t   c3     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut3  a3p a3n o3p o3n h h pd vbn vdd vss  delayer
Xnext3 o3p o3n x3p x3n l h pd vbn vdd vss  delayer
Rx3p   vdd    y3n    {1280*rscale}
Rx3n   vdd    y3p    {1280*rscale}
Cx3p   y3p    vss    {1f*cscale}
Cx3n   y3n    vss    {1f*cscale}
Nx3a   y3n    o3p    z3     vss    nmos_lvt   l=20n  nfin=20
Nx3b   y3p    o3n    z3     vss    nmos_lvt   l=20n  nfin=20
Nx3t   z3     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* tap 3 leaving idle, input held high
Rg4p   h      i4p    50
Rg4n   l      i4n    50
Rd4p   vdd    a4n    {640*rscale}
Rd4n   vdd    a4p    {640*rscale}
Nd4a   a4n    i4p    c4     vss    nmos_slvt  l=20n  nfin=60
Nd4b   a4p    i4n    c4     vss    nmos_slvt  l=20n  nfin=60
Nd4t   c4     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xdut4  a4p a4n o4p o4n h h pdx vbn vdd vss  delayer
Xnext4 o4p o4n x4p x4n l h pd vbn vdd vss  delayer
Rx4p   vdd    y4n    {1280*rscale}
Rx4n   vdd    y4p    {1280*rscale}
Cx4p   y4p    vss    {1f*cscale}
Cx4n   y4n    vss    {1f*cscale}
Nx4a   y4n    o4p    z4     vss    nmos_lvt   l=20n  nfin=20
Nx4b   y4p    o4n    z4     vss    nmos_lvt   l=20n  nfin=20
Nx4t   z4     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* Long CML chains hold nodes set only by leakage (off decode stacks, sources
* of disabled selector pairs), where the operating point fails without a
* shunt on every node. 1 Gohm at 0.7 V is 0.7 nA.
.option rshunt=1e9
.tran 0.5p 2.6n 0 0.5p

.control
run

* settled swing and one-UI pulse peak, least over taps and signs
let swing = 1
let pulse = 1
let out0 = v(o0p)-v(o0n)
meas tran high0 max out0 from=450p to=600p
meas tran low0 min out0 from=850p to=1000p
meas tran peak0 max out0 from=1000p to=1300p
meas tran dip0 min out0 from=1700p to=2000p
let swing = (swing+high0-abs(swing-high0))/2
let swing = (swing-low0-abs(swing+low0))/2
let pulse = (pulse+peak0-abs(pulse-peak0))/2
let pulse = (pulse-dip0-abs(pulse+dip0))/2
let out1 = v(o1p)-v(o1n)
meas tran high1 max out1 from=450p to=600p
meas tran low1 min out1 from=850p to=1000p
meas tran peak1 max out1 from=1000p to=1300p
meas tran dip1 min out1 from=1700p to=2000p
let swing = (swing+high1-abs(swing-high1))/2
let swing = (swing-low1-abs(swing+low1))/2
let pulse = (pulse+peak1-abs(pulse-peak1))/2
let pulse = (pulse-dip1-abs(pulse+dip1))/2
let out2 = v(o2p)-v(o2n)
meas tran high2 max out2 from=450p to=600p
meas tran low2 min out2 from=850p to=1000p
meas tran peak2 max out2 from=1000p to=1300p
meas tran dip2 min out2 from=1700p to=2000p
let swing = (swing+high2-abs(swing-high2))/2
let swing = (swing-low2-abs(swing+low2))/2
let pulse = (pulse+peak2-abs(pulse-peak2))/2
let pulse = (pulse-dip2-abs(pulse+dip2))/2
let out3 = v(o3p)-v(o3n)
meas tran high3 max out3 from=450p to=600p
meas tran low3 min out3 from=850p to=1000p
meas tran peak3 max out3 from=1000p to=1300p
meas tran dip3 min out3 from=1700p to=2000p
let swing = (swing+high3-abs(swing-high3))/2
let swing = (swing-low3-abs(swing+low3))/2
let pulse = (pulse+peak3-abs(pulse-peak3))/2
let pulse = (pulse-dip3-abs(pulse+dip3))/2
let swing_mv = swing*1000
let pulse_mv = pulse*1000
echo "swing_mv = $&swing_mv"
echo "pulse_mv = $&pulse_mv"

* idle exit to 90 % of the settled swing
let wake = v(o4p)-v(o4n)
let release = v(pdx)
let half = 0.5*mean(v(vdd))
meas tran settled avg wake from=2500p to=2600p
let level = 0.9*settled
meas tran wake_time trig release val=$&half fall=1 targ wake val=$&level rise=1
let wake_ps = wake_time*1e12
echo "wake_ps = $&wake_ps"
.endc

.end
