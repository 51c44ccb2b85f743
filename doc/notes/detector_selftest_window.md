# Self-test window from each part's own trim

## What failed

In the first release the top bench took its thresholds from the detector's trim at tt and used them at every corner, with vth_hi fixed at 0.345 V, the top of the comparator's input range. With the 2:1 divider the saturated output at tt (14.1 dBm) and ff_cold (15.4 dBm) already lay above that level, so r1_cmp_high read 0 at both corners (top bench, release 1 schematic). No tester would apply another process's trim to a part, and a fixed vth_hi near the top of the range can sit above the detector's own ceiling at 1.08 V, where a part with a railed detector would pass the window.

## Fix

The divider toward the comparator is now 4:1 (detector_output_scale.md), and the top bench (meas/top_bench.py) sets the window the way the tester does for each part:

1. It trims the detector alone at the corner's own process, 27 C and 1.2 V, with the trim search of meas/detector_bench.py: 0 dBm at rf, trim until the step over det_zero is V0 = 23.2 mV, det_zero read with no RF at that setting.
2. It places both thresholds on the comparator's scale with that trim: a power P maps to (det_zero + V0 10^((P - P0)/10)) / 4, where P0 is the tone power measured at the trim.
3. It runs the whole circuit at the corner's supply and temperature with the 0 dBm tone, as before, and reads cmp_out with each threshold selected.
4. It runs the whole circuit a second time with a -0.3 V source in series with the replica's gate resistor. That starves the replica, so the loop drives the detector to its ceiling exactly as a far too large RF level would. th_sel is high from the start, and the run ends at 46 ns.

| Threshold | Power | Reason |
|---|---|---|
| vth_lo | 8 dBm | the least output power of the specification |
| vth_hi | 15.3 dBm + 20 log10(vdd / 1.2 V) | above the saturated output at that supply, below the ceiling |

vth_hi follows the test supply because both the saturated swing and the ceiling (65 to 80 mV below vdd) do. At 1.08, 1.2 and 1.32 V it stands for 14.4, 15.3 and 16.1 dBm. The rule is the same for every process, and the process enters through each part's own det_zero and V0.

The headroom between vth_hi and the ceiling must cover the comparator's input offset and the 2.5 mV of overdrive at which its decision time is specified. A scratch Monte Carlo of the comparator alone (both inputs through 1 kohm, the input ramped by 0.5 mV a clock cycle around 0.25 V, 15 mismatch samples, schematic) put the trip point at -0.7 mV on average with a sigma of 3.3 mV at tt, and at +2.9 mV with a sigma of 1.9 mV at ss_cold. Four sigma above the mean is 12.6 mV at tt and 10.3 mV at ss_cold. With the 2.5 mV of overdrive that is 15.1 mV, and the row r9_vth_hi_headroom asks for at least 20 mV. The margin of vth_hi over the saturated output (vth_hi_margin_mv) is printed for the same reason but has no row, because r1_cmp_high already judges it through the comparator.

## Results

Top bench, `signoff sim signoff/hyaxbandpa.toml top --corner C`, schematic:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pout_dbm (dBm) | 13.98 | 12.18 | 13.07 | 15.12 |
| det_zero_v (V) | 0.133 | 0.145 | 0.145 | 0.121 |
| vth_lo_v (V) | 0.0705 | 0.0736 | 0.0736 | 0.0677 |
| sat_half_v (V) | 0.187 | 0.135 | 0.161 | 0.235 |
| vth_hi_v (V) | 0.234 | 0.199 | 0.199 | 0.273 |
| ceiling_half_v (V) | 0.282 | 0.251 | 0.254 | 0.312 |
| vth_hi_margin_mv (mV) | 46.5 | 63.7 | 38.1 | 37.9 |
| vth_hi_headroom_mv (mV) | 47.9 | 51.5 | 55.0 | 39.4 |
| cmp_lo_ok, cmp_hi_ok, railed_hi_ok | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| wall time (min) | 5.2 | 4.7 | 4.9 | 5.6 |

These runs include the self-test wire loads and the buffered comparator clock of design/hyaxbandpa.spice. About a third of each run is the railed case and under a minute is the trim. The wall times were taken with another simulation running beside each.

## Planted fault

tests/faults/detector_feedback_open.patch lifts the feedback resistor R7 off the inner node. The loop is then open and the inner node sits at about 1.17 V with or without RF, so the trim search at tt ends with the step 23.8 dB and 16.7 dB below V0 at the two ends of the trim range. The top bench then does what a tester does with a part it cannot trim: it leaves det_trim at the nearer end of its range (1.2 V), reads det_zero there (1.169 V) and places the window on that zero, with each threshold held inside the 0.02 to 0.35 V that the pins take. vth_lo lands at 0.330 V, above the railed output (0.292 V on the comparator's scale), so cmp_out is low with vth_lo selected and r1_cmp_low fails. r12_trim_in_range, r9_vth_hi_headroom (-58 mV) and r9_railed_detector fail with it (`signoff sim signoff/hyaxbandpa.toml top --corner tt` on a patched copy, schematic).

A part whose zero rails with it moves its own window up, so it is the low threshold that catches it, not vth_hi. The railed case above covers the other order, a part that was trimmed and railed later, which vth_hi catches.
