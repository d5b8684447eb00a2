* Second 1:2 stage, 2 GHz to 1 GHz, one half word

* Static latch, transparent while en is high, q follows d
.subckt des12_2g_latch d q en enb vdd vss

* input pass gate
* 1 fin: at 1 GHz a minimum gate writes the node in a few ps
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
.ends des12_2g_latch

.subckt des12_2g din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13
+ din14 din15 din16 din17 din18 din19 clk_1g clk_1g_b dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19
+ dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31 dout32
+ dout33 dout34 dout35 dout36 dout37 dout38 dout39 vdd vss

* The stage is used twice, for the early and the late 20 bits of clk_2g data, because
* ngspice 45 replaces a node named like a parameter (vdd) when it comes after the
* 100th node of an instance line.
* Both words leave on the falling edge of clk_1g, so dout is steady around
* the rising edge, where clk_word moves.

* early word, caught on the rising edge and moved to the falling edge
Xam0 din0 am0 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas0 am0 as0 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao0 as0 dout0 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam1 din1 am1 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas1 am1 as1 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao1 as1 dout1 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam2 din2 am2 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas2 am2 as2 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao2 as2 dout2 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam3 din3 am3 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas3 am3 as3 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao3 as3 dout3 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam4 din4 am4 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas4 am4 as4 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao4 as4 dout4 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam5 din5 am5 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas5 am5 as5 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao5 as5 dout5 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam6 din6 am6 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas6 am6 as6 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao6 as6 dout6 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam7 din7 am7 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas7 am7 as7 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao7 as7 dout7 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam8 din8 am8 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas8 am8 as8 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao8 as8 dout8 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam9 din9 am9 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas9 am9 as9 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao9 as9 dout9 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam10 din10 am10 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas10 am10 as10 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao10 as10 dout10 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam11 din11 am11 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas11 am11 as11 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao11 as11 dout11 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam12 din12 am12 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas12 am12 as12 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao12 as12 dout12 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam13 din13 am13 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas13 am13 as13 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao13 as13 dout13 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam14 din14 am14 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas14 am14 as14 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao14 as14 dout14 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam15 din15 am15 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas15 am15 as15 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao15 as15 dout15 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam16 din16 am16 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas16 am16 as16 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao16 as16 dout16 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam17 din17 am17 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas17 am17 as17 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao17 as17 dout17 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam18 din18 am18 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas18 am18 as18 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao18 as18 dout18 clk_1g_b clk_1g vdd vss des12_2g_latch
Xam19 din19 am19 clk_1g_b clk_1g vdd vss des12_2g_latch
Xas19 am19 as19 clk_1g clk_1g_b vdd vss des12_2g_latch
Xao19 as19 dout19 clk_1g_b clk_1g vdd vss des12_2g_latch

* late word, falling-edge flop
Xbm0 din0 bm0 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo0 bm0 dout20 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm1 din1 bm1 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo1 bm1 dout21 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm2 din2 bm2 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo2 bm2 dout22 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm3 din3 bm3 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo3 bm3 dout23 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm4 din4 bm4 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo4 bm4 dout24 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm5 din5 bm5 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo5 bm5 dout25 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm6 din6 bm6 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo6 bm6 dout26 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm7 din7 bm7 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo7 bm7 dout27 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm8 din8 bm8 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo8 bm8 dout28 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm9 din9 bm9 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo9 bm9 dout29 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm10 din10 bm10 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo10 bm10 dout30 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm11 din11 bm11 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo11 bm11 dout31 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm12 din12 bm12 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo12 bm12 dout32 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm13 din13 bm13 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo13 bm13 dout33 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm14 din14 bm14 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo14 bm14 dout34 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm15 din15 bm15 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo15 bm15 dout35 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm16 din16 bm16 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo16 bm16 dout36 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm17 din17 bm17 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo17 bm17 dout37 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm18 din18 bm18 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo18 bm18 dout38 clk_1g_b clk_1g vdd vss des12_2g_latch
Xbm19 din19 bm19 clk_1g clk_1g_b vdd vss des12_2g_latch
Xbo19 bm19 dout39 clk_1g_b clk_1g vdd vss des12_2g_latch

