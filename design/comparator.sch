v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -500 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 315 0 0 {name=p3 lab=clkb}
C {opin.sym} 3400 490 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -640 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -600 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -430 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode for the preamp tail mirror} -330 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -330 0 0 {name=R1 w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 9 uA bias at ss_cold} 0 -285 0 0 0.2 0.2 {}
N 20 -430 20 -460 {}
N 20 -460 20 -480 {}
C {lab_pin.sym} 20 -480 0 0 {name=l1 lab=vdd}
N 20 -400 20 -380 {}
N 20 -380 20 -360 {}
N -20 -430 -60 -430 {}
N -60 -430 -60 -380 {}
N -60 -380 20 -380 {}
C {lab_pin.sym} 20 -300 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -350 0 1 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
N -60 -380 -120 -380 {}
N -120 -320 -120 -290 {}
C {lab_pin.sym} -120 -290 0 0 {name=l3 lab=vdd}
T {holds bias against the kick of ptail
when a threshold steps} -400 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -330 0 0 {name=M2 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {six times the diode, 50 uA} 260 -435 0 0 0.2 0.2 {}
N 20 -380 130 -380 {}
N 130 -380 240 -380 {}
N 240 -380 240 -330 {}
N 240 -330 280 -330 {}
C {lab_pin.sym} 130 -380 0 1 {name=l4 lab=bias}
N 320 -330 320 -360 {}
N 320 -360 320 -380 {}
C {lab_pin.sym} 320 -380 0 0 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide for gm/I near weak inversion} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 1 {name=M4 l=0.13u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide for gm/I near weak inversion} 520 -250 0 0 0.2 0.2 {}
N 320 -300 320 -270 {}
N 220 -270 320 -270 {}
N 320 -270 420 -270 {}
C {lab_pin.sym} 320 -270 0 1 {name=l6 lab=ptail}
N 220 -270 220 -230 {}
N 420 -270 420 -230 {}
C {lab_pin.sym} 220 -200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/rppd.sym} 220 -60 0 0 {name=R2 w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gain 4.0 at 0.18 V,} -10 -82 0 0 0.2 0.2 {}
T {ss_cold} -10 -68 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -60 0 0 {name=R3 w=0.5e-6 l=13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {gain 4.0 at 0.18 V,} 560 -82 0 0 0.2 0.2 {}
T {ss_cold} 560 -68 0 0 0.2 0.2 {}
N 220 -170 220 -130 {}
N 220 -130 220 -90 {}
N 420 -170 420 -130 {}
N 420 -130 420 -90 {}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=vss}
N -400 -200 180 -200 {}
N -400 -500 500 -500 {}
N 500 -500 500 -200 {}
N 500 -200 460 -200 {}
N -400 315 200 315 {}
C {lab_pin.sym} 200 315 0 1 {name=l11 lab=clkb}
T {low to evaluate, high to reset} -380 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -130 0 0 {name=M7 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail stays near vdd while integrating} 1420 -218 0 0 0.2 0.2 {}
T {gated straight from the route} 1420 -204 0 0 0.2 0.2 {}
N 1400 -130 1400 -160 {}
N 1400 -160 1400 -180 {}
C {lab_pin.sym} 1400 -180 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1360 -130 0 0 {name=l15 lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong at the low preamp level} 1060 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 1 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong at the low preamp level} 1580 -62 0 0 0.2 0.2 {}
N 1400 -100 1400 -80 {}
N 1280 -80 1400 -80 {}
N 1400 -80 1520 -80 {}
C {lab_pin.sym} 1400 -80 0 1 {name=l16 lab=tail}
N 1280 -80 1280 -30 {}
N 1520 -80 1520 -30 {}
C {lab_pin.sym} 1280 0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 1 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half of the latch} 1060 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS half of the latch} 1610 110 0 0 0.2 0.2 {}
N 1280 30 1280 60 {}
N 1280 60 1280 90 {}
N 1520 30 1520 60 {}
N 1520 60 1520 90 {}
C {lab_pin.sym} 1280 60 0 0 {name=l19 lab=an}
C {lab_pin.sym} 1520 60 0 1 {name=l20 lab=ap}
C {lab_pin.sym} 1280 120 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 120 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 1 {name=M13 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L has the lowest Vt} 1230 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=M12 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long L has the lowest Vt} 1450 330 0 0 0.2 0.2 {}
N 1280 260 1280 290 {}
N 1280 290 1280 310 {}
C {lab_pin.sym} 1280 310 0 0 {name=l23 lab=vss}
N 1520 260 1520 290 {}
N 1520 290 1520 310 {}
C {lab_pin.sym} 1520 310 0 0 {name=l24 lab=vss}
N 1320 120 1320 170 {}
N 1320 170 1320 260 {}
N 1480 120 1480 170 {}
N 1480 170 1480 260 {}
N 1280 150 1280 210 {}
N 1280 210 1280 230 {}
N 1520 150 1520 210 {}
N 1520 210 1520 230 {}
N 1320 170 1520 210 {}
N 1480 170 1280 210 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears the latch within reset} 1020 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 260 0 1 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears the latch within reset} 1640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 260 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} 1780 260 0 1 {name=l26 lab=clkb}
N 1060 260 1060 290 {}
N 1060 290 1060 310 {}
C {lab_pin.sym} 1060 310 0 0 {name=l27 lab=vss}
N 1740 260 1740 290 {}
N 1740 290 1740 310 {}
C {lab_pin.sym} 1740 310 0 0 {name=l28 lab=vss}
N 1060 230 1060 210 {}
N 1060 210 1280 210 {}
C {lab_pin.sym} 1060 210 0 0 {name=l29 lab=ln}
N 1740 230 1740 210 {}
N 1740 210 1520 210 {}
C {lab_pin.sym} 1740 210 0 1 {name=l30 lab=lp}
N 220 -130 140 -130 {}
N 140 -130 140 0 {}
N 140 0 1240 0 {}
C {lab_pin.sym} 140 -130 0 0 {name=l31 lab=pre_n}
N 420 -130 760 -130 {}
N 760 -130 760 -260 {}
N 760 -260 1880 -260 {}
N 1880 -260 1880 0 {}
N 1880 0 1560 0 {}
C {lab_pin.sym} 760 -130 0 1 {name=l32 lab=pre_p}
N 1060 210 960 210 {}
N 960 210 960 420 {}
N 960 420 1880 420 {}
N 1880 420 1940 420 {}
N 1940 420 1980 420 {}
N 1740 210 1900 210 {}
N 1900 210 1940 210 {}
N 1940 210 1980 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 70 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores rn during reset only} 2115 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 210 0 0 {name=M16 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low Vt, trips early on lp} 2115 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 420 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores sn during reset only} 2115 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=M18 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low Vt, trips early on ln} 2115 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 70 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets outb against the keeper} 2515 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 210 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears outb straight from ln,} 2515 195 0 0 0.2 0.2 {}
T {as M21 so that ln and lp load alike} 2515 209 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 420 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sets out against the keeper} 2515 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clears out straight from lp,} 2515 545 0 0 0.2 0.2 {}
T {sized for the 45 fF route} 2515 559 0 0 0.2 0.2 {}
N 2020 70 2020 40 {}
N 2020 40 2020 20 {}
C {lab_pin.sym} 2020 20 0 0 {name=l33 lab=vdd}
N 2020 420 2020 390 {}
N 2020 390 2020 370 {}
C {lab_pin.sym} 2020 370 0 0 {name=l34 lab=vdd}
N 2420 70 2420 40 {}
N 2420 40 2420 20 {}
C {lab_pin.sym} 2420 20 0 0 {name=l35 lab=vdd}
N 2420 420 2420 390 {}
N 2420 390 2420 370 {}
C {lab_pin.sym} 2420 370 0 0 {name=l36 lab=vdd}
N 2020 210 2020 240 {}
N 2020 240 2020 260 {}
C {lab_pin.sym} 2020 260 0 0 {name=l37 lab=vss}
N 2020 560 2020 590 {}
N 2020 590 2020 610 {}
C {lab_pin.sym} 2020 610 0 0 {name=l38 lab=vss}
N 2420 210 2420 240 {}
N 2420 240 2420 260 {}
C {lab_pin.sym} 2420 260 0 0 {name=l39 lab=vss}
N 2420 560 2420 590 {}
N 2420 590 2420 610 {}
C {lab_pin.sym} 2420 610 0 0 {name=l40 lab=vss}
N 1980 70 1940 70 {}
N 1940 70 1940 210 {}
N 1980 420 1940 420 {}
N 1940 420 1940 560 {}
N 1940 560 1980 560 {}
N 2020 100 2020 140 {}
N 2020 140 2020 180 {}
N 2020 450 2020 490 {}
N 2020 490 2020 530 {}
N 2020 140 2200 140 {}
N 2200 140 2340 140 {}
N 2340 140 2340 70 {}
N 2340 70 2380 70 {}
C {lab_pin.sym} 2200 140 0 0 {name=l41 lab=rn}
N 2020 490 2200 490 {}
N 2200 490 2340 490 {}
N 2340 490 2340 420 {}
N 2340 420 2380 420 {}
C {lab_pin.sym} 2200 490 0 0 {name=l42 lab=sn}
N 2420 100 2420 140 {}
N 2420 140 2420 180 {}
N 2420 450 2420 490 {}
N 2420 490 2420 530 {}
N 1900 210 1900 280 {}
N 1900 280 2360 350 {}
N 2360 350 2360 560 {}
N 2360 560 2380 560 {}
N 1880 420 1880 350 {}
N 1880 350 2360 280 {}
N 2360 280 2360 210 {}
N 2360 210 2380 210 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 265 0 0 {name=M24 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, holds out in reset} 2760 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 365 0 0 {name=M25 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, holds out in reset} 2760 432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 265 0 0 {name=M26 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, holds outb in reset} 3060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 365 0 0 {name=M27 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, holds outb in reset} 3060 432 0 0 0.2 0.2 {}
N 2820 265 2820 235 {}
N 2820 235 2820 215 {}
C {lab_pin.sym} 2820 215 0 0 {name=l43 lab=vdd}
N 3120 265 3120 235 {}
N 3120 235 3120 215 {}
C {lab_pin.sym} 3120 215 0 0 {name=l44 lab=vdd}
N 2820 365 2820 395 {}
N 2820 395 2820 415 {}
C {lab_pin.sym} 2820 415 0 0 {name=l45 lab=vss}
N 3120 365 3120 395 {}
N 3120 395 3120 415 {}
C {lab_pin.sym} 3120 415 0 0 {name=l46 lab=vss}
N 2780 265 2740 265 {}
N 2740 265 2740 365 {}
N 2740 365 2780 365 {}
N 2820 295 2820 315 {}
N 2820 315 2820 335 {}
N 3080 265 3040 265 {}
N 3040 265 3040 365 {}
N 3040 365 3080 365 {}
N 3120 295 3120 315 {}
N 3120 315 3120 335 {}
N 2420 140 2740 140 {}
N 2740 140 3220 140 {}
N 2740 140 2740 265 {}
N 2820 315 2960 315 {}
N 2960 315 2960 490 {}
N 3120 315 3220 315 {}
N 3220 315 3220 140 {}
N 2420 490 2960 490 {}
N 2960 490 3040 490 {}
N 3040 490 3400 490 {}
N 3040 365 3040 490 {}
C {lab_pin.sym} 3220 140 0 1 {name=l47 lab=outb}
