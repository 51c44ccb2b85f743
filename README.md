# hyaxbandpa

hyaxbandpa is the 10 GHz transmit power amplifier of a wearable Doppler radar, designed at transistor level on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos, cap_cmim, rppd) and run from a single 1.2 V rail (1.08 to 1.32 V, -20 to 85 C). A single-ended 50 ohm input is split by an input balun, amplified by two capacitively neutralized differential common-source stages, and recombined by an output balun into a 50 ohm load. A square-law detector on the output gives the production tester a DC level, and a clocked comparator checks that level against one of two tester thresholds, so that output power can be screened without an RF probe.

This is the fifth release. The specification was completed in the third, and every binding row is simulated with both neutralized cores drawn in KLayout and extracted, at the typical, slow and fast corners. The fourth release gave the amplifier margin against its neutralization being wrong (Cn 10 % over or 15 % under), settled which device description the design is judged on, re-centred the lumped passives on the extracted cores and timed the comparator from its clk pin. This release cuts the simulation time of CI, which a two-core machine must fit into its two-hour limit: the power bench runs its sweep as one stepped transient, the model bench steps its levels the same way, cm_stability kicks each pair in a short run of its own and runs its tone runs on a fixed step, the self-test decks integrate with the trapezoidal rule, the bias step deck takes longer steps, and both cores draw their bias mirrors in wide fingers, so that every whole-circuit run evaluates 64 fewer transistors (doc/notes/solver_settings.md, doc/notes/mirror_fingers.md). After that release the detector's step bench came to trim each process as the tester does and to step to the top of the range over which the reading is judged, and the detector's loop was changed so that it settles there (doc/notes/detector_settling_top.md). The detector, the threshold selector and the comparator stay schematics with estimated wire loads. A self-test sequencer in SystemVerilog runs the tester's window check. It has its own self-checking testbench and reset test in Icarus, goes through the kit's stock OpenROAD flow, and runs inside the whole-circuit ngspice run at every corner through d_cosim. A real-number SystemVerilog model of the amplifier and its detector, with tables made at each corner from transistor runs, serves chip-level simulation. doc/datasheet.md is the datasheet.

## Block diagram

```
          balun_in        driver_core          transformer_inter      power_core           balun_out
rf_in --> [1:2, Q 10] --> [class A pair, Cn] --> [2:2, Q 10] ------> [class AB pair, Cn] --> [2:1, Q 10] --> rf_out --> 50 ohm
              | drv_ct        ^      ^               | pwr_ct   | vdd     ^      ^              | vdd            |
              +-<- bias ------+      iref_drv        +-<- bias -+---------+      iref_pwr                        |
                                     en_drv                                      en_pwr             detector <---+ <-- det_trim
                                                                                                       | 100 kohm --> det_out (test pin)
                      vth_lo, vth_hi --> threshold_select --> comparator <-- det_half (4:1) ------------+
                                               ^ th_sel           | <-- clk
                                                                  +--> cmp_out
```

## Results

The figures of this section come from one `.ci/run` of commit 566aaa6 in a fresh clone with an empty HOME and ../shared beside it, run as a two-core machine runs it (`taskset -c 0,1 .ci/run`; signoff takes its workers from the processor affinity). It ended SIGNOFF OPEN with exit 0 in 5104 s on two cores, over the 4500 s that CI aims at there and the specification's aim of 1800 s: 4700 s for the rows, 331 s for the planted faults and the rest for the tests, DRC, LVS and extraction. driver_core and power_core each end SIGNOFF PASS on their own configurations (DRC, LVS, extraction and the isolation of the pair alone). 81 of 82 rows are met; only dr7_decision_time, which is pending, is not. The amplifier's, the comparator's and the sequencer's figures equal those of the earlier two-core run of c5d30c5, and the detector's figures and the supply powers moved with the detector's new loop. The last item under Open items says why this run took longer.

