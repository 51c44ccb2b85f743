hyaxbandpa neutralization capacitors against the S12 minimum of each pair
.include $ROOT/benches/fixture.spice

* sweep centres for the pair copies, near the optimum on the kit's multi-finger card
.param cn_drv = 36f
.param cn_pwr = 59f
.param scale = 1
.param side_drv = {(sqrt(0.0256 + 6e15 * scale * cn_drv) - 0.16) / 3 * 1e-6}
.param side_pwr = {(sqrt(0.0256 + 6e15 * scale * cn_pwr) - 0.16) / 3 * 1e-6}

vsup vdd 0 {vdd}
ven en 0 {vdd}
iref_d vdd iref_drv 50u
iref_p vdd iref_pwr 50u

* the cores as signoff simulates them, biased as in the isolation benches. In one copy of each the
* drains are driven differentially and in the other in common mode, with the gates held at AC ground,
* so the gate currents give Y13 - Y14 and Y13 + Y14 directly. The sp analysis is kept to the eight
* ports of the pair copies, because ngspice's sp run time grows steeply past eight ports.
xdrv drv_gp drv_gn drv_dp drv_dn drv_bias iref_drv en vdd 0 driver_core
lcd1 drv_bias drv_gp 1u
lcd2 drv_bias drv_gn 1u
lcd3 vdd drv_dp 1u
lcd4 vdd drv_dn 1u
ccd1 drv_gp_ac drv_gp 1u
ccd2 drv_gn_ac drv_gn 1u
ccd3 drv_dp_ac drv_dp 1u
ccd4 drv_dn_ac drv_dn 1u
vdrv_gp drv_gp_ac 0 dc 0 ac 0
vdrv_gn drv_gn_ac 0 dc 0 ac 0
vdrv_dp drv_dp_ac 0 dc 0 ac 1
vdrv_dn drv_dn_ac 0 dc 0 ac 1 180

xdrv_cm dcm_gp dcm_gn dcm_dp dcm_dn drv_bias iref_drv_cm en vdd 0 driver_core
iref_dcm vdd iref_drv_cm 50u
lcdm1 drv_bias dcm_gp 1u
lcdm2 drv_bias dcm_gn 1u
lcdm3 vdd dcm_dp 1u
lcdm4 vdd dcm_dn 1u
ccdm1 dcm_gp_ac dcm_gp 1u
ccdm2 dcm_gn_ac dcm_gn 1u
ccdm3 dcm_dp_ac dcm_dp 1u
ccdm4 dcm_dn_ac dcm_dn 1u
vdcm_gp dcm_gp_ac 0 dc 0 ac 0
vdcm_gn dcm_gn_ac 0 dc 0 ac 0
vdcm_dp dcm_dp_ac 0 dc 0 ac 1
vdcm_dn dcm_dn_ac 0 dc 0 ac 1

xpwr pwr_gp pwr_gn pwr_dp pwr_dn pwr_bias iref_pwr en vdd 0 power_core
lcp1 pwr_bias pwr_gp 1u
lcp2 pwr_bias pwr_gn 1u
lcp3 vdd pwr_dp 1u
lcp4 vdd pwr_dn 1u
ccp1 pwr_gp_ac pwr_gp 1u
ccp2 pwr_gn_ac pwr_gn 1u
ccp3 pwr_dp_ac pwr_dp 1u
ccp4 pwr_dn_ac pwr_dn 1u
vpwr_gp pwr_gp_ac 0 dc 0 ac 0
vpwr_gn pwr_gn_ac 0 dc 0 ac 0
vpwr_dp pwr_dp_ac 0 dc 0 ac 1
vpwr_dn pwr_dn_ac 0 dc 0 ac 1 180

xpwr_cm pcm_gp pcm_gn pcm_dp pcm_dn pwr_bias iref_pwr_cm en vdd 0 power_core
iref_pcm vdd iref_pwr_cm 50u
lcpm1 pwr_bias pcm_gp 1u
lcpm2 pwr_bias pcm_gn 1u
lcpm3 vdd pcm_dp 1u
lcpm4 vdd pcm_dn 1u
ccpm1 pcm_gp_ac pcm_gp 1u
ccpm2 pcm_gn_ac pcm_gn 1u
ccpm3 pcm_dp_ac pcm_dp 1u
ccpm4 pcm_dn_ac pcm_dn 1u
vpcm_gp pcm_gp_ac 0 dc 0 ac 0
vpcm_gn pcm_gn_ac 0 dc 0 ac 0
vpcm_dp pcm_dp_ac 0 dc 0 ac 1
vpcm_dn pcm_dn_ac 0 dc 0 ac 1

