* ==========================================================================
* sparam_lp.sp  four-port S-parameters in low power
* ==========================================================================

.param low=0 lp=1
.include sparam_deck.spice
.end
