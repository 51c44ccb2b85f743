hyaxbandpa stability with both pairs' neutralization 10 % over and 15 % under, 1 to 30 GHz
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param trim_v = {vdd / 2}
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3

* drawn Cn sides in um (layout/cores.py) and their value at this corner, cap_cmim's area and edge terms
.param cn_side_drv = 5.48
.param cn_side_pwr = 7.06
.param cn_drv = {cap_carea * cn_side_drv ** 2 + 160e-18 * cn_side_drv}
.param cn_pwr = {cap_carea * cn_side_pwr ** 2 + 160e-18 * cn_side_pwr}

* extra neutralization as a fraction of each pair's Cn, crossed like Cn itself; the first run is the
* over case and the control block reruns the under case. Uncrossed capacitors understate the under case.
.param extra = 0.10

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

cextra_drv_p xdut.drv_dp xdut.drv_gn {extra * cn_drv}
cextra_drv_n xdut.drv_dn xdut.drv_gp {extra * cn_drv}
cextra_pwr_p xdut.pwr_dp xdut.pwr_gn {extra * cn_pwr}
cextra_pwr_n xdut.pwr_dn xdut.pwr_gp {extra * cn_pwr}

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
wrdata sparam_over.txt s_1_1 s_1_2 s_2_1 s_2_2
alterparam extra = -0.15
reset
sp lin 291 1g 30g
wrdata sparam_under.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
