* Variable-gain amplifier

.subckt vga inp inn outp outn gain0 gain1 gain2 gain3 gain4 ibias vdd vss
* Take the bias
* 10 fins: 2 uA a fin, the same density as the tails
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=10
* 10 fins: 1:1 copy of ibias into the PMOS diode
Npsink pgate ibias vss vss nmos_lvt l=20n nfin=10
* 5 fins: 4 uA a fin, Vsg near 0.36 V
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=5

* Stage 1 pair
* 130 fins: 6 uA a fin for gm/Id near 10
Nin1p mid1n inp src1p vss nmos_lvt l=20n nfin=130
Nin1n mid1p inn src1n vss nmos_lvt l=20n nfin=130
* 400 fins: 40x the diode for 800 uA a side
Ntail1p src1p ibias vss vss nmos_lvt l=20n nfin=400
Ntail1n src1n ibias vss vss nmos_lvt l=20n nfin=400
* The PMOS bleeders carry half the pair current, so the loads drop
* only 0.13 V while the stage still has a gain of about 2.5
Rload1p vdd mid1p {325*rscale}
Rload1n vdd mid1n {325*rscale}
* 100 fins: 20x the PMOS diode for 400 uA a side
Nbleed1p mid1p pgate vdd vdd pmos_lvt l=20n nfin=100
Nbleed1n mid1n pgate vdd vdd pmos_lvt l=20n nfin=100

* Stage 1 switched degeneration
* The code adds conductance between the sources in binary steps. Alone
* it would give large steps at low codes, so the shunt below falls as
* the code rises and evens the steps out.
* 850 ohm sets the lowest gain
Rdeg1 src1p src1n {850*rscale}
* Each bit is a resistor and an NMOS switch, 6 fins a unit, binary
Rdeg1b0 src1p deg0 {2.08k*rscale}
Ndeg1b0 deg0 gain0 src1n vss nmos_lvt l=20n nfin=6
Rdeg1b1 src1p deg1 {1.04k*rscale}
Ndeg1b1 deg1 gain1 src1n vss nmos_lvt l=20n nfin=12
Rdeg1b2 src1p deg2 {520*rscale}
Ndeg1b2 deg2 gain2 src1n vss nmos_lvt l=20n nfin=24
Rdeg1b3 src1p deg3 {260*rscale}
Ndeg1b3 deg3 gain3 src1n vss nmos_lvt l=20n nfin=48
Rdeg1b4 src1p deg4 {130*rscale}
Ndeg1b4 deg4 gain4 src1n vss nmos_lvt l=20n nfin=96

* Stage 1 output shunt
* PMOS switches conduct while their bit is low. They sit near 0.56 V,
* where an NMOS switch would not turn on.
* Each bit is a resistor and a PMOS switch, 4 fins a unit, binary
Rsh1b0 mid1p sh0 {2.43k*rscale}
Nsh1b0 sh0 gain0 mid1n vdd pmos_lvt l=20n nfin=4
Rsh1b1 mid1p sh1 {1.215k*rscale}
Nsh1b1 sh1 gain1 mid1n vdd pmos_lvt l=20n nfin=8
Rsh1b2 mid1p sh2 {607*rscale}
Nsh1b2 sh2 gain2 mid1n vdd pmos_lvt l=20n nfin=16
Rsh1b3 mid1p sh3 {304*rscale}
Nsh1b3 sh3 gain3 mid1n vdd pmos_lvt l=20n nfin=32
Rsh1b4 mid1p sh4 {152*rscale}
Nsh1b4 sh4 gain4 mid1n vdd pmos_lvt l=20n nfin=64

* Stage 2 pair
* 170 fins: 6 uA a fin
Nin2p mid2n mid1p src2 vss nmos_lvt l=20n nfin=170
Nin2n mid2p mid1n src2 vss nmos_lvt l=20n nfin=170
* 1000 fins: 100x the diode for 2 mA
Ntail2 src2 ibias vss vss nmos_lvt l=20n nfin=1000
* The stage 2 output sits near 0.51 V, lower than stage 1, so its
* bleeders keep more voltage across them at the full swing. Their
* output conductance is the main compression of this stage.
Rload2p vdd mid2p {340*rscale}
Rload2n vdd mid2n {340*rscale}
* 130 fins: 520 uA a side
Nbleed2p mid2p pgate vdd vdd pmos_lvt l=20n nfin=130
Nbleed2n mid2n pgate vdd vdd pmos_lvt l=20n nfin=130

