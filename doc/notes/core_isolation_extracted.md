# Isolation of the drawn cores after extraction

Each drawn core has one row of its own, isolation_10g: the differential S12 of the pair alone at 10 GHz, at most -30 dB at every corner on the extracted netlist (benches/isolation_CELL.sp). The specification judges its binding rows after extraction, and signoff simulates Magic's extraction of the drawn cores, so Cn is centred on that extraction. It is 46 fF in the driver (cap_cmim side 5.48 um) and 76 fF in the power pair (7.06 um). With those values both configurations end SIGNOFF PASS (`signoff run signoff/driver_core.toml` and `signoff run signoff/power_core.toml`, with DRC, LVS, extraction and the missing-via fault):

| Core | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| driver_core | -60.9 | -37.6 | -38.7 | -37.9 |
| power_core | -58.1 | -34.8 | -35.9 | -34.8 |

Figures in dB, extracted. The slow corners carry the worst-case MIM (about 10 % more Cn) and ff_cold the best-case one (about 10 % less), so the figure falls off the tt minimum by about the same amount on both sides.

## How Cn was found

The first layout carried the Cn of the multi-finger schematic (36 fF and 59 fF), and on its extraction the row was missed: -31.4 dB for the driver and -28.0 dB for the power pair at tt, -28.6 dB and -25.4 dB at ff_cold. We then stepped Cn in a scratch copy of the project. For each step the layout was redrawn with `make -B build/gds/CELL.gds CN_SIDE=...`, the schematic got the same cap_cmim side so that the extraction still matched it, and `signoff sim signoff/CELL.toml isolation --corner tt` ran on Magic's extraction. Sides are rounded to 10 nm, so the first rows are 36.1 fF and 59.0 fF.

| driver Cn (fF) | side (um) | S12 (dB) | | power Cn (fF) | side (um) | S12 (dB) |
|---|---|---|---|---|---|---|
| 36 | 4.85 | -31.2 | | 59 | 6.22 | -28.0 |
| 38 | 4.98 | -33.3 | | 63 | 6.43 | -30.4 |
| 40 | 5.11 | -35.8 | | 67 | 6.63 | -33.5 |
| 42 | 5.24 | -39.4 | | 71 | 6.83 | -38.7 |
| 44 | 5.36 | -45.2 | | 73 | 6.92 | -42.7 |
| 45.3 | 5.44 | -53.6 | | 75.0 | 7.02 | -51.7 |
| 45.9 | 5.48 | -60.9 | | 75.9 | 7.06 | -58.1 |
| 46.6 | 5.52 | -54.2 | | 76.8 | 7.10 | -53.8 |
| 48 | 5.60 | -45.3 | | 79 | 7.20 | -43.4 |

The three rows around each minimum were repeated with the layout script as it stands, after the fix of the bottom plate at large sides (core_layout.md). The same runs also gave the residual feedback capacitance of the neutralization bench's method (below): +0.03 fF at 5.48 um and +0.14 fF at 7.06 um, so both sides sit within 0.3 % of the extracted optimum.

## Cause: one device per finger

The extracted optimum, 47.0 fF in the driver and 77.4 fF in the power pair, lies 30 % and 31 % above the optimum on the kit's multi-finger card (36.2 fF and 58.9 fF), which the schematics used when this was found. That is far more than the wiring adds. Magic writes every finger of the pair as a device of its own (w = 2u, ng = 1, pre_layout = 0). The kit's model card gives the outer fringe capacitance as cfrw = 2e-16 / ng (sg13g2_moslv_parm.lib), so a 48-finger device carries the fringe of one finger, while 48 single fingers carry it 48 times. benches/device_cgd.sp (`make device-cgd`, commit 686ada2) reads the gate-drain capacitance of one side at the quiescent bias of tt (drain at 1.2 V, gate at its tap, 10 GHz):

| Netlist of one side | Driver, 48 fingers (fF) | Power pair, 80 fingers (fF) |
|---|---|---|
| one device, ng = 48 or 80, pre_layout = 1 (multi-finger card) | 36.2 | 58.9 |
| one device a finger, pre_layout = 0 (as extracted) | 44.0 | 72.5 |
| one device a finger, pre_layout = 1 | 54.9 | 90.4 |

