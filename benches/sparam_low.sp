* ==========================================================================
* sparam_low.sp  four-port S-parameters in low gain
* ==========================================================================

.param low=1
.include sparam_deck.spice
.end
