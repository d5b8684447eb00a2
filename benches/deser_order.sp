Deserialiser bit order and dout timing

.include header.sp
.include circuits/retimer.sp
.include circuits/clk_div.sp
.include circuits/des12_4g.sp
.include circuits/des12_2g.sp
.include benches/fixtures.inc

* supplies and reset
Vdd vdd 0 {vdd}
Vss vss 0 0
* Release two clk0 periods early, because the dividers' synchroniser takes two rising edges
* and the pattern expects the dividers to start on the clk0 falling edge near 640 ps.
Vrst rst 0 PWL(0 {vdd} 55p {vdd} 65p 0)

* ring phases
Xphases clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vdd vss ring_phases

* slicer decisions
Vd0_lo src_d0_lo 0 PWL(0.00p {vdd} 364.00p {vdd} 372.00p {0} 864.00p {0} 872.00p {vdd}
+ 1044.00p {vdd} 1052.00p {0} 1864.00p {0} 1872.00p {vdd} 2044.00p {vdd} 2052.00p {0}
+ 2364.00p {0} 2372.00p {vdd} 2544.00p {vdd} 2552.00p {0} 3044.00p {0} 3052.00p {vdd}
+ 3864.00p {vdd} 3872.00p {0} 4864.00p {0} 4872.00p {vdd} 5044.00p {vdd} 5052.00p {0})
Xd0_lo src_d0_lo d0_lo vdd vss decision_drive
Vd0_mid src_d0_mid 0 PWL(0.00p {vdd} 614.00p {vdd} 622.00p {0} 1114.00p {0} 1122.00p {vdd}
+ 1614.00p {vdd} 1622.00p {0} 2114.00p {0} 2122.00p {vdd} 2294.00p {vdd} 2302.00p {0}
+ 2794.00p {0} 2802.00p {vdd} 3114.00p {vdd} 3122.00p {0} 3794.00p {0} 3802.00p {vdd})
Xd0_mid src_d0_mid d0_mid vdd vss decision_drive
Vd0_hi src_d0_hi 0 PWL(0.00p {0} 864.00p {0} 872.00p {vdd} 1044.00p {vdd} 1052.00p {0}
+ 1364.00p {0} 1372.00p {vdd} 1544.00p {vdd} 1552.00p {0} 2044.00p {0} 2052.00p {vdd}
+ 2544.00p {vdd} 2552.00p {0} 2864.00p {0} 2872.00p {vdd} 3864.00p {vdd} 3872.00p {0}
+ 4044.00p {0} 4052.00p {vdd} 4364.00p {vdd} 4372.00p {0} 4544.00p {0} 4552.00p {vdd}
+ 5044.00p {vdd} 5052.00p {0} 5364.00p {0} 5372.00p {vdd})
Xd0_hi src_d0_hi d0_hi vdd vss decision_drive
Vd0_mon src_d0_mon 0 PWL(0.00p {0} 294.00p {0} 302.00p {vdd} 614.00p {vdd} 622.00p {0}
+ 1114.00p {0} 1122.00p {vdd} 2794.00p {vdd} 2802.00p {0} 3294.00p {0} 3302.00p {vdd}
+ 4614.00p {vdd} 4622.00p {0} 4794.00p {0} 4802.00p {vdd})
Xd0_mon src_d0_mon d0_mon vdd vss decision_drive
Ve0 src_e0 0 PWL(0.00p {0} 1145.25p {0} 1153.25p {vdd} 1325.25p {vdd} 1333.25p {0}
+ 1645.25p {0} 1653.25p {vdd} 1825.25p {vdd} 1833.25p {0} 2145.25p {0} 2153.25p {vdd}
+ 2645.25p {vdd} 2653.25p {0} 2825.25p {0} 2833.25p {vdd} 3145.25p {vdd} 3153.25p {0}
+ 3645.25p {0} 3653.25p {vdd} 3825.25p {vdd} 3833.25p {0} 4145.25p {0} 4153.25p {vdd}
+ 4325.25p {vdd} 4333.25p {0} 4645.25p {0} 4653.25p {vdd} 5145.25p {vdd} 5153.25p {0}
+ 5325.25p {0} 5333.25p {vdd})
Xe0 src_e0 e0 vdd vss decision_drive
Vd1_lo src_d1_lo 0 PWL(0.00p {vdd} 426.50p {vdd} 434.50p {0} 1926.50p {0} 1934.50p {vdd}
+ 2426.50p {vdd} 2434.50p {0} 3606.50p {0} 3614.50p {vdd} 4106.50p {vdd} 4114.50p {0}
+ 4606.50p {0} 4614.50p {vdd} 4926.50p {vdd} 4934.50p {0} 5106.50p {0} 5114.50p {vdd}
+ 5426.50p {vdd} 5434.50p {0})
Xd1_lo src_d1_lo d1_lo vdd vss decision_drive
Vd1_mid src_d1_mid 0 PWL(0.00p {vdd} 356.50p {vdd} 364.50p {0} 1176.50p {0} 1184.50p {vdd}
+ 1356.50p {vdd} 1364.50p {0} 1676.50p {0} 1684.50p {vdd} 2176.50p {vdd} 2184.50p {0}
+ 2356.50p {0} 2364.50p {vdd} 3676.50p {vdd} 3684.50p {0} 4176.50p {0} 4184.50p {vdd}
+ 4356.50p {vdd} 4364.50p {0} 5176.50p {0} 5184.50p {vdd} 5356.50p {vdd} 5364.50p {0})
Xd1_mid src_d1_mid d1_mid vdd vss decision_drive
Vd1_hi src_d1_hi 0 PWL(0.00p {0} 426.50p {0} 434.50p {vdd} 606.50p {vdd} 614.50p {0}
+ 926.50p {0} 934.50p {vdd} 1426.50p {vdd} 1434.50p {0} 1926.50p {0} 1934.50p {vdd}
+ 2106.50p {vdd} 2114.50p {0} 2426.50p {0} 2434.50p {vdd} 2606.50p {vdd} 2614.50p {0}
+ 3926.50p {0} 3934.50p {vdd} 4426.50p {vdd} 4434.50p {0} 4926.50p {0} 4934.50p {vdd}
+ 5106.50p {vdd} 5114.50p {0})
Xd1_hi src_d1_hi d1_hi vdd vss decision_drive
Vd1_mon src_d1_mon 0 PWL(0.00p {vdd} 356.50p {vdd} 364.50p {0} 676.50p {0} 684.50p {vdd}
+ 2356.50p {vdd} 2364.50p {0} 3176.50p {0} 3184.50p {vdd} 3356.50p {vdd} 3364.50p {0}
+ 3856.50p {0} 3864.50p {vdd} 4176.50p {vdd} 4184.50p {0} 4356.50p {0} 4364.50p {vdd}
+ 5176.50p {vdd} 5184.50p {0} 5356.50p {0} 5364.50p {vdd})
Xd1_mon src_d1_mon d1_mon vdd vss decision_drive
Ve1 src_e1 0 PWL(0.00p {vdd} 387.75p {vdd} 395.75p {0} 887.75p {0} 895.75p {vdd}
+ 1207.75p {vdd} 1215.75p {0} 1707.75p {0} 1715.75p {vdd} 1887.75p {vdd} 1895.75p {0}
+ 2387.75p {0} 2395.75p {vdd} 2887.75p {vdd} 2895.75p {0} 3207.75p {0} 3215.75p {vdd}
+ 3387.75p {vdd} 3395.75p {0} 3707.75p {0} 3715.75p {vdd} 3887.75p {vdd} 3895.75p {0}
+ 4887.75p {0} 4895.75p {vdd} 5207.75p {vdd} 5215.75p {0})
Xe1 src_e1 e1 vdd vss decision_drive
Vd2_lo src_d2_lo 0 PWL(0.00p {0} 489.00p {0} 497.00p {vdd} 669.00p {vdd} 677.00p {0}
+ 1169.00p {0} 1177.00p {vdd} 1989.00p {vdd} 1997.00p {0} 2669.00p {0} 2677.00p {vdd}
+ 3489.00p {vdd} 3497.00p {0} 3989.00p {0} 3997.00p {vdd} 4669.00p {vdd} 4677.00p {0}
+ 4989.00p {0} 4997.00p {vdd} 5489.00p {vdd} 5497.00p {0})
Xd2_lo src_d2_lo d2_lo vdd vss decision_drive
Vd2_mid src_d2_mid 0 PWL(0.00p {vdd} 1239.00p {vdd} 1247.00p {0} 2239.00p {0} 2247.00p {vdd}
+ 2739.00p {vdd} 2747.00p {0} 2919.00p {0} 2927.00p {vdd} 3239.00p {vdd} 3247.00p {0}
+ 3419.00p {0} 3427.00p {vdd} 3739.00p {vdd} 3747.00p {0} 4419.00p {0} 4427.00p {vdd}
+ 4919.00p {vdd} 4927.00p {0} 5419.00p {0} 5427.00p {vdd})
Xd2_mid src_d2_mid d2_mid vdd vss decision_drive
Vd2_hi src_d2_hi 0 PWL(0.00p {0} 489.00p {0} 497.00p {vdd} 989.00p {vdd} 997.00p {0}
+ 1169.00p {0} 1177.00p {vdd} 1489.00p {vdd} 1497.00p {0} 2989.00p {0} 2997.00p {vdd}
+ 3169.00p {vdd} 3177.00p {0} 5169.00p {0} 5177.00p {vdd})
Xd2_hi src_d2_hi d2_hi vdd vss decision_drive
Vd2_mon src_d2_mon 0 PWL(0.00p {vdd} 419.00p {vdd} 427.00p {0} 739.00p {0} 747.00p {vdd}
+ 919.00p {vdd} 927.00p {0} 1739.00p {0} 1747.00p {vdd} 1919.00p {vdd} 1927.00p {0}
+ 2419.00p {0} 2427.00p {vdd} 3419.00p {vdd} 3427.00p {0} 4239.00p {0} 4247.00p {vdd}
+ 4419.00p {vdd} 4427.00p {0} 4739.00p {0} 4747.00p {vdd} 4919.00p {vdd} 4927.00p {0}
+ 5239.00p {0} 5247.00p {vdd})
Xd2_mon src_d2_mon d2_mon vdd vss decision_drive
Ve2 src_e2 0 PWL(0.00p {vdd} 770.25p {vdd} 778.25p {0} 950.25p {0} 958.25p {vdd}
+ 1270.25p {vdd} 1278.25p {0} 1450.25p {0} 1458.25p {vdd} 1770.25p {vdd} 1778.25p {0}
+ 1950.25p {0} 1958.25p {vdd} 2270.25p {vdd} 2278.25p {0} 2450.25p {0} 2458.25p {vdd}
+ 2770.25p {vdd} 2778.25p {0} 2950.25p {0} 2958.25p {vdd} 3770.25p {vdd} 3778.25p {0}
+ 4770.25p {0} 4778.25p {vdd} 4950.25p {vdd} 4958.25p {0} 5270.25p {0} 5278.25p {vdd})
Xe2 src_e2 e2 vdd vss decision_drive
Vd3_lo src_d3_lo 0 PWL(0.00p {0} 731.50p {0} 739.50p {vdd} 3051.50p {vdd} 3059.50p {0}
+ 3231.50p {0} 3239.50p {vdd} 3731.50p {vdd} 3739.50p {0} 4231.50p {0} 4239.50p {vdd}
+ 5051.50p {vdd} 5059.50p {0} 5231.50p {0} 5239.50p {vdd} 5551.50p {vdd} 5559.50p {0})
Xd3_lo src_d3_lo d3_lo vdd vss decision_drive
Vd3_mid src_d3_mid 0 PWL(0.00p {vdd} 801.50p {vdd} 809.50p {0} 981.50p {0} 989.50p {vdd}
+ 1301.50p {vdd} 1309.50p {0} 2481.50p {0} 2489.50p {vdd} 3301.50p {vdd} 3309.50p {0}
+ 3981.50p {0} 3989.50p {vdd} 4481.50p {vdd} 4489.50p {0} 4981.50p {0} 4989.50p {vdd})
Xd3_mid src_d3_mid d3_mid vdd vss decision_drive
Vd3_hi src_d3_hi 0 PWL(0.00p {vdd} 1051.50p {vdd} 1059.50p {0} 1231.50p {0} 1239.50p {vdd}
+ 2551.50p {vdd} 2559.50p {0} 3231.50p {0} 3239.50p {vdd} 4051.50p {vdd} 4059.50p {0}
+ 4231.50p {0} 4239.50p {vdd} 5231.50p {vdd} 5239.50p {0} 5551.50p {0} 5559.50p {vdd})
Xd3_hi src_d3_hi d3_hi vdd vss decision_drive
Vd3_mon src_d3_mon 0 PWL(0.00p {vdd} 1481.50p {vdd} 1489.50p {0} 1801.50p {0} 1809.50p {vdd}
+ 3301.50p {vdd} 3309.50p {0} 3801.50p {0} 3809.50p {vdd} 4301.50p {vdd} 4309.50p {0}
+ 4481.50p {0} 4489.50p {vdd} 4801.50p {vdd} 4809.50p {0} 5301.50p {0} 5309.50p {vdd})
Xd3_mon src_d3_mon d3_mon vdd vss decision_drive
Ve3 src_e3 0 PWL(0.00p {0} 512.75p {0} 520.75p {vdd} 832.75p {vdd} 840.75p {0} 2012.75p {0}
+ 2020.75p {vdd} 3012.75p {vdd} 3020.75p {0} 4012.75p {0} 4020.75p {vdd} 4332.75p {vdd}
+ 4340.75p {0} 4512.75p {0} 4520.75p {vdd} 4832.75p {vdd} 4840.75p {0} 5332.75p {0}
+ 5340.75p {vdd} 5512.75p {vdd} 5520.75p {0})
Xe3 src_e3 e3 vdd vss decision_drive

