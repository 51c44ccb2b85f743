hyaxbandpa power sweep at 10 GHz, 50 ohm source and load
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param f0 = 10g
.param pin_dbm = -30
* available power of a source of peak EMF vs behind 50 ohm is vs^2 / 400
.param vs_peak = {sqrt(400 * 1e-3 * 10 ** (pin_dbm / 10))}
.param trim_v = {vdd / 2}
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins

vrf rf_src 0 dc 0 sin(0 {vs_peak} {f0})
rrf rf_src rf_in 50
rload rf_out 0 50

* enables high, threshold select and clock low
vhigh high_src 0 {vdd}
vlow low_src 0 0
xen_d high_src en_drv vdd_chip logic_buffer
xen_p high_src en_pwr vdd_chip logic_buffer
xsel low_src th_sel vdd_chip logic_buffer
xclk low_src clk vdd_chip logic_buffer

.option method=gear
.save v(rf_src) v(rf_out) v(vdd_chip) v(xsup.vsup) i(v.xsup.vsup)
+ v(xdut.drv_gp) v(xdut.drv_gn) v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)
+ i(l.xdut.xti.lpri_p) i(l.xdut.xti.lpri_n) @r.xdut.xti.rqpri_p[i] @r.xdut.xti.rqpri_n[i]

.control
* one transient for each level, each from its own operating point; the last 1 ns is measured
set wr_singlescale
let k = 0
foreach p -30 -20 -16 -13 -11 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 2
  alterparam pin_dbm = $p
  reset
  tran 1p 4n 0 1p
  wrdata power_{$&k}.txt v(rf_src) v(rf_out) v(vdd_chip) v(xsup.vsup) i(v.xsup.vsup) v(xdut.drv_gp) v(xdut.drv_gn) v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn) i(l.xdut.xti.lpri_p) i(l.xdut.xti.lpri_n) @r.xdut.xti.rqpri_p[i] @r.xdut.xti.rqpri_n[i]
  let k = k + 1
end
echo "power_levels = $&k"
.endc
.end
