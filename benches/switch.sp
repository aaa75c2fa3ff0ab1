* ==========================================================================
* switch.sp  gain step settling under a -40 dBm tone
* ==========================================================================

.param en_start={vdd} t_en=0 code=2 lp=0
.param f0=900meg p_dbm=-40
.param t_low=40n t_high=160n t_stop=280n
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

* 100 ohm available power P gives a source amplitude of sqrt(8 R P)
Vsig   sig    0      dc 0 sin(0 {sqrt(800*pow(10, p_dbm/10 - 3))} {f0})
Vcm    cm     0      dc 0
Vlg    lg_s   0      pulse(0 {vdd} {t_low} 1n 1n {t_high - t_low - 1n} 1)
Vlp    lp_s   0      {vdd*lp}

.option method=gear reltol=1e-4
.tran 10p {t_stop} 0 20p

.control
set num_threads=1

* bias window in high gain
op
.include window.spice

* tone with low_gain raised and lowered
if $bias_ok = 1
  save outp outn low_gain vdd#branch
  run
  let vout = v(outp) - v(outn)
  let vlg = v(low_gain)
  let idd = -i(vdd)
  set wr_singlescale
  set wr_vecnames
  wrdata switch.txt vout vlg idd
else
  echo "bias outside its window: no waveform"
end
.endc
.end
