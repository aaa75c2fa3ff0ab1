* ==========================================================================
* coil.spice  single spiral inductor, compact lumped model
* ==========================================================================
* One winding of xfmr with k absent, for Ls and the uncoupled comparison.

.subckt coil a b vss l=2n q=8 f0=900meg

* shunt parasitics, TopMetal2 over field oxide
.param cox = {l*1.2e-5}
.param rsi = 40

* series R for the winding Q at f0, 27 C, metal_r = 1
.param fr = {1/(6.2832*sqrt(l*cox/2))}
.param rw = {6.2832*f0*l*(1-(f0/fr)**2)/q}

La   a   am   {l}
Ra   am  b    {rw*metal_r}  tc1=3.8e-3
Ca   a   ba   {cox/2*cap_cpara}
Cb   b   bb   {cox/2*cap_cpara}
Rba  ba  vss  {2*rsi}
Rbb  bb  vss  {2*rsi}

.ends coil
