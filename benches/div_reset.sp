Divider reset release at instants across a clk0 period

.include header.sp
.include circuits/clk_div.sp

* supplies and clk0 source
Vdd vdd 0 {vdd}
Vss vss 0 0
Vph0 ph0 0 PULSE(0 {vdd} 0p 10p 10p 115p 250p)

* One divider released at trel from a reference-domain driver, with clk0 behind its own two-inverter
* driver and the gate load of both 1:2 stages. Each load is an idle inverter, because fifteen MOS
* capacitors with drain, source and body on one rail left the operating point singular at ss_cold.
.subckt div_case ph0 vdd vss trel=1n
Vrel rel_src 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rrel rel_src div_rst 100
Nck0an ck0a ph0 vss vss nmos_lvt l=20n nfin=4
Nck0ap ck0a ph0 vdd vdd pmos_lvt l=20n nfin=4
Nck0bn clk0 ck0a vss vss nmos_lvt l=20n nfin=16
Nck0bp clk0 ck0a vdd vdd pmos_lvt l=20n nfin=16
Xdiv clk0 div_rst clk_2g clk_1g clk_1g_b clk_word vdd vss clk_div
Nl2n dmy2 clk_2g vss vss nmos_lvt l=20n nfin=65
Nl2p dmy2 clk_2g vdd vdd pmos_lvt l=20n nfin=65
Nl1n dmy1 clk_1g vss vss nmos_lvt l=20n nfin=200
Nl1p dmy1 clk_1g vdd vdd pmos_lvt l=20n nfin=200
Nl1bn dmy1b clk_1g_b vss vss nmos_lvt l=20n nfin=200
Nl1bp dmy1b clk_1g_b vdd vdd pmos_lvt l=20n nfin=200
Cl_word clk_word vss 1f
Cw_ck0a ck0a vss {0.15f*wire_scale}
Cw_dmy2 dmy2 vss {0.15f*wire_scale}
Cw_dmy1 dmy1 vss {0.15f*wire_scale}
Cw_dmy1b dmy1b vss {0.15f*wire_scale}
Cw_clk0 clk0 vss {0.15f*wire_scale}
Cw_div_rst div_rst vss {0.15f*wire_scale}
Cw_clk_2g clk_2g vss {0.15f*wire_scale}
Cw_clk_1g clk_1g vss {0.15f*wire_scale}
Cw_clk_1g_b clk_1g_b vss {0.15f*wire_scale}
Cw_clk_word clk_word vss {0.15f*wire_scale}
.ends div_case

* release from 0 to 33 ps after a ph0 edge in 3 ps steps, then across the rest of the period
Xcase0 ph0 vdd vss div_case trel=500p
Xcase1 ph0 vdd vss div_case trel=503p
Xcase2 ph0 vdd vss div_case trel=506p
Xcase3 ph0 vdd vss div_case trel=509p
Xcase4 ph0 vdd vss div_case trel=512p
Xcase5 ph0 vdd vss div_case trel=515p
Xcase6 ph0 vdd vss div_case trel=518p
Xcase7 ph0 vdd vss div_case trel=521p
Xcase8 ph0 vdd vss div_case trel=524p
Xcase9 ph0 vdd vss div_case trel=527p
Xcase10 ph0 vdd vss div_case trel=530p
Xcase11 ph0 vdd vss div_case trel=533p
Xcase12 ph0 vdd vss div_case trel=565p
Xcase13 ph0 vdd vss div_case trel=628p
Xcase14 ph0 vdd vss div_case trel=690p

* At -40 C the stack nodes of fifteen dividers float at DC on leakage alone, and no stepping finds
* the operating point without a path for them. The shunt stays under 1 nA.
.options method=gear reltol=1e-3 rshunt=1e9
.tran 0.5p 2.1n

.control
run
meas tran vddv find v(vdd) at=10p
let vh = vddv / 2
set vhs = "$&vh"
let cases = 0
let passes = 0
let launch_min = 1
let launch_max = 0
let start_min = 100
let start_max = 0

