* ==========================================================================
* absmax_lp.sp  terminal voltages under overdrive in low power
* ==========================================================================

.param low=0 lp=1 en_start={vdd} t_en=0 p_start=-40 n_steps=18
.include absmax_deck.spice
.end
