* ==========================================================================
* model_whole.sp  whole amplifier on transistors: gain, rejection, noise
* ==========================================================================
* The ac bench's fixture, source, bias windows, gain measure and rejection,
* in high gain, low gain, low power, and low gain in low power, each mode
* through alterparam and reset. Noise runs in high gain at both powers.
* Every figure is read at 900 MHz, so the ac runs hold three points around
* it. Default solver on purpose, because KLU breaks .noise. Each figure is
* kept as a string as soon as its meas has been checked, because later
* analyses add plots.

.param en_start={vdd} t_en=0 code=2 low=0 lp=0
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

Vsig   sig    0      dc 0 ac 1
Vcm    cm     0      dc 0 ac 0
Vlg    lg_s   0      {vdd*low}
Vlp    lp_s   0      {vdd*lp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set figures_ok = 1

foreach run 0 1 2 3
  set mode = high
  if $run = 1
    set mode = low
    alterparam low=1
    reset
  end
  if $run = 2
    set mode = lp
    alterparam low=0
    alterparam lp=1
    reset
  end
  if $run = 3
    set mode = low_lp
    alterparam low=1
    reset
  end

  * bias window of the power mode, and steer raised in low gain
  op
  .include window.spice
  let steer_op = v(xdut.steer)
  print steer_op
  if $bias_ok = 0
    set figures_ok = 0
    echo "bias outside its window in mode $mode"
  end
  if ($run = 1) | ($run = 3)
    if steer_op < vdd - 0.05
      set figures_ok = 0
      echo "steer not raised in mode $mode"
    end
  end

  * differential drive, and the pins' share of the source
  alter vcm ac=0
  alter vsig ac=1
  ac lin 3 899meg 901meg
  .include gain.spice
  let vpin = v(inp) - v(inn)
  let vsrc = v(sig)
  if $run = 0
    wrdata whole_ac.txt vpin vsrc
  end
  if $run = 2
    wrdata whole_ac_lp.txt vpin vsrc
  end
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

  * common-mode drive
  alter vsig ac=0
  alter vcm ac=1
  ac lin 3 899meg 901meg
  let vcm_in = (v(inp) + v(inn)) / 2
  let ccm = db(((v(outp) + v(outn)) / 2) / vcm_in)
  let cdm = db((v(outp) - v(outn)) / vcm_in)
  let cm_cm = 1e30
  let cm_dm = 1e30
  meas ac cm_cm find ccm at=900meg
  meas ac cm_dm find cdm at=900meg
  if (cm_cm > 1e29) | (cm_dm > 1e29)
    set figures_ok = 0
    echo "common-mode measurement failed in mode $mode"
  end
  let cmrr = $gain_now - max(cm_cm, cm_dm)
  set cmrr_$mode = $&cmrr

  * noise against the differential source voltage
  alter vcm ac=0
  alter vsig ac=1
  if $run = 0
    noise v(outp,outn) vsig lin 3 899meg 901meg
    setplot previous
    wrdata whole_noise.txt inoise_spectrum
  end
  if $run = 2
    noise v(outp,outn) vsig lin 3 899meg 901meg
    setplot previous
    wrdata whole_noise_lp.txt inoise_spectrum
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
