* Retiming ranks

* Static latch, transparent while en is high, q follows d
.subckt retimer_latch d q en enb vdd vss

* input pass gate
* 1 fin: a quarter-cycle write window at 4 GHz, one 1-fin gate of load
Npassn d en m vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS so the stored node reaches both rails
Npassp d enb m vdd pmos_lvt l=20n nfin=1

* storage loop
* 1 fin: first inverter sees only the second inverter
Ninv1n qb m vss vss nmos_lvt l=20n nfin=1
* 1 fin: matches the NMOS
Ninv1p qb m vdd vdd pmos_lvt l=20n nfin=1
* 2 fins: q drives the feedback gate, the next latch and its wire
Ninv2n q qb vss vss nmos_lvt l=20n nfin=2
* 2 fins: matches the NMOS
Ninv2p q qb vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: feedback gate closes the loop only while the input gate is off, so no write fight
Nfbn q enb m vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS
Nfbp q en m vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_m m vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
.ends retimer_latch

* Static flop, rising edge, non-inverting
.subckt retimer_flop d q clk clkb vdd vss
Xmaster d mid clkb clk vdd vss retimer_latch
Xslave mid q clk clkb vdd vss retimer_latch

* wire loads
Cw_mid mid vss {0.15f*wire_scale}
.ends retimer_flop

.subckt retimer d0_lo d0_mid d0_hi d0_mon d1_lo d1_mid d1_hi d1_mon d2_lo d2_mid d2_hi d2_mon
+ d3_lo d3_mid d3_hi d3_mon e0 e1 e2 e3 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 rst r0_lo
+ r0_mid r0_hi r0_mon r1_lo r1_mid r1_hi r1_mon r2_lo r2_mid r2_hi r2_mon r3_lo r3_mid r3_hi
+ r3_mon re0 re1 re2 re3 vdd vss

* rst is not used here. Every flop is rewritten by slicer data within two cycles
* of the ring starting, and the ring runs before rst falls.

* local clock complements
* 12 fins: 24 flops on this phase, about two per fin
Nckn0 clkb0 clk0 vss vss nmos_lvt l=20n nfin=12
Nckp0 clkb0 clk0 vdd vdd pmos_lvt l=20n nfin=12
* 1 fin: 1 flop on this phase, about two per fin
Nckn1 clkb1 clk1 vss vss nmos_lvt l=20n nfin=1
Nckp1 clkb1 clk1 vdd vdd pmos_lvt l=20n nfin=1
* 2 fins: 4 flops on this phase, about two per fin
Nckn2 clkb2 clk2 vss vss nmos_lvt l=20n nfin=2
Nckp2 clkb2 clk2 vdd vdd pmos_lvt l=20n nfin=2
* 3 fins: 6 flops on this phase, about two per fin
Nckn3 clkb3 clk3 vss vss nmos_lvt l=20n nfin=3
Nckp3 clkb3 clk3 vdd vdd pmos_lvt l=20n nfin=3
* 5 fins: 9 flops on this phase, about two per fin
Nckn4 clkb4 clk4 vss vss nmos_lvt l=20n nfin=5
Nckp4 clkb4 clk4 vdd vdd pmos_lvt l=20n nfin=5
* 1 fin: 1 flop on this phase, about two per fin
Nckn5 clkb5 clk5 vss vss nmos_lvt l=20n nfin=1
Nckp5 clkb5 clk5 vdd vdd pmos_lvt l=20n nfin=1
* 2 fins: 4 flops on this phase, about two per fin
Nckn6 clkb6 clk6 vss vss nmos_lvt l=20n nfin=2
Nckp6 clkb6 clk6 vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: 1 flop on this phase, about two per fin
Nckn7 clkb7 clk7 vss vss nmos_lvt l=20n nfin=1
Nckp7 clkb7 clk7 vdd vdd pmos_lvt l=20n nfin=1

* first rank, six phase steps after each slicer
Xa0_lo d0_lo a0_lo clk6 clkb6 vdd vss retimer_flop
Xa0_mid d0_mid a0_mid clk6 clkb6 vdd vss retimer_flop
Xa0_hi d0_hi a0_hi clk6 clkb6 vdd vss retimer_flop
Xa0_mon d0_mon a0_mon clk6 clkb6 vdd vss retimer_flop
Xa1_lo d1_lo a1_lo clk0 clkb0 vdd vss retimer_flop
Xa1_mid d1_mid a1_mid clk0 clkb0 vdd vss retimer_flop
Xa1_hi d1_hi a1_hi clk0 clkb0 vdd vss retimer_flop
Xa1_mon d1_mon a1_mon clk0 clkb0 vdd vss retimer_flop
Xa2_lo d2_lo a2_lo clk2 clkb2 vdd vss retimer_flop
Xa2_mid d2_mid a2_mid clk2 clkb2 vdd vss retimer_flop
Xa2_hi d2_hi a2_hi clk2 clkb2 vdd vss retimer_flop
Xa2_mon d2_mon a2_mon clk2 clkb2 vdd vss retimer_flop
Xa3_lo d3_lo a3_lo clk4 clkb4 vdd vss retimer_flop
Xa3_mid d3_mid a3_mid clk4 clkb4 vdd vss retimer_flop
Xa3_hi d3_hi a3_hi clk4 clkb4 vdd vss retimer_flop
Xa3_mon d3_mon a3_mon clk4 clkb4 vdd vss retimer_flop
Xae0 e0 ae0 clk7 clkb7 vdd vss retimer_flop
Xae1 e1 ae1 clk1 clkb1 vdd vss retimer_flop
Xae2 e2 ae2 clk3 clkb3 vdd vss retimer_flop
Xae3 e3 ae3 clk5 clkb5 vdd vss retimer_flop

