* Clock buffers

* Level-restoring buffer, inverting from ph to clk
.subckt clk_buf_cell ph x x_pair clk vdd vss
Nin_n x ph vss vss nmos_lvt l=20n nfin=6 $ twice the pull-up, because the ring high level is below vdd
Nin_p x ph vdd vdd pmos_lvt l=20n nfin=3 $ half the pull-down, trip point under the lowest ring high level
Nkeep_n x x_pair vss vss nmos_lvt l=20n nfin=2 $ cross-coupled with the opposite phase, squares the duty
Nkeep_p x x_pair vdd vdd pmos_lvt l=20n nfin=2 $ as the pull-down, so the pair stays symmetric
Nmid_n y x vss vss nmos_lvt l=20n nfin=2 $ fan-out of three to the driver
Nmid_p y x vdd vdd pmos_lvt l=20n nfin=2 $ fan-out of three to the driver
Ndrv_n clk y vss vss nmos_lvt l=20n nfin=6 $ 46/30 fins of slicer, retimer and divider gates, 9 to 13 ps edges at tt
Ndrv_p clk y vdd vdd pmos_lvt l=20n nfin=6 $ 46/30 fins of slicer, retimer and divider gates, 9 to 13 ps edges at tt
Cw_y y vss {0.15f*wire_scale}
.ends

.subckt clk_buf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 vdd vss

* Buffer from the opposite phase, three inversions in all
Xcell0 ph4 x0 x4 clk0 vdd vss clk_buf_cell
Xcell1 ph5 x1 x5 clk1 vdd vss clk_buf_cell
Xcell2 ph6 x2 x6 clk2 vdd vss clk_buf_cell
Xcell3 ph7 x3 x7 clk3 vdd vss clk_buf_cell
Xcell4 ph0 x4 x0 clk4 vdd vss clk_buf_cell
Xcell5 ph1 x5 x1 clk5 vdd vss clk_buf_cell
Xcell6 ph2 x6 x2 clk6 vdd vss clk_buf_cell
Xcell7 ph3 x7 x3 clk7 vdd vss clk_buf_cell

* Balance odd loads
* The odd clocks drive one slicer where the even clocks drive four, and every clock carries one retimer
* input stage and one divider input or its match. The balance load stands for the clock pins of three
* slicers (30/18 fins) and tracks them over the corners. Each load is an idle inverter, because a MOS
* capacitor with drain, source and body on one rail left the operating point singular at ss_cold.
Nbal_n1 dmy1 clk1 vss vss nmos_lvt l=20n nfin=20 $ 20 fin pairs, set in the lane clock deck
Nbal_p1 dmy1 clk1 vdd vdd pmos_lvt l=20n nfin=20 $ as the NMOS
Nbal_n3 dmy3 clk3 vss vss nmos_lvt l=20n nfin=20 $ 20 fin pairs, set in the lane clock deck
Nbal_p3 dmy3 clk3 vdd vdd pmos_lvt l=20n nfin=20 $ as the NMOS
Nbal_n5 dmy5 clk5 vss vss nmos_lvt l=20n nfin=20 $ 20 fin pairs, set in the lane clock deck
Nbal_p5 dmy5 clk5 vdd vdd pmos_lvt l=20n nfin=20 $ as the NMOS
Nbal_n7 dmy7 clk7 vss vss nmos_lvt l=20n nfin=20 $ 20 fin pairs, set in the lane clock deck
Nbal_p7 dmy7 clk7 vdd vdd pmos_lvt l=20n nfin=20 $ as the NMOS

* Match the divider input
* clk0 also drives the 2-fin input inverter of clk_div, so every other phase carries the same inverter idle.
Ndiv_n1 dvm1 clk1 vss vss nmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_p1 dvm1 clk1 vdd vdd pmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_n2 dvm2 clk2 vss vss nmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_p2 dvm2 clk2 vdd vdd pmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_n3 dvm3 clk3 vss vss nmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_p3 dvm3 clk3 vdd vdd pmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_n4 dvm4 clk4 vss vss nmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_p4 dvm4 clk4 vdd vdd pmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_n5 dvm5 clk5 vss vss nmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_p5 dvm5 clk5 vdd vdd pmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_n6 dvm6 clk6 vss vss nmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_p6 dvm6 clk6 vdd vdd pmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_n7 dvm7 clk7 vss vss nmos_lvt l=20n nfin=2 $ as the clk_div input stage
Ndiv_p7 dvm7 clk7 vdd vdd pmos_lvt l=20n nfin=2 $ as the clk_div input stage

* Wire loads
Cw_dmy1 dmy1 vss {0.15f*wire_scale}
Cw_dmy3 dmy3 vss {0.15f*wire_scale}
Cw_dmy5 dmy5 vss {0.15f*wire_scale}
Cw_dmy7 dmy7 vss {0.15f*wire_scale}
Cw_dvm1 dvm1 vss {0.15f*wire_scale}
Cw_dvm2 dvm2 vss {0.15f*wire_scale}
Cw_dvm3 dvm3 vss {0.15f*wire_scale}
Cw_dvm4 dvm4 vss {0.15f*wire_scale}
Cw_dvm5 dvm5 vss {0.15f*wire_scale}
Cw_dvm6 dvm6 vss {0.15f*wire_scale}
Cw_dvm7 dvm7 vss {0.15f*wire_scale}
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_x4 x4 vss {0.15f*wire_scale}
Cw_x5 x5 vss {0.15f*wire_scale}
Cw_x6 x6 vss {0.15f*wire_scale}
Cw_x7 x7 vss {0.15f*wire_scale}
.ends
