* Front-end bias mirrors

.subckt bias_gen iref ib0 ib1 ib2 ib3 vdd vss

* Every mirror device sits over a 0.1 V source resistor of the tap type, which
* divides its threshold mismatch by about 0.14 V in the output current. The fin
* counts are the most that keep the reference cascodes working at 125 C, where
* the mirror Vgs must cover both the mirror's and the cascode's Vds.

* Sink the host reference
* Rnshift drops 0.1 V at 20 uA/rscale, so the cascode gates sit 0.1 V over
* the mirror gate and every NMOS mirror device runs at Vds near 0.1 V. The
* iref pin then sits at 0.40 V at tt and 0.45 V at ss_cold.
Rnshift iref ngate {5k*rscale}
* 128 fins, 5k: at 156 nA a fin the Vgs at 125 C still covers the Vds of
* mirror and cascode
Nrefcas ngate iref nref vss nmos_lvt l=20n nfin=128
Nref nref ngate sref vss nmos_lvt l=20n nfin=128
Rref sref vss {5k*rscale}

* Turn the reference into the PMOS leg
* 128 fins, 5k: 1:1 with the reference pair. The cascode keeps 0.09 V at ss_cold.
Nturncas pgate iref nturn vss nmos_lvt l=20n nfin=128
Nturn nturn ngate sturn vss nmos_lvt l=20n nfin=128
Rturn sturn vss {5k*rscale}

* PMOS cascode bias
* Rpshift drops 0.22 V, the source resistor's 0.1 V and 0.12 V more, which puts
* every PMOS mirror device at Vsd near 0.12 V whatever its port voltage.
Rpshift vdd ptop {11k*rscale}
* 128 fins: the cascode density, so pshift tracks the cascodes' own Vsg
Npshift pshift pshift ptop vdd pmos_lvt l=20n nfin=128
* 128 fins, 5k: a copy of the reference pair
Nshiftsink pshift ngate sshift vss nmos_lvt l=20n nfin=128
Rshiftsink sshift vss {5k*rscale}

* PMOS reference leg
* 64 fins, 5k: at 0.31 uA a fin the Vsg at 125 C still leaves the reference
* cascode its room. More fins starve that cascode when hot (+4.5% at ss_hot
* with 400 fins).
Rpref vdd spref {5k*rscale}
Npref pref pgate spref vdd pmos_lvt l=20n nfin=64
* 128 fins: low Vsd at saturation for the 0.055 V left at the tap port at ss_cold
Nprefcas pgate pshift pref vdd pmos_lvt l=20n nfin=128

* Outputs, 1:1 with the reference leg
Rout0 vdd sout0 {5k*rscale}
Nout0 pd0 pgate sout0 vdd pmos_lvt l=20n nfin=64
Nout0cas ib0 pshift pd0 vdd pmos_lvt l=20n nfin=128
Rout1 vdd sout1 {5k*rscale}
Nout1 pd1 pgate sout1 vdd pmos_lvt l=20n nfin=64
Nout1cas ib1 pshift pd1 vdd pmos_lvt l=20n nfin=128
Rout2 vdd sout2 {5k*rscale}
Nout2 pd2 pgate sout2 vdd pmos_lvt l=20n nfin=64
Nout2cas ib2 pshift pd2 vdd pmos_lvt l=20n nfin=128
Rout3 vdd sout3 {5k*rscale}
Nout3 pd3 pgate sout3 vdd pmos_lvt l=20n nfin=64
Nout3cas ib3 pshift pd3 vdd pmos_lvt l=20n nfin=128

Cw_ngate ngate vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_sref sref vss {0.15f*wire_scale}
Cw_nturn nturn vss {0.15f*wire_scale}
Cw_sturn sturn vss {0.15f*wire_scale}
Cw_ptop ptop vss {0.15f*wire_scale}
Cw_pshift pshift vss {0.15f*wire_scale}
Cw_sshift sshift vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_spref spref vss {0.15f*wire_scale}
Cw_pref pref vss {0.15f*wire_scale}
Cw_sout0 sout0 vss {0.15f*wire_scale}
Cw_sout1 sout1 vss {0.15f*wire_scale}
Cw_sout2 sout2 vss {0.15f*wire_scale}
Cw_sout3 sout3 vss {0.15f*wire_scale}
Cw_pd0 pd0 vss {0.15f*wire_scale}
Cw_pd1 pd1 vss {0.15f*wire_scale}
Cw_pd2 pd2 vss {0.15f*wire_scale}
Cw_pd3 pd3 vss {0.15f*wire_scale}
.ends bias_gen
