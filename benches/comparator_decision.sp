* comparator decision time and errors at 2.5 mV overdrive over the input range

* supply with damped on-chip decoupling
vsupply supply 0 {vdd}
rsupply supply supply_l 0.1
lsupply supply_l vdd 1n
cdecap vdd decap 1n
rdecap decap 0 0.5

* the comparator's own branch, to read its current
vcmp_idd vdd vdd_cmp 0

* clock through two kit inverters
vclock clock_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
rclock clock_src clock_in 50
xclock1 clock_b clock_in vdd 0 sg13g2_inv_1
xclock2 clk clock_b vdd 0 sg13g2_inv_1

* common mode in five steps, four cycles each
vcm cm 0 pwl(0 0.02 8.2n 0.02 8.25n 0.1 16.2n 0.1 16.25n 0.2 24.2n 0.2 24.25n 0.3 32.2n 0.3 32.25n 0.35)

* overdrive changes sign in every reset phase so that out toggles every cycle
voverdrive inp_src cm pulse(2.5m -2.5m 2.2n 50p 50p 1.95n 4n)
rinp inp_src inp 1k

* thresholds from the tester, vth_lo selected
rvth_lo cm vth_lo 1k
vvth_hi vth_hi_src 0 0.35
rvth_hi vth_hi_src vth_hi 1k
vsel sel_src 0 {vdd}
xsel sel sel_src vdd 0 sg13g2_inv_1

xths vth_lo vth_hi sel vth vdd 0 threshold_select
xcmp inp vth clk cmp_out vdd_cmp 0 comparator

* next stage
xload load_b cmp_out vdd 0 sg13g2_inv_1

* the SR latch starts low through .ic, and the first cycle sets it
.ic v(cmp_out)=0 v(xcmp.outb)=1

.option method=gear
.control
save v(clk) v(cmp_out) v(vdd) i(vcmp_idd)
tran 5p 41.2n

meas tran vdd_level avg v(vdd) from=1n to=41n
let half = vdd_level/2
let cycles = 20
let worst = 0
let wrong = 0
let k = 1
while k <= cycles
  meas tran tclk when v(clk)=$&half rise=$&k
  let tend = tclk + 1.9n
  meas tran vstart find v(cmp_out) at=$&tclk
  meas tran vend find v(cmp_out) at=$&tend
  let expect = k - 2*floor(k/2)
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
meas tran tlast when v(clk)=$&half rise=20
meas tran idd avg i(vcmp_idd) from=$&tfirst to=$&tlast

let decision_ns = worst*1e9
let wrong_decisions = wrong
let supply_ma = idd*1e3
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "supply_ma = $&supply_ma"
.endc
.end
