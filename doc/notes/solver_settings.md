# Solver settings of the long benches

The whole-circuit self-test decks set CI's wall time. Each simulates 77.5 ns of the whole circuit with the sequencer in d_cosim, because done is set 37 clock edges after the start edge at 500 MHz, and the railed run of the tester's window needs the same span to reach done. What the decks simulate is therefore fixed by the self-test itself, and the time has to come out of the solver settings.

## Where the settings come from

signoff applies `[spice] options` of signoff/hyaxbandpa.toml (`reltol=1e-4`) to every run. It has no solver options for a single bench: `signoff help spec` lists no such key under `[[bench]]`. It writes the options into the header of each run (`.option seed=1 reltol=1e-4` in header.spice of the run folder, build/.../spec/BENCH/CORNER/), which a command bench includes before its own lines and a plain deck gets at its top. ngspice keeps the last value of an option, so a deck's own `.option` line below the header overrides the configuration for that deck alone. A scratch deck with `.option reltol=1e-4` in an included file and `.option reltol=1e-3` after it printed `reltol (current) = 0.001`. tests/test_top_bench.py checks that the self-test deck's own option line lands after the header's include.

## Rule

A looser setting is kept for a bench only where every figure that a row judges moves by less than a tenth of its margin to the limit, at tt and at ss_cold. A 0 or 1 figure must not change. cm_stability's tone runs are the one exception, kept on a comparison with a tighter fixed-step reference instead of the old deck, whose tone figure was not converged; its section gives both comparisons. The figures below come from `signoff sim signoff/hyaxbandpa.toml BENCH --corner C --samples 0` on commit 0f7fa19 with the extracted cores. The new self-test settings were first run on the decks that those runs wrote, with only the option and transient lines changed, and then through `signoff sim` as committed (top at tt gave the same figures as the hand run). The machine was shared with up to ten other runs on eight cores, so the times are wall times of one run beside others and compare only roughly.

## Self-test decks (top, selftest_below, selftest_above)

The decks now run at `reltol=1e-3` with 5 ps steps (`tran 5p 77.5n 0 5p`), and the railed run at 20 ps steps (RAILED_STEP in meas/top_bench.py), in place of reltol 1e-4 with 1 ps and 10 ps steps. With reltol 1e-4 the truncation-error control alone holds the step near 3 ps under the 10 GHz tone, so a larger step limit without the looser reltol gains little: that run at tt had not finished after 19 minutes, against 22.7 minutes at 1 ps.

| Figure (row) | Corner | Old | New | Margin | Tenth |
|---|---|---|---|---|---|
| pout_dbm (main_function), dBm | tt | 14.123 | 14.070 | 6.12 | 0.61 |
| pout_dbm (main_function), dBm | ss_cold | 13.360 | 13.259 | 5.36 | 0.54 |
| vth_hi_headroom_mv (r9_vth_hi_headroom), mV | tt | 49.230 | 49.224 | 29.2 | 2.9 |
| vth_hi_headroom_mv (r9_vth_hi_headroom), mV | ss_cold | 56.294 | 56.289 | 36.3 | 3.6 |
| cmp_lo_ok, cmp_hi_ok, seq_pass, seq_fail, seq_done | tt, ss_cold | 1, 1, 1, 0, 1 | 1, 1, 1, 0, 1 | | |
| railed_hi_ok, railed_seq_fail | tt, ss_cold | 1, 1 | 1, 1 | | |

trim_in_range comes from the detector's own trim runs, which are unchanged. The comparator's answers rest on the saturated half level against the thresholds, which is not a row but moved by 1.6 mV at tt (0.1934 to 0.1950 V) and 0.1 mV at ss_cold, against 28 mV or more to the nearer threshold. Linear interpolation of 5 ps samples onto the 64-point grid of the tone measurement alone lowers a 10 GHz tone by about 0.07 dB, which accounts for most of the 0.05 to 0.1 dB lower output power.

