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

* local clock buffers
* Every phase sees the same 4-fin input stage, so the sampling clocks carry one retimer load
* whatever the number of flops behind them. The second stage drives the flop clock, the third
* makes its complement.
* 4 fins on every phase: fanout under 4 into the largest second stage
Nbin0 ckn0 clk0 vss vss nmos_lvt l=20n nfin=4
Npbin0 ckn0 clk0 vdd vdd pmos_lvt l=20n nfin=4
Nbin1 ckn1 clk1 vss vss nmos_lvt l=20n nfin=4
Npbin1 ckn1 clk1 vdd vdd pmos_lvt l=20n nfin=4
Nbin2 ckn2 clk2 vss vss nmos_lvt l=20n nfin=4
Npbin2 ckn2 clk2 vdd vdd pmos_lvt l=20n nfin=4
Nbin3 ckn3 clk3 vss vss nmos_lvt l=20n nfin=4
Npbin3 ckn3 clk3 vdd vdd pmos_lvt l=20n nfin=4
Nbin4 ckn4 clk4 vss vss nmos_lvt l=20n nfin=4
Npbin4 ckn4 clk4 vdd vdd pmos_lvt l=20n nfin=4
Nbin5 ckn5 clk5 vss vss nmos_lvt l=20n nfin=4
Npbin5 ckn5 clk5 vdd vdd pmos_lvt l=20n nfin=4
Nbin6 ckn6 clk6 vss vss nmos_lvt l=20n nfin=4
Npbin6 ckn6 clk6 vdd vdd pmos_lvt l=20n nfin=4
Nbin7 ckn7 clk7 vss vss nmos_lvt l=20n nfin=4
Npbin7 ckn7 clk7 vdd vdd pmos_lvt l=20n nfin=4

* 15 fins: 24 flops and the complement stage, 120 fins of gate
Nbck0 ck0 ckn0 vss vss nmos_lvt l=20n nfin=15
Npbck0 ck0 ckn0 vdd vdd pmos_lvt l=20n nfin=15
* 12 fins: 24 flops on this phase, about two per fin
Nbckb0 ckb0 ck0 vss vss nmos_lvt l=20n nfin=12
Npbckb0 ckb0 ck0 vdd vdd pmos_lvt l=20n nfin=12
* 1 fin: 1 flop and the complement stage, 6 fins of gate
Nbck1 ck1 ckn1 vss vss nmos_lvt l=20n nfin=1
Npbck1 ck1 ckn1 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: 1 flop on this phase, about two per fin
Nbckb1 ckb1 ck1 vss vss nmos_lvt l=20n nfin=1
Npbckb1 ckb1 ck1 vdd vdd pmos_lvt l=20n nfin=1
* 3 fins: 4 flops and the complement stage, 20 fins of gate
Nbck2 ck2 ckn2 vss vss nmos_lvt l=20n nfin=3
Npbck2 ck2 ckn2 vdd vdd pmos_lvt l=20n nfin=3
* 2 fins: 4 flops on this phase, about two per fin
Nbckb2 ckb2 ck2 vss vss nmos_lvt l=20n nfin=2
Npbckb2 ckb2 ck2 vdd vdd pmos_lvt l=20n nfin=2
* 4 fins: 6 flops and the complement stage, 30 fins of gate
Nbck3 ck3 ckn3 vss vss nmos_lvt l=20n nfin=4
Npbck3 ck3 ckn3 vdd vdd pmos_lvt l=20n nfin=4
* 3 fins: 6 flops on this phase, about two per fin
Nbckb3 ckb3 ck3 vss vss nmos_lvt l=20n nfin=3
Npbckb3 ckb3 ck3 vdd vdd pmos_lvt l=20n nfin=3
* 6 fins: 9 flops and the complement stage, 46 fins of gate
Nbck4 ck4 ckn4 vss vss nmos_lvt l=20n nfin=6
Npbck4 ck4 ckn4 vdd vdd pmos_lvt l=20n nfin=6
* 5 fins: 9 flops on this phase, about two per fin
Nbckb4 ckb4 ck4 vss vss nmos_lvt l=20n nfin=5
Npbckb4 ckb4 ck4 vdd vdd pmos_lvt l=20n nfin=5
* 1 fin: 1 flop and the complement stage, 6 fins of gate
Nbck5 ck5 ckn5 vss vss nmos_lvt l=20n nfin=1
Npbck5 ck5 ckn5 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: 1 flop on this phase, about two per fin
Nbckb5 ckb5 ck5 vss vss nmos_lvt l=20n nfin=1
Npbckb5 ckb5 ck5 vdd vdd pmos_lvt l=20n nfin=1
* 3 fins: 4 flops and the complement stage, 20 fins of gate
Nbck6 ck6 ckn6 vss vss nmos_lvt l=20n nfin=3
Npbck6 ck6 ckn6 vdd vdd pmos_lvt l=20n nfin=3
* 2 fins: 4 flops on this phase, about two per fin
Nbckb6 ckb6 ck6 vss vss nmos_lvt l=20n nfin=2
Npbckb6 ckb6 ck6 vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: 1 flop and the complement stage, 6 fins of gate
Nbck7 ck7 ckn7 vss vss nmos_lvt l=20n nfin=1
Npbck7 ck7 ckn7 vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: 1 flop on this phase, about two per fin
Nbckb7 ckb7 ck7 vss vss nmos_lvt l=20n nfin=1
Npbckb7 ckb7 ck7 vdd vdd pmos_lvt l=20n nfin=1

