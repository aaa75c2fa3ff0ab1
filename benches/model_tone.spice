* ==========================================================================
* model_tone.spice  short stepped tone of the model bench, three modes
* ==========================================================================
* Step n is at p_start_high + p_step*n in high gain, p_start_low + p_step*n
* in low gain and p_start_lp + p_step*n in low power, each n_per periods
* long and ending on a zero crossing. The small-signal reference is the ac
* gain, so there is no small step. The tone starts n_lead periods before t0
* at the first step's level, so that the first step does not start from
* rest. v(mode) drives low_gain through lg_s and v(power) drives low_power
* through lp_s, and together they select the levels, so one alter of Vmode
* or Vpower, or one alterparam of gain_mode or power_mode, switches the
* whole deck. v(use_step) gates the tone. The including deck sets f0,
* t0, n_lead, n_per, n_steps, p_step and the three starts.

.param t_step={n_per/f0}
.param t_end={t0 + n_steps*t_step}
.param t_begin={t0 - n_lead/f0}

.param gain_mode=0 power_mode=0
Vmode    mode      0  dc {gain_mode}
Vpower   power     0  dc {power_mode}
Vuse     use_step  0  dc 1
Blg      lg_s      0  v = v(mode) * v(vdd)
Blp      lp_s      0  v = v(power) * v(vdd)

* 100 ohm available power P gives a source amplitude of sqrt(8 R P)
Btone    tone      0  v = v(use_step) * (time >= t_begin) * sqrt(800*pow(10, (((v(power) > 0.5) ? p_start_lp : ((v(mode) > 0.5) ? p_start_low : p_start_high)) + p_step*max(0, floor((time - t0)/t_step)))/10 - 3)) * sin(2*pi*f0*(time - t0))
