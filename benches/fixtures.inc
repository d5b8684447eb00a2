* Bench fixtures

* Input diode for a bias output whose block is left out
.subckt bias_stub ib vss
* 10 fins: the ctle and vga input diode
Nstub ib ib vss vss nmos_lvt l=20n nfin=10
.ends bias_stub

* Ring phase behind a two-inverter driver, 10 ps source edges
.subckt clock_drive clk vdd vss params: delay=0
Vph ph 0 PULSE(0 {vdd} {delay} 10p 10p 115p 250p)
Nan a ph vss vss nmos_lvt l=20n nfin=4
Nap a ph vdd vdd pmos_lvt l=20n nfin=4
Nbn clk a vss vss nmos_lvt l=20n nfin=16
Nbp clk a vdd vdd pmos_lvt l=20n nfin=16
Cw_clk clk vss {0.15f*wire_scale}
.ends clock_drive

* Eight phases 31.25 ps apart
.subckt ring_phases clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vdd vss
X0 clk0 vdd vss clock_drive delay=0p
X1 clk1 vdd vss clock_drive delay=31.25p
X2 clk2 vdd vss clock_drive delay=62.5p
X3 clk3 vdd vss clock_drive delay=93.75p
X4 clk4 vdd vss clock_drive delay=125p
X5 clk5 vdd vss clock_drive delay=156.25p
X6 clk6 vdd vss clock_drive delay=187.5p
X7 clk7 vdd vss clock_drive delay=218.75p
.ends ring_phases

* Slicer decision behind a two-inverter driver
.subckt decision_drive src out vdd vss
Nan a src vss vss nmos_lvt l=20n nfin=2
Nap a src vdd vdd pmos_lvt l=20n nfin=2
Nbn out a vss vss nmos_lvt l=20n nfin=2
Nbp out a vdd vdd pmos_lvt l=20n nfin=2
Cw_out out vss {0.15f*wire_scale}
.ends decision_drive

* Decisions 114 ps (slow) and 44 ps (fast) after the clock edges in turn
* The pattern repeats every 1000 ps from its first edge on.
.subckt alternating_decision out vdd vss params: delay=0
Vsrc src 0 PWL(0 0 364p 0 372p {vdd} 544p {vdd} 552p 0 794p 0 802p {vdd} 1114p {vdd}
+ 1122p 0 1364p 0) r=364p td={delay}
Xdrive src out vdd vss decision_drive
.ends alternating_decision

* 1:2 stage input on each of 20 nets
.subckt stage_inputs n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 vss
Cl0 n0 vss 0.5f
Cl1 n1 vss 0.5f
Cl2 n2 vss 0.5f
Cl3 n3 vss 0.5f
Cl4 n4 vss 0.5f
Cl5 n5 vss 0.5f
Cl6 n6 vss 0.5f
Cl7 n7 vss 0.5f
Cl8 n8 vss 0.5f
Cl9 n9 vss 0.5f
Cl10 n10 vss 0.5f
Cl11 n11 vss 0.5f
Cl12 n12 vss 0.5f
Cl13 n13 vss 0.5f
Cl14 n14 vss 0.5f
Cl15 n15 vss 0.5f
Cl16 n16 vss 0.5f
Cl17 n17 vss 0.5f
Cl18 n18 vss 0.5f
Cl19 n19 vss 0.5f
.ends stage_inputs

* Wire load on each of 20 nets
.subckt wires20 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 vss
Cw0 n0 vss {0.15f*wire_scale}
Cw1 n1 vss {0.15f*wire_scale}
Cw2 n2 vss {0.15f*wire_scale}
Cw3 n3 vss {0.15f*wire_scale}
Cw4 n4 vss {0.15f*wire_scale}
Cw5 n5 vss {0.15f*wire_scale}
Cw6 n6 vss {0.15f*wire_scale}
Cw7 n7 vss {0.15f*wire_scale}
Cw8 n8 vss {0.15f*wire_scale}
Cw9 n9 vss {0.15f*wire_scale}
Cw10 n10 vss {0.15f*wire_scale}
Cw11 n11 vss {0.15f*wire_scale}
Cw12 n12 vss {0.15f*wire_scale}
Cw13 n13 vss {0.15f*wire_scale}
Cw14 n14 vss {0.15f*wire_scale}
Cw15 n15 vss {0.15f*wire_scale}
Cw16 n16 vss {0.15f*wire_scale}
Cw17 n17 vss {0.15f*wire_scale}
Cw18 n18 vss {0.15f*wire_scale}
Cw19 n19 vss {0.15f*wire_scale}
.ends wires20

