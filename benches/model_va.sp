* ==========================================================================
* model_va.sp  Verilog-A model: gain, rejection, noise, two tones, every mode
* ==========================================================================

.include model_va_fixture.spice
.csparam two_time={t_two}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set figures_ok = 1

* High gain, low gain, low power, and low gain in low power. The two tones
* run at full power only.
foreach run 0 1 2 3
  set mode = high
  if $run = 1
    set mode = low
    alter vmode dc=1
  end
  if $run = 2
    set mode = lp
    alter vmode dc=0
    alter vpower dc=1
  end
  if $run = 3
    set mode = low_lp
    alter vmode dc=1
  end

  * operating point window
  op
  let voutp_op = v(outp)
  let voutn_op = v(outn)
  print voutp_op voutn_op
  if (abs(voutp_op - v(ocm)) > 1m) | (abs(voutn_op - v(ocm)) > 1m) | (voutp_op < 0.3) | (voutp_op > 1.0)
    set figures_ok = 0
    echo "outputs off their common mode in mode $mode"
  end

  * differential gain
  alter vsig ac=1
  alter vcm ac=0
  ac lin 3 899meg 901meg
  .include gain.spice
  let gain_source = db((v(outp) - v(outn)) / v(sig))
  let source_900 = 1e30
  meas ac source_900 find gain_source at=900meg
  if (dm_900 > 1e29) | (source_900 > 1e29)
    set figures_ok = 0
    echo "gain measurement failed in mode $mode"
  end
  let gain = dm_900
  set gain_now = $&gain
  set gain_$mode = $gain_now
  set source_now = $&source_900
  set source_$mode = $source_now

  * common-mode gain, the model being symmetric
  alter vsig ac=0
  alter vcm ac=1
  ac lin 3 899meg 901meg
  let vcm_in = (v(inp) + v(inn)) / 2
  let ccm = db(((v(outp) + v(outn)) / 2) / vcm_in)
  let cm_cm = 1e30
  meas ac cm_cm find ccm at=900meg
  if cm_cm > 1e29
    set figures_ok = 0
    echo "common-mode measurement failed in mode $mode"
  end
  let cmrr = $gain_now - cm_cm
  set cmrr_$mode = $&cmrr

  * noise against the differential source voltage, high gain only
  alter vcm ac=0
  alter vsig ac=1
  if $run = 0
    noise v(outp,outn) vsig lin 3 899meg 901meg
    setplot previous
    wrdata model_noise.txt inoise_spectrum
  end
  if $run = 2
    noise v(outp,outn) vsig lin 3 899meg 901meg
    setplot previous
    wrdata model_noise_lp.txt inoise_spectrum
  end

  * two tones
  if $run < 2
    alter vuse dc=0
    alter vtwo dc=1
    tran 10p $&two_time 0 10p
    let vsrc = v(sig)
    let vout = v(outp) - v(outn)
    set file = model_two_tone_$mode
    wrdata $file vsrc vout
    alter vtwo dc=0
    alter vuse dc=1
  end
end

if $figures_ok = 1
  echo "gain_db = $gain_high"
  echo "cmrr_db = $cmrr_high"
  echo "gain_low_db = $gain_low"
  echo "cmrr_low_db = $cmrr_low"
  echo "gain_lp_db = $gain_lp"
  echo "cmrr_lp_db = $cmrr_lp"
  echo "gain_low_lp_db = $gain_low_lp"
  echo "cmrr_low_lp_db = $cmrr_low_lp"
  echo "source_gain_db = $source_high"
  echo "source_gain_low_db = $source_low"
  echo "source_gain_lp_db = $source_lp"
else
  echo "no figure"
end
.endc
.end
