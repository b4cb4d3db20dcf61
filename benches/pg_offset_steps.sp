PG2 coarse offset steps against delayer A span

* -----------------------------------------------------------------------------
* pg_offset_steps.sp  Coarse offset steps, delayer A span and reach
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

* data at CML levels, 50 ohm and 15 ps edges, 500 ps runs
Vsp    sp     0      pulse({vdd-0.32} {vdd} 100p 15p 15p 485p 1000p)
Vsn    sn     0      pulse({vdd} {vdd-0.32} 100p 15p 15p 485p 1000p)

* setting 0 into delayer A
Rg0p   sp     i0p    50
Rg0n   sn     i0n    50
Rd0p   vdd    a0n    {640*rscale}
Rd0n   vdd    a0p    {640*rscale}
Nd0a   a0n    i0p    c0     vss    nmos_slvt  l=20n  nfin=60
Nd0b   a0p    i0n    c0     vss    nmos_slvt  l=20n  nfin=60
Nd0t   c0     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc0p   vdd    w0n    {640*rscale}
Rc0n   vdd    w0p    {640*rscale}
Nc0a   w0n    a0p    u0     vss    nmos_slvt  l=20n  nfin=60
Nc0b   w0p    a0n    u0     vss    nmos_slvt  l=20n  nfin=60
Nc0t   u0     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff0  a0p a0n b0p b0n l l l pd vbn vdd vss  pg_offset
Xa0    b0p b0n o0p o0n l l pd vbn vdd vss  delayer
Xb0    o0p o0n x0p x0n l h pd vbn vdd vss  delayer
Rx0p   vdd    y0n    {1280*rscale}
Rx0n   vdd    y0p    {1280*rscale}
Cx0p   y0p    vss    {1f*cscale}
Cx0n   y0n    vss    {1f*cscale}
Nx0a   y0n    o0p    z0     vss    nmos_lvt   l=20n  nfin=20
Nx0b   y0p    o0n    z0     vss    nmos_lvt   l=20n  nfin=20
Nx0t   z0     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* setting 1 into delayer A
Rg1p   sp     i1p    50
Rg1n   sn     i1n    50
Rd1p   vdd    a1n    {640*rscale}
Rd1n   vdd    a1p    {640*rscale}
Nd1a   a1n    i1p    c1     vss    nmos_slvt  l=20n  nfin=60
Nd1b   a1p    i1n    c1     vss    nmos_slvt  l=20n  nfin=60
Nd1t   c1     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc1p   vdd    w1n    {640*rscale}
Rc1n   vdd    w1p    {640*rscale}
Nc1a   w1n    a1p    u1     vss    nmos_slvt  l=20n  nfin=60
Nc1b   w1p    a1n    u1     vss    nmos_slvt  l=20n  nfin=60
Nc1t   u1     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff1  a1p a1n b1p b1n l l h pd vbn vdd vss  pg_offset
Xa1    b1p b1n o1p o1n l l pd vbn vdd vss  delayer

* setting 2 into delayer A
Rg2p   sp     i2p    50
Rg2n   sn     i2n    50
Rd2p   vdd    a2n    {640*rscale}
Rd2n   vdd    a2p    {640*rscale}
Nd2a   a2n    i2p    c2     vss    nmos_slvt  l=20n  nfin=60
Nd2b   a2p    i2n    c2     vss    nmos_slvt  l=20n  nfin=60
Nd2t   c2     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc2p   vdd    w2n    {640*rscale}
Rc2n   vdd    w2p    {640*rscale}
Nc2a   w2n    a2p    u2     vss    nmos_slvt  l=20n  nfin=60
Nc2b   w2p    a2n    u2     vss    nmos_slvt  l=20n  nfin=60
Nc2t   u2     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff2  a2p a2n b2p b2n l h l pd vbn vdd vss  pg_offset
Xa2    b2p b2n o2p o2n l l pd vbn vdd vss  delayer

