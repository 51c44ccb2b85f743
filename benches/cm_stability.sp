hyaxbandpa common-mode stability of each core, common-mode kick at its gates, quiet and under the tester tone
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param trim_v = 0.6
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3
.param f0 = 10g
.param vs_peak = 0
.param kick = 0.5m

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins
vrf rf_src 0 dc 0 sin(0 {vs_peak} {f0})
rsrc rf_src rf_in 50
rload rf_out 0 50

* both stages on, clock parked low
von on_src 0 {vdd}
xen_d on_src en_drv vdd_chip logic_buffer
xen_p on_src en_pwr vdd_chip logic_buffer
voff off_src 0 0
xsel off_src th_sel vdd_chip logic_buffer
xclk off_src clk vdd_chip logic_buffer

* equal 20 ps charge kicks into both gates: 10 fC at 3 ns into the driver, at 13 ns into the power pair
ikick_dp 0 xdut.drv_gp pulse(0 {kick} 3n 5p 5p 15p 1)
ikick_dn 0 xdut.drv_gn pulse(0 {kick} 3n 5p 5p 15p 1)
ikick_pp 0 xdut.pwr_gp pulse(0 {kick} 13n 5p 5p 15p 1)
ikick_pn 0 xdut.pwr_gn pulse(0 {kick} 13n 5p 5p 15p 1)

.option method=gear
.save v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)

.control
* quiet amplifier: swing of the drain common mode early and late after each kick
tran 2p 23n 0 2p
let drv_cm = (v(xdut.drv_dp) + v(xdut.drv_dn)) / 2
let pwr_cm = (v(xdut.pwr_dp) + v(xdut.pwr_dn)) / 2
meas tran drv_early_hi max drv_cm from=3n to=5n
meas tran drv_early_lo min drv_cm from=3n to=5n
meas tran drv_late_hi max drv_cm from=10n to=12.9n
meas tran drv_late_lo min drv_cm from=10n to=12.9n
meas tran pwr_early_hi max pwr_cm from=13n to=15n
meas tran pwr_early_lo min pwr_cm from=13n to=15n
meas tran pwr_late_hi max pwr_cm from=20n to=23n
meas tran pwr_late_lo min pwr_cm from=20n to=23n
let drv_decay = (drv_late_hi - drv_late_lo) / (drv_early_hi - drv_early_lo)
let pwr_decay = (pwr_late_hi - pwr_late_lo) / (pwr_early_hi - pwr_early_lo)
echo "drv_cm_decay = $&drv_decay"
echo "pwr_cm_decay = $&pwr_decay"

* 0 dBm tone: the kick's response is the kicked run less an unkicked one, on one time grid. The kick
* is five times larger here, because the two runs' time steps part after it and leave a residue of
* about half a millivolt on the tone's grid.
alterparam vs_peak = 0.632456
alterparam kick = 2.5m
reset
tran 2p 23n 0 2p
linearize v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)
let drv_kicked = (v(xdut.drv_dp) + v(xdut.drv_dn)) / 2
let pwr_kicked = (v(xdut.pwr_dp) + v(xdut.pwr_dn)) / 2
set kicked = $curplot
alterparam kick = 0
reset
tran 2p 23n 0 2p
linearize v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)
let drv_kick = {$kicked}.drv_kicked - (v(xdut.drv_dp) + v(xdut.drv_dn)) / 2
let pwr_kick = {$kicked}.pwr_kicked - (v(xdut.pwr_dp) + v(xdut.pwr_dn)) / 2
set wr_singlescale
wrdata cm_kick_tone.txt drv_kick pwr_kick
.endc
.end