| Run | Corner | Old time (s) | New time (s) | Old points | New points |
|---|---|---|---|---|---|
| tester's window | tt | 1360 | 535 | 81298 | 25221 |
| railed | tt | 214 | 82 | 10876 | 5131 |
| tester's window | ss_cold | 2295 | 1003 | 81673 | 24947 |
| railed | ss_cold | 309 | 169 | 9856 | 4708 |
| whole top bench | tt | 1607 | 588 | | |
| whole top bench | ss_cold | 2649 | | | |
| whole selftest_below bench | ss_cold | | 1131 | | |
| whole selftest_above bench | ss_cold | | 1013 | | |

selftest_below and selftest_above run the same deck with the window moved, and at ss_cold on commit 0f7fa19 they gave pass 0, fail 1 and done 1 with the new settings. Their old times were not measured here. In CI they took about as long as the tester's window without its railed run.

## Model bench

The model bench's levels stay at reltol 1e-4 and 1 ps steps. Two settings were tried, each in the bench's whole-circuit deck alone (the detector runs unchanged):

| Setting | Corner | gain_error_db | phase_error_deg | pdc_idle_mw | Time (s) |
|---|---|---|---|---|---|
| reltol 1e-4, 1 ps (kept) | tt | 0.0804 | 0.568 | 22.006 | 733 |
| reltol 1e-3, 2 ps | tt | 0.0859 | 2.373 | 22.006 | 398 |
| reltol 1e-3, 1 ps | tt | 0.0806 | 0.571 | 22.006 | 700 |
| reltol 1e-4, 1 ps (kept) | ss_cold | 0.079 (CI run of 2bbae9d) | 0.61 (same) | | |
| reltol 1e-3, 2 ps | ss_cold | 0.1157 | 2.478 | 16.444 | 443 |
| reltol 1e-3, 1 ps | ss_cold | 0.0793 | 0.611 | 16.444 | 701 |

The margin of gain_error_db is 0.42 dB at tt and ss_cold, so a tenth is 0.042 dB. With 2 ps steps the ss_cold figure moved by 0.037 dB, too close to that to keep, and at ff_cold, where the figure is 0.163 dB, a tenth of the margin is only 0.034 dB. The phase agreement, a reported row, grew four times. The likely cause is the bench's method. The lowest table point is the .ac gain, and every other point a transient whose numerical gain and phase error grows with the step, so the model's first midpoint mixes an exact and a biased value. reltol 1e-3 at 1 ps moves nothing but saves only 5 %, because the 1 ps limit and not the error control sets the step.

## Self-test decks on the trapezoidal rule

The self-test decks now integrate with the trapezoidal rule and a 10 ps step limit (`.option method=trap reltol=1e-3`, `tran 10p 77.5n 0 10p`), in place of gear at 5 ps. At reltol 1e-3 the truncation-error control, not the step limit, sets the step once the tone reaches the power pair, and the trapezoidal rule's smaller error constant lets it take longer steps on the tone. The railed run keeps its 20 ps steps. Figures from `signoff sim signoff/hyaxbandpa.toml top --corner C --samples 0`, extracted cores, old deck on commit 1930b93 and new deck on 66dc636 (same design):

| Figure (row) | Corner | Old | New | Margin | Tenth |
|---|---|---|---|---|---|
| pout_dbm (main_function), dBm | tt | 13.684 | 13.676 | 5.68 | 0.57 |
| pout_dbm (main_function), dBm | ss_cold | 12.938 | 12.965 | 4.94 | 0.49 |
| vth_hi_headroom_mv (r9_vth_hi_headroom), mV | tt | 49.226 | 49.233 | 29.2 | 2.9 |
| vth_hi_headroom_mv (r9_vth_hi_headroom), mV | ss_cold | 56.291 | 56.293 | 36.3 | 3.6 |
| cmp_lo_ok, cmp_hi_ok, seq_pass, seq_fail, seq_done | tt, ss_cold | 1, 1, 1, 0, 1 | 1, 1, 1, 0, 1 | | |
| railed_hi_ok, railed_seq_fail | tt, ss_cold | 1, 1 | 1, 1 | | |

