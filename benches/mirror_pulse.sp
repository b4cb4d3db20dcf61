Falling-edge pulse through the PMOS mirror, 30 ps at 2.5 mA

* -----------------------------------------------------------------------------
* mirror_pulse.sp  PMOS mirror pulse shape and headroom
* -----------------------------------------------------------------------------

* supplies
Vdd   vdd   0     {vdd}
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* 30 ps gate pulse at CML levels, 50 ohm and 15 ps edges
Vgp   srcp  0     pwl(0 {vdd-0.32} 200p {vdd-0.32} 215p {vdd} 230p {vdd} 245p {vdd-0.32})
Vgn   srcn  0     pwl(0 {vdd} 200p {vdd} 215p {vdd-0.32} 230p {vdd-0.32} 245p {vdd})
Rgp   srcp  gp    50
Rgn   srcn  gn    50

* two 2.5 mA current switches, as in the pulse DAC at full code
Xsw1  gp    gn    sw1   vbi   vdd   0     mirror_pulse_switch
Xsw2  gp    gn    sw2   vbi   vdd   0     mirror_pulse_switch
Vin1  in1   sw1   0
Vin2  in2   sw2   0

* mirrors, out held at VDD - 0.12 V and VDD - 0.10 V
Xdut1 in1   out1  vbi   vdd   0     pmos_mirror
Xdut2 in2   out2  vbi   vdd   0     pmos_mirror
Vout1 out1  0     {vdd-0.12}
Vout2 out2  0     {vdd-0.10}

.subckt mirror_pulse_switch gp gn out vbi vdd vss
Nswo  out   gp    sd    vss   nmos_lvt   l=20n  nfin=200
Nswd  vdd   gn    sd    vss   nmos_lvt   l=20n  nfin=200
Ntl   sd    vbi   vss   vss   nmos_lvt   l=20n  nfin=200    $ 2.5 mA
Cw1   sd    vss   {0.15f*wire}
.ends mirror_pulse_switch

.control
tran 0.2p 600p

* standing level before the pulse
meas tran in_rest   avg i(Vin1)  from=100p to=190p
meas tran out_rest  avg i(Vout1) from=100p to=190p
meas tran out2_rest avg i(Vout2) from=100p to=190p

* pulse above the standing level
let pin  = i(Vin1)-in_rest
let pout = i(Vout1)-out_rest
let pout2 = i(Vout2)-out2_rest
meas tran in_peak   max pin   from=190p to=400p
meas tran out_peak  max pout  from=190p to=400p
meas tran out2_peak max pout2 from=190p to=400p
meas tran in_q      integ pin   from=190p to=600p
meas tran out_q     integ pout  from=190p to=600p
meas tran out2_q    integ pout2 from=190p to=600p
meas tran out_late  integ pout  from=300p to=600p
meas tran in_low    min v(in1)   from=190p to=400p

* widths and delay at half height
let in_half  = 0.5*in_peak
let out_half = 0.5*out_peak
meas tran in_up    when pin=$&in_half   rise=1
meas tran in_down  when pin=$&in_half   fall=1
meas tran out_up   when pout=$&out_half rise=1
meas tran out_down when pout=$&out_half fall=1

let mirror_in_peak_ma      = 1e3*in_peak
let mirror_out_peak_ma     = 1e3*out_peak
let mirror_out_peak_100_ma = 1e3*out2_peak
let mirror_in_charge_fc    = 1e15*in_q
let mirror_out_charge_fc   = 1e15*out_q
let mirror_out_charge_100_fc = 1e15*out2_q
let mirror_gain_pct        = 100*out_q/in_q
let mirror_gain_100_pct    = 100*out2_q/in_q
let mirror_in_width_ps     = 1e12*(in_down-in_up)
let mirror_out_width_ps    = 1e12*(out_down-out_up)
let mirror_delay_ps        = 0.5e12*(out_up+out_down-in_up-in_down)
let mirror_late_charge_fc  = 1e15*out_late
let mirror_standing_out_ua = 1e6*out_rest
let mirror_standing_in_ua  = 1e6*in_rest
let mirror_in_low_mv       = 1e3*in_low
echo "mirror_in_peak_ma = $&mirror_in_peak_ma"
echo "mirror_out_peak_ma = $&mirror_out_peak_ma"
echo "mirror_out_peak_100_ma = $&mirror_out_peak_100_ma"
echo "mirror_in_charge_fc = $&mirror_in_charge_fc"
echo "mirror_out_charge_fc = $&mirror_out_charge_fc"
echo "mirror_out_charge_100_fc = $&mirror_out_charge_100_fc"
echo "mirror_gain_pct = $&mirror_gain_pct"
echo "mirror_gain_100_pct = $&mirror_gain_100_pct"
echo "mirror_in_width_ps = $&mirror_in_width_ps"
echo "mirror_out_width_ps = $&mirror_out_width_ps"
echo "mirror_delay_ps = $&mirror_delay_ps"
echo "mirror_late_charge_fc = $&mirror_late_charge_fc"
echo "mirror_standing_out_ua = $&mirror_standing_out_ua"
echo "mirror_standing_in_ua = $&mirror_standing_in_ua"
echo "mirror_in_low_mv = $&mirror_in_low_mv"
.endc
.end
