Slicer aperture
.include header.sp
.include circuits/slicer.sp

* step time against the clock crossing, DC offset and step size
.param ts=0 vb=0 va=10m vcm=0.48 tclk=55p

* supply and clock, 50% at 55 ps
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 50p 10p 10p 115p 250p)

* 2 ps input step from vb-va to vb+va through 1 kohm taps
Vinp tapp 0 pwl(0 {vcm+(vb-va)/2} {tclk+ts-1p} {vcm+(vb-va)/2} {tclk+ts+1p} {vcm+(vb+va)/2} 400p {vcm+(vb+va)/2})
Vinn tapn 0 pwl(0 {vcm-(vb-va)/2} {tclk+ts-1p} {vcm-(vb-va)/2} {tclk+ts+1p} {vcm-(vb+va)/2} 400p {vcm-(vb+va)/2})
Rtapp tapp inp 1k
Rtapn tapn inn 1k

Xslicer inp inn clk 0 0 0 0 0 0 0 q qb vdd 0 slicer
Cq q 0 {1f*cscale}
Cqb qb 0 {1f*cscale}

.tran 0.25p 200p

.control
* The slicer weighs the input with its sampling function. For a step at ts the
* flip point is vb* = th - va*(1 - 2F(ts)), where F is the weight before ts, so
* F follows from the flip points and the aperture is the 10% to 90% span of F.
let va = 0.01
let npts = 25
let tstart = -12e-12
let tstep = 1e-12
let fvec = vector(25)
let tvec = vector(25)
let failed = 0

let k = 0
while k < npts
  let tsk = tstart + k*tstep
  alterparam ts = $&tsk
  * bisect the flip point over +-30 mV, 11 steps
  let lo = -0.03
  let hi = 0.03
  let n = 0
  while n < 11
    let mid = (lo + hi)/2
    alterparam vb = $&mid
    reset
    tran 0.25p 200p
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
  if (hi > 0.0299) or (lo < -0.0299)
    let failed = 1
  end
  let flip = (lo + hi)/2
  let fvec[k] = flip
  let tvec[k] = tsk
  let fms = flip*1000
  let tps = tsk*1e12
  echo "step at $&tps ps: flip point $&fms mV"
  let k = k + 1
end

* normalise between the flip points of the earliest and latest steps
let early = fvec[0]
let late = fvec[24]
let weight = (fvec - early)/(late - early)

* find the 10% and 90% crossings by linear interpolation
let t10 = -1
let t90 = -1
let k = 1
while k < npts
  let w0 = weight[k-1]
  let w1 = weight[k]
  if (t10 = -1) and (w0 < 0.1) and (w1 >= 0.1)
    let t10 = tvec[k-1] + (0.1 - w0)/(w1 - w0)*tstep
  end
  if (t90 = -1) and (w0 < 0.9) and (w1 >= 0.9)
    let t90 = tvec[k-1] + (0.9 - w0)/(w1 - w0)*tstep
  end
  let k = k + 1
end
let spread = (late - early)/(2*va)
if (failed > 0) or (t10 = -1) or (t90 = -1)
  echo "slicer_aperture: the sampling window was not found"
  echo "slicer_aperture_fail = 1"
else
  let aperture = (t90 - t10)*1e12
  let centre = (t90 + t10)/2*1e12
  echo "slicer_aperture_ps = $&aperture"
  echo "slicer_sampling_instant_ps = $&centre"
  echo "slicer_step_gain = $&spread"
end
.endc
.end
