* Slicer input stages as a tap load

.subckt slicer_inputs inp inn vdd vss count=1
* input pair of count slicers at the start of evaluation, drains precharged, tail on
Ninp vdd inp tail vss nmos_lvt l=20n nfin={4*count}
Ninn vdd inn tail vss nmos_lvt l=20n nfin={4*count}
Ntail tail vdd vss vss nmos_lvt l=20n nfin={10*count}
Cw_tail tail vss {0.15f*wire_scale}
.ends slicer_inputs
