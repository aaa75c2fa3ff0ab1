* ==========================================================================
* stepped_tone.spice  stepped single tone into the whole amplifier
* ==========================================================================
* Available power from p_start in p_step dB steps of n_per periods each.
* The tone starts at a zero crossing n_lead periods before t0, at the first
* step's level, so that the first step does not start from rest, and every
* step ends on a zero crossing, so the amplitude steps never jump the
* source voltage. The including deck sets low, lp, p_start, p_step, n_steps,
* n_lead, n_per, f0, t0, en_start, t_en and code.

.param t_step={n_per/f0}
.param t_end={t0 + n_steps*t_step}
.param t_begin={t0 - n_lead/f0}
.include ../spice/ribtune.spice
.include fixture.spice
.include source.spice

* 100 ohm available power P gives a source amplitude of sqrt(8 R P)
Bsig   sig    0      v = (time >= t_begin) * sqrt(800*pow(10, (p_start + p_step*max(0, floor((time - t0)/t_step)))/10 - 3)) * sin(2*pi*f0*(time - t0))
Vcm    cm     0      dc 0
Vlg    lg_s   0      {vdd*low}
Vlp    lp_s   0      {vdd*lp}

.option method=gear reltol=1e-4
.tran 10p {t_end} 0 20p
