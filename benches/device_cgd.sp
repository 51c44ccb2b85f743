hyaxbandpa gate-drain capacitance of one pair side in each device description
* Run outside signoff by `make device-cgd`, from a folder that holds the kit's .spiceinit.
.lib cornerMOSlv.lib mos_tt
.temp 27

* quiescent bias at tt (quiescent bench, extracted cores): drains at the rail, gates at their taps
.param vdrain = 1.2
.param vtap_drv = 0.662
.param vtap_pwr = 0.578

* eight 2 um fingers as Magic writes them, with the shared diffusion of the drawn row
.subckt fingers8 d g s b pre=0
xf1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
xf2 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
xf3 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
xf4 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
xf5 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
xf6 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
xf7 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
xf8 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.38p pd=2.38u as=0.38p ps=2.38u pre_layout={pre}
.ends fingers8

* driver: one multi-finger device, at the card's default pre_layout = 1
vdrv_multi_g drv_multi_g 0 dc {vtap_drv} ac 0
vdrv_multi_d drv_multi_d 0 dc {vdrain} ac 1
xdrv_multi drv_multi_d drv_multi_g 0 0 sg13_lv_nmos w=96u l=0.13u ng=48

* driver: the same device with pre_layout = 0
vdrv_multi0_g drv_multi0_g 0 dc {vtap_drv} ac 0
vdrv_multi0_d drv_multi0_d 0 dc {vdrain} ac 1
xdrv_multi0 drv_multi0_d drv_multi0_g 0 0 sg13_lv_nmos w=96u l=0.13u ng=48 pre_layout=0

* driver: 48 fingers as Magic writes them
vdrv_fing0_g drv_fing0_g 0 dc {vtap_drv} ac 0
vdrv_fing0_d drv_fing0_d 0 dc {vdrain} ac 1
xdrv_fing01 drv_fing0_d drv_fing0_g 0 0 fingers8 pre=0
xdrv_fing02 drv_fing0_d drv_fing0_g 0 0 fingers8 pre=0
xdrv_fing03 drv_fing0_d drv_fing0_g 0 0 fingers8 pre=0
xdrv_fing04 drv_fing0_d drv_fing0_g 0 0 fingers8 pre=0
xdrv_fing05 drv_fing0_d drv_fing0_g 0 0 fingers8 pre=0
xdrv_fing06 drv_fing0_d drv_fing0_g 0 0 fingers8 pre=0

* driver: the same fingers with pre_layout = 1
vdrv_fing1_g drv_fing1_g 0 dc {vtap_drv} ac 0
vdrv_fing1_d drv_fing1_d 0 dc {vdrain} ac 1
xdrv_fing11 drv_fing1_d drv_fing1_g 0 0 fingers8 pre=1
xdrv_fing12 drv_fing1_d drv_fing1_g 0 0 fingers8 pre=1
xdrv_fing13 drv_fing1_d drv_fing1_g 0 0 fingers8 pre=1
xdrv_fing14 drv_fing1_d drv_fing1_g 0 0 fingers8 pre=1
xdrv_fing15 drv_fing1_d drv_fing1_g 0 0 fingers8 pre=1
xdrv_fing16 drv_fing1_d drv_fing1_g 0 0 fingers8 pre=1

* power pair: one multi-finger device, at the card's default pre_layout = 1
vpwr_multi_g pwr_multi_g 0 dc {vtap_pwr} ac 0
vpwr_multi_d pwr_multi_d 0 dc {vdrain} ac 1
xpwr_multi pwr_multi_d pwr_multi_g 0 0 sg13_lv_nmos w=160u l=0.13u ng=80

* power pair: the same device with pre_layout = 0
vpwr_multi0_g pwr_multi0_g 0 dc {vtap_pwr} ac 0
vpwr_multi0_d pwr_multi0_d 0 dc {vdrain} ac 1
xpwr_multi0 pwr_multi0_d pwr_multi0_g 0 0 sg13_lv_nmos w=160u l=0.13u ng=80 pre_layout=0

* power pair: 80 fingers as Magic writes them
vpwr_fing0_g pwr_fing0_g 0 dc {vtap_pwr} ac 0
vpwr_fing0_d pwr_fing0_d 0 dc {vdrain} ac 1
xpwr_fing01 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing02 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing03 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing04 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing05 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing06 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing07 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing08 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing09 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0
xpwr_fing010 pwr_fing0_d pwr_fing0_g 0 0 fingers8 pre=0

* power pair: the same fingers with pre_layout = 1
vpwr_fing1_g pwr_fing1_g 0 dc {vtap_pwr} ac 0
vpwr_fing1_d pwr_fing1_d 0 dc {vdrain} ac 1
xpwr_fing11 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing12 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing13 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing14 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing15 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing16 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing17 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing18 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing19 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1
xpwr_fing110 pwr_fing1_d pwr_fing1_g 0 0 fingers8 pre=1

.control
set num_threads=1
ac lin 1 10g 10g
let w = 2 * pi * 1e10

