* First 1:2 stage, 4 GHz to 2 GHz

* Static latch, transparent while en is high, q follows d
.subckt des12_4g_latch d q en enb vdd vss

* input pass gate
* 1 fin: a 250 ps word leaves over 100 ps to settle the node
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
.ends des12_4g_latch

.subckt des12_4g din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13
+ din14 din15 din16 din17 din18 din19 clk_2g dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20
+ dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31 dout32 dout33
+ dout34 dout35 dout36 dout37 dout38 dout39 vdd vss

* clock complement
* 8 fins: 60 latches load clk_2g_b with 120 fins, edge near 15 ps
Nckn clk_2g_b clk_2g vss vss nmos_lvt l=20n nfin=8
Nckp clk_2g_b clk_2g vdd vdd pmos_lvt l=20n nfin=8

* Word A is caught on the rising edge and held for a whole period by a flop.
* Word B is caught on the falling edge by one latch, which is transparent during the
* high phase. The next stage samples both near the falling edge of clk_2g, where
* B has held since the rising edge plus one 4 GHz launch.

* early word, rising-edge flop
Xam0 din0 am0 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas0 am0 dout0 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam1 din1 am1 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas1 am1 dout1 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam2 din2 am2 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas2 am2 dout2 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam3 din3 am3 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas3 am3 dout3 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam4 din4 am4 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas4 am4 dout4 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam5 din5 am5 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas5 am5 dout5 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam6 din6 am6 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas6 am6 dout6 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam7 din7 am7 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas7 am7 dout7 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam8 din8 am8 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas8 am8 dout8 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam9 din9 am9 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas9 am9 dout9 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam10 din10 am10 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas10 am10 dout10 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam11 din11 am11 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas11 am11 dout11 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam12 din12 am12 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas12 am12 dout12 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam13 din13 am13 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas13 am13 dout13 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam14 din14 am14 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas14 am14 dout14 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam15 din15 am15 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas15 am15 dout15 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam16 din16 am16 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas16 am16 dout16 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam17 din17 am17 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas17 am17 dout17 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam18 din18 am18 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas18 am18 dout18 clk_2g clk_2g_b vdd vss des12_4g_latch
Xam19 din19 am19 clk_2g_b clk_2g vdd vss des12_4g_latch
Xas19 am19 dout19 clk_2g clk_2g_b vdd vss des12_4g_latch

* late word, high-phase latch
Xb0 din0 dout20 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb1 din1 dout21 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb2 din2 dout22 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb3 din3 dout23 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb4 din4 dout24 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb5 din5 dout25 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb6 din6 dout26 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb7 din7 dout27 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb8 din8 dout28 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb9 din9 dout29 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb10 din10 dout30 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb11 din11 dout31 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb12 din12 dout32 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb13 din13 dout33 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb14 din14 dout34 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb15 din15 dout35 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb16 din16 dout36 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb17 din17 dout37 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb18 din18 dout38 clk_2g clk_2g_b vdd vss des12_4g_latch
Xb19 din19 dout39 clk_2g clk_2g_b vdd vss des12_4g_latch

* wire loads
Cw_clk_2g_b clk_2g_b vss {0.15f*wire_scale}
Cw_am0 am0 vss {0.15f*wire_scale}
Cw_am1 am1 vss {0.15f*wire_scale}
Cw_am2 am2 vss {0.15f*wire_scale}
Cw_am3 am3 vss {0.15f*wire_scale}
Cw_am4 am4 vss {0.15f*wire_scale}
Cw_am5 am5 vss {0.15f*wire_scale}
Cw_am6 am6 vss {0.15f*wire_scale}
Cw_am7 am7 vss {0.15f*wire_scale}
Cw_am8 am8 vss {0.15f*wire_scale}
Cw_am9 am9 vss {0.15f*wire_scale}
Cw_am10 am10 vss {0.15f*wire_scale}
Cw_am11 am11 vss {0.15f*wire_scale}
Cw_am12 am12 vss {0.15f*wire_scale}
Cw_am13 am13 vss {0.15f*wire_scale}
Cw_am14 am14 vss {0.15f*wire_scale}
Cw_am15 am15 vss {0.15f*wire_scale}
Cw_am16 am16 vss {0.15f*wire_scale}
Cw_am17 am17 vss {0.15f*wire_scale}
Cw_am18 am18 vss {0.15f*wire_scale}
Cw_am19 am19 vss {0.15f*wire_scale}
.ends des12_4g
