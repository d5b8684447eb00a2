Tap ladder taps and bandwidth
.include header.sp
.include circuits/bias_gen.sp
.include circuits/tap_ladder.sp
.include circuits/slicer.sp
.include benches/fixtures.inc

* mode, monitor code, VGA output and test tone
.param cal=0 m0=0 m1=0 m2=0 m3=0 m4=1
.param vcmo=0.58 vamp=0 ftone=12g

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref {20u/rscale}
Xbias iref ib_ctle ib_vga ibias ib_dco vdd 0 bias_gen
Xstub_ctle ib_ctle 0 bias_stub
Xstub_vga ib_vga 0 bias_stub
Xstub_dco ib_dco 0 bias_stub

* VGA outputs as ideal sources
Vvp vp 0 dc {vcmo} sin({vcmo} {vamp/2} {ftone} 0 0 0)
Vvn vn 0 dc {vcmo} sin({vcmo} {-vamp/2} {ftone} 0 0 0)

* controls
Vcal calin 0 {vdd*cal}
Vm0 mon0 0 {vdd*m0}
Vm1 mon1 0 {vdd*m1}
Vm2 mon2 0 {vdd*m2}
Vm3 mon3 0 {vdd*m3}
Vm4 mon4 0 {vdd*m4}

Xladder vp vn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 calin ibias vdd 0 tap_ladder

* eight clock phases 31.25 ps apart
Vc0 clk0 0 pulse(0 {vdd} 100p 10p 10p 115p 250p)
Vc1 clk1 0 pulse(0 {vdd} 131.25p 10p 10p 115p 250p)
Vc2 clk2 0 pulse(0 {vdd} 162.5p 10p 10p 115p 250p)
Vc3 clk3 0 pulse(0 {vdd} 193.75p 10p 10p 115p 250p)
Vc4 clk4 0 pulse(0 {vdd} 225p 10p 10p 115p 250p)
Vc5 clk5 0 pulse(0 {vdd} 256.25p 10p 10p 115p 250p)
Vc6 clk6 0 pulse(0 {vdd} 287.5p 10p 10p 115p 250p)
Vc7 clk7 0 pulse(0 {vdd} 318.75p 10p 10p 115p 250p)

* twenty slicers, trim code 0, 1 fF retimer load on each output
.subckt slicer_loaded inp inn clk vdd vss
Xs inp inn clk vss vss vss vss vss vss q qb vdd vss slicer
Cq q vss 1f
Cqb qb vss 1f
.ends slicer_loaded
Xlo0 lop lon clk0 vdd 0 slicer_loaded
Xmid0 midp midn clk0 vdd 0 slicer_loaded
Xhi0 hip hin clk0 vdd 0 slicer_loaded
Xmon0 monp monn clk0 vdd 0 slicer_loaded
Xedge0 midp midn clk1 vdd 0 slicer_loaded
Xlo1 lop lon clk2 vdd 0 slicer_loaded
Xmid1 midp midn clk2 vdd 0 slicer_loaded
Xhi1 hip hin clk2 vdd 0 slicer_loaded
Xmon1 monp monn clk2 vdd 0 slicer_loaded
Xedge1 midp midn clk3 vdd 0 slicer_loaded
Xlo2 lop lon clk4 vdd 0 slicer_loaded
Xmid2 midp midn clk4 vdd 0 slicer_loaded
Xhi2 hip hin clk4 vdd 0 slicer_loaded
Xmon2 monp monn clk4 vdd 0 slicer_loaded
Xedge2 midp midn clk5 vdd 0 slicer_loaded
Xlo3 lop lon clk6 vdd 0 slicer_loaded
Xmid3 midp midn clk6 vdd 0 slicer_loaded
Xhi3 hip hin clk6 vdd 0 slicer_loaded
Xmon3 monp monn clk6 vdd 0 slicer_loaded
Xedge3 midp midn clk7 vdd 0 slicer_loaded

.options interp
.save vp vn hip hin midp midn lop lon monp monn vdd ibias vvp#branch vvn#branch

.control
* operating mode at monitor code 16
op
let vsup = v(vdd)
let delta_p = (v(vp) - v(midp))/2*1000
let delta_n = (v(vn) - v(midn))/2*1000
let delta = (delta_p + delta_n)/2
let mismatch = (delta_p - delta_n)/delta*100
let hi = (v(hin) - v(hip))*1000
let mid = (v(midn) - v(midp))*1000
let lo = (v(lon) - v(lop))*1000
let mon16 = (v(monn) - v(monp))*1000
let moncm = ((v(monp) + v(monn)) - (v(midp) + v(midn)))/2*1000
let ivp = -i(Vvp)*1e6
let ivn = -i(Vvn)*1e6
let power = (ivp + ivn + 20)*vsup
let vbias = v(ibias)
echo "ladder_delta_mv = $&delta"
echo "ladder_delta_pn_mismatch_pct = $&mismatch"
echo "ladder_hi_threshold_mv = $&hi"
echo "ladder_mid_threshold_mv = $&mid"
echo "ladder_lo_threshold_mv = $&lo"
echo "ladder_mon16_threshold_mv = $&mon16"
echo "ladder_mon16_cm_offset_mv = $&moncm"
echo "ladder_vp_current_ua = $&ivp"
echo "ladder_vn_current_ua = $&ivn"
echo "ladder_power_uw = $&power"
echo "ladder_ibias_v = $&vbias"
destroy