The saturated half level, which the comparator's answers rest on, moved from 0.18028 to 0.17953 V at tt and from 0.16005 to 0.16098 V at ss_cold, against 38 mV or more to the nearer threshold. At ff_cold the new deck gives 14.572 dBm and 40.92 mV of headroom (40.9 in the CI run of 4b9c32b), and selftest_below and selftest_above at ss_cold give pass 0, fail 1 and done 1 with the half level 38 mV below the lower threshold of the window above it and 88 mV above the upper threshold of the window below it.

Two full tester's-window decks at tt, run side by side with `rusage` (scratch copies of the run folder of 1930b93): gear at 5 ps took 253.5 s, 32336 time points (8360 of them rejected) and 106250 iterations; trapezoidal at 10 ps took 205.2 s, 24329 time points (8205 rejected) and 83064 iterations. So the deck takes about a fifth less time. Gear of order 3 or 4 gave no fewer points, and gear with reltol 2e-3 or trtol 14 lowered the half level by 8 to 9 mV for a similar saving, so neither was kept.

## Bias step bench

bias_step carries no tone, so its step limit is 20 ps instead of 5 ps (`signoff sim ... bias_step`, extracted cores, commit 1930b93 against d250a64):

| Figure (row) | Corner | Old (ns) | New (ns) | Old time (s) | New time (s) |
|---|---|---|---|---|---|
| drv_settle_ns, pwr_settle_ns (dr9) | tt | 9.9572, 10.277 | 9.9568, 10.276 | 62 | 20 |
| drv_settle_ns, pwr_settle_ns (dr9) | ss_cold | 12.211, 12.647 | 12.211, 12.647 | 75 | 54 |
| drv_settle_ns, pwr_settle_ns (dr9) | ss_hot | 12.258, 12.528 | 12.257, 12.527 | 150 | 28 |
| drv_settle_ns, pwr_settle_ns (dr9) | ff_cold | 8.1863, 8.5219 | 8.1859, 8.5214 | 61 | 21 |

The margin at ss_cold is 3.35 ns, and the figures moved by 1 ps or less.

## Power bench

The power bench is now one transient of 20.8 ns. Before, it ran sixteen 4 ns transients from -30 to +2 dBm, each from its own operating point. The source EMF is a 10 GHz sine whose amplitude follows a PWL envelope, and the envelope steps through -30 dBm, -5 to 0 dBm in 1 dB steps and +2 dBm (available power). Each change of level is a linear ramp of 0.3 ns (three cycles). -30 dBm is held for 2 ns from the operating point, the climb from -30 to -5 dBm takes 1 ns and -5 dBm is then held for 4 ns. Every later level is held for 2 ns. meas/power_post.py finds the levels in the saved envelope and measures the last 5 cycles of each. The solver settings stay as they were (reltol 1e-4 from the configuration, 1 ps step limit), so the time comes from the shorter sweep alone and no looser setting was tried.

### Levels

Every figure except the two peaks is interpolated between the two levels around the 1 dB point. These lie at -4 and -3 dBm at ff_cold, -3 and -2 dBm at tt and ss_cold, and -1 and 0 dBm at ss_hot. The new sweep keeps the old 1 dB grid there, so the interpolation is the same as before. PAE peaks at -3 to 0 dBm and the drain voltage at +2 dBm, both inside the sweep. The levels from -20 to -6 dBm served no figure and are gone. -5 dBm stays as one level of room below the lowest bracket, and the post script fails if the 1 dB point ever falls between levels more than 1 dB apart. The measured window is 5 cycles instead of 10. A settled periodic wave gives the same figures over either, and the shorter window sits later in the hold. vds_peak_v is the largest drain voltage over the measured window of each level. Before, it was taken over the last 2 ns of each 4 ns run, which still held part of the start-up.

