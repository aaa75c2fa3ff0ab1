* ==========================================================================
* absmax_low.sp  terminal voltages under overdrive in low gain
* ==========================================================================

.param low=1 lp=0 en_start={vdd} t_en=0 p_start=-30 n_steps=18
.include absmax_deck.spice
.end
