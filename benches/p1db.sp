* ==========================================================================
* p1db.sp  input compression in high gain
* ==========================================================================

.param low=0 p_start=-30 n_steps=12 lp=0
.include p1db_deck.spice
.end
