* ==========================================================================
* noisefig_shunt.sp  shunt-loaded noiseless amplifier for the noise tests
* ==========================================================================
* Writes noisefig_shunt.txt with `ngspice -b noisefig_shunt.sp`. The 100 ohm
* differential source and a 100 ohm shunt across the pins are at 290 K, and
* the amplifier is noiseless, so F = 2 (3.01 dB).
*
* The 290 K is set with .temp. In ngspice-45 a resistor instance temp=16.85
* gave a noise temperature of 317 K, whatever .temp was.

* --------------------------------------------------------------------------
* Source
* --------------------------------------------------------------------------
Vsig   sig   0      dc 0 ac 1
Ep     inps  0      sig  0    0.5
En     inns  0      sig  0   -0.5
Rsp    inps  inp    50
Rsn    inns  inn    50

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------
Rshunt inp   inn    100
Eamp   outp  outn   inp  inn  10
Rload  outn  0      1k

.temp 16.85

.control
set num_threads=1
noise v(outp,outn) vsig lin 3 880meg 920meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noisefig_shunt.txt inoise_spectrum
.endc
.end
