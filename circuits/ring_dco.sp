* Ring DCO

* Ring stage with cross-coupled latch
* Every stage has the series pair that gates the first one, so all eight edges see the same delay.
.subckt ring_dco_stage ip in op on gate_p gate_n vrp vdd vss
Ngate_p vp gate_p vrp vdd pmos_lvt l=20n nfin=24 $ 3x the inverter so the series drop costs little delay
Ngate_n vn gate_n vss vss nmos_lvt l=20n nfin=24 $ 3x the inverter so the series drop costs little delay
Nmain_p op ip vn vss nmos_lvt l=20n nfin=8 $ 8 fins: edge rate set by the header current, not by the pull-down
Npmain_p op ip vp vdd pmos_lvt l=20n nfin=8 $ 8 fins: matches the pull-down so the edges stay symmetric
Nmain_n on in vn vss nmos_lvt l=20n nfin=8 $ same as the true side
Npmain_n on in vp vdd pmos_lvt l=20n nfin=8 $ same as the true side
Nlatch_p op on vss vss nmos_lvt l=20n nfin=4 $ half the main drive: breaks the even-loop latch state without stalling the ring
Nplatch_p op on vrp vdd pmos_lvt l=20n nfin=4 $ half the main drive
Nlatch_n on op vss vss nmos_lvt l=20n nfin=4 $ half the main drive
Nplatch_n on op vrp vdd pmos_lvt l=20n nfin=4 $ half the main drive
Cw_vp vp vss {0.15f*wire_scale}
Cw_vn vn vss {0.15f*wire_scale}
.ends

* Control inverter
.subckt ring_dco_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ static control, minimum size
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum size
.ends

* Skewed inverter for the large DAC switches
.subckt ring_dco_drv a y vdd vss down=2 up=2
Nn y a vss vss nmos_lvt l=20n nfin={down} $ set per instance from the edge that must come late
Np y a vdd vdd pmos_lvt l=20n nfin={up} $ set per instance from the edge that must come late
.ends

* Control NAND
.subckt ring_dco_nand a b y vdd vss
Nn_a y a mid vss nmos_lvt l=20n nfin=2 $ static control, minimum size
Nn_b mid b vss vss nmos_lvt l=20n nfin=2 $ static control, minimum size
Np_a y a vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum size
Np_b y b vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum size
Cw_mid mid vss {0.15f*wire_scale}
.ends

.subckt ring_dco en band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 prop_up prop_dn prop_big ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* Invert controls
Xinv_en en en_n vdd vss ring_dco_inv
Xinv_b0 band0 band0_n vdd vss ring_dco_inv
Xinv_b3 band3 band3_n vdd vss ring_dco_inv
Xinv_up prop_up prop_up_n vdd vss ring_dco_inv
Xinv_dn prop_dn prop_dn_n vdd vss ring_dco_inv
Xnand_up prop_up prop_big up_big_n vdd vss ring_dco_nand
Xinv_up_big up_big_n up_big vdd vss ring_dco_inv
Xnand_dn prop_dn prop_big dn_big_n vdd vss ring_dco_nand
Xinv_dn_big dn_big_n dn_big vdd vss ring_dco_inv
Xinv_f0 fine0 fine0_n vdd vss ring_dco_inv
Xinv_f1 fine1 fine1_n vdd vss ring_dco_inv
Xinv_f2 fine2 fine2_n vdd vss ring_dco_inv
Xinv_f3 fine3 fine3_n vdd vss ring_dco_inv
Xinv_f4 fine4 fine4_n vdd vss ring_dco_inv