In that run both cores are simulated as Magic extracts them (capacitance only), the detector, threshold_select, comparator and the kit's standard cells as schematics, and the sequencer as RTL in Icarus. The sign-off table labels the top level's netlist "schematic", but its cells.spice carries both cores as extracted by Magic. doc/datasheet.md gives the main rows at every corner, and the run's build/signoff/hyaxbandpa/spec/table.md lists every row. The table below gives the worst corner of the main rows from the same run.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| S21 at 10 GHz (dB) | at least 12 | 13.62 | ss_hot |
| S21 at 10 GHz, 30 mismatch samples (dB) | at least 11 | 13.26 | ss_hot |
| Rollett K and mu, least from 1 to 30 GHz | above 1 | 33.9 and 1.0125 | ff_cold, ss_cold |
| K and mu with Cn 10 % over, and at 1.32 V | above 1 | 5.71 and 2.16, mu 1.0125 | ss_cold |
| K and mu with Cn 15 % under | above 1 | 3.61 and 1.0126 | ff_cold, ss_hot |
| OP1dB (dBm) | at least 8 | 11.99 | ss_hot |
| PAE at OP1dB (%) | at least 10 | 28.2 | ss_hot |
| Quiescent supply power (mW) | at most 25 | 22.2 | tt |
| Detector reading error after the trim, nominal devices (dB) | at most 2 | 1.43 | ff_cold |
| Detector settling within 1 % of its final value at det_half, after a step from no tone to 8 dBm and to 14 dBm (ns) | at most 10 | 6.57 and 5.88 | ss_hot |
| Whole circuit, 0 dBm tone, output power (dBm) | at least 8 | 12.11 | ss_hot |
| Self-test pass, fail, done: tester's window / window wholly above the output / wholly below it | 1, 0, 1 / 0, 1, 1 / 0, 1, 1 | as the limit | all four |
| Model gain against transistors (dB) | at most 0.5 | 0.146 | ss_hot |
| Sequencer: logic failures, unknown outputs after reset, flow violations | 0 | 0, 0, 0 | |
| Sequencer: worst setup and hold slack (ns) | at least 0 | 0.289, 0.031 | slow, fast |
| Driver's own compression at OP1dB (dB) | at most 0.5 | 0.416 | ss_hot |
| Comparator decision from the clk pin, 2.5 mV overdrive (ns) | at most 0.5 | 0.633, missed | ss_cold |
| S11 from 9.5 to 10.5 GHz (dB), stretch | at most -10 | -7.16, missed (tt -10.54) | ss_cold |

