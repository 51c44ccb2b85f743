# hyaxbandpa

hyaxbandpa is the 10 GHz transmit power amplifier of a wearable Doppler radar, designed at transistor level on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos, cap_cmim, rppd) and run from a single 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). A single-ended 50 ohm input is split by an input balun, amplified by two capacitively neutralized differential common-source stages, and recombined by an output balun into a 50 ohm load. A square-law detector on the output gives the production tester a DC level, and a clocked comparator checks that level against one of two tester thresholds, so that output power can be screened without an RF probe.

This is the first release: every block is transistors, simulated as schematics at the typical, slow and fast corners. Layout, the real-number model and the self-test sequencer come in later releases.

## Block diagram

```
          balun_in        driver_core          transformer_inter      power_core           balun_out
rf_in --> [1:2, Q 10] --> [class A pair, Cn] --> [2:2, Q 10] ------> [class AB pair, Cn] --> [2:1, Q 10] --> rf_out --> 50 ohm
              | drv_ct        ^      ^               | pwr_ct   | vdd     ^      ^              | vdd            |
              +-<- bias ------+      iref_drv        +-<- bias -+---------+      iref_pwr                        |
                                     en_drv                                      en_pwr             detector <---+ <-- det_trim
                                                                                                       | 100 kohm --> det_out (test pin)
                      vth_lo, vth_hi --> threshold_select --> comparator <-- det_half (2:1) ------------+
                                               ^ th_sel           | <-- clk
                                                                  +--> cmp_out
```

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), made by `make check` (`signoff run`) on commit b894f7c in a fresh clone. Empty cells are corners at which the specification does not set the row.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 10 GHz (dB) | at least 12 | 18.72 | 14.42 | 17.13 | 22.39 |
| S21 at 10 GHz, worst of 30 mismatch samples (dB) | at least 11 | | 13.66 | 16.25 | |
| Rollett K, least from 1 to 30 GHz | above 1 | 1250 | 5.56 | 7.50 | 5.86 |
| mu, least from 1 to 30 GHz | above 1 | 1.017 | 1.014 | 1.014 | 1.021 |
| S11 from 9.5 to 10.5 GHz (dB), stretch | below -10 | -10.57 | -7.83 | -7.32 | -7.32 |
| OP1dB at 10 GHz (dBm) | at least 8 | 11.40 | 10.50 | 10.66 | 11.47 |
| PAE at OP1dB (%) | at least 10 | 27.5 | 25.8 | 27.7 | 26.2 |
| Peak PAE (%), stretch | at least 18 | 32.4 | | | |
| Power stage peak Vds over the sweep to +2 dBm in (V), reported | none | 2.95 | 2.23 | 2.54 | 3.64 |
| Quiescent supply power (mW) | at most 25 | 22.1 | | | |
| Detector reading error, -5 dBm to 14 dBm, after the trim (dB) | at most 2 | 0.79 | 0.70 | | 1.42 |
| Detector settling to 1% (ns) | at most 10 | 7.67 | 8.51 | 7.11 | 6.24 |
| Whole circuit, 0 dBm tone: output power (dBm) | at least 8 | 14.10 | 11.99 | 13.20 | 15.38 |
| Whole circuit: cmp_out right with vth_lo (8 dBm) selected | 1 | 1 | 1 | 1 | 1 |
| Whole circuit: cmp_out right with vth_hi (top of range) selected | 1 | 0 | 1 | 1 | 0 |

The S21 peak lies near 11 GHz, because the interstage is tuned high on purpose (see Signal path). The peak drain-source voltage of the power pair is well above the 1.5 V that the kit's model card gives for sg13_lv at every corner, and reaches 3.6 V at ff_cold in deep compression. It is the main reliability risk of the design, and it is reported, not limited, as the specification asks.

![S-parameters at the four corners](doc/img/sparam.png)

![Power sweep at the four corners](doc/img/power.png)

The plots are drawn by doc/plots.py (`make plots RUN="..."`) from the same run.

### Open items

signoff/pending lists everything that is not met or not built, and CI prints it. In this release:

- With the specification's 0 dBm tester tone, the amplifier is saturated (12.0 to 15.4 dBm out). The detector's output reaches the top of the comparator's input range (0.35 V on the half scale) at about 13.8 dBm, so at tt and ff_cold no threshold can sit above the output, and the self-test window cannot bracket it there. A second detector at a third of the scale fitted the range but missed the reading error by 2.3 dB at ss_hot, through its zero level's supply drift (doc/notes/detector_output_scale.md).
- The driver's own compression at OP1dB is 0.63 dB at ss_cold and 0.69 dB at ff_cold, against 0.5 dB.
- The detector device is 1 um long and the kit's xschem symbol gives the quasi-static model. A scratch comparison with the non-quasi-static model showed 4 to 14 % more rectification, rising with temperature, or about 0.4 dB of extra slope over temperature after the trim. This was not run in the detector bench (doc/notes/detector_quasi_static_model.md).
- The input match misses the S11 stretch row at the slow and fast corners, where the MIM corner moves the resonance.
- Layout of both cores, the real-number model and the self-test sequencer come in the next releases.

## Design

### Signal path

Both stages are differential NMOS pairs at 0.13 um. The driver (class A, 96 um a side) runs at about 8.8 mA and the power pair (class AB, 160 um a side) at about 7.1 mA quiescent. Each pair carries two cross-coupled cap_cmim neutralization capacitors, from the drain of one side to the gate of the other, which cancel the differential part of Cgd. They were sized, as in "A Two-Stage X-Band 20.7-dBm Power Amplifier in 40-nm CMOS Technology" (Section 2.2), at the minimum of the pair's simulated S12: 36 fF for the driver and 59 fF for the power pair. The `neutralization` bench repeats that sweep every run and prints the optimum beside the schematic's value.