* retimer, dividers and both 1:2 stages
X1 d0_lo d0_mid d0_hi d0_mon d1_lo d1_mid d1_hi d1_mon d2_lo d2_mid d2_hi d2_mon d3_lo d3_mid
+ d3_hi d3_mon e0 e1 e2 e3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 rst r0_lo r0_mid r0_hi
+ r0_mon r1_lo r1_mid r1_hi r1_mon r2_lo r2_mid r2_hi r2_mon r3_lo r3_mid r3_hi r3_mon re0 re1
+ re2 re3 vdd vss retimer
Xdiv clk0 rst clk_2g clk_1g clk_1g_b clk_word vdd vss clk_div
Xstage1 r0_lo r0_mid r0_hi r0_mon re0 r1_lo r1_mid r1_hi r1_mon re1 r2_lo r2_mid r2_hi r2_mon
+ re2 r3_lo r3_mid r3_hi r3_mon re3 clk_2g w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14
+ w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37
+ w38 w39 vdd vss des12_4g
Xstage2a w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 clk_1g clk_1g_b
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13
+ dout14 dout15 dout16 dout17 dout18 dout19 dout40 dout41 dout42 dout43 dout44 dout45 dout46
+ dout47 dout48 dout49 dout50 dout51 dout52 dout53 dout54 dout55 dout56 dout57 dout58 dout59
+ vdd vss des12_2g
Xstage2b w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 clk_1g
+ clk_1g_b dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31
+ dout32 dout33 dout34 dout35 dout36 dout37 dout38 dout39 dout60 dout61 dout62 dout63 dout64
+ dout65 dout66 dout67 dout68 dout69 dout70 dout71 dout72 dout73 dout74 dout75 dout76 dout77
+ dout78 dout79 vdd vss des12_2g

