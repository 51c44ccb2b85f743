v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -40 0 0 {name=p1 lab=vth_lo}
C {ipin.sym} -400 210 0 0 {name=p2 lab=vth_hi}
C {ipin.sym} -400 -230 0 0 {name=p3 lab=sel}
C {opin.sym} 900 110 0 0 {name=p4 lab=vth}
C {iopin.sym} -400 -420 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -380 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the NMOS for balanced edges} 120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select inverse, drives two gates} 120 -170 0 0 0.2 0.2 {}
N 20 -270 20 -230 {}
N 20 -230 20 -190 {}
N -20 -300 -60 -300 {}
N -60 -300 -60 -230 {}
N -60 -230 -60 -160 {}
N -60 -160 -20 -160 {}
N -400 -230 -60 -230 {}
N 20 -300 20 -330 {}
N 20 -330 20 -350 {}
C {lab_pin.sym} 20 -350 0 0 {name=l1 lab=vdd}
N 20 -160 20 -130 {}
N 20 -130 20 -110 {}
C {lab_pin.sym} 20 -110 0 0 {name=l2 lab=vss}
N 20 -230 220 -230 {}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=selb}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low on-resistance into 100 fF} 320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 1 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, off below 0.4 V} 520 45 0 0 0.2 0.2 {}
N -400 -40 360 -40 {}
N 360 -40 580 -40 {}
N 360 -40 360 -30 {}
N 580 -40 580 -30 {}
N 360 30 360 60 {}
N 360 60 580 60 {}
N 580 60 580 30 {}
C {lab_pin.sym} 360 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 250 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, off below 0.4 V} 320 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 1 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low on-resistance into 100 fF} 520 295 0 0 0.2 0.2 {}
N -400 210 360 210 {}
N 360 210 580 210 {}
N 360 210 360 220 {}
N 580 210 580 220 {}
N 360 280 360 310 {}
N 360 310 580 310 {}
N 580 310 580 280 {}
C {lab_pin.sym} 360 250 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l7 lab=vss}
N 220 -230 220 0 {}
N 220 0 320 0 {}
N 220 0 220 250 {}
N 220 250 320 250 {}
N -60 -300 -60 -460 {}
N -60 -460 720 -460 {}
N 720 -460 720 0 {}
N 720 0 620 0 {}
N 720 0 720 250 {}
N 720 250 620 250 {}
N 580 60 800 60 {}
N 800 60 800 110 {}
N 800 110 800 310 {}
N 800 310 580 310 {}
N 800 110 900 110 {}
