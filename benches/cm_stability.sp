hyaxbandpa common-mode stability of each core, common-mode kick at its gates, quiet and under the tester tone
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param trim_v = 0.6
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3
.param f0 = 10g
.param vs_peak = 0
.param kick_drv = 0
.param kick_pwr = 0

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

* 20 ps charge kicks into one pair's gates at 3 ns
ikick_dp 0 xdut.drv_gp pulse(0 {kick_drv} 3n 5p 5p 15p 1)
ikick_dn 0 xdut.drv_gn pulse(0 {kick_drv} 3n 5p 5p 15p 1)
ikick_pp 0 xdut.pwr_gp pulse(0 {kick_pwr} 3n 5p 5p 15p 1)
ikick_pn 0 xdut.pwr_gn pulse(0 {kick_pwr} 3n 5p 5p 15p 1)

.option method=gear
.save v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)

.control
* Each pair is kicked in a run of its own, because the two common modes move each other. Quiet, a
* kick moves the other pair's drains by a third to a half of its own swing, and under the tone the
* driver's kick moves the power drains more than their own kick does.

* quiet amplifier: swing of the drain common mode early and late after a 10 fC kick
* With no tone the step can follow the ringing, so it is only held to 20 ps.
alterparam kick_drv = 0.5m
reset
tran 2p 13n 0 20p
let drv_cm = (v(xdut.drv_dp) + v(xdut.drv_dn)) / 2
meas tran drv_early_hi max drv_cm from=3n to=5n
meas tran drv_early_lo min drv_cm from=3n to=5n
meas tran drv_late_hi max drv_cm from=10n to=13n
meas tran drv_late_lo min drv_cm from=10n to=13n
let drv_decay = (drv_late_hi - drv_late_lo) / (drv_early_hi - drv_early_lo)
echo "drv_cm_decay = $&drv_decay"

alterparam kick_drv = 0
alterparam kick_pwr = 0.5m
reset
tran 2p 13n 0 20p
let pwr_cm = (v(xdut.pwr_dp) + v(xdut.pwr_dn)) / 2
meas tran pwr_early_hi max pwr_cm from=3n to=5n
meas tran pwr_early_lo min pwr_cm from=3n to=5n
meas tran pwr_late_hi max pwr_cm from=10n to=13n
meas tran pwr_late_lo min pwr_cm from=10n to=13n
let pwr_decay = (pwr_late_hi - pwr_late_lo) / (pwr_early_hi - pwr_early_lo)
echo "pwr_cm_decay = $&pwr_decay"

* 0 dBm tone: a kick's response is the kicked run less an unkicked one, on one time grid
* trtol=1000 takes the truncation-error control off the step, so every run steps exactly 4 ps and the
* three runs share their timepoints. Where two grids part, the tone leaves a residue in the
* difference that is larger than the late response. Newton's tolerance stays at reltol 1e-4, and
* reset drops the option, so it is set again for every run. The runs end 0.1 ns after the late
* window, because the last step before the end can part the grids.
* The kick is five times the quiet one, so that its response stands well above any residue.
alterparam vs_peak = 0.632456
alterparam kick_pwr = 0
reset
option trtol=1000
tran 4p 13.1n 0 4p
linearize v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)
let drv_cm = (v(xdut.drv_dp) + v(xdut.drv_dn)) / 2
let pwr_cm = (v(xdut.pwr_dp) + v(xdut.pwr_dn)) / 2
set unkicked = $curplot

alterparam kick_drv = 2.5m
reset
option trtol=1000
tran 4p 13.1n 0 4p
linearize v(xdut.drv_dp) v(xdut.drv_dn)
let drv_kick = (v(xdut.drv_dp) + v(xdut.drv_dn)) / 2 - {$unkicked}.drv_cm
set driver = $curplot

alterparam kick_drv = 0
alterparam kick_pwr = 2.5m
reset
option trtol=1000
tran 4p 13.1n 0 4p
linearize v(xdut.pwr_dp) v(xdut.pwr_dn)
let pwr_kick = (v(xdut.pwr_dp) + v(xdut.pwr_dn)) / 2 - {$unkicked}.pwr_cm
let drv_kick = {$driver}.drv_kick
set wr_singlescale
wrdata cm_kick_tone.txt drv_kick pwr_kick
.endc
.end
