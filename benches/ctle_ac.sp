CTLE gain, peaking and bandwidth over the peak code

.include header.sp
.include circuits/bias_gen.sp
.include circuits/ctle.sp
.include circuits/vga.sp
.include benches/fixtures.inc

* Supplies and host reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref {20u/rscale}

* Codes: VGA at code 16, cal off
Vpeak0 peak0 0 0
Vpeak1 peak1 0 0
Vpeak2 peak2 0 0
Vcal cal 0 0
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0
Vgain3 gain3 0 0
Vgain4 gain4 0 {vdd}

* CTLE driven on its own bias, loaded by the VGA
Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd vss bias_gen
Xstub_tap ib_tap vss bias_stub
Xstub_dco ib_dco vss bias_stub
Vinp ctlep vcm dc 0 ac 0.5
Vinn ctlen vcm dc 0 ac -0.5
Xctle ctlep ctlen eqp eqn vcm peak0 peak1 peak2 cal ib_ctle vdd vss ctle
Xvga eqp eqn outp outn gain0 gain1 gain2 gain3 gain4 ib_vga vdd vss vga
Iladp outp 0 100u
Iladn outn 0 100u
Cladp outp 0 30f
Cladn outn 0 30f

.csparam supply = {vdd}

.control
set noaskquit
foreach code 0 1 2 3 4 5 6 7
  setplot const
  let bits = $code
  foreach bit 0 1 2
    let level = supply * (bits % 2)
    alter vpeak$bit dc = $&level
    let bits = floor(bits / 2)
  end
  ac dec 40 1e7 1e12
  let gain_db = db(v(eqp) - v(eqn))
  let dc_db = gain_db[0]
  let limit = dc_db - 3
  let bw = -1
  let g8 = -1000
  meas ac bw when gain_db = $&limit fall = last
  meas ac g8 find gain_db at = 8e9
  meas ac gmax max gain_db
  if bw < 0
    echo ERROR: ctle_bw_ghz_p$code measure failed
  end
  if g8 < -999
    echo ERROR: ctle_g8_db_p$code measure failed
  end
  let bw_ghz = bw / 1e9
  let peak_db = g8 - dc_db
  let gmax_db = gmax - dc_db
  echo ctle_dc_db_p$code = $&dc_db
  echo ctle_g8_db_p$code = $&g8
  echo ctle_peak_db_p$code = $&peak_db
  echo ctle_max_over_dc_db_p$code = $&gmax_db
  echo ctle_bw_ghz_p$code = $&bw_ghz
  destroy all
end
.endc
.end
