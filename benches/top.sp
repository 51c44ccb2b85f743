hyaxbandpa whole circuit, 0 dBm tester tone at 10 GHz, enables, clock and comparator
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param f0 = 10g
.param pin_dbm = 0
* available power of a source of peak EMF vs behind 50 ohm is vs^2 / 400
.param vs_peak = {sqrt(400 * 1e-3 * 10 ** (pin_dbm / 10))}

* tester settings, which meas/top_bench.py replaces with those of the corner's own trim
* (here the tt trim and the window for 1.2 V)
.param trim_v = 0.4764
.param vth_lo_v = 0.0705
.param vth_hi_v = 0.2340
* th_sel rises here and selects vth_hi
.param sel_at = 50.6n

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins

* tester tone and load
vrf rf_src 0 dc 0 sin(0 {vs_peak} {f0})
rrf rf_src rf_in 50
rload rf_out 0 50

* enables, threshold select and clock
ven_d en_d_src 0 pwl(0 0 2n 0 2.05n {vdd})
xen_d en_d_src en_drv vdd_chip logic_buffer
ven_p en_p_src 0 pwl(0 0 18n 0 18.05n {vdd})
xen_p en_p_src en_pwr vdd_chip logic_buffer
vsel sel_src 0 pwl(0 0 {sel_at} 0 {sel_at + 0.05n} {vdd})
xsel sel_src th_sel vdd_chip logic_buffer
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xclk clk_src clk vdd_chip logic_buffer

.option method=gear
.save v(rf_out) v(cmp_out) v(clk) v(xdut.det_half)

.control
set wr_singlescale
tran 1p 57n 0 1p
wrdata top_wave.txt v(rf_out) v(cmp_out) v(clk) v(xdut.det_half)
.endc
.end
