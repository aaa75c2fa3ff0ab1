* ==========================================================================
* absmax_amp.spice  common-source stage for the absmax tests
* ==========================================================================

.subckt absmax_amp in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XM1 out in tail vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM2 tail vdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC1 out vss cap_cmim w=10e-6 l=10e-6 m=1
.ends
