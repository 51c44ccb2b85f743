v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clk}
C {opin.sym} -200 120 0 0 {name=p4 lab=out}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {drives tail gate and four resets} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {fast fall into the tail gate} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {tail stays near vdd while integrating} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l13 lab=ap}
C {lab_pin.sym} 1080 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1120 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=vdd}
T {1 um2 keeps offset near 3 mV sigma} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l17 lab=an}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1420 0 0 1 {name=l20 lab=vdd}
T {1 um2 keeps offset near 3 mV sigma} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l21 lab=lp}
C {lab_pin.sym} 1680 0 0 0 {name=l22 lab=ln}
C {lab_pin.sym} 1720 -30 0 1 {name=l23 lab=ap}
C {lab_pin.sym} 1720 0 0 1 {name=l24 lab=vdd}
T {PMOS half of the latch} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l25 lab=ln}
C {lab_pin.sym} 180 260 0 0 {name=l26 lab=lp}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=an}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=vdd}
T {PMOS half of the latch} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l29 lab=lp}
C {lab_pin.sym} 480 260 0 0 {name=l30 lab=ln}
C {lab_pin.sym} 520 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l32 lab=vss}
T {NMOS half, engages above Vtn} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=ln}
C {lab_pin.sym} 780 260 0 0 {name=l34 lab=lp}
C {lab_pin.sym} 820 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l36 lab=vss}
T {NMOS half, engages above Vtn} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l37 lab=ap}
C {lab_pin.sym} 1080 260 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 1120 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1120 260 0 1 {name=l40 lab=vss}
T {clears memory within reset} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l41 lab=an}
C {lab_pin.sym} 1380 260 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1420 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 260 0 1 {name=l44 lab=vss}
T {clears memory within reset} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 260 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l45 lab=lp}
C {lab_pin.sym} 1680 260 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 1720 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1720 260 0 1 {name=l48 lab=vss}
T {clears memory within reset} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l49 lab=ln}
C {lab_pin.sym} 180 520 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 220 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l52 lab=vss}
T {clears memory within reset} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 490 0 1 {name=l53 lab=rn}
C {lab_pin.sym} 480 520 0 0 {name=l54 lab=lp}
C {lab_pin.sym} 520 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 520 0 1 {name=l56 lab=vss}
T {light load on latch node} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l57 lab=rn}
C {lab_pin.sym} 780 520 0 0 {name=l58 lab=lp}
C {lab_pin.sym} 820 490 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 520 0 1 {name=l60 lab=vdd}
T {light load on latch node} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 1080 520 0 0 {name=l62 lab=ln}
C {lab_pin.sym} 1120 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l64 lab=vss}
T {light load on latch node} 1140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l65 lab=sn}
C {lab_pin.sym} 1380 520 0 0 {name=l66 lab=ln}
C {lab_pin.sym} 1420 490 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 520 0 1 {name=l68 lab=vdd}
T {light load on latch node} 1440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 520 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1680 520 0 0 {name=l70 lab=sn}
C {lab_pin.sym} 1720 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1720 520 0 1 {name=l72 lab=vdd}
T {sets out within one gate} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l73 lab=out}
C {lab_pin.sym} 180 780 0 0 {name=l74 lab=outb}
C {lab_pin.sym} 220 750 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=l76 lab=vdd}
T {holds out high} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 780 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l77 lab=out}
C {lab_pin.sym} 480 780 0 0 {name=l78 lab=sn}
C {lab_pin.sym} 520 810 0 1 {name=l79 lab=n1}
C {lab_pin.sym} 520 780 0 1 {name=l80 lab=vss}
T {NAND series pair, as wide as PMOS} 540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l81 lab=n1}
C {lab_pin.sym} 780 780 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 820 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l84 lab=vss}
T {NAND series pair, as wide as PMOS} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=l85 lab=outb}
C {lab_pin.sym} 1080 780 0 0 {name=l86 lab=rn}
C {lab_pin.sym} 1120 750 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1120 780 0 1 {name=l88 lab=vdd}
T {sets outb within one gate} 1140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l89 lab=outb}
C {lab_pin.sym} 1380 780 0 0 {name=l90 lab=out}
C {lab_pin.sym} 1420 750 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1420 780 0 1 {name=l92 lab=vdd}
T {holds outb high} 1440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l93 lab=outb}
C {lab_pin.sym} 1680 780 0 0 {name=l94 lab=rn}
C {lab_pin.sym} 1720 810 0 1 {name=l95 lab=n2}
C {lab_pin.sym} 1720 780 0 1 {name=l96 lab=vss}
T {NAND series pair, as wide as PMOS} 1740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l97 lab=n2}
C {lab_pin.sym} 180 1040 0 0 {name=l98 lab=out}
C {lab_pin.sym} 220 1070 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 1040 0 1 {name=l100 lab=vss}
T {NAND series pair, as wide as PMOS} 240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1040 0 0 {name=M26 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l101 lab=kick}
C {lab_pin.sym} 480 1040 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 520 1010 0 1 {name=l103 lab=kick}
C {lab_pin.sym} 520 1040 0 1 {name=l104 lab=vdd}
T {copy of M4, cancels its kickback} 540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M27 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l105 lab=kick}
C {lab_pin.sym} 780 1040 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 820 1010 0 1 {name=l107 lab=kick}
C {lab_pin.sym} 820 1040 0 1 {name=l108 lab=vdd}
T {copy of M5, cancels its kickback} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1040 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l109 lab=inp}
C {lab_pin.sym} 1100 1070 0 0 {name=l110 lab=vss}
T {100 fF keeps kickback common mode} 1140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1040 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1010 0 0 {name=l111 lab=inn}
C {lab_pin.sym} 1400 1070 0 0 {name=l112 lab=vss}
T {100 fF keeps kickback common mode} 1440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1040 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1010 0 1 {name=l113 lab=kick}
C {lab_pin.sym} 1680 1040 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1720 1070 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1720 1040 0 1 {name=l116 lab=vss}
T {weak, so its fall tracks the tail} 1740 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1330 0 1 {name=l117 lab=kick}
C {lab_pin.sym} 180 1300 0 0 {name=l118 lab=clk}
C {lab_pin.sym} 220 1270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 220 1300 0 1 {name=l120 lab=vdd}
T {restores the dummies in reset} 240 1340 0 0 0.2 0.2 {}
