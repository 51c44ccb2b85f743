v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -720 0 0 {name=p1 lab=rf}
C {ipin.sym} -1200 -680 0 0 {name=p2 lab=trim}
C {opin.sym} 4500 -300 0 0 {name=p3 lab=out}
C {opin.sym} 4500 200 0 0 {name=p4 lab=half}
C {iopin.sym} -1200 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} -1200 460 0 0 {name=p6 lab=vss}
T {Bias cell: beta multiplier with start-up} -1000 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -980 -440 0 0 {name=M5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -960 -440 0 1 {name=l1 lab=vdd}
T {long channel, weak start-up pull-up} -930 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -980 80 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -960 80 0 1 {name=l2 lab=vss}
T {turns start-up off once running} -930 94 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 240 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 240 0 1 {name=l3 lab=vss}
T {pulls the mirror on at power-up} -590 254 0 0 0.2 0.2 {}
C {lab_pin.sym} -1000 -440 0 0 {name=l4 lab=vss}
N -960 -470 -960 -600 {lab=}
N -960 -410 -960 50 {lab=}
N -960 110 -960 460 {lab=}
N -620 270 -620 460 {lab=}
N -1000 80 -1040 80 {lab=}
C {lab_pin.sym} -1040 80 0 0 {name=l5 lab=na}
N -660 240 -720 240 {lab=}
N -720 240 -720 -200 {lab=}
N -720 -200 -960 -200 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -440 0 1 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -440 0 0 {name=l6 lab=vdd}
T {mirror diode of the bias cell} -412 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -440 0 1 {name=l7 lab=vdd}
T {one to one mirror of the bias cell} 50 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 80 0 1 {name=M4 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 80 0 0 {name=l8 lab=vss}
T {four units, 5 uA with R} -379 94 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l9 lab=vss}
T {unit device of the bias cell} 50 94 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -220 240 0 0 {name=R1 w=0.5e-6 l=47.603e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the bias current} -378 242 0 0 0.2 0.2 {}
N -220 -470 -220 -600 {lab=}
N 20 -470 20 -600 {lab=}
N -180 -440 -20 -440 {lab=}
N -220 -410 -220 50 {lab=}
N -100 -440 -100 -360 {lab=}
N -100 -360 -220 -360 {lab=}
N 20 -410 20 50 {lab=}
N -180 80 -20 80 {lab=}
N -100 80 -100 0 {lab=}
N -100 0 20 0 {lab=}
N -220 110 -220 210 {lab=}
N -220 270 -220 460 {lab=}
N 20 110 20 460 {lab=}
N -620 210 -620 -200 {lab=}
N -620 -200 -220 -200 {lab=}
N 20 -200 100 -200 {lab=}
C {lab_pin.sym} 100 -200 0 1 {name=l10 lab=na}
N -220 -280 -300 -280 {lab=}
C {lab_pin.sym} -300 -280 0 0 {name=l11 lab=pb}
T {Reference: flat vz, two-diode stack vd2, mixed into the gate bias vg} 440 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -440 0 0 {name=M8 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -440 0 1 {name=l12 lab=vdd}
T {eight copies, 40 uA into the reference} 550 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -440 0 0 {name=M10 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -440 0 1 {name=l13 lab=vdd}
T {four copies, 20 uA into the stack} 1150 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M9 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 80 0 1 {name=l14 lab=vss}
T {overdrive set for a flat TC} 550 94 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=M11 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 80 0 1 {name=l15 lab=vss}
T {upper diode, low density for a steep TC} 1150 94 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M12 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 260 0 1 {name=l16 lab=vss}
T {lower diode, low density for a steep TC} 1150 274 0 0 0.2 0.2 {}
N 520 -470 520 -600 {lab=}
N 480 -440 440 -440 {lab=}
C {lab_pin.sym} 440 -440 0 0 {name=l17 lab=pb}
N 1120 -470 1120 -600 {lab=}
N 1080 -440 1040 -440 {lab=}
C {lab_pin.sym} 1040 -440 0 0 {name=l18 lab=pb}
N 520 -410 520 50 {lab=}
N 480 80 480 10 {lab=}
N 480 10 520 10 {lab=}
N 520 110 520 460 {lab=}
N 1120 -410 1120 50 {lab=}
N 1080 80 1080 10 {lab=}
N 1080 10 1120 10 {lab=}
N 1120 110 1120 230 {lab=}
N 1080 260 1080 190 {lab=}
N 1080 190 1120 190 {lab=}
N 1120 290 1120 460 {lab=}
C {sg13g2_pr/rppd.sym} 640 -200 3 0 {name=R3 w=0.5e-6 l=231.320e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {mixes the stack with the flat reference} 531 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -200 1 0 {name=R2 w=1e-6 l=22.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {mixes the stack with the flat reference} 871 -170 0 0 0.2 0.2 {}
N 520 -200 610 -200 {lab=}
N 670 -200 950 -200 {lab=}
N 1010 -200 1120 -200 {lab=}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C1 model=cap_cmim w=25.767e-6 l=25.767e-6 m=1 spiceprefix=X}
T {1 pF keeps RF off the bias node} 840 -98 0 0 0.2 0.2 {}
N 800 -130 800 -200 {lab=}
C {lab_pin.sym} 800 -70 0 0 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -320 1 0 {name=R4 w=0.5e-6 l=48.381e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {trim moves the detector overdrive} 1208 -370 0 0 0.2 0.2 {}
N 1270 -320 1120 -320 {lab=}
N 1330 -320 1380 -320 {lab=}
C {lab_pin.sym} 1380 -320 0 1 {name=l20 lab=trim}
N 800 -200 800 -280 {lab=}
N 800 -280 860 -280 {lab=}
C {lab_pin.sym} 860 -280 0 1 {name=l21 lab=vg}
N 520 -320 460 -320 {lab=}
C {lab_pin.sym} 460 -320 0 0 {name=l22 lab=vz}
T {Detector (left) and replica (right), balanced through the PMOS mirror} 1940 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -440 0 1 {name=M15 l=0.3u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -440 0 0 {name=l23 lab=vdd}
T {mirror diode, 0.3 um keeps its pole above the crossover} 1991 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -440 0 0 {name=M16 l=0.3u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -440 0 1 {name=l24 lab=vdd}
T {mirror output into the first gain node} 2650 -426 0 0 0.2 0.2 {}
N 2380 -470 2380 -600 {lab=}
N 2620 -470 2620 -600 {lab=}
N 2420 -440 2580 -440 {lab=}
N 2500 -440 2500 -380 {lab=}
N 2500 -380 2380 -380 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -20 0 0 {name=M13 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -20 0 1 {name=l25 lab=vss}
T {12 um wide, halves the offset} 2395 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -20 0 1 {name=M14 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -20 0 0 {name=l26 lab=vss}
T {replica, same size as the detector} 2395 75 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2380 -220 2 0 {name=R14 w=2e-6 l=0.501e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drain ripple filter resistor} 2183 -218 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 -220 2 0 {name=R15 w=2e-6 l=0.501e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica of the ripple filter} 2660 -218 0 0 0.2 0.2 {}
N 2380 -410 2380 -250 {lab=}
N 2620 -410 2620 -250 {lab=}
N 2380 -190 2380 -50 {lab=}
N 2620 -190 2620 -50 {lab=}
C {sg13g2_pr/cap_cmim.sym} 2450 -90 0 0 {name=C8 model=cap_cmim w=6.271e-6 l=6.271e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2550 -90 0 0 {name=C9 model=cap_cmim w=6.271e-6 l=6.271e-6 m=1 spiceprefix=X}
T {C8, C9: shunt 10, 20 GHz} 2433 -185 0 0 0.2 0.2 {}
N 2450 -120 2450 -140 {lab=}
N 2450 -140 2380 -140 {lab=}
N 2550 -120 2550 -140 {lab=}
N 2550 -140 2620 -140 {lab=}
C {lab_pin.sym} 2450 -60 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2550 -60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1960 -20 3 0 {name=C2 model=cap_cmim w=5.424e-6 l=5.424e-6 m=1 spiceprefix=X}
T {45 fF series arm, 1:9 tap} 1890 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3040 -20 1 0 {name=C5 model=cap_cmim w=5.424e-6 l=5.424e-6 m=1 spiceprefix=X}
T {replica of the tap series arm} 2959 10 0 0 0.2 0.2 {}
N 1990 -20 2340 -20 {lab=}
N 3010 -20 2660 -20 {lab=}
C {lab_pin.sym} 1930 -20 0 0 {name=l29 lab=rf}
C {lab_pin.sym} 3070 -20 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 70 0 0 {name=C3 model=cap_cmim w=13.112e-6 l=13.112e-6 m=1 spiceprefix=X}
T {shunt arm, sets the tap ratio} 1998 72 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 70 0 0 {name=C6 model=cap_cmim w=13.112e-6 l=13.112e-6 m=1 spiceprefix=X}
T {replica of the tap shunt arm} 2840 72 0 0 0.2 0.2 {}
N 2200 40 2200 -20 {lab=}
N 2800 40 2800 -20 {lab=}
C {lab_pin.sym} 2200 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2800 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 -130 0 0 {name=R5 w=1e-6 l=11.337e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gate bias, isolates the tap} 2009 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -130 0 0 {name=R8 w=1e-6 l=11.337e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica gate bias} 2840 -128 0 0 0.2 0.2 {}
N 2200 -100 2200 -20 {lab=}
N 2800 -100 2800 -20 {lab=}
C {lab_pin.sym} 2200 -160 0 0 {name=l33 lab=vg}
C {lab_pin.sym} 2800 -160 0 1 {name=l34 lab=vg}
C {sg13g2_pr/rppd.sym} 2380 280 0 0 {name=R6 w=2e-6 l=1.659e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2620 280 0 0 {name=R12 w=2e-6 l=1.615e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2380 10 2380 250 {lab=}
N 2620 10 2620 250 {lab=}
N 2380 310 2380 460 {lab=}
N 2620 310 2620 460 {lab=}
C {sg13g2_pr/cap_cmim.sym} 2260 280 0 0 {name=C4 model=cap_cmim w=16.277e-6 l=16.277e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2740 280 0 0 {name=C7 model=cap_cmim w=16.277e-6 l=16.277e-6 m=1 spiceprefix=X}
N 2260 250 2260 170 {lab=}
N 2260 170 2380 170 {lab=}
N 2740 250 2740 170 {lab=}
N 2740 170 2620 170 {lab=}
N 2260 310 2260 460 {lab=}
N 2740 310 2740 460 {lab=}
C {sg13g2_pr/rppd.sym} 2140 280 2 0 {name=R7 w=1e-6 l=24.686e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2860 280 2 0 {name=R13 w=0.5e-6 l=22.625e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2140 250 2140 170 {lab=}
N 2140 170 2260 170 {lab=}
N 2860 250 2860 170 {lab=}
N 2860 170 2740 170 {lab=}
C {lab_pin.sym} 2140 310 0 0 {name=l35 lab=inner}
C {lab_pin.sym} 2860 310 0 1 {name=l36 lab=vz}
T {R7: feedback, sets the full-scale step} 2100 490 0 0 0.2 0.2 {}
T {C4: RF ground at the source} 2100 512 0 0 0.2 0.2 {}
T {R6: 250 ohm source return, 40 mV drop} 2100 534 0 0 0.2 0.2 {}
T {R13: sets the 135 mV zero level} 2600 490 0 0 0.2 0.2 {}
T {C7: replica source bypass} 2600 512 0 0 0.2 0.2 {}
T {R12: replica source return, same drop} 2600 534 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -120 0 0 {name=R9 w=0.5e-6 l=213.804e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {supply tap for the zero level} 1538 -118 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 280 0 0 {name=R10 w=0.5e-6 l=48.381e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {supply tap for the zero level} 1538 282 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 170 3 0 {name=R11 w=0.5e-6 l=48.381e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {cancels the supply pull of the zero} 1802 120 0 0 0.2 0.2 {}
N 1740 -150 1740 -600 {lab=}
N 1740 -90 1740 250 {lab=}
N 1740 310 1740 460 {lab=}
N 1740 170 1870 170 {lab=}
N 1930 170 2140 170 {lab=}
T {Second stage, output stage and the 4:1 divider to the comparator} 3080 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -440 0 0 {name=M17 l=0.3u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -440 0 1 {name=l37 lab=vdd}
T {second stage, matches mirror density} 3550 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 80 0 0 {name=M18 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 80 0 1 {name=l38 lab=vss}
T {second stage load, a detector copy} 3550 94 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 240 0 0 {name=R16 w=2e-6 l=1.500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {n1 against n2, flattest zero} 3560 242 0 0 0.2 0.2 {}
N 3520 -470 3520 -600 {lab=}
N 3520 -410 3520 50 {lab=}
N 3520 110 3520 210 {lab=}
N 3520 270 3520 460 {lab=}
N 3480 80 3440 80 {lab=}
C {lab_pin.sym} 3440 80 0 0 {name=l39 lab=vg}
N 2620 -380 3140 -380 {lab=}
N 3140 -440 3480 -440 {lab=}
N 3140 -440 3140 -220 {lab=}
C {sg13g2_pr/rppd.sym} 3220 -220 1 0 {name=R17 w=1e-6 l=36.000e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {9.4 kohm zero nulling} 3142 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -220 1 0 {name=C10 model=cap_cmim w=7.000e-6 l=7.000e-6 m=1 spiceprefix=X}
T {75 fF Miller compensation} 3347 -190 0 0 0.2 0.2 {}
N 3140 -220 3190 -220 {lab=}
N 3250 -220 3370 -220 {lab=}
N 3430 -220 3520 -220 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -440 0 0 {name=M19 l=0.15u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -440 0 1 {name=l40 lab=vdd}
T {output stage, small gate on n3} 4050 -426 0 0 0.2 0.2 {}
N 4020 -470 4020 -600 {lab=}
N 3520 -320 3900 -320 {lab=}
N 3900 -320 3900 -440 {lab=}
N 3900 -440 3980 -440 {lab=}
C {sg13g2_pr/rppd.sym} 4020 -160 0 0 {name=R18 w=1e-6 l=9.402e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4020 -60 0 0 {name=R21 w=1e-6 l=9.402e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4020 40 0 0 {name=R22 w=1e-6 l=9.402e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4020 260 0 0 {name=R19 w=1e-6 l=9.402e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R18, R21, R22 over R19: 4:1 to the comparator.} 4060 -110 0 0 0.2 0.2 {}
T {The 1.25 V ceiling at 1.32 V gives 0.31 V, under 0.35 V.} 4060 -88 0 0 0.2 0.2 {}
T {Four equal 2.5 kohm units load inner with 10 kohm.} 4060 -66 0 0 0.2 0.2 {}
N 4020 -410 4020 -190 {lab=}
N 4020 -130 4020 -90 {lab=}
N 4020 -30 4020 10 {lab=}
N 4020 70 4020 230 {lab=}
N 4020 290 4020 460 {lab=}
C {sg13g2_pr/cap_cmim.sym} 4200 230 0 0 {name=C11 model=cap_cmim w=6.617e-6 l=6.617e-6 m=1 spiceprefix=X}
T {67 fF, last ripple pole at 0.125 ns with 1.9 kohm} 4240 232 0 0 0.2 0.2 {}
N 4020 200 4200 200 {lab=}
N 4200 260 4200 460 {lab=}
N 4200 200 4500 200 {lab=}
C {sg13g2_pr/rppd.sym} 4200 -300 3 0 {name=R20 w=0.5e-6 l=194.343e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {isolates the tester load} 4133 -270 0 0 0.2 0.2 {}
N 4020 -300 4170 -300 {lab=}
N 4230 -300 4500 -300 {lab=}
N 4020 -240 3920 -240 {lab=}
C {lab_pin.sym} 3920 -240 0 0 {name=l41 lab=inner}
C {lab_pin.sym} -960 50 0 1 {name=l42 lab=st}
C {lab_pin.sym} -220 210 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 1120 50 0 1 {name=l44 lab=vd2}
C {lab_pin.sym} 1120 230 0 1 {name=l45 lab=vd1}
C {lab_pin.sym} 2380 -250 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 2620 -250 0 1 {name=l47 lab=n1}
C {lab_pin.sym} 1990 -20 0 1 {name=l48 lab=g1}
C {lab_pin.sym} 3010 -20 0 0 {name=l49 lab=g2}
C {lab_pin.sym} 2380 -50 0 0 {name=l50 lab=d1}
C {lab_pin.sym} 2620 -50 0 1 {name=l51 lab=d2}
C {lab_pin.sym} 2380 250 0 1 {name=l52 lab=s1}
C {lab_pin.sym} 2620 250 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 1740 250 0 1 {name=l54 lab=nt}
C {lab_pin.sym} 3520 50 0 1 {name=l55 lab=n3}
C {lab_pin.sym} 3520 210 0 1 {name=l56 lab=s3}
C {lab_pin.sym} 3370 -220 0 0 {name=l57 lab=cz}
C {lab_pin.sym} 4020 -90 0 1 {name=l58 lab=dv1}
C {lab_pin.sym} 4020 10 0 1 {name=l59 lab=dv2}
N -1200 -600 4020 -600 {lab=}
N -1200 460 4200 460 {lab=}
