# Device description of the pairs

Each side of a pair is drawn as 2 um fingers at l = 0.13 um, 48 in the driver and 80 in the power pair. The specification judges its rows on the drawn cores as Magic extracts them, and that extraction writes every finger as a device of its own (w = 2u, ng = 1, pre_layout = 0) with the wiring capacitance beside it. The kit's model card can also describe a side as one multi-finger device (w = 96u, ng = 48), and the two descriptions differ in gate-drain capacitance by 20 to 30 %, far more than the 5 % to which the neutralization rows hold Cn. This note sets out where they differ, which one the design is judged on, and why the schematics now describe the fingers as drawn.

## How PSP scales a multi-finger device

The kit's NMOS is PSP 103.6 (libs.tech/verilog-a/psp103/PSP103_module.include). For a device with NF fingers, PSP computes one finger at the width W_i = W / NF and multiplies every current and charge by MULT_i = MULT · NF. Within the finger, the outer fringe capacitance and the gate overlap capacitance are

- CFR_p = CFRW · Wcv / WEN, with Wcv = W_i + ΔW_OD + DWQ and WEN = 1 um,
- CGOV_p = ε0 · EPSROXO · WEcv · LOV / TOXOVO, with WEcv = W_i + ΔW_OD - 2 WOT + DWQ.

The card sets SWJUNASYM = 0, so the drain side takes the same values (CFRD_i = CFR_i, CGOVD_i = CGOV_i). The drain charges are Qfgd = CFRD_i · V'gd and Qgd_ov = CGOVD_i · Vovd, and both enter the device multiplied by MULT_i. The fringe of a whole device is therefore MULT · NF · CFRW · Wcv / WEN, which grows with the number of gate edges, as it does in the layout, where every finger has its own gate edge along its own drain strip. The intrinsic channel charge uses the length LEcv = L - 2 LAP + DLQ.

## The kit's card

The subcircuit sg13_lv_nmos (sg13g2_moslv_mod.lib) passes ng and m straight to PSP as `nf='ng' mult='m'`, and its default is `pre_layout=1`. Three lines of the model (sg13g2_moslv_parm.lib) matter here:

```
cfrw = '2e-16 / ng'
lov  = '2.9423e-08 -((1-pre_layout)*9e-09 )'
dlq  = '-1.3721e-08 -((1-pre_layout)*2e-08 )'
```

Because CFRW is divided by ng and PSP multiplies by NF = ng again, a multi-finger device carries the fringe of one finger (0.2 fF/um times 1.99 um, about 0.4 fF) however many fingers it has. A device of ng = 1 gets the full 0.2 fF/um on its finger. The division is the kit's own choice on top of PSP's scaling, and the kit gives no reason for it.

pre_layout = 1 is the card's default and the value for a circuit that has not been laid out. pre_layout = 0 is what Magic writes on every device it extracts. It shortens the overlap LOV by 9 nm (from 29.4 to 20.4 nm, so about a third less overlap capacitance) and the charge length by 20 nm through DLQ. We read the extra overlap of pre_layout = 1 as the kit's allowance, before layout, for the capacitance between the gate and the contacts and Metal1 of source and drain, which an extraction then adds as wiring.

## Gate-drain capacitance of one side

benches/device_cgd.sp (`make device-cgd`, outside CI) holds each side at the quiescent bias of tt (drain at 1.2 V, gate at its tap, 0.662 V in the driver and 0.578 V in the power pair) and reads Cgd at 10 GHz from the gate current with the drain driven. The run on commit 686ada2 gave:

| Description of one side | Driver side (fF) | a finger (fF) | Power side (fF) | a finger (fF) |
|---|---|---|---|---|
| one device, ng = 48 or 80, pre_layout = 1 (multi-finger card) | 36.22 | 0.755 | 58.94 | 0.737 |
| one device, ng = 48 or 80, pre_layout = 0 | 25.25 | 0.526 | 41.03 | 0.513 |
| one device a finger, pre_layout = 0 (as Magic writes them) | 43.96 | 0.916 | 72.47 | 0.906 |
| one device a finger, pre_layout = 1 | 54.92 | 1.144 | 90.38 | 1.130 |

Going from one device to one device a finger at the same pre_layout adds 0.390 fF a finger in the driver and 0.393 fF in the power pair. That is exactly the fringe that the division by ng takes away, (NF - 1) / NF · CFRW · Wcv = 47/48 · 0.2 fF/um · 1.99 um = 0.390 fF, so nothing else in the card depends on the split. pre_layout = 1 adds 0.228 fF a finger (0.224 fF in the power pair) in both descriptions. For scale, 9 nm of overlap under 2.24 nm of oxide is 0.28 fF on a 2 um finger. PSP's overlap charge falls as the drain rises above the gate, and a scratch run of the same deck with the drain at the gate's voltage read 0.25 fF a finger. So from the multi-finger card to Magic's devices the fringe adds 0.39 fF a finger and pre_layout = 0 takes 0.23 fF of it back, which leaves 0.16 fF a finger (7.7 fF a driver side, 13.5 fF a power side).

The extraction adds its wiring. The neutralization bench on the extracted cores at tt (`signoff sim signoff/hyaxbandpa.toml neutralization --corner tt`, commit 686ada2) reads the optimum of a side, which is its Cgd with wiring, as 46.99 fF in the driver and 77.39 fF in the power pair. The devices account for 43.96 fF and 72.47 fF of that, so the wiring from a drain to its own gate is 3.0 fF and 4.9 fF. The same run reads Cn with its wiring as 46.96 fF and 77.25 fF, against 45.92 fF and 75.90 fF for the bare cap_cmim, so about 1.0 fF and 1.35 fF of wiring add to Cn.

