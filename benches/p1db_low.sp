* ==========================================================================
* p1db_low.sp  input compression in low gain
* ==========================================================================

.param low=1 p_start=-16 n_steps=10 lp=0
.include p1db_deck.spice
.end
