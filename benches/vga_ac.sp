VGA gain and bandwidth over the gain code

.include header.sp
.include circuits/bias_gen.sp
.include circuits/ctle.sp
.include circuits/vga.sp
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

* CTLE drives the VGA so its input sees a real source and common mode
Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd vss bias_gen
Xstub_tap ib_tap vss bias_stub
Xstub_dco ib_dco vss bias_stub
Vinp ctlep vcm dc 0 ac 0.5
Vinn ctlen vcm dc 0 ac -0.5
Xctle ctlep ctlen eqp eqn vcm peak0 peak1 peak2 cal ib_ctle vdd vss ctle
Xvga eqp eqn outp outn gain0 gain1 gain2 gain3 gain4 ib_vga vdd vss vga

* Tap ladder and slicer load
Iladp outp 0 100u
Iladn outn 0 100u
Cladp outp 0 30f
Cladn outn 0 30f

.csparam supply = {vdd}

* At ff_cold with R and C 15% high the operating point failed with singular matrices at the CTLE's calibration
* switch (crossed-corner run); the 1 GOhm node shunt carries under 1 nA.
.options rshunt=1e9

.control
set noaskquit
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  setplot const
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = supply * (bits % 2)
    alter vgain$bit dc = $&level
    let bits = floor(bits / 2)
  end
  ac dec 40 1e7 6e10
  let gain_db = db(v(outp) - v(outn)) - db(v(eqp) - v(eqn))
  let dc_db = gain_db[0]
  let limit = dc_db - 3
  let bw = -1
  meas ac bw when gain_db = $&limit fall = last
  if bw < 0
    echo ERROR: vga_bw_ghz_g$code measure failed
  end
  let bw_ghz = bw / 1e9
  echo vga_gain_db_g$code = $&dc_db
  echo vga_bw_ghz_g$code = $&bw_ghz
  destroy all
end
.endc
.end