* wire loads and the logic input pins
Xwires_r r0_lo r0_mid r0_hi r0_mon r1_lo r1_mid r1_hi r1_mon r2_lo r2_mid r2_hi r2_mon r3_lo r3_mid
+ r3_hi r3_mon re0 re1 re2 re3 vss wires20
Xwires_w0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 vss wires20
Xwires_w1 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 vss wires20
Cw_clk_2g clk_2g vss {0.15f*wire_scale}
Cw_clk_1g_b clk_1g_b vss {0.15f*wire_scale}
Xpins dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14
+ dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28
+ dout29 dout30 dout31 dout32 dout33 dout34 dout35 dout36 dout37 dout38 dout39 dout40 dout41 dout42
+ dout43 dout44 dout45 dout46 dout47 dout48 dout49 dout50 dout51 dout52 dout53 dout54 dout55 dout56
+ dout57 dout58 dout59 dout60 dout61 dout62 dout63 dout64 dout65 dout66 dout67 dout68 dout69 dout70
+ dout71 dout72 dout73 dout74 dout75 dout76 dout77 dout78 dout79 clk_1g clk_word vss logic_pins

* At -40 C stack and latch nodes float at DC on leakage alone, and the operating point failed at ss_cold
* (crossed-corner run); the 1 GOhm node shunt gives them a path and carries under 1 nA.
.options method=gear reltol=1e-3 rshunt=1e9
.tran 1p 5.1n

