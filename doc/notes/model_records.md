# Model records

`make model-records` makes the records that are too long for CI with the real-number model. It runs the model bench at tt (process tt) at 1.2 V and 27 C, at 1.08 and 1.32 V, and at -20 and 85 C, and each of those runs writes its own tables from its own transistor simulations. meas/model_records.py then steps the model in Icarus through every state from -30 to +6 dBm in 0.5 dB steps, 219 points for each table. The tables, logs and curves stay under build/model_records:

| Path | Contents |
|---|---|
| runs/nominal, runs/supply, runs/temperature | the bench's run folders (spec/model/tt, tt_vdd_1.08, ...), with model_tables.txt |
| nominal.log, supply.log, temperature.log | what `signoff sim` printed for each |
| curves/RUN/model_curves.csv | state, pin_dbm, pout_dbm, gain_db, phase_deg, supply_ma, supply_mw, det_out_v |
| curves/summary.csv | one line for each run at a glance |

The commands that the target runs are

```
signoff sim signoff/hyaxbandpa.toml model --corner tt --samples 0 -j 2 --out build/model_records/runs/nominal
signoff sim signoff/hyaxbandpa.toml model --corner tt --samples 0 --at vdd=1.08,1.32 -j 2 --out build/model_records/runs/supply
signoff sim signoff/hyaxbandpa.toml model --corner tt --samples 0 --at temp=-20,85 -j 2 --out build/model_records/runs/temperature
python3 meas/model_records.py build/model_records/curves TABLES...
```

`MODEL_RUNS=nominal` keeps it to the first run. A row missed off the nominal supply or temperature is printed and does not fail the target, because the rows are set at the corners. A run that gives no figure, or a model run that fails, does.

## Results

All five runs were made, with driver_core and power_core as Magic extracts them and the rest as schematics. The bench's own figures for each:

| Run | gain_error_db | gain_ss_db | pout_tone_dbm | pdc_idle_mw | det_zero_v | det_v0_v | det_tau_ns | det_ceiling_v |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.080 | 19.57 | 14.10 | 22.01 | 0.1314 | 0.02329 | 1.02 | 1.133 |
| 1.08 V | 0.088 | 18.27 | 13.10 | 17.99 | 0.1309 | 0.02366 | 1.04 | 1.013 |
| 1.32 V | 0.076 | 20.64 | 14.98 | 26.08 | 0.1313 | 0.02296 | 1.03 | 1.253 |
| -20 C | 0.068 | 20.01 | 14.29 | 21.60 | 0.1323 | 0.02366 | 1.22 | 1.140 |
| 85 C | 0.108 | 18.67 | 13.79 | 22.44 | 0.1326 | 0.02255 | 1.50 | 1.126 |

The model agrees with the transistors within 0.11 dB on gain in every run. The trim stays where the 27 C, 1.2 V trim put it (0.4631 V), as on a tested part.

At 1.32 V the model's idle supply power is 26.08 mW, above the 25 mW to which row model_idle_power holds it at 1.2 V. That row, like the quiescent row of the specification, is set at typical only, so `signoff sim` reports it as missed at 1.32 V, and the target prints that line.

From the dense curves (curves/summary.csv), with both stages on:

| Run | OP1dB (dBm) | Output at 0 dBm (dBm) | Phase at 0 dBm (deg) | Supply at 0 dBm (mW) | det_out at 0 dBm (V) | Reading error at 0 dBm (dB) |
|---|---|---|---|---|---|---|
| tt | 12.96 | 14.10 | -146.4 | 77.3 | 0.743 | 0.000 |
| 1.08 V | 12.08 | 13.10 | -147.5 | 62.4 | 0.625 | 0.064 |
| 1.32 V | 13.77 | 14.98 | -145.4 | 93.3 | 0.870 | -0.063 |
| -20 C | 13.18 | 14.29 | -147.4 | 80.2 | 0.781 | 0.076 |
| 85 C | 12.68 | 13.79 | -145.6 | 73.0 | 0.684 | -0.133 |

OP1dB from the model's tt curve is 12.96 dBm, against 13.04 dBm from the power bench's transistor sweep at tt in the README. The reading error is the tester's reading, P0 + 10 log10((det_out - det_zero) / V0) with P0, det_zero and V0 of the tt run, less the true output power. The model's detector is an exact square law, so this error holds only the drift of the zero level and of v0 with supply and temperature. The square law's own deviation is in the detector bench's error figures, not here.

Above 4.5 dBm of input, the top of the tables, the model holds the gain flat, so its output rises dB for dB there (15.9 dBm at 6 dBm in at tt). The dense curves beyond 4.5 dBm show that extrapolation, not the amplifier.

## Run log

The nominal run was first made with `make model-records MODEL_RUNS=nominal`. Its curves step failed with "model_probe.vvp: Unable to open input file", because the probe ran in a relative folder. After that was fixed, `make model-records MODEL_RUNS="supply temperature"` made the other four runs in 19 min 25 s (two at a time). It exited 1 because the target then still counted the row missed at 1.32 V as a failed run. The whole target was then run once more as it stands, with `make model-records`. That run took 27 min 17 s (44 min of CPU), printed the row missed at 1.32 V, and ended with exit status 0. It gave exactly the same figures as the earlier runs, and those are the figures above.