* monitor code 0 and 31
alterparam m4 = 0
reset
op
let mon0 = (v(monn) - v(monp))*1000
echo "ladder_mon0_threshold_mv = $&mon0"
destroy
alterparam m0 = 1
alterparam m1 = 1
alterparam m2 = 1
alterparam m3 = 1
alterparam m4 = 1
reset
op
let mon31 = (v(monn) - v(monp))*1000
let moncm = ((v(monp) + v(monn)) - (v(midp) + v(midn)))/2*1000
echo "ladder_mon31_threshold_mv = $&mon31"
echo "ladder_mon31_cm_offset_mv = $&moncm"
destroy

* calibration mode at code 16
alterparam m0 = 0
alterparam m1 = 0
alterparam m2 = 0
alterparam m3 = 0
alterparam cal = 1
reset
op
let chi = (v(hin) - v(hip))*1000
let cmid = (v(midn) - v(midp))*1000
let clo = (v(lon) - v(lop))*1000
let cmon = (v(monn) - v(monp))*1000
let ccm = ((v(hip) + v(hin)) - (v(midp) + v(midn)))/2*1000
echo "ladder_cal_hi_threshold_mv = $&chi"
echo "ladder_cal_mid_threshold_mv = $&cmid"
echo "ladder_cal_lo_threshold_mv = $&clo"
echo "ladder_cal_mon_threshold_mv = $&cmon"
echo "ladder_cal_hi_cm_offset_mv = $&ccm"
destroy

* tone run and quiet run with the same clocks
* The kickback of the clocked slicers is the same in both runs, so the
* difference of their 12 GHz DFT bins over 24 cycles is the tone alone.
alterparam cal = 0
let run = 0
while run < 2
  if run = 0
    alterparam vamp = 0.02
  else
    alterparam vamp = 0
  end
  reset
  tran 0.25p 2.5n
  let npts = length(time)
  let tw = time[2000,9999]
  let cw = cos(2*pi*12e9*tw)
  let sw = sin(2*pi*12e9*tw)
  let s_in = v(vp)[2000,9999] - v(vn)[2000,9999]
  let s_hi = v(hip)[2000,9999] - v(hin)[2000,9999]
  let s_mid = v(midp)[2000,9999] - v(midn)[2000,9999]
  let s_lo = v(lop)[2000,9999] - v(lon)[2000,9999]
  let s_mon = v(monp)[2000,9999] - v(monn)[2000,9999]
  let x = mean(s_in*cw)
  let y = mean(s_in*sw)
  set in_c$&run = "$&x"
  set in_s$&run = "$&y"
  let x = mean(s_hi*cw)
  let y = mean(s_hi*sw)
  set hi_c$&run = "$&x"
  set hi_s$&run = "$&y"
  let x = mean(s_mid*cw)
  let y = mean(s_mid*sw)
  set mid_c$&run = "$&x"
  set mid_s$&run = "$&y"
  let x = mean(s_lo*cw)
  let y = mean(s_lo*sw)
  set lo_c$&run = "$&x"
  set lo_s$&run = "$&y"
  let x = mean(s_mon*cw)
  let y = mean(s_mon*sw)
  set mon_c$&run = "$&x"
  set mon_s$&run = "$&y"
  set npts$&run = "$&npts"
  let run = run + 1
end

if $npts0 <> 10001
  echo "ladder_taps: the tone run does not hold the expected time points"
  echo "ladder_taps_fail = 1"
else
  let ain = 2*sqrt(($in_c0 - $in_c1)^2 + ($in_s0 - $in_s1)^2)
  let ahi = 20*log10(2*sqrt(($hi_c0 - $hi_c1)^2 + ($hi_s0 - $hi_s1)^2)/ain)
  let amid = 20*log10(2*sqrt(($mid_c0 - $mid_c1)^2 + ($mid_s0 - $mid_s1)^2)/ain)
  let alo = 20*log10(2*sqrt(($lo_c0 - $lo_c1)^2 + ($lo_s0 - $lo_s1)^2)/ain)
  let amon = 20*log10(2*sqrt(($mon_c0 - $mon_c1)^2 + ($mon_s0 - $mon_s1)^2)/ain)
  let ainmv = ain*1000
  echo "ladder_tone_in_mv = $&ainmv"
  echo "ladder_gain_12g_hi_db = $&ahi"
  echo "ladder_gain_12g_mid_db = $&amid"
  echo "ladder_gain_12g_lo_db = $&alo"
  echo "ladder_gain_12g_mon_db = $&amon"
end
.endc
.end