.control
run
meas tran vddv find v(vdd) at=10p
let vh = vddv / 2
set vhs = "$&vh"
let fails = 0

* copy the measured nets with a forced edge at the end, so every crossing search
* finds an answer and a missing edge shows up as a time at the end of the run
let npts = length(time)
let tend = time[npts - 3]
set stage1_nets = ( r0_lo r0_mid r0_hi r0_mon re0 r1_lo r1_mid r1_hi r1_mon re1 )
set stage1_nets = ( $stage1_nets r2_lo r2_mid r2_hi r2_mon re2 r3_lo r3_mid r3_hi r3_mon re3 )
set copies = ( $stage1_nets clk_1g )
let b = 0
while b < 80
  set copies = ( $copies dout$&b )
  let b = b + 1
end
let b = 0
while b < 40
  set copies = ( $copies w$&b )
  let b = b + 1
end
foreach net $copies
  let edge = v($net)
  let edge[npts - 2] = 0
  let edge[npts - 1] = vddv
  let g_$net = edge
end

* expected bits, five per symbol
compose pat values 1 1 0 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 0 0 1 0 1 0 0 0 1 0 0 1 1 1 0 1 0 1 1 1 1 0 0 0 0 0 0 0 0 1 0 0 1 1 1 0 1 0 1 1 0 1 0 1 0 0 0 0 1 1 1 0 1 0 0 1 1 1 0 1 0 0 1 0 1 1 0 1 1 1 0 1 0 1 0 0 1 0 1 1 0 0 1 1 1 0 0 0 0 1 0 1 0 0 0 1 1 0 1 0 0 0 0 0 1 1 0 1 0 1 1 1 0 0 1 0 1 0 1 1 0 1 0 0 1 0 1 1 1 1 0 0 0 0 0 1 1 0 1 1 1 0 1 1 1 1 1 0 0 1 0 0 1 0 0 0 1 0 1 1 1 1 0 1 1 1 0 1 1 0 1 0 1 0 1 1 1 1 0 1 1 0 0 0 1 0 0 1 0 0 1 1 0 0 1 0 1 1 0 1 1 0 1 1 0 1 0 1 0 0 0 1 1 1 1 1 0 1 0 1 0 1 0 1 0 0 0 1 0 1 1 1 0 0 1 1 1 0 1 0 0 1 0 1 1 0 0 1 0 0 0 0 1 0 0 1 1 0 1 0 0 1 0 1 1 1 1 0 0 0 1 0 0 0 0 0 0 0 1 1 0 0 1 0 1 0 1 0 1 1 0 1 0 0 0 0 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 1 0 0 1 0 1 1 1 0 0 0 1 0 1 0 0 0 0 1 0 1 1 0 0 0 1 0 1 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 1 1 1 0 1 0 0 1 1 1 1 1 0 0 1 1 1 1 0 0 0 0 0 1 1 0 0 0 1 0 1 0 1 1 0 0 0 1 0 1 1 1 1 1 0 1 1 0 1 1 1 1 0 0 0 1 0 0 1 1 1 1 0 1 1 1 0 0 1 1 0 0 1 1 0 0 0 0 0 0 1 0 1 0 0 1 1 0 1 0 0 0 1 1 0 1 0 1 1 1 0 1 1 1 1 0 1

