* ==========================================================================
* mos_junctions.sp  junction capacitance of an M1-sized sg13_lv_nmos
* ==========================================================================
* No as or ad is given, as in the schematics, so the kit's subcircuit
* must compute the junction areas from w and ng itself.

.lib cornerMOSlv.lib mos_tt
.temp 27

Vd     d      0      0.6
Vg     g      0      0.57
XM1    d      g      0    0  sg13_lv_nmos w=200u l=0.13u ng=40

.control
set num_threads=1
op
let cjd_ff = 1e15*@n.xm1.nsg13_lv_nmos[cjd]
let cjs_ff = 1e15*@n.xm1.nsg13_lv_nmos[cjs]
echo "cjd_ff = $&cjd_ff"
echo "cjs_ff = $&cjs_ff"
.endc
.end
