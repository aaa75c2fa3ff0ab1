* ==========================================================================
* p1db_lp.sp  input compression in low power
* ==========================================================================

.param low=0 lp=1 p_start=-28 n_steps=10
.include p1db_deck.spice
.end
