# Crossings of process, supply, temperature and passives

The locked corners pair the slow process with the low supply and the fast process with the high supply, and the passives always move with the transistors. A part can also be slow and cold at 1.32 V, or fast and hot at 1.08 V, and its MIM and rppd need not follow its MOS. Before the corners count as closed, each block's shortest testbench runs once at those crossings. CI never runs them.

`make crossings` runs them from crossings/hyaxbandpa.toml. That configuration includes signoff/hyaxbandpa.toml, so it uses the very testbenches and rows of CI and only adds the corners below. Because it lives outside signoff/, CI does not pick it up. The target calls `signoff sim crossings/hyaxbandpa.toml BENCH --corner ... --samples 0 -j 2` once for each testbench, keeps every printout in build/crossings/BENCH.log, prints the figures and row verdicts, and fails when a row misses or a run gives no figure. The simulation folders are build/signoff/hyaxbandpa_crossings.sim.BENCH. With `--corner` given, signoff judges every row of the testbench at every crossing, including rows that CI holds at fewer corners (dr7_decision_time at ss_cold only). Rows with `at = {vdd = 1.32}` (r7_k_min_high_supply and the like) make signoff run their testbench once more at 1.32 V at each crossing, which adds ff_hot_low and ss_bcs_hot_low at 1.32 V to sparam and cm_stability. A whole pass took about 14 minutes on two cores while the cores were schematics. With the extracted cores one cm_stability run takes about 14 minutes, so a pass is closer to 45 minutes.

## Corners

