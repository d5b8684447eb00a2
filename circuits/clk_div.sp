* Clock dividers

* Static toggle flop, advances on the rising edge of c, cleared while rst is high
.subckt clk_div_toggle c cb rst q qb vdd vss

* master pass gate, open while c is low, loaded with the inverted output
* 2 fins: writes the master node within 20 ps at the 4 GHz input
Nmin qb cb m vss nmos_lvt l=20n nfin=2
* 2 fins: pairs the NMOS for full swing
Npmin qb c m vdd pmos_lvt l=20n nfin=2

* master loop
* 2 fins: drives the slave gate and the NOR
Nman mb m vss vss nmos_lvt l=20n nfin=2
* 2 fins: matches the NMOS
Npman mb m vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: NOR pull-downs, reset pulls the feedback node low
Nmxa mx mb vss vss nmos_lvt l=20n nfin=2
Nmxb mx rst vss vss nmos_lvt l=20n nfin=2
* 4 fins: two PMOS in series, twice the width to match the pull-down
Npmxa mxs rst vdd vdd pmos_lvt l=20n nfin=4
Npmxb mx mb mxs vdd pmos_lvt l=20n nfin=4
* 1 fin: feedback gate only holds the node while c is high
Nmfb mx c m vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS
Npmfb mx cb m vdd pmos_lvt l=20n nfin=1

* slave pass gate, open while c is high
* 2 fins: writes the slave node within 20 ps
Nsin mb c s vss nmos_lvt l=20n nfin=2
* 2 fins: pairs the NMOS
Npsin mb cb s vdd pmos_lvt l=20n nfin=2

* slave loop
* 2 fins: NOR pull-downs, reset clears the output
Nsqa q s vss vss nmos_lvt l=20n nfin=2
Nsqb q rst vss vss nmos_lvt l=20n nfin=2
* 4 fins: two PMOS in series, twice the width to match the pull-down
Npsqa qs rst vdd vdd pmos_lvt l=20n nfin=4
Npsqb q s qs vdd pmos_lvt l=20n nfin=4
* 2 fins: qb feeds the master gate, the feedback gate and the output buffer
Nsbn qb q vss vss nmos_lvt l=20n nfin=2
* 2 fins: matches the NMOS
Npsbn qb q vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: feedback gate only holds the node while c is low
Nsfb qb cb s vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS
Npsfb qb c s vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_m m vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_mx mx vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
.ends clk_div_toggle

* Static D flop with asynchronous clear, takes d on the rising edge of c, q low while clr is high
.subckt clk_div_sync_flop c cb d clr q qb vdd vss

* master pass gate, open while c is low
* 1 fin: only a flop's own wire and one inverter to write, a half period to do it
Nmin d cb m vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS
Npmin d c m vdd pmos_lvt l=20n nfin=1

* master loop
* 1 fin: drives the slave gate and the NOR only
Nman mb m vss vss nmos_lvt l=20n nfin=1
* 1 fin: matches the NMOS
Npman mb m vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: NOR pull-downs, clear pulls the feedback node low
Nmxa mx mb vss vss nmos_lvt l=20n nfin=1
Nmxb mx clr vss vss nmos_lvt l=20n nfin=1
* 2 fins: two PMOS in series, twice the width to match the pull-down
Npmxa mxs clr vdd vdd pmos_lvt l=20n nfin=2
Npmxb mx mb mxs vdd pmos_lvt l=20n nfin=2
* 1 fin: feedback gate holds the node while c is high
Nmfb mx c m vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS
Npmfb mx cb m vdd pmos_lvt l=20n nfin=1

* slave pass gate, open while c is high
* 1 fin: writes one NOR input and the feedback gate
Nsin mb c s vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS
Npsin mb cb s vdd pmos_lvt l=20n nfin=1

* slave loop
* 1 fin: NOR pull-downs, clear holds q low without a clock
Nsqa q s vss vss nmos_lvt l=20n nfin=1
Nsqb q clr vss vss nmos_lvt l=20n nfin=1
* 2 fins: two PMOS in series, twice the width to match the pull-down
Npsqa qs clr vdd vdd pmos_lvt l=20n nfin=2
Npsqb q s qs vdd pmos_lvt l=20n nfin=2
* 1 fin: qb feeds the feedback gate and one 2-fin inverter
Nsbn qb q vss vss nmos_lvt l=20n nfin=1
* 1 fin: matches the NMOS
Npsbn qb q vdd vdd pmos_lvt l=20n nfin=1
* 1 fin: feedback gate holds the node while c is low
Nsfb qb cb s vss nmos_lvt l=20n nfin=1
* 1 fin: pairs the NMOS
Npsfb qb c s vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_m m vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_mx mx vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
.ends clk_div_sync_flop

.subckt clk_div clk div_rst clk_2g clk_1g clk_1g_b clk_word vdd vss

* The first divider advances on the falling edge of clk (clk0 in the lane), so clk_2g moves
* half a 4 GHz period after the last retiming rank launches on the rising edge.
* Every divider leaves reset with its output low and first toggles on its clock edge
* after rst falls. rst must not fall in the 40 ps before a falling edge of clk, or the
* first clk_2g pulse can be short.

