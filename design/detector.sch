v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=rf}
C {ipin.sym} -200 40 0 0 {name=p2 lab=trim}
C {opin.sym} -200 80 0 0 {name=p3 lab=out}
C {opin.sym} -200 120 0 0 {name=p4 lab=half}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=pb}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {mirror diode of the bias cell} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=na}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {one to one mirror of the bias cell} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=na}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=na}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {unit device of the bias cell} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M4 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=sb}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=vss}
T {four units, 5 uA with R} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1 w=0.5e-6 l=47.603e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l17 lab=sb}
C {lab_pin.sym} 1400 30 0 1 {name=l18 lab=vss}
T {sets the bias current} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=st}
C {lab_pin.sym} 1720 0 0 1 {name=l22 lab=vdd}
T {long channel, weak start-up pull-up} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=st}
C {lab_pin.sym} 180 260 0 0 {name=l24 lab=na}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l26 lab=vss}
T {turns start-up off once running} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 480 260 0 0 {name=l28 lab=st}
C {lab_pin.sym} 520 290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l30 lab=vss}
T {pulls the mirror on at power-up} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M8 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 820 290 0 1 {name=l33 lab=vz}
C {lab_pin.sym} 820 260 0 1 {name=l34 lab=vdd}
T {eight copies, 40 uA into the reference} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M9 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l35 lab=vz}
C {lab_pin.sym} 1080 260 0 0 {name=l36 lab=vz}
C {lab_pin.sym} 1120 290 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1120 260 0 1 {name=l38 lab=vss}
T {overdrive set for a flat TC} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=M10 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1380 260 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 1420 290 0 1 {name=l41 lab=vd2}
C {lab_pin.sym} 1420 260 0 1 {name=l42 lab=vdd}
T {four copies, 20 uA into the stack} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=M11 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l43 lab=vd2}
C {lab_pin.sym} 1680 260 0 0 {name=l44 lab=vd2}
C {lab_pin.sym} 1720 290 0 1 {name=l45 lab=vd1}
C {lab_pin.sym} 1720 260 0 1 {name=l46 lab=vss}
T {upper diode, low density for a steep TC} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M12 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l47 lab=vd1}
C {lab_pin.sym} 180 520 0 0 {name=l48 lab=vd1}
C {lab_pin.sym} 220 550 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l50 lab=vss}
T {lower diode, low density for a steep TC} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 520 0 0 {name=R2 w=1e-6 l=22.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 490 0 1 {name=l51 lab=vd2}
C {lab_pin.sym} 500 550 0 1 {name=l52 lab=vg}
T {mixes the stack with the flat reference} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=R3 w=0.5e-6 l=231.320e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 1 {name=l53 lab=vz}
C {lab_pin.sym} 800 550 0 1 {name=l54 lab=vg}
T {mixes the stack with the flat reference} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=R4 w=0.5e-6 l=48.381e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 490 0 1 {name=l55 lab=trim}
C {lab_pin.sym} 1100 550 0 1 {name=l56 lab=vd2}
T {trim moves the detector overdrive} 1140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 520 0 0 {name=C1 model=cap_cmim w=25.767e-6 l=25.767e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 490 0 1 {name=l57 lab=vg}
C {lab_pin.sym} 1400 550 0 1 {name=l58 lab=vss}
T {1 pF keeps RF off the bias node} 1440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 520 0 0 {name=C2 model=cap_cmim w=5.424e-6 l=5.424e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l59 lab=rf}
C {lab_pin.sym} 1700 550 0 1 {name=l60 lab=g1}
T {45 fF series arm, 1:9 tap} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 780 0 0 {name=C3 model=cap_cmim w=13.112e-6 l=13.112e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 750 0 1 {name=l61 lab=g1}
C {lab_pin.sym} 200 810 0 1 {name=l62 lab=vss}
T {shunt arm, sets the tap ratio} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 780 0 0 {name=R5 w=1e-6 l=11.337e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 750 0 1 {name=l63 lab=vg}
C {lab_pin.sym} 500 810 0 1 {name=l64 lab=g1}
T {gate bias, isolates the tap} 540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M13 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l65 lab=d1}
C {lab_pin.sym} 780 780 0 0 {name=l66 lab=g1}
C {lab_pin.sym} 820 810 0 1 {name=l67 lab=s1}
C {lab_pin.sym} 820 780 0 1 {name=l68 lab=vss}
T {12 um wide, halves the offset} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 780 0 0 {name=R6 w=2e-6 l=1.659e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 750 0 1 {name=l69 lab=s1}
C {lab_pin.sym} 1100 810 0 1 {name=l70 lab=vss}
T {250 ohm source return, 40 mV drop} 1140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 780 0 0 {name=R7 w=1e-6 l=24.686e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 750 0 1 {name=l71 lab=inner}
C {lab_pin.sym} 1400 810 0 1 {name=l72 lab=s1}
T {feedback, sets the full-scale step} 1440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 780 0 0 {name=C4 model=cap_cmim w=16.277e-6 l=16.277e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l73 lab=s1}
C {lab_pin.sym} 1700 810 0 1 {name=l74 lab=vss}
T {RF ground at the source} 1740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1040 0 0 {name=C5 model=cap_cmim w=5.424e-6 l=5.424e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1010 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 200 1070 0 1 {name=l76 lab=g2}
T {replica of the tap series arm} 240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1040 0 0 {name=C6 model=cap_cmim w=13.112e-6 l=13.112e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l77 lab=g2}
C {lab_pin.sym} 500 1070 0 1 {name=l78 lab=vss}
T {replica of the tap shunt arm} 540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1040 0 0 {name=R8 w=1e-6 l=11.337e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1010 0 1 {name=l79 lab=vg}
C {lab_pin.sym} 800 1070 0 1 {name=l80 lab=g2}
T {replica gate bias} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=M14 l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l81 lab=d2}
C {lab_pin.sym} 1080 1040 0 0 {name=l82 lab=g2}
C {lab_pin.sym} 1120 1070 0 1 {name=l83 lab=s2}
C {lab_pin.sym} 1120 1040 0 1 {name=l84 lab=vss}
T {replica, same size as the detector} 1140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1040 0 0 {name=R9 w=0.5e-6 l=213.804e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1010 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1400 1070 0 1 {name=l86 lab=nt}
T {supply tap for the zero level} 1440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1040 0 0 {name=R10 w=0.5e-6 l=48.381e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1010 0 1 {name=l87 lab=nt}
C {lab_pin.sym} 1700 1070 0 1 {name=l88 lab=vss}
T {supply tap for the zero level} 1740 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=R11 w=0.5e-6 l=48.381e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 1 {name=l89 lab=nt}
C {lab_pin.sym} 200 1330 0 1 {name=l90 lab=s1}
T {cancels the supply pull of the zero} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1300 0 0 {name=R12 w=2e-6 l=1.615e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1270 0 1 {name=l91 lab=s2}
C {lab_pin.sym} 500 1330 0 1 {name=l92 lab=vss}
T {replica source return, same drop} 540 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=R13 w=0.5e-6 l=22.625e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1270 0 1 {name=l93 lab=vz}
C {lab_pin.sym} 800 1330 0 1 {name=l94 lab=s2}
T {sets the 135 mV zero level} 840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1300 0 0 {name=C7 model=cap_cmim w=16.277e-6 l=16.277e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l95 lab=s2}
C {lab_pin.sym} 1100 1330 0 1 {name=l96 lab=vss}
T {replica source bypass} 1140 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=C8 model=cap_cmim w=6.271e-6 l=6.271e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 1 {name=l97 lab=d1}
C {lab_pin.sym} 1400 1330 0 1 {name=l98 lab=vss}
T {shunts 10 and 20 GHz drain current} 1440 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1300 0 0 {name=R14 w=2e-6 l=0.501e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1270 0 1 {name=l99 lab=d1}
C {lab_pin.sym} 1700 1330 0 1 {name=l100 lab=n2}
T {drain ripple filter resistor} 1740 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1560 0 0 {name=C9 model=cap_cmim w=6.271e-6 l=6.271e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1530 0 1 {name=l101 lab=d2}
C {lab_pin.sym} 200 1590 0 1 {name=l102 lab=vss}
T {replica of the drain filter} 240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1560 0 0 {name=R15 w=2e-6 l=0.501e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1530 0 1 {name=l103 lab=d2}
C {lab_pin.sym} 500 1590 0 1 {name=l104 lab=n1}
T {replica of the ripple filter} 540 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=M15 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 780 1560 0 0 {name=l106 lab=n2}
C {lab_pin.sym} 820 1590 0 1 {name=l107 lab=n2}
C {lab_pin.sym} 820 1560 0 1 {name=l108 lab=vdd}
T {mirror diode on the detector side} 840 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1560 0 0 {name=M16 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1530 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1080 1560 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 1120 1590 0 1 {name=l111 lab=n1}
C {lab_pin.sym} 1120 1560 0 1 {name=l112 lab=vdd}
T {mirror output into the first gain node} 1140 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1560 0 0 {name=M17 l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1380 1560 0 0 {name=l114 lab=n1}
C {lab_pin.sym} 1420 1590 0 1 {name=l115 lab=n3}
C {lab_pin.sym} 1420 1560 0 1 {name=l116 lab=vdd}
T {second stage, matches mirror density} 1440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1560 0 0 {name=M18 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 1 {name=l117 lab=n3}
C {lab_pin.sym} 1680 1560 0 0 {name=l118 lab=vg}
C {lab_pin.sym} 1720 1590 0 1 {name=l119 lab=s3}
C {lab_pin.sym} 1720 1560 0 1 {name=l120 lab=vss}
T {second stage load, half a detector} 1740 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1820 0 0 {name=R16 w=2e-6 l=3.424e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1790 0 1 {name=l121 lab=s3}
C {lab_pin.sym} 200 1850 0 1 {name=l122 lab=vss}
T {source drop of the detector} 240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1820 0 0 {name=M19 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1790 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 480 1820 0 0 {name=l124 lab=n3}
C {lab_pin.sym} 520 1850 0 1 {name=l125 lab=inner}
C {lab_pin.sym} 520 1820 0 1 {name=l126 lab=vdd}
T {output stage, 200 uA at full scale} 540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1820 0 0 {name=C10 model=cap_cmim w=10.275e-6 l=10.275e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l127 lab=n3}
C {lab_pin.sym} 800 1850 0 1 {name=l128 lab=cz}
T {Miller compensation of the second stage} 840 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1820 0 0 {name=R17 w=1e-6 l=24.879e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1790 0 1 {name=l129 lab=cz}
C {lab_pin.sym} 1100 1850 0 1 {name=l130 lab=n1}
T {Miller zero nulling resistor} 1140 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1820 0 0 {name=R18 w=1e-6 l=19.075e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1790 0 1 {name=l131 lab=inner}
C {lab_pin.sym} 1400 1850 0 1 {name=l132 lab=half}
T {2:1 divider to the comparator} 1440 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1820 0 0 {name=R19 w=1e-6 l=19.075e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 1790 0 1 {name=l133 lab=half}
C {lab_pin.sym} 1700 1850 0 1 {name=l134 lab=vss}
T {2:1 divider to the comparator} 1740 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2080 0 0 {name=C11 model=cap_cmim w=5.720e-6 l=5.720e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2050 0 1 {name=l135 lab=half}
C {lab_pin.sym} 200 2110 0 1 {name=l136 lab=vss}
T {last ripple filter pole} 240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2080 0 0 {name=R20 w=0.5e-6 l=194.343e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2050 0 1 {name=l137 lab=inner}
C {lab_pin.sym} 500 2110 0 1 {name=l138 lab=out}
T {isolates the tester load} 540 2120 0 0 0.2 0.2 {}
