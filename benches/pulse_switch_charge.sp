Pulse charge against code, sunk and sourced, TXP in a one and a zero

* -----------------------------------------------------------------------------
* pulse_switch_charge.sp  Pulse charge at every code, both polarities
* -----------------------------------------------------------------------------

* supplies and bias
Vdd   vdd   0     {vdd}
Vpd   pds   0     0
Rpd   pds   pd    1k
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vdd   0     bias

* -----------------------------------------------------------------------------
* Codes and pattern
* -----------------------------------------------------------------------------

* The code steps through all 16 values in Gray order, as the register block
* would set it, through 1 kohm. Selecting a leg charges its gate from vbi and
* pulls vbi down by up to 6 mV, which takes about 8 ns to settle within
* 0.2 mV, so each step waits by the size of the leg that it turns on: 8, 5,
* 3 and 2.5 ns for bits 3 to 0, and 1.5 ns when legs only turn off. Then D
* is a one for 400 ps and a zero for 400 ps, and each half carries a sunk
* pulse at 150 ps and a sourced pulse at 270 ps, 30 ps wide. At 52.6 ns,
* still at code 8, a and b of the sinking switch move together.

* code bits 3 to 0
Vc3   cs3   0     pwl(0p 0 24200p 0 24220p {vdd})
Vc2   cs2   0     pwl(0p 0 10500p 0 10520p {vdd} 42400p {vdd} 42420p 0)
Vc1   cs1   0     pwl(0p 0 4400p 0 4420p {vdd} 19600p {vdd} 19620p 0 36300p 0 36320p {vdd} 48000p
+ {vdd} 48020p 0)
Vc0   cs0   0     pwl(0p 0 1100p 0 1120p {vdd} 8200p {vdd} 8220p 0 16300p 0 16320p {vdd} 21900p
+ {vdd} 21920p 0 33000p 0 33020p {vdd} 40100p {vdd} 40120p 0 44700p 0 44720p {vdd} 50300p {vdd}
+ 50320p 0)
Rc3   cs3   c3    1k
Rc2   cs2   c2    1k
Rc1   cs1   c1    1k
Rc0   cs0   c0    1k

* D, balanced until 285 ps so the operating point charges the coupling
* capacitor to the bleed's mean
Vdp   dps   0     pwl(0p {vdd-0.16} 285p {vdd-0.16} 300p {vdd} 700p {vdd} 715p {vdd-0.32} 3600p
+ {vdd-0.32} 3615p {vdd} 4000p {vdd} 4015p {vdd-0.32} 7400p {vdd-0.32} 7415p {vdd} 7800p {vdd} 7815p
+ {vdd-0.32} 9700p {vdd-0.32} 9715p {vdd} 10100p {vdd} 10115p {vdd-0.32} 15500p {vdd-0.32} 15515p
+ {vdd} 15900p {vdd} 15915p {vdd-0.32} 18800p {vdd-0.32} 18815p {vdd} 19200p {vdd} 19215p {vdd-0.32}
+ 21100p {vdd-0.32} 21115p {vdd} 21500p {vdd} 21515p {vdd-0.32} 23400p {vdd-0.32} 23415p {vdd}
+ 23800p {vdd} 23815p {vdd-0.32} 32200p {vdd-0.32} 32215p {vdd} 32600p {vdd} 32615p {vdd-0.32}
+ 35500p {vdd-0.32} 35515p {vdd} 35900p {vdd} 35915p {vdd-0.32} 39300p {vdd-0.32} 39315p {vdd}
+ 39700p {vdd} 39715p {vdd-0.32} 41600p {vdd-0.32} 41615p {vdd} 42000p {vdd} 42015p {vdd-0.32}
+ 43900p {vdd-0.32} 43915p {vdd} 44300p {vdd} 44315p {vdd-0.32} 47200p {vdd-0.32} 47215p {vdd}
+ 47600p {vdd} 47615p {vdd-0.32} 49500p {vdd-0.32} 49515p {vdd} 49900p {vdd} 49915p {vdd-0.32}
+ 51800p {vdd-0.32} 51815p {vdd} 52200p {vdd} 52215p {vdd-0.32})
Vdn   dns   0     pwl(0p {vdd-0.16} 285p {vdd-0.16} 300p {vdd-0.32} 700p {vdd-0.32} 715p {vdd} 3600p
+ {vdd} 3615p {vdd-0.32} 4000p {vdd-0.32} 4015p {vdd} 7400p {vdd} 7415p {vdd-0.32} 7800p {vdd-0.32}
+ 7815p {vdd} 9700p {vdd} 9715p {vdd-0.32} 10100p {vdd-0.32} 10115p {vdd} 15500p {vdd} 15515p
+ {vdd-0.32} 15900p {vdd-0.32} 15915p {vdd} 18800p {vdd} 18815p {vdd-0.32} 19200p {vdd-0.32} 19215p
+ {vdd} 21100p {vdd} 21115p {vdd-0.32} 21500p {vdd-0.32} 21515p {vdd} 23400p {vdd} 23415p {vdd-0.32}
+ 23800p {vdd-0.32} 23815p {vdd} 32200p {vdd} 32215p {vdd-0.32} 32600p {vdd-0.32} 32615p {vdd}
+ 35500p {vdd} 35515p {vdd-0.32} 35900p {vdd-0.32} 35915p {vdd} 39300p {vdd} 39315p {vdd-0.32}
+ 39700p {vdd-0.32} 39715p {vdd} 41600p {vdd} 41615p {vdd-0.32} 42000p {vdd-0.32} 42015p {vdd}
+ 43900p {vdd} 43915p {vdd-0.32} 44300p {vdd-0.32} 44315p {vdd} 47200p {vdd} 47215p {vdd-0.32}
+ 47600p {vdd-0.32} 47615p {vdd} 49500p {vdd} 49515p {vdd-0.32} 49900p {vdd-0.32} 49915p {vdd}
+ 51800p {vdd} 51815p {vdd-0.32} 52200p {vdd-0.32} 52215p {vdd})
Rdp   dps   dp    50
Rdn   dns   dn    50

