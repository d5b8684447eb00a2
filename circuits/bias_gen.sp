* Front-end bias mirrors

.subckt bias_gen iref ib0 ib1 ib2 ib3 vdd vss

* Sink the host reference
* Rnshift drops 0.1 V at 20 uA/rscale, so the cascode gates sit 0.1 V over
* the mirror gate and every NMOS mirror device runs at Vds near 0.1 V. The
* iref pin then sits at 0.37 V at tt and 0.41 V at ss_cold.
Rnshift iref ngate {5k*rscale}
* 16 fins each: 1.25 uA a fin keeps the iref pin low at ss_cold
Nrefcas ngate iref nref vss nmos_lvt l=20n nfin=16
Nref nref ngate vss vss nmos_lvt l=20n nfin=16

* Turn the reference into the PMOS leg
* 16 fins each: 1:1 with the reference pair. This cascode drain sits on pgate,
* 0.09 V under the reference cascode drain at ss_cold and up to 0.2 V over it
* at ff and 125 C, and that Vds step is most of the error left.
Nturncas pgate iref nturn vss nmos_lvt l=20n nfin=16
Nturn nturn ngate vss vss nmos_lvt l=20n nfin=16

* PMOS cascode bias
* Rpshift drops 0.12 V and puts every PMOS mirror device at Vsd near 0.15 V
* whatever its port voltage. The tap cascode keeps 0.135 V at ss_cold.
Rpshift vdd ptop {6k*rscale}
* 32 fins: the cascode density, so pshift tracks the cascodes' own Vsg
Npshift pshift pshift ptop vdd pmos_lvt l=20n nfin=32
* 16 fins: an uncascoded copy is close enough for a bias leg
Nshiftsink pshift ngate vss vss nmos_lvt l=20n nfin=16

* PMOS reference leg
* 4 fins: 5 uA a fin keeps Vsg over 0.3 V at 125 C, which leaves the
* reference cascode 0.15 V or more. More fins starve that cascode when hot,
* fewer starve the turn cascode at ss_cold.
Npref pref pgate vdd vdd pmos_lvt l=20n nfin=4
* 32 fins: low Vsd at saturation for the 0.135 V left at the tap port
Nprefcas pgate pshift pref vdd pmos_lvt l=20n nfin=32

* Outputs, 1:1 with the reference leg
Nout0 pd0 pgate vdd vdd pmos_lvt l=20n nfin=4
Nout0cas ib0 pshift pd0 vdd pmos_lvt l=20n nfin=32
Nout1 pd1 pgate vdd vdd pmos_lvt l=20n nfin=4
Nout1cas ib1 pshift pd1 vdd pmos_lvt l=20n nfin=32
Nout2 pd2 pgate vdd vdd pmos_lvt l=20n nfin=4
Nout2cas ib2 pshift pd2 vdd pmos_lvt l=20n nfin=32
Nout3 pd3 pgate vdd vdd pmos_lvt l=20n nfin=4
Nout3cas ib3 pshift pd3 vdd pmos_lvt l=20n nfin=32

Cw_ngate ngate vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_nturn nturn vss {0.15f*wire_scale}
Cw_ptop ptop vss {0.15f*wire_scale}
Cw_pshift pshift vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_pref pref vss {0.15f*wire_scale}
Cw_pd0 pd0 vss {0.15f*wire_scale}
Cw_pd1 pd1 vss {0.15f*wire_scale}
Cw_pd2 pd2 vss {0.15f*wire_scale}
Cw_pd3 pd3 vss {0.15f*wire_scale}
.ends bias_gen
