* ==========================================================================
* ribtune.spice  whole LNA, composed from the leaf netlists
* ==========================================================================

.subckt ribtune inp inn outp outn ibias en low_gain low_power trim1 trim0 vdd vss

* block 1, input network and core
Xin   inp inn gp gn sp sn rg vss                     lna_input
Xcore gp gn sp sn dp dn vcas steer rg rd vdd vss    lna_core

* block 2, load tank
Xtank dp dn vdd vss                                  lna_tank

* block 3, followers into the mixer
Xbuf  dp dn outp outn vbn en vdd vss                 lna_buffer

* block 4, replica bias, enable, trims and gain step
Xbias ibias en low_gain low_power trim1 trim0 rg rd vcas steer vbn vdd vss  lna_bias

.ends ribtune