* setting 3 into delayer A
Rg3p   sp     i3p    50
Rg3n   sn     i3n    50
Rd3p   vdd    a3n    {640*rscale}
Rd3n   vdd    a3p    {640*rscale}
Nd3a   a3n    i3p    c3     vss    nmos_slvt  l=20n  nfin=60
Nd3b   a3p    i3n    c3     vss    nmos_slvt  l=20n  nfin=60
Nd3t   c3     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc3p   vdd    w3n    {640*rscale}
Rc3n   vdd    w3p    {640*rscale}
Nc3a   w3n    a3p    u3     vss    nmos_slvt  l=20n  nfin=60
Nc3b   w3p    a3n    u3     vss    nmos_slvt  l=20n  nfin=60
Nc3t   u3     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff3  a3p a3n b3p b3n l h h pd vbn vdd vss  pg_offset
Xa3    b3p b3n o3p o3n l l pd vbn vdd vss  delayer

* setting 4 into delayer A
Rg4p   sp     i4p    50
Rg4n   sn     i4n    50
Rd4p   vdd    a4n    {640*rscale}
Rd4n   vdd    a4p    {640*rscale}
Nd4a   a4n    i4p    c4     vss    nmos_slvt  l=20n  nfin=60
Nd4b   a4p    i4n    c4     vss    nmos_slvt  l=20n  nfin=60
Nd4t   c4     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc4p   vdd    w4n    {640*rscale}
Rc4n   vdd    w4p    {640*rscale}
Nc4a   w4n    a4p    u4     vss    nmos_slvt  l=20n  nfin=60
Nc4b   w4p    a4n    u4     vss    nmos_slvt  l=20n  nfin=60
Nc4t   u4     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff4  a4p a4n b4p b4n h l l pd vbn vdd vss  pg_offset
Xa4    b4p b4n o4p o4n l l pd vbn vdd vss  delayer

* setting 5 into delayer A
Rg5p   sp     i5p    50
Rg5n   sn     i5n    50
Rd5p   vdd    a5n    {640*rscale}
Rd5n   vdd    a5p    {640*rscale}
Nd5a   a5n    i5p    c5     vss    nmos_slvt  l=20n  nfin=60
Nd5b   a5p    i5n    c5     vss    nmos_slvt  l=20n  nfin=60
Nd5t   c5     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc5p   vdd    w5n    {640*rscale}
Rc5n   vdd    w5p    {640*rscale}
Nc5a   w5n    a5p    u5     vss    nmos_slvt  l=20n  nfin=60
Nc5b   w5p    a5n    u5     vss    nmos_slvt  l=20n  nfin=60
Nc5t   u5     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff5  a5p a5n b5p b5n h l h pd vbn vdd vss  pg_offset
Xa5    b5p b5n o5p o5n l l pd vbn vdd vss  delayer

* setting 6 into delayer A
Rg6p   sp     i6p    50
Rg6n   sn     i6n    50
Rd6p   vdd    a6n    {640*rscale}
Rd6n   vdd    a6p    {640*rscale}
Nd6a   a6n    i6p    c6     vss    nmos_slvt  l=20n  nfin=60
Nd6b   a6p    i6n    c6     vss    nmos_slvt  l=20n  nfin=60
Nd6t   c6     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc6p   vdd    w6n    {640*rscale}
Rc6n   vdd    w6p    {640*rscale}
Nc6a   w6n    a6p    u6     vss    nmos_slvt  l=20n  nfin=60
Nc6b   w6p    a6n    u6     vss    nmos_slvt  l=20n  nfin=60
Nc6t   u6     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff6  a6p a6n b6p b6n h h l pd vbn vdd vss  pg_offset
Xa6    b6p b6n o6p o6n l l pd vbn vdd vss  delayer

* setting 7 into delayer A
Rg7p   sp     i7p    50
Rg7n   sn     i7n    50
Rd7p   vdd    a7n    {640*rscale}
Rd7n   vdd    a7p    {640*rscale}
Nd7a   a7n    i7p    c7     vss    nmos_slvt  l=20n  nfin=60
Nd7b   a7p    i7n    c7     vss    nmos_slvt  l=20n  nfin=60
Nd7t   c7     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc7p   vdd    w7n    {640*rscale}
Rc7n   vdd    w7p    {640*rscale}
Nc7a   w7n    a7p    u7     vss    nmos_slvt  l=20n  nfin=60
Nc7b   w7p    a7n    u7     vss    nmos_slvt  l=20n  nfin=60
Nc7t   u7     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff7  a7p a7n b7p b7n h h h pd vbn vdd vss  pg_offset
Xa7    b7p b7n o7p o7n l l pd vbn vdd vss  delayer

