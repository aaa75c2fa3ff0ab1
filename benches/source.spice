* ==========================================================================
* source.spice  balanced 100 ohm source around vss
* ==========================================================================
* The deck defines Vsig (differential, grounded) and Vcm (common mode).
* Both halves have a DC path to vss through 50 ohm, and the resistors
* sit at 290 K so that .noise reads the noise figure directly.
*
* ngspice 45 takes a resistor's instance temp as an offset on 300.15 K for
* its noise, whatever .temp says, so temp=-10.15 is 290 K at every corner.
* tests/test_kit_devices.py holds it to that.

Ep     inp_s  0      poly(2) sig 0 cm 0  0  0.5  1
En     inn_s  0      poly(2) sig 0 cm 0  0 -0.5  1
Rsp    inp_s  inp    50  temp=-10.15
Rsn    inn_s  inn    50  temp=-10.15
