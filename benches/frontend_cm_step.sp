VGA output common-mode loop step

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

* Tap ladder load, stepped by 50 uA a side for 3 ns
Iladp outp 0 pulse(100u 150u 1n 20p 20p 3n 10n)
Iladn outn 0 pulse(100u 150u 1n 20p 20p 3n 10n)
Cladp outp 0 30f
Cladn outn 0 30f

.control
set noaskquit
tran 1p 7n
let cm = (v(outp) + v(outn)) / 2
let before = -1
let dip = -1
let held = -1
let peak = -1
let after = -1
meas tran before find cm at = 0.99n
meas tran dip min cm from = 1n to = 4n
meas tran held find cm at = 3.99n
meas tran peak max cm from = 4n to = 7n
meas tran after find cm at = 6.99n
if before < 0 | dip < 0 | held < 0 | peak < 0 | after < 0
  echo ERROR: common-mode step measure failed
end
let dip_mv = 1000 * (before - dip)
let held_mv = 1000 * (before - held)
let overshoot_mv = 1000 * (peak - before)
let settle_mv = 1000 * (after - before)
echo fe_cm_before_v = $&before
echo fe_cm_step_dip_mv = $&dip_mv
echo fe_cm_step_held_mv = $&held_mv
echo fe_cm_release_peak_mv = $&overshoot_mv
echo fe_cm_release_left_mv = $&settle_mv
.endc
.end
