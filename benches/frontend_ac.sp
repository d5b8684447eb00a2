Termination to VGA output small-signal gain

.include header.sp
.include circuits/rx_pad.sp
.include circuits/rx_term.sp
.include circuits/ac_couple.sp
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

* Line source, 50 ohm a side at 0.35 V common mode
Vlinep linep 0 dc 0.35 ac 0.5
Vlinen linen 0 dc 0.35 ac -0.5
Rlinep linep rxp 50
Rlinen linen rxn 50

* Receive chain
Xpad rxp rxn vdd vss rx_pad
Xterm rxp rxn vdd vss rx_term
Xbias iref ib_ctle ib_vga ib_tap ib_dco vdd vss bias_gen
Xstub_tap ib_tap vss bias_stub
Xstub_dco ib_dco vss bias_stub
Xcouple rxp rxn ctlep ctlen vcm vdd vss ac_couple
Xctle ctlep ctlen eqp eqn vcm peak0 peak1 peak2 cal ib_ctle vdd vss ctle
Xvga eqp eqn outp outn gain0 gain1 gain2 gain3 gain4 ib_vga vdd vss vga

* Tap ladder load
Iladp outp 0 100u
Iladn outn 0 100u
Cladp outp 0 30f
Cladn outn 0 30f

.csparam supply = {vdd}

.control
set noaskquit

* Sweep the peak code at gain code 8
alter vgain3 dc = $&supply
foreach code 0 1 2 3 4 5 6 7
  setplot const
  let bits = $code
  foreach bit 0 1 2
    let level = supply * (bits % 2)
    alter vpeak$bit dc = $&level
    let bits = floor(bits / 2)
  end
  ac dec 40 1e5 4e10
  let gain_db = db(v(outp) - v(outn)) - db(v(rxp) - v(rxn))
  let g_low = -1000
  let g8 = -1000
  meas ac g_low find gain_db at = 1e8
  meas ac g8 find gain_db at = 8e9
  if g_low < -999
    echo ERROR: fe_gain_db_100m_g8_p$code measure failed
  end
  if g8 < -999
    echo ERROR: fe_gain_db_8g_g8_p$code measure failed
  end
  let rise = g8 - g_low
  echo fe_gain_db_100m_g8_p$code = $&g_low
  echo fe_gain_db_8g_g8_p$code = $&g8
  echo fe_rise_db_g8_p$code = $&rise
  destroy all
end

* Sweep the gain code at peak code 4
setplot const
alter vpeak0 dc = 0
alter vpeak1 dc = 0
alter vpeak2 dc = $&supply
foreach code 0 4 8 10 12 14 16 20 24 31
  setplot const
  let bits = $code
  foreach bit 0 1 2 3 4
    let level = supply * (bits % 2)
    alter vgain$bit dc = $&level
    let bits = floor(bits / 2)
  end
  ac dec 40 1e5 4e10
  let gain_db = db(v(outp) - v(outn)) - db(v(rxp) - v(rxn))
  let g_low = -1000
  let g8 = -1000
  meas ac g_low find gain_db at = 1e8
  meas ac g8 find gain_db at = 8e9
  if g_low < -999
    echo ERROR: fe_gain_db_100m_p4_g$code measure failed
  end
  if g8 < -999
    echo ERROR: fe_gain_db_8g_p4_g$code measure failed
  end
  echo fe_gain_db_100m_p4_g$code = $&g_low
  echo fe_gain_db_8g_p4_g$code = $&g8
  destroy all
end

* Open the calibration input gates at peak 4, gain 8
setplot const
alter vgain0 dc = 0
alter vgain1 dc = 0
alter vgain2 dc = 0
alter vgain3 dc = $&supply
alter vgain4 dc = 0
alter vcal dc = $&supply
ac dec 40 1e5 4e10
let gain_db = db(v(outp) - v(outn)) - db(v(rxp) - v(rxn))
let g_low = -1000
let g8 = -1000
meas ac g_low find gain_db at = 1e8
meas ac g8 find gain_db at = 8e9
if g_low < -999
  echo ERROR: fe_cal_gain_db_100m measure failed
end
if g8 < -999
  echo ERROR: fe_cal_gain_db_8g measure failed
end
echo fe_cal_gain_db_100m = $&g_low
echo fe_cal_gain_db_8g = $&g8
op
let offset_mv = 1000 * (v(outp) - v(outn))
let input_mv = 1000 * (v(ctlep) - v(ctlen))
echo fe_cal_input_diff_mv = $&input_mv
echo fe_cal_output_diff_mv = $&offset_mv
.endc
.end
