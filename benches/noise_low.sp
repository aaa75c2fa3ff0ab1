* ==========================================================================
* noise_low.sp  noise figure at 900 MHz in low gain
* ==========================================================================

.param low=1 lp=0
.include noise_deck.spice
.end
