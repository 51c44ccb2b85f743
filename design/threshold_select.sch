v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vth_lo}
C {ipin.sym} -200 40 0 0 {name=p2 lab=vth_hi}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sel}
C {opin.sym} -200 120 0 0 {name=p4 lab=vth}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=selb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {select inverse, drives two gates} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=selb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {twice the NMOS for balanced edges} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l9 lab=vth_lo}
C {lab_pin.sym} 180 260 0 0 {name=l10 lab=selb}
C {lab_pin.sym} 220 290 0 1 {name=l11 lab=vth}
C {lab_pin.sym} 220 260 0 1 {name=l12 lab=vss}
T {low on-resistance into 100 fF} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l13 lab=vth}
C {lab_pin.sym} 480 260 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 520 230 0 1 {name=l15 lab=vth_lo}
C {lab_pin.sym} 520 260 0 1 {name=l16 lab=vdd}
T {minimum, off below 0.4 V} 540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l17 lab=vth_hi}
C {lab_pin.sym} 180 520 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 220 550 0 1 {name=l19 lab=vth}
C {lab_pin.sym} 220 520 0 1 {name=l20 lab=vss}
T {low on-resistance into 100 fF} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 520 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l21 lab=vth}
C {lab_pin.sym} 480 520 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 520 490 0 1 {name=l23 lab=vth_hi}
C {lab_pin.sym} 520 520 0 1 {name=l24 lab=vdd}
T {minimum, off below 0.4 V} 540 560 0 0 0.2 0.2 {}