Splitting the device adds 0.39 fF of fringe a finger, and pre_layout = 0, which Magic writes, takes 0.23 fF of it back through a shorter overlap. The devices therefore differ by 0.16 fF a finger, 7.7 fF a driver side and 13.5 fF a power side. The extraction adds 3.0 fF (4.9 fF in the power pair) of wiring from each drain to its own gate, and about 1.0 fF (1.35 fF) to Cn, as the neutralization bench on the extracted cores reads them. Of the 9.7 fF (17.0 fF) by which the drawn Cn exceeds the multi-finger card's optimum, the devices account for about four fifths and the wiring for about a fifth. doc/notes/device_description.md gives the equations and the card's lines.

To separate the two, the extraction with the first layout's Cn was simulated once more with each side's fingers joined back into one multi-finger device and every extracted capacitor kept (scratch netlist edit, same decks):

| Core | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| driver_core | -43.9 | -45.6 | -50.2 | -35.9 |
| power_core | -41.7 | -42.5 | -47.4 | -33.0 |

Stepping Cn on that netlist put the optimum of the wiring alone at 38 fF for the driver and near 62.5 fF for the power pair, about 5.5 % above the multi-finger card's optima. Magic's netlist holds 3.0 fF from each drain to its own gate (4.9 fF in the power pair) against 0.9 fF (1.4 fF) from each drain to the other gate.

## Risk that remains

Which of the two descriptions is nearer the silicon is not settled here, and device_description.md bounds it. On the kit's multi-finger card (one device of ng = 48 or 80 a side) the same Cn over-neutralizes both pairs by 29.7 % (driver) and 31.1 % (power pair) at tt. The neutralization bench reports it every run as drv_cn_over_multifinger_pct and pwr_cn_over_multifinger_pct, which compare Cn with the optimum of the bench's pair copies on that card (`signoff sim signoff/hyaxbandpa.toml neutralization --corner tt`, extracted cores, commit 686ada2). With the bare Cn of the schematic instead of the extracted Cn and its wiring the same figures read 26.8 % and 28.8 % (`--schematic`). The whole amplifier on the multi-finger schematic of commit fdc7af0 with these Cn gives:

| Run (multi-finger schematic, no mismatch) | S21 at 10 GHz (dB) | K least | mu least |
|---|---|---|---|
| tt, 1.2 V | 15.9 | -1.33 at 13.9 GHz | 0.54 at 14.1 GHz |
| tt, 1.32 V | 16.4 | -1.58 at 14.2 GHz | 0.37 at 14.3 GHz |
| ss_hot, 1.32 V | 13.9 | -1.72 at 14.7 GHz | -0.08 at 14.4 GHz |
| ss_cold, 1.32 V | 16.0 | -1.84 at 14.6 GHz | -0.12 at 14.3 GHz |

The runs are `signoff sim signoff/hyaxbandpa.toml sparam --corner C --schematic --samples 0`, with `--at vdd=1.32` at the slow corners. So if the silicon follows the multi-finger card, the amplifier is not unconditionally stable near 14 GHz even at tt. The extracted netlist, which the rows judge, is unconditionally stable at every corner (next section). The schematics now describe the fingers as drawn (device_description.md). On them the amplifier is stable at tt (K = 42.7, mu = 1.015) and at ff_cold (K = 25.6), but not at ss_cold and 1.32 V (K = -0.35 near 12.9 GHz, mu = 0.83), because without the extracted wiring Cn stands 17 % above its optimum there (sparam and neutralization benches with `--schematic`, commit 686ada2).

## The amplifier with both cores extracted

