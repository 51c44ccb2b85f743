# Stability with the neutralization off its drawn value

## What failed

Cn sits at the S12 minimum of the extracted pairs, and the extraction is the description the design is judged on (device_description.md). The device descriptions of the same fingers disagree by more than the window in which the amplifier stayed stable, so the design needs margin against Cn being wrong. We hold the extracted amplifier to K and mu above 1 from 1 to 30 GHz with both pairs' neutralization 10 % over and 15 % under its drawn value, at every corner and at 1.32 V at the slow corners (rows r13_* in signoff/hyaxbandpa.toml).

The `sparam_margin` testbench emulates the error around the extracted cores. It adds a capacitor from the drain of each side to the gate of the other, crossed like Cn itself, of +0.10 times each pair's Cn for the over case and -0.15 times Cn for the under case, and runs the S-parameters once for each. Cn at the corner is computed from the drawn side and the kit's cap_cmim area and edge terms, so it follows the MIM corner. Uncrossed capacitors understate the under case. ngspice takes the negative capacitor in .sp.

As landed in the third release (790 ohm from each power gate to its tap), the testbench gave, on the extracted cores:

| Case | Corner | K | mu | at (GHz) |
|---|---|---|---|---|
| over | ss_cold, 1.32 V | 0.096 | 0.918 | 10.5 |
| over | ss_hot, 1.32 V | 0.570 | 0.965 | 10.5 |
| under | ff_cold | 0.446 | 0.978 | 8.5 |
| over | ss_cold | 1.53 | 1.012 | 10.3 |
| over | tt | 13.6 | 1.015 | 10.0 |

These agree with a redraw of both cores with Cn stepped (K 0.089 over at ss_cold and 1.32 V, 0.445 under at ff_cold), so the emulation stands for the redraw.

## Cause

Every failure is the power pair's loop. Over-neutralized, it oscillates near 10.5 GHz, and under-neutralized near 8.5 GHz, so the two edges lie either side of the carrier and no tuned loss can damp one without the other. Only broadband loss at the power gates holds both, and it costs gain one for one (interstage_gate_damping.md has the same trade on the release 1 schematic).

## Fix

The rppd from each power gate to its tap in transformer_inter is now about 350 ohm (2 um wide, 2.43 um long) instead of 790 ohm. An ideal 5 ohm in series with each gate gives about the same margin for the same gain (R13 in design_review.rst), but it would sit in the RF path at the gate of the drawn core, while the shunt form only resizes a resistor that the lumped interstage already has.

The size was chosen together with the re-centred passives (passive_centring.md), because the loss trades three rows against each other. Each line is `signoff sim` on the extracted cores without mismatch, with the passives re-centred. The least K is over the four locked corners and the two slow corners at 1.32 V, the crossing is ss_bcs_hot_low of crossings/hyaxbandpa.toml, and the driver's compression is the power bench at ss_hot.

| Damping a side | Least K, either case | S21 at ss_hot (dB) | S21 at ss_bcs_hot_low (dB) | Driver compression at ss_hot (dB) |
|---|---|---|---|---|
| 306 ohm | 2.77 | 13.26 | 11.94 | 0.416 |
| 350 ohm (kept) | 2.15 | 13.74 | 12.42 | 0.435 |
| 400 ohm | 1.61 | 14.18 | | 0.450 |
| 500 ohm | 0.915, over at ss_cold, 1.32 V | 14.85 | | |

306 ohm missed the S21 row at the ss_bcs_hot_low crossing, and 400 ohm leaves the least margin on stability and on the driver's compression. With damping alone, before the passives were re-centred, 306 ohm gave K 1.80 over at ss_cold and 1.32 V and 3.23 under at ff_cold, so the centring itself added margin.

With 350 ohm and the re-centred passives, on the extracted cores (`signoff sim signoff/hyaxbandpa.toml sparam_margin`, no mismatch):

| Case | Least K | where | Least mu |
|---|---|---|---|
| over, every corner at its own supply | 5.65 | ss_cold, 10.6 GHz | 1.0125 |
| over, slow corners at 1.32 V | 2.15 | ss_cold, 10.8 GHz | 1.0125 |
| under, every corner | 3.59 | ff_cold, 8.9 GHz | 1.0126 (ss_hot) |
| under, slow corners at 1.32 V | 83 | ss_cold | 1.0126 |

mu stays near 1.013 in every case, as it does in the plain sparam testbench. Its least value lies where the lossless baluns make the amplifier nearly reactive, not at the loop frequencies, and it does not move with Cn.

The schematic view, with the fingers now described as drawn, is stable with the damping at the slow corners at 1.32 V as well, where it read K = -0.35 with the old damping (device_description.md). With 350 ohm it gives K 1.42 at ss_cold and 2.34 at ss_hot there (`sparam --schematic`), and device_description.md has the rest.
