* StrongARM slicer with offset trim

.subckt slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

* clocked tail and input pair
* 10 fins: the tail turns on early in the clock edge, which holds the aperture under 5 ps at ss
Ntail tail clk vss vss nmos_lvt l=20n nfin=10
* 4 fins: a light tap load. With the trim pair and cross devices the slicer's own offset
* is 21.6 mV sigma at tt, against a trim range of about +-150 mV.
Ninp xp inp tail vss nmos_lvt l=20n nfin=4
Ninn xn inn tail vss nmos_lvt l=20n nfin=4

* trim pair
* 4 fins: 0.85 of the input pair's gain, so a 3.0 mV gate step of the 7-bit ladders moves the
* threshold 2.4 mV and the codes reach +-152 mV at tt, where 2 fins reached only +-80 mV
Ntrimn xn tga tail vss nmos_lvt l=20n nfin=4
Ntrimp xp tgb tail vss nmos_lvt l=20n nfin=4

* regenerative pairs
* 4 fins: cross NMOS passes the pair current without a large drop
Nlatp om op xp vss nmos_lvt l=20n nfin=4
Nlatn op om xn vss nmos_lvt l=20n nfin=4
* 3 fins: cross PMOS holds the high output against the discharging side
Nplatp om op vdd vdd pmos_lvt l=20n nfin=3
Nplatn op om vdd vdd pmos_lvt l=20n nfin=3

* precharge
* 2 fins: outputs back at vdd well inside the 125 ps reset phase
Nppreom om clk vdd vdd pmos_lvt l=20n nfin=2
Nppreop op clk vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: internal nodes reset, so no decision carries over
Npprexp xp clk vdd vdd pmos_lvt l=20n nfin=1
Npprexn xn clk vdd vdd pmos_lvt l=20n nfin=1

* SR latch on the precharged outputs
* The latch outputs gate the upper NMOS of each NAND. With om and op on the lower
* NMOS their load no longer depends on the held state, which removes a 17 mV hysteresis.
* 2 fins: each NAND drives the other plus one retimer input
Nsq1 q qb sq vss nmos_lvt l=20n nfin=2
Nsq2 sq om vss vss nmos_lvt l=20n nfin=2
Npsq1 q om vdd vdd pmos_lvt l=20n nfin=2
Npsq2 q qb vdd vdd pmos_lvt l=20n nfin=2
Nsqb1 qb q sqb vss nmos_lvt l=20n nfin=2
Nsqb2 sqb op vss vss nmos_lvt l=20n nfin=2
Npsqb1 qb op vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: the weaker qb keeper tilts the clock-low operating point toward q = 1.
* The solver can still return the balanced point at some corners. The first
* evaluation then sets q and qb fully, because one NAND input is driven low.
Npsqb2 qb q vdd vdd pmos_lvt l=20n nfin=1

* invert trim bits
* 1 fin: static, drives only the resistor ladders
Ninv0 trimb0 trim0 vss vss nmos_lvt l=20n nfin=1
Npinv0 trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=1
Ninv1 trimb1 trim1 vss vss nmos_lvt l=20n nfin=1
Npinv1 trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=1
Ninv2 trimb2 trim2 vss vss nmos_lvt l=20n nfin=1
Npinv2 trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=1
Ninv3 trimb3 trim3 vss vss nmos_lvt l=20n nfin=1
Npinv3 trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=1
Ninv4 trimb4 trim4 vss vss nmos_lvt l=20n nfin=1
Npinv4 trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=1
Ninv5 trimb5 trim5 vss vss nmos_lvt l=20n nfin=1
Npinv5 trimb5 trim5 vdd vdd pmos_lvt l=20n nfin=1
Ninv6 trimb6 trim6 vss vss nmos_lvt l=20n nfin=1
Npinv6 trimb6 trim6 vdd vdd pmos_lvt l=20n nfin=1

