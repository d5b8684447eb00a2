Tap ladder taps, bandwidth and delays
.include header.sp
.include circuits/bias_gen.sp
.include circuits/tap_ladder.sp
.include circuits/slicer.sp
.include benches/fixtures.inc

* mode, monitor code, VGA output and test tone
.param cal=0 m0=0 m1=0 m2=0 m3=0 m4=1
.param vcmo=0.58 vdiff=0 vamp=0 ftone=12g

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref {20u/rscale}
Xbias iref ib_ctle ib_vga ibias ib_dco vdd 0 bias_gen
Xstub_ctle ib_ctle 0 bias_stub
Xstub_vga ib_vga 0 bias_stub
Xstub_dco ib_dco 0 bias_stub

* VGA outputs as ideal sources
Vvp vp 0 dc {vcmo+vdiff/2} sin({vcmo+vdiff/2} {vamp/2} {ftone} 0 0 0)
Vvn vn 0 dc {vcmo-vdiff/2} sin({vcmo-vdiff/2} {-vamp/2} {ftone} 0 0 0)

* reference RC for the delay measurement
Rcheck vp check 1k
Ccheck check 0 5f

* controls
Vcal calin 0 {vdd*cal}
Vm0 mon0 0 {vdd*m0}
Vm1 mon1 0 {vdd*m1}
Vm2 mon2 0 {vdd*m2}
Vm3 mon3 0 {vdd*m3}
Vm4 mon4 0 {vdd*m4}

Xladder vp vn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 calin ibias vdd 0 tap_ladder

* ring phases behind their drivers
Xclocks clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vdd 0 ring_phases

* twenty slicers, trim code 0, 1 fF retimer load on each output
.subckt slicer_loaded inp inn clk vdd vss
Xs inp inn clk vss vss vss vss vss vss vss q qb vdd vss slicer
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
.save vp vn hip hin midp midn lop lon monp monn vdd ibias vvp#branch vvn#branch check
.save xladder.tp1 xladder.tp3 xladder.tn1 xladder.tn3 xladder.mtap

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
let monstep = (mon16 - hi)/delta
echo "ladder_mon16_step_ratio = $&monstep"
set opplot = $curplot

* DC gain of each pair for a 10 mV step at the VGA output
alterparam vdiff = 0.01
reset
op
let ghi = db(({$opplot}.hi - (v(hin) - v(hip))*1000)/10)
let gmid = db(({$opplot}.mid - (v(midn) - v(midp))*1000)/10)
let glo = db(({$opplot}.lo - (v(lon) - v(lop))*1000)/10)
let gmon = db(({$opplot}.mon16 - (v(monn) - v(monp))*1000)/10)
echo "ladder_gain_dc_hi_db = $&ghi"
echo "ladder_gain_dc_mid_db = $&gmid"
echo "ladder_gain_dc_lo_db = $&glo"
echo "ladder_gain_dc_mon_db = $&gmon"
destroy
setplot $opplot
destroy
alterparam vdiff = 0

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

* monitor step at a tap common mode 120 mV low
* Dies whose VGA output sits low starve the monitor units first, because the
* monitor tap lies up to 2 Delta under the p string bottom.
alterparam vcmo = 0.46
alterparam m0 = 0
alterparam m1 = 0
alterparam m2 = 0
alterparam m3 = 0
reset
op
let dlow = ((v(vp) - v(midp))/2 + (v(vn) - v(midn))/2)/2*1000
let hilow = (v(hin) - v(hip))*1000
let monlow = (v(monn) - v(monp))*1000
let steplow = (monlow - hilow)/dlow
let hilowratio = hilow/(2*dlow)
let cmlow = (v(midp) + v(midn))/2
echo "ladder_low_cm_mid_v = $&cmlow"
echo "ladder_low_cm_hi_ratio = $&hilowratio"
echo "ladder_low_cm_mon16_step_ratio = $&steplow"
destroy
alterparam m0 = 1
alterparam m1 = 1
alterparam m2 = 1
alterparam m3 = 1
reset
op
let dlow = ((v(vp) - v(midp))/2 + (v(vn) - v(midn))/2)/2*1000
let hilow = (v(hin) - v(hip))*1000
let monlow = (v(monn) - v(monp))*1000
let steplow = (monlow - hilow)/dlow*16/31
echo "ladder_low_cm_mon31_step_ratio = $&steplow"
destroy
alterparam vcmo = 0.58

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
set nodes = ( vp vn check tp1 tp2 tp3 tn1 tn2 tn3 mtap hip hin midp midn lop lon monp monn )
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
  let tp1 = v(xladder.tp1)
  let tp2 = v(midp)
  let tp3 = v(xladder.tp3)
  let tn1 = v(xladder.tn1)
  let tn2 = v(midn)
  let tn3 = v(xladder.tn3)
  let mtap = v(xladder.mtap)
  foreach node $nodes
    let c_$node = mean({$node}[2000,9999]*cw)
    let s_$node = mean({$node}[2000,9999]*sw)
  end
  set npts$&run = "$&npts"
  set plot$&run = $curplot
  let run = run + 1
