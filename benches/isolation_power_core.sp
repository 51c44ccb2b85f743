power_core isolation: differential S12 at 10 GHz between 50 ohm ports at the gates and the drains

vsup vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 50u

xdut gp gn dp dn bias iref en vdd 0 power_core

* bench chokes: gates from the core's own bias, drains from vdd
lgp bias gp 1u
lgn bias gn 1u
ldp vdd dp 1u
ldn vdd dn 1u

* 25 ohm single-ended ports through DC blocks, 50 ohm differential
cgp p1 gp 1u
cgn p2 gn 1u
cdp p3 dp 1u
cdn p4 dn 1u
vp1 p1 0 dc 0 ac 1 portnum 1 z0 25
vp2 p2 0 dc 0 ac 1 portnum 2 z0 25
vp3 p3 0 dc 0 ac 1 portnum 3 z0 25
vp4 p4 0 dc 0 ac 1 portnum 4 z0 25

.control
sp lin 1 10g 10g
let sdd12_db_10g = db((s_1_3 - s_1_4 - s_2_3 + s_2_4) / 2)
echo "sdd12_db_10g = $&sdd12_db_10g"
.endc
.end
