# hyaxbandpa datasheet

hyaxbandpa is the 10 GHz transmit power amplifier of a wearable Doppler radar, on IHP SG13G2 from a single 1.08 to 1.32 V rail. It takes a single-ended 50 ohm input, amplifies it in two neutralized differential common-source stages between lumped baluns, and delivers about 13 dBm into a 50 ohm load at its 1 dB compression point. A square-law detector on the output, a clocked comparator and a small self-test sequencer let a production tester check the output power at DC, without an RF probe.

```
          balun_in        driver_core          transformer_inter      power_core           balun_out
rf_in --> [1:2, Q 10] --> [class A pair, Cn] --> [2:2, Q 10] ------> [class AB pair, Cn] --> [2:1, Q 10] --> rf_out --> 50 ohm
                            ^ en_drv                                    ^ en_pwr                                |
                            |                                           |                     det_trim -->  detector
                            |                                           |                                 |     | 100 kohm
  rst_n, test_mode,   selftest_sequencer --------------------------------+                  det_half (4:1)     +--> det_out
  tx_on, start  ----> [38-cycle test]  -- th_sel --> threshold_select <-- vth_lo, vth_hi        |
  clk --------------> pass, fail, done <-- cmp_out <-- comparator <--------------------------------+
```

The two cores (driver_core and power_core) are drawn and extracted, and their schematics describe each pair finger by finger as drawn. The baluns and the interstage transformer are lumped models of coupled windings with a Q of 10, outside the drawn cores. The detector, threshold_select and comparator are schematics with estimated wire loads, and the sequencer is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | in | 50 ohm | RF input, single-ended, 10 GHz |
| rf_out | out | 50 ohm | RF output, single-ended |
| vdd, vss | supply | 1.08 to 1.32 V | one rail for every block |
| iref_drv, iref_pwr | in | 50 uA | reference currents sourced into the pins, with a DC path in every mode |
| tx_on | in | logic | both stages on, outside test mode |
| test_mode | in | logic | hands the enables and th_sel to the sequencer |
| rst_n | in | logic | asynchronous reset of the sequencer, low active |
| start | in | logic | a rising edge, sampled on clk, starts a self-test in test mode |
| clk | in | 500 MHz | comparator and sequencer clock, from the tester |
| det_trim | in | 0 to vdd | static detector gain trim |
| vth_lo, vth_hi | in | 0.02 to 0.35 V | window thresholds on the comparator's scale (a quarter of the detector's inner node) |
| det_out | out | about 0.13 to 1.26 V | detector output for the tester, through 100 kohm |
| cmp_out | out | logic | high when det_half is above the selected threshold, valid from 0.65 ns after a rising clk edge to the next (0.633 ns measured at ss_cold, 0.5 ns planned) |
| pass, fail, done | out | logic | self-test result, held until the next start or reset |

Inside the IP the sequencer drives en_drv, en_pwr and th_sel. With test_mode low both enables follow tx_on through a plain multiplexer, so the amplifier needs no clock in normal use.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Carrier | 10 GHz |
| Source and load | 50 ohm |
| Reference currents | 50 uA each |
| Clock (self-test only) | 500 MHz, from the tester |
| Tester tone (self-test only) | 0 dBm at rf_in |

The corners that every result below is judged at are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with worst-case passives at the slow corners and best-case passives at the fast one.

## Results

