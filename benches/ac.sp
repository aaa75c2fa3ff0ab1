* ==========================================================================
* ac.sp  gain, rejection and supply ripple at full power
* ==========================================================================

.param lp=0
.include ac_deck.spice
.end