| Corner | Process | vdd (V) | Temp (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -20 | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_wcs_cold_high | ff | 1.32 | -20 | wcs |
| ss_bcs_hot_low | ss | 1.08 | 85 | bcs |
| sf_cold_low, sf_hot_low, sf_cold_high, sf_hot_high | sf | 1.08 or 1.32 | -20 or 85 | typical |
| fs_cold_low, fs_hot_low, fs_cold_high, fs_hot_high | fs | 1.08 or 1.32 | -20 or 85 | typical |

| Block | Testbench | Corners |
|---|---|---|
| amplifier (S-parameters, K and mu) | sparam | the first four |
| bias of both cores | bias_step | the first four |
| common-mode stability of both cores | cm_stability | the first four |
| detector | detector_step | all twelve |
| threshold_select | threshold_settle | all twelve |
| comparator | comparator_decision | all twelve |

The mixed corners run at both supply ends, because the end that hurts differs by block. The comparator and threshold_select are slowest at 1.08 V, and the detector at 85 C.

## Run of this release

A pass of `make crossings` on commit 60e855b, stopped during the extra 1.32 V runs of cm_stability, with uncommitted changes in the working tree: the redrawn threshold_select and comparator with the self-test wire loads, the clock buffer and the bias capacitor (doc/notes/comparator_wire_load.md), the new comparator_decision pattern, and the drawn cores. signoff/hyaxbandpa.toml had just gained the cores' layout keys, so sparam, bias_step and cm_stability simulate driver_core and power_core as Magic extracts them (capacitance only) and everything else as schematics. detector_step, threshold_settle and comparator_decision are schematic only.

### sparam

| Corner | s21_db_10g | k_min | mu_min | s11_max_db |
|---|---|---|---|---|
| ss_cold_high | 21.23 | 7.03 | 1.013 | -3.66 |
| ff_hot_low | 17.86 | 16.2 | 1.018 | -7.71 |
| ff_wcs_cold_high | 22.18 | 10.2 | 1.013 | -3.47 |
| ss_bcs_hot_low | 16.25 | 29.9 | 1.018 | -8.38 |
| ff_hot_low at 1.32 V | 19.94 | 20.6 | 1.018 | -7.89 |
| ss_bcs_hot_low at 1.32 V | 18.70 | 36.4 | 1.018 | -8.47 |

s21_10g (at least 12 dB), k_min and mu_min (above 1), and r7_k_min_high_supply and r7_mu_min_high_supply (the same limits at 1.32 V) are met at every crossing. The stretch row s11_band (below -10 dB) misses at every crossing, and with worst-case MIM at 1.32 V the input match is much worse (-3.7 and -3.5 dB) than at the locked corners.

The pass before, on the same commit with the cores still simulated as schematics, gave K = -1.84 and mu = -0.023 at ss_cold_high and K = -1.83 and mu = 0.050 at ff_wcs_cold_high, and at 1.32 V K = 0.884 (ff_hot_low) and -0.167 (ss_bcs_hot_low). The amplifier with schematic cores is unstable at the crossings with worst-case MIM and 1.32 V. Between the two passes the cores went from schematics with estimated port loads to their Magic extraction. Those figures should be watched whenever the cores' layout or Cn changes.

### bias_step

| Corner | drv_settle_ns | pwr_settle_ns | drv_id_final_ma | pwr_id_final_ma |
|---|---|---|---|---|
| ss_cold_high | 11.52 | 11.95 | 8.74 | 6.93 |
| ff_hot_low | 8.52 | 8.73 | 8.72 | 7.12 |
| ff_wcs_cold_high | 10.77 | 11.20 | 9.86 | 7.94 |
| ss_bcs_hot_low | 9.52 | 9.72 | 7.29 | 5.89 |

dr9_driver_settle and dr9_power_settle (at most 16 ns) are met at all four.

### cm_stability

| Corner | drv_cm_decay | pwr_cm_decay | drv_cm_decay_tone | pwr_cm_decay_tone |
|---|---|---|---|---|
| ss_cold_high | 0.00036 | 0.00019 | 0.0028 | 0.035 |
| ff_hot_low | 0.00017 | 0.00012 | 0.0005 | 0.0063 |
| ff_wcs_cold_high | 0.00034 | 0.00012 | 0.0061 | 0.025 |
| ss_bcs_hot_low | 0.00160 | 0.00006 | 0.0029 | 0.028 |

dr8_driver_cm and dr8_power_cm, and r8_driver_cm_tone and r8_power_cm_tone (all at most 0.1), are met at all four, the closest being the power pair under the tone at ss_cold_high (0.035). These four figures are read from the run folders of the pass above, which was stopped during the extra runs at 1.32 V that r8_driver_cm_high_supply and r8_power_cm_high_supply ask for.

Those runs were made later, on commit 2bbae9d with the cores as Magic extracts them, in two calls of `signoff sim crossings/hyaxbandpa.toml cm_stability --samples 0 -j 2`, one with `--corner ss_cold_high,ff_wcs_cold_high` and one with `--corner ff_hot_low,ss_bcs_hot_low --at vdd=1.32`. The first call also runs ss_cold_high and ff_wcs_cold_high a second time for the 1.32 V rows, with the same figures, and took about 26 minutes on two cores. The second took about 16.

| Crossing at 1.32 V | drv_cm_decay | pwr_cm_decay | drv_cm_decay_tone | pwr_cm_decay_tone |
|---|---|---|---|---|
| ss_cold_high | 0.00036 | 0.00013 | 0.0029 | 0.022 |
| ff_wcs_cold_high | 0.00034 | 0.00012 | 0.0045 | 0.035 |
| ff_hot_low | 0.00015 | 0.00011 | 0.0008 | 0.016 |
| ss_bcs_hot_low | 0.00016 | 0.00012 | 0.0054 | 0.035 |

r8_driver_cm_high_supply and r8_power_cm_high_supply (at most 0.1) are met at all four, at 0.00036 and 0.00013 at most (ss_cold_high), and so are the other four rows of the testbench in these runs.

In the fifth release cm_stability got a shorter deck (each pair kicked in a run of its own, tone runs at a fixed 4 ps step; doc/notes/solver_settings.md), whose tone figures are far smaller because the old ones were mostly solver residue. It ran at the four crossings and at 1.32 V at each, on commit c5d30c5 with the cores as Magic extracts them, in one call of `signoff sim crossings/hyaxbandpa.toml cm_stability --corner ss_cold_high,ff_hot_low,ff_wcs_cold_high,ss_bcs_hot_low --samples 0 -j 6`. Every run took 79 to 165 s on a core of its own, and all six rows are met at every crossing:

| Crossing | drv_cm_decay | pwr_cm_decay | drv_cm_decay_tone | pwr_cm_decay_tone |
|---|---|---|---|---|
| ss_cold_high | 0.00060 | 0.00012 | 0.0011 | 0.00051 |
| ff_hot_low | 0.00033 | 0.00012 | 0.00051 | 0.00030 |
| ff_wcs_cold_high | 0.00057 | 0.00012 | 0.00098 | 0.00043 |
| ss_bcs_hot_low | 0.0023 | 0.0012 | 0.00061 | 0.00029 |
| ff_hot_low at 1.32 V | 0.00020 | 0.000057 | 0.00049 | 0.00028 |
| ss_bcs_hot_low at 1.32 V | 0.00022 | 0.000059 | 0.00054 | 0.00025 |

ss_cold_high and ff_wcs_cold_high are already at 1.32 V, and their second run for the 1.32 V rows gave the same figures.

### detector_step

Figures from the pass before, on the same commit and the same detector schematic.

| Corner | settle_ns | half_final_v (V) | det_out_settle_ns |
|---|---|---|---|
| ss_cold_high | 6.81 | 0.072 | 9946 |
| ff_hot_low | 12.37 | 0.063 | 8286 |
| ff_wcs_cold_high | 7.62 | 0.070 | 9946 |
| ss_bcs_hot_low | 10.16 | 0.067 | 8286 |
| sf_cold_low | 4.87 | 0.069 | 9046 |
| sf_hot_low | 7.22 | 0.069 | 9206 |
| sf_cold_high | 4.46 | 0.069 | 9046 |
| sf_hot_high | 6.73 | 0.068 | 9206 |
| fs_cold_low | 5.66 | 0.068 | 9046 |
| fs_hot_low | 12.07 | 0.067 | 9206 |
| fs_cold_high | 5.15 | 0.067 | 9046 |
| fs_hot_high | 11.07 | 0.066 | 9206 |

detector_settle (at most 10 ns) misses at four hot crossings: ff_hot_low (12.37 ns), fs_hot_low (12.07 ns), fs_hot_high (11.07 ns) and ss_bcs_hot_low (10.16 ns). Each has the fast PMOS or best-case passives at 85 C. It is met at the other eight. det_out_settle_ns has no row.

The detector was mended for this at its cause (doc/notes/detector_settling_hot.md) and the testbench was run again at all twelve crossings, `signoff sim crossings/hyaxbandpa.toml detector_step --corner ... --samples 0`, schematic, on the detector of commit 9018860:

| Corner | settle_ns | | Corner | settle_ns | | Corner | settle_ns |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 5.32 | | sf_cold_low | 5.00 | | fs_cold_low | 3.20 |
| ff_hot_low | 8.87 | | sf_hot_low | 6.45 | | fs_hot_low | 7.05 |
| ff_wcs_cold_high | 6.03 | | sf_cold_high | 4.98 | | fs_cold_high | 5.10 |
| ss_bcs_hot_low | 5.42 | | sf_hot_high | 6.21 | | fs_hot_high | 6.73 |

detector_settle is met at all twelve, and the worst case stays in CI as the row crossing_detector_settle_hot (ff_cold at 85 C and 1.08 V).

### threshold_settle

Figures from `signoff sim crossings/hyaxbandpa.toml threshold_settle --corner ...` on the same tree, with the final comparator as the load.

| Corner | rise (ns) | fall (ns) | ths_settle_ns |
|---|---|---|---|
| ss_cold_high | 0.96 | 1.53 | 1.53 |
| ff_hot_low | 0.93 | 1.61 | 1.61 |
| ff_wcs_cold_high | 0.96 | 1.83 | 1.83 |
| ss_bcs_hot_low | 1.00 | 1.37 | 1.37 |
| sf_cold_low | 1.03 | 1.46 | 1.46 |
| sf_hot_low | 1.01 | 1.63 | 1.63 |
| sf_cold_high | 0.96 | 1.74 | 1.74 |
| sf_hot_high | 0.94 | 1.69 | 1.69 |
| fs_cold_low | 0.96 | 1.36 | 1.36 |
| fs_hot_low | 0.94 | 1.44 | 1.44 |
| fs_cold_high | 0.91 | 1.50 | 1.50 |
| fs_hot_high | 0.90 | 1.64 | 1.64 |

threshold_settle (at most 2 ns) is met at all twelve, the worst being 1.83 ns at ff_wcs_cold_high.

### comparator_decision

Figures from `signoff sim crossings/hyaxbandpa.toml comparator_decision --corner ...` on the same tree, final comparator.

| Corner | decision_ns | wrong_decisions | supply_ma |
|---|---|---|---|
| ss_cold_high | 0.283 | 0 | 0.163 |
| ff_hot_low | 0.297 | 0 | 0.167 |
| ff_wcs_cold_high | 0.195 | 0 | 0.193 |
| ss_bcs_hot_low | 0.483 | 0 | 0.133 |
| sf_cold_low | 0.361 | 0 | 0.136 |
| sf_hot_low | 0.361 | 0 | 0.146 |
| sf_cold_high | 0.227 | 0 | 0.189 |
| sf_hot_high | 0.254 | 0 | 0.205 |
| fs_cold_low | 0.388 | 0 | 0.127 |
| fs_hot_low | 0.390 | 0 | 0.137 |
| fs_cold_high | 0.238 | 0 | 0.179 |
| fs_hot_high | 0.263 | 0 | 0.194 |

dr7_wrong_decisions (0) is met at all twelve. dr7_decision_time is set at ss_cold only, but the 0.5 ns limit also holds at every crossing, the closest being ss_bcs_hot_low at 0.483 ns.

### Misses

| Row | Limit | Crossing and figure |
|---|---|---|
| detector_settle (before the detector's fix) | at most 10 ns | ff_hot_low 12.37, fs_hot_low 12.07, fs_hot_high 11.07, ss_bcs_hot_low 10.16; met at all twelve since |
| k_min, mu_min (schematic cores, pass before) | above 1 | ss_cold_high -1.84 and -0.023, ff_wcs_cold_high -1.83 and 0.050 |
| r7_k_min_high_supply, r7_mu_min_high_supply (schematic cores, pass before) | above 1 | K from -1.84 to 0.884 and mu from -0.023 to 0.992 at all four crossings |
| s11_band (stretch) | below -10 dB | -8.38 to -3.47 at every crossing |
| r8_driver_cm_high_supply, r8_power_cm_high_supply | at most 0.1 | not run, the pass was stopped |

## Fourth release

The power gate damping, the re-centred passives and the comparator's clock driver changed the amplifier and the comparator. sparam and the new sparam_margin testbench ran again at the four crossings on commit 4b9c32b (`signoff sim crossings/hyaxbandpa.toml BENCH --corner ... --samples 0`, extracted cores):

| Crossing | s21_db_10g | k_min | mu_min | s11_max_db | K over, under | mu over, under |
|---|---|---|---|---|---|---|
| ss_cold_high | 18.11 | 19.1 | 1.0125 | -7.46 | 2.15, 130 | 1.0125, 1.0126 |
| ff_hot_low | 14.49 | 40.9 | 1.0179 | -7.80 | 731, 6.86 | 1.0178, 1.0180 |
| ff_wcs_cold_high | 19.44 | 26.1 | 1.0125 | -6.93 | 2.56, 63.7 | 1.0125, 1.0126 |
| ss_bcs_hot_low | 12.42 | 75.6 | 1.0179 | -7.24 | 10414, 10.9 | 1.0178, 1.0179 |

Every row of the two testbenches is met at the crossings, including their runs at 1.32 V, except the stretch row s11_band. ss_bcs_hot_low is the closest to the S21 row. With 306 ohm of damping it read 11.94 dB there, which set the damping at 350 ohm (neutralization_margin.md).

The comparator_decision testbench, timed from the clk pin with the new clock driver, ran at all twelve crossings in a scratch configuration with the same netlist: no wrong decision, and 0.593 ns at ss_bcs_hot_low as the slowest (comparator_clock_pin.md). Timed from the pin, the decision therefore misses 0.5 ns at some crossings as it does at ss_cold, where dr7_decision_time stays open. bias_step, cm_stability, detector_step and threshold_settle were not run again at the crossings in this release.

## detector_step at each process's own trim

detector_step now trims the detector as the tester does and steps from off to 8 dBm and to 14 dBm at that trim (doc/notes/detector_settling_top.md). `signoff sim crossings/hyaxbandpa.toml detector_step --corner ... --samples 0` on commit b63204d (schematic) gave:

| Crossing | trim_v (V) | settle_ns, 8 dBm | settle_top_ns, 14 dBm |
|---|---|---|---|
| ss_cold_high | 0.543 | 3.86 | 4.43 |
| ff_hot_low | 0.364 | 5.66 | 6.49 |
| ff_wcs_cold_high | 0.896 | 4.25 | 4.55 |
| ss_bcs_hot_low | 0.230 | 5.25 | 4.02 |
| sf_cold_low | 0.398 | 3.76 | 3.66 |
| sf_hot_low | 0.398 | 5.94 | 4.29 |
| sf_cold_high | 0.398 | 3.65 | 4.62 |
| sf_hot_high | 0.398 | 5.60 | 3.10 |
| fs_cold_low | 0.543 | 3.86 | 3.58 |
| fs_hot_low | 0.543 | 6.36 | 4.48 |
| fs_cold_high | 0.543 | 3.75 | 4.53 |
| fs_hot_high | 0.543 | 5.99 | 3.28 |

detector_settle and detector_settle_top (at most 10 ns) are met at all twelve. The rows that CI holds at 85 C and 1.08 V made signoff run each crossing's process and passives there too, and the slowest of those runs was ff with worst-case passives, 7.30 ns for the 8 dBm step.
