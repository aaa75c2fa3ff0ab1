v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* lna_core.sch  input pair, cascodes and bias replica
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {positive half} 180 10 0 0 0.4 0.4 {}
T {input pair half, 40 x 5 um fingers, 3.75 mA} 200 240 0 0 0.25 0.25 {layer=8}
T {cascode, same fingers as M1 for the common row} 500 240 0 0 0.25 0.25 {layer=8}
T {negative half} 180 310 0 0 0.4 0.4 {}
T {matched to M1, separate instance} 200 540 0 0 0.25 0.25 {layer=8}
T {cascode, matched to M3} 500 540 0 0 0.25 0.25 {layer=8}
T {bias replica} 180 610 0 0 0.4 0.4 {}
T {replica input, one finger of M1 (1:40)} 200 840 0 0 0.25 0.25 {layer=8}
T {replica cascode, one finger of M3} 500 840 0 0 0.25 0.25 {layer=8}
T {gain step} 180 910 0 0 0.4 0.4 {}
T {steering cascode, 1.4 x M3 sets an 11.6 dB step at tt} 200 1140 0 0 0.25 0.25 {layer=8}
T {matched to MG1, 20 um fingers, no signal on the gate} 500 1140 0 0 0.25 0.25 {layer=8}
N 280 90 280 110 {lab=x1p}
N 220 140 240 140 {lab=gp}
N 280 170 280 190 {lab=sp}
N 280 140 340 140 {lab=vss}
N 580 90 580 110 {lab=dp}
N 520 140 540 140 {lab=vcas}
N 580 170 580 190 {lab=x1p}
N 580 140 640 140 {lab=vss}
N 280 390 280 410 {lab=x1n}
N 220 440 240 440 {lab=gn}
N 280 470 280 490 {lab=sn}
N 280 440 340 440 {lab=vss}
N 580 390 580 410 {lab=dn}
N 520 440 540 440 {lab=vcas}
N 580 470 580 490 {lab=x1n}
N 580 440 640 440 {lab=vss}
N 280 690 280 710 {lab=r1}
N 220 740 240 740 {lab=rg}
N 280 770 280 790 {lab=vss}
N 280 740 340 740 {lab=vss}
N 580 690 580 710 {lab=rd}
N 520 740 540 740 {lab=vcas}
N 580 770 580 790 {lab=r1}
N 580 740 640 740 {lab=vss}
N 280 990 280 1010 {lab=vdd}
N 220 1040 240 1040 {lab=steer}
N 280 1070 280 1090 {lab=x1p}
N 280 1040 340 1040 {lab=vss}
N 580 990 580 1010 {lab=vdd}
N 520 1040 540 1040 {lab=steer}
N 580 1070 580 1090 {lab=x1n}
N 580 1040 640 1040 {lab=vss}
C {ipin.sym} 20 20 0 0 {name=p_gp lab=gp}
C {ipin.sym} 20 60 0 0 {name=p_gn lab=gn}
C {iopin.sym} 900 20 0 0 {name=p_sp lab=sp}
C {iopin.sym} 900 60 0 0 {name=p_sn lab=sn}
C {opin.sym} 900 100 0 0 {name=p_dp lab=dp}
C {opin.sym} 900 140 0 0 {name=p_dn lab=dn}
C {ipin.sym} 20 100 0 0 {name=p_vcas lab=vcas}
C {ipin.sym} 20 140 0 0 {name=p_steer lab=steer}
C {ipin.sym} 20 180 0 0 {name=p_rg lab=rg}
C {iopin.sym} 900 180 0 0 {name=p_rd lab=rd}
C {iopin.sym} 900 220 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 900 260 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 140 0 0 {name=M1
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l1 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 220 140 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 280 190 0 1 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 340 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=M3
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l5 sig_type=std_logic lab=dp}
C {lab_pin.sym} 520 140 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 580 190 0 1 {name=l7 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 640 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=M2
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 390 0 1 {name=l9 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 220 440 0 0 {name=l10 sig_type=std_logic lab=gn}
C {lab_pin.sym} 280 490 0 1 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 340 440 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=M4
l=0.13u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l13 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 440 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 580 490 0 1 {name=l15 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 640 440 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 740 0 0 {name=M5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l17 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 740 0 0 {name=l18 sig_type=std_logic lab=rg}
C {lab_pin.sym} 280 790 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 740 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 740 0 0 {name=M6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l21 sig_type=std_logic lab=rd}
C {lab_pin.sym} 520 740 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 580 790 0 1 {name=l23 sig_type=std_logic lab=r1}
C {lab_pin.sym} 640 740 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=MG1
l=0.13u
w=280u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 990 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1040 0 0 {name=l26 sig_type=std_logic lab=steer}
C {lab_pin.sym} 280 1090 0 1 {name=l27 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 340 1040 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1040 0 0 {name=MG2
l=0.13u
w=280u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 990 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1040 0 0 {name=l30 sig_type=std_logic lab=steer}
C {lab_pin.sym} 580 1090 0 1 {name=l31 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 640 1040 0 1 {name=l32 sig_type=std_logic lab=vss}
