Swing and duty cycle of the CK8 clock buffer

* -----------------------------------------------------------------------------
* swing_ck8_buffer.sp  CK8 buffer swing into the retimer clock input
* -----------------------------------------------------------------------------

* supplies and reference current
Vdd    vdd    0      {vdd}
Vpd    pd     0      0
Iref   vdd    iref   50u
Xbias  iref   vbn    vbi    vdd    0      bias

* CK8 at CML levels, 50 ohm and 15 ps edges
Vckp   sckp   0      pulse({vdd-0.3} {vdd} 0 15p 15p 47.5p 125p)
Vckn   sckn   0      pulse({vdd} {vdd-0.3} 0 15p 15p 47.5p 125p)
Rckp   sckp   ckp    50
Rckn   sckn   ckn    50

* buffer and its real load, the retimer with its data held
Xdut   ckp    ckn    outp   outn   pd     vbn    vdd    0      ck8_buffer
Vdat   dhi    0      {vdd}
Xload  dhi    0      0      dhi    outp   outn   dp     dn     pd     vbn    vdd    0    cml_mux2

.tran 0.5p 2n 0 0.5p

* peak levels over the last 1 ns
.meas tran high_p   max v(outp)  from=1n to=2n
.meas tran low_p    min v(outp)  from=1n to=2n
.meas tran high_n   max v(outn)  from=1n to=2n
.meas tran low_n    min v(outn)  from=1n to=2n
.meas tran swing_mv param='500*((high_p-low_p)+(high_n-low_n))'

* duty cycle of the differential output, which rises first
.meas tran t_rise1  when v(outp)=v(outn) rise=10
.meas tran t_fall1  when v(outp)=v(outn) fall=10
.meas tran t_rise2  when v(outp)=v(outn) rise=11
.meas tran period_ps param='(t_rise2-t_rise1)*1e12'
.meas tran high_ps   param='(t_fall1-t_rise1)*1e12'
.meas tran duty_error_ps param='floor(abs(high_ps-period_ps/2)*100+0.5)/100'
.end
