* Variable-gain amplifier

.subckt vga inp inn outp outn gain0 gain1 gain2 gain3 gain4 ibias vdd vss
* Take the bias
* 10 fins: 2 uA a fin, the same density as the tails
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=10
* 10 fins: 1:1 copy of ibias into the PMOS diode
Npsink pgate ibias vss vss nmos_lvt l=20n nfin=10
* 10 fins: 2 uA a fin keeps the bleeders saturated down to a Vsd
* near 0.12 V
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=10

* Stage 1 pair
* 130 fins: 6 uA a fin for gm/Id near 10
Nin1p mid1n inp src1p vss nmos_lvt l=20n nfin=130
Nin1n mid1p inn src1n vss nmos_lvt l=20n nfin=130
* 400 fins: 40x the diode for 800 uA a side
Ntail1p src1p ibias vss vss nmos_lvt l=20n nfin=400
Ntail1n src1n ibias vss vss nmos_lvt l=20n nfin=400
* The PMOS bleeders carry 45% of the pair current, so the loads drop
* 0.17 V. The output then sits low enough that the stage 2 pair keeps
* its drains out of triode over the full swing at ss_hot.
Rload1p vdd mid1p {380*rscale}
Rload1n vdd mid1n {380*rscale}
* 180 fins: 18x the PMOS diode for 360 uA a side
Nbleed1p mid1p pgate vdd vdd pmos_lvt l=20n nfin=180
Nbleed1n mid1n pgate vdd vdd pmos_lvt l=20n nfin=180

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
* The large load raises the stage gain, so stage 1 swings less. The
* output then sits near 0.49 V, which leaves the bleeders saturated
* over the full swing and the stage 3 pair enough headroom.
Rload2p vdd mid2p {550*rscale}
Rload2n vdd mid2n {550*rscale}
* 300 fins: 600 uA a side
Nbleed2p mid2p pgate vdd vdd pmos_lvt l=20n nfin=300
Nbleed2n mid2n pgate vdd vdd pmos_lvt l=20n nfin=300

* Output stage
* 300 fins: 2.6 uA a fin for a low Vgs on the lower stage 2 output
Nin3p outn mid2p src3p vss nmos_lvt l=20n nfin=300
Nin3n outp mid2n src3n vss nmos_lvt l=20n nfin=300
* 470 fins: about 0.75 mA a side at the gate voltage the loop sets
Ntail3p src3p tail3 vss vss nmos_lvt l=20n nfin=470
Ntail3n src3n tail3 vss vss nmos_lvt l=20n nfin=470
* 120 ohm linearises the pair for the full output level
Rdeg3 src3p src3n {120*rscale}
* The loads carry the pair current and the 100 uA ladder current with no
* bleeder, because a PMOS with 0.15 V across would compress the output.
Rload3p vdd outp {145*rscale}
Rload3n vdd outn {145*rscale}

* Output expansion pair
* The loads can drop only about 0.14 V, so the output pair steers near
* 60% of its current at the outer level and compresses by about 4%.
* This small pair is cross-connected and deep in weak inversion. It
* saturates near the outer level, so it subtracts a smaller share of
* the gain there than at the inner level, which cancels most of the
* compression. It only uses 90 uA because its current also drops
* across the loads.
* 130 fins: 0.35 uA a fin
Nexpp outp mid2p srcx vss nmos_lvt l=20n nfin=130
Nexpn outn mid2n srcx vss nmos_lvt l=20n nfin=130
* 45 fins: 4.5x the diode for 90 uA
Ntailx srcx ibias vss vss nmos_lvt l=20n nfin=45

* Output common-mode loop
* The loop sets the stage 3 tail current so that the output common mode
* is 0.81 vdd. The load drop then stays near 0.135 V at every resistor
* corner, which a fixed tail current would not hold. The ratio keeps the
* output at 0.53 V or more at the low supply.
Rsensep outp cmsense {40k*rscale}
Rsensen outn cmsense {40k*rscale}
Rsenselo cmsense vss {11.3k*rscale}
Rrefhi vdd cmref {70.6k*rscale}
Rreflo cmref vss {29.4k*rscale}
* 10 fins: 20 uA from the PMOS bias
Ncmtail cmtail pgate vdd vdd pmos_lvt l=20n nfin=10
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
Cw_srcx srcx vss {0.15f*wire_scale}
Cw_tail3 tail3 vss {0.15f*wire_scale}
Cw_cmsense cmsense vss {0.15f*wire_scale}
Cw_cmref cmref vss {0.15f*wire_scale}
Cw_cmtail cmtail vss {0.15f*wire_scale}
Cw_cmmir cmmir vss {0.15f*wire_scale}
.ends vga