* Output stage
* 200 fins: 4.5 uA a fin
Nin3p outn mid2p src3p vss nmos_lvt l=20n nfin=200
Nin3n outp mid2n src3n vss nmos_lvt l=20n nfin=200
* 470 fins: about 0.9 mA a side at the gate voltage the loop sets
Ntail3p src3p tail3 vss vss nmos_lvt l=20n nfin=470
Ntail3n src3n tail3 vss vss nmos_lvt l=20n nfin=470
* 45 ohm linearises the pair for the full output level
Rdeg3 src3p src3n {45*rscale}
* The loads carry the pair current and the 100 uA ladder current with no
* bleeder, because a PMOS with 0.15 V across would compress the output.
Rload3p vdd outp {145*rscale}
Rload3n vdd outn {145*rscale}

* Output common-mode loop
* The loop sets the stage 3 tail current so that the output common mode
* is 0.79 vdd. The load drop then stays near 0.15 V at every resistor
* corner, which a fixed tail current would not hold.
Rsensep outp cmsense {40k*rscale}
Rsensen outn cmsense {40k*rscale}
Rsenselo cmsense vss {11.3k*rscale}
Rrefhi vdd cmref {71.2k*rscale}
Rreflo cmref vss {28.8k*rscale}
* 5 fins: 20 uA from the PMOS bias
Ncmtail cmtail pgate vdd vdd pmos_lvt l=20n nfin=5
* 8 fins each: PMOS inputs because the sensed levels sit near 0.2 V
Ncmin cmmir cmsense cmtail vdd pmos_lvt l=20n nfin=8
Nrefin tail3 cmref cmtail vdd pmos_lvt l=20n nfin=8
* 4 fins each: 2.5 uA a fin
Ncmdiode cmmir cmmir vss vss nmos_lvt l=20n nfin=4
Ncmmirror tail3 cmmir vss vss nmos_lvt l=20n nfin=4
* 200 fF makes the tail gate the dominant pole of the loop
Ccomp tail3 vss {200f*cscale}

Cw_pgate pgate vss {0.15f*wire_scale}
Cw_src1p src1p vss {0.15f*wire_scale}
Cw_src1n src1n vss {0.15f*wire_scale}
Cw_mid1p mid1p vss {0.15f*wire_scale}
Cw_mid1n mid1n vss {0.15f*wire_scale}
Cw_deg0 deg0 vss {0.15f*wire_scale}
Cw_deg1 deg1 vss {0.15f*wire_scale}
Cw_deg2 deg2 vss {0.15f*wire_scale}
Cw_deg3 deg3 vss {0.15f*wire_scale}
Cw_deg4 deg4 vss {0.15f*wire_scale}
Cw_sh0 sh0 vss {0.15f*wire_scale}
Cw_sh1 sh1 vss {0.15f*wire_scale}
Cw_sh2 sh2 vss {0.15f*wire_scale}
Cw_sh3 sh3 vss {0.15f*wire_scale}
Cw_sh4 sh4 vss {0.15f*wire_scale}
Cw_src2 src2 vss {0.15f*wire_scale}
Cw_mid2p mid2p vss {0.15f*wire_scale}
Cw_mid2n mid2n vss {0.15f*wire_scale}
Cw_src3p src3p vss {0.15f*wire_scale}
Cw_src3n src3n vss {0.15f*wire_scale}
Cw_tail3 tail3 vss {0.15f*wire_scale}
Cw_cmsense cmsense vss {0.15f*wire_scale}
Cw_cmref cmref vss {0.15f*wire_scale}
Cw_cmtail cmtail vss {0.15f*wire_scale}
Cw_cmmir cmmir vss {0.15f*wire_scale}
.ends vga