* first rank, six phase steps after each slicer
Xa0_lo d0_lo a0_lo ck6 ckb6 vdd vss retimer_flop
Xa0_mid d0_mid a0_mid ck6 ckb6 vdd vss retimer_flop
Xa0_hi d0_hi a0_hi ck6 ckb6 vdd vss retimer_flop
Xa0_mon d0_mon a0_mon ck6 ckb6 vdd vss retimer_flop
Xa1_lo d1_lo a1_lo ck0 ckb0 vdd vss retimer_flop
Xa1_mid d1_mid a1_mid ck0 ckb0 vdd vss retimer_flop
Xa1_hi d1_hi a1_hi ck0 ckb0 vdd vss retimer_flop
Xa1_mon d1_mon a1_mon ck0 ckb0 vdd vss retimer_flop
Xa2_lo d2_lo a2_lo ck2 ckb2 vdd vss retimer_flop
Xa2_mid d2_mid a2_mid ck2 ckb2 vdd vss retimer_flop
Xa2_hi d2_hi a2_hi ck2 ckb2 vdd vss retimer_flop
Xa2_mon d2_mon a2_mon ck2 ckb2 vdd vss retimer_flop
Xa3_lo d3_lo a3_lo ck4 ckb4 vdd vss retimer_flop
Xa3_mid d3_mid a3_mid ck4 ckb4 vdd vss retimer_flop
Xa3_hi d3_hi a3_hi ck4 ckb4 vdd vss retimer_flop
Xa3_mon d3_mon a3_mon ck4 ckb4 vdd vss retimer_flop
Xae0 e0 ae0 ck7 ckb7 vdd vss retimer_flop
Xae1 e1 ae1 ck1 ckb1 vdd vss retimer_flop
Xae2 e2 ae2 ck3 ckb3 vdd vss retimer_flop
Xae3 e3 ae3 ck5 ckb5 vdd vss retimer_flop

* second rank on clk3 and clk4 for the phases that need two moves
Xb0_lo a0_lo b0_lo ck3 ckb3 vdd vss retimer_flop
Xb0_mid a0_mid b0_mid ck3 ckb3 vdd vss retimer_flop
Xb0_hi a0_hi b0_hi ck3 ckb3 vdd vss retimer_flop
Xb0_mon a0_mon b0_mon ck3 ckb3 vdd vss retimer_flop
Xb1_lo a1_lo b1_lo ck4 ckb4 vdd vss retimer_flop
Xb1_mid a1_mid b1_mid ck4 ckb4 vdd vss retimer_flop
Xb1_hi a1_hi b1_hi ck4 ckb4 vdd vss retimer_flop
Xb1_mon a1_mon b1_mon ck4 ckb4 vdd vss retimer_flop
Xbe0 ae0 be0 ck3 ckb3 vdd vss retimer_flop
Xbe1 ae1 be1 ck4 ckb4 vdd vss retimer_flop

