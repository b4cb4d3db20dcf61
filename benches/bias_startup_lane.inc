* -----------------------------------------------------------------------------
* bias_startup_lane.inc  Power-up sources and the lane's vbi and vbn loads
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

* Every node starts at 0 V and the supplies ramp in 100 ps, as in the lane.
Vbias  vdd_bias 0        pwl(0 0 100p {vdd})
Vcml   vdd_cml  0        pwl(0 0 100p {vdd})
Vdrv   vdd_drv  0        pwl(0 0 100p {vdd})

* IREF behind a real source impedance
Viref_src iref_src 0     pwl(0 0 100p {vdd})
Iref   iref_src iref     pwl(0 0 100p 50u)
Riref  iref_src iref     1meg

* idle control through its source impedance, the deck sets pdsrc
Rpd    pdsrc    pd       1k

* -----------------------------------------------------------------------------
* Static inputs
* -----------------------------------------------------------------------------

* serializer outputs at CMOS levels and CK8 held, through their source impedance
Vqa    qasrc    0        pwl(0 0 100p {vdd})
Vqb    qbsrc    0        0
Rqap   qasrc    qap      1k
Rqan   qbsrc    qan      1k
Rqbp   qbsrc    qbp      1k
Rqbn   qasrc    qbn      1k
Vckp   ckpsrc   0        pwl(0 0 100p {vdd})
Vckn   cknsrc   0        pwl(0 0 100p {vdd-0.32})
Rckp   ckpsrc   ck8p     50
Rckn   cknsrc   ck8n     50

* codes: taps 3, offset 7 and height 15, the most gate load on vbi
Vone   onesrc   0        pwl(0 0 100p {vdd})
Rone   onesrc   one      1k
Vzero  zero     0        0

* -----------------------------------------------------------------------------
* Bias block
* -----------------------------------------------------------------------------

Xbias  iref vbn vbi vdd_bias 0                           bias

* -----------------------------------------------------------------------------
* Every block on vbn and vbi, connected as in the slice
* -----------------------------------------------------------------------------

* serializer
Xck8   ck8p ck8n ck8bp ck8bn pd vbn vdd_cml 0            ck8_buffer
Xmux   qap qan qbp qbn ck8bp ck8bn dp dn pd vbn vdd_cml 0  cml_mux2

* main path
Xrep   dp dn mrp mrn pd vbn vdd_cml 0                    main_replica
Xpre   mrp mrn xp xn pd vbn vdd_cml 0                    predriver
Xdrv   xp xn txp txn vbi vdd_drv 0                       main_driver
Xbleed txp vbi vdd_drv 0                                 bleed

* edge detectors
Xred   dp dn rep ren pd vbn vdd_cml 0                    edge_detector
Xfed   dn dp fep fen pd vbn vdd_cml 0                    edge_detector

* PG1r and PG2r
Xa1r   rep ren a1rp a1rn one one pd vbn vdd_cml 0        delayer
Xb1r   a1rp a1rn b1rp b1rn one one pd vbn vdd_cml 0      delayer
Xs1r   a1rp a1rn b1rp b1rn one one one one txp vdd_drv pd vbn vbi vdd_cml 0  pulse_switch
Xo2r   rep ren o2rp o2rn one one one pd vbn vdd_cml 0    pg_offset
Xa2r   o2rp o2rn a2rp a2rn one one pd vbn vdd_cml 0      delayer
Xb2r   a2rp a2rn b2rp b2rn one one pd vbn vdd_cml 0      delayer
Xs2r   a2rp a2rn b2rp b2rn one one one one txp vdd_drv pd vbn vbi vdd_cml 0  pulse_switch

* PG1f and PG2f with their mirrors
Xa1f   fep fen a1fp a1fn one one pd vbn vdd_cml 0        delayer
Xb1f   a1fp a1fn b1fp b1fn one one pd vbn vdd_cml 0      delayer
Xs1f   a1fp a1fn b1fp b1fn one one one one m1f vdd_drv pd vbn vbi vdd_cml 0  pulse_switch
Xm1f   m1f txp vbi vdd_drv 0                             pmos_mirror
Xo2f   fep fen o2fp o2fn one one one pd vbn vdd_cml 0    pg_offset
Xa2f   o2fp o2fn a2fp a2fn one one pd vbn vdd_cml 0      delayer
Xb2f   a2fp a2fn b2fp b2fn one one pd vbn vdd_cml 0      delayer
Xs2f   a2fp a2fn b2fp b2fn one one one one m2f vdd_drv pd vbn vbi vdd_cml 0  pulse_switch
Xm2f   m2f txp vbi vdd_drv 0                             pmos_mirror

* -----------------------------------------------------------------------------
* TXP load
* -----------------------------------------------------------------------------

* pad, and the trace's 50 ohm into the coupling capacitor held at TXP's mean
Cpad   txp      0        {150f*cscale}
Vmean  meansrc  0        pwl(0 0 100p {0.524*vdd})
Rline  txp      meansrc  50
