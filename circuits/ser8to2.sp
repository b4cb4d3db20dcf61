* -----------------------------------------------------------------------------
* ser8to2.sp  CMOS 8:2 serializer tree on CK2 and CK4
* -----------------------------------------------------------------------------

* ---- latch, transparent while en is high -------------------------------------
.subckt ser8to2_latch d en enb q qb vdd vss

* input clocked inverter
Nip1   i1     d      vdd    vdd    pmos_lvt   l=20n   nfin=2     $ p and n alike in this kit
Nip2   qb     enb    i1     vdd    pmos_lvt   l=20n   nfin=2
Nin2   qb     en     i2     vss    nmos_lvt   l=20n   nfin=2
Nin1   i2     d      vss    vss    nmos_lvt   l=20n   nfin=2

* forward inverter
Nfp    q      qb     vdd    vdd    pmos_lvt   l=20n   nfin=2     $ drives one latch or select input
Nfn    q      qb     vss    vss    nmos_lvt   l=20n   nfin=2

* keeper, clocked off while transparent
Nkp1   k1     q      vdd    vdd    pmos_lvt   l=20n   nfin=1     $ weakest device, holds only
Nkp2   qb     en     k1     vdd    pmos_lvt   l=20n   nfin=1
Nkn2   qb     enb    k2     vss    nmos_lvt   l=20n   nfin=1
Nkn1   k2     q      vss    vss    nmos_lvt   l=20n   nfin=1

Cq     q      vss    {0.15f*wire}
Cqb    qb     vss    {0.15f*wire}
Ci1    i1     vss    {0.15f*wire}
Ci2    i2     vss    {0.15f*wire}
Ck1    k1     vss    {0.15f*wire}
Ck2    k2     vss    {0.15f*wire}
.ends ser8to2_latch

* ---- inverting 2:1 mux, y = not a while sel is high, else not b ----------------
.subckt ser8to2_mux a b sel selb y vdd vss
Nap1   a1     a      vdd    vdd    pmos_lvt   l=20n   nfin=2
Nap2   y      selb   a1     vdd    pmos_lvt   l=20n   nfin=2
Nan2   y      sel    a2     vss    nmos_lvt   l=20n   nfin=2
Nan1   a2     a      vss    vss    nmos_lvt   l=20n   nfin=2
Nbp1   b1     b      vdd    vdd    pmos_lvt   l=20n   nfin=2
Nbp2   y      sel    b1     vdd    pmos_lvt   l=20n   nfin=2
Nbn2   y      selb   b2     vss    nmos_lvt   l=20n   nfin=2
Nbn1   b2     b      vss    vss    nmos_lvt   l=20n   nfin=2
Cy     y      vss    {0.15f*wire}
Ca1    a1     vss    {0.15f*wire}
Ca2    a2     vss    {0.15f*wire}
Cb1    b1     vss    {0.15f*wire}
Cb2    b2     vss    {0.15f*wire}
.ends ser8to2_mux

* ---- inverter ------------------------------------------------------------------
.subckt ser8to2_inv a y vdd vss nfin=2
Np     y      a      vdd    vdd    pmos_lvt   l=20n   nfin={nfin}
Nn     y      a      vss    vss    nmos_lvt   l=20n   nfin={nfin}
Cy     y      vss    {0.15f*wire}
.ends ser8to2_inv

* ---- tree ----------------------------------------------------------------------
.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4p ck4n qap qan qbp qbn vdd vss

* clock buffers
Xk2a   ck2    k2a    vdd vss  ser8to2_inv  nfin=3
Xk2t   k2a    k2t    vdd vss  ser8to2_inv  nfin=6     $ about 50 fins of latch and select gates
Xk2f   k2t    k2f    vdd vss  ser8to2_inv  nfin=6
Xk4pa  ck4p   k4pa   vdd vss  ser8to2_inv  nfin=3
Xk4pt  k4pa   k4p    vdd vss  ser8to2_inv  nfin=4
Xk4na  ck4n   k4na   vdd vss  ser8to2_inv  nfin=3
Xk4nt  k4na   k4n    vdd vss  ser8to2_inv  nfin=4

* stage 1, every bit held from the falling CK2 edge
Xa0    d0     k2t  k2f  a0   a0b   vdd vss  ser8to2_latch
Xa1    d1     k2t  k2f  a1   a1b   vdd vss  ser8to2_latch
Xa2    d2     k2t  k2f  a2   a2b   vdd vss  ser8to2_latch
Xa3    d3     k2t  k2f  a3   a3b   vdd vss  ser8to2_latch
Xa4    d4     k2t  k2f  a4   a4b   vdd vss  ser8to2_latch
Xa5    d5     k2t  k2f  a5   a5b   vdd vss  ser8to2_latch
Xa6    d6     k2t  k2f  a6   a6b   vdd vss  ser8to2_latch
Xa7    d7     k2t  k2f  a7   a7b   vdd vss  ser8to2_latch

* stage 1, second bits of each lane held through CK2 high
Xb4    a4     k2f  k2t  b4   b4b   vdd vss  ser8to2_latch
Xb5    a5     k2f  k2t  b5   b5b   vdd vss  ser8to2_latch
Xb6    a6     k2f  k2t  b6   b6b   vdd vss  ser8to2_latch
Xb7    a7     k2f  k2t  b7   b7b   vdd vss  ser8to2_latch

* stage 1 select, first bit while CK2 is low
Xm0    b4     a0   k2t  k2f  l0b   vdd vss  ser8to2_mux
Xm1    b6     a2   k2t  k2f  l1b   vdd vss  ser8to2_mux
Xm2    b5     a1   k2t  k2f  l2b   vdd vss  ser8to2_mux
Xm3    b7     a3   k2t  k2f  l3b   vdd vss  ser8to2_mux
Xl0    l0b    l0   vdd vss  ser8to2_inv
Xl1    l1b    l1   vdd vss  ser8to2_inv
Xl2    l2b    l2   vdd vss  ser8to2_inv
Xl3    l3b    l3   vdd vss  ser8to2_inv

* stage 2, every lane held from the falling CK4 edge
Xe0    l0     k4p  k4n  e0   e0b   vdd vss  ser8to2_latch
Xe1    l1     k4p  k4n  e1   e1b   vdd vss  ser8to2_latch
Xe2    l2     k4p  k4n  e2   e2b   vdd vss  ser8to2_latch
Xe3    l3     k4p  k4n  e3   e3b   vdd vss  ser8to2_latch

* stage 2, odd lanes held through CK4 high
Xf1    e1     k4n  k4p  f1   f1b   vdd vss  ser8to2_latch
Xf3    e3     k4n  k4p  f3   f3b   vdd vss  ser8to2_latch

* stage 2 select, true and complement, even lane while CK4 is low
Xma    f1     e0   k4p  k4n  qab   vdd vss  ser8to2_mux
Xmab   f1b    e0b  k4p  k4n  qaa   vdd vss  ser8to2_mux
Xmb    f3     e2   k4p  k4n  qbb   vdd vss  ser8to2_mux
Xmbb   f3b    e2b  k4p  k4n  qba   vdd vss  ser8to2_mux

* output drivers
Xoap   qab    qap  vdd vss  ser8to2_inv  nfin=4     $ CML input pair of about 20 fins
Xoan   qaa    qan  vdd vss  ser8to2_inv  nfin=4
Xobp   qbb    qbp  vdd vss  ser8to2_inv  nfin=4
Xobn   qba    qbn  vdd vss  ser8to2_inv  nfin=4

.ends ser8to2
