* netcap_core.spice  hand-written core netlist with known capacitors
* gp 15.5 fF, gn 15.81 fF; sp 25.5 fF, sn 26.01 fF; dp 38 fF, dn 39 fF; x1p and x1n 9 fF

.subckt lna_core gp gn sp sn dp dn vcas rg rd vss
X0 x1p gp sp vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u

* gate pair
C1 gp vss 12f
C2 gn vss 12.31f
C3 gp gn 2e-15 $ coupling, on both nets
C4 gp sp 1.5f
C5 gn sn 0.0015p

* source pair
C6 sp vss 20fF
C7 sp x1p 4f
C8 sn vss 2.051e-14
C9 sn x1n 2f m=2

* drain pair, one capacitor continued on a second line
Cw10 dp vss 3e-14
Cw11 dn dp 3f
Cw12 dp x1p
+ 5f
CW13 DN VSS 31F
Cw14 dn x1n 5f

* other nets, and one capacitor shorted on sp
C15 gpx vss 7f
C16 vcas vss 50f
C17 sp sp 9f
.ends lna_core

.subckt other gp dn vss
C1 gp vss 100f
C2 dn vss 100f
.ends other
