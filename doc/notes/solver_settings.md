# Solver settings of the long benches

The whole-circuit self-test decks set CI's wall time. Each simulates 77.5 ns of the whole circuit with the sequencer in d_cosim, because done is set 37 clock edges after the start edge at 500 MHz, and the railed run of the tester's window needs the same span to reach done. What the decks simulate is therefore fixed by the self-test itself, and the time has to come out of the solver settings.

## Where the settings come from

signoff applies `[spice] options` of signoff/hyaxbandpa.toml (`reltol=1e-4`) to every run. It has no solver options for a single bench: `signoff help spec` lists no such key under `[[bench]]`. It writes the options into the header of each run (`.option seed=1 reltol=1e-4` in header.spice of the run folder, build/.../spec/BENCH/CORNER/), which a command bench includes before its own lines and a plain deck gets at its top. ngspice keeps the last value of an option, so a deck's own `.option` line below the header overrides the configuration for that deck alone. A scratch deck with `.option reltol=1e-4` in an included file and `.option reltol=1e-3` after it printed `reltol (current) = 0.001`. tests/test_top_bench.py checks that the self-test deck's own option line lands after the header's include.

## Rule

A looser setting is kept for a bench only where every figure that a row judges moves by less than a tenth of its margin to the limit, at tt and at ss_cold. A 0 or 1 figure must not change. The figures below come from `signoff sim signoff/hyaxbandpa.toml BENCH --corner C --samples 0` on commit 0f7fa19 with the extracted cores. The new self-test settings were first run on the decks that those runs wrote, with only the option and transient lines changed, and then through `signoff sim` as committed (top at tt gave the same figures as the hand run). The machine was shared with up to ten other runs on eight cores, so the times are wall times of one run beside others and compare only roughly.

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

## Power and cm_stability benches

Both are left at reltol 1e-4 with their own step limits (1 ps and 2 ps). The power bench took 1042 s at tt (op1db_dbm 13.044, driver_comp_db 0.302). Its dr2_driver_compression row is still missed at ss_hot (0.574 dB against 0.5), where a tenth of the margin is 0.007 dB, and its r3_op1db_in_detector_range row leaves 0.21 dB at ff_cold (a tenth is 0.021 dB). The model bench above shows that the step limit, not reltol, sets the time of a bench like this one, and a larger step moved a gain ratio by several hundredths of a dB there. Checking a larger step against those margins needs fresh old and new runs at all four corners, which were not made. cm_stability took 974 s at tt (its run at 1.32 V beside it). Its tone figures are the difference of two runs with and without a 2.5 mV kick, which a looser reltol could blur, and no ss_cold run was made to check it. Its rows keep wide margins (pwr_cm_decay_tone 0.017 against 0.1 at tt), so it is the next candidate.