end

* check the tone runs
if $npts0 <> 10001 or $npts1 <> 10001
  echo "ladder_taps: a tone run does not hold the expected time points"
  echo "ladder_taps_fail = 1"
  quit 1
end

* tone phasors
* A node's phasor is its tone-run bin less its quiet-run bin, as c - j s, so
* that a lagging node has a negative phase.
let w = 2*pi*12e9
foreach node $nodes
  let p_$node = ({$plot0}.c_$node - {$plot1}.c_$node) - j({$plot0}.s_$node - {$plot1}.s_$node)
end

* check the delay measurement on the reference RC
* 1 kohm and 5 fF delay a 12 GHz tone by atan(w RC)/w = 4.780 ps.
let d_check = -ph(p_check/p_vp)/w*1e12
let d_check_ref = atan(w*5e-12)/w*1e12
echo "ladder_delay_check_ps = $&d_check"
if abs(d_check/d_check_ref - 1) > 0.02
  echo "ladder_taps: the delay of the reference RC is off by more than 2%"
  echo "ladder_taps_fail = 1"
  quit 1
end

* gain at 12 GHz, VGA output to slicer inputs
let p_in = p_vp - p_vn
let ain = 2*mag(p_in)
let ainmv = ain*1000
let ahi = db((p_hip - p_hin)/p_in)
let amid = db((p_midp - p_midn)/p_in)
let alo = db((p_lop - p_lon)/p_in)
let amon = db((p_monp - p_monn)/p_in)
echo "ladder_tone_in_mv = $&ainmv"
echo "ladder_gain_12g_hi_db = $&ahi"
echo "ladder_gain_12g_mid_db = $&amid"
echo "ladder_gain_12g_lo_db = $&alo"
echo "ladder_gain_12g_mon_db = $&amon"

* tap to slicer delay of each side at 12 GHz
let d_hip = -ph(p_hip/p_tp3)/w*1e12
let d_hin = -ph(p_hin/p_tn1)/w*1e12
let d_midp = -ph(p_midp/p_tp2)/w*1e12
let d_midn = -ph(p_midn/p_tn2)/w*1e12
let d_lop = -ph(p_lop/p_tp1)/w*1e12
let d_lon = -ph(p_lon/p_tn3)/w*1e12
let d_monp = -ph(p_monp/p_mtap)/w*1e12
let d_monn = -ph(p_monn/p_tn1)/w*1e12
echo "ladder_delay_hip_ps = $&d_hip"
echo "ladder_delay_hin_ps = $&d_hin"
echo "ladder_delay_midp_ps = $&d_midp"
echo "ladder_delay_midn_ps = $&d_midn"
echo "ladder_delay_lop_ps = $&d_lop"
echo "ladder_delay_lon_ps = $&d_lon"
echo "ladder_delay_monp_ps = $&d_monp"
echo "ladder_delay_monn_ps = $&d_monn"

* tap pair to slicer pair delay and its spread
let d_hi = -ph((p_hip - p_hin)/(p_tp3 - p_tn1))/w*1e12
let d_mid = -ph((p_midp - p_midn)/(p_tp2 - p_tn2))/w*1e12
let d_lo = -ph((p_lop - p_lon)/(p_tp1 - p_tn3))/w*1e12
let d_mon = -ph((p_monp - p_monn)/(p_mtap - p_tn1))/w*1e12
let d_pairs = vector(4)
let d_pairs[0] = d_hi
let d_pairs[1] = d_mid
let d_pairs[2] = d_lo
let d_pairs[3] = d_mon
let d_spread = vecmax(d_pairs) - vecmin(d_pairs)
echo "ladder_delay_hi_ps = $&d_hi"
echo "ladder_delay_mid_ps = $&d_mid"
echo "ladder_delay_lo_ps = $&d_lo"
echo "ladder_delay_mon_ps = $&d_mon"
echo "ladder_delay_spread_ps = $&d_spread"

* VGA output to slicer pair delay and its spread
let e_hi = -ph((p_hip - p_hin)/p_in)/w*1e12
let e_mid = -ph((p_midp - p_midn)/p_in)/w*1e12
let e_lo = -ph((p_lop - p_lon)/p_in)/w*1e12
let e_mon = -ph((p_monp - p_monn)/p_in)/w*1e12
let e_pairs = vector(4)
let e_pairs[0] = e_hi
let e_pairs[1] = e_mid
let e_pairs[2] = e_lo
let e_pairs[3] = e_mon
let e_spread = vecmax(e_pairs) - vecmin(e_pairs)
echo "ladder_path_delay_hi_ps = $&e_hi"
echo "ladder_path_delay_mid_ps = $&e_mid"
echo "ladder_path_delay_lo_ps = $&e_lo"
echo "ladder_path_delay_mon_ps = $&e_mon"
echo "ladder_path_delay_spread_ps = $&e_spread"
.endc
.end
