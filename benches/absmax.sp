* ==========================================================================
* absmax.sp  terminal voltages under overdrive in high gain
* ==========================================================================

.param low=0 lp=0 en_start={vdd} t_en=0 p_start=-40 n_steps=18
.include absmax_deck.spice
.end
