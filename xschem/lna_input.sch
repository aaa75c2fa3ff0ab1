v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* lna_input.sch  input coupling, gate transformer and degeneration
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {input network} 180 10 0 0 0.4 0.4 {}
T {coupling, about 10 pF, part of the series
resonance} 200 240 0 0 0.25 0.25 {layer=8}
T {coupling, matched to Cc1} 500 240 0 0 0.25 0.25 {layer=8}
T {gate tuning, 1.8 x 9 nH per half in
differential mode} 800 240 0 0 0.25 0.25 {layer=8}
T {completes about 1.7 pF gate to source} 1100 240 0 0 0.25 0.25 {layer=8}
T {matched to Cg1} 1400 240 0 0 0.25 0.25 {layer=8}
T {source degeneration, sets the 50 ohm real part} 1700 240 0 0 0.25 0.25 {layer=8}
T {uncoupled, so common mode sees the full value} 2000 240 0 0 0.25 0.25 {layer=8}
T {gate bias} 180 310 0 0 0.4 0.4 {}
T {gate bias, 3.5 kohm, settles by 0.9 us at ss_cold} 200 540 0 0 0.25 0.25 {layer=8}
T {gate bias, matched to R1} 900 540 0 0 0.25 0.25 {layer=8}
T {wire loads between the drawn blocks and the passives} 180 610 0 0 0.4 0.4 {}
T {These stay with lna_core, lna_buffer and lna_bias drawn, because they stand for the
wiring from the drawn blocks' edges to the lumped transformers, coils and resistors,
which no drawn block holds. Each block's own wiring is in its extraction.} 180 650 0 0 0.25 0.25 {layer=8}
T {estimated wire from the core's edge to T1 and Cg1} 200 840 0 0 0.25 0.25 {layer=8}
T {estimated wire from the core's edge to T1 and Cg2} 500 840 0 0 0.25 0.25 {layer=8}
T {estimated wire from the core's edge to L1 and Cg1} 800 840 0 0 0.25 0.25 {layer=8}
T {estimated wire from the core's edge to L2 and Cg2} 1100 840 0 0 0.25 0.25 {layer=8}
T {estimated wire from the core to R1, R2 and the bias} 1400 840 0 0 0.25 0.25 {layer=8}
N 260 90 260 110 {lab=inp}
N 260 170 260 190 {lab=a1}
N 560 90 560 110 {lab=inn}
N 560 170 560 190 {lab=a2}
N 800 100 820 100 {lab=a1}
N 800 180 820 180 {lab=gp}
N 900 100 920 100 {lab=gn}
N 900 180 920 180 {lab=a2}
N 860 200 860 220 {lab=vss}
N 1160 90 1160 110 {lab=gp}
N 1160 170 1160 190 {lab=sp}
N 1460 90 1460 110 {lab=gn}
N 1460 170 1460 190 {lab=sn}
N 1760 80 1760 100 {lab=sp}
N 1760 180 1760 200 {lab=vss}
N 1790 140 1810 140 {lab=vss}
N 2060 80 2060 100 {lab=sn}
N 2060 180 2060 200 {lab=vss}
N 2090 140 2110 140 {lab=vss}
N 260 390 260 410 {lab=rg}
N 260 470 260 490 {lab=gp}
N 960 390 960 410 {lab=rg}
N 960 470 960 490 {lab=gn}
N 260 690 260 710 {lab=gp}
N 260 770 260 790 {lab=vss}
N 560 690 560 710 {lab=gn}
N 560 770 560 790 {lab=vss}
N 860 690 860 710 {lab=sp}
N 860 770 860 790 {lab=vss}
N 1160 690 1160 710 {lab=sn}
N 1160 770 1160 790 {lab=vss}
N 1460 690 1460 710 {lab=rg}
N 1460 770 1460 790 {lab=vss}
C {ipin.sym} 20 20 0 0 {name=p_inp lab=inp}
C {ipin.sym} 20 60 0 0 {name=p_inn lab=inn}
C {opin.sym} 2400 20 0 0 {name=p_gp lab=gp}
C {opin.sym} 2400 60 0 0 {name=p_gn lab=gn}
C {iopin.sym} 2400 100 0 0 {name=p_sp lab=sp}
C {iopin.sym} 2400 140 0 0 {name=p_sn lab=sn}
C {ipin.sym} 20 100 0 0 {name=p_rg lab=rg}
C {iopin.sym} 2400 180 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 140 0 0 {name=Cc1
model=cap_cmim
w=81e-6
l=81e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 260 90 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 190 0 1 {name=l2 sig_type=std_logic lab=a1}
C {sg13g2_pr/cap_cmim.sym} 560 140 0 0 {name=Cc2
model=cap_cmim
w=81e-6
l=81e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 560 90 0 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 190 0 1 {name=l4 sig_type=std_logic lab=a2}
C {xfmr.sym} 860 140 0 0 {name=T1
l=9n}
C {lab_pin.sym} 800 100 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 800 180 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 920 100 0 1 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 920 180 0 1 {name=l8 sig_type=std_logic lab=a2}
C {lab_pin.sym} 860 220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 140 0 0 {name=Cg1
model=cap_cmim
w=33e-6
l=33e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 90 0 1 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1160 190 0 1 {name=l11 sig_type=std_logic lab=sp}
C {sg13g2_pr/cap_cmim.sym} 1460 140 0 0 {name=Cg2
model=cap_cmim
w=33e-6
l=33e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 90 0 1 {name=l12 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1460 190 0 1 {name=l13 sig_type=std_logic lab=sn}
C {coil.sym} 1760 140 0 0 {name=L1
l=2.5n}
C {lab_pin.sym} 1760 80 0 1 {name=l14 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1760 200 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1810 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {coil.sym} 2060 140 0 0 {name=L2
l=2.5n}
C {lab_pin.sym} 2060 80 0 1 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2060 200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2110 140 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 260 440 0 0 {name=R1
w=0.5e-6
l=1.0e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 390 0 1 {name=l20 sig_type=std_logic lab=rg}
C {lab_pin.sym} 260 490 0 1 {name=l21 sig_type=std_logic lab=gp}
C {sg13g2_pr/rhigh.sym} 960 440 0 0 {name=R2
w=0.5e-6
l=1.0e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 390 0 1 {name=l22 sig_type=std_logic lab=rg}
C {lab_pin.sym} 960 490 0 1 {name=l23 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cpara.sym} 260 740 0 0 {name=W1
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l24 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 790 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 740 0 0 {name=W2
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 560 690 0 1 {name=l26 sig_type=std_logic lab=gn}
C {lab_pin.sym} 560 790 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 740 0 0 {name=W3
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l28 sig_type=std_logic lab=sp}
C {lab_pin.sym} 860 790 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 740 0 0 {name=W4
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1160 690 0 1 {name=l30 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1160 790 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 740 0 0 {name=W5
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l32 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1460 790 0 1 {name=l33 sig_type=std_logic lab=vss}
