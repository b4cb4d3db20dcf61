Bias block supply current and IREF mirror accuracy

* -----------------------------------------------------------------------------
* bias_dc.sp  Bias supply current and vbi mirror density
* -----------------------------------------------------------------------------

* supplies, the block alone on its own supply
Vdd   vdd   0     {vdd}
Vbias vddb  0     {vdd}
Iref  vdd   iref  50u
Xbias iref  vbn   vbi   vddb  0     bias

* 40-fin mirrors of vbi at four drain levels
Vd150 d150  0     0.15
Vd200 d200  0     0.20
Vd250 d250  0     0.25
Vd400 d400  0     0.40
N150  d150  vbi   0     0     nmos_lvt   l=20n  nfin=40
N200  d200  vbi   0     0     nmos_lvt   l=20n  nfin=40
N250  d250  vbi   0     0     nmos_lvt   l=20n  nfin=40
N400  d400  vbi   0     0     nmos_lvt   l=20n  nfin=40

* a 40-fin tail at vbn with 0.25 V across it
N250n d250n vbn   0     0     nmos_lvt   l=20n  nfin=40
Vd25n d250n 0     0.25

.control
op
let bias_supply_ua   = -1e6*i(Vbias)
let vbi_fin_150_ua   = -1e6*i(Vd150)/40
let vbi_fin_200_ua   = -1e6*i(Vd200)/40
let vbi_fin_250_ua   = -1e6*i(Vd250)/40
let vbi_fin_400_ua   = -1e6*i(Vd400)/40
let vbn_fin_250_ua   = -1e6*i(Vd25n)/40
let vbn_mv           = 1e3*v(vbn)
let vbi_mv           = 1e3*v(vbi)
echo "bias_supply_ua = $&bias_supply_ua"
echo "vbi_fin_150_ua = $&vbi_fin_150_ua"
echo "vbi_fin_200_ua = $&vbi_fin_200_ua"
echo "vbi_fin_250_ua = $&vbi_fin_250_ua"
echo "vbi_fin_400_ua = $&vbi_fin_400_ua"
echo "vbn_fin_250_ua = $&vbn_fin_250_ua"
echo "vbn_mv = $&vbn_mv"
echo "vbi_mv = $&vbi_mv"
.endc
.end
