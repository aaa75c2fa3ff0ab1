* ==========================================================================
* noise_lp.sp  noise figure at 900 MHz in low power
* ==========================================================================

.param low=0 lp=1
.include noise_deck.spice
.end