signoff/hyaxbandpa.toml names the GDS of both cores, so every bench that uses them simulates Magic's extraction ("extracted by Magic" in each run's cells.spice), and the cores' estimated wire loads are gone from design/hyaxbandpa.spice. The other three leaf cells stay schematics. Figures from `signoff sim signoff/hyaxbandpa.toml BENCH --corner C`:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 10 GHz (dB) | at least 12 | 19.57 | 16.73 | 18.58 | 21.22 |
| S21, worst of 30 mismatch samples (dB) | at least 11 | 19.18 | 16.34 | 18.08 | 20.86 |
| K, least from 1 to 30 GHz | above 1 | 3509 | 17.6 | 17.3 | 13.0 |
| mu, least from 1 to 30 GHz | above 1 | 1.015 | 1.012 | 1.012 | 1.018 |
| K at 1.32 V | above 1 | 1067 | 7.96 | 7.03 | |
| mu at 1.32 V | above 1 | 1.015 | 1.012 | 1.012 | |
| S11 from 9.5 to 10.5 GHz (dB), stretch | below -10 | -5.31 | -3.75 | -3.59 | -7.50 |
| OP1dB (dBm) | at least 8, at most 14 | 13.04 | 11.86 | 12.37 | 13.79 |
| PAE at OP1dB (%) | at least 10 | 32.9 | 31.6 | 34.0 | 32.7 |
| Peak PAE (%), stretch | at least 18 | 33.5 | 32.2 | 34.3 | 33.3 |
| Driver compression at OP1dB (dB) | at most 0.5 | 0.30 | 0.57 | 0.34 | 0.09 |
| vdd ripple at 20 GHz (mV) | at most 30 | 13.6 | 13.1 | 12.7 | 14.0 |
| Drain DC drop at OP1dB (mV) | at most 30 | 19.7 | 17.1 | 18.3 | 21.5 |
| Power stage peak Vds, whole sweep (V), reported | | 2.48 | 2.15 | 2.24 | 2.76 |

The quiescent bench at tt gives 22.2 mW from the supply (at most 25), 8.76 mA in the driver pair and 7.07 mA in the power pair, gate taps at 0.662 V and 0.578 V, and no DC on rf_out. The neutralization rows read 0.07 % (driver) and 0.19 % (power pair) at tt.

Every row of the specification holds. The driver's compression at ss_hot (0.57 dB) misses its own row, while the multi-finger schematic with the same Cn read 0.004 dB there (`signoff sim signoff/hyaxbandpa.toml power --corner ss_hot --schematic`, before the fingers were split), so the miss comes with the extracted cores. The interstage was tuned high so that the power pair's gate capacitance, which grows with drive, pulls it toward 10 GHz, and the extracted pair starts out with more of it. The input match is worse than on the schematic, and the S21 peak moves from about 11 GHz on the schematic to 9.6 GHz. The split fingers are not the cause, because the schematic with one device a finger still reads -10.45 dB and peaks near 11.1 GHz at tt (`signoff sim signoff/hyaxbandpa.toml sparam --corner tt --schematic`, commit 686ada2). That leaves the extracted wiring (279 fF in driver_core alone, the pex figure of `signoff run signoff/driver_core.toml`) detuning the balun and the interstage.

## Neutralization bench

The rows neutralization_driver and neutralization_power judge the cores that signoff simulates, which are the extracted ones once the layout keys are set. For each core, the bench drives the drains in differential mode with the gates held at AC ground, and reads the residual feedback capacitance of one side, C_res = Cgd - Cn = -Im(Y13 - Y14) / omega at 10 GHz. A second instance of the core, driven in common mode, gives Cgd + Cn, so Cn itself (with its wiring) is measured too. The optimum is Cn + C_res and the error is |C_res| / (Cn + C_res), with no sweep. The pair copies on the kit's multi-finger card keep the S12 sweep and report their optimum as drv_cn_opt_multifinger_ff and pwr_cn_opt_multifinger_ff.

The Y parameters come from an AC analysis rather than from the sp analysis, because ngspice's sp run time grows steeply past eight ports (one sp point: 0.5 s with 8 ports, 1.8 s with 9, 19 s with 10, over 5 min with 12).

Known answers, from `signoff sim signoff/hyaxbandpa.toml neutralization --corner tt --schematic` in a scratch copy, while the schematics still held the multi-finger devices of the copies:

| Case | Cn measured (fF) | C_res (fF) | Optimum by residual (fF) | Optimum by the copies' sweep (fF) |
|---|---|---|---|---|
| driver, Cn 5.48 um | 45.92 | -9.71 | 36.217 | 36.217 |
| power, Cn 7.06 um | 75.90 | -16.95 | 58.941 | 58.942 |
| driver, Cn uncrossed (fault patch) | 0.00 | +82.14 | | 36.217 |
| power, Cn 6.0 um (too small) | 54.96 | +3.98 | 58.941 | 58.942 |

The measured Cn matches the cap_cmim formula (45.92 fF for 5.48 um), the residual optimum agrees with the sweep to 0.01 %, and an uncrossed or too small Cn gives a positive C_res. An uncrossed Cn reads as a 100 % error.
