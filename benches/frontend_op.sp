Front-end operating point

.include header.sp
.include circuits/bias_gen.sp
.include circuits/ac_couple.sp
.include circuits/ctle.sp
.include circuits/vga.sp
.include benches/fixtures.inc

* Supplies and host reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vctle_sup vdd vdd_ctle 0
Vvga_sup vdd vdd_vga 0
Vbias_sup vdd vdd_bias 0
Iref vdd iref {20u/rscale}

* Codes: peak 4, gain 16, cal off
Vpeak0 peak0 0 0
Vpeak1 peak1 0 0
Vpeak2 peak2 0 {vdd}
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0
Vgain3 gain3 0 0
Vgain4 gain4 0 {vdd}
Vcal cal 0 0

* Chain at rest
Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd_bias vss bias_gen
Vib2 ib_tap tap_load 0
Vib3 ib_dco dco_load 0
Xstub_tap tap_load vss bias_stub
Xstub_dco dco_load vss bias_stub
Vinp rxp 0 0.35
Vinn rxn 0 0.35
Xcouple rxp rxn ctlep ctlen vcm vdd vss ac_couple
Xctle ctlep ctlen eqp eqn vcm peak0 peak1 peak2 cal ib_ctle vdd_ctle vss ctle
Xvga eqp eqn outp outn gain0 gain1 gain2 gain3 gain4 ib_vga vdd_vga vss vga

* Tap ladder load
Iladp outp 0 100u
Iladn outn 0 100u
Cladp outp 0 30f
Cladn outn 0 30f

.control
set noaskquit
op

* Common modes
let vcm_v = v(vcm)
let ctle_out_cm = (v(eqp) + v(eqn)) / 2
let vga_mid1_cm = (v(xvga.mid1p) + v(xvga.mid1n)) / 2
let vga_mid2_cm = (v(xvga.mid2p) + v(xvga.mid2n)) / 2
let vga_out_cm = (v(outp) + v(outn)) / 2
echo fe_vcm_v = $&vcm_v
echo fe_ctle_out_cm_v = $&ctle_out_cm
echo fe_vga_mid1_cm_v = $&vga_mid1_cm
echo fe_vga_mid2_cm_v = $&vga_mid2_cm
echo fe_vga_out_cm_v = $&vga_out_cm

* Tail margins, Vds minus Vdsat
let ctle_tail = v(xctle.srcp) - @n.xctle.ntailp[vdssat]
let vga1_tail = v(xvga.src1p) - @n.xvga.ntail1p[vdssat]
let vga2_tail = v(xvga.src2) - @n.xvga.ntail2[vdssat]
let vga3_tail = v(xvga.src3p) - @n.xvga.ntail3p[vdssat]
let tail3_gate = v(xvga.tail3)
let pair3_vds = v(outn) - v(xvga.src3p) - @n.xvga.nin3p[vdssat]
let bleed2_vsd = v(vdd) - v(xvga.mid2p) - abs(@n.xvga.nbleed2p[vdssat])
echo fe_ctle_tail_margin_v = $&ctle_tail
echo fe_vga1_tail_margin_v = $&vga1_tail
echo fe_vga2_tail_margin_v = $&vga2_tail
echo fe_vga3_tail_margin_v = $&vga3_tail
echo fe_vga3_pair_margin_v = $&pair3_vds
echo fe_vga3_tail_gate_v = $&tail3_gate
echo fe_vga2_bleed_margin_v = $&bleed2_vsd

* Bias outputs
let ib0_v = v(ib_ctle)
let ib1_v = v(ib_vga)
let ib2_ua = 1e6 * i(vib2)
let ib3_ua = 1e6 * i(vib3)
echo fe_ib0_port_v = $&ib0_v
echo fe_ib1_port_v = $&ib1_v
echo fe_ib2_ua = $&ib2_ua
echo fe_ib3_ua = $&ib3_ua
let ib2_margin = v(xbias.pd2) - v(ib_tap) - abs(@n.xbias.nout2cas[vdssat])
echo fe_ib2_cascode_margin_v = $&ib2_margin

* Supply current and power
let ctle_ma = 1e3 * i(vctle_sup)
let vga_ma = 1e3 * i(vvga_sup)
let bias_ma = 1e3 * i(vbias_sup)
let chain_mw = (ctle_ma + vga_ma) * v(vdd)
echo fe_ctle_ma = $&ctle_ma
echo fe_vga_ma = $&vga_ma
echo fe_bias_ma = $&bias_ma
echo fe_ctle_vga_mw = $&chain_mw
.endc
.end
