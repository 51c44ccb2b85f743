v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_core: class A neutralized pair with bias mirror} -620 -320 0 0 0.4 0.4 {}
C {ipin.sym} -620 0 0 0 {name=p1 lab=gp}
C {ipin.sym} 620 0 0 1 {name=p2 lab=gn}
C {iopin.sym} -620 -160 0 1 {name=p3 lab=dp}
C {iopin.sym} 620 -160 0 0 {name=p4 lab=dn}
C {opin.sym} 620 600 0 0 {name=p5 lab=bias}
C {ipin.sym} -620 500 0 0 {name=p6 lab=iref}
C {ipin.sym} -620 770 0 0 {name=p7 lab=en}
C {iopin.sym} -620 300 0 1 {name=p8 lab=vdd}
C {iopin.sym} -620 620 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 0 0 0 {name=M1[47:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps pre_layout=@pre_layout" ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 1 {name=M2[47:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad pd=@pd as=@as ps=@ps pre_layout=@pre_layout" ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout=0}
N -620 -160 -260 -160 {}
N -260 -160 -260 -30 {}
N -260 -160 -100 -160 {}
N -100 -160 -100 -110 {}
N -620 0 -340 0 {}
N -340 0 -300 0 {}
N -260 30 -260 70 {}
N -260 0 -220 0 {}
N -220 0 -220 70 {}
N -220 70 -260 70 {}
C {lab_pin.sym} -260 70 0 0 {name=l1 lab=vss}
N 620 -160 260 -160 {}
N 260 -160 260 -30 {}
N 260 -160 100 -160 {}
N 100 -160 100 -110 {}
N 620 0 340 0 {}
N 340 0 300 0 {}
N 260 30 260 70 {}
N 260 0 220 0 {}
N 220 0 220 70 {}
N 220 70 260 70 {}
C {lab_pin.sym} 260 70 0 1 {name=l2 lab=vss}
T {4.4 mA a side, low overdrive for linearity} -600 -110 0 0 0.2 0.2 {}
T {4.4 mA a side, low overdrive for linearity} 360 -110 0 0 0.2 0.2 {}
N -100 -50 -100 -30 {}
N -100 -30 100 30 {}
N 100 30 100 140 {}
N 100 140 340 140 {}
N 340 140 340 0 {}
N 100 -50 100 -30 {}
N 100 -30 -100 30 {}
N -100 30 -100 140 {}
N -100 140 -340 140 {}
N -340 140 -340 0 {}
C {sg13g2_pr/cap_cmim.sym} -100 -80 0 0 {name=C1 model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -80 0 0 {name=C2 model=cap_cmim w=5.48e-6 l=5.48e-6 m=1 spiceprefix=X}
T {Cn at the pair's
S12 minimum} -245 -145 0 0 0.2 0.2 {}
T {Cn at the pair's
S12 minimum} 140 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 360 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 360 0 1 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 360 0 0 {name=M7 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -620 300 -400 300 {}
N -400 300 -360 300 {}
N -360 300 -260 300 {}
N -260 300 -220 300 {}
N -220 300 -20 300 {}
N -20 300 20 300 {}
N -400 330 -400 300 {}
N -400 360 -360 360 {}
N -360 360 -360 300 {}
N -220 330 -220 300 {}
N -220 360 -260 360 {}
N -260 360 -260 300 {}
N -20 330 -20 300 {}
N -20 360 20 360 {}
N 20 360 20 300 {}
N -220 390 -220 410 {}
N -220 410 -220 430 {}
N -400 390 -400 410 {}
N -400 410 -220 410 {}
N -220 410 -120 410 {}
N -120 410 -120 360 {}
N -180 360 -120 360 {}
N -120 360 -60 360 {}
C {lab_pin.sym} -120 410 0 1 {name=l3 lab=pgate}
N -440 360 -460 360 {}
C {lab_pin.sym} -460 360 0 0 {name=l4 lab=en}
T {turns the PMOS mirror off} -540 250 0 0 0.2 0.2 {}
T {PMOS diode, low overdrive for headroom,
four 10 um fingers, each one simulated device} -320 250 0 0 0.2 0.2 {}
T {1:1 copy into the bias diode} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 460 0 0 {name=M5 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N -260 460 -280 460 {}
C {lab_pin.sym} -280 460 0 0 {name=l5 lab=en}
N -220 460 -180 460 {}
C {lab_pin.sym} -180 460 0 1 {name=l6 lab=vss}
T {enable switch in the
scaled branch} -440 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 560 0 1 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 560 0 0 {name=M4 l=0.5u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -620 500 -380 500 {}
N -380 500 -380 530 {}
N -380 500 -300 500 {}
N -300 500 -300 560 {}
N -340 560 -300 560 {}
N -300 560 -260 560 {}
N -220 490 -220 510 {}
N -220 510 -220 530 {}
C {lab_pin.sym} -220 510 0 1 {name=l7 lab=scaled}
N -380 590 -380 620 {}
N -380 560 -420 560 {}
N -420 560 -420 620 {}
N -220 590 -220 620 {}
N -220 560 -180 560 {}
N -180 560 -180 620 {}
T {50 uA reference
diode, long L} -600 540 0 0 0.2 0.2 {}
T {10 x reference, 0.5 mA} -300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 560 0 0 {name=M9 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 560 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 390 -20 470 {}
N -20 470 -20 500 {}
N -20 500 -20 530 {}
N -20 500 -80 500 {}
N -80 500 -80 560 {}
N -80 560 -60 560 {}
N -20 470 40 470 {}
N 40 470 140 470 {}
N 140 470 260 470 {}
N 140 470 140 530 {}
C {lab_pin.sym} 40 470 0 1 {name=l8 lab=bias_diode}
N 100 560 80 560 {}
C {lab_pin.sym} 80 560 0 0 {name=l9 lab=en_b}
N -20 590 -20 620 {}
N -20 560 20 560 {}
N 20 560 20 620 {}
N 140 590 140 620 {}
N 140 560 180 560 {}
N 180 560 180 620 {}
N -620 620 -420 620 {}
N -420 620 -380 620 {}
N -380 620 -220 620 {}
N -220 620 -180 620 {}
N -180 620 -20 620 {}
N -20 620 20 620 {}
N 20 620 140 620 {}
N 140 620 180 620 {}
C {sg13g2_pr/rppd.sym} 260 530 0 0 {name=R1 w=1u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 260 470 260 500 {}
N 260 560 260 600 {}
N 260 600 620 600 {}
T {pair / 8, ratio from sweep at vdd} -100 640 0 0 0.2 0.2 {}
T {pulls bias to vss when off} 120 670 0 0 0.2 0.2 {}
T {about 540 ohm to the tap} 300 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 720 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 820 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 690 -380 670 {}
N -380 720 -340 720 {}
N -340 720 -340 670 {}
N -340 670 -380 670 {}
C {lab_pin.sym} -380 670 0 0 {name=l10 lab=vdd}
N -380 850 -380 870 {}
N -380 820 -340 820 {}
N -340 820 -340 870 {}
N -340 870 -380 870 {}
C {lab_pin.sym} -380 870 0 0 {name=l11 lab=vss}
N -380 750 -380 770 {}
N -380 770 -380 790 {}
N -380 770 -300 770 {}
C {lab_pin.sym} -300 770 0 1 {name=l12 lab=en_b}
N -420 720 -440 720 {}
N -440 720 -440 770 {}
N -440 770 -440 820 {}
N -440 820 -420 820 {}
N -620 770 -440 770 {}
T {enable inverter} -300 820 0 0 0.2 0.2 {}
T {48 fingers of 2 um, one device each
as extracted (pre_layout = 0)} -600 -80 0 0 0.2 0.2 {}
T {48 fingers of 2 um, one device each
as extracted (pre_layout = 0)} 360 -80 0 0 0.2 0.2 {}
