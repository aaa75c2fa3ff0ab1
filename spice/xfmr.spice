* ==========================================================================
* xfmr.spice  interwound 1:1 transformer, compact lumped model
* ==========================================================================
* Dots at p1 and s1. Differential drive (p1 to p2 and s1 to s2 in phase)
* sees (1+k)L, common-mode drive sees (1-k)L. dl and dr split the windings
* for imbalance runs, the primary taking (1 + d/2) and the secondary
* (1 - d/2) of L and R. Both are zero in the product.

.subckt xfmr p1 p2 s1 s2 vss l=9.5n k=0.8 q=8 f0=900meg dl=0 dr=0

* shunt parasitics, TopMetal2 over field oxide
.param cox = {l*1.2e-5}
.param cc  = {0.4*cox}
.param rsi = 40

* series R for the winding Q at f0, 27 C, metal_r = 1
.param fr = {1/(6.2832*sqrt(l*(cox/2+cc/2)))}
.param rw = {6.2832*f0*l*(1-(f0/fr)**2)/q}

* windings
Lp   p1  pm   {l*(1+dl/2)}
Rp   pm  p2   {rw*metal_r*(1+dr/2)}  tc1=3.8e-3
Ls   s1  sm   {l*(1-dl/2)}
Rs   sm  s2   {rw*metal_r*(1-dr/2)}  tc1=3.8e-3
Kps  Lp  Ls   {k}

* oxide and substrate
Cp1  p1  bp1  {cox/2*cap_cpara}
Cp2  p2  bp2  {cox/2*cap_cpara}
Cs1  s1  bs1  {cox/2*cap_cpara}
Cs2  s2  bs2  {cox/2*cap_cpara}
Rp1  bp1 vss  {2*rsi}
Rp2  bp2 vss  {2*rsi}
Rs1  bs1 vss  {2*rsi}
Rs2  bs2 vss  {2*rsi}

* interwinding
Cc1  p1  s1   {cc/2*cap_cpara}
Cc2  p2  s2   {cc/2*cap_cpara}

.ends xfmr