* Wire and logic input pin on every dout and on both clocks to the logic
.subckt logic_pins dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12
+ dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26
+ dout27 dout28 dout29 dout30 dout31 dout32 dout33 dout34 dout35 dout36 dout37 dout38 dout39 dout40
+ dout41 dout42 dout43 dout44 dout45 dout46 dout47 dout48 dout49 dout50 dout51 dout52 dout53 dout54
+ dout55 dout56 dout57 dout58 dout59 dout60 dout61 dout62 dout63 dout64 dout65 dout66 dout67 dout68
+ dout69 dout70 dout71 dout72 dout73 dout74 dout75 dout76 dout77 dout78 dout79 clk_1g clk_word vss
Cw_dout0 dout0 vss {0.15f*wire_scale}
Cl_dout0 dout0 vss 0.5f
Cw_dout1 dout1 vss {0.15f*wire_scale}
Cl_dout1 dout1 vss 0.5f
Cw_dout2 dout2 vss {0.15f*wire_scale}
Cl_dout2 dout2 vss 0.5f
Cw_dout3 dout3 vss {0.15f*wire_scale}
Cl_dout3 dout3 vss 0.5f
Cw_dout4 dout4 vss {0.15f*wire_scale}
Cl_dout4 dout4 vss 0.5f
Cw_dout5 dout5 vss {0.15f*wire_scale}
Cl_dout5 dout5 vss 0.5f
Cw_dout6 dout6 vss {0.15f*wire_scale}
Cl_dout6 dout6 vss 0.5f
Cw_dout7 dout7 vss {0.15f*wire_scale}
Cl_dout7 dout7 vss 0.5f
Cw_dout8 dout8 vss {0.15f*wire_scale}
Cl_dout8 dout8 vss 0.5f
Cw_dout9 dout9 vss {0.15f*wire_scale}
Cl_dout9 dout9 vss 0.5f
Cw_dout10 dout10 vss {0.15f*wire_scale}
Cl_dout10 dout10 vss 0.5f
Cw_dout11 dout11 vss {0.15f*wire_scale}
Cl_dout11 dout11 vss 0.5f
Cw_dout12 dout12 vss {0.15f*wire_scale}
Cl_dout12 dout12 vss 0.5f
Cw_dout13 dout13 vss {0.15f*wire_scale}
Cl_dout13 dout13 vss 0.5f
Cw_dout14 dout14 vss {0.15f*wire_scale}
Cl_dout14 dout14 vss 0.5f
Cw_dout15 dout15 vss {0.15f*wire_scale}
Cl_dout15 dout15 vss 0.5f
Cw_dout16 dout16 vss {0.15f*wire_scale}
Cl_dout16 dout16 vss 0.5f
Cw_dout17 dout17 vss {0.15f*wire_scale}
Cl_dout17 dout17 vss 0.5f
Cw_dout18 dout18 vss {0.15f*wire_scale}
Cl_dout18 dout18 vss 0.5f
Cw_dout19 dout19 vss {0.15f*wire_scale}
Cl_dout19 dout19 vss 0.5f
Cw_dout20 dout20 vss {0.15f*wire_scale}
Cl_dout20 dout20 vss 0.5f
Cw_dout21 dout21 vss {0.15f*wire_scale}
Cl_dout21 dout21 vss 0.5f
Cw_dout22 dout22 vss {0.15f*wire_scale}
Cl_dout22 dout22 vss 0.5f
Cw_dout23 dout23 vss {0.15f*wire_scale}
Cl_dout23 dout23 vss 0.5f
Cw_dout24 dout24 vss {0.15f*wire_scale}
Cl_dout24 dout24 vss 0.5f
Cw_dout25 dout25 vss {0.15f*wire_scale}
Cl_dout25 dout25 vss 0.5f
Cw_dout26 dout26 vss {0.15f*wire_scale}
Cl_dout26 dout26 vss 0.5f
Cw_dout27 dout27 vss {0.15f*wire_scale}
Cl_dout27 dout27 vss 0.5f
Cw_dout28 dout28 vss {0.15f*wire_scale}
Cl_dout28 dout28 vss 0.5f
Cw_dout29 dout29 vss {0.15f*wire_scale}
Cl_dout29 dout29 vss 0.5f
Cw_dout30 dout30 vss {0.15f*wire_scale}
Cl_dout30 dout30 vss 0.5f
Cw_dout31 dout31 vss {0.15f*wire_scale}
Cl_dout31 dout31 vss 0.5f
Cw_dout32 dout32 vss {0.15f*wire_scale}
Cl_dout32 dout32 vss 0.5f
Cw_dout33 dout33 vss {0.15f*wire_scale}
Cl_dout33 dout33 vss 0.5f
Cw_dout34 dout34 vss {0.15f*wire_scale}
Cl_dout34 dout34 vss 0.5f
Cw_dout35 dout35 vss {0.15f*wire_scale}
Cl_dout35 dout35 vss 0.5f
Cw_dout36 dout36 vss {0.15f*wire_scale}
Cl_dout36 dout36 vss 0.5f
Cw_dout37 dout37 vss {0.15f*wire_scale}
Cl_dout37 dout37 vss 0.5f
Cw_dout38 dout38 vss {0.15f*wire_scale}
Cl_dout38 dout38 vss 0.5f
Cw_dout39 dout39 vss {0.15f*wire_scale}
Cl_dout39 dout39 vss 0.5f
Cw_dout40 dout40 vss {0.15f*wire_scale}
Cl_dout40 dout40 vss 0.5f
Cw_dout41 dout41 vss {0.15f*wire_scale}
Cl_dout41 dout41 vss 0.5f
Cw_dout42 dout42 vss {0.15f*wire_scale}
Cl_dout42 dout42 vss 0.5f
Cw_dout43 dout43 vss {0.15f*wire_scale}
Cl_dout43 dout43 vss 0.5f
Cw_dout44 dout44 vss {0.15f*wire_scale}
Cl_dout44 dout44 vss 0.5f
Cw_dout45 dout45 vss {0.15f*wire_scale}
Cl_dout45 dout45 vss 0.5f
Cw_dout46 dout46 vss {0.15f*wire_scale}
Cl_dout46 dout46 vss 0.5f
Cw_dout47 dout47 vss {0.15f*wire_scale}
Cl_dout47 dout47 vss 0.5f
Cw_dout48 dout48 vss {0.15f*wire_scale}
Cl_dout48 dout48 vss 0.5f
Cw_dout49 dout49 vss {0.15f*wire_scale}
Cl_dout49 dout49 vss 0.5f
Cw_dout50 dout50 vss {0.15f*wire_scale}
Cl_dout50 dout50 vss 0.5f
Cw_dout51 dout51 vss {0.15f*wire_scale}
Cl_dout51 dout51 vss 0.5f
Cw_dout52 dout52 vss {0.15f*wire_scale}
Cl_dout52 dout52 vss 0.5f
Cw_dout53 dout53 vss {0.15f*wire_scale}
Cl_dout53 dout53 vss 0.5f
Cw_dout54 dout54 vss {0.15f*wire_scale}
Cl_dout54 dout54 vss 0.5f
Cw_dout55 dout55 vss {0.15f*wire_scale}
Cl_dout55 dout55 vss 0.5f
Cw_dout56 dout56 vss {0.15f*wire_scale}
Cl_dout56 dout56 vss 0.5f
Cw_dout57 dout57 vss {0.15f*wire_scale}
Cl_dout57 dout57 vss 0.5f
Cw_dout58 dout58 vss {0.15f*wire_scale}
Cl_dout58 dout58 vss 0.5f
Cw_dout59 dout59 vss {0.15f*wire_scale}
Cl_dout59 dout59 vss 0.5f
Cw_dout60 dout60 vss {0.15f*wire_scale}
Cl_dout60 dout60 vss 0.5f
Cw_dout61 dout61 vss {0.15f*wire_scale}
Cl_dout61 dout61 vss 0.5f
Cw_dout62 dout62 vss {0.15f*wire_scale}
Cl_dout62 dout62 vss 0.5f
Cw_dout63 dout63 vss {0.15f*wire_scale}
Cl_dout63 dout63 vss 0.5f
Cw_dout64 dout64 vss {0.15f*wire_scale}
Cl_dout64 dout64 vss 0.5f
Cw_dout65 dout65 vss {0.15f*wire_scale}
Cl_dout65 dout65 vss 0.5f
Cw_dout66 dout66 vss {0.15f*wire_scale}
Cl_dout66 dout66 vss 0.5f
Cw_dout67 dout67 vss {0.15f*wire_scale}
Cl_dout67 dout67 vss 0.5f
Cw_dout68 dout68 vss {0.15f*wire_scale}
Cl_dout68 dout68 vss 0.5f
Cw_dout69 dout69 vss {0.15f*wire_scale}
Cl_dout69 dout69 vss 0.5f
Cw_dout70 dout70 vss {0.15f*wire_scale}
Cl_dout70 dout70 vss 0.5f
Cw_dout71 dout71 vss {0.15f*wire_scale}
Cl_dout71 dout71 vss 0.5f
Cw_dout72 dout72 vss {0.15f*wire_scale}
Cl_dout72 dout72 vss 0.5f
Cw_dout73 dout73 vss {0.15f*wire_scale}
Cl_dout73 dout73 vss 0.5f
Cw_dout74 dout74 vss {0.15f*wire_scale}
Cl_dout74 dout74 vss 0.5f
Cw_dout75 dout75 vss {0.15f*wire_scale}
Cl_dout75 dout75 vss 0.5f
Cw_dout76 dout76 vss {0.15f*wire_scale}
Cl_dout76 dout76 vss 0.5f
Cw_dout77 dout77 vss {0.15f*wire_scale}
Cl_dout77 dout77 vss 0.5f
Cw_dout78 dout78 vss {0.15f*wire_scale}
Cl_dout78 dout78 vss 0.5f
Cw_dout79 dout79 vss {0.15f*wire_scale}
Cl_dout79 dout79 vss 0.5f
Cw_clk_1g clk_1g vss {0.15f*wire_scale}
Cl_clk_1g clk_1g vss 0.5f
Cw_clk_word clk_word vss {0.15f*wire_scale}
Cl_clk_word clk_word vss 0.5f
.ends logic_pins
