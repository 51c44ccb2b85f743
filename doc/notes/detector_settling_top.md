# Detector rang after a step to the top of its range

## What failed

detector_step used to step the tone from off to 8 dBm only, with det_trim held at 0.6 V, which no trimmed part has. Once the bench trimmed each process as the tester does and also stepped from off to 14 dBm at rf (the top of the range over which the reading is judged, above the highest OP1dB of the corners), the half node at ff_cold (trim 0.361 V) overshot by about 30 % of the step and stayed outside 1 % of its final value until 11.08 ns after the tone started, against the specification's 10 ns. At ff_hot_low (ff_cold at 85 C and 1.08 V) the same step took 14.83 ns and the 8 dBm step 10.78 ns. tt, ss_hot and ss_cold gave 8.44, 8.64 and 7.92 ns for the 14 dBm step. All of these come from `signoff sim signoff/hyaxbandpa.toml detector_step --corner ...` on commit d9d2237 (schematic).

## Cause

The output stage M19 carries about 27 uA at the zero level and about ten times as much near full scale, because the divider and the feedback resistor load the inner node. The loop's crossover rises with M19's transconductance. The pole at n3 falls at the same time, because M19's gate-drain capacitance is multiplied by the stage's gain. Near full scale the two meet.

The detector bench missed this. It broke the loop at M19's gate, drove the gate through 1 F and fed it from n3 through 1 kH, so n3 lost the gate's load, and the bench read 59.4 degrees of phase margin at ff_cold. Middlebrook's double injection at the same gate keeps the load. It reads 36.4 degrees at ff_cold and 39.4 degrees at tt, with the replica's gate 30 mV low to put the inner node near the 14 dBm level. In a scratch emulation of the RF state, with the detector device split into twelve slices whose gates sit at the tone's instantaneous offsets, the loop gave the same 36 degrees, and the closed loop from the detector's gate peaked by 4.1 dB near 190 MHz.

## Attempts

Each attempt was run in a scratch copy of the step deck on a hand-edited detector netlist (schematic), with each process's own trim, for steps to 8 and 14 dBm at ff_cold, ff_hot_low, ss_bcs_hot_low, tt, ss_hot and fs_hot_low.

| Change | Worst settling (ns) | What happened |
|---|---|---|
| compensation alone, C10 9 to 11 um square, R17 20 to 32 squares | 11.5 at best (10 um, 24 squares) | A larger C10 stops the ringing at 14 dBm but leaves the 8 dBm step creeping in at ss_hot (up to 16.5 ns). A smaller one rings. |
| an ideal 50 or 150 uA sink at the inner node, so M19's current varies less | 10.8 at best | The loop gain rose at low levels and both steps rang. |
| a second Miller capacitor from inner to the mirror diode n2 | 19 to 27 | The loop became slow everywhere. |
| M19 12u/0.2u, C10 10 um, R17 20 squares | 12.6 | 66.6 degrees of least margin, but the 8 dBm step at ss_hot crept in. |
| M19 10u/0.15u, twice the second stage's current, C10 7 um, R17 36 squares | 7.5 | kept, see below |

M19's gate, not the mirror, sets the non-dominant pole. A longer M19 for the same W/L (16u/0.25u, 20u/0.3u) or longer mirror and second-stage devices (0.35 and 0.4 um) each cost 5 to 14 degrees.

The second stage's current also sets n1 against the mirror diode n2, so it moves the mirror's offset and with it the zero level's drift over temperature. The kept design was first tried with R16 halved (1.712 um) and read 1.58 dB off at ff_cold. The detector bench in a scratch run, with the rest of the design as kept, gave these largest reading errors in dB for R16:

| R16 (um) | tt | ss_hot | ff_cold | ss_bcs_hot_low | ff_wcs_cold_high |
|---|---|---|---|---|---|
| before the change (3.424, M18 6u) | 0.65 | 0.79 | 1.23 | 3.24 | 1.75 |
| 1.4 | 0.76 | 0.94 | 1.35 | 3.56 | 2.05 |
| 1.5 | 0.69 | 0.76 | 1.43 | 3.50 | 1.87 |
| 1.6 | 0.81 | 0.58 | 1.50 | 3.45 | 1.69 |
| 1.712 | 0.94 | 0.56 | 1.58 | 3.39 | 1.49 |

A longer R16 trades a larger error at -20 C against a smaller one at 85 C. 1.5 um keeps tt and ss_hot where they were and costs 0.2 dB at ff_cold. The two crossed cases are R30's in the design review and miss the specification's 2 dB with either design.

## Fix

M19 is 10u/0.15u in four fingers, a tenth of the old gate area at about the same W/L. M17 is 96u (24 fingers) and M18 12u with R16 at 1.5 um, so the second stage runs at 2.25 times its old current (158 uA at ff_cold), near the mirror's current density. C10 is 7 um square (75 fF) and R17 36 squares (9.4 kohm). The detector draws about 80 uA more.

On commit b63204d (schematic):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle_ns, off to 8 dBm (limit 10) | 4.49 | 6.57 | 4.15 | 3.07 |
| settle_top_ns, off to 14 dBm (limit 10) | 2.20 | 5.88 | 3.90 | 3.56 |
| loop_pm_min_deg, double injection (limit 45) | 60.4 | 63.1 | | 55.7 |
| error_db_max (dB, limit 2) | 0.69 | 0.76 | | 1.43 |
| det_zero_v (V) | 0.144 | 0.156 | | 0.132 |
| supply_ma | 0.524 | 0.556 | | 0.491 |

settle_ns and settle_top_ns come from `signoff sim signoff/hyaxbandpa.toml detector_step --corner ...`, the rest from the same with the detector bench. At the crossing rows' 85 C and 1.08 V, ff_cold gives 5.66 and 6.49 ns. At the twelve crossings (`signoff sim crossings/hyaxbandpa.toml detector_step --corner ... --samples 0`) the 8 dBm step settles in 3.65 to 6.36 ns (fs_hot_low the slowest) and the 14 dBm step in 3.10 to 6.49 ns (ff_hot_low). Eight mismatch samples at ff_cold, each with its own trim (`--samples 8`), settle from 14 dBm in 3.02 to 3.67 ns. detector_mismatch's 30 samples at tt read at most 0.027 dB off at -5 dBm, with a zero sigma of 49.3 mV and a lowest zero of 73 mV. The top bench at ff_cold keeps 39.1 mV of vth_hi headroom and passes the window.

In the scratch deck the step from off to 14.6 dBm, the output under the 0 dBm tester tone at ff_cold, settles within 7.4 ns at every corner and crossing, and no step from off to -5, 2, 8, 11 or 14 dBm takes longer than 7.5 ns.
