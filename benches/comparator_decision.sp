* comparator decision time and errors at 2.5 mV overdrive over the input range
.include $ROOT/design/selftest_wire_load.spice

* supply with damped on-chip decoupling
vsupply supply 0 {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n
cdecap vdd decap 1n
rdecap decap 0 0.5

* the comparator's own branch, to read its current
vcmp_idd vdd vdd_cmp 0

* clock through two kit inverters to the clk pin, then the chip's inverter that drives the
* route to the comparator (clkb_cmp); the decision is timed from the pin
vclock clock_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclock clock_src clock_in 50
xclock1 clock_b clock_in vdd 0 sg13g2_inv_1
xclock2 clk clock_b vdd 0 sg13g2_inv_1
xclk_inv clkb_cmp clk vdd 0 sg13g2_inv_16

* common mode in five steps, five cycles each
vcm cm 0 pwl(0 0.02 10.2n 0.02 10.25n 0.1 20.2n 0.1 20.25n 0.2 30.2n 0.2 30.25n 0.3 40.2n 0.3 40.25n 0.35)

* overdrive of either sign at every level and after every common-mode step, with held cycles.
* The output stage loads lp and ln unevenly with the held state, so a pattern that only
* alternates would hide an error.
voverdrive inp_src cm pwl(0 2.5m 2.2n 2.5m 2.25n -2.5m 6.2n -2.5m 6.25n 2.5m 12.2n 2.5m
+ 12.25n -2.5m 14.2n -2.5m 14.25n 2.5m 18.2n 2.5m 18.25n -2.5m 22.2n -2.5m 22.25n 2.5m
+ 24.2n 2.5m 24.25n -2.5m 28.2n -2.5m 28.25n 2.5m 32.2n 2.5m 32.25n -2.5m 34.2n -2.5m
+ 34.25n 2.5m 38.2n 2.5m 38.25n -2.5m 42.2n -2.5m 42.25n 2.5m 44.2n 2.5m 44.25n -2.5m
+ 48.2n -2.5m 48.25n 2.5m)
rinp inp_src inp 1k

* thresholds from the tester, vth_lo selected
rvth_lo cm vth_lo 1k
vvth_hi vth_hi_src 0 0.35
rvth_hi vth_hi_src vth_hi 1k
vsel sel_src 0 {vdd}
xsel sel sel_src vdd 0 sg13g2_inv_1

xths vth_lo vth_hi sel vth vdd 0 threshold_select
xcmp inp vth clkb_cmp cmp_out vdd_cmp 0 comparator

* next stage
xload load_b cmp_out vdd 0 sg13g2_inv_1

* wire loads as in the chip, without the detector's own nets
xwire 0 0 0 inp vth_lo vth_hi sel vth clkb_cmp cmp_out 0 selftest_wire_load

* the SR latch starts low through .ic, and the first cycle sets it
.ic v(cmp_out)=0 v(xcmp.outb)=1

.option method=gear
.control
save v(clk) v(cmp_out) v(vdd) i(vcmp_idd) v(inp_src) v(cm)
tran 5p 51.5n

meas tran vdd_level avg v(vdd) from=1n to=51n
let half = vdd_level/2
let overdrive = v(inp_src) - v(cm)
let cycles = 25
let worst = 0
let wrong = 0
let k = 1
while k <= cycles
  meas tran tclk when v(clk)=$&half rise=$&k
  let tend = tclk + 1.9n
  meas tran vstart find v(cmp_out) at=$&tclk
  meas tran vend find v(cmp_out) at=$&tend
  meas tran od find overdrive at=$&tclk
  let expect = od gt 0
  let wrong = wrong + 1 - ((vend gt half) eq expect)
  if (vstart gt half) ne (vend gt half)
    meas tran tout when v(cmp_out)=$&half cross=1 from=$&tclk to=$&tend
    let delay = tout - tclk
    if delay gt worst
      let worst = delay
    end
  end
  let k = k + 1
end

meas tran tfirst when v(clk)=$&half rise=1
meas tran tlast when v(clk)=$&half rise=25
meas tran idd avg i(vcmp_idd) from=$&tfirst to=$&tlast

let decision_ns = worst*1e9
let wrong_decisions = wrong
let supply_ma = idd*1e3
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "supply_ma = $&supply_ma"
.endc
.end
