* hyaxbandpa: 10 GHz transmit amplifier with output power detector and self-test comparator
* signoff expands $ROOT to the project folder when it reads these includes

.include $ROOT/design/balun_in.spice
.include $ROOT/design/transformer_inter.spice
.include $ROOT/design/balun_out.spice
.include $ROOT/design/selftest_wire_load.spice
.include $ROOT/design/vdd_decap.spice

.subckt hyaxbandpa rf_in rf_out vdd vss iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out

* driver stage
xbin rf_in drv_gp drv_gn drv_ct vss balun_in
xdrv drv_gp drv_gn drv_dp drv_dn drv_ct iref_drv en_drv vdd vss driver_core

* power stage
xti drv_dp drv_dn vdd pwr_gp pwr_gn pwr_ct vss transformer_inter
xpwr pwr_gp pwr_gn pwr_dp pwr_dn pwr_ct iref_pwr en_pwr vdd vss power_core
xbout pwr_dp pwr_dn vdd rf_out vss balun_out

* supply decoupling
xdec vdd vss vdd_decap

* self-test path
xdet rf_out det_trim det_out det_half vdd vss detector
xths vth_lo vth_hi th_sel vth_sel vdd vss threshold_select
* the clock route to the comparator has its own driver at the pin, because a minimum driver
* gives its 45 fF a 0.5 ns edge at ss_cold. The driver is one inverter, and the comparator
* evaluates while clkb_cmp is low, so no other stage lies between the pin and the latch.
xclk_inv clkb_cmp clk vdd vss sg13g2_inv_16
xcmp det_half vth_sel clkb_cmp cmp_out vdd vss comparator
xwl_st rf_out det_trim det_out det_half vth_lo vth_hi th_sel vth_sel clkb_cmp cmp_out vss selftest_wire_load

.ends hyaxbandpa
