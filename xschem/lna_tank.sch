v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* lna_tank.sch  differential load tank
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {load tank} 180 10 0 0 0.4 0.4 {}
T {load, centre at vdd, 1.8 x 5 nH per half in
differential mode} 200 240 0 0 0.25 0.25 {layer=8}
T {differential tuning, common mode never sees it} 500 240 0 0 0.25 0.25 {layer=8}
T {damper half, loaded Q of 5.4 at tt, also sets
the rejection} 800 240 0 0 0.25 0.25 {layer=8}
T {damper half, matched to Rd1} 1100 240 0 0 0.25 0.25 {layer=8}
T {damper centre to vss, damps the common-mode
resonance of (1-k)L near 8 GHz, open at 900 MHz} 1100 540 0 0 0.25 0.25 {layer=8}
T {wire loads between the drawn blocks and the passives} 180 310 0 0 0.4 0.4 {}
T {These stay with lna_core, lna_buffer and lna_bias drawn, because they stand for the
wiring from the drawn blocks' edges to the lumped transformers, coils and resistors,
which no drawn block holds. Each block's own wiring is in its extraction.} 180 350 0 0 0.25 0.25 {layer=8}
T {estimated wire from the core's edge to T2 and the
follower} 200 540 0 0 0.25 0.25 {layer=8}
T {estimated wire from the core's edge to T2 and the
follower} 500 540 0 0 0.25 0.25 {layer=8}
N 200 100 220 100 {lab=vdd}
N 200 180 220 180 {lab=dp}
N 300 100 320 100 {lab=dn}
N 300 180 320 180 {lab=vdd}
N 260 200 260 220 {lab=vss}
N 560 90 560 110 {lab=dp}
N 560 170 560 190 {lab=dn}
N 860 90 860 110 {lab=dp}
N 860 170 860 190 {lab=dm}
N 1160 90 1160 110 {lab=dm}
N 1160 170 1160 190 {lab=dn}
N 1160 390 1160 410 {lab=dm}
N 1160 470 1160 490 {lab=vss}
N 260 390 260 410 {lab=dp}
N 260 470 260 490 {lab=vss}
N 560 390 560 410 {lab=dn}
N 560 470 560 490 {lab=vss}
C {iopin.sym} 1600 20 0 0 {name=p_dp lab=dp}
C {iopin.sym} 1600 60 0 0 {name=p_dn lab=dn}
C {iopin.sym} 1600 100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 1600 140 0 0 {name=p_vss lab=vss}
C {xfmr.sym} 260 140 0 0 {name=T2
l=5n}
C {lab_pin.sym} 200 100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 180 0 0 {name=l2 sig_type=std_logic lab=dp}
C {lab_pin.sym} 320 100 0 1 {name=l3 sig_type=std_logic lab=dn}
C {lab_pin.sym} 320 180 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 220 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 140 0 0 {name=Ct
model=cap_cmim
w=32e-6
l=32e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 560 90 0 1 {name=l6 sig_type=std_logic lab=dp}
C {lab_pin.sym} 560 190 0 1 {name=l7 sig_type=std_logic lab=dn}
C {sg13g2_pr/rppd.sym} 860 140 0 0 {name=Rd1
w=2e-6
l=3.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 860 90 0 1 {name=l8 sig_type=std_logic lab=dp}
C {lab_pin.sym} 860 190 0 1 {name=l9 sig_type=std_logic lab=dm}
C {sg13g2_pr/rppd.sym} 1160 140 0 0 {name=Rd2
w=2e-6
l=3.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1160 90 0 1 {name=l14 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1160 190 0 1 {name=l15 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cmim.sym} 1160 440 0 0 {name=Cm
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l16 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1160 490 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 440 0 0 {name=W1
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 260 390 0 1 {name=l10 sig_type=std_logic lab=dp}
C {lab_pin.sym} 260 490 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 440 0 0 {name=W2
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 560 390 0 1 {name=l12 sig_type=std_logic lab=dn}
C {lab_pin.sym} 560 490 0 1 {name=l13 sig_type=std_logic lab=vss}
