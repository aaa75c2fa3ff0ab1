v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* lna_buffer.sch  source follower output buffer
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {followers and sinks} 180 10 0 0 0.4 0.4 {}
T {follower, gm/Id of 15 at tt, 19 at ss_cold} 200 240 0 0 0.25 0.25 {layer=8}
T {matched to M7} 500 240 0 0 0.25 0.25 {layer=8}
T {sink, 2 Id/gm of 0.07 V at ss_cold} 800 240 0 0 0.25 0.25 {layer=8}
T {matched to M9} 1100 240 0 0 0.25 0.25 {layer=8}
T {enable} 180 310 0 0 0.4 0.4 {}
T {local en inverter} 200 540 0 0 0.25 0.25 {layer=8}
T {local en inverter} 500 540 0 0 0.25 0.25 {layer=8}
T {holds the sinks off when disabled} 800 540 0 0 0.25 0.25 {layer=8}
T {follower supply switch, cuts the sinks' leakage
when disabled, about 60 mV at 2 mA} 1100 540 0 0 0.25 0.25 {layer=8}
T {follower drain decoupling} 1400 540 0 0 0.25 0.25 {layer=8}
T {16 fingers of 11.25 um, drawn as four
units of four} 200 270 0 0 0.25 0.25 {layer=8}
T {16 fingers, as M7} 500 270 0 0 0.25 0.25 {layer=8}
T {24 fingers of 25 um, MK0's finger width, so
the sinks copy MK0's current density} 800 270 0 0 0.25 0.25 {layer=8}
T {24 fingers, as M9} 1100 270 0 0 0.25 0.25 {layer=8}
T {12 fingers of 10 um, the height of the
follower row} 1100 600 0 0 0.25 0.25 {layer=8}
N 280 90 280 110 {lab=vdf}
N 220 140 240 140 {lab=dp}
N 280 170 280 190 {lab=outp}
N 280 140 340 140 {lab=vss}
N 580 90 580 110 {lab=vdf}
N 520 140 540 140 {lab=dn}
N 580 170 580 190 {lab=outn}
N 580 140 640 140 {lab=vss}
N 880 90 880 110 {lab=outp}
N 820 140 840 140 {lab=vbn}
N 880 170 880 190 {lab=vss}
N 880 140 940 140 {lab=vss}
N 1180 90 1180 110 {lab=outn}
N 1120 140 1140 140 {lab=vbn}
N 1180 170 1180 190 {lab=vss}
N 1180 140 1240 140 {lab=vss}
N 280 470 280 490 {lab=enb}
N 220 440 240 440 {lab=en}
N 280 390 280 410 {lab=vdd}
N 280 440 340 440 {lab=vdd}
N 580 390 580 410 {lab=enb}
N 520 440 540 440 {lab=en}
N 580 470 580 490 {lab=vss}
N 580 440 640 440 {lab=vss}
N 880 390 880 410 {lab=vbn}
N 820 440 840 440 {lab=enb}
N 880 470 880 490 {lab=vss}
N 880 440 940 440 {lab=vss}
N 1180 390 1180 410 {lab=vdd}
N 1120 440 1140 440 {lab=enb}
N 1180 470 1180 490 {lab=vdf}
N 1180 440 1240 440 {lab=vdd}
N 1460 390 1460 410 {lab=vdf}
N 1460 470 1460 490 {lab=vss}
C {ipin.sym} 20 20 0 0 {name=p_dp lab=dp}
C {ipin.sym} 20 60 0 0 {name=p_dn lab=dn}
C {opin.sym} 1500 20 0 0 {name=p_outp lab=outp}
C {opin.sym} 1500 60 0 0 {name=p_outn lab=outn}
C {iopin.sym} 1500 100 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} 20 100 0 0 {name=p_en lab=en}
C {iopin.sym} 1500 140 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 1500 180 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 140 0 0 {name=M7
l=0.13u
w=180u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 90 0 1 {name=l1 sig_type=std_logic lab=vdf}
C {lab_pin.sym} 220 140 0 0 {name=l2 sig_type=std_logic lab=dp}
C {lab_pin.sym} 280 190 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=M8
l=0.13u
w=180u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l5 sig_type=std_logic lab=vdf}
C {lab_pin.sym} 520 140 0 0 {name=l6 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 190 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 640 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 140 0 0 {name=M9
l=0.3u
w=600u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 880 90 0 1 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 140 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 190 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 140 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 140 0 0 {name=M10
l=0.3u
w=600u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 90 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 140 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 190 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 440 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 390 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 440 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 440 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 490 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 440 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 880 390 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 440 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 440 0 0 {name=M14
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 390 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 440 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 490 0 1 {name=l31 sig_type=std_logic lab=vdf}
C {lab_pin.sym} 1240 440 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1460 440 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 390 0 1 {name=l33 sig_type=std_logic lab=vdf}
C {lab_pin.sym} 1460 490 0 1 {name=l34 sig_type=std_logic lab=vss}