* wire loads
Cw_am0 am0 vss {0.15f*wire_scale}
Cw_as0 as0 vss {0.15f*wire_scale}
Cw_bm0 bm0 vss {0.15f*wire_scale}
Cw_am1 am1 vss {0.15f*wire_scale}
Cw_as1 as1 vss {0.15f*wire_scale}
Cw_bm1 bm1 vss {0.15f*wire_scale}
Cw_am2 am2 vss {0.15f*wire_scale}
Cw_as2 as2 vss {0.15f*wire_scale}
Cw_bm2 bm2 vss {0.15f*wire_scale}
Cw_am3 am3 vss {0.15f*wire_scale}
Cw_as3 as3 vss {0.15f*wire_scale}
Cw_bm3 bm3 vss {0.15f*wire_scale}
Cw_am4 am4 vss {0.15f*wire_scale}
Cw_as4 as4 vss {0.15f*wire_scale}
Cw_bm4 bm4 vss {0.15f*wire_scale}
Cw_am5 am5 vss {0.15f*wire_scale}
Cw_as5 as5 vss {0.15f*wire_scale}
Cw_bm5 bm5 vss {0.15f*wire_scale}
Cw_am6 am6 vss {0.15f*wire_scale}
Cw_as6 as6 vss {0.15f*wire_scale}
Cw_bm6 bm6 vss {0.15f*wire_scale}
Cw_am7 am7 vss {0.15f*wire_scale}
Cw_as7 as7 vss {0.15f*wire_scale}
Cw_bm7 bm7 vss {0.15f*wire_scale}
Cw_am8 am8 vss {0.15f*wire_scale}
Cw_as8 as8 vss {0.15f*wire_scale}
Cw_bm8 bm8 vss {0.15f*wire_scale}
Cw_am9 am9 vss {0.15f*wire_scale}
Cw_as9 as9 vss {0.15f*wire_scale}
Cw_bm9 bm9 vss {0.15f*wire_scale}
Cw_am10 am10 vss {0.15f*wire_scale}
Cw_as10 as10 vss {0.15f*wire_scale}
Cw_bm10 bm10 vss {0.15f*wire_scale}
Cw_am11 am11 vss {0.15f*wire_scale}
Cw_as11 as11 vss {0.15f*wire_scale}
Cw_bm11 bm11 vss {0.15f*wire_scale}
Cw_am12 am12 vss {0.15f*wire_scale}
Cw_as12 as12 vss {0.15f*wire_scale}
Cw_bm12 bm12 vss {0.15f*wire_scale}
Cw_am13 am13 vss {0.15f*wire_scale}
Cw_as13 as13 vss {0.15f*wire_scale}
Cw_bm13 bm13 vss {0.15f*wire_scale}
Cw_am14 am14 vss {0.15f*wire_scale}
Cw_as14 as14 vss {0.15f*wire_scale}
Cw_bm14 bm14 vss {0.15f*wire_scale}
Cw_am15 am15 vss {0.15f*wire_scale}
Cw_as15 as15 vss {0.15f*wire_scale}
Cw_bm15 bm15 vss {0.15f*wire_scale}
Cw_am16 am16 vss {0.15f*wire_scale}
Cw_as16 as16 vss {0.15f*wire_scale}
Cw_bm16 bm16 vss {0.15f*wire_scale}
Cw_am17 am17 vss {0.15f*wire_scale}
Cw_as17 as17 vss {0.15f*wire_scale}
Cw_bm17 bm17 vss {0.15f*wire_scale}
Cw_am18 am18 vss {0.15f*wire_scale}
Cw_as18 as18 vss {0.15f*wire_scale}
Cw_bm18 bm18 vss {0.15f*wire_scale}
Cw_am19 am19 vss {0.15f*wire_scale}
Cw_as19 as19 vss {0.15f*wire_scale}
Cw_bm19 bm19 vss {0.15f*wire_scale}
.ends des12_2g