* the bias nodes are held at AC ground, so the ports of the copies reach no core
cdrv_bias drv_bias 0 1u
cpwr_bias pwr_bias 0 1u

* driver pair copy on the kit's multi-finger card (one device a side, pre_layout = 1), gates from the core's bias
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
let drv_s12 = vector(23)
let pwr_s12 = vector(23)
let drv_c = vector(23)
let pwr_c = vector(23)

* pair copies: sweep 0.6 to 1.4 of the centres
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

* cores: C_res = Cgd - Cn a side from the differential drive, Cgd + Cn from the common mode;
* a gate source's current i(v) flows out of the gate, hence the sign
ac lin 1 10g 10g
let w = 2 * pi * 1e10
let drv_cn_residual_ff = imag(i(vdrv_gp) - i(vdrv_gn)) / (2 * w) * 1e15
let drv_sum = imag(i(vdcm_gp) + i(vdcm_gn)) / (2 * w) * 1e15
let drv_cn_ff = (drv_sum - drv_cn_residual_ff) / 2
let pwr_cn_residual_ff = imag(i(vpwr_gp) - i(vpwr_gn)) / (2 * w) * 1e15
let pwr_sum = imag(i(vpcm_gp) + i(vpcm_gn)) / (2 * w) * 1e15
let pwr_cn_ff = (pwr_sum - pwr_cn_residual_ff) / 2

let drv_cn_opt_ff = drv_cn_ff + drv_cn_residual_ff
let pwr_cn_opt_ff = pwr_cn_ff + pwr_cn_residual_ff

* copies: the optimum is the vertex of a parabola in |S12|^2 through the least point and its neighbours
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
  echo "neutralization: copy's S12 minimum at the edge of the sweep"
else
  if drv_cn_opt_ff < 1 or pwr_cn_opt_ff < 1
    echo "neutralization: no gate-drain capacitance found in a core"
  else
    let x0 = drv_c[kd - 1]
    let x1 = drv_c[kd]
    let x2 = drv_c[kd + 1]
    let y0 = drv_s12[kd - 1]
    let y1 = drv_s12[kd]
    let y2 = drv_s12[kd + 1]
    let drv_cn_opt_multifinger_ff = x1 - 0.5 * ((x1 - x0)^2 * (y1 - y2) - (x1 - x2)^2 * (y1 - y0)) / ((x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0))
    let x0 = pwr_c[kp - 1]
    let x1 = pwr_c[kp]
    let x2 = pwr_c[kp + 1]
    let y0 = pwr_s12[kp - 1]
    let y1 = pwr_s12[kp]
    let y2 = pwr_s12[kp + 1]
    let pwr_cn_opt_multifinger_ff = x1 - 0.5 * ((x1 - x0)^2 * (y1 - y2) - (x1 - x2)^2 * (y1 - y0)) / ((x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0))

    let drv_cn_error_pct = 100 * abs(drv_cn_residual_ff) / drv_cn_opt_ff
    let pwr_cn_error_pct = 100 * abs(pwr_cn_residual_ff) / pwr_cn_opt_ff
    * signed: positive where the core's Cn over-neutralizes the multi-finger device
    let drv_cn_over_multifinger_pct = 100 * (drv_cn_ff - drv_cn_opt_multifinger_ff) / drv_cn_opt_multifinger_ff
    let pwr_cn_over_multifinger_pct = 100 * (pwr_cn_ff - pwr_cn_opt_multifinger_ff) / pwr_cn_opt_multifinger_ff
    echo "drv_cn_opt_multifinger_ff = $&drv_cn_opt_multifinger_ff"
    echo "drv_cn_ff = $&drv_cn_ff"
    echo "drv_cn_residual_ff = $&drv_cn_residual_ff"
    echo "drv_cn_opt_ff = $&drv_cn_opt_ff"
    echo "drv_cn_error_pct = $&drv_cn_error_pct"
    echo "drv_cn_over_multifinger_pct = $&drv_cn_over_multifinger_pct"
    echo "pwr_cn_opt_multifinger_ff = $&pwr_cn_opt_multifinger_ff"
    echo "pwr_cn_ff = $&pwr_cn_ff"
    echo "pwr_cn_residual_ff = $&pwr_cn_residual_ff"
    echo "pwr_cn_opt_ff = $&pwr_cn_opt_ff"
    echo "pwr_cn_error_pct = $&pwr_cn_error_pct"
    echo "pwr_cn_over_multifinger_pct = $&pwr_cn_over_multifinger_pct"
  end
end
.endc
.end
