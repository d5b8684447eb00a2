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

.subckt ring_dco en band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ prop_up prop_dn prop_big ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* Invert controls
Xinv_en en en_n vdd vss ring_dco_inv
Xinv_b0 band0 band0_n vdd vss ring_dco_inv
Xinv_b3 band3 band3_n vdd vss ring_dco_inv
Xinv_dn prop_dn prop_dn_n vdd vss ring_dco_inv
Xinv_big prop_big prop_big_n vdd vss ring_dco_inv

* Bias input and references
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=8 $ 2.5 uA per fin at 20 uA, 0.3 V port voltage
Nfine_ref pfine ibias vss vss nmos_lvt l=20n nfin=1 $ 2.5 uA into the fine reference
Npfine_ref pfine pfine vdd vdd pmos_lvt l=20n nfin=64 $ 39 nA per fin, one fin is the DAC LSB
Nbase_ref pbase ibias vss vss nmos_lvt l=20n nfin=8 $ 20 uA into the base reference
Npbase_ref pbase pbase vdd vdd pmos_lvt l=20n nfin=4 $ 5 uA per fin
Npbase nsum pbase vdd vdd pmos_lvt l=20n nfin=59 $ 295 uA base, 7552 LSB, so the fine span is 1.135:1 and the LSB stays under 130 ppm at band 0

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
Nsw_fine0 nsum fine0 fd0 vss nmos_lvt l=20n nfin=1 $ below the common drop, the error is a fraction of an LSB
Nsw_fine1 nsum fine1 fd1 vss nmos_lvt l=20n nfin=1 $ below the common drop, the error is a fraction of an LSB
Nsw_fine2 nsum fine2 fd2 vss nmos_lvt l=20n nfin=1 $ one fin per four LSB, so every segment sees the same drop
Nsw_fine3 nsum fine3 fd3 vss nmos_lvt l=20n nfin=2 $ one fin per four LSB, so every segment sees the same drop
Nsw_fine4 nsum fine4 fd4 vss nmos_lvt l=20n nfin=4 $ one fin per four LSB, so every segment sees the same drop
Nsw_fine5 nsum fine5 fd5 vss nmos_lvt l=20n nfin=8 $ one fin per four LSB, so every segment sees the same drop
Nsw_fine6 nsum fine6 fd6 vss nmos_lvt l=20n nfin=16 $ one fin per four LSB, so every segment sees the same drop
Nsw_fine7 nsum fine7 fd7 vss nmos_lvt l=20n nfin=32 $ one fin per four LSB, so every segment sees the same drop
Nsw_fine8 nsum fine8 fd8 vss nmos_lvt l=20n nfin=64 $ one fin per four LSB, so every segment sees the same drop
Nsw_fine9 nsum fine9 fd9 vss nmos_lvt l=20n nfin=128 $ one fin per four LSB, so every segment sees the same drop

* Proportional step
Npup_small fu1 pfine vdd vdd pmos_lvt l=20n nfin=2 $ 2 LSB, under 250 ppm
Nsw_up_small nsum prop_up fu1 vss nmos_lvt l=20n nfin=1 $ carries 78 nA
Npup_big fu2 pfine vdd vdd pmos_lvt l=20n nfin=7 $ 7 LSB, with the small step about 1000 ppm
Nsw_up_big nsum prop_up fu3 vss nmos_lvt l=20n nfin=1 $ series pair gives prop_up and prop_big
Nsw_up_big2 fu3 prop_big fu2 vss nmos_lvt l=20n nfin=1 $ series pair gives prop_up and prop_big
Npkeep_up fu3 prop_up vdd vdd pmos_lvt l=20n nfin=1 $ ties the stack node high while prop_up is low, else it floats and the operating point fails
Npdn_small fv1 pfine vdd vdd pmos_lvt l=20n nfin=2 $ 2 LSB, removed by prop_dn
Nsw_dn_small nsum prop_dn_n fv1 vss nmos_lvt l=20n nfin=1 $ on unless prop_dn
Npdn_big fv2 pfine vdd vdd pmos_lvt l=20n nfin=7 $ 7 LSB, removed by prop_dn with prop_big
Nsw_dn_big nsum prop_dn_n fv2 vss nmos_lvt l=20n nfin=1 $ parallel pair is off only for prop_dn and prop_big
Nsw_dn_big2 nsum prop_big_n fv2 vss nmos_lvt l=20n nfin=1 $ parallel pair is off only for prop_dn and prop_big

* Band mirrors, each bit a fixed current ratio
Nsum nsum nsum vss vss nmos_lvt l=20n nfin=95 $ low density keeps nsum near 0.35 V
Nsum_b0 ns0 nsum vss vss nmos_lvt l=20n nfin=9 $ adds 9/95 to the diode, band0 step 1.095
Nsw_b0 nsum band0_n ns0 vss nmos_lvt l=20n nfin=4 $ 25 uA with a small drop
Nmir nr nsum vss vss nmos_lvt l=20n nfin=30 $ band gain, about 25 uA ring current at band 0
Nmir_b2 nm2 nsum vss vss nmos_lvt l=20n nfin=13 $ band2 step 1.43
Nsw_b2 nr band2 nm2 vss nmos_lvt l=20n nfin=8 $ 50 uA with a small drop
Npref nr nr vdd vdd pmos_lvt l=20n nfin=60 $ diode for band1 = 1
Npref_b1 pr1 nr vdd vdd pmos_lvt l=20n nfin=12 $ adds 1/5 to the diode, band1 step 1.2
Npsw_b1 nr band1 pr1 vdd pmos_lvt l=20n nfin=8 $ 40 uA with a small drop
Nphead vrp nr vdd vdd pmos_lvt l=20n nfin=23 $ low density keeps the header saturated at the top band
Nphead_b3 ph3d nr vdd vdd pmos_lvt l=20n nfin=22 $ band3 step 1.95, trimmed 5% under 1.095^8 because the header output resistance favours low bands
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
Cw_prop_big_n prop_big_n vss {0.15f*wire_scale}
Cw_pfine pfine vss {0.15f*wire_scale}
Cw_pbase pbase vss {0.15f*wire_scale}
Cw_nsum nsum vss {0.15f*wire_scale}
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
Cw_fu1 fu1 vss {0.15f*wire_scale}
Cw_fu2 fu2 vss {0.15f*wire_scale}
Cw_fu3 fu3 vss {0.15f*wire_scale}
Cw_fv1 fv1 vss {0.15f*wire_scale}
Cw_fv2 fv2 vss {0.15f*wire_scale}
Cw_ns0 ns0 vss {0.15f*wire_scale}
Cw_nr nr vss {0.15f*wire_scale}
Cw_nm2 nm2 vss {0.15f*wire_scale}
Cw_pr1 pr1 vss {0.15f*wire_scale}
Cw_ph3d ph3d vss {0.15f*wire_scale}
Cw_vrp vrp vss {0.15f*wire_scale}
.ends
