v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* lna_bias.sch  bias generator with trim, enable and power mode
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} 180 10 0 0 0.4 0.4 {}
T {en inverter} 200 240 0 0 0.25 0.25 {layer=8}
T {en inverter} 500 240 0 0 0.25 0.25 {layer=8}
T {reference and trim legs} 180 310 0 0 0.4 0.4 {}
T {bench current entry, 8 units of 2 um} 200 540 0 0 0.25 0.25 {layer=8}
T {L = 2 um for stronger inversion, so the
legs' own Vds moves their current little} 200 560 0 0 0.25 0.25 {layer=8}
T {L = 2 um, as MB0} 500 560 0 0 0.25 0.25 {layer=8}
T {L = 2 um, as MB0} 800 560 0 0 0.25 0.25 {layer=8}
T {L = 2 um, as MB0} 1100 560 0 0 0.25 0.25 {layer=8}
T {L = 2 um, as MB0} 1400 560 0 0 0.25 0.25 {layer=8}
T {trim base, 6 units (0.75)} 500 540 0 0 0.25 0.25 {layer=8}
T {trim0 step, 1 unit (0.125)} 800 540 0 0 0.25 0.25 {layer=8}
T {trim1 step, 2 units (0.25)} 1100 540 0 0 0.25 0.25 {layer=8}
T {sink reference copy, 4 units, always on} 1400 540 0 0 0.25 0.25 {layer=8}
T {trim and enable switches} 180 610 0 0 0.4 0.4 {}
T {dummy switch, matches the trim legs} 200 840 0 0 0.25 0.25 {layer=8}
T {trim0 switch} 500 840 0 0 0.25 0.25 {layer=8}
T {trim1 switch} 800 840 0 0 0.25 0.25 {layer=8}
T {enable, pair reference} 1100 840 0 0 0.25 0.25 {layer=8}
T {enable, sink reference} 1400 840 0 0 0.25 0.25 {layer=8}
T {8 um, a small drop, so the leg keeps its Vds} 200 860 0 0 0.25 0.25 {layer=8}
T {8 um, a small drop, so the leg keeps its Vds} 500 860 0 0 0.25 0.25 {layer=8}
T {8 um, a small drop, so the leg keeps its Vds} 800 860 0 0 0.25 0.25 {layer=8}
T {16 um, a small drop in series with the legs} 1100 860 0 0 0.25 0.25 {layer=8}
T {16 um, a small drop in series with MB4} 1400 860 0 0 0.25 0.25 {layer=8}
T {pmos mirrors} 180 910 0 0 0.4 0.4 {}
T {mirror diode, about 0.61 V of Vsg at ss_cold} 200 1140 0 0 0.25 0.25 {layer=8}
T {replica leg kept in low power, 2 of 5 pairs (0.4)} 500 1140 0 0 0.25 0.25 {layer=8}
T {mirror off when disabled} 800 1140 0 0 0.25 0.25 {layer=8}
T {sink mirror diode} 1100 1140 0 0 0.25 0.25 {layer=8}
T {feeds the sink diode, 1:1} 1400 1140 0 0 0.25 0.25 {layer=8}
T {mirror off when disabled} 1700 1140 0 0 0.25 0.25 {layer=8}
T {sink diode and replica link} 180 1210 0 0 0.4 0.4 {}
T {sink diode, the sinks M9 and M10 copy it 6:1} 200 1440 0 0 0.25 0.25 {layer=8}
T {replica diode link, transmission gate} 500 1440 0 0 0.25 0.25 {layer=8}
T {replica diode link, transmission gate} 800 1440 0 0 0.25 0.25 {layer=8}
T {disable clamps} 180 1510 0 0 0.4 0.4 {}
T {pair gates to vss when disabled} 200 1740 0 0 0.25 0.25 {layer=8}
T {replica drain to vss when disabled} 500 1740 0 0 0.25 0.25 {layer=8}
T {vcas switch, triode, no stacked source} 800 1740 0 0 0.25 0.25 {layer=8}
T {vcas to vss when disabled} 1100 1740 0 0 0.25 0.25 {layer=8}
T {10 fingers of 10 um, interdigitated with MP1 and MP6,
L = 2 um for less channel-length modulation
between the diode and its copies} 200 1160 0 0 0.25 0.25 {layer=8}
T {4 fingers of 10 um, interdigitated with MP0,
L = 2 um as MP0} 500 1160 0 0 0.25 0.25 {layer=8}
T {4 fingers of 24 um, interdigitated with MP4,
L = 2 um as MP0} 1100 1160 0 0 0.25 0.25 {layer=8}
T {4 fingers of 24 um, interdigitated with MP3,
L = 2 um as MP0} 1400 1160 0 0 0.25 0.25 {layer=8}
T {4 fingers of 25 um, the sinks' finger width, because
at this bias the copied current depends on it} 200 1460 0 0 0.25 0.25 {layer=8}
T {2 fingers of 10 um, to keep the extracted netlist small} 800 1760 0 0 0.25 0.25 {layer=8}
T {decoupling} 180 1810 0 0 0.4 0.4 {}
T {rg decoupling, small so the bench current
settles it} 200 2040 0 0 0.25 0.25 {layer=8}
T {cascode gate AC ground} 500 2040 0 0 0.25 0.25 {layer=8}
T {sink gate decoupling} 800 2040 0 0 0.25 0.25 {layer=8}
T {gain step driver} 180 2110 0 0 0.4 0.4 {}
T {nand, en} 200 2340 0 0 0.25 0.25 {layer=8}
T {nand, low_gain} 500 2340 0 0 0.25 0.25 {layer=8}
T {nand stack, en} 800 2340 0 0 0.25 0.25 {layer=8}
T {nand stack, low_gain} 1100 2340 0 0 0.25 0.25 {layer=8}
T {steer pull-up, settles Cs in 20 ns} 1400 2340 0 0 0.25 0.25 {layer=8}
T {steer pull-down} 1700 2340 0 0 0.25 0.25 {layer=8}
T {steer decoupling, 5.4 pF against MG's gate} 2000 2340 0 0 0.25 0.25 {layer=8}
T {low-power control} 180 2410 0 0 0.4 0.4 {}
T {low_power inverter, minimum size} 200 2640 0 0 0.25 0.25 {layer=8}
T {low_power inverter, minimum size} 500 2640 0 0 0.25 0.25 {layer=8}
T {nor stack, low_power} 800 2640 0 0 0.25 0.25 {layer=8}
T {2 um, two in series} 800 2660 0 0 0.25 0.25 {layer=8}
T {nor stack, en} 1100 2640 0 0 0.25 0.25 {layer=8}
T {2 um, two in series} 1100 2660 0 0 0.25 0.25 {layer=8}
T {nor, low_power, minimum size} 1400 2640 0 0 0.25 0.25 {layer=8}
T {nor, en, minimum size} 1700 2640 0 0 0.25 0.25 {layer=8}
T {lp_on inverter, minimum size} 2000 2640 0 0 0.25 0.25 {layer=8}
T {lp_on inverter, minimum size} 2300 2640 0 0 0.25 0.25 {layer=8}
T {legs cut in low power} 180 2710 0 0 0.4 0.4 {}
T {sink reference copy, 4 units cut} 200 2940 0 0 0.25 0.25 {layer=8}
T {in low power (0.5 kept)} 200 2960 0 0 0.25 0.25 {layer=8}
T {sink leg switch} 500 2940 0 0 0.25 0.25 {layer=8}
T {8 um, as the trim switches} 500 2960 0 0 0.25 0.25 {layer=8}
T {replica leg cut in low power, 3 pairs} 800 2940 0 0 0.25 0.25 {layer=8}
T {6 fingers of 10 um, interdigitated with MP0} 800 2960 0 0 0.25 0.25 {layer=8}
T {replica leg switch} 1100 2940 0 0 0.25 0.25 {layer=8}
T {10 um, 74 mV of drop at ss_cold in full power} 1100 2960 0 0 0.25 0.25 {layer=8}
N 280 170 280 190 {lab=enb}
N 220 140 240 140 {lab=en}
N 280 90 280 110 {lab=vdd}
N 280 140 340 140 {lab=vdd}
N 580 90 580 110 {lab=enb}
N 520 140 540 140 {lab=en}
N 580 170 580 190 {lab=vss}
N 580 140 640 140 {lab=vss}
N 280 390 280 410 {lab=ibias}
N 220 440 240 440 {lab=ibias}
N 280 470 280 490 {lab=vss}
N 280 440 340 440 {lab=vss}
N 580 390 580 410 {lab=t6}
N 520 440 540 440 {lab=ibias}
N 580 470 580 490 {lab=vss}
N 580 440 640 440 {lab=vss}
N 880 390 880 410 {lab=t1}
N 820 440 840 440 {lab=ibias}
N 880 470 880 490 {lab=vss}
N 880 440 940 440 {lab=vss}
N 1180 390 1180 410 {lab=t2}
N 1120 440 1140 440 {lab=ibias}
N 1180 470 1180 490 {lab=vss}
N 1180 440 1240 440 {lab=vss}
N 1480 390 1480 410 {lab=t8}
N 1420 440 1440 440 {lab=ibias}
N 1480 470 1480 490 {lab=vss}
N 1480 440 1540 440 {lab=vss}
N 280 690 280 710 {lab=tsum}
N 220 740 240 740 {lab=vdd}
N 280 770 280 790 {lab=t6}
N 280 740 340 740 {lab=vss}
N 580 690 580 710 {lab=tsum}
N 520 740 540 740 {lab=trim0}
N 580 770 580 790 {lab=t1}
N 580 740 640 740 {lab=vss}
N 880 690 880 710 {lab=tsum}
N 820 740 840 740 {lab=trim1}
N 880 770 880 790 {lab=t2}
N 880 740 940 740 {lab=vss}
N 1180 690 1180 710 {lab=pg}
N 1120 740 1140 740 {lab=en}
N 1180 770 1180 790 {lab=tsum}
N 1180 740 1240 740 {lab=vss}
N 1480 690 1480 710 {lab=pk}
N 1420 740 1440 740 {lab=en}
N 1480 770 1480 790 {lab=t8}
N 1480 740 1540 740 {lab=vss}
N 280 1070 280 1090 {lab=pg}
N 220 1040 240 1040 {lab=pg}
N 280 990 280 1010 {lab=vdd}
N 280 1040 340 1040 {lab=vdd}
N 580 1070 580 1090 {lab=rd}
N 520 1040 540 1040 {lab=pg}
N 580 990 580 1010 {lab=vdd}
N 580 1040 640 1040 {lab=vdd}
N 880 1070 880 1090 {lab=pg}
N 820 1040 840 1040 {lab=en}
N 880 990 880 1010 {lab=vdd}
N 880 1040 940 1040 {lab=vdd}
N 1180 1070 1180 1090 {lab=pk}
N 1120 1040 1140 1040 {lab=pk}
N 1180 990 1180 1010 {lab=vdd}
N 1180 1040 1240 1040 {lab=vdd}
N 1480 1070 1480 1090 {lab=vbn}
N 1420 1040 1440 1040 {lab=pk}
N 1480 990 1480 1010 {lab=vdd}
N 1480 1040 1540 1040 {lab=vdd}
N 1780 1070 1780 1090 {lab=pk}
N 1720 1040 1740 1040 {lab=en}
N 1780 990 1780 1010 {lab=vdd}
N 1780 1040 1840 1040 {lab=vdd}
N 280 1290 280 1310 {lab=vbn}
N 220 1340 240 1340 {lab=vbn}
N 280 1370 280 1390 {lab=vss}
N 280 1340 340 1340 {lab=vss}
N 580 1290 580 1310 {lab=rd}
N 520 1340 540 1340 {lab=en}
N 580 1370 580 1390 {lab=rg}
N 580 1340 640 1340 {lab=vss}
N 880 1370 880 1390 {lab=rd}
N 820 1340 840 1340 {lab=enb}
N 880 1290 880 1310 {lab=rg}
N 880 1340 940 1340 {lab=vdd}
N 280 1590 280 1610 {lab=rg}
N 220 1640 240 1640 {lab=enb}
N 280 1670 280 1690 {lab=vss}
N 280 1640 340 1640 {lab=vss}
N 580 1590 580 1610 {lab=rd}
N 520 1640 540 1640 {lab=enb}
N 580 1670 580 1690 {lab=vss}
N 580 1640 640 1640 {lab=vss}
N 880 1670 880 1690 {lab=vcas}
N 820 1640 840 1640 {lab=enb}
N 880 1590 880 1610 {lab=vdd}
N 880 1640 940 1640 {lab=vdd}
N 1180 1590 1180 1610 {lab=vcas}
N 1120 1640 1140 1640 {lab=enb}
N 1180 1670 1180 1690 {lab=vss}
N 1180 1640 1240 1640 {lab=vss}
N 260 1890 260 1910 {lab=rg}
N 260 1970 260 1990 {lab=vss}
N 560 1890 560 1910 {lab=vcas}
N 560 1970 560 1990 {lab=vss}
N 860 1890 860 1910 {lab=vbn}
N 860 1970 860 1990 {lab=vss}
N 280 2190 280 2210 {lab=vdd}
N 220 2240 240 2240 {lab=en}
N 280 2270 280 2290 {lab=stn}
N 280 2240 340 2240 {lab=vdd}
N 580 2190 580 2210 {lab=vdd}
N 520 2240 540 2240 {lab=low_gain}
N 580 2270 580 2290 {lab=stn}
N 580 2240 640 2240 {lab=vdd}
N 880 2190 880 2210 {lab=stn}
N 820 2240 840 2240 {lab=en}
N 880 2270 880 2290 {lab=sx}
N 880 2240 940 2240 {lab=vss}
N 1180 2190 1180 2210 {lab=sx}
N 1120 2240 1140 2240 {lab=low_gain}
N 1180 2270 1180 2290 {lab=vss}
N 1180 2240 1240 2240 {lab=vss}
N 1480 2190 1480 2210 {lab=vdd}
N 1420 2240 1440 2240 {lab=stn}
N 1480 2270 1480 2290 {lab=steer}
N 1480 2240 1540 2240 {lab=vdd}
N 1780 2190 1780 2210 {lab=steer}
N 1720 2240 1740 2240 {lab=stn}
N 1780 2270 1780 2290 {lab=vss}
N 1780 2240 1840 2240 {lab=vss}
N 2060 2190 2060 2210 {lab=steer}
N 2060 2270 2060 2290 {lab=vss}
N 280 2490 280 2510 {lab=vdd}
N 220 2540 240 2540 {lab=low_power}
N 280 2570 280 2590 {lab=lpb}
N 280 2540 340 2540 {lab=vdd}
N 580 2490 580 2510 {lab=lpb}
N 520 2540 540 2540 {lab=low_power}
N 580 2570 580 2590 {lab=vss}
N 580 2540 640 2540 {lab=vss}
N 880 2490 880 2510 {lab=vdd}
N 820 2540 840 2540 {lab=lpb}
N 880 2570 880 2590 {lab=lq}
N 880 2540 940 2540 {lab=vdd}
N 1180 2490 1180 2510 {lab=lq}
N 1120 2540 1140 2540 {lab=enb}
N 1180 2570 1180 2590 {lab=lp_on}
N 1180 2540 1240 2540 {lab=vdd}
N 1480 2490 1480 2510 {lab=lp_on}
N 1420 2540 1440 2540 {lab=lpb}
N 1480 2570 1480 2590 {lab=vss}
N 1480 2540 1540 2540 {lab=vss}
N 1780 2490 1780 2510 {lab=lp_on}
N 1720 2540 1740 2540 {lab=enb}
N 1780 2570 1780 2590 {lab=vss}
N 1780 2540 1840 2540 {lab=vss}
N 2080 2490 2080 2510 {lab=vdd}
N 2020 2540 2040 2540 {lab=lp_on}
N 2080 2570 2080 2590 {lab=lpn}
N 2080 2540 2140 2540 {lab=vdd}
N 2380 2490 2380 2510 {lab=lpn}
N 2320 2540 2340 2540 {lab=lp_on}
N 2380 2570 2380 2590 {lab=vss}
N 2380 2540 2440 2540 {lab=vss}
N 280 2790 280 2810 {lab=t5}
N 220 2840 240 2840 {lab=ibias}
N 280 2870 280 2890 {lab=vss}
N 280 2840 340 2840 {lab=vss}
N 580 2790 580 2810 {lab=t8}
N 520 2840 540 2840 {lab=lpn}
N 580 2870 580 2890 {lab=t5}
N 580 2840 640 2840 {lab=vss}
N 880 2790 880 2810 {lab=vdd}
N 820 2840 840 2840 {lab=pg}
N 880 2870 880 2890 {lab=rs}
N 880 2840 940 2840 {lab=vdd}
N 1180 2790 1180 2810 {lab=rs}
N 1120 2840 1140 2840 {lab=lp_on}
N 1180 2870 1180 2890 {lab=rd}
N 1180 2840 1240 2840 {lab=vdd}
C {ipin.sym} 20 20 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} 20 60 0 0 {name=p_en lab=en}
C {ipin.sym} 20 100 0 0 {name=p_low_gain lab=low_gain}
C {ipin.sym} 20 140 0 0 {name=p_low_power lab=low_power}
C {ipin.sym} 20 180 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} 20 220 0 0 {name=p_trim0 lab=trim0}
C {opin.sym} 2100 20 0 0 {name=p_rg lab=rg}
C {iopin.sym} 2100 60 0 0 {name=p_rd lab=rd}
C {opin.sym} 2100 100 0 0 {name=p_vcas lab=vcas}
C {opin.sym} 2100 140 0 0 {name=p_steer lab=steer}
C {opin.sym} 2100 180 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} 2100 220 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 2100 260 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=MI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 140 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 140 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 140 0 0 {name=MI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 140 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 190 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MB0
l=2u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 390 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 440 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 490 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 440 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=MB1
l=2u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l13 sig_type=std_logic lab=t6}
C {lab_pin.sym} 520 440 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 490 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 440 0 0 {name=MB2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 880 390 0 1 {name=l17 sig_type=std_logic lab=t1}
C {lab_pin.sym} 820 440 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 880 490 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 440 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 440 0 0 {name=MB3
l=2u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 390 0 1 {name=l21 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1120 440 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1180 490 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 440 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 440 0 0 {name=MB4
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=l25 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1420 440 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 490 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 440 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 740 0 0 {name=MS1
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l29 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 220 740 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 790 0 1 {name=l31 sig_type=std_logic lab=t6}
C {lab_pin.sym} 340 740 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 740 0 0 {name=MS2
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 690 0 1 {name=l33 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 520 740 0 0 {name=l34 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 580 790 0 1 {name=l35 sig_type=std_logic lab=t1}
C {lab_pin.sym} 640 740 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 740 0 0 {name=MS3
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 880 690 0 1 {name=l37 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 820 740 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 880 790 0 1 {name=l39 sig_type=std_logic lab=t2}
C {lab_pin.sym} 940 740 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 740 0 0 {name=MS4
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 690 0 1 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 740 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 1180 790 0 1 {name=l43 sig_type=std_logic lab=tsum}
C {lab_pin.sym} 1240 740 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 740 0 0 {name=MS5
l=0.13u
w=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 690 0 1 {name=l45 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1420 740 0 0 {name=l46 sig_type=std_logic lab=en}
C {lab_pin.sym} 1480 790 0 1 {name=l47 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1540 740 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1040 0 0 {name=MP0
l=2u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l49 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 1040 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 990 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1040 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1040 0 0 {name=MP1
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 1090 0 1 {name=l53 sig_type=std_logic lab=rd}
C {lab_pin.sym} 520 1040 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 990 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1040 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1040 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 880 1090 0 1 {name=l57 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 1040 0 0 {name=l58 sig_type=std_logic lab=en}
C {lab_pin.sym} 880 990 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1040 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1040 0 0 {name=MP3
l=2u
w=96u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 1090 0 1 {name=l61 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1120 1040 0 0 {name=l62 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1180 990 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1040 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=MP4
l=2u
w=96u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 1090 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 1040 0 0 {name=l66 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1480 990 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1040 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1040 0 0 {name=MP5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 1090 0 1 {name=l69 sig_type=std_logic lab=pk}
C {lab_pin.sym} 1720 1040 0 0 {name=l70 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 990 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 1040 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1340 0 0 {name=MK0
l=0.3u
w=100u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 1340 0 0 {name=l74 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 1390 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1340 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1340 0 0 {name=MT1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 1290 0 1 {name=l77 sig_type=std_logic lab=rd}
C {lab_pin.sym} 520 1340 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 1390 0 1 {name=l79 sig_type=std_logic lab=rg}
C {lab_pin.sym} 640 1340 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1340 0 0 {name=MT2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 880 1390 0 1 {name=l81 sig_type=std_logic lab=rd}
C {lab_pin.sym} 820 1340 0 0 {name=l82 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 1290 0 1 {name=l83 sig_type=std_logic lab=rg}
C {lab_pin.sym} 940 1340 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1640 0 0 {name=MD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1590 0 1 {name=l85 sig_type=std_logic lab=rg}
C {lab_pin.sym} 220 1640 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} 280 1690 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1640 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1640 0 0 {name=MD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 1590 0 1 {name=l89 sig_type=std_logic lab=rd}
C {lab_pin.sym} 520 1640 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 1690 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1640 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 1640 0 0 {name=MV1
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 880 1690 0 1 {name=l93 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 1640 0 0 {name=l94 sig_type=std_logic lab=enb}
C {lab_pin.sym} 880 1590 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1640 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1640 0 0 {name=MV2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 1590 0 1 {name=l97 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1120 1640 0 0 {name=l98 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 1690 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1640 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1940 0 0 {name=Cr
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 260 1890 0 1 {name=l101 sig_type=std_logic lab=rg}
C {lab_pin.sym} 260 1990 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 1940 0 0 {name=Cv
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 560 1890 0 1 {name=l103 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 560 1990 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 1940 0 0 {name=Cb
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 1990 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2240 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 2190 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2240 0 0 {name=l108 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 2290 0 1 {name=l109 sig_type=std_logic lab=stn}
C {lab_pin.sym} 340 2240 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2240 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 580 2190 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2240 0 0 {name=l112 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} 580 2290 0 1 {name=l113 sig_type=std_logic lab=stn}
C {lab_pin.sym} 640 2240 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 2240 0 0 {name=MN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 880 2190 0 1 {name=l115 sig_type=std_logic lab=stn}
C {lab_pin.sym} 820 2240 0 0 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 880 2290 0 1 {name=l117 sig_type=std_logic lab=sx}
C {lab_pin.sym} 940 2240 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2240 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1180 2190 0 1 {name=l119 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1120 2240 0 0 {name=l120 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} 1180 2290 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 2240 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2240 0 0 {name=MN5
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 2190 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2240 0 0 {name=l124 sig_type=std_logic lab=stn}
C {lab_pin.sym} 1480 2290 0 1 {name=l125 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1540 2240 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2240 0 0 {name=MN6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 2190 0 1 {name=l127 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1720 2240 0 0 {name=l128 sig_type=std_logic lab=stn}
C {lab_pin.sym} 1780 2290 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2240 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2060 2240 0 0 {name=Cs
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2060 2190 0 1 {name=l131 sig_type=std_logic lab=steer}
C {lab_pin.sym} 2060 2290 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2540 0 0 {name=ML1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 2490 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2540 0 0 {name=l134 sig_type=std_logic lab=low_power}
C {lab_pin.sym} 280 2590 0 1 {name=l135 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 340 2540 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2540 0 0 {name=ML2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 2490 0 1 {name=l137 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 520 2540 0 0 {name=l138 sig_type=std_logic lab=low_power}
C {lab_pin.sym} 580 2590 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 2540 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2540 0 0 {name=ML3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 880 2490 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2540 0 0 {name=l142 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 880 2590 0 1 {name=l143 sig_type=std_logic lab=lq}
C {lab_pin.sym} 940 2540 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2540 0 0 {name=ML4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 2490 0 1 {name=l145 sig_type=std_logic lab=lq}
C {lab_pin.sym} 1120 2540 0 0 {name=l146 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 2590 0 1 {name=l147 sig_type=std_logic lab=lp_on}
C {lab_pin.sym} 1240 2540 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2540 0 0 {name=ML5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 2490 0 1 {name=l149 sig_type=std_logic lab=lp_on}
C {lab_pin.sym} 1420 2540 0 0 {name=l150 sig_type=std_logic lab=lpb}
C {lab_pin.sym} 1480 2590 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 2540 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2540 0 0 {name=ML6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 2490 0 1 {name=l153 sig_type=std_logic lab=lp_on}
C {lab_pin.sym} 1720 2540 0 0 {name=l154 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 2590 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 2540 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2540 0 0 {name=ML7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2080 2490 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2540 0 0 {name=l158 sig_type=std_logic lab=lp_on}
C {lab_pin.sym} 2080 2590 0 1 {name=l159 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 2140 2540 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2540 0 0 {name=ML8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2380 2490 0 1 {name=l161 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 2320 2540 0 0 {name=l162 sig_type=std_logic lab=lp_on}
C {lab_pin.sym} 2380 2590 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 2540 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2840 0 0 {name=MB5
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 2790 0 1 {name=l165 sig_type=std_logic lab=t5}
C {lab_pin.sym} 220 2840 0 0 {name=l166 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 2890 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2840 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2840 0 0 {name=MS6
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 580 2790 0 1 {name=l169 sig_type=std_logic lab=t8}
C {lab_pin.sym} 520 2840 0 0 {name=l170 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 580 2890 0 1 {name=l171 sig_type=std_logic lab=t5}
C {lab_pin.sym} 640 2840 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 2840 0 0 {name=MP6
l=2u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 880 2790 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2840 0 0 {name=l174 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 2890 0 1 {name=l175 sig_type=std_logic lab=rs}
C {lab_pin.sym} 940 2840 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2840 0 0 {name=MP7
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1180 2790 0 1 {name=l177 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1120 2840 0 0 {name=l178 sig_type=std_logic lab=lp_on}
C {lab_pin.sym} 1180 2890 0 1 {name=l179 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1240 2840 0 1 {name=l180 sig_type=std_logic lab=vdd}
