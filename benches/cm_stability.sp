hyaxbandpa common-mode stability of each core, common-mode kick at its gates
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

* both stages on, clock parked low
von on_src 0 {vdd}
xen_d on_src en_drv vdd_chip logic_buffer
xen_p on_src en_pwr vdd_chip logic_buffer
voff off_src 0 0
xsel off_src th_sel vdd_chip logic_buffer
xclk off_src clk vdd_chip logic_buffer

* equal 20 ps charge kicks into both gates: 10 fC at 1 ns into the driver, at 11 ns into the power pair
ikick_dp 0 xdut.drv_gp pulse(0 0.5m 1n 5p 5p 15p 1)
ikick_dn 0 xdut.drv_gn pulse(0 0.5m 1n 5p 5p 15p 1)
ikick_pp 0 xdut.pwr_gp pulse(0 0.5m 11n 5p 5p 15p 1)
ikick_pn 0 xdut.pwr_gn pulse(0 0.5m 11n 5p 5p 15p 1)

.option method=gear
.save v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)

.control
tran 2p 21n 0 2p
let drv_cm = (v(xdut.drv_dp) + v(xdut.drv_dn)) / 2
let pwr_cm = (v(xdut.pwr_dp) + v(xdut.pwr_dn)) / 2

* swing of the drain common mode early and late after each kick
meas tran drv_early_hi max drv_cm from=1n to=3n
meas tran drv_early_lo min drv_cm from=1n to=3n
meas tran drv_late_hi max drv_cm from=8n to=10.9n
meas tran drv_late_lo min drv_cm from=8n to=10.9n
meas tran pwr_early_hi max pwr_cm from=11n to=13n
meas tran pwr_early_lo min pwr_cm from=11n to=13n
meas tran pwr_late_hi max pwr_cm from=18n to=21n
meas tran pwr_late_lo min pwr_cm from=18n to=21n

let drv_decay = (drv_late_hi - drv_late_lo) / (drv_early_hi - drv_early_lo)
let pwr_decay = (pwr_late_hi - pwr_late_lo) / (pwr_early_hi - pwr_early_lo)
let drv_kick_mv = 1000 * (drv_early_hi - drv_early_lo)
let pwr_kick_mv = 1000 * (pwr_early_hi - pwr_early_lo)
echo "drv_cm_decay = $&drv_decay"
echo "pwr_cm_decay = $&pwr_decay"
echo "drv_cm_kick_mv = $&drv_kick_mv"
echo "pwr_cm_kick_mv = $&pwr_kick_mv"
.endc
.end
