* ==========================================================================
* xfmr.sp  winding Q, coupling and self-resonance of the passive models
* ==========================================================================
* One winding driven against vss at its far end, the other winding open.
* T1 and T2 as drawn in lna_input and lna_tank, Ls as one coil.

.include ../spice/xfmr.spice
.include ../spice/coil.spice

* T1, 9 nH per winding
I1     0      a1     dc 0 ac 1
XT1    a1     0      s1  s2  0  xfmr l=9n
Ro1    s1     0      1g
Ro2    s2     0      1g

* T1 again, secondary shorted to vss at s2, for k from Z21
I2     0      b1     dc 0 ac 1
XT1z   b1     0      b3  0   0  xfmr l=9n
Rz     b3     0      1g

* T2, 3.5 nH per winding
I3     0      c1     dc 0 ac 1
XT2    c1     0      c3  c4  0  xfmr l=3.5n
Ro3    c3     0      1g
Ro4    c4     0      1g

* Ls, 2.5 nH
I4     0      d1     dc 0 ac 1
XLs    d1     0      0   coil l=2.5n

.control
set num_threads=1
ac lin 1 900meg 900meg
let q1 = imag(v(a1)) / real(v(a1))
let k1 = imag(v(b3)) / imag(v(b1))
let q2 = imag(v(c1)) / real(v(c1))
let q3 = imag(v(d1)) / real(v(d1))
let l1 = 1e9*imag(v(a1)) / (2*pi*900e6)
echo "q_900 = $&q1"
echo "k_900 = $&k1"
echo "q_900_t2 = $&q2"
echo "q_900_ls = $&q3"
echo "l_900_t1_nh = $&l1"

ac dec 400 0.5g 20g
let x1 = imag(v(a1))
let x2 = imag(v(c1))
meas ac f_srf1 when x1=0 cross=1
meas ac f_srf2 when x2=0 cross=1
let srf1 = f_srf1/1e9
let srf2 = f_srf2/1e9
echo "srf_ghz = $&srf1"
echo "srf_ghz_t2 = $&srf2"
.endc
.end