* setting 0 into delayer A at tap 3, B and an XOR input
Rg8p   sp     i8p    50
Rg8n   sn     i8n    50
Rd8p   vdd    a8n    {640*rscale}
Rd8n   vdd    a8p    {640*rscale}
Nd8a   a8n    i8p    c8     vss    nmos_slvt  l=20n  nfin=60
Nd8b   a8p    i8n    c8     vss    nmos_slvt  l=20n  nfin=60
Nd8t   c8     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Rc8p   vdd    w8n    {640*rscale}
Rc8n   vdd    w8p    {640*rscale}
Nc8a   w8n    a8p    u8     vss    nmos_slvt  l=20n  nfin=60
Nc8b   w8p    a8n    u8     vss    nmos_slvt  l=20n  nfin=60
Nc8t   u8     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xoff8  a8p a8n b8p b8n l l l pd vbn vdd vss  pg_offset
Xa8    b8p b8n o8p o8n h h pd vbn vdd vss  delayer
Xb8    o8p o8n x8p x8n l h pd vbn vdd vss  delayer
Rx8p   vdd    y8n    {1280*rscale}
Rx8n   vdd    y8p    {1280*rscale}
Cx8p   y8p    vss    {1f*cscale}
Cx8n   y8n    vss    {1f*cscale}
Nx8a   y8n    o8p    z8     vss    nmos_lvt   l=20n  nfin=20
Nx8b   y8p    o8n    z8     vss    nmos_lvt   l=20n  nfin=20
Nx8t   z8     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* PG1 reference, delayer A alone at tap 0, B and an XOR input
Rg9p   sp     i9p    50
Rg9n   sn     i9n    50
Rd9p   vdd    a9n    {640*rscale}
Rd9n   vdd    a9p    {640*rscale}
Nd9a   a9n    i9p    c9     vss    nmos_slvt  l=20n  nfin=60
Nd9b   a9p    i9n    c9     vss    nmos_slvt  l=20n  nfin=60
Nd9t   c9     vbn    vss    vss    nmos_lvt   l=20n  nfin=40
Xa9    a9p a9n o9p o9n l l pd vbn vdd vss  delayer
Xb9    o9p o9n x9p x9n l h pd vbn vdd vss  delayer
Rx9p   vdd    y9n    {1280*rscale}
Rx9n   vdd    y9p    {1280*rscale}
Cx9p   y9p    vss    {1f*cscale}
Cx9n   y9n    vss    {1f*cscale}
Nx9a   y9n    o9p    z9     vss    nmos_lvt   l=20n  nfin=20
Nx9b   y9p    o9n    z9     vss    nmos_lvt   l=20n  nfin=20
Nx9t   z9     vbn    vss    vss    nmos_lvt   l=20n  nfin=20

* Long CML chains hold nodes set only by leakage (off decode stacks, sources
* of disabled selector pairs), where the operating point fails without a
* shunt on every node. 1 Gohm at 0.7 V is 0.7 nA.
.option rshunt=1e9
.tran 0.5p 1.1n 0 0.5p

.control
run

* offset delays, rising and falling
let in0 = v(a0p)-v(a0n)
let off0 = v(b0p)-v(b0n)
meas tran rise0 trig in0 val=0 rise=1 targ off0 val=0 rise=1
meas tran fall0 trig in0 val=0 fall=1 targ off0 val=0 fall=1
let in1 = v(a1p)-v(a1n)
let off1 = v(b1p)-v(b1n)
meas tran rise1 trig in1 val=0 rise=1 targ off1 val=0 rise=1
meas tran fall1 trig in1 val=0 fall=1 targ off1 val=0 fall=1
let in2 = v(a2p)-v(a2n)
let off2 = v(b2p)-v(b2n)
meas tran rise2 trig in2 val=0 rise=1 targ off2 val=0 rise=1
meas tran fall2 trig in2 val=0 fall=1 targ off2 val=0 fall=1
let in3 = v(a3p)-v(a3n)
let off3 = v(b3p)-v(b3n)
meas tran rise3 trig in3 val=0 rise=1 targ off3 val=0 rise=1
meas tran fall3 trig in3 val=0 fall=1 targ off3 val=0 fall=1
let in4 = v(a4p)-v(a4n)
let off4 = v(b4p)-v(b4n)
meas tran rise4 trig in4 val=0 rise=1 targ off4 val=0 rise=1
meas tran fall4 trig in4 val=0 fall=1 targ off4 val=0 fall=1
let in5 = v(a5p)-v(a5n)
let off5 = v(b5p)-v(b5n)
meas tran rise5 trig in5 val=0 rise=1 targ off5 val=0 rise=1
meas tran fall5 trig in5 val=0 fall=1 targ off5 val=0 fall=1
let in6 = v(a6p)-v(a6n)
let off6 = v(b6p)-v(b6n)
meas tran rise6 trig in6 val=0 rise=1 targ off6 val=0 rise=1
meas tran fall6 trig in6 val=0 fall=1 targ off6 val=0 fall=1
let in7 = v(a7p)-v(a7n)
let off7 = v(b7p)-v(b7n)
meas tran rise7 trig in7 val=0 rise=1 targ off7 val=0 rise=1
meas tran fall7 trig in7 val=0 fall=1 targ off7 val=0 fall=1
let in8 = v(a8p)-v(a8n)
let off8 = v(b8p)-v(b8n)
meas tran rise8 trig in8 val=0 rise=1 targ off8 val=0 rise=1
meas tran fall8 trig in8 val=0 fall=1 targ off8 val=0 fall=1