## Which description the design is judged on

The design is judged on the extraction, with one device a finger, pre_layout = 0 and Magic's wiring. The rows of the specification hold on the extracted netlists, and signoff simulates Magic's extraction of both cores unless it is told `--schematic`. The extraction's devices also follow PSP's own scaling with the card's nominal fringe of 0.2 fF/um on every gate edge, while the multi-finger card departs from that scaling only through the division of CFRW by ng. Cn is centred on the extraction (0.07 % and 0.19 % from the optimum at tt).

What remains open is whether the silicon follows the extraction, and two things bound it. If the division by ng reflects how the kit fitted its multi-finger devices, the extraction counts 0.39 fF a finger too much and the pairs are over-neutralized by about 30 % (the multi-finger card, below). If Magic misses part of the gate-to-contact capacitance that pre_layout = 1 allows for, the extraction counts too little. Magic's netlist holds 3.0 fF from a driver drain to its own gate, which is 0.06 fF a finger against the 0.23 fF a finger of the allowance, so in that case the pairs are under-neutralized by up to about 19 % (54.9 fF of devices and 3.0 fF of wiring against 47.0 fF of Cn). A test structure with both pairs' fingers settles it.

## The schematic view

The schematics describe each side as drawn. M1 and M2 are vector instances (M1[47:0] and M2[47:0] in driver_core, M1[79:0] and M2[79:0] in power_core), so the netlist holds one device a finger and each finger draws its own mismatch. Each finger carries w = 2u, ng = 1, the drawn shared diffusion (ad = as = 0.38p, pd = ps = 2.38u, two fingers to a strip) and pre_layout = 0, which is what Magic writes for the same finger. We chose pre_layout = 0 because the schematic should hold the extraction's devices line for line, and the extraction replaces the kit's allowance with wiring of its own. With pre_layout = 1 the schematic would carry 54.9 fF a driver side where the extraction carries 47.0 fF, and the pairs would read 16 % under-neutralized. netgen merges the parallel fingers, and both configurations end SIGNOFF PASS (`signoff run signoff/driver_core.toml`, 109 devices and 9 ports match, `signoff run signoff/power_core.toml`, 173 devices and 9 ports).

The schematic has no wiring, so it still differs from the extraction by the 2.0 fF (driver) and 3.6 fF (power pair) by which the wiring to a drain's own gate exceeds the wiring on Cn. The runs on commit 686ada2, without mismatch, gave:

| Run | Schematic | Extracted |
|---|---|---|
| Cn error at tt, driver and power (%) | 4.47 and 4.73 | 0.07 and 0.19 |
| Cn error at ss_cold, 1.32 V, driver and power (%) | 16.8 and 17.1 | 11.4 and 11.3 |
| Cn over the multi-finger card's optimum at tt, driver and power (%) | 26.8 and 28.8 | 29.7 and 31.1 |
| S21 at 10 GHz at tt (dB) | 18.05 | 19.57 |
| K and mu, least from 1 to 30 GHz, tt | 42.7 and 1.015 | 3509 and 1.015 |
| K and mu, tt, 1.32 V | 21.6 and 1.015 | 1067 and 1.015 |
| K and mu, ss_cold, 1.32 V | -0.35 at 12.9 GHz and 0.833 at 13.0 GHz | 7.03 and 1.012 |
| K and mu, ff_cold | 25.6 and 1.019 | 13.0 and 1.018 |

The Cn errors come from the neutralization bench (`signoff sim signoff/hyaxbandpa.toml neutralization`), and the last row of them is the bench's drv_cn_over_multifinger_pct and pwr_cn_over_multifinger_pct, which compare Cn with the optimum of the bench's own pair copies on the multi-finger card. K and mu come from `signoff sim signoff/hyaxbandpa.toml sparam`, with `--schematic` for the schematic. The schematic was unstable at tt on the multi-finger card (K = -1.33 near 13.9 GHz, core_isolation_extracted.md) and is now stable there. At ss_cold and 1.32 V, where the worst-case MIM adds about 10 % to Cn, it is still not. In a scratch copy the schematic's netlists got the extracted wiring as four capacitors a core (3.0 fF from each drain to its own gate and 0.9 fF to the other, 4.9 fF and 1.4 fF in the power pair). The neutralization bench then read -5.16 fF and -8.65 fF of residual at ss_cold and 1.32 V, against -5.26 fF and -8.58 fF on the extraction, and the sparam bench gave K = 2.23 and mu = 1.013 there. The wiring between drains and gates therefore accounts for the instability of the schematic there, and the rest of the extraction gives the extracted view its larger margin (K = 7.03). The wiring cannot go into the core schematics, because lvs refuses ideal capacitors.

With the power gate damping of neutralization_margin.md (350 ohm a side) and the passives re-centred on the extraction (passive_centring.md), the schematic view is stable at every locked corner and at 1.32 V. `signoff sim signoff/hyaxbandpa.toml sparam --schematic` gives the least K as 6.07 at ss_cold, 7.25 at ss_hot, 106 at tt and 65.0 at ff_cold, and 1.42 at ss_cold and 2.34 at ss_hot at 1.32 V, with mu at least 1.013. Its S21 at 10 GHz is 10.6 dB at ss_hot, below the specification's 12 dB, because the passives are now centred on the extraction's larger capacitances and the schematic resonates higher. The schematic also fails the over case of the sparam_margin testbench at ss_cold (K -0.82), since it already sits about 17 % over its own optimum there. Both figures belong to a view that lacks the wiring, and the rows are judged on the extraction.
