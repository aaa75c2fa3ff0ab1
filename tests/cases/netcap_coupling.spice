* netcap_coupling.spice  hand-written core netlist with mirrored couplings
* x1p 261.4 fF, x1n 272.1 fF; worst pair sp-x1n 0.6 fF against sn-x1p 12.2 fF

.subckt lna_core gp gn sp sn dp dn vcas steer rg rd vdd vss
X0 x1p gp sp vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u

* ground and supply
C1 gp vss 10f
C2 gn vss 10f
C3 sp vss 20f
C4 sn vss 20f
C5 dp vss 30f
C6 dn vss 30f
C7 x1p vdd 95f
C8 vdd x1n 96f
C9 dp steer 0.3f

* couplings between the halves
C10 dp x1n 13.5f
C11 x1p dn 2.2f
C12 x1p sn 12.2f
C13 x1n sp 0.6f
C14 gp sn 2f
C15 sp gn 2.1f

* couplings within a half
C16 dp x1p 70f
C17 dn x1n 80f
C18 sp x1p 79f
C19 sn x1n 0.079p
C20 x1p x1n 3f
.ends lna_core
