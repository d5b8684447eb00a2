Clock phases and duty at the 4 GHz code
.include header.sp
.include circuits/bias_gen.sp
.include circuits/ring_dco.sp
.include circuits/clk_buf.sp
.include benches/fixtures.inc

* Code for 4.0 GHz at tt, the band that the band search keeps and its fine code on the ring's power law
.param band=6 fine=2952

* Supplies, split to read the ring and buffer currents apart from the bias
Vring vdd_ring 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vhalf half 0 {vdd/2}
Vbias vdd_bias 0 {vdd}
Iref vdd_bias iref {20u/rscale}
Xbias iref ib_ctle ib_vga ib_tap ibias vdd_bias 0 bias_gen
Xstub_ctle ib_ctle 0 bias_stub
Xstub_vga ib_vga 0 bias_stub
Xstub_tap ib_tap 0 bias_stub
Ven en 0 PWL(0 0 200p 0 220p {vdd})

* Control bits from the codes
Vband0 band0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vfine0 fine0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
Vfine1 fine1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Vfine2 fine2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Vfine3 fine3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Vfine4 fine4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Vfine5 fine5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Vfine6 fine6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
Vfine7 fine7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
Vfine8 fine8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
Vfine9 fine9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
Vfine10 fine10 0 {vdd*(floor(fine/1024)-2*floor(fine/2048))}
Vfine11 fine11 0 {vdd*(floor(fine/2048)-2*floor(fine/4096))}
Vfine12 fine12 0 {vdd*(floor(fine/4096)-2*floor(fine/8192))}
Vprop_up prop_up 0 0
Vprop_dn prop_dn 0 0
Vprop_big prop_big 0 0

Xdco en band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 prop_up prop_dn prop_big ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring_dco
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vdd_buf 0 clk_buf

* Slicer and flop clock loads, 2 fF a slicer and 0.6 fF a flop
Cload0 clk0 0 12.8f
Cload1 clk1 0 6.8f
Cload2 clk2 0 12.8f
Cload3 clk3 0 6.8f
Cload4 clk4 0 12.8f
Cload5 clk5 0 6.8f
Cload6 clk6 0 12.8f
Cload7 clk7 0 6.8f

* Wire loads
Cw_ph0 ph0 0 {0.15f*wire_scale}
Cw_ph1 ph1 0 {0.15f*wire_scale}
Cw_ph2 ph2 0 {0.15f*wire_scale}
Cw_ph3 ph3 0 {0.15f*wire_scale}
Cw_ph4 ph4 0 {0.15f*wire_scale}
Cw_ph5 ph5 0 {0.15f*wire_scale}
Cw_ph6 ph6 0 {0.15f*wire_scale}
Cw_ph7 ph7 0 {0.15f*wire_scale}
Cw_clk0 clk0 0 {0.15f*wire_scale}
Cw_clk1 clk1 0 {0.15f*wire_scale}
Cw_clk2 clk2 0 {0.15f*wire_scale}
Cw_clk3 clk3 0 {0.15f*wire_scale}
Cw_clk4 clk4 0 {0.15f*wire_scale}
Cw_clk5 clk5 0 {0.15f*wire_scale}
Cw_clk6 clk6 0 {0.15f*wire_scale}
Cw_clk7 clk7 0 {0.15f*wire_scale}

* Guess the buffer latches in the en-low state, else the operating point can fail at the cold corners
.nodeset v(xbuf.x0)=0 v(xbuf.x1)=0 v(xbuf.x2)=0 v(xbuf.x3)=0 v(xbuf.x4)=0.7 v(xbuf.x5)=0.7 v(xbuf.x6)=0.7 v(xbuf.x7)=0.7

* At -40 C stack and latch nodes float at DC on leakage alone, and the operating point failed at ss_cold.
* A 100 MOhm node shunt gives them a path and carries under 10 nA. The 1 GOhm one failed again at ss_cold on
* band 6, fine 2952, and the shunt moves the tt frequency by 0.17% and the phases by under 0.02 ps.
.options reltol=1e-4 rshunt=1e8
.tran 0.25p 8n 0 0.5p

.control
run

* Measure the period over 8 cycles
meas tran tp0 when v(clk0)=v(half) rise=1 from=3n
meas tran tp1 when v(clk0)=v(half) rise=9 from=3n
let period = (tp1-tp0)/8