* -----------------------------------------------------------------------------
* TXP as in the slice
* -----------------------------------------------------------------------------

Xpre  dp    dn    xp    xn    pd    vbn   vdd   0     predriver
Xdrv  xp    xn    txp   txn   vbi   vdd   0     main_driver
Xbld  txp   vbi   vdd   0     bleed

* The far end is its pad and a matched line behind the coupling capacitor,
* whose charge the operating point sets. Its reflections would move TXP
* under the first pulse of each half and add 40 s of run time.
Cpp   txp   0     {150f*cscale}
Rlp   txp   lp    50
Ccp   lp    0     100n
Cpn   txn   0     {150f*cscale}
Rln   txn   ln    50
Ccn   ln    0     100n

* -----------------------------------------------------------------------------
* Rising-edge switch, sinking at TXP
* -----------------------------------------------------------------------------

Vrap  raps  0     pwl(0p {vdd-0.32} 450p {vdd-0.32} 465p {vdd} 850p {vdd} 865p {vdd-0.32} 3750p
+ {vdd-0.32} 3765p {vdd} 4150p {vdd} 4165p {vdd-0.32} 7550p {vdd-0.32} 7565p {vdd} 7950p {vdd} 7965p
+ {vdd-0.32} 9850p {vdd-0.32} 9865p {vdd} 10250p {vdd} 10265p {vdd-0.32} 15650p {vdd-0.32} 15665p
+ {vdd} 16050p {vdd} 16065p {vdd-0.32} 18950p {vdd-0.32} 18965p {vdd} 19350p {vdd} 19365p {vdd-0.32}
+ 21250p {vdd-0.32} 21265p {vdd} 21650p {vdd} 21665p {vdd-0.32} 23550p {vdd-0.32} 23565p {vdd}
+ 23950p {vdd} 23965p {vdd-0.32} 32350p {vdd-0.32} 32365p {vdd} 32750p {vdd} 32765p {vdd-0.32}
+ 35650p {vdd-0.32} 35665p {vdd} 36050p {vdd} 36065p {vdd-0.32} 39450p {vdd-0.32} 39465p {vdd}
+ 39850p {vdd} 39865p {vdd-0.32} 41750p {vdd-0.32} 41765p {vdd} 42150p {vdd} 42165p {vdd-0.32}
+ 44050p {vdd-0.32} 44065p {vdd} 44450p {vdd} 44465p {vdd-0.32} 47350p {vdd-0.32} 47365p {vdd}
+ 47750p {vdd} 47765p {vdd-0.32} 49650p {vdd-0.32} 49665p {vdd} 50050p {vdd} 50065p {vdd-0.32}
+ 51950p {vdd-0.32} 51965p {vdd} 52350p {vdd} 52365p {vdd-0.32} 52700p {vdd-0.32} 52715p {vdd})
Vran  rans  0     pwl(0p {vdd} 450p {vdd} 465p {vdd-0.32} 850p {vdd-0.32} 865p {vdd} 3750p {vdd}
+ 3765p {vdd-0.32} 4150p {vdd-0.32} 4165p {vdd} 7550p {vdd} 7565p {vdd-0.32} 7950p {vdd-0.32} 7965p
+ {vdd} 9850p {vdd} 9865p {vdd-0.32} 10250p {vdd-0.32} 10265p {vdd} 15650p {vdd} 15665p {vdd-0.32}
+ 16050p {vdd-0.32} 16065p {vdd} 18950p {vdd} 18965p {vdd-0.32} 19350p {vdd-0.32} 19365p {vdd}
+ 21250p {vdd} 21265p {vdd-0.32} 21650p {vdd-0.32} 21665p {vdd} 23550p {vdd} 23565p {vdd-0.32}
+ 23950p {vdd-0.32} 23965p {vdd} 32350p {vdd} 32365p {vdd-0.32} 32750p {vdd-0.32} 32765p {vdd}
+ 35650p {vdd} 35665p {vdd-0.32} 36050p {vdd-0.32} 36065p {vdd} 39450p {vdd} 39465p {vdd-0.32}
+ 39850p {vdd-0.32} 39865p {vdd} 41750p {vdd} 41765p {vdd-0.32} 42150p {vdd-0.32} 42165p {vdd}
+ 44050p {vdd} 44065p {vdd-0.32} 44450p {vdd-0.32} 44465p {vdd} 47350p {vdd} 47365p {vdd-0.32}
+ 47750p {vdd-0.32} 47765p {vdd} 49650p {vdd} 49665p {vdd-0.32} 50050p {vdd-0.32} 50065p {vdd}
+ 51950p {vdd} 51965p {vdd-0.32} 52350p {vdd-0.32} 52365p {vdd} 52700p {vdd} 52715p {vdd-0.32})
Vrbp  rbps  0     pwl(0p {vdd-0.32} 480p {vdd-0.32} 495p {vdd} 880p {vdd} 895p {vdd-0.32} 3780p
+ {vdd-0.32} 3795p {vdd} 4180p {vdd} 4195p {vdd-0.32} 7580p {vdd-0.32} 7595p {vdd} 7980p {vdd} 7995p
+ {vdd-0.32} 9880p {vdd-0.32} 9895p {vdd} 10280p {vdd} 10295p {vdd-0.32} 15680p {vdd-0.32} 15695p
+ {vdd} 16080p {vdd} 16095p {vdd-0.32} 18980p {vdd-0.32} 18995p {vdd} 19380p {vdd} 19395p {vdd-0.32}
+ 21280p {vdd-0.32} 21295p {vdd} 21680p {vdd} 21695p {vdd-0.32} 23580p {vdd-0.32} 23595p {vdd}
+ 23980p {vdd} 23995p {vdd-0.32} 32380p {vdd-0.32} 32395p {vdd} 32780p {vdd} 32795p {vdd-0.32}
+ 35680p {vdd-0.32} 35695p {vdd} 36080p {vdd} 36095p {vdd-0.32} 39480p {vdd-0.32} 39495p {vdd}
+ 39880p {vdd} 39895p {vdd-0.32} 41780p {vdd-0.32} 41795p {vdd} 42180p {vdd} 42195p {vdd-0.32}
+ 44080p {vdd-0.32} 44095p {vdd} 44480p {vdd} 44495p {vdd-0.32} 47380p {vdd-0.32} 47395p {vdd}
+ 47780p {vdd} 47795p {vdd-0.32} 49680p {vdd-0.32} 49695p {vdd} 50080p {vdd} 50095p {vdd-0.32}
+ 51980p {vdd-0.32} 51995p {vdd} 52380p {vdd} 52395p {vdd-0.32} 52700p {vdd-0.32} 52715p {vdd})
Vrbn  rbns  0     pwl(0p {vdd} 480p {vdd} 495p {vdd-0.32} 880p {vdd-0.32} 895p {vdd} 3780p {vdd}
+ 3795p {vdd-0.32} 4180p {vdd-0.32} 4195p {vdd} 7580p {vdd} 7595p {vdd-0.32} 7980p {vdd-0.32} 7995p
+ {vdd} 9880p {vdd} 9895p {vdd-0.32} 10280p {vdd-0.32} 10295p {vdd} 15680p {vdd} 15695p {vdd-0.32}
+ 16080p {vdd-0.32} 16095p {vdd} 18980p {vdd} 18995p {vdd-0.32} 19380p {vdd-0.32} 19395p {vdd}
+ 21280p {vdd} 21295p {vdd-0.32} 21680p {vdd-0.32} 21695p {vdd} 23580p {vdd} 23595p {vdd-0.32}
+ 23980p {vdd-0.32} 23995p {vdd} 32380p {vdd} 32395p {vdd-0.32} 32780p {vdd-0.32} 32795p {vdd}
+ 35680p {vdd} 35695p {vdd-0.32} 36080p {vdd-0.32} 36095p {vdd} 39480p {vdd} 39495p {vdd-0.32}
+ 39880p {vdd-0.32} 39895p {vdd} 41780p {vdd} 41795p {vdd-0.32} 42180p {vdd-0.32} 42195p {vdd}
+ 44080p {vdd} 44095p {vdd-0.32} 44480p {vdd-0.32} 44495p {vdd} 47380p {vdd} 47395p {vdd-0.32}
+ 47780p {vdd-0.32} 47795p {vdd} 49680p {vdd} 49695p {vdd-0.32} 50080p {vdd-0.32} 50095p {vdd}
+ 51980p {vdd} 51995p {vdd-0.32} 52380p {vdd-0.32} 52395p {vdd} 52700p {vdd} 52715p {vdd-0.32})
Rrap  raps  rap   50
Rran  rans  ran   50
Rrbp  rbps  rbp   50
Rrbn  rbns  rbn   50
Xsr   rap   ran   rbp   rbn   c3 c2 c1 c0 sro   vdd   pd    vbn   vbi   vdd   0  pulse_switch
Vsr   txp   sro   0