* second rank on clk3 and clk4 for the phases that need two moves
Xb0_lo a0_lo b0_lo clk3 clkb3 vdd vss retimer_flop
Xb0_mid a0_mid b0_mid clk3 clkb3 vdd vss retimer_flop
Xb0_hi a0_hi b0_hi clk3 clkb3 vdd vss retimer_flop
Xb0_mon a0_mon b0_mon clk3 clkb3 vdd vss retimer_flop
Xb1_lo a1_lo b1_lo clk4 clkb4 vdd vss retimer_flop
Xb1_mid a1_mid b1_mid clk4 clkb4 vdd vss retimer_flop
Xb1_hi a1_hi b1_hi clk4 clkb4 vdd vss retimer_flop
Xb1_mon a1_mon b1_mon clk4 clkb4 vdd vss retimer_flop
Xbe0 ae0 be0 clk3 clkb3 vdd vss retimer_flop
Xbe1 ae1 be1 clk4 clkb4 vdd vss retimer_flop

* last rank on clk0
Xr0_lo b0_lo r0_lo clk0 clkb0 vdd vss retimer_flop
Xr0_mid b0_mid r0_mid clk0 clkb0 vdd vss retimer_flop
Xr0_hi b0_hi r0_hi clk0 clkb0 vdd vss retimer_flop
Xr0_mon b0_mon r0_mon clk0 clkb0 vdd vss retimer_flop
Xr1_lo b1_lo r1_lo clk0 clkb0 vdd vss retimer_flop
Xr1_mid b1_mid r1_mid clk0 clkb0 vdd vss retimer_flop
Xr1_hi b1_hi r1_hi clk0 clkb0 vdd vss retimer_flop
Xr1_mon b1_mon r1_mon clk0 clkb0 vdd vss retimer_flop
Xr2_lo a2_lo r2_lo clk0 clkb0 vdd vss retimer_flop
Xr2_mid a2_mid r2_mid clk0 clkb0 vdd vss retimer_flop
Xr2_hi a2_hi r2_hi clk0 clkb0 vdd vss retimer_flop
Xr2_mon a2_mon r2_mon clk0 clkb0 vdd vss retimer_flop
Xr3_lo a3_lo r3_lo clk0 clkb0 vdd vss retimer_flop
Xr3_mid a3_mid r3_mid clk0 clkb0 vdd vss retimer_flop
Xr3_hi a3_hi r3_hi clk0 clkb0 vdd vss retimer_flop
Xr3_mon a3_mon r3_mon clk0 clkb0 vdd vss retimer_flop
Xre0 be0 re0 clk0 clkb0 vdd vss retimer_flop
Xre1 be1 re1 clk0 clkb0 vdd vss retimer_flop
Xre2 ae2 re2 clk0 clkb0 vdd vss retimer_flop
Xre3 ae3 re3 clk0 clkb0 vdd vss retimer_flop

* wire loads
Cw_clkb0 clkb0 vss {0.15f*wire_scale}
Cw_clkb1 clkb1 vss {0.15f*wire_scale}
Cw_clkb2 clkb2 vss {0.15f*wire_scale}
Cw_clkb3 clkb3 vss {0.15f*wire_scale}
Cw_clkb4 clkb4 vss {0.15f*wire_scale}
Cw_clkb5 clkb5 vss {0.15f*wire_scale}
Cw_clkb6 clkb6 vss {0.15f*wire_scale}
Cw_clkb7 clkb7 vss {0.15f*wire_scale}
Cw_a0_lo a0_lo vss {0.15f*wire_scale}
Cw_b0_lo b0_lo vss {0.15f*wire_scale}
Cw_a0_mid a0_mid vss {0.15f*wire_scale}
Cw_b0_mid b0_mid vss {0.15f*wire_scale}
Cw_a0_hi a0_hi vss {0.15f*wire_scale}
Cw_b0_hi b0_hi vss {0.15f*wire_scale}
Cw_a0_mon a0_mon vss {0.15f*wire_scale}
Cw_b0_mon b0_mon vss {0.15f*wire_scale}
Cw_a1_lo a1_lo vss {0.15f*wire_scale}
Cw_b1_lo b1_lo vss {0.15f*wire_scale}
Cw_a1_mid a1_mid vss {0.15f*wire_scale}
Cw_b1_mid b1_mid vss {0.15f*wire_scale}
Cw_a1_hi a1_hi vss {0.15f*wire_scale}
Cw_b1_hi b1_hi vss {0.15f*wire_scale}
Cw_a1_mon a1_mon vss {0.15f*wire_scale}
Cw_b1_mon b1_mon vss {0.15f*wire_scale}
Cw_a2_lo a2_lo vss {0.15f*wire_scale}
Cw_a2_mid a2_mid vss {0.15f*wire_scale}
Cw_a2_hi a2_hi vss {0.15f*wire_scale}
Cw_a2_mon a2_mon vss {0.15f*wire_scale}
Cw_a3_lo a3_lo vss {0.15f*wire_scale}
Cw_a3_mid a3_mid vss {0.15f*wire_scale}
Cw_a3_hi a3_hi vss {0.15f*wire_scale}
Cw_a3_mon a3_mon vss {0.15f*wire_scale}
Cw_ae0 ae0 vss {0.15f*wire_scale}
Cw_be0 be0 vss {0.15f*wire_scale}
Cw_ae1 ae1 vss {0.15f*wire_scale}
Cw_be1 be1 vss {0.15f*wire_scale}
Cw_ae2 ae2 vss {0.15f*wire_scale}
Cw_ae3 ae3 vss {0.15f*wire_scale}
.ends retimer