* a gate source carries the drain's current through Cgd, so Im(i) / omega is Cgd
let fingers = 48
let drv_multi_cgd_ff = imag(i(vdrv_multi_g)) / w * 1e15
let drv_multi_finger_ff = drv_multi_cgd_ff / fingers
let drv_multi0_cgd_ff = imag(i(vdrv_multi0_g)) / w * 1e15
let drv_multi0_finger_ff = drv_multi0_cgd_ff / fingers
let drv_fing0_cgd_ff = imag(i(vdrv_fing0_g)) / w * 1e15
let drv_fing0_finger_ff = drv_fing0_cgd_ff / fingers
let drv_fing1_cgd_ff = imag(i(vdrv_fing1_g)) / w * 1e15
let drv_fing1_finger_ff = drv_fing1_cgd_ff / fingers
let drv_device_shift_finger_ff = (drv_fing0_cgd_ff - drv_multi_cgd_ff) / fingers
let drv_fringe_finger_ff = (drv_fing0_cgd_ff - drv_multi0_cgd_ff) / fingers
let drv_pre_layout_finger_ff = (drv_fing1_cgd_ff - drv_fing0_cgd_ff) / fingers

let fingers = 80
let pwr_multi_cgd_ff = imag(i(vpwr_multi_g)) / w * 1e15
let pwr_multi_finger_ff = pwr_multi_cgd_ff / fingers
let pwr_multi0_cgd_ff = imag(i(vpwr_multi0_g)) / w * 1e15
let pwr_multi0_finger_ff = pwr_multi0_cgd_ff / fingers
let pwr_fing0_cgd_ff = imag(i(vpwr_fing0_g)) / w * 1e15
let pwr_fing0_finger_ff = pwr_fing0_cgd_ff / fingers
let pwr_fing1_cgd_ff = imag(i(vpwr_fing1_g)) / w * 1e15
let pwr_fing1_finger_ff = pwr_fing1_cgd_ff / fingers
let pwr_device_shift_finger_ff = (pwr_fing0_cgd_ff - pwr_multi_cgd_ff) / fingers
let pwr_fringe_finger_ff = (pwr_fing0_cgd_ff - pwr_multi0_cgd_ff) / fingers
let pwr_pre_layout_finger_ff = (pwr_fing1_cgd_ff - pwr_fing0_cgd_ff) / fingers

* a side of 96 or 160 um holds tens of fF, so anything else is a failed run
let status = 0
if drv_multi_cgd_ff < 10 or drv_multi_cgd_ff > 200
  echo "device_cgd: drv_multi gives no plausible Cgd"
  let status = 1
end
if drv_multi0_cgd_ff < 10 or drv_multi0_cgd_ff > 200
  echo "device_cgd: drv_multi0 gives no plausible Cgd"
  let status = 1
end
if drv_fing0_cgd_ff < 10 or drv_fing0_cgd_ff > 200
  echo "device_cgd: drv_fing0 gives no plausible Cgd"
  let status = 1
end
if drv_fing1_cgd_ff < 10 or drv_fing1_cgd_ff > 200
  echo "device_cgd: drv_fing1 gives no plausible Cgd"
  let status = 1
end
if pwr_multi_cgd_ff < 10 or pwr_multi_cgd_ff > 200
  echo "device_cgd: pwr_multi gives no plausible Cgd"
  let status = 1
end
if pwr_multi0_cgd_ff < 10 or pwr_multi0_cgd_ff > 200
  echo "device_cgd: pwr_multi0 gives no plausible Cgd"
  let status = 1
end
if pwr_fing0_cgd_ff < 10 or pwr_fing0_cgd_ff > 200
  echo "device_cgd: pwr_fing0 gives no plausible Cgd"
  let status = 1
end
if pwr_fing1_cgd_ff < 10 or pwr_fing1_cgd_ff > 200
  echo "device_cgd: pwr_fing1 gives no plausible Cgd"
  let status = 1
end

echo "drv_multi_cgd_ff = $&drv_multi_cgd_ff"
echo "drv_multi_finger_ff = $&drv_multi_finger_ff"
echo "drv_multi0_cgd_ff = $&drv_multi0_cgd_ff"
echo "drv_multi0_finger_ff = $&drv_multi0_finger_ff"
echo "drv_fing0_cgd_ff = $&drv_fing0_cgd_ff"
echo "drv_fing0_finger_ff = $&drv_fing0_finger_ff"
echo "drv_fing1_cgd_ff = $&drv_fing1_cgd_ff"
echo "drv_fing1_finger_ff = $&drv_fing1_finger_ff"
echo "drv_device_shift_finger_ff = $&drv_device_shift_finger_ff"
echo "drv_fringe_finger_ff = $&drv_fringe_finger_ff"
echo "drv_pre_layout_finger_ff = $&drv_pre_layout_finger_ff"
echo "pwr_multi_cgd_ff = $&pwr_multi_cgd_ff"
echo "pwr_multi_finger_ff = $&pwr_multi_finger_ff"
echo "pwr_multi0_cgd_ff = $&pwr_multi0_cgd_ff"
echo "pwr_multi0_finger_ff = $&pwr_multi0_finger_ff"
echo "pwr_fing0_cgd_ff = $&pwr_fing0_cgd_ff"
echo "pwr_fing0_finger_ff = $&pwr_fing0_finger_ff"
echo "pwr_fing1_cgd_ff = $&pwr_fing1_cgd_ff"
echo "pwr_fing1_finger_ff = $&pwr_fing1_finger_ff"
echo "pwr_device_shift_finger_ff = $&pwr_device_shift_finger_ff"
echo "pwr_fringe_finger_ff = $&pwr_fringe_finger_ff"
echo "pwr_pre_layout_finger_ff = $&pwr_pre_layout_finger_ff"

if status > 0
  quit 1
end
.endc
.end
