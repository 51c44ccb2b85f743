* detector_step: RF steps from off to 8 dBm and to 14 dBm at rf at the process's own trim, settling of the comparator's half node and of det_out

* supply with its package wire
vsup sup 0 {vdd}
rsup sup sup1 0.1
lsup sup1 vdd 1n
cdec vdd dec 20p
rdec dec 0 1

* static trim; trim_v comes from the one-point trim of this process (meas/detector_step_bench.py)
vtrim trimsrc 0 {trim_v}
rtrim trimsrc trim 1k

* 8 dBm tone from a 50 ohm source into a 50 ohm load, on at 5 ns
vs src 0 sin(0 1.5887 10e9 5n)
rs src rf 50
rl rf 0 50

xdet rf trim out half vdd 0 detector
cout out 0 20p

* det_out is timed on its decay with RF off, starting from the 8 dBm level
.param vpre=0
.ic v(out)={vpre}

.options method=gear

.control
save v(half) v(out) v(xdet.inner)
tran 5p 60n

* final value from the last 10 ns, then the last time outside 1 % of it
meas tran half_final avg v(half) from=50n to=60n
meas tran inner_final avg v(xdet.inner) from=50n to=60n
let outside = time * (abs(v(half) - half_final) gt 0.01 * half_final) * (time gt 5n)
let settle_ns = (vecmax(outside) - 5e-9) * 1e9
echo "settle_ns = $&settle_ns"
echo "half_final_v = $&half_final"

* the step itself, from the zero level before the tone starts
meas tran half_zero avg v(half) from=3n to=5n
let half_step_mv = (half_final - half_zero) * 1e3
echo "half_step_mv = $&half_step_mv"
set level_8dbm = $&inner_final

* 14 dBm at rf (14.15 dBm from the source, less the tap's loading), the top of the range
* over which the reading is judged and above the highest OP1dB of the corners
alter @vs[sin] = [ 0 3.2250 10e9 5n ]
tran 5p 60n
meas tran top_final avg v(half) from=50n to=60n
let outside_top = time * (abs(v(half) - top_final) gt 0.01 * top_final) * (time gt 5n)
let settle_top_ns = (vecmax(outside_top) - 5e-9) * 1e9
echo "settle_top_ns = $&settle_top_ns"
echo "half_top_v = $&top_final"

* det_out falls back through 100 kohm and 20 pF to the zero level
alterparam vpre = $level_8dbm
reset
alter @vs[sin] = [ 0 0 10e9 5n ]
save v(out)
tran 20n 40u
meas tran out_zero avg v(out) from=38u to=40u
let out_step = $level_8dbm - out_zero
let out_outside = time * (abs(v(out) - out_zero) gt 0.01 * abs(out_step))
let det_out_settle_ns = vecmax(out_outside) * 1e9
echo "det_out_settle_ns = $&det_out_settle_ns"
.endc

.end