* clk0 period of the first case
meas tran tpa when v(xcase0.clk0)=$vhs rise=2
meas tran tpb when v(xcase0.clk0)=$vhs rise=6
let period = (tpb - tpa) / 4
let period_ps = period * 1e12
echo clk0_period_ps = $&period_ps

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  * sentinels, because a failed measure keeps its last value in a loop
  let trel = -1
  let tprev = -1
  let trst = -1
  let tq1 = -1
  let tfall = -1
  let t2r = -1
  let t2f = -1
  let tword = -1

  * release instant and the clk0 rising edge before it
  meas tran trel when v(xcase{$k}.div_rst)=$vhs fall=1
  let tback = trel - period
  meas tran tprev when v(xcase{$k}.clk0)=$vhs rise=1 td=$&tback
  let offset = trel - tprev
  if offset gt period / 2
    let offset = offset - period
  end

  * first flop, retimed reset and the divider start
  meas tran tq1 when v(xcase{$k}.xdiv.sync1)=$vhs rise=1 td=$&trel
  meas tran trst when v(xcase{$k}.xdiv.rst)=$vhs fall=1 td=$&trel
  meas tran tfall when v(xcase{$k}.clk0)=$vhs fall=1 td=$&trst
  meas tran t2r when v(xcase{$k}.clk_2g)=$vhs rise=1 td=$&trst
  meas tran t2f when v(xcase{$k}.clk_2g)=$vhs fall=1 td=$&t2r
  meas tran tword when v(xcase{$k}.clk_word)=$vhs rise=1 td=$&trel
  let found = (trel gt 0) * (tprev gt 0) * (tq1 gt 0) * (trst gt 0) * (tfall gt 0) * (t2r gt 0) * (t2f gt 0) * (tword gt 0)

  * Start in clk0 periods after the release. The release is taken on one of two rising edges,
  * so the starts of all cases must span less than a period, and each launch of rst must
  * follow a clk0 edge by the same delay.
  let start = (t2r - trel) / period
  let launch = trst - tprev - floor((trst - tprev) / period) * period
  let q1_edges = floor((tq1 - tprev) / period)
  let q1_delay = tq1 - tprev - q1_edges * period
  let before_fall = tfall - trst
  let width = t2f - t2r
  let to_word = tword - trel
  let ok = found * (start ge 1) * (start le 3) * (before_fall ge 40e-12) * (abs(width - period) lt 0.1 * period)
  let cases = cases + 1
  let passes = passes + ok
  if launch lt launch_min
    let launch_min = launch
  end
  if launch gt launch_max
    let launch_max = launch
  end
  if start lt start_min
    let start_min = start
  end
  if start gt start_max
    let start_max = start
  end

  let offset_ps = offset * 1e12
  let q1_ps = q1_delay * 1e12
  let launch_ps = launch * 1e12
  let before_fall_ps = before_fall * 1e12
  let width_ps = width * 1e12
  let to_word_ps = to_word * 1e12
  echo release{$k}_offset_ps = $&offset_ps
  echo release{$k}_sync1_delay_ps = $&q1_ps
  echo release{$k}_start_cycles = $&start
  echo release{$k}_launch_ps = $&launch_ps
  echo release{$k}_rst_before_clk0_fall_ps = $&before_fall_ps
  echo release{$k}_first_clk_2g_high_ps = $&width_ps
  echo release{$k}_to_clk_word_ps = $&to_word_ps
  echo release{$k}_ok = $&ok
end

let spread = (launch_max - launch_min) * 1e12
let start_span = start_max - start_min
let fails = 15 - passes + (spread lt 0) + (spread gt 1) + (start_span lt 0) + (start_span ge 1)
echo div_reset_cases = $&cases
echo div_reset_launch_spread_ps = $&spread
echo div_reset_start_min_cycles = $&start_min
echo div_reset_start_max_cycles = $&start_max
echo div_reset_fails = $&fails
.endc
.end
