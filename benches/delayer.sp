Delayer tap steps and span

* -----------------------------------------------------------------------------
* delayer.sp  Delayer steps and span with lane loads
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

* data at CML levels, 50 ohm and 15 ps edges, 250 ps runs
Vsp    sp     0      pulse({vdd-0.32} {vdd} 100p 15p 15p 235p 500p)
Vsn    sn     0      pulse({vdd} {vdd-0.32} 100p 15p 15p 235p 500p)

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

* Long CML chains hold nodes set only by leakage (off decode stacks, sources
* of disabled selector pairs), where the operating point fails without a
* shunt on every node. 1 Gohm at 0.7 V is 0.7 nA.
.option rshunt=1e9
.tran 0.5p 1.2n 0 0.5p

.control
run

* delay to each tap, rising and falling
let in0 = v(a0p)-v(a0n)
let out0 = v(o0p)-v(o0n)
meas tran rise0 trig in0 val=0 rise=1 td=500p targ out0 val=0 rise=1 td=500p
meas tran fall0 trig in0 val=0 fall=1 td=700p targ out0 val=0 fall=1 td=700p
let in1 = v(a1p)-v(a1n)
let out1 = v(o1p)-v(o1n)
meas tran rise1 trig in1 val=0 rise=1 td=500p targ out1 val=0 rise=1 td=500p
meas tran fall1 trig in1 val=0 fall=1 td=700p targ out1 val=0 fall=1 td=700p
let in2 = v(a2p)-v(a2n)
let out2 = v(o2p)-v(o2n)
meas tran rise2 trig in2 val=0 rise=1 td=500p targ out2 val=0 rise=1 td=500p
meas tran fall2 trig in2 val=0 fall=1 td=700p targ out2 val=0 fall=1 td=700p
let in3 = v(a3p)-v(a3n)
let out3 = v(o3p)-v(o3n)
meas tran rise3 trig in3 val=0 rise=1 td=500p targ out3 val=0 rise=1 td=500p
meas tran fall3 trig in3 val=0 fall=1 td=700p targ out3 val=0 fall=1 td=700p

* each step, the longer of rising and falling
let up = (rise1-rise0)*1e12
let down = (fall1-fall0)*1e12
let step = (up+down+abs(up-down))/2
echo "step_ps = $&step"
let up = (rise2-rise1)*1e12
let down = (fall2-fall1)*1e12
let step = (up+down+abs(up-down))/2
echo "step_ps = $&step"
let up = (rise3-rise2)*1e12
let down = (fall3-fall2)*1e12
let step = (up+down+abs(up-down))/2
echo "step_ps = $&step"

* span, the shorter of rising and falling
let up = (rise3-rise0)*1e12
let down = (fall3-fall0)*1e12
let span = (up+down-abs(up-down))/2
echo "span_ps = $&span"
.endc

.end
