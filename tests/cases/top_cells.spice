* cut-down cells netlist for the top bench tests: the detector's replica gate resistor and one other cell
.subckt detector rf trim out half vdd vss
XR7 inner s1 vss rppd w=1e-6 l=24.686e-6 b=0
XR8 vg g2 vss rppd w=1e-6 l=11.337e-6 b=0
XM14 d2 g2 s2 vss sg13_lv_nmos w=12u l=1u ng=1
.ends
.subckt threshold_select vth_lo vth_hi sel vth vdd vss
XR1 vg g2 vss rppd w=1e-6 l=1e-6 b=0
.ends
