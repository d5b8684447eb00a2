* Input CTLE

.subckt ctle inp inn outp outn vcm peak0 peak1 peak2 cal ibias vdd vss
* Take the bias
* 10 fins: 2 uA a fin, the same density as the tails
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=10

* Input pair with split tails
* 100 fins: 6 uA a fin puts gm/Id near 11 for gain at 0.7 V
Ninp outn gatep srcp vss nmos_lvt l=20n nfin=100
Ninn outp gaten srcn vss nmos_lvt l=20n nfin=100
* 300 fins: 30x the diode for 600 uA a side, low density for a Vdsat
* under 0.1 V so the tails stay saturated at ss_cold
Ntailp srcp ibias vss vss nmos_lvt l=20n nfin=300
Ntailn srcn ibias vss vss nmos_lvt l=20n nfin=300

* Loads and bleeders
* The PMOS bleeders carry half the pair current, so the 433 ohm loads
* drop only 0.13 V and the output sits at the VGA gate bias.
Rloadp vdd outp {433*rscale}
Rloadn vdd outn {433*rscale}
* 75 fins: 15x the bias diode for 300 uA a side
Nbleedp outp pgate vdd vdd pmos_lvt l=20n nfin=75
Nbleedn outn pgate vdd vdd pmos_lvt l=20n nfin=75
* 10 fins: 1:1 copy of ibias into the PMOS diode
Npsink pgate ibias vss vss nmos_lvt l=20n nfin=10
* 5 fins: 4 uA a fin, Vsg near 0.36 V
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=5

* Degeneration and peaking caps
* 1.15 kohm sets DC gain near -5 dB against the 2.6 high-frequency gain
Rdeg srcp srcn {1.15k*rscale}
* Each bit is a cap pair around an NMOS switch, 14 fF a unit in series.
* The 20 kohm resistors give the floating switch nodes a DC path to vss,
* so a closed switch always sees the full gate drive.
Cpeak0p srcp peak0a {28f*cscale}
Cpeak0n peak0b srcn {28f*cscale}
* 16 fins: switch resistance well under the cap reactance at 8 GHz
Npeak0 peak0a peak0 peak0b vss nmos_lvt l=20n nfin=16
Rpeak0a peak0a vss {20k*rscale}
Rpeak0b peak0b vss {20k*rscale}
Cpeak1p srcp peak1a {56f*cscale}
Cpeak1n peak1b srcn {56f*cscale}
* 32 fins: twice bit 0
Npeak1 peak1a peak1 peak1b vss nmos_lvt l=20n nfin=32
Rpeak1a peak1a vss {20k*rscale}
Rpeak1b peak1b vss {20k*rscale}
Cpeak2p srcp peak2a {112f*cscale}
Cpeak2n peak2b srcn {112f*cscale}
* 64 fins: four times bit 0
Npeak2 peak2a peak2 peak2b vss nmos_lvt l=20n nfin=64
Rpeak2a peak2a vss {20k*rscale}
Rpeak2b peak2b vss {20k*rscale}

* Input bias replica
* 10 fins: 1:1 copy of ibias, 20 uA through 5 kohm puts vcm 0.1 V
* under vdd, which leaves the tails about 0.24 V at tt
Nvcm vcm ibias vss vss nmos_lvt l=20n nfin=10
Rvcm vdd vcm {5k*rscale}
Cvcm vcm vss {500f*cscale}

* Calibration isolation
* In calibration mode the series gates open and the hold gates tie the pair
* gates to vcm, so the slicers are trimmed with no data on them. A shunt
* across the inputs cannot do this, because the coupling capacitors'
* reactance is far below any practical shunt at the data's frequencies.
* The outer side of each coupling capacitor floats on its 20 kohm bias
* while isolated. The gates are PMOS only: at the 0.6 V input bias an NMOS
* has under 0.1 V of gate drive.
* 48 fins: 170 ohm at tt and 270 ohm at ss_hot into the pair's 4 fF keep the
* chain within 0.1 dB of the earlier input up to 16 GHz. The open gates leak
* in proportion to their fins.
Npassp inp calg gatep vdd pmos_lvt l=20n nfin=48
Npassn inn calg gaten vdd pmos_lvt l=20n nfin=48
* 32 fins: 260 to 410 ohm to vcm. An open series gate leaks by subthreshold
* conduction, which at ss_hot grows steeply as the outer side swings up to
* within 10 mV of vdd, and this resistance turns the leak into data on the
* pair. It leaves a quarter of what 8 fins did, at no cost in bandwidth.
Nholdp gatep calb vcm vdd pmos_lvt l=20n nfin=32
Nholdn gaten calb vcm vdd pmos_lvt l=20n nfin=32

* Gate drivers
* Both series gates share one locally driven gate net, so the data coupled
* through their overlaps cancels on it instead of reaching the other side.
* 2 fins: drives the 64 hold-gate fins and the next inverter, both static
Ncalbn calb cal vss vss nmos_lvt l=20n nfin=2
Ncalbp calb cal vdd vdd pmos_lvt l=20n nfin=2
* 4 fins: holds the 96 series-gate fins at a rail
Ncalgn calg calb vss vss nmos_lvt l=20n nfin=4
Ncalgp calg calb vdd vdd pmos_lvt l=20n nfin=4

Cw_srcp srcp vss {0.15f*wire_scale}
Cw_srcn srcn vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_peak0a peak0a vss {0.15f*wire_scale}
Cw_peak0b peak0b vss {0.15f*wire_scale}
Cw_peak1a peak1a vss {0.15f*wire_scale}
Cw_peak1b peak1b vss {0.15f*wire_scale}
Cw_peak2a peak2a vss {0.15f*wire_scale}
Cw_peak2b peak2b vss {0.15f*wire_scale}
Cw_calb calb vss {0.15f*wire_scale}
Cw_calg calg vss {0.15f*wire_scale}
Cw_gatep gatep vss {0.15f*wire_scale}
Cw_gaten gaten vss {0.15f*wire_scale}
.ends ctle
