Pulse switch charge against code

* -----------------------------------------------------------------------------
* pulse_switch_charge.sp  Pulse charge, leakage and timing at TXP
* -----------------------------------------------------------------------------

* supplies, bias and idle control
Vdd   vdd   0     {vdd}
Vpd   pd    0     0
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* static code levels, each bit through 1 kohm inside the case
Vhi   hi    0     {vdd}
Vlo   lo    0     0

* Output stage of a delayer, driven at CML levels through 50 ohm with 15 ps
* edges, so a and b reach the device with real edges.
.subckt pulse_switch_bench_source sp sn outp outn vbn vdd
Rsp   sp    ip    50
Rsn   sn    in    50
Rp    vdd   outn  {1280*rscale}
Rn    vdd   outp  {1280*rscale}
Cp    outp  0     {7.6f*cscale}
Cn    outn  0     {7.6f*cscale}
Na    outn  ip    t     0     nmos_lvt   l=20n  nfin=20
Nb    outp  in    t     0     nmos_lvt   l=20n  nfin=20
Nt    t     vbn   0     0     nmos_lvt   l=20n  nfin=20
.ends pulse_switch_bench_source

* TXP stand-in: back-termination, pad, line to an AC ground and a DC sink that
* holds the mean at VDD - 0.28 V as the bleed does
.subckt pulse_switch_bench_txp txp vdd
Rbt   vdd   txp   {50*rscale}
Cpad  txp   0     150f
Rln   txp   ac    50
Vac   ac    0     {vdd-0.28}
Ibl   txp   0     {0.28/(50*rscale)}
.ends pulse_switch_bench_txp

* code 0
Vap_c0   ap_c0s   0  pulse({vdd-0.32} {vdd} 500p 15p 15p 235p 500p)
Van_c0   an_c0s   0  pulse({vdd} {vdd-0.32} 500p 15p 15p 235p 500p)
Vbp_c0   bp_c0s   0  pulse({vdd-0.32} {vdd} 530p 15p 15p 235p 500p)
Vbn_c0   bn_c0s   0  pulse({vdd} {vdd-0.32} 530p 15p 15p 235p 500p)
Xsa_c0   ap_c0s   an_c0s   ap_c0    an_c0    vbn      vdd      pulse_switch_bench_source
Xsb_c0   bp_c0s   bn_c0s   bp_c0    bn_c0    vbn      vdd      pulse_switch_bench_source
Rc3_c0   lo       c3_c0    1k
Rc2_c0   lo       c2_c0    1k
Rc1_c0   lo       c1_c0    1k
Rc0_c0   lo       c0_c0    1k
Vs_c0    vdd      s_c0     0
Vd_c0    vdd      d_c0     0
Xdut_c0  ap_c0 an_c0 bp_c0 bn_c0 c3_c0 c2_c0 c1_c0 c0_c0 o_c0 d_c0 pd vbn vbi s_c0 0 pulse_switch
Vo_c0    t_c0     o_c0     0
Xt_c0    t_c0     vdd      pulse_switch_bench_txp

* code 1
Vap_c1   ap_c1s   0  pulse({vdd-0.32} {vdd} 500p 15p 15p 235p 500p)
Van_c1   an_c1s   0  pulse({vdd} {vdd-0.32} 500p 15p 15p 235p 500p)
Vbp_c1   bp_c1s   0  pulse({vdd-0.32} {vdd} 530p 15p 15p 235p 500p)
Vbn_c1   bn_c1s   0  pulse({vdd} {vdd-0.32} 530p 15p 15p 235p 500p)
Xsa_c1   ap_c1s   an_c1s   ap_c1    an_c1    vbn      vdd      pulse_switch_bench_source
Xsb_c1   bp_c1s   bn_c1s   bp_c1    bn_c1    vbn      vdd      pulse_switch_bench_source
Rc3_c1   lo       c3_c1    1k
Rc2_c1   lo       c2_c1    1k
Rc1_c1   lo       c1_c1    1k
Rc0_c1   hi       c0_c1    1k
Vs_c1    vdd      s_c1     0
Vd_c1    vdd      d_c1     0
Xdut_c1  ap_c1 an_c1 bp_c1 bn_c1 c3_c1 c2_c1 c1_c1 c0_c1 o_c1 d_c1 pd vbn vbi s_c1 0 pulse_switch
Vo_c1    t_c1     o_c1     0
Xt_c1    t_c1     vdd      pulse_switch_bench_txp