* last rank on clk0
Xr0_lo b0_lo r0_lo ck0 ckb0 vdd vss retimer_flop
Xr0_mid b0_mid r0_mid ck0 ckb0 vdd vss retimer_flop
Xr0_hi b0_hi r0_hi ck0 ckb0 vdd vss retimer_flop
Xr0_mon b0_mon r0_mon ck0 ckb0 vdd vss retimer_flop
Xr1_lo b1_lo r1_lo ck0 ckb0 vdd vss retimer_flop
Xr1_mid b1_mid r1_mid ck0 ckb0 vdd vss retimer_flop
Xr1_hi b1_hi r1_hi ck0 ckb0 vdd vss retimer_flop
Xr1_mon b1_mon r1_mon ck0 ckb0 vdd vss retimer_flop
Xr2_lo a2_lo r2_lo ck0 ckb0 vdd vss retimer_flop
Xr2_mid a2_mid r2_mid ck0 ckb0 vdd vss retimer_flop
Xr2_hi a2_hi r2_hi ck0 ckb0 vdd vss retimer_flop
Xr2_mon a2_mon r2_mon ck0 ckb0 vdd vss retimer_flop
Xr3_lo a3_lo r3_lo ck0 ckb0 vdd vss retimer_flop
Xr3_mid a3_mid r3_mid ck0 ckb0 vdd vss retimer_flop
Xr3_hi a3_hi r3_hi ck0 ckb0 vdd vss retimer_flop
Xr3_mon a3_mon r3_mon ck0 ckb0 vdd vss retimer_flop
Xre0 be0 re0 ck0 ckb0 vdd vss retimer_flop
Xre1 be1 re1 ck0 ckb0 vdd vss retimer_flop
Xre2 ae2 re2 ck0 ckb0 vdd vss retimer_flop
Xre3 ae3 re3 ck0 ckb0 vdd vss retimer_flop

* wire loads
Cw_ckn0 ckn0 vss {0.15f*wire_scale}
Cw_ck0 ck0 vss {0.15f*wire_scale}
Cw_ckb0 ckb0 vss {0.15f*wire_scale}
Cw_ckn1 ckn1 vss {0.15f*wire_scale}
Cw_ck1 ck1 vss {0.15f*wire_scale}
Cw_ckb1 ckb1 vss {0.15f*wire_scale}
Cw_ckn2 ckn2 vss {0.15f*wire_scale}
Cw_ck2 ck2 vss {0.15f*wire_scale}
Cw_ckb2 ckb2 vss {0.15f*wire_scale}
Cw_ckn3 ckn3 vss {0.15f*wire_scale}
Cw_ck3 ck3 vss {0.15f*wire_scale}
Cw_ckb3 ckb3 vss {0.15f*wire_scale}
Cw_ckn4 ckn4 vss {0.15f*wire_scale}
Cw_ck4 ck4 vss {0.15f*wire_scale}
Cw_ckb4 ckb4 vss {0.15f*wire_scale}
Cw_ckn5 ckn5 vss {0.15f*wire_scale}
Cw_ck5 ck5 vss {0.15f*wire_scale}
Cw_ckb5 ckb5 vss {0.15f*wire_scale}
Cw_ckn6 ckn6 vss {0.15f*wire_scale}
Cw_ck6 ck6 vss {0.15f*wire_scale}
Cw_ckb6 ckb6 vss {0.15f*wire_scale}
Cw_ckn7 ckn7 vss {0.15f*wire_scale}
Cw_ck7 ck7 vss {0.15f*wire_scale}
Cw_ckb7 ckb7 vss {0.15f*wire_scale}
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
