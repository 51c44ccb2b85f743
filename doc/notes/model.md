# Real-number model

model/hyaxbandpa_model.sv stands in for the whole amplifier in chip simulations and in the self-test sequencer's testbench. It is a SystemVerilog module with real ports that runs in plain Icarus (`iverilog -g2012`). It carries no circuit of its own. Every number comes from a table file that the `model` bench writes from transistor simulations at the corner it runs at, so the model of a corner is only as good as that corner's tables.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| pin_dbm | in | real | available power of the 10 GHz tone at rf_in (dBm); -200 or less means no tone |
| en_drv, en_pwr | in | logic | stage enables, high is on |
| det_trim | in | real | static detector trim pin (V) |
| vth_lo, vth_hi | in | real | thresholds on the comparator's scale (V) |
| th_sel | in | logic | low selects vth_lo |
| clk | in | logic | comparator clock |
| pout_dbm | out | real | output power into 50 ohm (dBm), -200 with no tone |
| phase_deg | out | real | output phase relative to the input tone (deg) |
| det_out | out | real | detector output (V) |
| cmp_out | out | logic | comparator decision, low until 0.5 ns after the first clock edge |

The one parameter, `TABLES`, is the path of the table file. It is read once at time 0, and a missing or garbled file, a record out of order or a missing state stops the simulation with `$fatal`. Icarus 13 accepts only a literal for a string parameter of an instance (a parameter of the parent fails with "Unable to bind variable"), so a testbench that takes the path from outside passes it as a macro, as model/model_probe.sv does with `-DMODEL_TABLES='"path"'`.

The model also holds `supply_ma` and `supply_mw`, the supply current and power of the present state and drive, and `trimmed`, the det_trim that the tester's trim chose. A chip simulation can read them hierarchically for its power budget or to set the trim pin.

## Equations

The enables pick one of three tables: off (both low), drv (en_drv alone) or on (both high). The power stage alone is not characterized, so en_pwr without en_drv uses the off table and warns once. An enable at X or Z counts as low.

For an input level P_in, the gain G (dB), phase phi (deg) and supply current are interpolated linearly in P_in between the table points of the state, and held at the end values outside the table:

    pout_dbm  = P_in + G(P_in)
    phase_deg = phi(P_in)

The detector's static level is its zero level plus the square-law step, clipped at the ceiling:

    det_static = min(zero(trim) + v0(trim) * 10^((pout_dbm - p0) / 10), ceiling)

zero and v0 are interpolated linearly in det_trim between the trim records and held at the ends. Whenever an input changes, det_out starts a first-order step from its present value toward the new static level:

    det_out(t) = det_static + (det_out(t1) - det_static) * exp(-(t - t1) / tau)

The gain state changes at once when an enable moves, and the detector's first-order settling is the model's only transient. The bias settling of the cores after an enable (up to 16 ns by the dr9 rows) is folded into it rather than modelled, and tau comes from the detector's own step response (about 1 ns at tt). After an enable the model therefore settles sooner than the transistors. The sequencer's dwell of eight cycles (16 ns) after each enable covers both.

On each rising clk edge the comparator takes the exact settling curve at that instant, divides it by 4 (the rppd divider to det_half) and compares it with vth_lo or vth_hi as th_sel selects. cmp_out takes the decision 0.5 ns after the edge and holds it to the next decision. An unknown th_sel gives an unknown decision. det_out itself is refreshed every 10 ps for waveform viewers.

## Table file

The file is plain text with one record a line and '#' comment lines. tests/cases/model_tables_example.txt is a hand-written example with round numbers, and its header documents the format:

| Record | Fields | Meaning |
|---|---|---|
| vdd | V | supply the tables were made at |
| p0 | dBm | output power at which v0 is given |
| ceiling | V | highest det_out |
| tau | ns | detector settling time constant |
| trimmed | V | det_trim that the one-point trim at 27 C and 1.2 V chose |
| trim | det_trim, zero, v0 (V) | detector zero level and its step at p0 for one trim setting |
| gain | state, pin (dBm), gain (dB), phase (deg), supply (mA) | one point of the AM/AM and AM/PM table of a state |

Gain is the transducer gain, output power into 50 ohm over the available power of the 50 ohm source, and the phase is that of the output against the source's EMF. The supply current is what vsup delivers plus the two 50 uA references, as the power and quiescent benches count it.

## How the bench makes the tables

meas/model_bench.py is a command bench that runs once for each corner. Everything it writes goes into the run folder, and nothing is taken from another bench.

1. The detector alone is trimmed at 0 dBm, 27 C and 1.2 V with the detector bench's own functions, as the tester would (a part whose range misses V0 is left at the nearer end). At the corner's own temperature and supply it then reads the zero level and the 0 dBm step at det_trim = 0, at the tester's trim and at 1.2 V, and a step from no tone to 8 dBm. tau is the time after which that step, averaged over one period of the tone, stays within 1 % of its size, divided by ln(100). The ceiling is the zero level with the replica starved by the top bench's rail offset, so the loop rails.
2. The whole circuit (extracted cores where the configuration draws them) is taken to its operating point and a .ac at 10 GHz in each of the three states. The .ac gives the small-signal gain and phase, and the operating point the supply current.
3. With both stages on, one transient from the operating point steps the tone through the table's levels, on a 3 dB grid from -22.5 to 4.5 dBm, together with the midpoints that step 4 compares at every corner (-24, -3, 0 and 3 dBm). The first level is held 1.6 ns and every later one 1.5 ns, each step falls on a zero crossing of the tone, and each level is measured over its last 3 cycles. The .ac result is the table point at -25.5 dBm. The grid is offset by 1.5 dB, so the 0 dBm tester tone falls midway between two points.
4. The model is checked at levels that are not table points: -24 dBm as the small-signal point, every midpoint next to a point whose gain is more than 0.1 dB below small signal, and the 0 dBm tone. A compared level that the sweep of step 3 did not carry gets one more stepped transient for its state. The off states are checked at the tone only where their output would reach the detector's range (-5 dBm up). With the power stage off the output at 0 dBm is about -22 dBm at tt, and with both off about -65 dBm, so neither is compared, and their tables hold the .ac gain at both ends. The bench prints why.
5. The tables are written to model_tables.txt, and model/model_probe.sv runs the model against them in Icarus at every compared level. gain_error_db is the largest magnitude of model minus transistors, and phase_error_deg the same for phase.

