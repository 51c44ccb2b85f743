* detector_mismatch: one mismatch sample at typical, with no RF, 0 dBm and -5 dBm at rf

* supply with its package wire
vsup sup 0 {vdd}
rsup sup sup1 0.1
lsup sup1 vdd 1n
cdec vdd dec 20p
rdec dec 0 1

* static trim at its typical setting
vtrim trimsrc 0 0.6
rtrim trimsrc trim 1k

* tone from a 50 ohm source into a 50 ohm load, level set per run
vs src 0 sin(0 0 10e9)
rs src rf 50
rl rf 0 50

xdet rf trim out half vdd 0 detector
cout out 0 20p

.options method=gear

.control
save v(rf) v(xdet.inner)

* zero level
tran 5p 40n
wrdata det_zero.txt v(rf) v(xdet.inner)
reset

* 0 dBm for this part's own trim point
alter @vs[sin] = [ 0 0.632456 10e9 ]
tran 5p 40n
wrdata det_0dbm.txt v(rf) v(xdet.inner)
reset

* -5 dBm
alter @vs[sin] = [ 0 0.355656 10e9 ]
tran 5p 40n
wrdata det_m5dbm.txt v(rf) v(xdet.inner)
.endc

.end