* Drivers of the large fine switches
* A rising bit must open its idle switch while the falling bits open their nsum switches, and close its
* nsum switch later, so its drain holds the current meanwhile and a carry hands over without a gap or an
* overlap. The first inverter has a weak pull-down and the second a weak pull-up for that. Bits 0 to 4
* switch at most 16 LSB and are driven directly.
Xinv_f5 fine5 fine5_n vdd vss ring_dco_drv down=1 up=2
Xbuf_f5 fine5_n fine5_p vdd vss ring_dco_drv down=2 up=1
Xinv_f6 fine6 fine6_n vdd vss ring_dco_drv down=1 up=2
Xbuf_f6 fine6_n fine6_p vdd vss ring_dco_drv down=2 up=1
Xinv_f7 fine7 fine7_n vdd vss ring_dco_drv down=1 up=2
Xbuf_f7 fine7_n fine7_p vdd vss ring_dco_drv down=2 up=1
Xinv_f8 fine8 fine8_n vdd vss ring_dco_drv down=1 up=2
Xbuf_f8 fine8_n fine8_p vdd vss ring_dco_drv down=2 up=1
Xinv_f9 fine9 fine9_n vdd vss ring_dco_drv down=1 up=4
Xbuf_f9 fine9_n fine9_p vdd vss ring_dco_drv down=4 up=2
* Bits 10 to 12 keep bit 9's fins of load per fin of drive, so their edges line up with bit 9's
Xinv_f10 fine10 fine10_n vdd vss ring_dco_drv down=2 up=8
Xbuf_f10 fine10_n fine10_p vdd vss ring_dco_drv down=8 up=4
Xinv_f11 fine11 fine11_n vdd vss ring_dco_drv down=4 up=16
Xbuf_f11 fine11_n fine11_p vdd vss ring_dco_drv down=16 up=8
Xinv_f12 fine12 fine12_n vdd vss ring_dco_drv down=8 up=32
Xbuf_f12 fine12_n fine12_p vdd vss ring_dco_drv down=32 up=16

* Bias input and references
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=8 $ 2.5 uA per fin at 20 uA, 0.3 V port voltage
Nfine_ref pfine ibias vss vss nmos_lvt l=20n nfin=8 $ 20 uA into the fine reference, scaled with the pfine gate load to hold its pole
Npfine_ref pfine pfine vdd vdd pmos_lvt l=20n nfin=512 $ 39 nA per fin, one fin is the DAC LSB
Nbase_ref pbase ibias vss vss nmos_lvt l=20n nfin=8 $ 20 uA into the base reference
Npbase_ref pbase pbase vdd vdd pmos_lvt l=20n nfin=4 $ 5 uA per fin
Npbase nsum pbase vdd vdd pmos_lvt l=20n nfin=36 $ 180 uA base, 4608 LSB, so a band spans 4608 to 12799 LSB (2.78:1) and holds the drift over supply and temperature at the fast corner with R and C high

* Replica of nsum for the idle segments
* An idle segment dumps its current here instead of floating to vdd, so its drain already sits near nsum
* when its bit turns on and no charge is dumped into the band mirrors.
Nrep nrep nrep vss vss nmos_lvt l=20n nfin=84 $ nsum's density at fine 3100, counting each DAC fin at 1.3x the reference fin because its drain sits higher
Nprep nrep pbase vdd vdd pmos_lvt l=20n nfin=26 $ 130 uA keeps nrep biased at full scale, where no segment is idle

