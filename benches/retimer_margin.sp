Retimer setup and hold margins

.include header.sp
.include circuits/retimer.sp
.include benches/fixtures.inc

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrst rst 0 0

* ring phases
Xphases clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vdd vss ring_phases

* slicer decisions, slow and fast in turn
Xd0_lo d0_lo vdd vss alternating_decision delay=0p
Xd0_mid d0_mid vdd vss alternating_decision delay=0p
Xd0_hi d0_hi vdd vss alternating_decision delay=0p
Xd0_mon d0_mon vdd vss alternating_decision delay=0p
Xd1_lo d1_lo vdd vss alternating_decision delay=62.5p
Xd1_mid d1_mid vdd vss alternating_decision delay=62.5p
Xd1_hi d1_hi vdd vss alternating_decision delay=62.5p
Xd1_mon d1_mon vdd vss alternating_decision delay=62.5p
Xd2_lo d2_lo vdd vss alternating_decision delay=125p
Xd2_mid d2_mid vdd vss alternating_decision delay=125p
Xd2_hi d2_hi vdd vss alternating_decision delay=125p
Xd2_mon d2_mon vdd vss alternating_decision delay=125p
Xd3_lo d3_lo vdd vss alternating_decision delay=187.5p
Xd3_mid d3_mid vdd vss alternating_decision delay=187.5p
Xd3_hi d3_hi vdd vss alternating_decision delay=187.5p
Xd3_mon d3_mon vdd vss alternating_decision delay=187.5p
Xe0 e0 vdd vss alternating_decision delay=31.25p
Xe1 e1 vdd vss alternating_decision delay=93.75p
Xe2 e2 vdd vss alternating_decision delay=156.25p
Xe3 e3 vdd vss alternating_decision delay=218.75p

* retimer, outputs loaded by the 1:2 stage inputs
X1 d0_lo d0_mid d0_hi d0_mon d1_lo d1_mid d1_hi d1_mon d2_lo d2_mid d2_hi d2_mon d3_lo d3_mid
+ d3_hi d3_mon e0 e1 e2 e3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 rst r0_lo r0_mid r0_hi
+ r0_mon r1_lo r1_mid r1_hi r1_mon r2_lo r2_mid r2_hi r2_mon r3_lo r3_mid r3_hi r3_mon re0 re1
+ re2 re3 vdd vss retimer
Xloads r0_lo r0_mid r0_hi r0_mon r1_lo r1_mid r1_hi r1_mon r2_lo r2_mid r2_hi r2_mon r3_lo r3_mid
+ r3_hi r3_mon re0 re1 re2 re3 vss stage_inputs

.options method=gear reltol=1e-3
.tran 0.5p 4.1n

.control
run
meas tran vddv find v(vdd) at=10p
let vh = vddv / 2
set vhs = "$&vh"
let fails = 0

* slicer output delays against their clocks, four cycles each
set qnets = ( d0_lo d0_mon d1_mid e1 d2_hi d3_lo d3_mon )
set qclks = ( 0 0 2 3 4 6 6 )
let qslow = 0
let qfast = 1
let k = 1
while k <= 7
  set net = $qnets[$&k]
  set ck = $qclks[$&k]
  let j = 0
  while j < 4
    let tstart = (1980 + 31.25 * $ck + 250 * j) * 1e-12
    let tr = -1
    meas tran tr when v(clk$ck)=$vhs rise=1 td=$&tstart
    let tq = -1
    meas tran tq when v($net)=$vhs cross=1 td=$&tr
    if tr < 0 or tq < 0
      let fails = fails + 1
    else
      let dq = tq - tr
      if dq > qslow
        let qslow = dq
      end
      if dq < qfast
        let qfast = dq
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
let qslow_ps = qslow * 1e12
let qfast_ps = qfast * 1e12
echo slicer_q_delay_max_ps = $&qslow_ps
echo slicer_q_delay_min_ps = $&qfast_ps

* Each slicer is captured in rank 1 six phases after its own clock. Its
* second net is rank 2 on clk3 or clk4, or already rank 3 on clk0, and a
* slicer with a rank-2 net has a third net in rank 3 on clk0.
set slicers = ( d0_lo d0_mid d0_hi d0_mon d1_lo d1_mid d1_hi d1_mon d2_lo d2_mid )
set slicers = ( $slicers d2_hi d2_mon d3_lo d3_mid d3_hi d3_mon e0 e1 e2 e3 )
set second = ( x1.a0_lo x1.a0_mid x1.a0_hi x1.a0_mon x1.a1_lo )
set second = ( $second x1.a1_mid x1.a1_hi x1.a1_mon x1.a2_lo x1.a2_mid )
set second = ( $second x1.a2_hi x1.a2_mon x1.a3_lo x1.a3_mid x1.a3_hi )
set second = ( $second x1.a3_mon x1.ae0 x1.ae1 x1.ae2 x1.ae3 )
set third = ( x1.b0_lo x1.b0_mid x1.b0_hi x1.b0_mon x1.b1_lo )
set third = ( $third x1.b1_mid x1.b1_hi x1.b1_mon none none )
set third = ( $third none none none none none )
set third = ( $third none x1.be0 x1.be1 none none )
set rank1clk = ( 6 6 6 6 0 0 0 0 2 2 2 2 4 4 4 4 7 1 3 5 )
set next_clk = ( 3 3 3 3 4 4 4 4 0 0 0 0 0 0 0 0 3 4 0 0 )
set next_rank = ( 2 2 2 2 2 2 2 2 3 3 3 3 3 3 3 3 2 2 3 3 )

* setup and hold of every flop over cycles 6 to 13
let smin = vector(3) * 0 + 1
let hmin = vector(3) * 0 + 1
let n = 0
let s = 1
while s <= 20
  let stage = 1
  while stage <= 3
    let rank = 0
    if stage = 1
      set net = $slicers[$&s]
      set ck = $rank1clk[$&s]
      let rank = 1
    end
    if stage = 2
      set net = $second[$&s]
      set ck = $next_clk[$&s]
      let rank = $next_rank[$&s]
    end
    if stage = 3 and $next_rank[$&s] = 2
      set net = $third[$&s]
      set ck = 0
      let rank = 3
    end
    if rank > 0
      let e = 6
      while e < 14
        let tstart = (e * 250 + 31.25 * $ck - 20) * 1e-12
        let tc = -1
        * take the edge at the flops' own clock, behind the retimer's local buffer
        meas tran tc when v(x1.ck$ck)=$vhs rise=1 td=$&tstart
        let tlo = tc - 249e-12
        let td1 = -1
        meas tran td1 when v($net)=$vhs cross=1 td=$&tlo
        let td2 = -1
        meas tran td2 when v($net)=$vhs cross=1 td=$&tc
        if tc < 0 or td1 < 0 or td2 < 0
          let fails = fails + 1
        else
          if td1 < tc
            let su = tc - td1
            if su < smin[rank - 1]
              let smin[rank - 1] = su
            end
          end
          let ho = td2 - tc
          if ho < hmin[rank - 1]
            let hmin[rank - 1] = ho
          end
          let n = n + 1
        end
        let e = e + 1
      end
    end
    let stage = stage + 1
  end
  let s = s + 1
end

* report
let r = 0
while r < 3
  let rank = r + 1
  let s_ps = smin[r] * 1e12
  let h_ps = hmin[r] * 1e12
  echo retimer_setup_min_ps_rank$&rank = $&s_ps
  echo retimer_hold_min_ps_rank$&rank = $&h_ps
  let r = r + 1
end
echo retimer_transfers_measured = $&n
echo retimer_measure_failures = $&fails
.endc
.end
