* threshold select settling after a select edge, comparator as load
.include $ROOT/design/selftest_wire_load.spice

* supply with damped on-chip decoupling
vsupply supply 0 {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n
cdecap vdd decap 1n
rdecap decap 0 0.5

* thresholds at the ends of their range, so that the low one has the tightest band
vvth_lo vth_lo_src 0 0.02
rvth_lo vth_lo_src vth_lo 1k
vvth_hi vth_hi_src 0 0.35
rvth_hi vth_hi_src vth_hi 1k

* select through a kit inverter: vth_hi from 2 ns, vth_lo again from 12 ns
vsel sel_src 0 pulse({vdd} 0 2n 50p 50p 10n 40n)
rsel sel_src sel_in 50
xsel sel sel_in vdd 0 sg13g2_inv_1

* comparator held in reset through the chip's clock inverter, so that its input is the load
* a new threshold meets
vclock clock_src 0 {vdd}
xclock clk clock_src vdd 0 sg13g2_inv_1
xclk_inv clkb_cmp clk vdd 0 sg13g2_inv_16
vdet det_src 0 0.2
rdet det_src det_half 1k

xths vth_lo vth_hi sel vth vdd 0 threshold_select
xcmp det_half vth clkb_cmp cmp_out vdd 0 comparator

* the comparator's next stage, and the wire loads as in the chip without the detector's own nets
xload load_b cmp_out vdd 0 sg13g2_inv_1
xwire 0 0 0 det_half vth_lo vth_hi sel vth clkb_cmp cmp_out 0 selftest_wire_load

.option method=gear
.control
save v(sel) v(vth) v(vdd)
tran 5p 22n

meas tran vdd_level avg v(vdd) from=1n to=2n
let half = vdd_level/2

* rising select, settling onto vth_hi
meas tran rise_edge when v(sel)=$&half rise=1
meas tran rise_final find v(vth) at=11.9n
let rise_error = abs(v(vth) - rise_final) - 0.01*rise_final
meas tran rise_in when rise_error=0 cross=last from=$&rise_edge to=11.9n
let rise_ns = (rise_in - rise_edge)*1e9

* falling select, settling onto vth_lo
meas tran fall_edge when v(sel)=$&half fall=1
meas tran fall_final find v(vth) at=21.9n
let fall_error = abs(v(vth) - fall_final) - 0.01*fall_final
meas tran fall_in when fall_error=0 cross=last from=$&fall_edge to=21.9n
let fall_ns = (fall_in - fall_edge)*1e9

let ths_settle_ns = rise_ns
if fall_ns gt rise_ns
  let ths_settle_ns = fall_ns
end
echo "ths_settle_rise_ns = $&rise_ns"
echo "ths_settle_fall_ns = $&fall_ns"
echo "ths_settle_ns = $&ths_settle_ns"
.endc
.end