* Fine DAC, one fin per LSB
Npfine0 fd0 pfine vdd vdd pmos_lvt l=20n nfin=1 $ binary weight
Npfine1 fd1 pfine vdd vdd pmos_lvt l=20n nfin=2 $ binary weight
Npfine2 fd2 pfine vdd vdd pmos_lvt l=20n nfin=4 $ binary weight
Npfine3 fd3 pfine vdd vdd pmos_lvt l=20n nfin=8 $ binary weight
Npfine4 fd4 pfine vdd vdd pmos_lvt l=20n nfin=16 $ binary weight
Npfine5 fd5 pfine vdd vdd pmos_lvt l=20n nfin=32 $ binary weight
Npfine6 fd6 pfine vdd vdd pmos_lvt l=20n nfin=64 $ binary weight
Npfine7 fd7 pfine vdd vdd pmos_lvt l=20n nfin=128 $ binary weight
Npfine8 fd8 pfine vdd vdd pmos_lvt l=20n nfin=256 $ binary weight
Npfine9 fd9 pfine vdd vdd pmos_lvt l=20n nfin=512 $ binary weight
Npfine10 fd10 pfine vdd vdd pmos_lvt l=20n nfin=1024 $ binary weight
Npfine11 fd11 pfine vdd vdd pmos_lvt l=20n nfin=2048 $ binary weight
Npfine12 fd12 pfine vdd vdd pmos_lvt l=20n nfin=4096 $ binary weight
Nsw_fine0 nsum fine0 fd0 vss nmos_lvt l=20n nfin=1 $ the smallest switch
Ndump_fine0 nrep fine0_n fd0 vss nmos_lvt l=20n nfin=1 $ as its nsum switch, so the drain sees the same drop
Nsw_fine1 nsum fine1 fd1 vss nmos_lvt l=20n nfin=1 $ the smallest switch
Ndump_fine1 nrep fine1_n fd1 vss nmos_lvt l=20n nfin=1 $ as its nsum switch, so the drain sees the same drop
Nsw_fine2 nsum fine2 fd2 vss nmos_lvt l=20n nfin=1 $ the smallest switch
Ndump_fine2 nrep fine2_n fd2 vss nmos_lvt l=20n nfin=1 $ as its nsum switch, so the drain sees the same drop
Nsw_fine3 nsum fine3 fd3 vss nmos_lvt l=20n nfin=1 $ the smallest switch
Ndump_fine3 nrep fine3_n fd3 vss nmos_lvt l=20n nfin=1 $ as its nsum switch, so the drain sees the same drop
Nsw_fine4 nsum fine4 fd4 vss nmos_lvt l=20n nfin=1 $ the smallest switch
Ndump_fine4 nrep fine4_n fd4 vss nmos_lvt l=20n nfin=1 $ as its nsum switch, so the drain sees the same drop
Nsw_fine5 nsum fine5_p fd5 vss nmos_lvt l=20n nfin=2 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine5 nrep fine5_n fd5 vss nmos_lvt l=20n nfin=2 $ as its nsum switch, so the drain sees the same drop
Nsw_fine6 nsum fine6_p fd6 vss nmos_lvt l=20n nfin=4 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine6 nrep fine6_n fd6 vss nmos_lvt l=20n nfin=4 $ as its nsum switch, so the drain sees the same drop
Nsw_fine7 nsum fine7_p fd7 vss nmos_lvt l=20n nfin=8 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine7 nrep fine7_n fd7 vss nmos_lvt l=20n nfin=8 $ as its nsum switch, so the drain sees the same drop
Nsw_fine8 nsum fine8_p fd8 vss nmos_lvt l=20n nfin=16 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine8 nrep fine8_n fd8 vss nmos_lvt l=20n nfin=16 $ as its nsum switch, so the drain sees the same drop
Nsw_fine9 nsum fine9_p fd9 vss nmos_lvt l=20n nfin=32 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine9 nrep fine9_n fd9 vss nmos_lvt l=20n nfin=32 $ as its nsum switch, so the drain sees the same drop
Nsw_fine10 nsum fine10_p fd10 vss nmos_lvt l=20n nfin=64 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine10 nrep fine10_n fd10 vss nmos_lvt l=20n nfin=64 $ as its nsum switch, so the drain sees the same drop
Nsw_fine11 nsum fine11_p fd11 vss nmos_lvt l=20n nfin=128 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine11 nrep fine11_n fd11 vss nmos_lvt l=20n nfin=128 $ as its nsum switch, so the drain sees the same drop
Nsw_fine12 nsum fine12_p fd12 vss nmos_lvt l=20n nfin=256 $ one fin per 16 LSB keeps the gate charge small
Ndump_fine12 nrep fine12_n fd12 vss nmos_lvt l=20n nfin=256 $ as its nsum switch, so the drain sees the same drop

