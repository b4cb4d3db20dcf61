Swing of the retimer output, and its idle levels

* -----------------------------------------------------------------------------
* swing_cml_mux2.sp  Retimer output swing into three CML loads
* -----------------------------------------------------------------------------

* supplies and reference current
Vdd    vdd    0      {vdd}
Iref   vdd    iref   50u
Xbias  iref   vbn    vbi    vdd    0      bias

* idle for the first nanosecond, from the source through 25 ohm with 20 ps
* edges; the kit's extracted BUFx2 collapsed ngspice's step at ff_cold
Vpd    pd_src 0      pwl(0 {vdd} 1n {vdd} 1.02n 0)
Rpd    pd_src pd     25

* CK8 at CML levels, 50 ohm and 15 ps edges, through the real buffer
Vckp   sckp   0      pulse({vdd-0.3} {vdd} 0 15p 15p 47.5p 125p)
Vckn   sckn   0      pulse({vdd} {vdd-0.3} 0 15p 15p 47.5p 125p)
Rckp   sckp   ckp    50
Rckn   sckn   ckn    50
Xck8   ckp    ckn    k8p    k8n    pd     vbn    vdd    0      ck8_buffer

* a and b at CMOS levels, 25 ohm and 20 ps edges, ones then zeros then ones
Vap    sap    0      pwl(0 {vdd} 2n {vdd} 2.02n 0 3.5n 0 3.52n {vdd})
Van    san    0      pwl(0 0 2n 0 2.02n {vdd} 3.5n {vdd} 3.52n 0)
Rap    sap    ap     25
Ran    san    an     25
Rbp    sap    bp     25
Rbn    san    bn     25

* device
Xdut   ap     an     bp     bn     k8p    k8n    dp     dn     pd     vbn    vdd    0    cml_mux2

* input pairs of the main replica and of both edge detectors, FED on D swapped
Rlrp   vdd    orn    {1280*rscale}
Rlrn   vdd    orp    {1280*rscale}
Nlrp   orn    dp     tr     0      nmos_slvt  l=20n   nfin=30
Nlrn   orp    dn     tr     0      nmos_slvt  l=20n   nfin=30
Nlrt   tr     vbn    0      0      nmos_lvt   l=20n   nfin=20
Rl1p   vdd    o1n    {1600*rscale}
Rl1n   vdd    o1p    {1600*rscale}
Nl1p   o1n    dp     t1     0      nmos_lvt   l=20n   nfin=16
Nl1n   o1p    dn     t1     0      nmos_lvt   l=20n   nfin=16
Nl1t   t1     vbn    0      0      nmos_lvt   l=20n   nfin=16
Rl2p   vdd    o2n    {1600*rscale}
Rl2n   vdd    o2p    {1600*rscale}
Nl2p   o2n    dn     t2     0      nmos_lvt   l=20n   nfin=16
Nl2n   o2p    dp     t2     0      nmos_lvt   l=20n   nfin=16
Nl2t   t2     vbn    0      0      nmos_lvt   l=20n   nfin=16

.tran 1p 5n 0 1p

* idle levels, both outputs at VDD
.meas tran idle_p   avg v(dp)  from=0.6n to=0.95n
.meas tran idle_n   avg v(dn)  from=0.6n to=0.95n
.meas tran idle_drop_mv param='floor(10000*(vdd-min(idle_p,idle_n))+0.5)/10'

* settled levels after the wake
.meas tran high_p   avg v(dp)  from=1.6n to=1.95n
.meas tran low_n    avg v(dn)  from=1.6n to=1.95n
.meas tran low_p    avg v(dp)  from=3.1n to=3.45n
.meas tran high_n   avg v(dn)  from=3.1n to=3.45n
.meas tran swing_mv param='500*((high_p-low_p)+(high_n-low_n))'

* first crossing of 90% of the swing after pd falls
.meas tran t_wake   when par('v(dp)-v(dn)')=0.288 cross=1
.meas tran wake_ps  param='(t_wake-1.01n)*1e12'
.end
