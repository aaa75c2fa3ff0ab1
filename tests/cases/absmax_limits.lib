* ==========================================================================
* absmax_limits.lib  safe operating limits laid out as model cards
* ==========================================================================
* Two cards at 1.5 V, the second with a lower VDS_MAX than the first, so
* that the reduction must take the lower of the two.

.model case_nmos nmos level = 103
+ SWSOA = 1
+ VGS_MAX = 1.5 VGD_MAX = 1.5 VGB_MAX = 1.5
+ VDS_MAX = 1.6 VDB_MAX = 1.5 VSB_MAX = 1.5

.model case_pmos pmos level = 103
+ SWSOA = 1
+ VGS_MAX = 1.5 VGD_MAX = 1.5 VGB_MAX = 1.5
+ VDS_MAX = 1.5 VDB_MAX = 1.5 VSB_MAX = 1.5
