* ==========================================================================
* noise.sp  noise figure at 900 MHz in high gain
* ==========================================================================

.param low=0 lp=0
.include noise_deck.spice
.end
