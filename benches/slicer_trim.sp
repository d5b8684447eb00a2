Slicer offset trim
.include header.sp
.include circuits/slicer.sp

* trim code and input
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.param vin=0 vcm=0.48

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 50p 10p 10p 115p 250p)

* trim bits
Vt0 t0 0 {vdd*b0}
Vt1 t1 0 {vdd*b1}
Vt2 t2 0 {vdd*b2}
Vt3 t3 0 {vdd*b3}
Vt4 t4 0 {vdd*b4}
Vt5 t5 0 {vdd*b5}
Vt6 t6 0 {vdd*b6}

* DC input through 1 kohm taps
Vinp tapp 0 {vcm+vin/2}
Vinn tapn 0 {vcm-vin/2}
Rtapp tapp inp 1k
Rtapn tapn inn 1k

Xslicer inp inn clk t0 t1 t2 t3 t4 t5 t6 q qb vdd 0 slicer
Cq q 0 {1f*cscale}
Cqb qb 0 {1f*cscale}

.tran 0.5p 200p

.control
* codes -64 -1 0 +1 +63 as two's complement bits, then code 0 four times with
* a 10 mV threshold shift on one input, trim, cross NMOS and cross PMOS device,
* then codes -63 and +62 for the steps at the ends
compose c0 values 0 1 0 1 1 0 0 0 0 1 0
compose c1 values 0 1 0 0 1 0 0 0 0 0 1
compose c2 values 0 1 0 0 1 0 0 0 0 0 1
compose c3 values 0 1 0 0 1 0 0 0 0 0 1
compose c4 values 0 1 0 0 1 0 0 0 0 0 1
compose c5 values 0 1 0 0 1 0 0 0 0 0 1
compose c6 values 1 1 0 0 0 0 0 0 0 1 0
let failed = 0
let shift = 0.01

let k = 0
while k < 11
  let v0 = c0[k]
  let v1 = c1[k]
  let v2 = c2[k]
  let v3 = c3[k]
  let v4 = c4[k]
  let v5 = c5[k]
  let v6 = c6[k]
  alterparam b0 = $&v0
  alterparam b1 = $&v1
  alterparam b2 = $&v2
  alterparam b3 = $&v3
  alterparam b4 = $&v4
  alterparam b5 = $&v5
  alterparam b6 = $&v6
  * bisect the DC input over +-250 mV, 14 steps
  let lo = -0.25
  let hi = 0.25
  let n = 0
  while n < 14
    let mid = (lo + hi)/2
    alterparam vin = $&mid
    reset
    * reset drops an altered instance parameter, so the shift follows it
    if k = 5
      alter n.xslicer.ninp delvtrand = $&shift
    end
    if k = 6
      alter n.xslicer.ntrimn delvtrand = $&shift
    end
    if k = 7
      alter n.xslicer.nlatp delvtrand = $&shift
    end
    if k = 8
      alter n.xslicer.nplatp delvtrand = $&shift
    end
    tran 0.5p 200p
    * The clock is low again at 200 ps, so the decision is read from the SR latch.
    let last = length(v(q)) - 1
    let decision = v(q)[last] - v(qb)[last]
    if abs(decision) < v(vdd)[0]/2
      let failed = 1
    end
    if decision > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let n = n + 1
  end
  let th = (lo + hi)/2*1000
  if (hi > 0.2499) or (lo < -0.2499)
    let failed = 1
  end
  if k = 0
    let thm64 = th
    echo "slicer_threshold_code_m64_mv = $&th"
  end
  if k = 1
    let thm1 = th
    echo "slicer_threshold_code_m1_mv = $&th"
  end
  if k = 2
    let th0 = th
    echo "slicer_threshold_code_0_mv = $&th"
  end
  if k = 3
    let thp1 = th
    echo "slicer_threshold_code_p1_mv = $&th"
  end
  if k = 4
    let thp63 = th
    echo "slicer_threshold_code_p63_mv = $&th"
  end
  if k = 5
    let thinp = th
  end
  if k = 6
    let thtrim = th
  end
  if k = 7
    let thlat = th
  end
  if k = 8
    let thplat = th
  end
  if k = 9
    let thm63 = th
  end
  if k = 10
    let thp62 = th
  end
  let k = k + 1
end

* LSB as the mean step over the whole code range
let lsb = (thp63 - thm64)/127
let lsbmid = (thp1 - thm1)/2
let lsbbottom = thm63 - thm64
let lsbtop = thp63 - thp62
let pos = thp63 - th0
let neg = thm64 - th0
* threshold per mV of device threshold, and the slicer's own offset sigma
* from pairs of each kind at 20 mV over the root of the fin count
let sinp = (thinp - th0)/(shift*1000)
let strim = (thtrim - th0)/(shift*1000)
let slat = (thlat - th0)/(shift*1000)
let splat = (thplat - th0)/(shift*1000)
let own = sqrt(2*((sinp*20/sqrt(4))^2 + (strim*20/sqrt(4))^2 + (slat*20/sqrt(4))^2 + (splat*20/sqrt(3))^2))
if (abs(sinp) < 0.5) or (abs(strim) < 0.1)
  let failed = 1
end
if failed > 0
  echo "slicer_trim: a threshold is outside the search range, a decision is weak or a shift moved nothing"
  echo "slicer_trim_fail = 1"
else
  echo "slicer_trim_lsb_mv = $&lsb"
  echo "slicer_trim_range_pos_mv = $&pos"
  echo "slicer_trim_range_neg_mv = $&neg"
  echo "slicer_trim_lsb_centre_mv = $&lsbmid"
  echo "slicer_trim_lsb_bottom_mv = $&lsbbottom"
  echo "slicer_trim_lsb_top_mv = $&lsbtop"
  echo "slicer_sensitivity_input = $&sinp"
  echo "slicer_sensitivity_trim = $&strim"
  echo "slicer_sensitivity_cross_nmos = $&slat"
  echo "slicer_sensitivity_cross_pmos = $&splat"
  echo "slicer_own_offset_sigma_mv = $&own"
end
.endc
.end
