Slicer resolution time
.include header.sp
.include circuits/slicer.sp

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 100p 10p 10p 115p 250p)

* inputs from 1 kohm taps at the slicer common mode
* Differential levels per cycle in mV: -150 +5 -5 +150 -150 +5 -5 +150, changed
* 20 ps after the falling clock edge.
.param vcm=0.48
Vdiff d 0 pwl(0 -150m 245p -150m 255p 5m 495p 5m 505p -5m 745p -5m 755p 150m
+ 995p 150m 1005p -150m 1245p -150m 1255p 5m 1495p 5m 1505p -5m 1745p -5m 1755p 150m)
Vcm cm 0 {vcm}
Rtapp cm inp 1k
Rtapn cm inn 1k
Binp 0 inp I={v(d)/2k}
Binn 0 inn I={-v(d)/2k}

* slicer with a retimer input and wire on each output
Xslicer inp inn clk 0 0 0 0 0 0 0 q qb vdd 0 slicer
Cq q 0 {1f*cscale}
Cqb qb 0 {1f*cscale}

.tran 0.25p 2100p

.control
run
let vsup = v(vdd)[0]
let half = vsup/2

* measure clock 50% to q and qb 50% for each decision after the first
* Each result starts at -1, so a failed measure shows as a negative time.
foreach name r5a r5ab f5a f5ab r150a r150ab f150a f150ab r5b f5b r150b
  let $name = -1
end
meas tran r5a trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=345p
meas tran r5ab trig v(clk) val=$&half rise=2 targ v(qb) val=$&half fall=1 td=345p
meas tran f5a trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=595p
meas tran f5ab trig v(clk) val=$&half rise=3 targ v(qb) val=$&half rise=1 td=595p
meas tran r150a trig v(clk) val=$&half rise=4 targ v(q) val=$&half rise=1 td=845p
meas tran r150ab trig v(clk) val=$&half rise=4 targ v(qb) val=$&half fall=1 td=845p
meas tran f150a trig v(clk) val=$&half rise=5 targ v(q) val=$&half fall=1 td=1095p
meas tran f150ab trig v(clk) val=$&half rise=5 targ v(qb) val=$&half rise=1 td=1095p
meas tran r5b trig v(clk) val=$&half rise=6 targ v(q) val=$&half rise=1 td=1345p
meas tran f5b trig v(clk) val=$&half rise=7 targ v(q) val=$&half fall=1 td=1595p
meas tran r150b trig v(clk) val=$&half rise=8 targ v(q) val=$&half rise=1 td=1845p
meas tran ivdd avg i(Vdd) from=250p to=2000p

* report the clock-low DC state and the first decision (-150 mV, so q = 0)
let qdc = v(q)[0]
let qbdc = v(qb)[0]
meas tran qfirst find v(q) at=300p
echo "slicer_dc_q_v = $&qdc"
echo "slicer_dc_qb_v = $&qbdc"
echo "slicer_first_decision_q_v = $&qfirst"

* a missing, negative or late crossing means a wrong or lost decision
let bad = 0
foreach name r5a r5ab f5a f5ab r150a r150ab f150a f150ab r5b f5b r150b
  if ( $name < 0 ) or ( $name > 200e-12 )
    let bad = 1
  end
end
if bad > 0
  echo "slicer_timing: a decision came out wrong or late"
  echo "slicer_timing_fail = 1"
else
  let t5 = r5a
  if r5ab > t5
    let t5 = r5ab
  end
  if f5a > t5
    let t5 = f5a
  end
  if f5ab > t5
    let t5 = f5ab
  end
  let t150 = r150a
  if r150ab > t150
    let t150 = r150ab
  end
  if f150a > t150
    let t150 = f150a
  end
  if f150ab > t150
    let t150 = f150ab
  end
  let t5 = t5*1e12
  let t150 = t150*1e12
  echo "slicer_tres_5mv_ps = $&t5"
  echo "slicer_tres_150mv_ps = $&t150"
  let v1 = r5a*1e12
  let v2 = f5a*1e12
  let v3 = r150a*1e12
  let v4 = f150a*1e12
  let v5 = r5ab*1e12
  let v6 = f5ab*1e12
  let v7 = r150ab*1e12
  let v8 = f150ab*1e12
  let pw = -ivdd*vsup*1e6
  echo "slicer_q_rise_5mv_ps = $&v1"
  echo "slicer_q_fall_5mv_ps = $&v2"
  echo "slicer_q_rise_150mv_ps = $&v3"
  echo "slicer_q_fall_150mv_ps = $&v4"
  echo "slicer_qb_fall_5mv_ps = $&v5"
  echo "slicer_qb_rise_5mv_ps = $&v6"
  echo "slicer_qb_fall_150mv_ps = $&v7"
  echo "slicer_qb_rise_150mv_ps = $&v8"
  echo "slicer_power_uw = $&pw"
end
.endc
.end