### Settling

Two things settle slowly after the drive rises (scratch runs of the stepped source at ss_hot and tt). The power pair's gate tap dips and comes back with a time constant of about 1.9 ns, and the supply current overshoots by about 0.7 % and rings back within about 2 ns (1 nH of supply wire against the 80 pF decoupling). At ss_hot a 1 dB step dipped the tap by about 2 mV and the climb from -30 dBm by about 8 mV, which is why -5 dBm is held longer.

The old runs from an operating point were not fully settled either. A single 0 dBm run of 12 ns at ss_hot (scratch copy of the old deck's run folder) gave 0.022 dB more gain and 0.013 dB more driver gain over its last nanosecond than over the 3 to 4 ns window that the old bench measured. The stepped sweep starts each level from the level below rather than from the operating point, so after 2 ns its levels are nearer their final values than the old runs were after 4 ns. With every hold stretched to 4 ns (scratch runs of the stepped source), the figures moved on in the same direction as from the old deck to the new one, and by less:

| Figure, corner | Old deck | New deck | Holds of 4 ns |
|---|---|---|---|
| op1db_dbm, ff_cold | 13.8856 | 13.8917 | 13.8948 |
| driver_comp_db, ff_cold | -0.2074 | -0.2044 | -0.2024 |
| op1db_dbm, ss_hot | 11.9390 | 11.9622 | 11.9699 |
| driver_comp_db, ss_hot | 0.4346 | 0.4294 | 0.4268 |

The ss_hot run with 4 ns holds climbed to -6 dBm and held -6 to 0 dBm in 1 dB steps and +2 dBm, so its sweep has one level more than the bench.

The bench prints how far each level still moves. level_drift_db, driver_drift_db and supply_drift_pct are the largest changes, over all levels, of the amplifier's gain, the driver's gain and the supply power when the measured window is moved 5 cycles earlier. The supply figure mostly shows the end of the ringing and overstates the error that is left. With every hold stretched to 4 ns at ff_cold, the supply power of the levels from -4 to +2 dBm rose by only 0.07 to 0.14 %, which moves PAE by less than 0.05 percentage points. The post script fails when either gain moves by more than 0.02 dB or the supply power by more than 1 %.

| Corner | level_drift_db | driver_drift_db | supply_drift_pct |
|---|---|---|---|
| tt | 0.0039 | 0.0011 | 0.58 |
| ss_cold | 0.0053 | 0.0025 | 0.48 |
| ss_hot | 0.0074 | 0.0028 | 0.55 |
| ff_cold | 0.0035 | 0.0015 | 0.61 |

### Comparison

Every figure comes from `signoff sim signoff/hyaxbandpa.toml power --corner C --samples 0` on the extracted cores. The old deck ran on commit 1930b93 and the new one on commit a206323, with the same design. The old tt figures are those of the side-by-side run in the time table below, and equal an earlier run of the same day to every printed digit. The side-by-side runs at ss_cold repeated the separate ones exactly, old and new. Commit 435522f, which followed, changed only a comment in the deck.

| Figure (row) | Corner | Old | New | Margin | Tenth |
|---|---|---|---|---|---|
| op1db_dbm (op1db, r3_op1db_in_detector_range), dBm | tt | 13.1251 | 13.1379 | 0.875 | 0.087 |
| pae_op1db_pct (pae_op1db), % | tt | 30.074 | 30.103 | 20.07 | 2.01 |
| pae_peak_pct (pae_peak), % | tt | 30.142 | 30.168 | 12.14 | 1.21 |
| driver_comp_db (dr2_driver_compression), dB | tt | 0.06456 | 0.06498 | 0.435 | 0.044 |
| vd_drop_mv (dr10_drain_drop), mV | tt | 19.968 | 19.978 | 10.03 | 1.00 |
| vdd_20g_mv (r8_vdd_ripple_20g), mV | tt | 14.564 | 14.496 | 15.44 | 1.54 |
| op1db_dbm (op1db, r3_op1db_in_detector_range), dBm | ss_cold | 12.4283 | 12.4474 | 1.572 | 0.157 |
| pae_op1db_pct (pae_op1db), % | ss_cold | 30.927 | 30.939 | 20.93 | 2.09 |
| driver_comp_db (dr2_driver_compression), dB | ss_cold | 0.18298 | 0.17898 | 0.317 | 0.032 |
| vd_drop_mv (dr10_drain_drop), mV | ss_cold | 18.505 | 18.537 | 11.49 | 1.15 |
| vdd_20g_mv (r8_vdd_ripple_20g), mV | ss_cold | 13.678 | 13.556 | 16.32 | 1.63 |
| driver_comp_db (dr2_driver_compression), dB | ss_hot | 0.43463 | 0.42944 | 0.0654 | 0.0065 |
| op1db_dbm (r3_op1db_in_detector_range), dBm | ff_cold | 13.8856 | 13.8917 | 0.114 | 0.011 |

The margin of op1db_dbm is the one to the 14 dBm of r3_op1db_in_detector_range, the nearer of its two limits, and pae_peak is set at tt only. Every row on the bench is met at all four corners with the new deck. The other rows at ss_hot and ff_cold keep wide margins and also moved by less than a tenth of them, for example op1db_dbm at ss_hot from 11.939 to 11.962 dBm and pae_op1db_pct at ff_cold from 30.248 to 30.303 %.

The reported rows have no limit:

| Figure (row) | tt old, new | ss_cold old, new | ss_hot old, new | ff_cold old, new |
|---|---|---|---|---|
| vds_peak_v (vds_peak), V | 2.4375, 2.4386 | 2.2109, 2.2123 | 2.1031, 2.1048 | 2.7183, 2.7197 |
| vds_op1db_v (r8_vds_op1db), V | 2.2756, 2.2771 | 2.0573, 2.0594 | 1.9969, 1.9995 | 2.5203, 2.5209 |
| pwr_cm_20g_mv (r8_power_drain_cm_20g), mV | 52.914, 52.617 | 55.756, 55.187 | 58.408, 57.886 | 54.086, 53.951 |

### Time

| Runs | Corner | Old time (s) | New time (s) | Old points | New points |
|---|---|---|---|---|---|
| side by side | tt | 438 | 150 | 64418 | 20993 |
| side by side | ss_cold | 708 | 217 | 64565 | 21084 |
| separate | ss_hot | 399 | 167 | 64199 | 20864 |
| separate | ff_cold | 434 | 173 | 64737 | 21179 |

The timepoints fall to a third, because the 1 ps limit sets the step in both decks, and the time per point is about the same (6.8 and 7.1 ms at tt, 11.0 and 10.3 ms at ss_cold). The side-by-side runs took 34 % (tt) and 31 % (ss_cold) of the old time. Every run had other simulations of the shared machine beside it, so the times compare only roughly. The side-by-side pairs started together, and the new run of each finished first and left the old one with a little less company.

## Model bench as one stepped sweep

The model bench's table levels now run as one transient a state, as the power bench's sweep does, in place of one 2.5 ns transient from the operating point a level. The tone's EMF is a behavioural source whose peak follows a PWL envelope, so the .ac source stays as it was. The first level is held 1.6 ns and every later one 1.5 ns, each change of level falls on a zero crossing of the tone within 1 ps, and each level is measured over its last 3 cycles instead of 10. The sweep carries the four midpoints that the bench compares at every corner so far (-24, -3, 0 and 3 dBm) between the table's levels, so the compared levels need no transient of their own; a compared level outside those gets one more stepped transient for its state. The solver settings stay as they were (reltol 1e-4, 1 ps step). Figures from `signoff sim signoff/hyaxbandpa.toml model --corner C` with the extracted cores, old deck in the two-core CI run of ac4a3ee (same design), new deck on the same commit with meas/model_bench.py changed:

| Figure (row) | Corner | Old | New | Margin | Tenth |
|---|---|---|---|---|---|
| gain_error_db (model_gain_agreement), dB | tt | 0.08139 | 0.08039 | 0.419 | 0.042 |
| gain_error_db (model_gain_agreement), dB | ss_cold | 0.07567 | 0.07645 | 0.424 | 0.042 |
| pdc_idle_mw (model_idle_power), mW | tt | 21.9217 | 21.9217 | 3.08 | 0.31 |
| pdc_idle_mw (model_idle_power), mW | ss_cold | 16.3405 | 16.3405 | 8.66 | 0.87 |
| phase_error_deg (model_phase_agreement, reported), deg | tt | 0.586 | 0.583 | | |
| phase_error_deg (model_phase_agreement, reported), deg | ss_cold | 0.623 | 0.621 | | |
| pout_tone_dbm, not a row, dBm | tt | 13.690 | 13.688 | | |
| pout_tone_dbm, not a row, dBm | ss_cold | 12.991 | 12.995 | | |
| level_drift_db, not a row, dB | tt | 0.026 | 0.044 | | |
| level_drift_db, not a row, dB | ss_cold | 0.038 | 0.044 | | |

cmp_lo_ok and cmp_hi_ok stay 1. The detector's trim, zero level, step, time constant and ceiling are unchanged, since its runs are the same; det_tone_v, its reading at the output power of the tone, follows pout_tone_dbm (0.6881 to 0.6877 V at tt). The table's gains moved by at most 0.007 dB and its phases by at most 0.15 deg at both corners. Its supply currents read up to 1.0 % higher at tt and 0.9 % at ss_cold, at the levels from -16.5 to -4.5 dBm, because the supply wire's 1 nH rings for about 0.4 ns after each step in supply current. No row judges the model's supply current above idle. level_drift_db compares the last 3 cycles with the 3 cycles 0.3 ns before them, where the old bench moved a 10 cycle window by 0.5 ns, so the two are not the same measure. At tt it is largest from -10.5 to -4.5 dBm (0.035 to 0.044 dB), where the class AB power pair's bias shifts with the level, and 0.012 dB or less at the compared levels from -3 dBm up. The table's gains at those levels agree with the old runs from the operating point to 0.005 dB, which is the error that the drift leaves there.

The bench took 137 s at tt and 144 s at ss_cold as `signoff sim`, one core each beside five other runs on eight cores. In the two-core CI run of ac4a3ee, with two runs on two cores, the old bench took 227 s at tt and 233 s at ss_cold. The planted fault power_mirror_ratio runs the same bench.

## cm_stability bench

cm_stability now kicks each pair at 3 ns in a 13 ns run of its own, in place of one 23 ns run that kicked the driver at 3 ns and the power pair at 13 ns. The quiet runs carry no tone, so their error control keeps reltol 1e-4 but their step may grow to 20 ps while the ringing dies away. The three tone runs (unkicked, driver kicked, power pair kicked) step at a fixed 4 ps: `option trtol=1000` takes the truncation-error control off the step, Newton keeps reltol 1e-4, and the option is set again after each `reset`, which drops it. Kicking both pairs in one run was tried and rejected, because a kick into one pair moves the other pair's drains by a third to a half of its own swing. Figures from the extracted cores on the design of ac4a3ee: the old deck in the two-core CI run of ac4a3ee, the new deck and a reference with the tone runs at a fixed 1 ps step (everything else as the new deck) by `signoff sim signoff/hyaxbandpa.toml cm_stability --corner C` on commit 9906175 and a scratch copy of it:

| Figure (row) | Corner | Old deck | New deck, 4 ps | Reference, 1 ps | Margin | Tenth |
|---|---|---|---|---|---|---|
| drv_cm_decay (dr8_driver_cm) | tt | 0.000455 | 0.000459 | 0.000459 | 0.0995 | 0.0100 |
| drv_cm_decay (dr8_driver_cm) | ss_cold | 0.000388 | 0.000391 | 0.000391 | 0.0996 | 0.0100 |
| pwr_cm_decay (dr8_power_cm) | tt | 0.000127 | 0.000127 | 0.000127 | 0.0999 | 0.0100 |
| pwr_cm_decay (dr8_power_cm) | ss_cold | 0.001217 | 0.000135 | 0.000135 | 0.0988 | 0.0099 |
| drv_cm_decay (r8_driver_cm_high_supply) | ss_cold, 1.32 V | 0.000599 | 0.000605 | 0.000605 | 0.0994 | 0.0099 |
| pwr_cm_decay (r8_power_cm_high_supply) | ss_cold, 1.32 V | 0.000125 | 0.000124 | 0.000124 | 0.0999 | 0.0100 |
| drv_cm_decay_tone (r8_driver_cm_tone) | tt | 0.002995 | 0.000745 | 0.000777 | 0.0970 | 0.0097 |
| drv_cm_decay_tone (r8_driver_cm_tone) | ss_cold | 0.001099 | 0.001082 | 0.001113 | 0.0989 | 0.0099 |
| pwr_cm_decay_tone (r8_power_cm_tone) | tt | 0.018543 | 0.000380 | 0.000406 | 0.0815 | 0.0081 |
| pwr_cm_decay_tone (r8_power_cm_tone) | ss_cold | 0.011213 | 0.000487 | 0.000511 | 0.0888 | 0.0089 |

The quiet figures move by less than a tenth of their margin against the old deck. The tone figure of the power pair does not: it falls by 0.018 at tt and 0.011 at ss_cold, against a tenth of 0.008 and 0.009. Against the 1 ps fixed-step reference every figure of the new deck moves by less than 0.00004. The deck is kept on that comparison, and this is a departure from the rule above, which compares with the old deck: the old deck's tone figure is not a converged answer to compare with. With reltol 1e-4 and a 2 ps step limit the error control picks steps of about 1 ps whose pattern does not repeat with the tone, so the kicked and unkicked runs take different time points after the kick, and their difference keeps part of the tone. The unkicked run's own period average on the power drains swings by 296 uV late in the old run, against a late kick response of 8 to 27 uV, and with fixed steps that swing falls to 1 to 2.5 uV. The old figure also wanders from run to run of the same design (pwr_cm_decay_tone at ss_cold: 0.0243 in a `signoff sim` run on commit 1930b93, 0.0112 here), while fixed steps of 1, 2 and 4 ps agree (0.00040, 0.00047 and 0.00038 at tt in runs on branch speed_cm before the mirror fingers).

The old deck also gave 0.0012 for the quiet power pair at ss_cold, ten times its figure at the other corners, in the run where the driver had been kicked 10 ns before. The new run, with the power pair kicked alone, gives 0.000135 there. The cause of the difference was not traced; both are far inside the limit.

| Run | Corner | Old deck (s) | New deck (s) |
|---|---|---|---|
| whole bench | tt | 340 | 163 |
| whole bench | ss_cold | 353 | 162 |
| whole bench | ss_cold, 1.32 V | 396 | 80 |

The old times come from the two-core CI run of ac4a3ee, two runs on two cores; the new ones from `signoff sim`, one core a run beside five to seven other runs on eight cores. The 1.32 V run at tt took 86 s beside the same runs, so the spread between the new deck's times is the machine's and not the deck's. The 1 ps reference took 436 s at tt.