* input buffer
* The input stage is the only gate on clk, and clk_buf puts the same inverter on the other phases.
* 2 fins: fanout 4 into the toggle, the synchroniser and the second stage
Ncin clk_n clk vss vss nmos_lvt l=20n nfin=2
Npcin clk_n clk vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: true clock for the toggle and the synchroniser, fanout 3
Nctn clk_t clk_n vss vss nmos_lvt l=20n nfin=2
Npctn clk_t clk_n vdd vdd pmos_lvt l=20n nfin=2

* reset synchroniser
* div_rst comes from the reference domain at any instant. Two flops on the rising edge of clk
* release rst half a period before the falling edge that first moves a divider, and the second
* flop gives the first a whole period to settle when div_rst falls close to a clock edge.
* Assertion is asynchronous, because the dividers must also clear while the ring is stopped
* (dco_en low) and clk has no edge to clock a synchronous reset in.
Xsync1 clk_t clk_n vdd div_rst sync1 sync1_b vdd vss clk_div_sync_flop
Xsync2 clk_t clk_n sync1 div_rst sync2 sync2_b vdd vss clk_div_sync_flop
* 2 fins: predriver, fanout 3 into the reset driver
Nrstbn rst_b sync2_b vss vss nmos_lvt l=20n nfin=2
Nprstbn rst_b sync2_b vdd vdd pmos_lvt l=20n nfin=2
* 6 fins: three toggles load rst with 36 fins of gate
Nrstn rst rst_b vss vss nmos_lvt l=20n nfin=6
Nprstn rst rst_b vdd vdd pmos_lvt l=20n nfin=6

* 2 GHz
Xdiv2 clk_n clk_t rst half half_b vdd vss clk_div_toggle
* 3 fins: predriver, fanout about 3 into the output stage
Nh2n half_n half vss vss nmos_lvt l=20n nfin=3
Nph2n half_n half vdd vdd pmos_lvt l=20n nfin=3
* 10 fins: des12 stage 1 loads clk_2g with about 130 fins of gate
Nh2o clk_2g half_n vss vss nmos_lvt l=20n nfin=10
Nph2o clk_2g half_n vdd vdd pmos_lvt l=20n nfin=10
* 2 fins: local complement for the 1 GHz divider only
Nh2b clk_2g_n clk_2g vss vss nmos_lvt l=20n nfin=2
Nph2b clk_2g_n clk_2g vdd vdd pmos_lvt l=20n nfin=2

* 1 GHz, advances on the falling edge of clk_2g
Xdiv1 clk_2g_n clk_2g rst one one_b vdd vss clk_div_toggle
* 6 fins: predriver for each 32-fin output stage
Nq1n one_n one vss vss nmos_lvt l=20n nfin=6
Npq1n one_n one vdd vdd pmos_lvt l=20n nfin=6
Nq1bn one_bn one_b vss vss nmos_lvt l=20n nfin=6
Npq1bn one_bn one_b vdd vdd pmos_lvt l=20n nfin=6
* 32 fins: des12 stage 2 loads each phase with about 400 fins of gate
Nq1o clk_1g one_n vss vss nmos_lvt l=20n nfin=32
Npq1o clk_1g one_n vdd vdd pmos_lvt l=20n nfin=32
Nq1bo clk_1g_b one_bn vss vss nmos_lvt l=20n nfin=32
Npq1bo clk_1g_b one_bn vdd vdd pmos_lvt l=20n nfin=32

* 500 MHz word clock, advances on the rising edge of clk_1g
Xdivw clk_1g clk_1g_b rst word word_b vdd vss clk_div_toggle
* 2 fins: predriver
Nwn word_n word vss vss nmos_lvt l=20n nfin=2
Npwn word_n word vdd vdd pmos_lvt l=20n nfin=2
* 6 fins: drives the logic clock pin and its wire
Nwo clk_word word_n vss vss nmos_lvt l=20n nfin=6
Npwo clk_word word_n vdd vdd pmos_lvt l=20n nfin=6

* wire loads
Cw_clk_t clk_t vss {0.15f*wire_scale}
Cw_sync1 sync1 vss {0.15f*wire_scale}
Cw_sync1_b sync1_b vss {0.15f*wire_scale}
Cw_sync2 sync2 vss {0.15f*wire_scale}
Cw_sync2_b sync2_b vss {0.15f*wire_scale}
Cw_rst_b rst_b vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_clk_n clk_n vss {0.15f*wire_scale}
Cw_half half vss {0.15f*wire_scale}
Cw_half_b half_b vss {0.15f*wire_scale}
Cw_half_n half_n vss {0.15f*wire_scale}
Cw_clk_2g_n clk_2g_n vss {0.15f*wire_scale}
Cw_one one vss {0.15f*wire_scale}
Cw_one_b one_b vss {0.15f*wire_scale}
Cw_one_n one_n vss {0.15f*wire_scale}
Cw_one_bn one_bn vss {0.15f*wire_scale}
Cw_word word vss {0.15f*wire_scale}
Cw_word_b word_b vss {0.15f*wire_scale}
Cw_word_n word_n vss {0.15f*wire_scale}
.ends clk_div
