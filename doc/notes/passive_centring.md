# Passives centred on the extracted cores

## What failed

balun_in and transformer_inter were tuned on the release 1 schematic. On the extracted cores the wiring adds gate and drain capacitance (device_description.md), so the S21 peak sat at 9.5 to 9.6 GHz and the S11 minimum at 9.3 to 9.5 GHz. 10 GHz then lay on the upper slope of both. S11 from 9.5 to 10.5 GHz reached only -3.6 to -7.5 dB against the stretch row's -10 dB, and the driver compressed by 0.574 dB at ss_hot against 0.5 (driver_compression.md).

## Fix

The passives were retuned after the power gate damping of neutralization_margin.md, on the extracted cores:

- transformer_inter's primary is 0.65 times its old inductance (0.146 nH a half), with its series and parallel loss rescaled for Q = 10. S21 now peaks at 10.0 GHz at all four corners.
- The 2f0 trap at the drain tap grew from 2 pF to 3.1 pF (45.3 um square), because the smaller primary lowers the drains' common-mode inductance to the tap from 34 to 22 pH. A scratch AC run of transformer_inter alone puts the common-mode impedance minimum at 20.05 GHz, against 24.7 GHz with the old trap.
- balun_in's secondary tuning capacitor is 7.5 um square instead of 8.381 um, which puts the S11 minimum at 10.0 GHz at tt.

`signoff sim signoff/hyaxbandpa.toml sparam --samples 0` on commit 1930b93, whose design is that of the CI run of 4b9c32b, extracted cores:

| Corner | S21 at 10 GHz (dB) | S21 peak (GHz) | S11 minimum (GHz) | S11 from 9.5 to 10.5 GHz, worst (dB) |
|---|---|---|---|---|
| tt | 16.43 | 10.0 | 10.0 | -10.53 |
| ss_hot | 13.74 | 10.0 | 9.8 | -7.52 |
| ss_cold | 15.81 | 10.0 | 9.7 | -7.16 |
| ff_cold | 17.99 | 10.0 | 10.2 | -8.06 |

The CI run of 4b9c32b gives the same S21 and S11 to the printed digits. S21 at ss_hot fell from 16.73 dB in the third release (790 ohm of gate damping, the old passives) to 13.74 dB. A scratch run of the same bench on commit 1930b93 with the old passives put back and the 350 ohm damping kept gives 14.81 dB at ss_hot and 17.74 dB at tt, with the S21 peak at 9.5 to 9.6 GHz. About two thirds of the gain given up at ss_hot (1.92 dB) therefore goes to the damping, and the rest (1.07 dB) to the smaller primary, which the driver's compression needed.

## The input match over the band

S11 meets -10 dB across 9.5 to 10.5 GHz at tt only. The MIM spread of 10 % moves the match's centre by about 3 % (its minimum lies at 9.7 to 9.8 GHz at the slow corners with worst-case MIM and at 10.2 GHz at ff_cold with best-case MIM), while the -10 dB width of the match is about 1 GHz. Three attempts, each run with the sparam testbench at tt, ss_cold and ff_cold on the extracted cores:

1. The secondary tuning capacitor stepped from 8.381 to 4.0 um. 7.5 um centres tt (-10.56 dB), but ss_cold and ff_cold stay at -7.2 and -8.5 dB.
2. balun_in's primary inductance 1.25 and 1.5 times, with the primary capacitor rescaled for the same resonance and the secondary capacitor at 7.0, 7.5 and 8.0 um. Each setting moved the centre but not the width. The best single corner was -10.97 dB (ff_cold), and no setting met -10 dB at more than one corner.
3. rppd from each driver gate to its tap in balun_in, about 1000, 600 and 400 ohm, to lower the input's Q. S11 at tt improved only to -10.83 dB, and S21 at tt fell by 1.0 to 2.2 dB.

The stretch row s11_band stays missed. A match that covers the MIM spread needs a lower-Q input network than one tuned transformer, for example a second matching section, and that costs gain that the damping has already used.