Every figure below comes from one `.ci/run` of commit 566aaa6 in a fresh clone with an empty HOME, on two cores (`taskset -c 0,1 .ci/run`; `make check`, which is `signoff run` on every configuration). In that run driver_core and power_core are the netlists that Magic extracted from their drawn layouts (capacitance only). The detector, threshold_select, comparator and the kit's standard cells are schematics, and the sequencer is RTL in Icarus. The sign-off table labels the top level's netlist "schematic", while its cells.spice carries both cores as extracted by Magic. An empty cell is a corner at which the row is not set.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| S21 at 10 GHz (dB) | at least 12 | 16.39 | 13.62 | 15.73 | 17.96 | extracted cores |
| S21 at 10 GHz, worst of 30 mismatch samples (dB) | at least 11 | | 13.26 | 15.31 | | extracted cores |
| Rollett K, least from 1 to 30 GHz | above 1 | 7718 | 44.4 | 43.9 | 33.9 | extracted cores |
| mu, least from 1 to 30 GHz | above 1 | 1.015 | 1.013 | 1.013 | 1.018 | extracted cores |
| Rollett K at 1.32 V | above 1 | | 21.1 | 19.1 | | extracted cores |
| Rollett K, both pairs' Cn 10 % over | above 1 | 35.2 | 7.34 | 5.71 | 1782 | extracted cores |
| Rollett K, Cn 10 % over, at 1.32 V | above 1 | | 3.23 | 2.16 | | extracted cores |
| Rollett K, both pairs' Cn 15 % under | above 1 | 18.1 | 155 | 83.9 | 3.61 | extracted cores |
| Rollett K, Cn 15 % under, at 1.32 V | above 1 | | 249 | 131 | | extracted cores |
| mu, least over the Cn cases and supplies | above 1 | 1.015 | 1.012 | 1.012 | 1.018 | extracted cores |
| Drain common-mode swing 7 to 10 ns after a gate kick against the first 2 ns, driver, power pair | at most 0.1 | 0.00046, 0.00013 | 0.0025, 0.0012 | 0.00039, 0.00013 | 0.00019, 0.00011 | extracted cores |
| The same at 1.32 V | at most 0.1 | | | 0.00060, 0.00012 | | extracted cores |
| The same under the 0 dBm tone, averaged over a period of the tone | at most 0.1 | 0.00075, 0.00038 | 0.0012, 0.00045 | 0.0011, 0.00049 | 0.00043, 0.00028 | extracted cores |
| S11 from 9.5 to 10.5 GHz (dB), stretch | at most -10 | -10.54 | -7.53 | -7.16 | -8.05 | extracted cores, missed at three corners |
| OP1dB (dBm) | at least 8 | 13.15 | 11.99 | 12.47 | 13.90 | extracted cores |
| PAE at OP1dB (%) | at least 10 | 30.1 | 28.2 | 31.0 | 30.3 | extracted cores |
| Peak PAE (%), stretch | at least 18 | 30.2 | | | | extracted cores |
| Power pair peak Vds at OP1dB (V), reported | none | 2.28 | 2.00 | 2.06 | 2.52 | extracted cores |
| Power pair peak Vds over the sweep to +2 dBm in (V), reported | none | 2.44 | 2.10 | 2.21 | 2.72 | extracted cores |
| vdd ripple at 20 GHz at OP1dB (mV) | at most 30 | 14.5 | 14.0 | 13.5 | 14.9 | extracted cores |
| Driver's own compression at OP1dB (dB) | at most 0.5 | 0.06 | 0.42 | 0.17 | -0.21 | extracted cores |
| Quiescent supply power (mW) | at most 25 | 22.2 | | | | extracted cores |
| Bias settling after en_drv, en_pwr (ns) | at most 16 | 9.96, 10.28 | 12.27, 12.55 | 12.21, 12.65 | 8.19, 8.53 | extracted cores |
| Detector reading error from -5 dBm to OP1dB, after the trim, nominal devices (dB) | at most 2 | 0.69 | 0.76 | | 1.43 | schematic |
| Detector settling within 1 % of its final value at det_half, step from no tone to 8 dBm at the part's own trim (ns) | at most 10 | 4.49 | 6.57 | 4.15 | 3.07 | schematic |
| The same, step from no tone to 14 dBm, the top of the judged range (ns) | at most 10 | 2.20 | 5.88 | 3.90 | 3.56 | schematic |
| The same two steps at ff, 85 C, 1.08 V with best-case passives (ns) | at most 10 | | | | 5.66, 6.49 | schematic |
| Comparator decision from the clk pin at 2.5 mV overdrive (ns) | at most 0.5 | | | 0.633 | | schematic, missed |
| Whole circuit, 0 dBm tone, output power (dBm) | at least 8 | 13.67 | 12.11 | 12.96 | 14.57 | extracted cores |
| Headroom of the detector's ceiling over vth_hi (mV) | at least 20 | 45.8 | 48.1 | 50.1 | 39.1 | extracted cores |
| Self-test, tester's window: pass, fail, done | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 | extracted cores, sequencer in d_cosim |
| Self-test, window wholly above the output: pass, fail, done | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | extracted cores, sequencer in d_cosim |
| Self-test, window wholly below the output: pass, fail, done | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | extracted cores, sequencer in d_cosim |
| Self-test with the detector forced to its ceiling: fail | 1 | 1 | 1 | 1 | 1 | extracted cores, sequencer in d_cosim |
| Model gain against transistors (dB) | at most 0.5 | 0.080 | 0.146 | 0.076 | 0.059 | model against extracted cores |
| Model phase against transistors (deg), reported | none | 0.58 | 0.62 | 0.62 | 0.54 | model against extracted cores |
| Model idle supply power (mW) | at most 25 | 22.0 | | | | model, tables from extracted cores |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | RTL |
| Flow violations | 0 | 0 | | | | routed sequencer |
| Setup and hold slack, slow corner (ns) | at least 0 | 0.289, 0.135 | | | | routed sequencer, 1.08 V, 125 C |
| Setup and hold slack, fast corner (ns) | at least 0 | 0.893, 0.031 | | | | routed sequencer, 1.32 V, -40 C |