* Find the first rise and the following fall of each clock
meas tran rise0 when v(clk0)=v(half) rise=1 from=4n
meas tran fall0a when v(clk0)=v(half) fall=1 from=4n
meas tran fall0b when v(clk0)=v(half) fall=2 from=4n
let fall0 = fall0a
if fall0a < rise0
  let fall0 = fall0b
end
meas tran rise1 when v(clk1)=v(half) rise=1 from=4n
meas tran fall1a when v(clk1)=v(half) fall=1 from=4n
meas tran fall1b when v(clk1)=v(half) fall=2 from=4n
let fall1 = fall1a
if fall1a < rise1
  let fall1 = fall1b
end
meas tran rise2 when v(clk2)=v(half) rise=1 from=4n
meas tran fall2a when v(clk2)=v(half) fall=1 from=4n
meas tran fall2b when v(clk2)=v(half) fall=2 from=4n
let fall2 = fall2a
if fall2a < rise2
  let fall2 = fall2b
end
meas tran rise3 when v(clk3)=v(half) rise=1 from=4n
meas tran fall3a when v(clk3)=v(half) fall=1 from=4n
meas tran fall3b when v(clk3)=v(half) fall=2 from=4n
let fall3 = fall3a
if fall3a < rise3
  let fall3 = fall3b
end
meas tran rise4 when v(clk4)=v(half) rise=1 from=4n
meas tran fall4a when v(clk4)=v(half) fall=1 from=4n
meas tran fall4b when v(clk4)=v(half) fall=2 from=4n
let fall4 = fall4a
if fall4a < rise4
  let fall4 = fall4b
end
meas tran rise5 when v(clk5)=v(half) rise=1 from=4n
meas tran fall5a when v(clk5)=v(half) fall=1 from=4n
meas tran fall5b when v(clk5)=v(half) fall=2 from=4n
let fall5 = fall5a
if fall5a < rise5
  let fall5 = fall5b
end
meas tran rise6 when v(clk6)=v(half) rise=1 from=4n
meas tran fall6a when v(clk6)=v(half) fall=1 from=4n
meas tran fall6b when v(clk6)=v(half) fall=2 from=4n
let fall6 = fall6a
if fall6a < rise6
  let fall6 = fall6b
end
meas tran rise7 when v(clk7)=v(half) rise=1 from=4n
meas tran fall7a when v(clk7)=v(half) fall=1 from=4n
meas tran fall7b when v(clk7)=v(half) fall=2 from=4n
let fall7 = fall7a
if fall7a < rise7
  let fall7 = fall7b
end

* Compare spacing and high time with an eighth and a half of the period
let spacing_err = 0
let duty_err = 0
let gap = rise1-rise0
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall0-rise0-period/2)
if err > duty_err
  let duty_err = err
end
let gap = rise2-rise1
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall1-rise1-period/2)
if err > duty_err
  let duty_err = err
end
let gap = rise3-rise2
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall2-rise2-period/2)
if err > duty_err
  let duty_err = err
end
let gap = rise4-rise3
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall3-rise3-period/2)
if err > duty_err
  let duty_err = err
end
let gap = rise5-rise4
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall4-rise4-period/2)
if err > duty_err
  let duty_err = err
end
let gap = rise6-rise5
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall5-rise5-period/2)
if err > duty_err
  let duty_err = err
end
let gap = rise7-rise6
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall6-rise6-period/2)
if err > duty_err
  let duty_err = err
end
let gap = rise0-rise7
if gap < 0
  let gap = gap+period
end
let err = abs(gap-period/8)
if err > spacing_err
  let spacing_err = err
end
let err = abs(fall7-rise7-period/2)
if err > duty_err
  let duty_err = err
end

* Average supply currents
meas tran iring avg i(Vring) from=4n to=8n
meas tran ibuf avg i(Vbuf) from=4n to=8n
let freq_ghz = 1e-9/period
let spacing_ps = spacing_err*1e12
let duty_ps = duty_err*1e12
let ring_ua = -iring*1e6
let buf_ua = -ibuf*1e6
echo "clk_freq_ghz = $&freq_ghz"
echo "clk_spacing_err_max_ps = $&spacing_ps"
echo "clk_duty_err_max_ps = $&duty_ps"
echo "ring_supply_ua = $&ring_ua"
echo "buf_supply_ua = $&buf_ua"
.endc
.end
