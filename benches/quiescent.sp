hyaxbandpa idle supply power with both stages enabled and no RF input
.include $ROOT/design/hyaxbandpa.spice
.include $ROOT/benches/fixture.spice

.param trim_v = {vdd / 2}
.param vth_lo_v = 0.1
.param vth_hi_v = 0.3

xdut rf_in rf_out vdd_chip 0 iref_drv iref_pwr en_drv en_pwr det_trim det_out
+ vth_lo vth_hi th_sel clk cmp_out hyaxbandpa

xsup vdd_chip supply_wire
xpins iref_drv iref_pwr det_trim det_out vth_lo vth_hi static_pins

* rf_in quiet behind 50 ohm, rf_out into 50 ohm
rrf rf_in 0 50
rload rf_out 0 50

* both enables rise at 2 ns, threshold select held low
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
vlow low_src 0 0
xen_d en_src en_drv vdd_chip logic_buffer
xen_p en_src en_pwr vdd_chip logic_buffer
xsel low_src th_sel vdd_chip logic_buffer
* 500 MHz clock; its driver has a supply of its own, so only the comparator's share is counted
vlogic vlogic 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
xclk clk_src clk vlogic logic_buffer

.option method=gear
.save v(vdd_chip) v(rf_out) v(xdut.drv_ct) v(xdut.pwr_ct) i(l.xdut.xti.lpri_p) i(l.xdut.xti.lpri_n)
+ i(l.xdut.xbout.lpri_p) i(l.xdut.xbout.lpri_n) i(v.xsup.vsup) v(xsup.vsup)

.control
tran 20p 40n 0 20p

* idle figures averaged over the last 10 ns, long after the bias has settled
meas tran i_sup avg i(v.xsup.vsup) from=30n to=40n
meas tran v_sup avg v(xsup.vsup) from=30n to=40n
meas tran drv_p avg i(l.xdut.xti.lpri_p) from=30n to=40n
meas tran drv_n avg i(l.xdut.xti.lpri_n) from=30n to=40n
meas tran pwr_p avg i(l.xdut.xbout.lpri_p) from=30n to=40n
meas tran pwr_n avg i(l.xdut.xbout.lpri_n) from=30n to=40n
meas tran ct_drv_v avg v(xdut.drv_ct) from=30n to=40n
meas tran ct_pwr_v avg v(xdut.pwr_ct) from=30n to=40n
meas tran rf_out_dc avg v(rf_out) from=30n to=40n

* the references are taken at vdd as well
let pdc_mw = 1e3 * v_sup * (100e-6 - i_sup)
let drv_id_ma = 1e3 * (abs(drv_p) + abs(drv_n))
let pwr_id_ma = 1e3 * (abs(pwr_p) + abs(pwr_n))
let rf_out_dc_mv = 1e3 * abs(rf_out_dc)
echo "pdc_mw = $&pdc_mw"
echo "drv_id_ma = $&drv_id_ma"
echo "pwr_id_ma = $&pwr_id_ma"
echo "ct_drv_v = $&ct_drv_v"
echo "ct_pwr_v = $&ct_pwr_v"
echo "rf_out_dc_mv = $&rf_out_dc_mv"
.endc
.end
