v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_core: class AB neutralized pair with bias mirror} 0 -160 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=gp}
C {ipin.sym} -200 40 0 0 {name=p2 lab=gn}
C {iopin.sym} -200 80 0 0 {name=p3 lab=dp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=dn}
C {opin.sym} -200 160 0 0 {name=p5 lab=bias}
C {ipin.sym} -200 200 0 0 {name=p6 lab=iref}
C {ipin.sym} -200 240 0 0 {name=p7 lab=en}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=dp}
C {lab_pin.sym} 180 100 0 1 {name=l2 lab=gp}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {3.5 mA a side, 35 mA peaks} 240 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 500 100 0 1 {name=l6 lab=gn}
C {lab_pin.sym} 540 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l8 lab=vss}
T {3.5 mA a side, 35 mA peaks} 560 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 100 0 0 {name=C1 model=cap_cmim w=6.22e-6 l=6.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l9 lab=dp}
C {lab_pin.sym} 840 130 0 0 {name=l10 lab=gn}
T {Cn at the pair's S12 minimum} 880 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 100 0 0 {name=C2 model=cap_cmim w=6.22e-6 l=6.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 1160 130 0 0 {name=l12 lab=gp}
T {Cn at the pair's S12 minimum} 1200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 180 360 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 220 390 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l16 lab=vss}
T {50 uA reference diode, long L} 240 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 360 0 0 {name=M4 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 330 0 0 {name=l17 lab=scaled}
C {lab_pin.sym} 500 360 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 540 390 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 360 0 0 {name=l20 lab=vss}
T {10 x reference, 0.5 mA} 560 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=M5 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l21 lab=pgate}
C {lab_pin.sym} 820 360 0 1 {name=l22 lab=en}
C {lab_pin.sym} 860 390 0 0 {name=l23 lab=scaled}
C {lab_pin.sym} 860 360 0 0 {name=l24 lab=vss}
T {enable switch in the scaled branch} 880 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 360 0 0 {name=M6 l=0.5u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1140 360 0 1 {name=l26 lab=pgate}
C {lab_pin.sym} 1180 390 0 0 {name=l27 lab=pgate}
C {lab_pin.sym} 1180 360 0 0 {name=l28 lab=vdd}
T {PMOS diode, low overdrive for headroom} 1200 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 620 0 0 {name=M7 l=0.5u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 590 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 180 620 0 1 {name=l30 lab=pgate}
C {lab_pin.sym} 220 650 0 0 {name=l31 lab=bias_diode}
C {lab_pin.sym} 220 620 0 0 {name=l32 lab=vdd}
T {1:1 copy into the bias diode} 240 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 620 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 590 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 500 620 0 1 {name=l34 lab=en}
C {lab_pin.sym} 540 650 0 0 {name=l35 lab=pgate}
C {lab_pin.sym} 540 620 0 0 {name=l36 lab=vdd}
T {turns the PMOS mirror off} 560 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 620 0 0 {name=M9 l=0.13u w=28u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 590 0 0 {name=l37 lab=bias_diode}
C {lab_pin.sym} 820 620 0 1 {name=l38 lab=bias_diode}
C {lab_pin.sym} 860 650 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 860 620 0 0 {name=l40 lab=vss}
T {pair / 5.7, ratio from sweep at vdd} 880 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 620 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 590 0 0 {name=l41 lab=bias_diode}
C {lab_pin.sym} 1140 620 0 1 {name=l42 lab=en_b}
C {lab_pin.sym} 1180 650 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1180 620 0 0 {name=l44 lab=vss}
T {pulls bias to vss when off} 1200 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 880 0 0 {name=R1 w=1u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 850 0 0 {name=l45 lab=bias_diode}
C {lab_pin.sym} 200 910 0 0 {name=l46 lab=bias}
T {about 540 ohm to the tap} 240 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 500 880 0 1 {name=l48 lab=en}
C {lab_pin.sym} 540 910 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 540 880 0 0 {name=l50 lab=vdd}
T {enable inverter} 560 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} 820 880 0 1 {name=l52 lab=en}
C {lab_pin.sym} 860 910 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 860 880 0 0 {name=l54 lab=vss}
T {enable inverter} 880 925 0 0 0.2 0.2 {}
