Clock divider frequencies, delays and reset state

.include header.sp
.include circuits/clk_div.sp

* supplies and reset
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst 0 PWL(0 {vdd} 555p {vdd} 565p 0)

* clk0 behind a two-inverter driver
Vph0 ph0 0 PULSE(0 {vdd} 0p 10p 10p 115p 250p)
Nck0an ck0a ph0 vss vss nmos_lvt l=20n nfin=4
Nck0ap ck0a ph0 vdd vdd pmos_lvt l=20n nfin=4
Nck0bn clk0 ck0a vss vss nmos_lvt l=20n nfin=16
Nck0bp clk0 ck0a vdd vdd pmos_lvt l=20n nfin=16
Cw_ck0a ck0a vss {0.15f*wire_scale}
Cw_clk0 clk0 vss {0.15f*wire_scale}

* divider with the gate load of both 1:2 stages
Xdiv clk0 rst clk_2g clk_1g clk_1g_b clk_word vdd vss clk_div
* stage 1: 130 fins on clk_2g, stage 2: 400 fins on each 1 GHz phase
* Idle inverters carry the gates, because MOS capacitors with drain, source and body on one rail
* left the operating point singular at the cold corners.
Nl2n dmy2 clk_2g vss vss nmos_lvt l=20n nfin=65
Nl2p dmy2 clk_2g vdd vdd pmos_lvt l=20n nfin=65
Nl1n dmy1 clk_1g vss vss nmos_lvt l=20n nfin=200
Nl1p dmy1 clk_1g vdd vdd pmos_lvt l=20n nfin=200
Nl1bn dmy1b clk_1g_b vss vss nmos_lvt l=20n nfin=200
Nl1bp dmy1b clk_1g_b vdd vdd pmos_lvt l=20n nfin=200
Cw_dmy2 dmy2 vss {0.15f*wire_scale}
Cw_dmy1 dmy1 vss {0.15f*wire_scale}
Cw_dmy1b dmy1b vss {0.15f*wire_scale}
Cl_word clk_word vss 1f
Cw_clk_2g clk_2g vss {0.15f*wire_scale}
Cw_clk_1g clk_1g vss {0.15f*wire_scale}
Cw_clk_1g_b clk_1g_b vss {0.15f*wire_scale}
Cw_clk_word clk_word vss {0.15f*wire_scale}

* At -40 C stack and latch nodes float at DC on leakage alone, and the operating point failed at ss_cold
* (crossed-corner run); the 1 GOhm node shunt gives them a path and carries under 1 nA.
.options method=gear reltol=1e-3 rshunt=1e9
.tran 0.5p 5.2n

.control
run
meas tran vddv find v(vdd) at=10p
let vh = vddv / 2
set vhs = "$&vh"
let fails = 0

* levels held in reset
meas tran rst_clk_2g find v(clk_2g) at=500p
meas tran rst_clk_1g find v(clk_1g) at=500p
meas tran rst_clk_1g_b find v(clk_1g_b) at=500p
meas tran rst_clk_word find v(clk_word) at=500p
let rst_ok = (rst_clk_2g lt vh) * (rst_clk_1g lt vh) * (rst_clk_1g_b gt vh) * (rst_clk_word lt vh)
echo div_reset_state_ok = $&rst_ok

* periods after the start
meas tran p2a when v(clk_2g)=$vhs rise=2
meas tran p2b when v(clk_2g)=$vhs rise=6
meas tran p1a when v(clk_1g)=$vhs rise=1
meas tran p1b when v(clk_1g)=$vhs rise=3
meas tran pwa when v(clk_word)=$vhs rise=1
meas tran pwb when v(clk_word)=$vhs rise=2
let per2 = (p2b - p2a) / 4 * 1e12
let per1 = (p1b - p1a) / 2 * 1e12
let perw = (pwb - pwa) * 1e12
echo clk_2g_period_ps = $&per2
echo clk_1g_period_ps = $&per1
echo clk_word_period_ps = $&perw

* divider delays and duty
meas tran t2r when v(clk_2g)=$vhs rise=3
let t0s = t2r - 150e-12
meas tran t0f when v(clk0)=$vhs fall=1 td=$&t0s
let d2 = (t2r - t0f) * 1e12
echo clk0_fall_to_clk_2g_ps = $&d2
meas tran t1r when v(clk_1g)=$vhs rise=2
let t2s = t1r - 150e-12
meas tran t2f when v(clk_2g)=$vhs fall=1 td=$&t2s
let d1 = (t1r - t2f) * 1e12
echo clk_2g_fall_to_clk_1g_ps = $&d1
meas tran t1f when v(clk_1g)=$vhs fall=1 td=$&t1r
meas tran t1bf when v(clk_1g_b)=$vhs fall=1 td=$&t2s
meas tran t1br when v(clk_1g_b)=$vhs rise=1 td=$&t1r
let skr = (t1bf - t1r) * 1e12
let skf = (t1br - t1f) * 1e12
echo clk_1g_b_skew_rise_ps = $&skr
echo clk_1g_b_skew_fall_ps = $&skf
let duty1 = (t1f - t1r) / (p1b - p1a) * 2 * 100
echo clk_1g_duty_pct = $&duty1
meas tran twr when v(clk_word)=$vhs rise=2
let t1s = twr - 150e-12
meas tran t1rr when v(clk_1g)=$vhs rise=1 td=$&t1s
let dw = (twr - t1rr) * 1e12
echo clk_1g_to_clk_word_ps = $&dw
meas tran tr2 when v(clk_2g)=$vhs rise=1 td=500p
let first2 = (tr2 - 565e-12) * 1e12
echo clk_2g_first_rise_after_reset_ps = $&first2
let vlo = 0.2 * vddv
let vhi = 0.8 * vddv
set vlos = "$&vlo"
set vhis = "$&vhi"
meas tran slew2 trig v(clk_2g) val=$vlos rise=3 targ v(clk_2g) val=$vhis rise=3
meas tran slew1 trig v(clk_1g) val=$vlos rise=2 targ v(clk_1g) val=$vhis rise=2
let s2 = slew2 * 1e12
let s1 = slew1 * 1e12
echo clk_2g_rise_20_80_ps = $&s2
echo clk_1g_rise_20_80_ps = $&s1
.endc
.end