The transients run at a 1 ps step. The bench prints how far each level still moves: level_drift_db is the largest change of gain when the measured window is moved 0.3 ns earlier. Until the fifth release every level was a transient of 2.5 ns from its own operating point, measured over its last 1 ns, and level_drift_db moved that window 0.5 ns. doc/notes/solver_settings.md compares the two ("Model bench as one stepped sweep").

The first version of the bench ran its transients one after the other with `alter` and no `reset`. From the second level on, the circuit came up with 7 to 8 mA more supply current and up to 3.3 dB more gain (23.2 dB at -19.5 dBm), and level_drift_db read 1.19 dB. Model and transistors still agreed to 0.09 dB, because table and check points were wrong in the same way. Each transient now starts with `reset`, as in the power bench, and the table then agrees with the power bench's sweep (19.93 dB at -19.5 dBm against 19.90 dB at -20 dBm).

## Results

Figures from the model bench in the `.ci/run` of commit 566aaa6 at tt and ss_hot (driver_core and power_core as Magic extracts them, the detector, threshold_select and comparator as schematics). ss_hot is 1.08 V and 85 C.

| Figure | tt | ss_hot | Row |
|---|---|---|---|
| gain_error_db (dB) | 0.081 | 0.146 | model_gain_agreement, at most 0.5 |
| phase_error_deg (deg) | 0.58 | 0.62 | model_phase_agreement, reported |
| pdc_idle_mw (mW) | 22.02 | 16.51 | model_idle_power, at most 25 at tt |
| gain_ss_db (dB) | 16.39 | 13.62 | |
| pout_tone_dbm (dBm) | 13.69 | 12.13 | |
| compared_points | 4 | 4 | |
| level_drift_db (dB) | 0.044 | 0.035 | |
| pout_tone_drv_dbm (dBm) | -25.7 | -18.2 | |
| pout_tone_off_dbm (dBm) | -70.4 | -52.9 | |
| det_trim_v (V) | 0.4670 | 0.5430 | |
| det_zero_v (V) | 0.1435 | 0.1555 | |
| det_v0_v (V) | 0.02329 | 0.02309 | |
| det_tau_ns (ns) | 1.09 | 1.65 | |
| det_ceiling_v (V) | 1.132 | 1.002 | |
| det_tone_v (V) | 0.700 | 0.541 | |
| cmp_lo_ok, cmp_hi_ok | 1, 1 | 1, 1 | |

The zero level, v0 and ceiling are those of the detector at the corner's own temperature and supply, with det_trim where the trim at 27 C and 1.2 V left it. In the same run tau is 1.01 ns at ss_cold and 0.73 ns at ff_cold. The gain at each compared level:

| Level (dBm) | tt model (dB) | tt transistors (dB) | ss_hot model (dB) | ss_hot transistors (dB) |
|---|---|---|---|---|
| -24 | 16.441 | 16.461 | 13.657 | 13.668 |
| -3 | 15.820 | 15.900 | 13.800 | 13.946 |
| 0 | 13.688 | 13.729 | 12.129 | 12.195 |
| 3 | 11.183 | 11.214 | 9.841 | 9.882 |

At both corners the model reads a little low at every compressed midpoint, because the gain falls faster with each step and linear interpolation between points on a curve that bends down lies below it. The worst is at -3 dBm, where compression begins.

The largest phase difference is at the small-signal point, where the .ac phase (-114.3 deg at tt) and that of the first transient (-115.4 deg at -22.5 dBm) differ by 1.1 deg. The output at the tone agrees with the top bench's whole-circuit run of the same CI run (13.69 against 13.67 dBm at tt, 12.13 against 12.11 dBm at ss_hot).

When it first ran, with one transient a level, the bench took 9 min 27 s at tt and 9 min 2 s at ss_hot, all of it CPU time of one core, on a shared machine with three to four other jobs. About 32 s went to each 2.5 ns transient, which is 13 s of CPU per ns of RF against 8.6 s on an idle core, so alone the bench took about 6 minutes then. The detector's part took about 50 s of it.

## What the model leaves out

- Frequency. Every table is at 10 GHz, and the model knows no bandwidth, input match or harmonics.
- Supply and temperature within a run. A table holds one corner, and another supply or temperature needs its own table (make model-records does that for the records).
- The power stage alone, and the driver-only and off states at high drive, where the tables are linear. Their output stays far below the detector's range.
- The tester's load on det_out. On silicon det_out hangs off the detector through 100 kohm, so a 20 pF tester load adds a 2 us time constant. The model's det_out is the detector's inner level, which the comparator reads.
- The comparator's offset, noise, metastability and the spread of its decision time (at most 0.5 ns by row dr7_decision_time).
- The bias settling after an enable (see Equations).