* code 8
Vap_c8   ap_c8s   0  pulse({vdd-0.32} {vdd} 500p 15p 15p 235p 500p)
Van_c8   an_c8s   0  pulse({vdd} {vdd-0.32} 500p 15p 15p 235p 500p)
Vbp_c8   bp_c8s   0  pulse({vdd-0.32} {vdd} 530p 15p 15p 235p 500p)
Vbn_c8   bn_c8s   0  pulse({vdd} {vdd-0.32} 530p 15p 15p 235p 500p)
Xsa_c8   ap_c8s   an_c8s   ap_c8    an_c8    vbn      vdd      pulse_switch_bench_source
Xsb_c8   bp_c8s   bn_c8s   bp_c8    bn_c8    vbn      vdd      pulse_switch_bench_source
Rc3_c8   hi       c3_c8    1k
Rc2_c8   lo       c2_c8    1k
Rc1_c8   lo       c1_c8    1k
Rc0_c8   lo       c0_c8    1k
Vs_c8    vdd      s_c8     0
Vd_c8    vdd      d_c8     0
Xdut_c8  ap_c8 an_c8 bp_c8 bn_c8 c3_c8 c2_c8 c1_c8 c0_c8 o_c8 d_c8 pd vbn vbi s_c8 0 pulse_switch
Vo_c8    t_c8     o_c8     0
Xt_c8    t_c8     vdd      pulse_switch_bench_txp

* code 15
Vap_c15  ap_c15s  0  pulse({vdd-0.32} {vdd} 500p 15p 15p 235p 500p)
Van_c15  an_c15s  0  pulse({vdd} {vdd-0.32} 500p 15p 15p 235p 500p)
Vbp_c15  bp_c15s  0  pulse({vdd-0.32} {vdd} 530p 15p 15p 235p 500p)
Vbn_c15  bn_c15s  0  pulse({vdd} {vdd-0.32} 530p 15p 15p 235p 500p)
Xsa_c15  ap_c15s  an_c15s  ap_c15   an_c15   vbn      vdd      pulse_switch_bench_source
Xsb_c15  bp_c15s  bn_c15s  bp_c15   bn_c15   vbn      vdd      pulse_switch_bench_source
Rc3_c15  hi       c3_c15   1k
Rc2_c15  hi       c2_c15   1k
Rc1_c15  hi       c1_c15   1k
Rc0_c15  hi       c0_c15   1k
Vs_c15   vdd      s_c15    0
Vd_c15   vdd      d_c15    0
Xdut_c15 ap_c15 an_c15 bp_c15 bn_c15 c3_c15 c2_c15 c1_c15 c0_c15 o_c15 d_c15 pd vbn vbi s_c15 0 pulse_switch
Vo_c15   t_c15    o_c15    0
Xt_c15   t_c15    vdd      pulse_switch_bench_txp

* code 15 with a = b
Vap_eq   ap_eqs   0  pulse({vdd-0.32} {vdd} 500p 15p 15p 235p 500p)
Van_eq   an_eqs   0  pulse({vdd} {vdd-0.32} 500p 15p 15p 235p 500p)
Vbp_eq   bp_eqs   0  pulse({vdd-0.32} {vdd} 500p 15p 15p 235p 500p)
Vbn_eq   bn_eqs   0  pulse({vdd} {vdd-0.32} 500p 15p 15p 235p 500p)
Xsa_eq   ap_eqs   an_eqs   ap_eq    an_eq    vbn      vdd      pulse_switch_bench_source
Xsb_eq   bp_eqs   bn_eqs   bp_eq    bn_eq    vbn      vdd      pulse_switch_bench_source
Rc3_eq   hi       c3_eq    1k
Rc2_eq   hi       c2_eq    1k
Rc1_eq   hi       c1_eq    1k
Rc0_eq   hi       c0_eq    1k
Vs_eq    vdd      s_eq     0
Vd_eq    vdd      d_eq     0
Xdut_eq  ap_eq an_eq bp_eq bn_eq c3_eq c2_eq c1_eq c0_eq o_eq d_eq pd vbn vbi s_eq 0 pulse_switch
Vo_eq    t_eq     o_eq     0
Xt_eq    t_eq     vdd      pulse_switch_bench_txp

* code 15 into the PMOS mirror
Vap_mir  ap_mirs  0  pulse({vdd-0.32} {vdd} 500p 15p 15p 235p 500p)
Van_mir  an_mirs  0  pulse({vdd} {vdd-0.32} 500p 15p 15p 235p 500p)
Vbp_mir  bp_mirs  0  pulse({vdd-0.32} {vdd} 530p 15p 15p 235p 500p)
Vbn_mir  bn_mirs  0  pulse({vdd} {vdd-0.32} 530p 15p 15p 235p 500p)
Xsa_mir  ap_mirs  an_mirs  ap_mir   an_mir   vbn      vdd      pulse_switch_bench_source
Xsb_mir  bp_mirs  bn_mirs  bp_mir   bn_mir   vbn      vdd      pulse_switch_bench_source
Rc3_mir  hi       c3_mir   1k
Rc2_mir  hi       c2_mir   1k
Rc1_mir  hi       c1_mir   1k
Rc0_mir  hi       c0_mir   1k
Vs_mir   vdd      s_mir    0
Vd_mir   vdd      d_mir    0
Xdut_mir ap_mir an_mir bp_mir bn_mir c3_mir c2_mir c1_mir c0_mir o_mir d_mir pd vbn vbi s_mir 0 pulse_switch
Vo_mir   t_mir    o_mir    0
Xm_mir   t_mir    m_mir    vbi      vdd      0        pmos_mirror
Xt_mir   m_mir    vdd      pulse_switch_bench_txp

