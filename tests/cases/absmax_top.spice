* ==========================================================================
* absmax_top.spice  two-block top for the absmax tests
* ==========================================================================

.subckt pair inp outp en vdd vss
Xamp  inp mid vdd vss        absmax_amp
Xfol  mid outp en vdd vss    absmax_fol
.ends pair
