CTLE level compression at the outer PAM4 input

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

* Codes: gain 11, peak 7, cal off
Vpeak0 peak0 0 0
Vpeak1 peak1 0 0
Vpeak2 peak2 0 0
Vcal cal 0 0
Vgain0 gain0 0 {vdd}
Vgain1 gain1 0 {vdd}
Vgain2 gain2 0 0
Vgain3 gain3 0 {vdd}
Vgain4 gain4 0 0

* Slow differential drive around the CTLE input bias
Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd vss bias_gen
Xstub_dco ib_dco vss bias_stub
Vdrive drive 0 0
Edrivep ctlep vcm drive 0 0.5
Edriven ctlen vcm drive 0 -0.5
Xctle ctlep ctlen eqp eqn vcm peak0 peak1 peak2 cal ib_ctle vdd vss ctle

* VGA and tap ladder behind the CTLE
Xvga eqp eqn outp outn gain0 gain1 gain2 gain3 gain4 ib_vga vdd vss vga
Vmon0 mon0 0 0
Vmon1 mon1 0 0
Vmon2 mon2 0 0
Vmon3 mon3 0 0
Vmon4 mon4 0 {vdd}
Xladder outp outn hip hin midp midn lop lon monp monn mon0 mon1 mon2 mon3 mon4 cal ib_tap vdd vss tap_ladder

.csparam supply = {vdd}

.control
set noaskquit
foreach code 7
  setplot const
  let bits = $code
  foreach bit 0 1 2
    let level = supply * (bits % 2)
    alter vpeak$bit dc = $&level
    let bits = floor(bits / 2)
  end
  dc vdrive -0.3 0.3 0.001
  let out = v(eqp) - v(eqn)
  let outer = 0
  let outer_neg = 0
  let inner = 0
  let inner_neg = 0
  meas dc outer find out at = 0.2
  meas dc outer_neg find out at = -0.2
  meas dc inner find out at = 0.0666667
  meas dc inner_neg find out at = -0.0666667
  if inner = 0 | inner_neg = 0
    echo ERROR: ctle inner level measure failed at peak code $code
  end
  let compression = 100 * (1 - (outer - outer_neg) / (3 * (inner - inner_neg)))
  let outer_mv = 1000 * (outer - outer_neg) / 2
  echo ctle_compression_pct_p$code = $&compression
  echo ctle_outer_output_mv_p$code = $&outer_mv

  * Chain levels at the VGA output for a 150 mV outer level
  let chain = v(outp) - v(outn)
  let chain_in = 0
  let chain_in_neg = 0
  meas dc chain_in when chain = 0.15 cross = 1
  meas dc chain_in_neg when chain = -0.15 cross = 1
  if chain_in = 0 | chain_in_neg = 0
    echo ERROR: chain outer level not reached at peak code $code
  end
  let third = chain_in / 3
  let third_neg = chain_in_neg / 3
  let chain_inner = 0
  let chain_inner_neg = 0
  meas dc chain_inner find chain at = $&third
  meas dc chain_inner_neg find chain at = $&third_neg
  let chain_compression = 100 * (1 - 0.3 / (3 * (chain_inner - chain_inner_neg)))
  echo chain_compression_pct_g11_p$code = $&chain_compression
  destroy all
end
.endc
.end