* sample dout on the word clock edges
let tw = 0 * vector(4)
let obs = 0 * vector(320)
let tcw = -1
meas tran tcw when v(clk_word)=$vhs cross=2
if tcw < 0
  let fails = fails + 1
end
let tw[0] = tcw
let b = 0
while b < 80
  let ob = -1
  meas tran ob find v(dout$&b) at=$&tcw
  if ob < -0.5
    let fails = fails + 1
  end
  let obs[0 + b] = ob gt vh
  let b = b + 1
end
let tcw = -1
meas tran tcw when v(clk_word)=$vhs cross=3
if tcw < 0
  let fails = fails + 1
end
let tw[1] = tcw
let b = 0
while b < 80
  let ob = -1
  meas tran ob find v(dout$&b) at=$&tcw
  if ob < -0.5
    let fails = fails + 1
  end
  let obs[80 + b] = ob gt vh
  let b = b + 1
end
let tcw = -1
meas tran tcw when v(clk_word)=$vhs cross=4
if tcw < 0
  let fails = fails + 1
end
let tw[2] = tcw
let b = 0
while b < 80
  let ob = -1
  meas tran ob find v(dout$&b) at=$&tcw
  if ob < -0.5
    let fails = fails + 1
  end
  let obs[160 + b] = ob gt vh
  let b = b + 1
end
let tcw = -1
meas tran tcw when v(clk_word)=$vhs cross=5
if tcw < 0
  let fails = fails + 1