* delayer A at taps 0 and 3 behind setting 0, and alone at tap 0
let in = v(a0p)-v(a0n)
let out = v(o0p)-v(o0n)
meas tran arise0 trig in val=0 rise=1 targ out val=0 rise=1
meas tran afall0 trig in val=0 fall=1 targ out val=0 fall=1
let in = v(a8p)-v(a8n)
let out = v(o8p)-v(o8n)
meas tran arise8 trig in val=0 rise=1 targ out val=0 rise=1
meas tran afall8 trig in val=0 fall=1 targ out val=0 fall=1
let in = v(a9p)-v(a9n)
let out = v(o9p)-v(o9n)
meas tran arise9 trig in val=0 rise=1 targ out val=0 rise=1
meas tran afall9 trig in val=0 fall=1 targ out val=0 fall=1

* delayer A span, the shorter of rising and falling
let up = arise8-arise0
let down = afall8-afall0
let span = (up+down-abs(up-down))/2
let span_ps = span*1e12
echo "a_span_ps = $&span_ps"

* each offset step, the longer of rising and falling, and its margin to the span
let margin = 1
let up = rise1-rise0
let down = fall1-fall0
let step = (up+down+abs(up-down))/2
let margin = (margin+span-step-abs(margin-span+step))/2
let step_ps = step*1e12
echo "offset_step_ps = $&step_ps"
let up = rise2-rise1
let down = fall2-fall1
let step = (up+down+abs(up-down))/2
let margin = (margin+span-step-abs(margin-span+step))/2
let step_ps = step*1e12
echo "offset_step_ps = $&step_ps"
let up = rise3-rise2
let down = fall3-fall2
let step = (up+down+abs(up-down))/2
let margin = (margin+span-step-abs(margin-span+step))/2
let step_ps = step*1e12
echo "offset_step_ps = $&step_ps"
let up = rise4-rise3
let down = fall4-fall3
let step = (up+down+abs(up-down))/2
let margin = (margin+span-step-abs(margin-span+step))/2
let step_ps = step*1e12
echo "offset_step_ps = $&step_ps"
let up = rise5-rise4
let down = fall5-fall4
let step = (up+down+abs(up-down))/2
let margin = (margin+span-step-abs(margin-span+step))/2
let step_ps = step*1e12
echo "offset_step_ps = $&step_ps"
let up = rise6-rise5
let down = fall6-fall5
let step = (up+down+abs(up-down))/2
let margin = (margin+span-step-abs(margin-span+step))/2
let step_ps = step*1e12
echo "offset_step_ps = $&step_ps"
let up = rise7-rise6
let down = fall7-fall6
let step = (up+down+abs(up-down))/2
let margin = (margin+span-step-abs(margin-span+step))/2
let step_ps = step*1e12
echo "offset_step_ps = $&step_ps"
let margin_ps = margin*1e12
echo "span_margin_ps = $&margin_ps"

* Delay that setting 7 with A at tap 3 adds over setting 0 with A at tap 0,
* the shorter of rising and falling. The PG2 start from the main edge at TXP
* comes from the pulse timing bench.
let up = rise7-rise0+arise8-arise9
let down = fall7-fall0+afall8-afall9
let reach = (up+down-abs(up-down))/2
let reach_ps = reach*1e12
echo "reach_ps = $&reach_ps"
.endc

.end