All four planted faults were caught in that run (331 s). driver_cn_uncrossed fails k_min (K = 0.76 at ss_cold), detector_feedback_open fails detector_step_response (a step of 0.71 mV against 20 mV at ff_cold), power_mirror_ratio fails model_idle_power (28.7 mW against 25, and its run prints the model's small-signal gain moved from 16.39 to 19.55 dB), and sequencer_dwell_seven fails logic_bench (70 failed checks).

In that run S21 peaks at 10.0 GHz at every corner on the bench's 0.1 GHz grid, and the input match is centred at 10.0 GHz at tt (9.7 to 10.2 GHz at the other corners). The power pair's peak drain-source voltage (2.72 V at ff_cold over the sweep, same run) is above the 1.5 V that the kit's model card gives for sg13_lv at every corner. It is the main reliability risk of the amplifier, and it is reported, not limited, as the specification asks.

![S-parameters at the four corners](doc/img/sparam.png)

![Power sweep at the four corners](doc/img/power.png)

The plots are drawn by doc/plots.py (`make plots RUN="..."`) from the same run, and the datasheet shows the rest (stability, AM/PM and the detector's error). The power bench measures -30 dBm and -5 to +2 dBm, so the curves leave the levels between them out.

Each bench's CPU-minutes in that run: signoff ran two runs at a time, one on each core, and every run is one ngspice thread (or one Python or Icarus process), so a run's span from its first to its last file is its time on a core. The last column gives the same bench in the two-core CI run of c5d30c5, on a faster machine and before the detector's new loop and step bench.

| Bench | Runs | Minutes summed | tt | ss_hot | ss_cold | ff_cold | Other runs | c5d30c5, summed |
|---|---|---|---|---|---|---|---|---|
| top (trim search, railed run and self-test) | 4 | 29.4 | 7.4 | 7.1 | 7.4 | 7.5 | | 16.1 |
| model | 4 | 22.6 | 5.2 | 5.5 | 5.8 | 6.2 | | 10.0 |
| selftest_above | 4 | 22.1 | 5.0 | 4.3 | 7.5 | 5.4 | | 11.4 |
| selftest_below | 4 | 20.2 | 5.3 | 4.6 | 5.0 | 5.4 | | 11.4 |
| power | 4 | 15.8 | 4.1 | 3.7 | 4.0 | 4.0 | | 9.1 |
| cm_stability | 5 | 13.0 | 2.4 | 2.4 | 2.7 | 2.8 | 2.6 at ss_cold, 1.32 V | 6.4 |
| detector | 3 | 9.6 | 3.0 | 3.2 | | 3.5 | | 6.6 |
| detector_mismatch, 30 samples at tt | 30 | 5.5 | | | | | 5.5 | 4.1 |
| quiescent | 4 | 4.0 | 0.8 | 1.5 | 0.8 | 1.0 | | 1.7 |
| detector_step (trim search, steps to 8 and 14 dBm) | 5 | 3.8 | 0.7 | 0.8 | 0.8 | 0.9 | 0.7 at ff, 85 C, 1.08 V | 0.6 |
| sparam, with 30 mismatch samples at ss_hot and 30 at ss_cold | 66 | 2.9 | under 0.1 each | | | | 2.8 | 2.2 |
| flow | 1 | 2.5 | 2.5 | | | | | 1.7 |
| bias_step | 4 | 2.0 | 0.5 | 0.5 | 0.5 | 0.5 | | 1.2 |
| neutralization | 1 | 0.9 | 0.9 | | | | | 0.7 |
| comparator_decision, threshold_settle, sparam_margin, winding_q, logic | | 1.6 in all | | | | | | 0.8 in all |
| fault power_mirror_ratio (runs the model bench at tt) | 1 | 5.2 | | | | | | 3.3 |
| fault detector_feedback_open (runs detector_step at the four corners) | 1 | 1.8 | | | | | | under 0.5 |
| the other two faults | 2 | 0.3 in all | | | | | | under 0.5 in all |

The rows' runs sum to 156 minutes, about 78 minutes on two cores, which is the 4700 s that the rows took. `make main` runs the top bench at tt alone; in the run above that bench took 7.4 minutes.

### Open items

signoff/pending lists everything that is not met or not built, and CI prints it. In this release:

- The comparator's decision takes 0.633 ns from the clk pin at ss_cold and 2.5 mV of overdrive (CI run of c5d30c5), against the 0.5 ns that the plan sets (row dr7_decision_time, in signoff/pending). It used to be timed from the clock buffer's output inside the IP. Three attempts are recorded in doc/notes/comparator_clock_pin.md, and the port table states the measured time. Closing it needs a latch that decides in about 0.4 ns from a sharp clock edge at 1.08 V and -20 C. The real-number model still decides 0.5 ns after the edge.
- The input match meets the S11 stretch row at tt only (-10.54 dB, sparam bench in the CI run of c5d30c5). The MIM spread moves its centre by about 3 %, so the other corners reach -7.2 to -8.1 dB in the same run. Three attempts are recorded in doc/notes/passive_centring.md.
- We judge the design on Magic's extraction, whose per-finger devices follow PSP's own scaling (doc/notes/device_description.md). Whether silicon does is not settled. On the kit's multi-finger card the pairs would be about 30 % over-neutralized (neutralization bench, CI run of c5d30c5), which is beyond the 10 % that the margin rows cover, and if the kit's pre_layout = 1 allowance holds beyond Magic's wiring they would be up to about 19 % under-neutralized (`make device-cgd` on commit 686ada2), a little beyond the 15 % covered. A test structure with both pairs' fingers should settle it before tape-out. The schematic view, which has no wiring, is stable at every corner and at 1.32 V in the same schematic run, but its S21 at ss_hot is 10.6 dB (`signoff sim ... sparam --schematic` on the design of commit 45a5292), because the passives are centred on the extraction.
- OP1dB at ff_cold is 13.90 dBm (power bench, CI run of c5d30c5), close to the 14 dBm up to which the detector is judged (row r3_op1db_in_detector_range).
- Every block's shortest testbench holds its rows at the crossings of `make crossings` (doc/notes/crossings.md), except dr7_decision_time, which is open at ss_cold already and reads up to 0.593 ns at the crossings (scratch configuration on commit 826c4af). In the fourth release sparam and sparam_margin ran again at the four crossings on 4b9c32b, and comparator_decision at all twelve in a scratch configuration. In this release cm_stability, with its new deck, ran at the four crossings and at 1.32 V at each on c5d30c5, and met its rows everywhere. detector_step, with each process's own trim and the step to 14 dBm, ran at all twelve crossings on b63204d (schematic) and met its rows there. bias_step and threshold_settle were last run at the crossings on earlier commits. The closest row is S21 at ss_bcs_hot_low (12.42 dB, sparam crossing run on 4b9c32b).
- The comparator is specified at 2.5 mV of overdrive, and at 2.0 mV it made wrong decisions at several corners in the runs of doc/notes/comparator_wire_load.md, with the comparator of the third release. The headroom row for vth_hi covers it with 20 mV.
- The detector device is 1 um long and is simulated with the quasi-static model. A scratch comparison with the non-quasi-static model, recorded in its note, showed 4 to 14 % more rectification, rising with temperature (doc/notes/detector_quasi_static_model.md).
- The model holds the gain flat above its last table point (4.5 dBm in) and leaves out the bias settling after an enable (doc/notes/model.md, doc/notes/model_records.md).
- CI on two cores took 5104 s (85 minutes) in the run named under Results, over the 75 minutes that CI aims at on two cores and the specification's 30 minutes, and within the two-hour limit. With the detector's old loop and step deck, CI took 2781 s for c5d30c5 and 3024 s for 312a5ce on a faster machine, against 7632 s for commit 1930b93 measured the same way. The machine was slower this time: the benches whose decks and cells did not change took 1.7 to 2.3 times their CPU-minutes of the c5d30c5 run (table under Results), and the power bench alone at tt and ss_hot on an idle two-core affinity afterwards took 3.8 minutes a corner against 2.3 then. The detector's new trim search in detector_step and its fault add about 4 CPU-minutes. The self-test decks (top, selftest_below, selftest_above: 71.7 of the 156 CPU-minutes) set the time; each simulates 77.5 ns of the whole circuit with the sequencer, which the self-test itself fixes. cm_stability's tone rows moved by more than a tenth of their margin with the shorter deck of the fifth release, because the old deck's figure was solver residue; the deck is kept on a comparison with a tighter fixed-step run, which doc/notes/solver_settings.md records beside the old figures.

## Design

### Signal path

Both stages are differential NMOS pairs at 0.13 um. The driver (class A, 96 um a side) runs at 8.73 mA and the power pair (class AB, 160 um a side) at 7.04 mA quiescent (quiescent bench at tt in the CI run of c5d30c5, extracted cores). Each pair carries two cross-coupled cap_cmim neutralization capacitors, from the drain of one side to the gate of the other, which cancel the differential part of Cgd. As in "A Two-Stage X-Band 20.7-dBm Power Amplifier in 40-nm CMOS Technology" (Section 2.2), they sit at the minimum of the pair's simulated S12. On the kit's multi-finger card that minimum is at 36 fF for the driver and 59 fF for the power pair (neutralization bench at tt, CI run of c5d30c5), and on the schematic, which has one device a finger but no wiring, at 44.0 fF and 72.5 fF (`make device-cgd` on commit 686ada2). On the drawn cores, which is what the specification's rows are judged on, it is at 47 fF and 77 fF, and both cores carry Cn within 0.2 % of it (neutralization bench at tt, CI run of c5d30c5; see Layout). The `neutralization` bench prints both optima every run, and its rows hold Cn within 5 % of the extracted one.

The baluns and the interstage transformer are lumped models of coupled windings (ngspice K elements) with no node shared between primary and secondary, so the drain supply tap never touches the gate bias tap. A tapped winding is two halves coupled at 0.7, as in an interleaved winding. The primary-to-secondary coupling is 0.75. Each winding has 0.5 ohm per nH of series resistance and a parallel resistance that sets its Q to 10 at 10 GHz, and the `winding_q` bench reads those element values back. transformer_inter has no tuning capacitor. The power pair's gate capacitance, which grows with drive, pulls the interstage resonance from about 11 GHz toward 10 GHz and so cancels most of the driver's soft compression (doc/notes/power_stage_common_mode_compression.md).

Each power gate has about 350 ohm of rppd to its tap in transformer_inter. The pairs' neutralization cannot be trusted to better than some tens of percent (see Layout), and the power pair's loop goes unstable near 8.5 GHz when it is under-neutralized and near 10.5 GHz when it is over-neutralized (sparam_margin bench on the third release's design, run in the fourth release, doc/notes/neutralization_margin.md). Both edges lie close to the carrier, so only a broadband loss holds them, and this one keeps the amplifier unconditionally stable with both pairs' Cn 10 % over or 15 % under its drawn value at every corner and at 1.32 V at the slow corners, for about 3 dB of S21 at ss_hot together with the re-centring below (16.73 dB in the CI run of 2bbae9d, 13.74 dB in the CI run of 4b9c32b; `sparam_margin` bench, doc/notes/neutralization_margin.md). The second release had 790 ohm there, which only covered the worst-case MIM at the slow corners at 1.32 V (doc/notes/interstage_gate_damping.md).

The passives were re-centred on the extracted cores in the fourth release. transformer_inter's primary is 0.146 nH a half, which puts the S21 peak at 10.0 GHz at every corner (sparam bench, CI run of c5d30c5) and keeps the interstage above the power pair's small-signal gate capacitance, so its growth with drive does not pull the driver's load off the carrier (doc/notes/passive_centring.md, doc/notes/driver_compression.md). balun_in's secondary capacitor centres the input match at 10 GHz at tt. Each drain tap is a node of its own, reached from the supply bus through its feed line, with a damped cap_cmim trap that brings the winding's common-mode inductance to series resonance at 20 GHz. The drains' even harmonics then return to vss next to the pair instead of through the rail. That cut the 20 GHz ripple on vdd at OP1dB from 84 mV to 13.5 to 14.9 mV on the extracted cores (power bench, CI run of c5d30c5), took the common mode off the driver's drains (which had been the real cause of its compression) and lowered the power pair's peak drain-source voltage (doc/notes/drain_tap_trap.md, doc/notes/driver_compression.md).

### Bias

Each core takes the 50 uA bench reference into a long-channel diode, scales it up ten times into a PMOS mirror (two devices of four 10 um fingers, since the fifth release), and copies it into a bias diode that is a fixed fraction of the pair (1/8 for the driver, 1/5.7 for the power pair). The ratio was set from a DC sweep with the pair's drains at vdd, because the pair sits at a higher drain voltage than its diode. The bias reaches the secondary's center tap through about 540 ohm of rppd, and the tap is decoupled by 1.5 pF behind 10 ohm. With the enable low the PMOS mirror is switched off, the bias diode is pulled to vss and the reference still flows through its own diode.

### Layout

driver_core and power_core are drawn by one KLayout script, layout/cores.py, on the kit's PCells (`make gds`). Each pair is one row of two-finger devices in ABBA groups, mirrored about the core's axis, with a dummy at each end. Gates are reached from below and drains from above, the two gate tracks cross once on the axis on Metal2 and Metal3, and the two Cn stand mirror-symmetric at the ends of the row. The sources go up into a stacked Metal3 to Metal5 plate and down to the vss bus through eight straps, so no source current flows through the guard ring. From the drawn geometry the power pair's source return is 0.088 ohm and each drain side 0.157 ohm, against 0.2 ohm (doc/notes/core_path_resistance.md). The bias mirror sits beside the pair with the same finger width, and the enable switches and long-channel devices further out. doc/notes/core_layout.md describes it in full.

![driver_core layout](doc/img/driver_core_layout.png)

![power_core layout](doc/img/power_core_layout.png)

Magic extracts every finger as a device of its own (w = 2u, ng = 1, pre_layout = 0), and the schematics now describe each pair side the same way, one device a finger with its own mismatch draw, which netgen merges for lvs. The kit's multi-finger card divides the outer fringe by ng, so a device of 48 or 80 fingers would carry the fringe of one finger only. Each extracted finger has 0.39 fF more fringe than that, and pre_layout = 0 takes 0.23 fF of it back through a shorter overlap, so the two descriptions differ by 0.16 fF a finger (7.7 fF a driver side, 13.5 fF a power side, `make device-cgd` on commit 686ada2), and the extracted wiring adds about a fifth of the shift in Cn. PSP itself scales the fringe with every finger, so we judge the design on the extraction, as the specification asks, and Cn is centred on it. On the multi-finger card the same Cn would over-neutralize the pairs by 29.7 % and 31.1 % at tt (neutralization bench, CI run of c5d30c5, doc/notes/device_description.md).

### Detector

The detector samples rf_out through a capacitive tap of 45 fF in series (about 1:9), so its device stays in square law up to 14 dBm. A plain square law on a resistor would follow the kit's mobility and drift by about 1.9 dB from 27 to 85 C (a calculation from the kit's mobility exponent of -2.4, DR5 in doc/design_review.rst), so the detector is a balancing loop instead. The tapped device and an identical replica drive a three-stage amplifier, whose output is fed back through a resistor divider into the detector's source until the two average currents are equal. A Miller capacitor with a nulling resistor around the second stage compensates the loop. The output device is short and narrow, so that its gate loads the second stage little and the loop keeps its phase margin while the output current rises tenfold toward full scale (doc/notes/detector_settling_top.md). The output then depends on the RF swing and the device's overdrive, and the overdrive is held nearly constant over temperature by a gate bias taken from a two-diode stack mixed with a flat reference. A beta-multiplier with a start-up circuit feeds both. The replica's source network sets a positive zero level of about 0.14 V (0.132 to 0.156 V over the corners, top bench in the CI run of 566aaa6), and det_trim moves the overdrive for the one-point trim. An RC filter removes the 10 and 20 GHz ripple, a 4:1 rppd divider feeds the comparator (det_half), and the test pin det_out hangs off the inner node through 100 kohm, so the tester's 20 pF never slows the node that the comparator reads. The 4:1 scale keeps the detector's ceiling (59 to 78 mV below vdd, the model bench's railed run in the CI run of 566aaa6; doc/notes/detector_selftest_window.md and detector_output_scale.md) inside the comparator's 0.35 V range at 1.32 V. The detector draws 0.52 mA at tt (detector bench on the schematic, CI run of 566aaa6; doc/notes/detector_mismatch_clipping.md). The reading error rows hold for nominal devices, and the datasheet's Self-test section says what device mismatch does to a part's zero after the trim. The notes doc/notes/detector_*.md follow the failures met on the way.

### Self-test window

A tester trims each part at 0 dBm, 27 C and 1.2 V, reads det_zero, and then sets the two thresholds from that part's own trim. vth_lo stands for 8 dBm. vth_hi stands for 15.3 dBm + 20 log10(vdd / 1.2 V), which lies above the saturated output at that supply and below the detector's ceiling, so a part whose detector has railed reads above vth_hi and fails. The `top` bench does exactly this at each corner's own process before it runs the whole circuit, and it also runs the circuit with the detector forced to its ceiling to measure the headroom. doc/notes/detector_selftest_window.md gives the numbers.

### Self-test sequencer

rtl/selftest_sequencer.sv runs the tester's window check on the 500 MHz bench clock. With test_mode low, en_drv and en_pwr follow tx_on through a plain multiplexer, so normal transmit needs no clock. In test mode a start edge lowers both enables for one cycle, raises en_drv, then en_pwr eight cycles later, dwells eight cycles on vth_lo, and stores the comparator's decision from the edge that ends the dwell, after two flip-flops. It then does the same with vth_hi and sets pass (the output lies between the thresholds), fail and done, 37 edges after the start edge. The enables stay on after done, so the tester can read det_out, until reset, test_mode falling or a new start. The datasheet gives the cycle table.

Three benches check it:

- `logic` compiles the RTL with the real-number model in Icarus and runs a self-checking testbench (tests/logic) through every rule, including tx_on toggled with the clock stopped, a second start, test_mode falling mid-sequence, and a comparator driven by the testbench that answers differently on the edges around each sample, so that exactly the decision of the dwell's last edge must be stored. A reset test counts outputs left unknown after reset. The planted fault `sequencer_dwell_seven` (one dwell of seven cycles) is caught there.
- `flow` (flow/flow_bench.py) takes the RTL through the kit's stock OpenROAD flow for ihp-sg13g2 at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, and reads the routed design's violations and setup and hold slack at each corner. rst_n and test_mode reach asynchronous clears, so recovery and removal are timed too, which assumes that the tester moves them in step with clk.
- `top`, `selftest_below` and `selftest_above` run the whole circuit on transistors with the sequencer in Icarus through d_cosim, one 38-cycle self-test each, under the same 0 dBm tone. The first uses the tester's window, the other two move both thresholds wholly above or below the output. Each prints pass, fail and done, which are rows at every corner. Kit inverters buffer the sequencer's outputs, and the bridges switch at vdd/2 with 50 ps edges.

### Real-number model

model/hyaxbandpa_model.sv models the amplifier as the input tone times a complex gain, interpolated in AM/AM and AM/PM tables for each enable state (both off, driver only, both on). Its detector settles first-order toward det_zero plus the trimmed square-law step of the output power, up to its ceiling, and its comparator reads a quarter of that against the selected threshold on each clock edge. The `model` bench makes the tables at each corner from the whole circuit on transistors, on a 3 dB grid that one transient steps through, and runs the model in Icarus at the midpoints of the grid and at the 0 dBm tester tone, which are not table points, and prints the worst gain difference. Longer records (dense curves over supply and temperature) come from `make model-records` and are kept in doc/notes/model_records.md. doc/notes/model.md gives the equations and the table format. The planted fault `power_mirror_ratio` (the power pair's bias diode drawn at half its size) is caught by the model's idle supply power, and its run prints the moved gain table.

### Threshold select and comparator

Two CMOS transmission gates pick vth_lo (th_sel low) or vth_hi. The comparator is a static PMOS preamplifier (gain 4.0 at ss_cold, operating point of the schematic in doc/notes/comparator_wire_load.md) ahead of a PMOS-input StrongARM latch, whose outputs set an SR latch directly. The preamplifier keeps the StrongARM's input level where it integrates fastest and shields the thresholds from kickback. The latch NMOS are 0.3 um long, because the kit's NMOS conducts several times more at that length near threshold than at 0.13 um. cmp_out is high when det_half is above the selected threshold. A kit sg13g2_inv_16 at the clk pin drives the clock route, and the comparator evaluates while that inverted clock is low, so no other stage lies between the pin and the latch. A 10 um square cap_cmim holds the preamplifier's bias node when a threshold steps. The nets between the self-test blocks and to their pads carry estimated wire loads (design/selftest_wire_load.spice, Metal2 at 0.15 fF/um). From the pin the decision takes 0.633 ns at ss_cold and 2.5 mV of overdrive, against the 0.5 ns that the plan sets (comparator_decision bench in the CI run of c5d30c5, schematic comparator). doc/notes/comparator_decision_time.md, comparator_wire_load.md and comparator_clock_pin.md record the attempts.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | in | 50 ohm | RF input, single-ended |
| rf_out | out | 50 ohm | RF output, single-ended |
| vdd, vss | supply | 1.08 to 1.32 V | one rail for every block |
| iref_drv, iref_pwr | in | 50 uA | reference currents, sourced into the pin |
| tx_on | in | logic | both stages on outside test mode |
| test_mode | in | logic | hands the stage enables and th_sel to the sequencer |
| rst_n | in | logic | asynchronous reset of the sequencer, low active |
| start | in | logic | a rising edge, sampled on clk, starts a self-test in test mode |
| det_trim | in | 0 to vdd | static detector gain trim |
| det_out | out | about 0.13 to 1.26 V | detector DC output for the tester, through 100 kohm (zero level to ceiling over the corners, top and model benches in the CI run of 566aaa6) |
| vth_lo, vth_hi | in | 0.02 to 0.35 V | thresholds on the comparator's scale, a quarter of the detector's inner node |
| clk | in | 500 MHz | comparator and sequencer clock |
| cmp_out | out | logic | high when det_out / 4 is above the selected threshold, valid from 0.65 ns after a rising clk edge to the next (0.633 ns at ss_cold in the comparator_decision bench of the CI run of c5d30c5, 0.5 ns planned) |
| pass, fail, done | out | logic | self-test result, held until the next start or reset |

Inside the IP the sequencer drives the stage enables en_drv and en_pwr and the threshold select th_sel (low selects vth_lo), which are the analog top cell's own ports (design/hyaxbandpa.spice).

A reading of output power is P0 + 10 log10((det_out - det_zero) / V0), where det_zero is det_out read once with both stages disabled at the trim (27 C, 1.2 V), and V0 is the step that the trim sets at P0 = 0 dBm.

## Using it

The project needs these tools on the machine:

- `signoff`, the sign-off command. For each configuration in signoff/ it runs every bench at the locked corners and holds each figure to its limit, and for the drawn cores it also runs the kit's KLayout DRC, LVS by Magic and netgen, and Magic's extraction. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in signoff/pending, its verdict is SIGNOFF OPEN.
- ngspice 45 with the kit's OSDI models and XSPICE's d_cosim for Icarus (ivlng), xschem 3.4, KLayout 0.30, Magic and netgen, and the IHP SG13G2 kit under $PDK_ROOT.
- Icarus Verilog 13 (iverilog, vvp) for the sequencer, the model and their testbenches, and for d_cosim.
- OpenROAD-flow-scripts at $FLOW_HOME with OpenROAD, Yosys (read_slang built in) and GNU time, for the sequencer's flow.
- Python 3 with NumPy and pytest, for the measurement scripts in meas/ and their tests, and matplotlib for `make plots`.

These commands do all the work:

```
make main           # the whole circuit at typical with the sequencer: 0 dBm tone, one self-test; prints its figures
make check          # netlists, layouts, the measurement tests, signoff run on every configuration, then signoff/pending
make flow           # the sequencer through the OpenROAD flow alone
make model-records  # dense AM/AM, AM/PM and detector curves from the model over supply and temperature (not in CI)
make crossings      # each block's shortest bench at the crossings of process, supply, temperature and passives (not in CI)
make device-cgd     # gate-drain capacitance of one pair side in each of the kit's device descriptions (not in CI)
make plots RUN=...  # the datasheet's curves from the last signoff run
```

`make check` is what CI runs (.ci/run installs what it can, checks the rest, and prints its wall time and core count against 75 minutes on two cores and the specification's 30-minute aim). To run one bench at one corner while designing, use `signoff sim signoff/hyaxbandpa.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells (driver_core, power_core, detector, threshold_select, comparator) and the SPICE levels above them (lumped passives, wire loads, decoupling, the top cell hyaxbandpa) |
| layout/ | the KLayout script that draws driver_core and power_core |
| rtl/ | the self-test sequencer in SystemVerilog |
| model/ | the real-number model of the amplifier and detector, and the probe that the model bench drives it with |
| flow/ | the sequencer's OpenROAD configuration, constraints and flow bench |
| benches/ | ngspice decks, one for each bench, and the shared bench sources in fixture.spice |
| meas/ | measurement scripts that turn the decks' waveforms into figures (tone power, OP1dB, PAE, K and mu, detector reading, settling) |
| tests/ | tests of the measurement scripts, their input cases, the sequencer's testbenches (tests/logic) and the planted faults |
| signoff/ | the sign-off configurations (the whole circuit and each drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, kept out of signoff/ so that CI does not run it |
| doc/ | the datasheet, the design review table, the notes on design failures, and the scripts that draw the plots and layout pictures |
