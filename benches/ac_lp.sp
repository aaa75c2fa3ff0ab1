* ==========================================================================
* ac_lp.sp  gain, rejection and supply ripple in low power
* ==========================================================================

.param lp=1
.include ac_deck.spice
.end
