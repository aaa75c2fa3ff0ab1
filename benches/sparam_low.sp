* ==========================================================================
* sparam_low.sp  four-port S-parameters in low gain
* ==========================================================================

.param low=1 lp=0
.include sparam_deck.spice
.end