* R-2R ladders for the trim pair gates
* Ladder a takes the code in offset binary and ladder b its complement, so the
* pair sees (2c+1) steps around a fixed common mode and stays linear.
* 480k and 240k: under 2 uA from the bits, and with the attenuator below the gates
* settle with a 1.3 ns time constant, inside the 6 words the search waits after a step.
Ra0 vss la0 {480k*rscale}
Ra1 trim0 la0 {480k*rscale}
Ra2 la0 la1 {240k*rscale}
Ra3 trim1 la1 {480k*rscale}
Ra4 la1 la2 {240k*rscale}
Ra5 trim2 la2 {480k*rscale}
Ra6 la2 la3 {240k*rscale}
Ra7 trim3 la3 {480k*rscale}
Ra8 la3 la4 {240k*rscale}
Ra9 trim4 la4 {480k*rscale}
Ra10 la4 la5 {240k*rscale}
Ra11 trim5 la5 {480k*rscale}
Ra12 la5 la6 {240k*rscale}
Ra13 trimb6 la6 {480k*rscale}
Rb0 vss lb0 {480k*rscale}
Rb1 trimb0 lb0 {480k*rscale}
Rb2 lb0 lb1 {240k*rscale}
Rb3 trimb1 lb1 {480k*rscale}
Rb4 lb1 lb2 {240k*rscale}
Rb5 trimb2 lb2 {480k*rscale}
Rb6 lb2 lb3 {240k*rscale}
Rb7 trimb3 lb3 {480k*rscale}
Rb8 lb3 lb4 {240k*rscale}
Rb9 trimb4 lb4 {480k*rscale}
Rb10 lb4 lb5 {240k*rscale}
Rb11 trimb5 lb5 {480k*rscale}
Rb12 lb5 lb6 {240k*rscale}
Rb13 trim6 lb6 {480k*rscale}

* attenuate and centre on the input common mode
* The gates take 72% of their bias from the inputs through 1.54 Mohm pairs, so the
* trim pair follows the input common mode instead of vdd. Each input gives up
* about 50 nA, equal on both sides.
Rsa la6 tga {1.76meg*rscale}
Rpa inp tga {1.54meg*rscale}
Rna inn tga {1.54meg*rscale}
Rsb lb6 tgb {1.76meg*rscale}
Rpb inp tgb {1.54meg*rscale}
Rnb inn tgb {1.54meg*rscale}

* hold the trim gates against clock kickback
Cta tga vss {2f*cscale}
Ctb tgb vss {2f*cscale}

* wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_om om vss {0.15f*wire_scale}
Cw_op op vss {0.15f*wire_scale}
Cw_sq sq vss {0.15f*wire_scale}
Cw_sqb sqb vss {0.15f*wire_scale}
Cw_tga tga vss {0.15f*wire_scale}
Cw_tgb tgb vss {0.15f*wire_scale}
Cw_la0 la0 vss {0.15f*wire_scale}
Cw_la1 la1 vss {0.15f*wire_scale}
Cw_la2 la2 vss {0.15f*wire_scale}
Cw_la3 la3 vss {0.15f*wire_scale}
Cw_la4 la4 vss {0.15f*wire_scale}
Cw_la5 la5 vss {0.15f*wire_scale}
Cw_la6 la6 vss {0.15f*wire_scale}
Cw_lb0 lb0 vss {0.15f*wire_scale}
Cw_lb1 lb1 vss {0.15f*wire_scale}
Cw_lb2 lb2 vss {0.15f*wire_scale}
Cw_lb3 lb3 vss {0.15f*wire_scale}
Cw_lb4 lb4 vss {0.15f*wire_scale}
Cw_lb5 lb5 vss {0.15f*wire_scale}
Cw_lb6 lb6 vss {0.15f*wire_scale}
Cw_trimb0 trimb0 vss {0.15f*wire_scale}
Cw_trimb1 trimb1 vss {0.15f*wire_scale}
Cw_trimb2 trimb2 vss {0.15f*wire_scale}
Cw_trimb3 trimb3 vss {0.15f*wire_scale}
Cw_trimb4 trimb4 vss {0.15f*wire_scale}
Cw_trimb5 trimb5 vss {0.15f*wire_scale}
Cw_trimb6 trimb6 vss {0.15f*wire_scale}

.ends slicer