* -----------------------------------------------------------------------------
* Falling-edge switch and mirror, sourcing into TXP
* -----------------------------------------------------------------------------

Vfap  faps  0     pwl(0p {vdd-0.32} 570p {vdd-0.32} 585p {vdd} 970p {vdd} 985p {vdd-0.32} 3870p
+ {vdd-0.32} 3885p {vdd} 4270p {vdd} 4285p {vdd-0.32} 7670p {vdd-0.32} 7685p {vdd} 8070p {vdd} 8085p
+ {vdd-0.32} 9970p {vdd-0.32} 9985p {vdd} 10370p {vdd} 10385p {vdd-0.32} 15770p {vdd-0.32} 15785p
+ {vdd} 16170p {vdd} 16185p {vdd-0.32} 19070p {vdd-0.32} 19085p {vdd} 19470p {vdd} 19485p {vdd-0.32}
+ 21370p {vdd-0.32} 21385p {vdd} 21770p {vdd} 21785p {vdd-0.32} 23670p {vdd-0.32} 23685p {vdd}
+ 24070p {vdd} 24085p {vdd-0.32} 32470p {vdd-0.32} 32485p {vdd} 32870p {vdd} 32885p {vdd-0.32}
+ 35770p {vdd-0.32} 35785p {vdd} 36170p {vdd} 36185p {vdd-0.32} 39570p {vdd-0.32} 39585p {vdd}
+ 39970p {vdd} 39985p {vdd-0.32} 41870p {vdd-0.32} 41885p {vdd} 42270p {vdd} 42285p {vdd-0.32}
+ 44170p {vdd-0.32} 44185p {vdd} 44570p {vdd} 44585p {vdd-0.32} 47470p {vdd-0.32} 47485p {vdd}
+ 47870p {vdd} 47885p {vdd-0.32} 49770p {vdd-0.32} 49785p {vdd} 50170p {vdd} 50185p {vdd-0.32}
+ 52070p {vdd-0.32} 52085p {vdd} 52470p {vdd} 52485p {vdd-0.32})
Vfan  fans  0     pwl(0p {vdd} 570p {vdd} 585p {vdd-0.32} 970p {vdd-0.32} 985p {vdd} 3870p {vdd}
+ 3885p {vdd-0.32} 4270p {vdd-0.32} 4285p {vdd} 7670p {vdd} 7685p {vdd-0.32} 8070p {vdd-0.32} 8085p
+ {vdd} 9970p {vdd} 9985p {vdd-0.32} 10370p {vdd-0.32} 10385p {vdd} 15770p {vdd} 15785p {vdd-0.32}
+ 16170p {vdd-0.32} 16185p {vdd} 19070p {vdd} 19085p {vdd-0.32} 19470p {vdd-0.32} 19485p {vdd}
+ 21370p {vdd} 21385p {vdd-0.32} 21770p {vdd-0.32} 21785p {vdd} 23670p {vdd} 23685p {vdd-0.32}
+ 24070p {vdd-0.32} 24085p {vdd} 32470p {vdd} 32485p {vdd-0.32} 32870p {vdd-0.32} 32885p {vdd}
+ 35770p {vdd} 35785p {vdd-0.32} 36170p {vdd-0.32} 36185p {vdd} 39570p {vdd} 39585p {vdd-0.32}
+ 39970p {vdd-0.32} 39985p {vdd} 41870p {vdd} 41885p {vdd-0.32} 42270p {vdd-0.32} 42285p {vdd}
+ 44170p {vdd} 44185p {vdd-0.32} 44570p {vdd-0.32} 44585p {vdd} 47470p {vdd} 47485p {vdd-0.32}
+ 47870p {vdd-0.32} 47885p {vdd} 49770p {vdd} 49785p {vdd-0.32} 50170p {vdd-0.32} 50185p {vdd}
+ 52070p {vdd} 52085p {vdd-0.32} 52470p {vdd-0.32} 52485p {vdd})
Vfbp  fbps  0     pwl(0p {vdd-0.32} 600p {vdd-0.32} 615p {vdd} 1000p {vdd} 1015p {vdd-0.32} 3900p
+ {vdd-0.32} 3915p {vdd} 4300p {vdd} 4315p {vdd-0.32} 7700p {vdd-0.32} 7715p {vdd} 8100p {vdd} 8115p
+ {vdd-0.32} 10000p {vdd-0.32} 10015p {vdd} 10400p {vdd} 10415p {vdd-0.32} 15800p {vdd-0.32} 15815p
+ {vdd} 16200p {vdd} 16215p {vdd-0.32} 19100p {vdd-0.32} 19115p {vdd} 19500p {vdd} 19515p {vdd-0.32}
+ 21400p {vdd-0.32} 21415p {vdd} 21800p {vdd} 21815p {vdd-0.32} 23700p {vdd-0.32} 23715p {vdd}
+ 24100p {vdd} 24115p {vdd-0.32} 32500p {vdd-0.32} 32515p {vdd} 32900p {vdd} 32915p {vdd-0.32}
+ 35800p {vdd-0.32} 35815p {vdd} 36200p {vdd} 36215p {vdd-0.32} 39600p {vdd-0.32} 39615p {vdd}
+ 40000p {vdd} 40015p {vdd-0.32} 41900p {vdd-0.32} 41915p {vdd} 42300p {vdd} 42315p {vdd-0.32}
+ 44200p {vdd-0.32} 44215p {vdd} 44600p {vdd} 44615p {vdd-0.32} 47500p {vdd-0.32} 47515p {vdd}
+ 47900p {vdd} 47915p {vdd-0.32} 49800p {vdd-0.32} 49815p {vdd} 50200p {vdd} 50215p {vdd-0.32}
+ 52100p {vdd-0.32} 52115p {vdd} 52500p {vdd} 52515p {vdd-0.32})
Vfbn  fbns  0     pwl(0p {vdd} 600p {vdd} 615p {vdd-0.32} 1000p {vdd-0.32} 1015p {vdd} 3900p {vdd}
+ 3915p {vdd-0.32} 4300p {vdd-0.32} 4315p {vdd} 7700p {vdd} 7715p {vdd-0.32} 8100p {vdd-0.32} 8115p
+ {vdd} 10000p {vdd} 10015p {vdd-0.32} 10400p {vdd-0.32} 10415p {vdd} 15800p {vdd} 15815p {vdd-0.32}
+ 16200p {vdd-0.32} 16215p {vdd} 19100p {vdd} 19115p {vdd-0.32} 19500p {vdd-0.32} 19515p {vdd}
+ 21400p {vdd} 21415p {vdd-0.32} 21800p {vdd-0.32} 21815p {vdd} 23700p {vdd} 23715p {vdd-0.32}
+ 24100p {vdd-0.32} 24115p {vdd} 32500p {vdd} 32515p {vdd-0.32} 32900p {vdd-0.32} 32915p {vdd}
+ 35800p {vdd} 35815p {vdd-0.32} 36200p {vdd-0.32} 36215p {vdd} 39600p {vdd} 39615p {vdd-0.32}
+ 40000p {vdd-0.32} 40015p {vdd} 41900p {vdd} 41915p {vdd-0.32} 42300p {vdd-0.32} 42315p {vdd}
+ 44200p {vdd} 44215p {vdd-0.32} 44600p {vdd-0.32} 44615p {vdd} 47500p {vdd} 47515p {vdd-0.32}
+ 47900p {vdd-0.32} 47915p {vdd} 49800p {vdd} 49815p {vdd-0.32} 50200p {vdd-0.32} 50215p {vdd}
+ 52100p {vdd} 52115p {vdd-0.32} 52500p {vdd-0.32} 52515p {vdd})
Rfap  faps  fap   50
Rfan  fans  fan   50
Rfbp  fbps  fbp   50
Rfbn  fbns  fbn   50
Xsf   fap   fan   fbp   fbn   c3 c2 c1 c0 sfo   vdd   pd    vbn   vbi   vdd   0  pulse_switch
Xmir  sfo   mout  vbi   vdd   0     pmos_mirror
Vmo   mout  txp   0

