Slicer offset trim
.include header.sp
.include circuits/slicer.sp

* trim code and input
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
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

* DC input through 1 kohm taps
Vinp tapp 0 {vcm+vin/2}
Vinn tapn 0 {vcm-vin/2}
Rtapp tapp inp 1k
Rtapn tapn inn 1k

Xslicer inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd 0 slicer
Cq q 0 {1f*cscale}
Cqb qb 0 {1f*cscale}

.tran 0.5p 200p

.control
* codes -32 -1 0 +1 +31 as two's complement bits
compose c0 values 0 1 0 1 1
compose c1 values 0 1 0 0 1
compose c2 values 0 1 0 0 1
compose c3 values 0 1 0 0 1
compose c4 values 0 1 0 0 1
compose c5 values 1 1 0 0 0
let failed = 0

let k = 0
while k < 5
  let v0 = c0[k]
  let v1 = c1[k]
  let v2 = c2[k]
  let v3 = c3[k]
  let v4 = c4[k]
  let v5 = c5[k]
  alterparam b0 = $&v0
  alterparam b1 = $&v1
  alterparam b2 = $&v2
  alterparam b3 = $&v3
  alterparam b4 = $&v4
  alterparam b5 = $&v5

  * bisect the DC input over +-150 mV, 13 steps
  let lo = -0.15
  let hi = 0.15
  let n = 0
  while n < 13
    let mid = (lo + hi)/2
    alterparam vin = $&mid
    reset
    tran 0.5p 200p
    let last = length(v(q)) - 1
    let decision = v(xslicer.op)[last] - v(xslicer.om)[last]
    if decision > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let n = n + 1
  end
  let th = (lo + hi)/2*1000
  if (hi > 0.1499) or (lo < -0.1499)
    let failed = 1
  end
  if k = 0
    let thm32 = th
    echo "slicer_threshold_code_m32_mv = $&th"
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
    let thp31 = th
    echo "slicer_threshold_code_p31_mv = $&th"
  end
  let k = k + 1
end

* LSB as the mean step over the whole code range
let lsb = (thp31 - thm32)/63
let lsbmid = (thp1 - thm1)/2
let pos = thp31 - th0
let neg = thm32 - th0
if failed > 0
  echo "slicer_trim: a threshold is outside the search range"
  echo "slicer_trim_fail = 1"
else
  echo "slicer_trim_lsb_mv = $&lsb"
  echo "slicer_trim_range_pos_mv = $&pos"
  echo "slicer_trim_range_neg_mv = $&neg"
  echo "slicer_trim_lsb_centre_mv = $&lsbmid"
end
.endc
.end
