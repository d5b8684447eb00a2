* Front-end bias mirrors

.subckt bias_gen iref ib0 ib1 ib2 ib3 vdd vss
* Sink the host reference
* 4 fins: 5 uA a fin holds the diode near 0.35 V at every corner
Nref iref iref vss vss nmos_lvt l=20n nfin=4
* 4 fins: 1:1 copy of the reference into the PMOS diode
Nturn pgate iref vss vss nmos_lvt l=20n nfin=4

* Mirror into the consumers
* 4 fins: 5 uA a fin gives Vsg near 0.35 V, which matches the ports
* near 0.3 V within a few percent
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=4
* 4 fins each: 1:1 with the diode
Nout0 ib0 pgate vdd vdd pmos_lvt l=20n nfin=4
Nout1 ib1 pgate vdd vdd pmos_lvt l=20n nfin=4
Nout2 ib2 pgate vdd vdd pmos_lvt l=20n nfin=4
Nout3 ib3 pgate vdd vdd pmos_lvt l=20n nfin=4
Cw_pgate pgate vss {0.15f*wire_scale}
.ends bias_gen
