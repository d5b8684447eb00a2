* Front-end bias mirrors

.subckt bias_gen iref ib0 ib1 ib2 ib3 vdd vss

* Every mirror device has 1024 fins over a 0.1 V source drop, which holds the
* mismatch of each output near 0.45% a device (20 mV/sqrt(fins)). At 125 C those
* fins leave a Vgs of only 0.1 V, too little for a mirror gate tied to its
* cascode drain. Each reference therefore takes its mirror gate past its cascode
* gate on a resistor fed by a 1/16 copy (0.085 V NMOS, 0.09 V PMOS), and every
* mirror device runs near that Vds at every corner.

* NMOS reference
* 1024 fins, 5k: the mirror size above
Nref nref ngate sref vss nmos_lvt l=20n nfin=1024
Rref sref vss {5k*rscale}
* 1024 fins: the mirror density, so its Vgs cancels the mirror's in the Vds
Nrefcas iref ncas nref vss nmos_lvt l=20n nfin=1024
* 0.03 V lifts the reference cascode drain clear of its gate when hot
Rncas iref ncas {24k*rscale}
Rnshift ncas ngate {72k*rscale}
* 64 fins, 80k: a 1/16 copy at the mirror density sinks the shift current
Nnshift ngate ngate snshift vss nmos_lvt l=20n nfin=64
Rnshiftsource snshift vss {80k*rscale}

* NMOS turn-around leg
* 1156 fins, 5k*256/289: (17/16)^2 of the reference returns the current that
* the two 1/16 shift copies take, so each output gives 20 uA. The cascode keeps
* 0.065 V at ss_cold.
Nturn nturn ngate sturn vss nmos_lvt l=20n nfin=1156
Rturn sturn vss {5k*256/289*rscale}
Nturncas pdrain ncas nturn vss nmos_lvt l=20n nfin=1156

* PMOS reference
* 1024 fins, 5k: the mirror size above
Rpref vdd spref {5k*rscale}
Npref pref pgate spref vdd pmos_lvt l=20n nfin=1024
* 1024 fins: the mirror density
Nprefcas pdrain pcas pref vdd pmos_lvt l=20n nfin=1024
Rpshift pgate pcas {72k*rscale}
* 0.02 V keeps the reference cascode drain under its gate. It comes out of the
* turn cascode's room at ss_cold, so it is smaller than the NMOS side's.
Rpcas pcas pdrain {16k*rscale}
* 64 fins, 80k: a 1/16 copy at the mirror density sources the shift current
Rpshiftsource vdd spshift {80k*rscale}
Npshift pgate pgate spshift vdd pmos_lvt l=20n nfin=64

* Outputs, 1:1 with the PMOS reference
* 1024 fins each, as the reference. The tap cascode keeps 0.077 V at ss_cold.
Rout0 vdd sout0 {5k*rscale}
Nout0 pd0 pgate sout0 vdd pmos_lvt l=20n nfin=1024
Nout0cas ib0 pcas pd0 vdd pmos_lvt l=20n nfin=1024
Rout1 vdd sout1 {5k*rscale}
Nout1 pd1 pgate sout1 vdd pmos_lvt l=20n nfin=1024
Nout1cas ib1 pcas pd1 vdd pmos_lvt l=20n nfin=1024
Rout2 vdd sout2 {5k*rscale}
Nout2 pd2 pgate sout2 vdd pmos_lvt l=20n nfin=1024
Nout2cas ib2 pcas pd2 vdd pmos_lvt l=20n nfin=1024
Rout3 vdd sout3 {5k*rscale}
Nout3 pd3 pgate sout3 vdd pmos_lvt l=20n nfin=1024
Nout3cas ib3 pcas pd3 vdd pmos_lvt l=20n nfin=1024

Cw_ncas ncas vss {0.15f*wire_scale}
Cw_ngate ngate vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_sref sref vss {0.15f*wire_scale}
Cw_snshift snshift vss {0.15f*wire_scale}
Cw_nturn nturn vss {0.15f*wire_scale}
Cw_sturn sturn vss {0.15f*wire_scale}
Cw_pdrain pdrain vss {0.15f*wire_scale}
Cw_pcas pcas vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_spref spref vss {0.15f*wire_scale}
Cw_pref pref vss {0.15f*wire_scale}
Cw_spshift spshift vss {0.15f*wire_scale}
Cw_sout0 sout0 vss {0.15f*wire_scale}
Cw_sout1 sout1 vss {0.15f*wire_scale}
Cw_sout2 sout2 vss {0.15f*wire_scale}
Cw_sout3 sout3 vss {0.15f*wire_scale}
Cw_pd0 pd0 vss {0.15f*wire_scale}
Cw_pd1 pd1 vss {0.15f*wire_scale}
Cw_pd2 pd2 vss {0.15f*wire_scale}
Cw_pd3 pd3 vss {0.15f*wire_scale}
.ends bias_gen
