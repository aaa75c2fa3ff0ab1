* ==========================================================================
* model_whole_two_tone.sp  whole amplifier on transistors: two tones
* ==========================================================================
* The ac bench's fixture and source with the model bench's two tones, each
* mode from its own settled bias, brought up by alterparam and reset as in
* model_whole_tone.sp. An op after altering the mode source of the running
* circuit read 16 mA in low gain at tt. The tones
* start at zero time and run for t_two. The bench sets f_low, f_high,
* p_two, p_two_low and t_two.

.param en_start={vdd} t_en=0 code=2
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice
.include two_tone.spice

Vsig   sig    two    dc 0
Vtone  tone   0      dc 0
Vcm    cm     0      dc 0
.param gain_mode=0
Vmode  mode   0      dc {gain_mode}
Vtwo   use_two  0    dc 1
Blg    lg_s   0      v = v(mode) * v(vdd)
Vlp    lp_s   0      dc 0

* A 20 ps step limit leaves about -100 dBc of numerical noise around the
* band, which moved the high-gain IIP3 by 0.5 dB between 125 ns windows.
* At 10 ps it moved by 0.02 dB, for about 20 percent more run time.
.option method=gear reltol=1e-4
.tran 10p {t_two} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach low 0 1
  set mode = high
  if $low > 0
    set mode = low
    alterparam gain_mode=1
    reset
  end
  save sig outp outn vdd lp_s xdut.vcas xdut.steer vdd#branch

  * bias window
  op
  .include window.spice
  let steer_op = v(xdut.steer)
  print steer_op
  if $bias_ok = 0
    echo "bias outside its window in $mode gain: no two tones"
    quit
  end
  if ($low > 0) & (steer_op < vdd - 0.05)
    echo "steer not raised in low gain: no two tones"
    quit
  end

  run
  let vsrc = v(sig)
  let vout = v(outp) - v(outn)
  set file = whole_two_tone_$mode
  wrdata $file vsrc vout
end
.endc
.end
