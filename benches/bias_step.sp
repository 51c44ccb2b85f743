hyaxbandpa bias settling of each core after its enable
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param trim_v = 0.6
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins
rsrc rf_in 0 50
rload rf_out 0 50

* driver on at 2 ns, power pair at 32 ns; clock parked low
ven_d en_d_src 0 pwl(0 0 2n 0 2.05n {vdd})
xen_d en_d_src en_drv vdd_chip logic_buffer
ven_p en_p_src 0 pwl(0 0 32n 0 32.05n {vdd})
xen_p en_p_src en_pwr vdd_chip logic_buffer
voff off_src 0 0
xsel off_src th_sel vdd_chip logic_buffer
xclk off_src clk vdd_chip logic_buffer

.option method=gear
.save v(en_drv) v(en_pwr) i(l.xdut.xti.lpri_p) i(l.xdut.xti.lpri_n) i(l.xdut.xbout.lpri_p) i(l.xdut.xbout.lpri_n)

.control
set wr_singlescale
tran 20p 62n 0 20p
* pair current: from vdd into the drains through both primary halves
let drv_id = i(l.xdut.xti.lpri_n) - i(l.xdut.xti.lpri_p)
let pwr_id = i(l.xdut.xbout.lpri_n) - i(l.xdut.xbout.lpri_p)
wrdata bias_step.txt v(en_drv) v(en_pwr) drv_id pwr_id
.endc
.end
