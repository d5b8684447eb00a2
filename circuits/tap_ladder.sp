* Slicer tap ladder

.subckt tap_ladder vp vn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 cal ibias vdd vss

* bias reference
* 80 fins at 0.25 uA a fin, the density of every tap sink. Its mismatch sets
* most of sigma(Delta): 3% at 20 fins, 2.3% at 40, 1.6% at 80.
Nref ibias ibias sref vss nmos_lvt l=20n nfin=80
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
* 384 fins with 100 mV degeneration. The drain sits under the cascode, so its
* capacitance stays off the string bottom.
Nsinkn bn ibias sn vss nmos_lvt l=20n nfin=384
Rsinkn sn vss {1.042k*rscale}

* p tap sink as 32 units of 3 uA
* Units that the monitor code selects are steered through Rmon before reaching
* the p string bottom, so the p string always carries the full 96 uA.
* 12 fins: one fixed unit keeps the p total at 32 units
Nsinkp bp ibias sp vss nmos_lvt l=20n nfin=12
Rsinkp sp vss {33.33k*rscale}
* 12 to 192 fins: binary monitor units at the sink density. Code 16 rests on
* Ncell4 alone, whose mismatch sets most of the monitor step's spread.
Ncell0 b0 ibias s0 vss nmos_lvt l=20n nfin=12
Ncell1 b1 ibias s1 vss nmos_lvt l=20n nfin=24
Ncell2 b2 ibias s2 vss nmos_lvt l=20n nfin=48
Ncell3 b3 ibias s3 vss nmos_lvt l=20n nfin=96
Ncell4 b4 ibias s4 vss nmos_lvt l=20n nfin=192
Rcell0 s0 vss {33.33k*rscale}
Rcell1 s1 vss {16.67k*rscale}
Rcell2 s2 vss {8.333k*rscale}
Rcell3 s3 vss {4.167k*rscale}
Rcell4 s4 vss {2.083k*rscale}

* monitor tap
* 1040 ohm is 2 x Rtap, so one unit moves the monitor threshold by Delta/16
Rmon tp3 mtap {1040*rscale}

* cascodes
* Every sink and unit has its own cascode at 3 uA a fin, below the steering
* switches. Each sink drain then sits at the same voltage whichever way its unit
* is steered and however far the monitor tap falls below tp3, so the unit
* currents keep the ratio of the string currents.
Ncasn tn3 vcas bn vss nmos_lvt l=20n nfin=32
Ncasp tp3 vcas bp vss nmos_lvt l=20n nfin=1
Ncas0 d0 vcas b0 vss nmos_lvt l=20n nfin=1
Ncas1 d1 vcas b1 vss nmos_lvt l=20n nfin=2
Ncas2 d2 vcas b2 vss nmos_lvt l=20n nfin=4
Ncas3 d3 vcas b3 vss nmos_lvt l=20n nfin=8
Ncas4 d4 vcas b4 vss nmos_lvt l=20n nfin=16
* The gate sits at 0.8 vdd, so each sink keeps about 0.15 V across it and each
* cascode keeps the room it needs at a low tap common mode. At 0.93 vdd the
* monitor cascode went out of saturation at the typical common mode.
Rcasu vdd vcas {140k*rscale}
Rcasd vcas vss {560k*rscale}
Ccas vcas vss {20f*cscale}

* steering switches
* A set bit routes its unit through Rmon, a clear bit straight to tp3.
* 2 uA a fin: 14 mV at 48 uA with the monitor tap at 0.23 V, where the
* cascode's room is shortest.
Nsw0 mtap mon0 d0 vss nmos_lvt l=20n nfin=3
Nsw1 mtap mon1 d1 vss nmos_lvt l=20n nfin=3
Nsw2 mtap mon2 d2 vss nmos_lvt l=20n nfin=6
Nsw3 mtap mon3 d3 vss nmos_lvt l=20n nfin=12
Nsw4 mtap mon4 d4 vss nmos_lvt l=20n nfin=24
Ndump0 tp3 monb0 d0 vss nmos_lvt l=20n nfin=3
Ndump1 tp3 monb1 d1 vss nmos_lvt l=20n nfin=3
Ndump2 tp3 monb2 d2 vss nmos_lvt l=20n nfin=6
Ndump3 tp3 monb3 d3 vss nmos_lvt l=20n nfin=12
Ndump4 tp3 monb4 d4 vss nmos_lvt l=20n nfin=24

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
Cw_b0 b0 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_vcas vcas vss {0.15f*wire_scale}
Cw_monb0 monb0 vss {0.15f*wire_scale}
Cw_monb1 monb1 vss {0.15f*wire_scale}
Cw_monb2 monb2 vss {0.15f*wire_scale}
Cw_monb3 monb3 vss {0.15f*wire_scale}
Cw_monb4 monb4 vss {0.15f*wire_scale}

.ends tap_ladder
