# Detector output scale does not fit the comparator window

## What failed

The self-test compares `half` against two thresholds inside the comparator's 0.02 to 0.35 V input range, with vth_lo near 8 dBm and vth_hi near 17 dBm at rf. For that, det_out must rise monotonically and stay below about 0.68 V (half below 0.34 V) up to 17.5 dBm at every corner, with room for a zero level 2 sigma above nominal.

The detector in the tree (attempt 1) is trimmed to V0 = 23.2 mV at 0 dBm and sits on a zero of about 0.13 V. At 17.5 dBm its square law asks for 1.43 V, so the output stage runs out of headroom first. The detector bench now sweeps to 17.5 dBm and prints the largest `half` level as top_half_v.

| Figure (detector bench, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| det_zero_v (V) | 0.133 | 0.145 | 0.121 |
| v0_v (mV) | 23.3 | 23.2 | 23.2 |
| trim_v (V) | 0.477 | 0.547 | 0.372 |
| top_half_v (V), limit 0.34 | 0.629 | 0.631 | 0.627 |
| monotonic_ok | 1 | 1 | 1 |

At 17.5 dBm det_out sits 60 to 80 mV below vdd at every supply (1.13 V at tt, 27 C, 1.2 V, which is 1.2 dB below the square law), so the reading is still monotonic but clipped by the output stage. The 30-sample detector_mismatch run at tt gives a zero sigma of 51.5 mV.

## Attempt 2: a smaller scale

The scale was cut by lowering the feedback resistor from the output to the detector source from 6.45 kohm to 2.3 kohm. This divides V0 and the output-referred offset of the pair by the same factor of about 2.7, so the zero level could drop to 62 mV with the same margin in sigma. The other changes were:

- the replica's resistors recomputed for the lower zero, and the zero reference diode widened to 14 um to flatten the zero over temperature;
- a 40 uA sink (eight units off the bias cell) at the output, which lowers the floor where the loop clips from 28 mV to 17 mV;
- a 400 ohm source resistor on the output stage, a 120 fF Miller capacitor and a 10 kohm nulling resistor, because the larger feedback factor left 35 degrees of phase margin at high level;
- V0 = 8.5 mV rather than 10 to 11 mV, because the detector expands by 0.5 dB above the square law at 17.5 dBm.

| Figure, attempt 2 | tt | ss_hot |
|---|---|---|
| error_db_max (dB), limit 2 | 1.51 | 4.33 |
| det_zero_v (mV) | 61.9 | 67.1 |
| trim_v (V) | 0.598 | 0.661 |
| top_half_v (V) | 0.313 | 0.309 |
| monotonic_ok | 1 | 1 |
| loop_pm_min_deg | 50.9 | 48.0 |
| supply_ma | 0.489 | 0.508 |

These come from the detector bench in a development configuration (schematic, attempt 2 netlist). The step deck (detector_step.sp) on the same schematic at ss_hot settled in 8.9 ns. The 30-sample mismatch run at tt had a zero sigma of 19.6 mV, a lowest zero of 28.4 mV and every sample within 0.05 dB at -5 dBm.

Attempt 2 fails at ss_hot. Operating-point sweeps of the zero give -1.74 mV at ss, -20 C, 1.08 V, against a -5 dBm step of only 2.7 mV, so the reading there is 4.3 dB low. The zero follows the supply dependence of the bias cell's current, which is several times stronger at ss and -20 C than at tt. The resistive supply tap cancels it at one process only. The best tap and reference diode in a grid over ss, tt and ff still left the zero moving from -1.28 to +1.20 mV. A zero nearer 40 mV would halve that drift, but the lowest mismatch sample would then fall onto the 17 mV floor.

## Fix: a 4:1 divider toward the comparator

The detector itself stays as it was in attempt 1 (including the 6.5 kohm nulling resistor of detector_loop_ringing.md), and the divider between the inner node and det_half goes from 2:1 to 4:1. It is now four equal rppd units of 2.5 kohm, three above det_half and one below, so the ratio rests on matched units and the inner node still sees 10 kohm. The filter capacitor on det_half grew from 50 to 67 fF, which keeps its pole at 0.125 ns behind the divider's lower source resistance (1.9 kohm instead of 2.5 kohm).

The ratio is set by the inner node's ceiling, which sits 70 to 80 mV below vdd. At 1.32 V that is about 1.25 V, or 0.31 V on the comparator's side, which leaves room under 0.35 V. The low threshold at 8 dBm is about 0.28 V on the inner node, or 0.07 V after the divider, well above 0.02 V. A larger ratio would only shrink the comparator's overdrive for the same power step.

| Figure (schematic, 4:1 divider) | tt | ss_hot | ff_cold |
|---|---|---|---|
| error_db_max (dB), limit 2 | 0.79 | 0.70 | 1.42 |
| top_half_v (V), limit 0.34 | 0.314 | 0.315 | 0.314 |
| monotonic_ok | 1 | 1 | 1 |
| loop_pm_min_deg, limit 45 | 57.6 | 60.6 | 51.9 |
| startup_error_mv, limit 1 | 0.070 | 0.077 | 0.063 |
| det_zero_v (V) | 0.133 | 0.145 | 0.121 |
| trim_v (V) | 0.476 | 0.547 | 0.372 |

These come from `signoff sim signoff/hyaxbandpa.toml detector --corner C`. The detector_step bench (`signoff sim signoff/hyaxbandpa.toml detector_step --corner C`) settles in 7.37 ns at tt, 8.71 ns at ss_hot, 7.02 ns at ss_cold and 6.15 ns at ff_cold. The 30-sample detector_mismatch run at tt keeps every sample within 0.11 dB at -5 dBm, with a zero sigma of 51.5 mV.

How the self-test window is placed on this scale is described in detector_selftest_window.md.