The baluns and the interstage transformer are lumped models of coupled windings (ngspice K elements) with no node shared between primary and secondary, so the drain supply tap never touches the gate bias tap. A tapped winding is two halves coupled at 0.7, as in an interleaved winding. The primary-to-secondary coupling is 0.75. Each winding has 0.5 ohm per nH of series resistance and a parallel resistance that sets its Q to 10 at 10 GHz, and the `winding_q` bench reads those element values back. transformer_inter has no tuning capacitor. The power pair's gate capacitance, which grows with drive, pulls the interstage resonance from about 11 GHz toward 10 GHz and so cancels most of the driver's soft compression (see doc/notes/power_stage_common_mode_compression.md).

### Bias

Each core takes the 50 uA bench reference into a long-channel diode, scales it up ten times into a PMOS mirror, and copies it into a bias diode that is a fixed fraction of the pair (1/8 for the driver, 1/5.7 for the power pair). The ratio was set from a DC sweep with the pair's drains at vdd, because the pair sits at a higher drain voltage than its diode. The bias reaches the secondary's center tap through about 540 ohm of rppd, and the tap is decoupled by 1.5 pF behind 10 ohm. With the enable low the PMOS mirror is switched off, the bias diode is pulled to vss and the reference still flows through its own diode.

### Detector

The detector samples rf_out through a capacitive tap of 45 fF in series (about 1:9), so its device stays in square law up to 14 dBm. A plain square law on a resistor would follow the kit's mobility and drift by about 1.9 dB from 27 to 85 C, so the detector is a balancing loop instead. The tapped device and an identical replica drive a three-stage amplifier, whose output is fed back through a resistor divider into the detector's source until the two average currents are equal. The output then depends on the RF swing and the device's overdrive, and the overdrive is held nearly constant over temperature by a gate bias taken from a two-diode stack mixed with a flat reference. A beta-multiplier with a start-up circuit feeds both. The replica's source network sets a positive zero level of about 0.13 V, and det_trim moves the overdrive for the one-point trim. An RC filter removes the 10 and 20 GHz ripple, a 2:1 rppd divider feeds the comparator (det_half), and the test pin det_out hangs off the inner node through 100 kohm, so the tester's 20 pF never slows the node that the comparator reads. The detector draws about 0.45 mA. The notes doc/notes/detector_*.md follow the failures met on the way.

### Threshold select and comparator

Two CMOS transmission gates pick vth_lo (th_sel low) or vth_hi. The comparator is a static PMOS preamplifier (gain about 3.5 at ss_cold) ahead of a PMOS-input StrongARM latch, whose outputs set an SR latch directly. The preamplifier keeps the StrongARM's input level where it integrates fastest and shields the thresholds from kickback. The latch NMOS are 0.3 um long, because the kit's NMOS conducts several times more at that length near threshold than at 0.13 um. cmp_out is high when det_half is above the selected threshold. doc/notes/comparator_decision_time.md records how the decision time was brought under 0.5 ns at ss_cold.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | in | 50 ohm | RF input, single-ended |
| rf_out | out | 50 ohm | RF output, single-ended |
| vdd, vss | supply | 1.08 to 1.32 V | one rail for every block |
| iref_drv, iref_pwr | in | 50 uA | reference currents, sourced into the pin |
| en_drv, en_pwr | in | logic | stage enables, high is on |
| det_trim | in | 0 to vdd | static detector gain trim |
| det_out | out | about 0.13 to 1.1 V | detector DC output for the tester, through 100 kohm |
| vth_lo, vth_hi | in | 0.02 to 0.35 V | thresholds on the comparator's half scale |
| th_sel | in | logic | low selects vth_lo |
| clk | in | 500 MHz | comparator clock |
| cmp_out | out | logic | high when det_out / 2 is above the selected threshold, valid from 0.5 ns after a rising clk edge to the next |

A reading of output power is P0 + 10 log10((det_out - det_zero) / V0), where det_zero is det_out read once with both stages disabled at the trim (27 C, 1.2 V), and V0 is the step that the trim sets at P0 = 0 dBm.

## Using it

The project needs these tools on the machine:

- `signoff`, the sign-off command, which runs every bench at the corners in signoff/hyaxbandpa.limits.toml and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending, its verdict is SIGNOFF OPEN.
- ngspice 45 with the kit's OSDI models, xschem 3.4, and the IHP SG13G2 kit under $PDK_ROOT.
- Python 3 with NumPy and pytest, for the measurement scripts in meas/ and their tests, and matplotlib for `make plots`.

Two commands do all the work:

```
make main     # the whole circuit at typical: 0 dBm tone, enables, clock and comparator; prints its figures
make check    # netlists, the measurement tests, signoff run on every configuration, then signoff/pending
```

`make check` is what CI runs (.ci/run installs the Python packages first and prints the wall time). To run one bench at one corner while designing, use `signoff sim signoff/hyaxbandpa.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells (driver_core, power_core, detector, threshold_select, comparator) and the SPICE levels above them (lumped passives, wire loads, decoupling, the top cell hyaxbandpa) |
| benches/ | ngspice decks, one for each bench, and the shared bench sources in fixture.spice |
| meas/ | measurement scripts that turn the decks' waveforms into figures (tone power, OP1dB, PAE, K and mu, detector reading, settling) |
| tests/ | tests of the measurement scripts, their input cases, and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the notes on design failures |
