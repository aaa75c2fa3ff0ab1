* ==========================================================================
* model_whole_tone.sp  whole amplifier on transistors: short stepped tone
* ==========================================================================
* The ac bench's fixture and source, with the model bench's tone, in high
* gain, low gain and low power. Each mode's tone starts from that mode's
* settled bias, which has the ac bench's window for its power mode.
*
* Each mode is brought up by alterparam and reset. An op after altering the
* mode sources of the running circuit read -1.2 mA in low power at tt, and
* 18 mA in low gain at ff_cold, against 4.8 and 11.7 mA from a fresh one.

.param en_start={vdd} t_en=0 code=2
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice
.include model_tone.spice

Vsig   sig    tone   dc 0
Vcm    cm     0      dc 0

.option method=gear reltol=1e-4
.tran 10p {t_end} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach run 0 1 2
  set mode = high
  if $run = 1
    set mode = low
    alterparam gain_mode=1
    reset
  end
  if $run = 2
    set mode = lp
    alterparam gain_mode=0
    alterparam power_mode=1
    reset
  end
  save sig outp outn vdd lp_s xdut.vcas xdut.steer vdd#branch

  * bias window
  op
  .include window.spice
  let steer_op = v(xdut.steer)
  print steer_op
  if $bias_ok = 0
    echo "bias outside its window in mode $mode: no tone"
    quit
  end
  if ($run = 1) & (steer_op < vdd - 0.05)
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
