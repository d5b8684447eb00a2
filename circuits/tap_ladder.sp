* Slicer tap ladder

.subckt tap_ladder vp vn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 cal ibias vdd vss

* bias reference
* 20 fins at 1 uA a fin, the same density as every tap sink. The 100 mV source
* resistor is the ladder type and sets most of the mirror ratio.
Nref ibias ibias sref vss nmos_lvt l=20n nfin=20
Rref sref vss {5k*rscale}
* hold the mirror gate against tap signal coupled through the sink overlaps
Cref ibias vss {100f*cscale}

* tap strings
* 520 ohm at 96 uA gives Delta = 50 mV
Rp1 vp tp1 {520*rscale}
Rp2 tp1 midp {520*rscale}
Rp3 midp tp3 {520*rscale}
Rn1 vn tn1 {520*rscale}
Rn2 tn1 midn {520*rscale}
Rn3 midn tn3 {520*rscale}

* n tap sink
* 96 fins with 100 mV degeneration: sigma(epsilon) 1.4%. More fins would add
* drain capacitance at the string bottom.
Nsinkn bn ibias sn vss nmos_lvt l=20n nfin=96
Rsinkn sn vss {1.042k*rscale}

* p tap sink as 32 units of 3 uA
* Units that the monitor code selects are steered through Rmon before reaching
* the sink, so the p string always carries the full 96 uA.
* 3 fins: one fixed unit keeps the p total at 32 units
Nsinkp bp ibias sp vss nmos_lvt l=20n nfin=3
Rsinkp sp vss {33.33k*rscale}
* 3 to 48 fins: binary monitor units at the sink density
Ncell0 d0 ibias s0 vss nmos_lvt l=20n nfin=3
Ncell1 d1 ibias s1 vss nmos_lvt l=20n nfin=6
Ncell2 d2 ibias s2 vss nmos_lvt l=20n nfin=12
Ncell3 d3 ibias s3 vss nmos_lvt l=20n nfin=24
Ncell4 d4 ibias s4 vss nmos_lvt l=20n nfin=48
Rcell0 s0 vss {33.33k*rscale}
Rcell1 s1 vss {16.67k*rscale}
Rcell2 s2 vss {8.333k*rscale}
Rcell3 s3 vss {4.167k*rscale}
Rcell4 s4 vss {2.083k*rscale}

* monitor tap
* 1040 ohm is 2 x Rtap, so one unit moves the monitor threshold by Delta/16
Rmon tp3 mtap {1040*rscale}

* cascodes
* The sink and switch capacitance hidden below the cascodes held the tap
* bandwidth under 12 GHz. 32 fins: Vgs near 0.33 V at 96 uA.
Ncasn tn3 vcas bn vss nmos_lvt l=20n nfin=32
Ncasp tp3 vcas bp vss nmos_lvt l=20n nfin=32
Ncasm mtap vcas bm vss nmos_lvt l=20n nfin=32
Rcasu vdd vcas {50k*rscale}
Rcasd vcas vss {650k*rscale}
Ccas vcas vss {20f*cscale}

* steering switches
* A set bit routes its unit through Rmon, a clear bit straight to the p cascode.
* Fins scale with the unit current.
Nsw0 bm mon0 d0 vss nmos_lvt l=20n nfin=1
Nsw1 bm mon1 d1 vss nmos_lvt l=20n nfin=1
Nsw2 bm mon2 d2 vss nmos_lvt l=20n nfin=2
Nsw3 bm mon3 d3 vss nmos_lvt l=20n nfin=4
Nsw4 bm mon4 d4 vss nmos_lvt l=20n nfin=8
Ndump0 bp monb0 d0 vss nmos_lvt l=20n nfin=1
Ndump1 bp monb1 d1 vss nmos_lvt l=20n nfin=1
Ndump2 bp monb2 d2 vss nmos_lvt l=20n nfin=2
Ndump3 bp monb3 d3 vss nmos_lvt l=20n nfin=4
Ndump4 bp monb4 d4 vss nmos_lvt l=20n nfin=8