.tran 0.5p 1.8n 0 0.5p

* Pulses start at the a edges at 1.25 ns (a falls) and 1.5 ns (a rises). The
* charge of each is the integral of the sink current at out above its level
* just before, averaged over the two. Some thresholds come from levels
* measured in the same run, so the measures run as control commands.
.control
run

* charge per pulse, and DC current into out at code 0
foreach case c0 c1 c8 c15 eq mir
  meas tran base_$case  avg i(vo_$case)  from=1.15n to=1.24n
  meas tran int_$case   integ i(vo_$case)  from=1.24n to=1.74n
end
let charge_code0_fc  = (int_c0 - base_c0 * 0.5n) / 2 * 1e15
let charge_code1_fc  = (int_c1 - base_c1 * 0.5n) / 2 * 1e15
let charge_code8_fc  = (int_c8 - base_c8 * 0.5n) / 2 * 1e15
let charge_code15_fc = (int_c15 - base_c15 * 0.5n) / 2 * 1e15
let charge_equal_fc  = (int_eq - base_eq * 0.5n) / 2 * 1e15
let charge_mirror_fc = (int_mir - base_mir * 0.5n) / 2 * 1e15
let leak_code0_ua    = base_c0 * 1e6
print charge_code0_fc charge_code1_fc charge_code8_fc charge_code15_fc charge_equal_fc charge_mirror_fc leak_code0_ua

* Delay from a at the device to half the code-15 current, for a falling at
* 1.25 ns and rising at 1.5 ns, the pulse width at half current and its rise
let a_c15 = v(ap_c15) - v(an_c15)
meas tran base   avg i(vo_c15)  from=1.40n to=1.49n
meas tran peak   max i(vo_c15)  from=1.49n to=1.60n
let i50 = base + 0.5 * (peak - base)
let i10 = base + 0.1 * (peak - base)
let i90 = base + 0.9 * (peak - base)
meas tran delay_fall  trig a_c15 val=0 fall=1 td=1.20n targ i(vo_c15) val=$&i50 rise=1 td=1.20n
meas tran delay_rise  trig a_c15 val=0 rise=1 td=1.45n targ i(vo_c15) val=$&i50 rise=1 td=1.45n
meas tran width       trig i(vo_c15) val=$&i50 rise=1 td=1.45n targ i(vo_c15) val=$&i50 fall=1 td=1.45n
meas tran rise        trig i(vo_c15) val=$&i10 rise=1 td=1.45n targ i(vo_c15) val=$&i90 rise=1 td=1.45n
let delay_fall_ps = delay_fall * 1e12
let delay_rise_ps = delay_rise * 1e12
echo "pulse_delay_ps = $&delay_fall_ps"
echo "pulse_delay_ps = $&delay_rise_ps"
let pulse_width_ps = width * 1e12
let pulse_rise_ps  = rise * 1e12

* fall of TXP at the pulse start, 10 to 90 percent of its dip
meas tran level  avg v(t_c15)   from=1.40n to=1.49n
meas tran dip    min v(t_c15)   from=1.49n to=1.60n
let v10 = level - 0.1 * (level - dip)
let v90 = level - 0.9 * (level - dip)
meas tran edge   trig v(t_c15) val=$&v10 fall=1 td=1.45n targ v(t_c15) val=$&v90 fall=1 td=1.45n
let txp_edge_ps    = edge * 1e12
print pulse_width_ps pulse_rise_ps txp_edge_ps

* whole-block current, supply pin, dump and out, with a and b running
let total_c0  = i(vs_c0) + i(vd_c0) + i(vo_c0)
let total_c15 = i(vs_c15) + i(vd_c15) + i(vo_c15)
meas tran sup_c0   avg total_c0   from=1.0n to=1.5n
meas tran sup_c15  avg total_c15  from=1.0n to=1.5n
let current_code0_ma  = sup_c0 * 1e3
let current_code15_ma = sup_c15 * 1e3
print current_code0_ma current_code15_ma
.endc
.end
