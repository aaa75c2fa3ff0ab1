* ==========================================================================
* absmax_fol.spice  follower and enable inverter for the absmax tests
* ==========================================================================

.subckt absmax_fol in out en vdd vss
*.PININFO in:I out:O en:I vdd:B vss:B
XM3 vdd in out out sg13_lv_nmos w=20u l=0.13u
+ ng=4 m=1
XM4 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
