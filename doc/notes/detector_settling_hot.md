# Detector settling at the hot crossings

## What failed

detector_settle asks for the comparator's half node within 1 % of its final value at most 10 ns after an RF step from off to 8 dBm. It held at the locked corners, but the first pass of `make crossings` (doc/notes/crossings.md) missed it at four hot crossings: ff_hot_low 12.37 ns, fs_hot_low 12.07 ns, fs_hot_high 11.07 ns and ss_bcs_hot_low 10.16 ns (schematic). `signoff sim crossings/hyaxbandpa.toml detector_step --corner ff_hot_low --samples 0` gives the same 12.37 ns.

## Cause

At ff_hot_low the half node rises about 2 ns later than at tt and then overshoots by 2.3 % of its final value, which takes some 5 ns to decay. The zero level is half of the final value at 8 dBm (31 mV of 63 mV on half), so the 1 % band is only 2 % of the step, and an overshoot of a few percent of the step is enough to miss. The testbench measures what the specification asks, so it was left alone.

We took the loop gain the way the detector bench does (loop broken at the output stage's gate), with a -5 mV replica offset that puts the inner node at the 8 dBm level:

| Corner | Crossover (MHz) | Phase margin (deg) |
|---|---|---|
| tt | 68 | 74.5 |
| ss_hot | 45 | 77.5 |
| ff_hot_low | 50 | 71.6 |
| fs_hot_low | 44 | 74.4 |
| ss_bcs_hot_low | 56 | 72.4 |

At 85 C the detector pair runs at 115 uA instead of 152 uA, so every stage has less gm and the crossover drops. The margins still look comfortable, but a small step on the replica's gate around the 8 dBm point overshoots by 4.6 % of the step at ff_hot_low, against 0.8 % at tt. Taking the loop gain apart node by node at 50 MHz (ff_hot_low) puts 12 degrees of excess phase between the detector's source and the mirror diode, and only 5 degrees in the output stage. That pole is the PMOS mirror's diode node. M15 and M16 were 96 um by 0.5 um, so the node carries about 0.7 pF, and with the gm of 115 uA the pole sits near 300 MHz. Best-case MIM shrinks the Miller capacitor and moves the crossover toward that pole, which is why ss_bcs_hot_low missed while ss_hot held.

## Attempts

The first table comes from a scratch copy of the detector_step deck run on a hand-edited detector netlist (schematic). That deck reads about 0.1 ns above signoff at ff_hot_low (12.47 against 12.37 ns).

| Change (settle_ns) | ff_hot_low | fs_hot_low | ss_hot | tt |
|---|---|---|---|---|
| none | 12.47 | 12.06 | | 7.25 |
| 20 uA sink at the inner node (four bias-cell units) | 13.36 | 13.76 | 11.47 | 8.06 |
| Miller capacitor 8.5 um square (110 fF) | 16.21 | 16.52 | 11.16 | 11.42 |
| Miller capacitor 11 um square (183 fF) | 8.63 | 10.63 | 12.01 | 7.31 |
| nulling resistor 7.8 kohm | 11.26 | 8.81 | 10.71 | 5.24 |
| 0.2 pF across the feedback resistor R7 | 12.86 | 12.25 | 9.72 | 5.51 |
| mirror and second stage 0.35 um long | 8.43 | 10.41 | 11.40 | 7.31 |
| the same with 137 fF and 7.3 kohm | 6.73 | 8.11 | 9.23 | 5.69 |
| mirror and second stage 0.3 um, 123 fF, 7.3 kohm | 8.65 | 7.24 | 8.13 | 4.90 |

The sink was meant to raise the output stage's gm at the low end of the range. At a zero level of 0.12 V it sat in triode and loaded the inner node with about 10 kohm, so the loop gain did not move. Changing the compensation alone only trades the overshoot at the fast corners for a slow tail at ss_hot, because the mirror pole stays where it is. A shorter mirror moves the pole up, and the Miller capacitor can then come down again.

The 0.35 um version went through signoff (schematic): 5.32, 9.01, 6.09 and 3.96 ns at tt, ss_hot, ss_cold and ff_cold, 5.49 to 7.84 ns at the twelve crossings, 59.1 degrees of least phase margin at ff_cold and 0.036 dB in the 30-sample mismatch run. Worst-case passives at 85 C and 1.08 V left it near the limit, though: 9.53 ns with the fast process (signoff, the crossing_detector_settle_hot row at ff_wcs_cold_high in crossings/hyaxbandpa.toml), and 9.80 and 9.92 ns for ff and fs in the scratch deck. The passives move the nulling zero together with the Miller capacitor. Worst-case rppd and MIM put it low and leave a slow tail, while best-case ones put it high and let the fast corners overshoot. The 0.3 um mirror gives enough phase to cover both ends.

## Fix

M15, M16 and M17 are now 0.3 um long at the same widths. M17 keeps the mirror's current density, so n1 still sits at the diode's level. The Miller capacitor C10 went from 160 to 123 fF and the nulling resistor R17 from 6.5 to 7.3 kohm.

| Figure (schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle_ns, limit 10 | 4.62 | 7.93 | 5.59 | 3.95 |
| error_db_max (dB), limit 2 | 0.65 | 0.79 | | 1.23 |
| loop_pm_min_deg, limit 45 | 63.0 | 62.2 | | 59.4 |
| top_half_v (V), limit 0.34 | 0.315 | 0.316 | | 0.314 |
| startup_error_mv, limit 1 | 0.098 | 0.109 | | 0.091 |
| det_zero_v (V) | 0.131 | 0.144 | | 0.120 |
| supply_ma | 0.441 | 0.465 | | 0.418 |

settle_ns comes from `signoff sim signoff/hyaxbandpa.toml detector_step --corner C` and the rest from `signoff sim signoff/hyaxbandpa.toml detector --corner C`. The square-law deviations stay within 0.11 dB and every sweep is monotonic.

`signoff sim crossings/hyaxbandpa.toml detector_step --corner NAME --samples 0` gives these settling times at the crossings:

| Crossing | settle_ns | Crossing | settle_ns |
|---|---|---|---|
| ss_cold_high | 5.32 | sf_hot_high | 6.21 |
| ff_hot_low | 8.87 | fs_cold_low | 3.20 |
| ff_wcs_cold_high | 6.03 | fs_hot_low | 7.05 |
| ss_bcs_hot_low | 5.42 | fs_cold_high | 5.10 |
| sf_cold_low | 5.00 | fs_hot_high | 6.73 |
| sf_hot_low | 6.45 | | |
| sf_cold_high | 4.98 | | |

In the same run, the crossing row's 85 C and 1.08 V gave 8.44 ns at ff_wcs_cold_high and 7.93 ns at ss_cold_high, so worst-case passives on a hot part at the low supply no longer come close. The slowest case is now ff_hot_low, which still overshoots by about 1 %.

The 30-sample detector_mismatch run at tt (`signoff sim signoff/hyaxbandpa.toml detector_mismatch --corner tt`) keeps every sample within 0.038 dB at -5 dBm, with a zero sigma of 49 mV and a lowest zero of 61 mV. The whole circuit at tt (`signoff sim signoff/hyaxbandpa.toml top --corner tt --schematic`) gives 13.72 dBm, cmp_out right with both thresholds and with the railed detector, the trim in range and 49.2 mV of vth_hi headroom.

The row crossing_detector_settle_hot keeps the ff_hot_low case in CI. It runs detector_step at ff_cold with 85 C and 1.08 V, which is ff_hot_low because ff_cold carries the best-case passives.

A step to 14 dBm at each process's own trim later rang at ff_cold, and the loop was changed again (detector_settling_top.md). The sizes and figures above are those of this fix, not of the design today.
