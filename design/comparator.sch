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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=bias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {diode for the preamp tail mirror} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
T {about 9 uA bias at ss_cold} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=ptail}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=bias}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=vdd}
T {six times the diode, 50 uA} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M3 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l11 lab=pre_n}
C {lab_pin.sym} 1080 0 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 1120 -30 0 1 {name=l13 lab=ptail}
C {lab_pin.sym} 1120 0 0 1 {name=l14 lab=vdd}
T {wide for gm/I near weak inversion} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l15 lab=pre_p}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 1420 -30 0 1 {name=l17 lab=ptail}
C {lab_pin.sym} 1420 0 0 1 {name=l18 lab=vdd}
T {wide for gm/I near weak inversion} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R2 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 lab=pre_n}
C {lab_pin.sym} 1700 30 0 0 {name=l20 lab=vss}
T {sets gain 3.5 at 0.15 V} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=R3 w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 0 {name=l21 lab=pre_p}
C {lab_pin.sym} 200 290 0 0 {name=l22 lab=vss}
T {sets gain 3.5 at 0.15 V} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l23 lab=clkb}
C {lab_pin.sym} 480 260 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 520 290 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 520 260 0 1 {name=l26 lab=vss}
T {fast fall into the tail gate} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=clkb}
C {lab_pin.sym} 780 260 0 0 {name=l28 lab=clk}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=l30 lab=vdd}
T {reset edge, not timing critical} 840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 260 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 290 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1080 260 0 0 {name=l32 lab=clkb}
C {lab_pin.sym} 1120 230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1120 260 0 1 {name=l34 lab=vdd}
T {tail stays near vdd while integrating} 1140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l35 lab=ap}
C {lab_pin.sym} 1380 260 0 0 {name=l36 lab=pre_p}
C {lab_pin.sym} 1420 230 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1420 260 0 1 {name=l38 lab=vdd}
T {strong at the low preamp level} 1440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=M9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 290 0 1 {name=l39 lab=an}
C {lab_pin.sym} 1680 260 0 0 {name=l40 lab=pre_n}
C {lab_pin.sym} 1720 230 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1720 260 0 1 {name=l42 lab=vdd}
T {strong at the low preamp level} 1740 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l43 lab=lp}
C {lab_pin.sym} 180 520 0 0 {name=l44 lab=ln}
C {lab_pin.sym} 220 490 0 1 {name=l45 lab=ap}
C {lab_pin.sym} 220 520 0 1 {name=l46 lab=vdd}
T {PMOS half of the latch} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l47 lab=ln}
C {lab_pin.sym} 480 520 0 0 {name=l48 lab=lp}
C {lab_pin.sym} 520 490 0 1 {name=l49 lab=an}
C {lab_pin.sym} 520 520 0 1 {name=l50 lab=vdd}
T {PMOS half of the latch} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=M12 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l51 lab=lp}
C {lab_pin.sym} 780 520 0 0 {name=l52 lab=ln}
C {lab_pin.sym} 820 550 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l54 lab=vss}
T {long L has the lowest Vt} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=M13 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l55 lab=ln}
C {lab_pin.sym} 1080 520 0 0 {name=l56 lab=lp}
C {lab_pin.sym} 1120 550 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l58 lab=vss}
T {long L has the lowest Vt} 1140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l59 lab=lp}
C {lab_pin.sym} 1380 520 0 0 {name=l60 lab=clkb}
C {lab_pin.sym} 1420 550 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l62 lab=vss}
T {clears the latch within reset} 1440 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 490 0 1 {name=l63 lab=ln}
C {lab_pin.sym} 1680 520 0 0 {name=l64 lab=clkb}
C {lab_pin.sym} 1720 550 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1720 520 0 1 {name=l66 lab=vss}
T {clears the latch within reset} 1740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=M16 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l67 lab=rn}
C {lab_pin.sym} 180 780 0 0 {name=l68 lab=lp}
C {lab_pin.sym} 220 810 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l70 lab=vss}
T {low Vt, trips early on lp} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 780 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l71 lab=rn}
C {lab_pin.sym} 480 780 0 0 {name=l72 lab=lp}
C {lab_pin.sym} 520 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 520 780 0 1 {name=l74 lab=vdd}
T {restores rn during reset only} 540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M18 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 780 780 0 0 {name=l76 lab=ln}
C {lab_pin.sym} 820 810 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l78 lab=vss}
T {low Vt, trips early on ln} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 780 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 1080 780 0 0 {name=l80 lab=ln}
C {lab_pin.sym} 1120 750 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1120 780 0 1 {name=l82 lab=vdd}
T {restores sn during reset only} 1140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 810 0 1 {name=l83 lab=out}
C {lab_pin.sym} 1380 780 0 0 {name=l84 lab=sn}
C {lab_pin.sym} 1420 750 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1420 780 0 1 {name=l86 lab=vdd}
T {sets out against the keeper} 1440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l87 lab=out}
C {lab_pin.sym} 1680 780 0 0 {name=l88 lab=lp}
C {lab_pin.sym} 1720 810 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1720 780 0 1 {name=l90 lab=vss}
T {clears out straight from lp} 1740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l91 lab=outb}
C {lab_pin.sym} 180 1040 0 0 {name=l92 lab=rn}
C {lab_pin.sym} 220 1010 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 220 1040 0 1 {name=l94 lab=vdd}
T {sets outb against the keeper} 240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1040 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1010 0 1 {name=l95 lab=outb}
C {lab_pin.sym} 480 1040 0 0 {name=l96 lab=ln}
C {lab_pin.sym} 520 1070 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 520 1040 0 1 {name=l98 lab=vss}
T {clears outb straight from ln} 540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1040 0 0 {name=M24 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l99 lab=out}
C {lab_pin.sym} 780 1040 0 0 {name=l100 lab=outb}
C {lab_pin.sym} 820 1010 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 820 1040 0 1 {name=l102 lab=vdd}
T {weak keeper, holds out in reset} 840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=M25 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l103 lab=out}
C {lab_pin.sym} 1080 1040 0 0 {name=l104 lab=outb}
C {lab_pin.sym} 1120 1070 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1120 1040 0 1 {name=l106 lab=vss}
T {weak keeper, holds out in reset} 1140 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=M26 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l107 lab=outb}
C {lab_pin.sym} 1380 1040 0 0 {name=l108 lab=out}
C {lab_pin.sym} 1420 1010 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1420 1040 0 1 {name=l110 lab=vdd}
T {weak keeper, holds outb in reset} 1440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1040 0 0 {name=M27 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1010 0 1 {name=l111 lab=outb}
C {lab_pin.sym} 1680 1040 0 0 {name=l112 lab=out}
C {lab_pin.sym} 1720 1070 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1720 1040 0 1 {name=l114 lab=vss}
T {weak keeper, holds outb in reset} 1740 1080 0 0 0.2 0.2 {}
