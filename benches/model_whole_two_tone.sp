* ==========================================================================
* model_whole_two_tone.sp  whole amplifier on transistors: two tones
* ==========================================================================
* The ac bench's fixture and source with the model bench's two tones, each
* mode from its own settled bias, as in model_whole_tone.sp. The tones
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
Vmode  mode   0      dc 0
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
save sig outp outn xdut.vcas xdut.steer vdd#branch

foreach low 0 1
  set mode = high
  if $low > 0
    set mode = low
    alter vmode dc=1
  end

  * bias window
  op
  let idd_op = -i(vdd)
  let vcas_op = v(xdut.vcas)
  let steer_op = v(xdut.steer)
  print idd_op vcas_op steer_op
  if (idd_op < 6m) | (idd_op > 14m) | (vcas_op < vdd - 0.05) | (vcas_op > vdd + 0.01)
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