* Proportional step
Npup_small fu1 pfine vdd vdd pmos_lvt l=20n nfin=2 $ 2 LSB, under 250 ppm
Nsw_up_small nsum prop_up fu1 vss nmos_lvt l=20n nfin=1 $ carries 78 nA
Ndump_up_small nrep prop_up_n fu1 vss nmos_lvt l=20n nfin=1 $ as its nsum switch
Npup_big fu2 pfine vdd vdd pmos_lvt l=20n nfin=9 $ 9 LSB, with the small step about 820 ppm at tt, which CDR_REACQ needs to pull in
Nsw_up_big nsum up_big fu2 vss nmos_lvt l=20n nfin=1 $ carries 0.5 uA
Ndump_up_big nrep up_big_n fu2 vss nmos_lvt l=20n nfin=1 $ as its nsum switch
Npdn_small fv1 pfine vdd vdd pmos_lvt l=20n nfin=2 $ 2 LSB, removed by prop_dn
Nsw_dn_small nsum prop_dn_n fv1 vss nmos_lvt l=20n nfin=1 $ on unless prop_dn
Ndump_dn_small nrep prop_dn fv1 vss nmos_lvt l=20n nfin=1 $ as its nsum switch
Npdn_big fv2 pfine vdd vdd pmos_lvt l=20n nfin=9 $ 9 LSB, removed by prop_dn with prop_big
Nsw_dn_big nsum dn_big_n fv2 vss nmos_lvt l=20n nfin=1 $ on unless prop_dn and prop_big
Ndump_dn_big nrep dn_big fv2 vss nmos_lvt l=20n nfin=1 $ as its nsum switch

* Band mirrors, each bit a fixed current ratio
* Nmir_b2 scales with Nmir. A band2 ratio 1% under 1.44 leaves band 7 to 8 less than a third of a band
* of overlap at ss_hot, and about 1% over does the same to band 3 to 4 at ss_cold.
Nsum nsum nsum vss vss nmos_lvt l=20n nfin=95 $ low density keeps nsum near 0.35 V
Nsum_b0 ns0 nsum vss vss nmos_lvt l=20n nfin=10 $ adds 10/95 to the diode, band0 step 1.105
Nsw_b0 nsum band0_n ns0 vss nmos_lvt l=20n nfin=4 $ 28 uA with a small drop
Nmir nr nsum vss vss nmos_lvt l=20n nfin=36 $ band gain, 30 uA ring current at band 0, top band 5.44 GHz at ss_hot with doubled wires
Nmir_b2 nm2 nsum vss vss nmos_lvt l=20n nfin=16 $ band2 step 1.44
Nsw_b2 nr band2 nm2 vss nmos_lvt l=20n nfin=8 $ 60 uA with a small drop
Npref nr nr vdd vdd pmos_lvt l=20n nfin=60 $ diode for band1 = 1
Npref_b1 pr1 nr vdd vdd pmos_lvt l=20n nfin=12 $ adds 1/5 to the diode, band1 step 1.2
Npsw_b1 nr band1 pr1 vdd pmos_lvt l=20n nfin=8 $ 40 uA with a small drop
Nphead vrp nr vdd vdd pmos_lvt l=20n nfin=23 $ low density keeps the header saturated at the top band
Nphead_b3 ph3d nr vdd vdd pmos_lvt l=20n nfin=22 $ band3 step 1.96, 12% under 1.105^8 because the header output resistance favours low bands
Npsw_b3 vrp band3_n ph3d vdd pmos_lvt l=20n nfin=32 $ 200 uA with vrp as low as 0.35 V

* Ring, ph_k leads ph_k+1 by 45 degrees
Xstage0 ph3 ph7 ph0 ph4 en_n en vrp vdd vss ring_dco_stage
Xstage1 ph0 ph4 ph5 ph1 vss vdd vrp vdd vss ring_dco_stage
Xstage2 ph5 ph1 ph2 ph6 vss vdd vrp vdd vss ring_dco_stage
Xstage3 ph2 ph6 ph7 ph3 vss vdd vrp vdd vss ring_dco_stage
* Hold ph0 low and ph4 high while en is low and the first stage is cut off
Nhold ph0 en_n vss vss nmos_lvt l=20n nfin=2 $ nothing fights it, the first stage is off
Nphold ph4 en vrp vdd pmos_lvt l=20n nfin=2 $ nothing fights it, the first stage is off

Cring0 ph0 vss {2f*cscale} $ sets the node charge so the ring follows the header current
Cring1 ph1 vss {2f*cscale}
Cring2 ph2 vss {2f*cscale}
Cring3 ph3 vss {2f*cscale}
Cring4 ph4 vss {2f*cscale}
Cring5 ph5 vss {2f*cscale}
Cring6 ph6 vss {2f*cscale}
Cring7 ph7 vss {2f*cscale}