The detector bench runs once for each process, over supply and temperature, so ss_hot stands for both slow corners there. Each drawn core also passes its own configuration (SIGNOFF PASS), with KLayout DRC, LVS by Magic and netgen, and the isolation of the pair alone on its extraction.

| Differential S12 of the pair alone at 10 GHz, extracted (dB) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| driver_core | at most -30 | -60.9 | -37.6 | -38.7 | -37.9 |
| power_core | at most -30 | -58.1 | -34.8 | -35.9 | -34.8 |

All four planted faults were caught in that run (331 s). driver_cn_uncrossed fails k_min (K = 0.76 at ss_cold), detector_feedback_open fails detector_step_response (a step of 0.71 mV against 20 mV at ff_cold), power_mirror_ratio fails model_idle_power (28.7 mW against 25, and its run prints the model's small-signal gain moved from 16.39 to 19.55 dB), and sequencer_dwell_seven fails logic_bench (70 failed checks).

Each whole-circuit self-test deck simulates 77.5 ns with the trapezoidal rule at reltol = 1e-3 and a 10 ps step limit (doc/notes/solver_settings.md). In this run, with one run on each of the two cores, a top bench took 7.1 to 7.5 minutes a corner with its trim search and railed run, and a window-moved deck 4.3 to 7.5 minutes, inside the 60 minutes a run that the configuration's patience of 2 allows.

## Self-test

A tester screens the saturated output power with the part in its socket and no RF probe. For each part it does the following.

1. Trim. At 27 C and 1.2 V it sets det_trim so that 0 dBm at rf_out steps det_out by V0 = 23.2 mV above its zero level (P0 = 0 dBm). The 0 dBm is the power that the amplifier itself delivers into the 50 ohm load at rf_out, with both stages on and the tone at rf_in set to give it. A tone injected into rf_out with the stages disabled gives a wrong trim, because rf_out is then far from 50 ohm and the detector's tap sees another level. Our benches apply the same 0 dBm to the detector alone, from a 50 ohm source into a 50 ohm load, which puts the same voltage on rf_out.
2. Zero. It reads det_out with both stages disabled (tx_on low, test_mode low). That is det_zero, and it is held for every later supply and temperature. The reading error of 2 dB at most holds for nominal devices. With device mismatch each part's zero level drifts away from the det_zero held from the trim as supply and temperature move, and near -5 dBm, where the step is only 7.3 mV, that drift makes some parts read more than 2 dB off away from 27 C and 1.2 V. The detector_mismatch bench samples mismatch at 27 C and 1.2 V only.
3. Thresholds. A reading is P0 + 10 log10((det_out - det_zero) / V0), so the level for a power P is det_zero + V0 10^((P - P0)/10). vth_lo is a quarter of the level for 8 dBm. vth_hi is a quarter of the level for 15.3 dBm + 20 log10(vdd / 1.2 V), which lies above the saturated output at that supply and below the detector's ceiling, so that a part whose detector has railed fails.
4. Sequence. With rst_n high and test_mode high, it applies the 0 dBm tone and the 500 MHz clock and raises start. The sequencer runs the 38 cycles below and sets done, with pass when the output lies inside the window and fail otherwise. Both enables stay on after done, so the tester can read det_out at leisure, until it lowers test_mode, resets or starts again.

As an example at tt, in the top bench of the run named under Results (its own trim, extracted cores), the trim lands at 0.467 V, det_zero is 0.144 V, vth_lo is 0.073 V and vth_hi 0.237 V, and the saturated output of 13.7 dBm sits at 0.182 V on the comparator's scale.

| Clock edge after the start edge S | Sequencer |
|---|---|
| S | both enables low |
| S+1 | en_drv high |
| S+9 | en_pwr high |
| S+9 to S+25 | vth_lo selected, dwell |
| S+25 | the comparator's decision against vth_lo is made |
| S+27 | that decision is stored, th_sel high (vth_hi) |
| S+35 | the comparator's decision against vth_hi is made |
| S+37 | that decision is stored, pass or fail and done set |

Each dwell is eight cycles (16 ns), which covers the bias settling of each stage (16 ns at most) and the detector's settling (10 ns at most). The decision that is stored comes from the edge that ends the dwell and passes two flip-flops, so the first comparison comes 32 ns after en_pwr. test_mode falling clears the sequence at once, without a clock. pass, fail and done hold through it, and clear only on reset or a new start.

## Real-number model

model/hyaxbandpa_model.sv is a real-number SystemVerilog model for chip simulations. The output tone is the input tone times the complex gain of the enable state (both off, driver only, both on), interpolated in AM/AM and AM/PM tables against input power. det_out settles first-order toward det_zero plus the trimmed square-law step of the output power, clipped at its ceiling, and cmp_out compares a quarter of it with the selected threshold on each rising clk edge. The model bench makes its tables at each corner from transistor runs of the whole circuit and of the detector, and compares the model with the transistors at drive levels between the table points. doc/notes/model.md describes the tables and the comparison.

## Curves

The curves come from the sign-off run named under Results and are drawn by doc/plots.py (`make plots RUN="..."`). The S-parameter, stability and power curves are on the extracted cores, and the detector's error curves on the detector's schematic alone. The layout pictures are drawn from the GDS by doc/layout_png.py.

![S-parameters at the four corners](img/sparam.png)

![Rollett K and mu from 1 to 30 GHz](img/stability.png)

![Output power and PAE against input power](img/power.png)

![AM/AM and AM/PM](img/am_pm.png)

![Detector reading error against output power](img/detector_error.png)

![driver_core layout](img/driver_core_layout.png)

![power_core layout](img/power_core_layout.png)

## Open items

- The comparator's decision from the clk pin takes 0.633 ns at ss_cold against the planned 0.5 ns (signoff/pending, three attempts in doc/notes/comparator_clock_pin.md). The port table gives 0.65 ns.
- The design is judged on Magic's extraction, and which device description silicon follows is not settled (doc/notes/device_description.md). The margin rows cover Cn 10 % over and 15 % under its drawn value. The kit's multi-finger card would put the pairs about 30 % over, and its pre_layout = 1 allowance up to about 19 % under.
- S11 meets its stretch row at tt only, and OP1dB at ff_cold (13.9 dBm) sits close to the detector's 14 dBm range.
- The model holds the gain flat above 4.5 dBm of input and leaves out the bias settling after an enable. Its idle supply power at 1.32 V is 26.1 mW (doc/notes/model_records.md). Its comparator decides 0.5 ns after the clock edge.
- The sequencer's asynchronous clear from rst_n and test_mode is timed on the assumption that the tester moves both in step with clk.
- CI took 3475 s on 8 cores against the 30-minute aim. The README gives each bench's time.
