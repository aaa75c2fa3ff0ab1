* ==========================================================================
* model_va_tone.sp  Verilog-A model: the short stepped tone, three modes
* ==========================================================================

.include model_va_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach run 0 1 2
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
  run
  let vsrc = v(sig)
  let vout = v(outp) - v(outn)
  set file = model_window_$mode
  wrdata $file vsrc vout
end
.endc
.end
