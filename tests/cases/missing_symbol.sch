v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* missing_symbol.sch  names a symbol that no library holds
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 200 100 220 100 {lab=a}
N 300 100 320 100 {lab=b}
C {ipin.sym} 20 20 0 0 {name=p_a lab=a}
C {opin.sym} 400 20 0 0 {name=p_b lab=b}
C {sg13g2_pr/rppd.sym} 260 140 0 0 {name=R1
w=2e-6
l=6.5e-6
model=rppd
body=b
spiceprefix=X
b=0
m=1}
C {nosuchcell.sym} 560 140 0 0 {name=X1}