* Gear, as in the headroom bench. Steps of up to 4 ps give the charges of
* 1 ps steps within 0.8 fC at tt and take half the time.
.options method=gear
.tran 1p 52.9n 0 4p

.control
run

* A run cut short would clamp every window below and read zeros.
let last = time[length(time) - 1]
if last lt 52.9n - 1p
  echo "Error: the run ended at $&last s"
end

* Each charge is the current over 120 ps from 5 ps ahead of its pulse, less
* the level over the 40 ps before that. Vectors are cleared first, so that a
* measure that fails stops the run instead of leaving an old value.
let q_sunk_one     = vector(16)
let q_sourced_one  = vector(16)
let q_sunk_zero    = vector(16)
let q_sourced_zero = vector(16)
* start of each code's one, ps
compose starts values 300 3600 9700 7400 23400 21100 15500 18800 51800 49500 43900 47200 32200 35500
+ 41600 39300
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = starts[$code]

  * sunk in the one
  let t1 = (start + 105) * 1p
  let t2 = (start + 145) * 1p
  let t3 = (start + 265) * 1p
  unlet base area
  meas tran base avg i(vsr) from=$&t1 to=$&t2
  meas tran area integ i(vsr) from=$&t2 to=$&t3
  let q_sunk_one[$code] = 1e15 * (area - base * 120p)

  * sourced in the one
  let t1 = (start + 225) * 1p
  let t2 = (start + 265) * 1p
  let t3 = (start + 385) * 1p
  unlet base area
  meas tran base avg i(vmo) from=$&t1 to=$&t2
  meas tran area integ i(vmo) from=$&t2 to=$&t3
  let q_sourced_one[$code] = 1e15 * (area - base * 120p)

  * sunk in the zero
  let t1 = (start + 505) * 1p
  let t2 = (start + 545) * 1p
  let t3 = (start + 665) * 1p
  unlet base area
  meas tran base avg i(vsr) from=$&t1 to=$&t2
  meas tran area integ i(vsr) from=$&t2 to=$&t3
  let q_sunk_zero[$code] = 1e15 * (area - base * 120p)

  * sourced in the zero
  let t1 = (start + 625) * 1p
  let t2 = (start + 665) * 1p
  let t3 = (start + 785) * 1p
  unlet base area
  meas tran base avg i(vmo) from=$&t1 to=$&t2
  meas tran area integ i(vmo) from=$&t2 to=$&t3
  let q_sourced_zero[$code] = 1e15 * (area - base * 120p)
end

* TXP's levels ahead of the code-0 pulses
meas tran txp_one  avg v(txp) from=405p to=445p
meas tran txp_zero avg v(txp) from=805p to=845p
let txp_one_mv  = 1e3 * txp_one
let txp_zero_mv = 1e3 * txp_zero
echo "txp_one_mv = $&txp_one_mv"
echo "txp_zero_mv = $&txp_zero_mv"

* charge per code, fC, read back by pulse_measure.py
foreach kind sunk_one sourced_one sunk_zero sourced_zero
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let value = q_{$kind}[$code]
    echo "charge_{$kind}_c{$code}_fc = $&value"
  end
end

* a and b together at code 8, which must leave the current at dump
unlet base area
meas tran base avg i(vsr) from=52.655n to=52.695n
meas tran area integ i(vsr) from=52.695n to=52.815n
let charge_equal_fc = 1e15 * (area - base * 120p)
echo "charge_equal_fc = $&charge_equal_fc"
.endc
.end
