* ==========================================================================
* two_tone.spice  two equal tones of the model bench, both gain modes
* ==========================================================================
* Each tone has p_two dBm of available power in high gain and p_two_low dBm
* in low gain, v(mode) selecting. v(use_two) gates both. The tones sit
* between nodes two and tone, so that the including deck can put them in
* series with its other drives. The deck sets f_low, f_high, p_two and
* p_two_low.

* 100 ohm available power P gives a source amplitude of sqrt(8 R P)
.param a_two={sqrt(800*pow(10, p_two/10 - 3))}
.param a_two_low={sqrt(800*pow(10, p_two_low/10 - 3))}

Btwo   two    tone   v = v(use_two) * ((v(mode) > 0.5) ? a_two_low : a_two) * (sin(2*pi*f_low*time) + sin(2*pi*f_high*time))
