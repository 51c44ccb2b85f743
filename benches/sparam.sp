hyaxbandpa S-parameters between rf_in and rf_out, 1 to 30 GHz, both stages enabled
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param trim_v = {vdd / 2}
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins

* 50 ohm ports; both baluns ground their single-ended winding, so no DC flows in them
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

* enables high, threshold select and clock low
vhigh high_src 0 {vdd}
vlow low_src 0 0
xen_d high_src en_drv vdd_chip logic_buffer
xen_p high_src en_pwr vdd_chip logic_buffer
xsel low_src th_sel vdd_chip logic_buffer
xclk low_src clk vdd_chip logic_buffer

.control
sp lin 291 1g 30g
wrdata sparam.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