* invert monitor bits
* 1 fin: static control
Ninvm0 monb0 mon0 vss vss nmos_lvt l=20n nfin=1
Npinvm0 monb0 mon0 vdd vdd pmos_lvt l=20n nfin=1
Ninvm1 monb1 mon1 vss vss nmos_lvt l=20n nfin=1
Npinvm1 monb1 mon1 vdd vdd pmos_lvt l=20n nfin=1
Ninvm2 monb2 mon2 vss vss nmos_lvt l=20n nfin=1
Npinvm2 monb2 mon2 vdd vdd pmos_lvt l=20n nfin=1
Ninvm3 monb3 mon3 vss vss nmos_lvt l=20n nfin=1
Npinvm3 monb3 mon3 vdd vdd pmos_lvt l=20n nfin=1
Ninvm4 monb4 mon4 vss vss nmos_lvt l=20n nfin=1
Npinvm4 monb4 mon4 vdd vdd pmos_lvt l=20n nfin=1

* calibration complement
* 1 fin: static control
Ncalinv calb cal vss vss nmos_lvt l=20n nfin=1
Npcalinv calb cal vdd vdd pmos_lvt l=20n nfin=1

* operating taps to the outputs
* 16 fins PMOS, 4 fins NMOS: the PMOS carries the 0.4 to 0.55 V taps, 760 ohm at tt
Nhip tp3 calb hip vss nmos_lvt l=20n nfin=4
Nphip tp3 cal hip vdd pmos_lvt l=20n nfin=16
Nhin tn1 calb hin vss nmos_lvt l=20n nfin=4
Nphin tn1 cal hin vdd pmos_lvt l=20n nfin=16
Nlop tp1 calb lop vss nmos_lvt l=20n nfin=4
Nplop tp1 cal lop vdd pmos_lvt l=20n nfin=16
Nlon tn3 calb lon vss nmos_lvt l=20n nfin=4
Nplon tn3 cal lon vdd pmos_lvt l=20n nfin=16
Nmonp mtap calb monp vss nmos_lvt l=20n nfin=4
Npmonp mtap cal monp vdd pmos_lvt l=20n nfin=16
Nmonn tn1 calb monn vss nmos_lvt l=20n nfin=4
Npmonn tn1 cal monn vdd pmos_lvt l=20n nfin=16

* calibration taps to the outputs
* 2 + 2 fins: carry only the slicer trim bias (about 50 nA a slicer), alike on both sides
Nchip midp cal hip vss nmos_lvt l=20n nfin=2
Npchip midp calb hip vdd pmos_lvt l=20n nfin=2
Nchin midn cal hin vss nmos_lvt l=20n nfin=2
Npchin midn calb hin vdd pmos_lvt l=20n nfin=2
Nclop midp cal lop vss nmos_lvt l=20n nfin=2
Npclop midp calb lop vdd pmos_lvt l=20n nfin=2
Nclon midn cal lon vss nmos_lvt l=20n nfin=2
Npclon midn calb lon vdd pmos_lvt l=20n nfin=2
Ncmonp midp cal monp vss nmos_lvt l=20n nfin=2
Npcmonp midp calb monp vdd pmos_lvt l=20n nfin=2
Ncmonn midn cal monn vss nmos_lvt l=20n nfin=2
Npcmonn midn calb monn vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_sref sref vss {0.15f*wire_scale}
Cw_tp1 tp1 vss {0.15f*wire_scale}
Cw_tp3 tp3 vss {0.15f*wire_scale}
Cw_tn1 tn1 vss {0.15f*wire_scale}
Cw_tn3 tn3 vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_mtap mtap vss {0.15f*wire_scale}
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_d3 d3 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_s0 s0 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
Cw_s4 s4 vss {0.15f*wire_scale}
Cw_calb calb vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}
Cw_bp bp vss {0.15f*wire_scale}
Cw_bm bm vss {0.15f*wire_scale}
Cw_vcas vcas vss {0.15f*wire_scale}
Cw_monb0 monb0 vss {0.15f*wire_scale}
Cw_monb1 monb1 vss {0.15f*wire_scale}
Cw_monb2 monb2 vss {0.15f*wire_scale}
Cw_monb3 monb3 vss {0.15f*wire_scale}
Cw_monb4 monb4 vss {0.15f*wire_scale}

.ends tap_ladder
