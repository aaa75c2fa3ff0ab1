* ==========================================================================
* rhigh_noise.sp  thermal noise of the kit's rhigh in .noise
* ==========================================================================
* The gate-bias resistor of lna_input driven by a 1 A AC current: |v(a)| is its
* resistance, and onoise must be sqrt(4kTR) at 27 C.

.lib cornerRES.lib res_typ
.temp 27

I1     0      a      dc 0 ac 1
XR1    a      0      0    rhigh w=0.5u l=1.0u b=0

.control
set num_threads=1
ac lin 1 1meg 1meg
let r_ohm = mag(v(a))
noise v(a) I1 lin 1 1meg 1meg
setplot noise1
let vn = onoise_spectrum
echo "r_ohm = $&ac1.r_ohm"
echo "vn = $&vn"
.endc
.end
