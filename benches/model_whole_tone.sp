* ==========================================================================
* model_whole_tone.sp  whole amplifier on transistors: short stepped tone
* ==========================================================================
* The ac bench's fixture and source, with the model bench's tone. Each
* mode's tone starts from that mode's settled bias, which has the ac
* bench's window.

.param en_start={vdd} t_en=0 code=2
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice
.include model_tone.spice

Vsig   sig    tone   dc 0
Vcm    cm     0      dc 0
Vlp    lp_s   0      0

.option method=gear reltol=1e-4
.tran 10p {t_end} 0 20p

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
    echo "bias outside its window in $mode gain: no tone"
    quit
  end
  if ($low > 0) & (steer_op < vdd - 0.05)
    echo "steer not raised in low gain: no tone"
    quit
  end

  run
  let vsrc = v(sig)
  let vout = v(outp) - v(outn)
  set file = whole_tone_$mode
  wrdata $file vsrc vout
end
.endc
.end
