VGA level compression at the outer PAM4 level

.include header.sp
.include circuits/bias_gen.sp
.include circuits/ctle.sp
.include circuits/vga.sp
.include circuits/tap_ladder.sp
.include benches/fixtures.inc

* Supplies and host reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref {20u/rscale}

* Codes
Vpeak0 peak0 0 0
Vpeak1 peak1 0 0
Vpeak2 peak2 0 0
Vcal cal 0 0
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0
Vgain3 gain3 0 0
Vgain4 gain4 0 0

* Idle CTLE sets the VGA input common mode
Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd vss bias_gen
Xstub_dco ib_dco vss bias_stub
Xctle vcm vcm eqp_ref eqn_ref vcm peak0 peak1 peak2 cal ib_ctle vdd vss ctle

* Slow differential drive around that common mode
Vdrive drive 0 0
Edrivep vgap eqp_ref drive 0 0.5
Edriven vgan eqp_ref drive 0 -0.5
Xvga vgap vgan outp outn gain0 gain1 gain2 gain3 gain4 ib_vga vdd vss vga

* Tap ladder load at the middle monitor code
Vmon0 mon0 0 0
Vmon1 mon1 0 0
Vmon2 mon2 0 0
Vmon3 mon3 0 0
Vmon4 mon4 0 {vdd}
Xladder outp outn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 cal ib_tap vdd vss tap_ladder

.csparam supply = {vdd}

.control
set noaskquit

* Report the output common mode at rest
op
let out_cm = (v(outp) + v(outn)) / 2
echo vga_out_cm_v = $&out_cm

foreach code 0 6 8 11 16 20 24 31
  setplot const
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = supply * (bits % 2)
    alter vgain$bit dc = $&level
    let bits = floor(bits / 2)
  end
  dc vdrive -0.8 0.8 0.0005
  let out = v(outp) - v(outn)
  let outer_in = -1
  let outer_in_neg = 1
  meas dc outer_in when out = 0.15 cross = 1
  meas dc outer_in_neg when out = -0.15 cross = 1
  if outer_in < 0
    echo ERROR: vga outer level not reached at code $code
  end
  if outer_in_neg > 0
    echo ERROR: vga negative outer level not reached at code $code
  end
  let inner_in = outer_in / 3
  let inner_in_neg = outer_in_neg / 3
  let out_inner = -1
  let out_inner_neg = 1
  meas dc out_inner find out at = $&inner_in
  meas dc out_inner_neg find out at = $&inner_in_neg
  if out_inner < 0
    echo ERROR: vga inner level measure failed at code $code
  end
  if out_inner_neg > 0
    echo ERROR: vga negative inner level measure failed at code $code
  end
  let compression = 100 * (1 - 0.3 / (3 * (out_inner - out_inner_neg)))
  let upper_ratio = (0.15 - out_inner) / (out_inner - out_inner_neg)
  let lower_ratio = (out_inner_neg + 0.15) / (out_inner - out_inner_neg)
  let input_mv = 1000 * (outer_in - outer_in_neg) / 2
  echo vga_compression_pct_g$code = $&compression
  echo vga_upper_step_ratio_g$code = $&upper_ratio
  echo vga_lower_step_ratio_g$code = $&lower_ratio
  echo vga_outer_input_mv_g$code = $&input_mv
  destroy all
end
.endc
.end
