hyaxbandpa power sweep at 10 GHz, 50 ohm source and load, one transient with the input level stepped
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param f0 = 10g
* available power of a source of peak EMF vs behind 50 ohm is vs^2 / 400
.func emf(pin_dbm) {sqrt(400 * 1e-3 * 10 ** (pin_dbm / 10))}
.param trim_v = {vdd / 2}
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins

* source EMF envelope, in dBm available: -30 for 2 ns, a 1 ns climb to -5, then -4 to 0 in 1 dB
* steps and 2, each reached in 0.3 ns. The power pair's gate tap dips at every rise and recovers
* with a time constant of about 2 ns, from the climb most of all, so -5 is held 4 ns and every
* later level 2 ns. meas/power_post.py measures the last 5 cycles of each level.
venvelope envelope 0 pwl(0 {emf(-30)} 2n {emf(-30)}
+ 3n {emf(-5)} 7n {emf(-5)}
+ 7.3n {emf(-4)} 9.3n {emf(-4)}
+ 9.6n {emf(-3)} 11.6n {emf(-3)}
+ 11.9n {emf(-2)} 13.9n {emf(-2)}
+ 14.2n {emf(-1)} 16.2n {emf(-1)}
+ 16.5n {emf(0)} 18.5n {emf(0)}
+ 18.8n {emf(2)} 20.8n {emf(2)})
brf rf_src 0 v = v(envelope) * sin(2 * pi * f0 * time)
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
.save v(envelope) v(rf_src) v(rf_out) v(vdd_chip) v(xsup.vsup) i(v.xsup.vsup)
+ v(xdut.drv_gp) v(xdut.drv_gn) v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn)
+ i(l.xdut.xti.lpri_p) i(l.xdut.xti.lpri_n) @r.xdut.xti.rqpri_p[i] @r.xdut.xti.rqpri_n[i]

.control
set wr_singlescale
tran 1p 20.8n 0 1p
wrdata power.txt v(envelope) v(rf_src) v(rf_out) v(vdd_chip) v(xsup.vsup) i(v.xsup.vsup) v(xdut.drv_gp) v(xdut.drv_gn) v(xdut.drv_dp) v(xdut.drv_dn) v(xdut.pwr_dp) v(xdut.pwr_dn) i(l.xdut.xti.lpri_p) i(l.xdut.xti.lpri_n) @r.xdut.xti.rqpri_p[i] @r.xdut.xti.rqpri_n[i]
.endc
.end
