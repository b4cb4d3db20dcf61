* -----------------------------------------------------------------------------
* guavel_tx.sp  Transmit slice top level, analog blocks
* -----------------------------------------------------------------------------

.subckt guavel_tx d0 d1 d2 d3 d4 d5 d6 d7 pd ck2 ck4p ck4n ck8p ck8n iref
+ pg1r_ta1 pg1r_ta0 pg1r_tb1 pg1r_tb0 pg1r_h3 pg1r_h2 pg1r_h1 pg1r_h0
+ pg1f_ta1 pg1f_ta0 pg1f_tb1 pg1f_tb0 pg1f_h3 pg1f_h2 pg1f_h1 pg1f_h0
+ pg2r_o2 pg2r_o1 pg2r_o0 pg2r_ta1 pg2r_ta0 pg2r_tb1 pg2r_tb0 pg2r_h3 pg2r_h2 pg2r_h1 pg2r_h0
+ pg2f_o2 pg2f_o1 pg2f_o0 pg2f_ta1 pg2f_ta0 pg2f_tb1 pg2f_tb0 pg2f_h3 pg2f_h2 pg2f_h1 pg2f_h0
+ txp txn vdd_tree vdd_cml vdd_drv vdd_bias vss

* bias
Xbias    iref vbn vbi vdd_bias vss                       bias

* serializer
Xck8     ck8p ck8n ck8bp ck8bn pd vbn vdd_cml vss        ck8_buffer
Xser     d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4p ck4n qap qan qbp qbn vdd_tree vss  ser8to2
Xmux     qap qan qbp qbn ck8bp ck8bn dp dn pd vbn vdd_cml vss  cml_mux2

* main path
Xrep     dp dn mrp mrn pd vbn vdd_cml vss                main_replica
Xpre     mrp mrn xp xn pd vbn vdd_cml vss                predriver
Xdrv     xp xn txp txn vbi vdd_drv vss                   main_driver
Xbleed   txp vbi vdd_drv vss                             bleed

* edge detectors, RED on D and FED on D swapped
Xred     dp dn rep ren pd vbn vdd_cml vss                edge_detector
Xfed     dn dp fep fen pd vbn vdd_cml vss                edge_detector

* PG1r, zero setup, sinks at TXP
Xa1r     rep ren a1rp a1rn pg1r_ta1 pg1r_ta0 pd vbn vdd_cml vss  delayer
Xb1r     a1rp a1rn b1rp b1rn pg1r_tb1 pg1r_tb0 pd vbn vdd_cml vss  delayer
Xs1r     a1rp a1rn b1rp b1rn pg1r_h3 pg1r_h2 pg1r_h1 pg1r_h0 txp vdd_drv pd vbn vbi vdd_cml vss  pulse_switch

* PG2r, coarse offset first
Xo2r     rep ren o2rp o2rn pg2r_o2 pg2r_o1 pg2r_o0 pd vbn vdd_cml vss  pg_offset
Xa2r     o2rp o2rn a2rp a2rn pg2r_ta1 pg2r_ta0 pd vbn vdd_cml vss  delayer
Xb2r     a2rp a2rn b2rp b2rn pg2r_tb1 pg2r_tb0 pd vbn vdd_cml vss  delayer
Xs2r     a2rp a2rn b2rp b2rn pg2r_h3 pg2r_h2 pg2r_h1 pg2r_h0 txp vdd_drv pd vbn vbi vdd_cml vss  pulse_switch

* PG1f, sourced into TXP through its mirror
Xa1f     fep fen a1fp a1fn pg1f_ta1 pg1f_ta0 pd vbn vdd_cml vss  delayer
Xb1f     a1fp a1fn b1fp b1fn pg1f_tb1 pg1f_tb0 pd vbn vdd_cml vss  delayer
Xs1f     a1fp a1fn b1fp b1fn pg1f_h3 pg1f_h2 pg1f_h1 pg1f_h0 m1f vdd_drv pd vbn vbi vdd_cml vss  pulse_switch
Xm1f     m1f txp vbi vdd_drv vss                         pmos_mirror

* PG2f
Xo2f     fep fen o2fp o2fn pg2f_o2 pg2f_o1 pg2f_o0 pd vbn vdd_cml vss  pg_offset
Xa2f     o2fp o2fn a2fp a2fn pg2f_ta1 pg2f_ta0 pd vbn vdd_cml vss  delayer
Xb2f     a2fp a2fn b2fp b2fn pg2f_tb1 pg2f_tb0 pd vbn vdd_cml vss  delayer
Xs2f     a2fp a2fn b2fp b2fn pg2f_h3 pg2f_h2 pg2f_h1 pg2f_h0 m2f vdd_drv pd vbn vbi vdd_cml vss  pulse_switch
Xm2f     m2f txp vbi vdd_drv vss                         pmos_mirror

.ends guavel_tx
