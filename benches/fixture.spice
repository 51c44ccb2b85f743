* bench sources around hyaxbandpa: supply wire, references, static pins, tester load, logic drivers

.subckt supply_wire vdd_chip
vsup vsup 0 {vdd}
rsup vsup vwire 0.1
lsup vwire vdd_chip 1n
.ends supply_wire

* trim_v, vth_lo_v and vth_hi_v are the deck's parameters
.subckt static_pins iref_drv iref_pwr det_trim det_out vth_lo vth_hi
iref_d 0 iref_drv 50u
iref_p 0 iref_pwr 50u
vtrim trim_src 0 {trim_v}
rtrim trim_src det_trim 10k
vlo lo_src 0 {vth_lo_v}
rlo lo_src vth_lo 1k
vhi hi_src 0 {vth_hi_v}
rhi hi_src vth_hi 1k
ctester det_out 0 20p
.ends static_pins

* two kit inverters give the true level with real edges
.subckt logic_buffer in out vdd
x1 mid in vdd 0 sg13g2_inv_1
x2 out mid vdd 0 sg13g2_inv_1
.ends logic_buffer