end
let tw[3] = tcw
let b = 0
while b < 80
  let ob = -1
  meas tran ob find v(dout$&b) at=$&tcw
  if ob < -0.5
    let fails = fails + 1
  end
  let obs[240 + b] = ob gt vh
  let b = b + 1
end

* find the symbol at dout0 of the first word, then count mismatches
let best = 1e9
let bestn = -1
let n0 = 0
while n0 <= 32
  let err = 0
  let w = 0
  while w < 4
    let seg = pat[($&n0 + 16 * $&w) * 5, ($&n0 + 16 * $&w) * 5 + 79]
    let got = obs[$&w * 80, $&w * 80 + 79]
    let err = err + 80 * mean(abs(seg - got))
    let w = w + 1
  end
  if err < best
    let best = err
    let bestn = n0
  end
  let n0 = n0 + 1
end
let nbits = 80 * 4
echo deser_order_errors = $&best
echo deser_order_bits_checked = $&nbits
echo deser_order_first_symbol = $&bestn

* dout timing against clk_1g falling and clk_word edges
let dmin = 1
let dmax = 0
let smin = 1
let hmin = 1
let w = 0
while w < 4
  let tcw = tw[w]
  let tf = -1
  meas tran tf when g_clk_1g=$vhs fall=1 td=$&tcw
  let tfs = tf - 50e-12
  let tws = tcw - 990e-12
  let b = 0
  while b < 80
    let tx = -1
    meas tran tx when g_dout$&b=$vhs cross=1 td=$&tfs
    if tx > 0 and tx < tf + 450e-12 and tf < tend - 460e-12
      if tx - tf < dmin
        let dmin = tx - tf
      end
      if tx - tf > dmax
        let dmax = tx - tf
      end
    end
    let tb = -1
    meas tran tb when g_dout$&b=$vhs cross=1 td=$&tws
    if tb > 0 and tb < tcw
      if tcw - tb < smin
        let smin = tcw - tb
      end
    end
    let ta = -1
    meas tran ta when g_dout$&b=$vhs cross=1 td=$&tcw
    if ta > 0 and ta < tend - 1e-12 and ta - tcw < hmin
      let hmin = ta - tcw
    end
    let b = b + 1
  end
  let w = w + 1
end
let dmin_ps = dmin * 1e12
let dmax_ps = dmax * 1e12
let s_ps = smin * 1e12
let h_ps = hmin * 1e12
echo dout_delay_min_ps = $&dmin_ps
echo dout_delay_max_ps = $&dmax_ps
echo dout_setup_ps = $&s_ps
echo dout_hold_ps = $&h_ps

* capture margins inside the 1:2 stages, both clock edges
let smin = 1
let hmin = 1
let k = 4
while k < 10
  let te = -1
  meas tran te when v(clk_2g)=$vhs cross=$&k
  if te < 0
    let fails = fails + 1
  end
  let tes = te - 240e-12
  foreach net $stage1_nets
    let tb = -1
    meas tran tb when g_$net=$vhs cross=1 td=$&tes
    if tb > 0 and tb < te and te - tb < smin
      let smin = te - tb
    end
    let ta = -1
    meas tran ta when g_$net=$vhs cross=1 td=$&te
    if ta > 0 and ta < tend - 1e-12 and ta - te < hmin
      let hmin = ta - te
    end
  end
  let k = k + 1
end
let s_ps = smin * 1e12
let h_ps = hmin * 1e12
echo stage1_setup_min_ps = $&s_ps
echo stage1_hold_min_ps = $&h_ps
let smin = 1
let hmin = 1
let k = 2
while k < 8
  let te = -1
  meas tran te when v(clk_1g)=$vhs cross=$&k
  if te < 0
    let fails = fails + 1
  end
  let tes = te - 240e-12
  let b = 0
  while b < 40
    let tb = -1
    meas tran tb when g_w$&b=$vhs cross=1 td=$&tes
    if tb > 0 and tb < te and te - tb < smin
      let smin = te - tb
    end
    let ta = -1
    meas tran ta when g_w$&b=$vhs cross=1 td=$&te
    if ta > 0 and ta < tend - 1e-12 and ta - te < hmin
      let hmin = ta - te
    end
    let b = b + 1
  end
  let k = k + 1
end
let s_ps = smin * 1e12
let h_ps = hmin * 1e12
echo stage2_setup_min_ps = $&s_ps
echo stage2_hold_min_ps = $&h_ps
echo deser_measure_failures = $&fails
.endc
.end
