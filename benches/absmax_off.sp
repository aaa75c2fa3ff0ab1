* ==========================================================================
* absmax_off.sp  terminal voltages under a blocker with en low
* ==========================================================================
* en rises at t_en, 1 s after the start, so it stays low for the whole run.

.param low=0 lp=0 en_start=0 t_en=1 p_start=-20 n_steps=18
.include absmax_deck.spice
.end