* Wire loads
Cw_en_n en_n vss {0.15f*wire_scale}
Cw_band0_n band0_n vss {0.15f*wire_scale}
Cw_band3_n band3_n vss {0.15f*wire_scale}
Cw_prop_dn_n prop_dn_n vss {0.15f*wire_scale}
Cw_prop_up_n prop_up_n vss {0.15f*wire_scale}
Cw_up_big up_big vss {0.15f*wire_scale}
Cw_up_big_n up_big_n vss {0.15f*wire_scale}
Cw_dn_big dn_big vss {0.15f*wire_scale}
Cw_dn_big_n dn_big_n vss {0.15f*wire_scale}
Cw_fine0_n fine0_n vss {0.15f*wire_scale}
Cw_fine1_n fine1_n vss {0.15f*wire_scale}
Cw_fine2_n fine2_n vss {0.15f*wire_scale}
Cw_fine3_n fine3_n vss {0.15f*wire_scale}
Cw_fine4_n fine4_n vss {0.15f*wire_scale}
Cw_fine5_n fine5_n vss {0.15f*wire_scale}
Cw_fine6_n fine6_n vss {0.15f*wire_scale}
Cw_fine7_n fine7_n vss {0.15f*wire_scale}
Cw_fine8_n fine8_n vss {0.15f*wire_scale}
Cw_fine9_n fine9_n vss {0.15f*wire_scale}
Cw_fine10_n fine10_n vss {0.15f*wire_scale}
Cw_fine11_n fine11_n vss {0.15f*wire_scale}
Cw_fine12_n fine12_n vss {0.15f*wire_scale}
Cw_fine5_p fine5_p vss {0.15f*wire_scale}
Cw_fine6_p fine6_p vss {0.15f*wire_scale}
Cw_fine7_p fine7_p vss {0.15f*wire_scale}
Cw_fine8_p fine8_p vss {0.15f*wire_scale}
Cw_fine9_p fine9_p vss {0.15f*wire_scale}
Cw_fine10_p fine10_p vss {0.15f*wire_scale}
Cw_fine11_p fine11_p vss {0.15f*wire_scale}
Cw_fine12_p fine12_p vss {0.15f*wire_scale}
Cw_pfine pfine vss {0.15f*wire_scale}
Cw_pbase pbase vss {0.15f*wire_scale}
Cw_nsum nsum vss {0.15f*wire_scale}
Cw_nrep nrep vss {0.15f*wire_scale}
Cw_fd0 fd0 vss {0.15f*wire_scale}
Cw_fd1 fd1 vss {0.15f*wire_scale}
Cw_fd2 fd2 vss {0.15f*wire_scale}
Cw_fd3 fd3 vss {0.15f*wire_scale}
Cw_fd4 fd4 vss {0.15f*wire_scale}
Cw_fd5 fd5 vss {0.15f*wire_scale}
Cw_fd6 fd6 vss {0.15f*wire_scale}
Cw_fd7 fd7 vss {0.15f*wire_scale}
Cw_fd8 fd8 vss {0.15f*wire_scale}
Cw_fd9 fd9 vss {0.15f*wire_scale}
Cw_fd10 fd10 vss {0.15f*wire_scale}
Cw_fd11 fd11 vss {0.15f*wire_scale}
Cw_fd12 fd12 vss {0.15f*wire_scale}
Cw_fu1 fu1 vss {0.15f*wire_scale}
Cw_fu2 fu2 vss {0.15f*wire_scale}
Cw_fv1 fv1 vss {0.15f*wire_scale}
Cw_fv2 fv2 vss {0.15f*wire_scale}
Cw_ns0 ns0 vss {0.15f*wire_scale}
Cw_nr nr vss {0.15f*wire_scale}
Cw_nm2 nm2 vss {0.15f*wire_scale}
Cw_pr1 pr1 vss {0.15f*wire_scale}
Cw_ph3d ph3d vss {0.15f*wire_scale}
Cw_vrp vrp vss {0.15f*wire_scale}
.ends
