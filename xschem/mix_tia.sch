v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* mix_tia.sch  fully differential baseband TIA
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias and enable} 180 10 0 0 0.4 0.4 {}
T {half the vbt diode, 10 uA
into the PMOS reference} 200 210 0 0 0.25 0.25 {layer=8}
T {PMOS reference and unit of
every PMOS source, Vdsat 0.1 V} 500 210 0 0 0.25 0.25 {layer=8}
T {pulls vbp to vdd with en low,
every PMOS source off} 800 210 0 0 0.25 0.25 {layer=8}
T {first stage} 180 310 0 0 0.4 0.4 {}
T {six units, 60 uA} 200 510 0 0 0.25 0.25 {layer=8}
T {PMOS pair for gates near 0.2 V,
near weak inversion for gm, area
for flicker at 250 kHz} 500 510 0 0 0.25 0.25 {layer=8}
T {matched to M1} 800 510 0 0 0.25 0.25 {layer=8}
T {quarter of the load from the
loop, 1.5 times MD, L of 1 um keeps
the vcmfb pole above the common-mode
loop's crossover} 1100 510 0 0 0.25 0.25 {layer=8}
T {matched to M3} 1400 510 0 0 0.25 0.25 {layer=8}
T {three quarters of the load fixed
from vbt, 22.5 uA: a loop that set
the whole load oscillated near 20 MHz
with the LO running} 3280 510 0 0 0.25 0.25 {layer=8}
T {matched to M3F} 3580 510 0 0 0.25 0.25 {layer=8}
T {second stage} 180 610 0 0 0.4 0.4 {}
T {1.8 mS at 100 uA puts the second
pole above the loop's crossover} 200 810 0 0 0.25 0.25 {layer=8}
T {matched to M5} 500 810 0 0 0.25 0.25 {layer=8}
T {16 units, 160 uA, of which
about 70 uA leaves through RF1} 800 810 0 0 0.25 0.25 {layer=8}
T {matched to M7} 1100 810 0 0 0.25 0.25 {layer=8}
T {0.38 pF Miller cap, 0.25 pF in
differential mode with CX1} 1400 810 0 0 0.25 0.25 {layer=8}
T {matched to CC1} 1700 810 0 0 0.25 0.25 {layer=8}
T {15.6 kohm, zero near the loops'
crossover for phase lead} 2000 810 0 0 0.25 0.25 {layer=8}
T {matched to RZ1} 2300 810 0 0 0.25 0.25 {layer=8}
T {common-mode loop} 180 910 0 0 0.4 0.4 {}
T {100 kohm sense, light
against RF} 200 1110 0 0 0.25 0.25 {layer=8}
T {1 pF across each sense resistor,
a zero ahead of the loop's crossover} 3280 1110 0 0 0.25 0.25 {layer=8}
T {matched to CS1} 3580 1110 0 0 0.25 0.25 {layer=8}
T {matched to RC1} 500 1110 0 0 0.25 0.25 {layer=8}
T {one unit, 10 uA} 800 1110 0 0 0.25 0.25 {layer=8}
T {weak inversion keeps te 0.15 V
below vdd at ss_cold, 1.08 V} 1100 1110 0 0 0.25 0.25 {layer=8}
T {matched to ME1} 1400 1110 0 0 0.25 0.25 {layer=8}
T {diode, 5 uA at balance} 1700 1110 0 0 0.25 0.25 {layer=8}
T {feedback, input bias and CBB} 180 1210 0 0 0.4 0.4 {}
T {5 kohm} 200 1410 0 0 0.25 0.25 {layer=8}
T {matched to RF1} 500 1410 0 0 0.25 0.25 {layer=8}
T {8 pF, IF pole at 4 MHz} 800 1410 0 0 0.25 0.25 {layer=8}
T {matched to CF1} 1100 1410 0 0 0.25 0.25 {layer=8}
T {12 pF, half of CBB} 1400 1410 0 0 0.25 0.25 {layer=8}
T {12 pF, half of CBB} 1700 1410 0 0 0.25 0.25 {layer=8}
T {5 kohm, its share of the input
bias follows vcm and RF} 2000 1410 0 0 0.25 0.25 {layer=8}
T {matched to RS1} 2300 1410 0 0 0.25 0.25 {layer=8}
T {sink, 1.5 times the vbt
diode, about 28 uA} 2600 1410 0 0 0.25 0.25 {layer=8}
T {matched to MS1} 2900 1410 0 0 0.25 0.25 {layer=8}
N 280 110 280 90 {lab=vbp}
N 240 140 220 140 {lab=vbt}
N 280 170 280 190 {lab=vss}
N 280 140 320 140 {lab=vss}
N 580 170 580 190 {lab=vbp}
N 540 140 520 140 {lab=vbp}
N 580 110 580 90 {lab=vdd}
N 580 140 620 140 {lab=vdd}
N 880 170 880 190 {lab=vbp}
N 840 140 820 140 {lab=en}
N 880 110 880 90 {lab=vdd}
N 880 140 920 140 {lab=vdd}
N 280 470 280 490 {lab=tail}
N 240 440 220 440 {lab=vbp}
N 280 410 280 390 {lab=vdd}
N 280 440 320 440 {lab=vdd}
N 580 470 580 490 {lab=x1}
N 540 440 520 440 {lab=inp}
N 580 410 580 390 {lab=tail}
N 580 440 620 440 {lab=tail}
N 880 470 880 490 {lab=x2}
N 840 440 820 440 {lab=inn}
N 880 410 880 390 {lab=tail}
N 880 440 920 440 {lab=tail}
N 1180 410 1180 390 {lab=x1}
N 1140 440 1120 440 {lab=vcmfb}
N 1180 470 1180 490 {lab=vss}
N 1180 440 1220 440 {lab=vss}
N 1480 410 1480 390 {lab=x2}
N 1440 440 1420 440 {lab=vcmfb}
N 1480 470 1480 490 {lab=vss}
N 1480 440 1520 440 {lab=vss}
N 280 710 280 690 {lab=outp}
N 240 740 220 740 {lab=x1}
N 280 770 280 790 {lab=vss}
N 280 740 320 740 {lab=vss}
N 580 710 580 690 {lab=outn}
N 540 740 520 740 {lab=x2}
N 580 770 580 790 {lab=vss}
N 580 740 620 740 {lab=vss}
N 880 770 880 790 {lab=outp}
N 840 740 820 740 {lab=vbp}
N 880 710 880 690 {lab=vdd}
N 880 740 920 740 {lab=vdd}
N 1180 770 1180 790 {lab=outn}
N 1140 740 1120 740 {lab=vbp}
N 1180 710 1180 690 {lab=vdd}
N 1180 740 1220 740 {lab=vdd}
N 1460 710 1460 690 {lab=x1}
N 1460 770 1460 790 {lab=z1}
N 1760 710 1760 690 {lab=x2}
N 1760 770 1760 790 {lab=z2}
N 2060 710 2060 690 {lab=z1}
N 2060 770 2060 790 {lab=outp}
N 2360 710 2360 690 {lab=z2}
N 2360 770 2360 790 {lab=outn}
N 260 1010 260 990 {lab=outp}
N 260 1070 260 1090 {lab=cms}
N 560 1010 560 990 {lab=outn}
N 560 1070 560 1090 {lab=cms}
N 880 1070 880 1090 {lab=te}
N 840 1040 820 1040 {lab=vbp}
N 880 1010 880 990 {lab=vdd}
N 880 1040 920 1040 {lab=vdd}
N 1180 1070 1180 1090 {lab=vss}
N 1140 1040 1120 1040 {lab=vcm}
N 1180 1010 1180 990 {lab=te}
N 1180 1040 1220 1040 {lab=te}
N 1480 1070 1480 1090 {lab=vcmfb}
N 1440 1040 1420 1040 {lab=cms}
N 1480 1010 1480 990 {lab=te}
N 1480 1040 1520 1040 {lab=te}
N 1780 1010 1780 990 {lab=vcmfb}
N 1740 1040 1720 1040 {lab=vcmfb}
N 1780 1070 1780 1090 {lab=vss}
N 1780 1040 1820 1040 {lab=vss}
N 260 1310 260 1290 {lab=outn}
N 260 1370 260 1390 {lab=inp}
N 560 1310 560 1290 {lab=outp}
N 560 1370 560 1390 {lab=inn}
N 860 1310 860 1290 {lab=outn}
N 860 1370 860 1390 {lab=inp}
N 1160 1310 1160 1290 {lab=outp}
N 1160 1370 1160 1390 {lab=inn}
N 1460 1310 1460 1290 {lab=inp}
N 1460 1370 1460 1390 {lab=inn}
N 1760 1310 1760 1290 {lab=inp}
N 1760 1370 1760 1390 {lab=inn}
N 2060 1310 2060 1290 {lab=inp}
N 2060 1370 2060 1390 {lab=vss}
N 2360 1310 2360 1290 {lab=inn}
N 2360 1370 2360 1390 {lab=vss}
N 2680 1310 2680 1290 {lab=inp}
N 2640 1340 2620 1340 {lab=vbt}
N 2680 1370 2680 1390 {lab=vss}
N 2680 1340 2720 1340 {lab=vss}
N 2980 1310 2980 1290 {lab=inn}
N 2940 1340 2920 1340 {lab=vbt}
N 2980 1370 2980 1390 {lab=vss}
N 2980 1340 3020 1340 {lab=vss}
C {ipin.sym} 20 20 0 0 {name=p_inp lab=inp}
C {ipin.sym} 20 60 0 0 {name=p_inn lab=inn}
C {opin.sym} 3400 20 0 0 {name=p_outp lab=outp}
C {opin.sym} 3400 60 0 0 {name=p_outn lab=outn}
C {ipin.sym} 20 100 0 0 {name=p_vbt lab=vbt}
C {ipin.sym} 20 140 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} 20 180 0 0 {name=p_en lab=en}
C {iopin.sym} 3400 100 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 3400 140 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 280 90 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 140 0 0 {name=l2 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 280 190 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 140 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 140 0 0 {name=MB
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 140 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 90 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 140 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 140 0 0 {name=MPD
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 880 190 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 140 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 880 90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 140 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 140 0 0 {name=MEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 440 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 390 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 440 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M0
l=0.5u
w=48u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 490 0 1 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 520 440 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 390 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 440 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 440 0 0 {name=M1
l=1u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 880 490 0 1 {name=l21 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 440 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 880 390 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 440 0 1 {name=l24 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 440 0 0 {name=M2
l=1u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 390 0 1 {name=l25 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1120 440 0 0 {name=l26 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1180 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 440 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 440 0 0 {name=M3
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 440 0 0 {name=l30 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1480 490 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 440 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 440 0 0 {name=M4
l=1u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 740 0 0 {name=l34 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 790 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 740 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 740 0 0 {name=M5
l=0.3u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 740 0 0 {name=l38 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 790 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 740 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 740 0 0 {name=M6
l=0.3u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 880 790 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 740 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 690 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 740 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 740 0 0 {name=M7
l=0.5u
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 790 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 740 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 690 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 740 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 740 0 0 {name=M8
l=0.5u
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l49 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1460 790 0 1 {name=l50 sig_type=std_logic lab=z1}
C {sg13g2_pr/cap_cmim.sym} 1460 740 0 0 {name=CC1
model=cap_cmim
w=15.9e-6
l=15.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 690 0 1 {name=l51 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1760 790 0 1 {name=l52 sig_type=std_logic lab=z2}
C {sg13g2_pr/cap_cmim.sym} 1760 740 0 0 {name=CC2
model=cap_cmim
w=15.9e-6
l=15.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2060 690 0 1 {name=l53 sig_type=std_logic lab=z1}
C {lab_pin.sym} 2060 790 0 1 {name=l54 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 2060 740 0 0 {name=RZ1
w=1e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2360 690 0 1 {name=l55 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2360 790 0 1 {name=l56 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 2360 740 0 0 {name=RZ2
w=1e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 990 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 1090 0 1 {name=l58 sig_type=std_logic lab=cms}
C {sg13g2_pr/rhigh.sym} 260 1040 0 0 {name=RC1
w=0.5e-6
l=37e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 560 990 0 1 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 1090 0 1 {name=l60 sig_type=std_logic lab=cms}
C {sg13g2_pr/rhigh.sym} 560 1040 0 0 {name=RC2
w=0.5e-6
l=37e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 880 1090 0 1 {name=l61 sig_type=std_logic lab=te}
C {lab_pin.sym} 820 1040 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 990 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1040 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1040 0 0 {name=MET
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 1090 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1040 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 990 0 1 {name=l67 sig_type=std_logic lab=te}
C {lab_pin.sym} 1220 1040 0 1 {name=l68 sig_type=std_logic lab=te}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1040 0 0 {name=ME1
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1090 0 1 {name=l69 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1420 1040 0 0 {name=l70 sig_type=std_logic lab=cms}
C {lab_pin.sym} 1480 990 0 1 {name=l71 sig_type=std_logic lab=te}
C {lab_pin.sym} 1520 1040 0 1 {name=l72 sig_type=std_logic lab=te}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=ME2
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 990 0 1 {name=l73 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1720 1040 0 0 {name=l74 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1780 1090 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1040 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1040 0 0 {name=MD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 1290 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 1390 0 1 {name=l78 sig_type=std_logic lab=inp}
C {sg13g2_pr/rppd.sym} 260 1340 0 0 {name=RF1
w=1e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 560 1290 0 1 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 1390 0 1 {name=l80 sig_type=std_logic lab=inn}
C {sg13g2_pr/rppd.sym} 560 1340 0 0 {name=RF2
w=1e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 860 1290 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 1390 0 1 {name=l82 sig_type=std_logic lab=inp}
C {sg13g2_pr/cap_cmim.sym} 860 1340 0 0 {name=CF1
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1160 1290 0 1 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1160 1390 0 1 {name=l84 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1160 1340 0 0 {name=CF2
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1460 1290 0 1 {name=l85 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1460 1390 0 1 {name=l86 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1460 1340 0 0 {name=CB1
model=cap_cmim
w=90e-6
l=90e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 1290 0 1 {name=l87 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1760 1390 0 1 {name=l88 sig_type=std_logic lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1760 1340 0 0 {name=CB2
model=cap_cmim
w=90e-6
l=90e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2060 1290 0 1 {name=l89 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2060 1390 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2060 1340 0 0 {name=RS1
w=1e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2360 1290 0 1 {name=l91 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2360 1390 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2360 1340 0 0 {name=RS2
w=1e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2680 1290 0 1 {name=l93 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2620 1340 0 0 {name=l94 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2680 1390 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1340 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1340 0 0 {name=MS1
l=1u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2980 1290 0 1 {name=l97 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2920 1340 0 0 {name=l98 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2980 1390 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1340 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1340 0 0 {name=MS2
l=1u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
T {10 pF to vss, the common-mode part
of CBB: shorts the LO-rate charge that
CB1 and CB2 cannot see} 3280 1410 0 0 0.25 0.25 {layer=8}
T {as CB3} 3580 1410 0 0 0.25 0.25 {layer=8}
N 3300 1310 3300 1290 {lab=inp}
N 3300 1370 3300 1390 {lab=vss}
N 3600 1310 3600 1290 {lab=inn}
N 3600 1370 3600 1390 {lab=vss}
C {lab_pin.sym} 3300 1290 0 1 {name=l301 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3300 1390 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 1340 0 0 {name=CB3
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3600 1290 0 1 {name=l303 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3600 1390 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 1340 0 0 {name=CB4
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X}
N 3300 410 3300 390 {lab=x1}
N 3300 470 3300 490 {lab=vss}
N 3240 440 3260 440 {lab=vbt}
N 3300 440 3340 440 {lab=vss}
N 3600 410 3600 390 {lab=x2}
N 3600 470 3600 490 {lab=vss}
N 3540 440 3560 440 {lab=vbt}
N 3600 440 3640 440 {lab=vss}
C {lab_pin.sym} 3300 390 0 1 {name=l305 sig_type=std_logic lab=x1}
C {lab_pin.sym} 3300 490 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3240 440 0 0 {name=l307 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3340 440 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 440 0 0 {name=M3F
l=1u
w=2.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3600 390 0 1 {name=l309 sig_type=std_logic lab=x2}
C {lab_pin.sym} 3600 490 0 1 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 440 0 0 {name=l311 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 3640 440 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 440 0 0 {name=M4F
l=1u
w=2.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 3300 1010 3300 990 {lab=outp}
N 3300 1070 3300 1090 {lab=cms}
N 3600 1010 3600 990 {lab=outn}
N 3600 1070 3600 1090 {lab=cms}
C {lab_pin.sym} 3300 990 0 1 {name=l313 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3300 1090 0 1 {name=l314 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 3300 1040 0 0 {name=CS1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3600 990 0 1 {name=l315 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3600 1090 0 1 {name=l316 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 3600 1040 0 0 {name=CS2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
T {0.13 pF from the other side's
output: adds to CC1 in common mode
and takes from it in differential
mode, so only the common-mode loop
slows} 2600 810 0 0 0.25 0.25 {layer=8}
T {matched to CX1} 2900 810 0 0 0.25 0.25 {layer=8}
T {zero resistor of CX1, as RZ1} 3200 810 0 0 0.25 0.25 {layer=8}
T {matched to RX1} 3500 810 0 0 0.25 0.25 {layer=8}
N 2660 710 2660 690 {lab=x1}
N 2660 770 2660 790 {lab=y1}
N 2960 710 2960 690 {lab=x2}
N 2960 770 2960 790 {lab=y2}
N 3260 710 3260 690 {lab=y1}
N 3260 770 3260 790 {lab=outn}
N 3560 710 3560 690 {lab=y2}
N 3560 770 3560 790 {lab=outp}
C {lab_pin.sym} 2660 690 0 1 {name=l317 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2660 790 0 1 {name=l318 sig_type=std_logic lab=y1}
C {sg13g2_pr/cap_cmim.sym} 2660 740 0 0 {name=CX1
model=cap_cmim
w=9.2e-6
l=9.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2960 690 0 1 {name=l319 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2960 790 0 1 {name=l320 sig_type=std_logic lab=y2}
C {sg13g2_pr/cap_cmim.sym} 2960 740 0 0 {name=CX2
model=cap_cmim
w=9.2e-6
l=9.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3260 690 0 1 {name=l321 sig_type=std_logic lab=y1}
C {lab_pin.sym} 3260 790 0 1 {name=l322 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 3260 740 0 0 {name=RX1
w=1e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3560 690 0 1 {name=l323 sig_type=std_logic lab=y2}
C {lab_pin.sym} 3560 790 0 1 {name=l324 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 3560 740 0 0 {name=RX2
w=1e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
