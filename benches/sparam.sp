* ==========================================================================
* sparam.sp  four-port S-parameters in high gain
* ==========================================================================

.param low=0 lp=0
.include sparam_deck.spice
.end
