hyaxbandpa neutralization capacitors against the S12 minimum of each pair
.include $ROOT/benches/fixture.spice

* the pair copies must keep the devices of driver_core and power_core
.param cn_drv = 36f
.param cn_pwr = 59f
.param scale = 1
.param side_drv = {(sqrt(0.0256 + 6e15 * scale * cn_drv) - 0.16) / 3 * 1e-6}
.param side_pwr = {(sqrt(0.0256 + 6e15 * scale * cn_pwr) - 0.16) / 3 * 1e-6}

vsup vdd 0 {vdd}
ven en 0 {vdd}
iref_d vdd iref_drv 50u
iref_p vdd iref_pwr 50u

* the cores set the gate bias and carry the schematic's capacitors
xdrv drv_gp drv_gn vdd vdd drv_bias iref_drv en vdd 0 driver_core
rdrv_p drv_bias drv_gp 1k
rdrv_n drv_bias drv_gn 1k
xpwr pwr_gp pwr_gn vdd vdd pwr_bias iref_pwr en vdd 0 power_core
rpwr_p pwr_bias pwr_gp 1k
rpwr_n pwr_bias pwr_gn 1k

* driver pair copy, differential 50 ohm ports through bias tees
xmd1 dd1 gd1 0 0 sg13_lv_nmos w=96u l=0.13u ng=48
xmd2 dd2 gd2 0 0 sg13_lv_nmos w=96u l=0.13u ng=48
xcd1 dd1 gd2 cap_cmim w={side_drv} l={side_drv}
xcd2 dd2 gd1 cap_cmim w={side_drv} l={side_drv}
lgd1 drv_bias gd1 1u
lgd2 drv_bias gd2 1u
ldd1 vdd dd1 1u
ldd2 vdd dd2 1u
cgd1 p1 gd1 1u
cgd2 p2 gd2 1u
cdd1 p3 dd1 1u
cdd2 p4 dd2 1u
vp1 p1 0 dc 0 ac 1 portnum 1 z0 25
vp2 p2 0 dc 0 ac 1 portnum 2 z0 25
vp3 p3 0 dc 0 ac 1 portnum 3 z0 25
vp4 p4 0 dc 0 ac 1 portnum 4 z0 25

* power pair copy
xmp1 pd1 pg1 0 0 sg13_lv_nmos w=160u l=0.13u ng=80
xmp2 pd2 pg2 0 0 sg13_lv_nmos w=160u l=0.13u ng=80
xcp1 pd1 pg2 cap_cmim w={side_pwr} l={side_pwr}
xcp2 pd2 pg1 cap_cmim w={side_pwr} l={side_pwr}
lpg1 pwr_bias pg1 1u
lpg2 pwr_bias pg2 1u
lpd1 vdd pd1 1u
lpd2 vdd pd2 1u
cpg1 p5 pg1 1u
cpg2 p6 pg2 1u
cpd1 p7 pd1 1u
cpd2 p8 pd2 1u
vp5 p5 0 dc 0 ac 1 portnum 5 z0 25
vp6 p6 0 dc 0 ac 1 portnum 6 z0 25
vp7 p7 0 dc 0 ac 1 portnum 7 z0 25
vp8 p8 0 dc 0 ac 1 portnum 8 z0 25

.control
* const vectors, so they outlive each analysis plot
let scales = vector(23)
let drv_s12 = vector(23)
let pwr_s12 = vector(23)
let drv_c = vector(23)
let pwr_c = vector(23)

* sweep 0.6 to 1.4 of the nominal values
let k = 0
foreach s 0.60 0.65 0.70 0.75 0.80 0.84 0.88 0.91 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.09 1.12 1.16 1.20 1.25 1.30 1.35 1.40
  alterparam scale = $s
  reset
  sp lin 1 10g 10g
  let drv_s12[k] = mag((s_1_3 - s_1_4 - s_2_3 + s_2_4) / 2) ^ 2
  let pwr_s12[k] = mag((s_5_7 - s_5_8 - s_6_7 + s_6_8) / 2) ^ 2
  let drv_c[k] = @c.xcd1.c1[capacitance] * 1e15
  let pwr_c[k] = @c.xcp1.c1[capacitance] * 1e15
  let k = k + 1
end
let drv_cn_ff = @c.xdrv.xc1.c1[capacitance] * 1e15
let pwr_cn_ff = @c.xpwr.xc1.c1[capacitance] * 1e15

* the optimum is the vertex of a parabola in |S12|^2 through the least point and its neighbours
let n = length(drv_s12)
let kd = 0
let kp = 0
let j = 0
while j < n
  if drv_s12[j] < drv_s12[kd]
    let kd = j
  end
  if pwr_s12[j] < pwr_s12[kp]
    let kp = j
  end
  let j = j + 1
end
if kd = 0 or kd = n - 1 or kp = 0 or kp = n - 1
  echo "neutralization: S12 minimum at the edge of the sweep"
else
  let x0 = drv_c[kd - 1]
  let x1 = drv_c[kd]
  let x2 = drv_c[kd + 1]
  let y0 = drv_s12[kd - 1]
  let y1 = drv_s12[kd]
  let y2 = drv_s12[kd + 1]
  let drv_cn_opt_ff = x1 - 0.5 * ((x1 - x0)^2 * (y1 - y2) - (x1 - x2)^2 * (y1 - y0)) / ((x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0))
  let x0 = pwr_c[kp - 1]
  let x1 = pwr_c[kp]
  let x2 = pwr_c[kp + 1]
  let y0 = pwr_s12[kp - 1]
  let y1 = pwr_s12[kp]
  let y2 = pwr_s12[kp + 1]
  let pwr_cn_opt_ff = x1 - 0.5 * ((x1 - x0)^2 * (y1 - y2) - (x1 - x2)^2 * (y1 - y0)) / ((x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0))
  let drv_cn_error_pct = 100 * abs(drv_cn_ff - drv_cn_opt_ff) / drv_cn_opt_ff
  let pwr_cn_error_pct = 100 * abs(pwr_cn_ff - pwr_cn_opt_ff) / pwr_cn_opt_ff
  echo "drv_cn_opt_ff = $&drv_cn_opt_ff"
  echo "drv_cn_ff = $&drv_cn_ff"
  echo "drv_cn_error_pct = $&drv_cn_error_pct"
  echo "pwr_cn_opt_ff = $&pwr_cn_opt_ff"
  echo "pwr_cn_ff = $&pwr_cn_ff"
  echo "pwr_cn_error_pct = $&pwr_cn_error_pct"
end
.endc
.end
