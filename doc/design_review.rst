Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits, and who worked concrete cases
through it by hand. A second review of the plan added cases R1 to R6, and a
review of the first release, with its sign-off repeated at crossings of the
specification's ranges, added R7 to R12, and a review of the third release
added R13 to R18. A review of the fourth release added R19 to R24, R30 and
R31, and a review of the neutralization-trim plan R25 to R29. Each
finding below gives the failing case, its severity, the fix that the design
now carries and the bench or row that covers it. Bench and row names are those
of ``signoff/hyaxbandpa.toml``. A figure given for the extracted cores
comes from the ``.ci/run`` of commit 2bbae9d for DR1 to R12 and of commit
4b9c32b for R13 to R17, and a figure on the schematic names its own source.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A T-model transformer shares one node between its windings. In
       transformer_inter that ties the driver's drain tap (vdd) to the power
       pair's gate tap, so the power pair draws over 58 mA, and balun_out
       shorts vdd to rf_out.
     - critical
     - Coupled windings with no shared node; a tapped winding is two coupled
       halves.
     - ``quiescent`` prints the tap voltages, both pair currents and the DC
       level of rf_out; rows ``dr1_rf_out_dc``, ``dr1_power_gate_tap``,
       ``quiescent_power``.
   * - DR2
     - At ss_hot a class-A driver at 4 mA a side tops out near 3.3 mW while
       the power stage needs about 4.8 dBm at OP1dB, so both stages compress
       together and OP1dB falls to about 8 dBm.
     - critical
     - Driver sized from the power pair's gate swing at OP1dB, with
       transformer_inter setting its load so that the driver's own 1 dB point
       clears the needed drive by 2 dB.
     - ``power`` prints ``pinter_dbm`` and ``driver_comp_db``; rows
       ``dr2_driver_compression`` and ``op1db``. The driver's compression
       stood above 0.5 dB at ss_cold and ff_cold until the 2f0 traps of R8
       took the common mode off its drains. On the extracted cores it was
       0.57 dB at ss_hot until the passives were re-centred on them (R16,
       doc/notes/driver_compression.md), and is now 0.43 dB there.
   * - DR3
     - The mirror's diode device sits near 0.55 V of drain voltage while the
       pair sits at vdd. DIBL lowers the pair's threshold by about 33 mV and it
       draws 30 to 50 % above the ratio, which puts quiescent power at 26 to
       29 mW.
     - critical
     - Mirror ratio set from a DC sweep with the pair's drains at vdd.
     - ``quiescent`` prints each pair's current; rows ``dr3_driver_current``,
       ``dr3_power_current``, ``quiescent_power``.
   * - DR4
     - Driven straight from rf_out, the detector gate swings 1.26 V at 12 dBm.
       The device cuts off on negative peaks and reads 1.1 to 2.8 dB low.
     - critical
     - A capacitive tap of 45 fF in series (1:9, smaller than the planned
       1:4, which would swing the gate 0.4 V at 14 dBm), so the detector
       device stays on up to 14 dBm.
     - ``detector`` prints the square-law deviation at 10 and 12 dBm; rows
       ``dr4_square_law_10dbm``, ``dr4_square_law_12dbm``,
       ``detector_error``.
   * - DR5
     - Mobility falls as T to the power -2.4 in the kit, so a square law on a
       resistor loses about 1.85 dB from 27 to 85 C and gains about 1.8 dB at
       -20 C.
     - critical
     - A balancing loop sets the output from the RF swing and the device's
       overdrive, which a temperature-tracking gate bias holds, so mobility
       drops out. The loop's phase margin and the bias cell's start-up are
       shown.
     - ``detector`` prints the error at -20, 27 and 85 C, the loop's phase
       margin and the start-up error; rows ``dr5_error_cold``,
       ``dr5_error_hot``, ``dr5_loop_phase_margin``, ``dr5_bias_startup``,
       ``detector_error``. ``detector_step`` prints the step of det_half for
       an 8 dBm tone (row ``detector_step_response``), which the planted
       fault ``detector_feedback_open`` (the loop opened) fails.
   * - DR6
     - Small detector and replica devices give an offset of about half the
       -5 dBm signal per sigma, so a -1 sigma part reads -7.2 dBm after the
       0 dBm trim. The locked row has no mismatch run.
     - critical on silicon
     - The reading subtracts det_zero, read with both stages disabled, and
       det_out keeps a small positive zero level.
     - ``detector_mismatch``, 30 fixed-seed samples at tt; row
       ``dr6_detector_mismatch``.
   * - DR7
     - At ss_cold a PMOS-input StrongARM has no gate drive above about 0.46 V,
       so with det_out near 0.6 V the comparator never decides.
     - major
     - det_out reaches the comparator through a 2:1 rppd divider and the
       thresholds are given on that scale (0.02 to 0.35 V).
     - ``comparator_decision`` at ss_cold sweeps the common mode from 0.02 to
       0.35 V at 2.5 mV of overdrive; rows ``dr7_decision_time``,
       ``dr7_wrong_decisions``; ``top`` at every corner.
   * - DR8
     - The crossed Cn double the common-mode feedback. With nearly lossless
       common-mode terminations a core can oscillate in common mode, which the
       balun-port S-parameters cannot see.
     - major
     - Series rppd damping in the tap decoupling and in the on-chip vdd
       decoupling.
     - ``cm_stability``: a common-mode charge kick into each core's gates,
       whose drain common mode must decay; rows ``dr8_driver_cm``,
       ``dr8_power_cm``.
   * - DR9
     - A 50 uA reference slews about 1.65 pF of tap and gate capacitance in
       about 20 ns, longer than the 16 ns dwell before the first comparison.
     - major
     - Each core scales the reference up about ten times, with 1 kohm or less
       of rppd to the tap.
     - ``bias_step``, enable through a kit inverter; rows
       ``dr9_driver_settle``, ``dr9_power_settle``.
   * - DR10
     - A series resistance of wL/Q also carries the drain DC and costs about
       0.8 dB of swing; at a coupling of 0.7 the best balun loss is 1.24 dB.
       OP1dB at ss_hot falls to about 8.5 dBm.
     - major
     - Windings with 0.5 ohm per nH of series resistance and a parallel
       resistance for Q = 10 at 10 GHz, k = 0.75, power pair sized for
       11 dBm at its drains.
     - ``power`` prints ``vd_drop_mv``; ``winding_q`` prints each winding's Q;
       rows ``dr10_drain_drop``, ``dr10_winding_q_*``, ``op1db``.
   * - DR11
     - The layout fault was to be caught by LVS, but a configuration of kind
       models runs no DRC, LVS or extraction.
     - major
     - Each drawn core gets a configuration of kind analog of its own, where
       the layout fault lives.
     - The fault ``driver_cn_via_missing`` in ``signoff/driver_core.toml``,
       caught by ``lvs``.
   * - R1
     - Nothing checks the comparator's answer on transistors. With th_sel
       inverted, a dead divider or swapped comparator inputs, every row still
       passes.
     - major
     - The whole-circuit bench reads cmp_out at each threshold, with vth_lo
       at 8 dBm and vth_hi at the top of the comparator's input range.
     - ``top`` prints ``cmp_lo_ok`` and ``cmp_hi_ok``; rows ``r1_cmp_low``,
       ``r1_cmp_high`` at every corner, met everywhere since the 4:1 divider
       and the thresholds of R9 and R12. Since the third release the
       sequencer stores those answers, and its pass, fail and done bits are
       rows of their own (see R11).
   * - R2
     - With 20 pF of tester load straight on det_out, the detector's output
       resistance gives 110 ns of settling, so the first comparison reads up to
       1.3 dB low.
     - major
     - The test pin is fed through about 100 kohm of rppd from the inner
       node, and the comparator's divider sits on the inner node. Every
       detector bench loads det_out with 20 pF.
     - ``detector_step`` (``detector_settle``), ``top``.
   * - R3
     - OP1dB at the fast corner can reach 12 to 13.3 dBm, above the 12 dBm for
       which the detector was planned and tested.
     - major
     - The detector is designed for 14 dBm. Its bench judges accuracy to
       14 dBm, sweeps on to 17.5 dBm for range and monotonicity, and fails
       if it stops short.
     - ``detector``; row ``r3_op1db_in_detector_range`` holds OP1dB at or
       below 14 dBm at every corner (13.79 dBm at most, at ff_cold).
   * - R4
     - Reading det_zero again at each temperature and supply adds a
       calibration that the specification does not allow, and hides the
       zero's drift.
     - major
     - det_zero is read once, at the trim (27 C, 1.2 V), and held through the
       whole supply and temperature sweep.
     - ``detector`` (``detector_error``).
   * - R5
     - The enables' state after done is undefined. Returning to idle leaves
       the tester reading only det_zero; holding them skips the driver-only
       step on a second start.
     - major
     - In test mode both enables are low before start and high after done,
       until reset, test_mode falling or a new start, which first lowers both.
     - ``logic`` (row ``logic_bench``) checks the enables before start, the
       hold after done, a second start mid-sequence and after done, and
       test_mode falling mid-sequence; the planted fault
       ``sequencer_dwell_seven`` is caught there.
   * - R6
     - Registered enables would need the bench clock in normal transmit, which
       the product does not have.
     - major
     - With test_mode low, both enables follow tx_on combinationally whatever
       clk and the state machine do.
     - ``logic`` (row ``logic_bench``) toggles tx_on with clk stopped and
       checks both enables in the same time step.
   * - R7
     - At ss with worst-case passives and 1.32 V the amplifier is only
       conditionally stable (K = 0.50, mu = 0.96 near 12.8 GHz at -20 C,
       K = 0.47 at 27 C). The worst-case MIM over-neutralizes both pairs by
       about 15 %, and the locked slow corners at 1.08 V never see it.
     - critical
     - 790 ohm of rppd from each power gate to its tap in transformer_inter,
       which held K near 2.5 there on the schematic for 0.7 dB of gain
       (doc/notes/interstage_gate_damping.md). Cn is re-centred on the
       extracted cores (doc/notes/core_isolation_extracted.md), where K is
       7.0 and 8.0 at 1.32 V at the slow corners. Since R13 the damping is
       about 350 ohm a side.
     - rows ``r7_k_min_high_supply`` and ``r7_mu_min_high_supply``
       (``sparam`` at 1.32 V at ss_hot and ss_cold); ``make crossings``
       (doc/notes/crossings.md).
   * - R8
     - At OP1dB (tt) vdd carries 82 mV at 20 GHz and the power drains 181 mV
       of common mode at 20 GHz. A bypass at the tap barely helps, because
       the drains reach it through the winding's common-mode inductance.
     - major
     - Each drain tap is a node of its own, reached from the supply through
       its feed line, with a damped cap_cmim trap that brings the winding's
       common-mode inductance to series resonance at 20 GHz
       (doc/notes/drain_tap_trap.md).
     - ``power`` prints the ripple, the drains' common mode at 20 GHz and the
       peak drain-source voltage at OP1dB; rows ``r8_vdd_ripple_20g``,
       ``r8_vds_op1db``, ``r8_power_drain_cm_20g``. ``cm_stability`` under
       the 0 dBm tone and at ss_cold, 1.32 V; rows ``r8_*_cm_tone`` and
       ``r8_*_cm_high_supply``.
   * - R9
     - The inner node clips 60 to 80 mV below vdd, so on a 4:1 scale a
       threshold above the highest saturated output can never be crossed at
       the low supply, and a railed detector passes the window.
     - major
     - A 4:1 divider, and vth_hi set for each process and test supply from
       the part's own trim, above its saturated level and below the
       detector's ceiling at that supply (doc/notes/detector_selftest_window.md).
     - ``top`` measures the ceiling with the detector forced to it and runs
       the sequencer on that part; rows ``r9_vth_hi_headroom``,
       ``r9_railed_detector`` and ``r9_railed_part_fails``.
   * - R10
     - Extraction is capacitance only, so a source return through a narrow
       ring would go unseen. About 1.5 ohm to one vss port lifts the power
       sources by 36 mV at OP1dB.
     - major
     - Sources return on a stacked Metal3 to Metal5 plate with vss taken at
       eight straps; the resistance of the drawn paths is computed from the drawn geometry.
     - doc/notes/core_path_resistance.md (power pair: 0.157 ohm a drain side,
       0.088 ohm for the sources); ``quiescent`` on the extracted cores.
   * - R11
     - One self-test inside the whole-circuit bench takes 38 cycles, and
       three window cases in one deck reach the bench's limit. Read at the end
       of a dwell, the synchronizer would latch a decision from before bias
       and detector settle.
     - minor (major for CI)
     - The window cases run as separate short decks, and the synchronizer is
       read two edges after each dwell.
     - ``top``, ``selftest_below`` and ``selftest_above`` each run one
       self-test of 38 cycles through the sequencer in d_cosim (77.5 ns a
       deck), with the window around, above and below the same output; rows
       ``r11_*``. ``logic`` checks which clock edge's decision is stored,
       with a comparator that answers differently on the edges around it.
   * - R12
     - The top bench used the detector's trim at tt at every corner, so at
       ss_hot and ff_cold the window was off by the detector's untrimmed
       process spread.
     - major
     - The top bench trims the detector of its own process at 27 C and
       1.2 V before it runs, as a tester would.
     - ``top`` (a command bench); rows ``r1_cmp_low`` and ``r1_cmp_high`` at
       every corner.
   * - R13
     - The amplifier is stable only while Cn stays within 0.875 to 1.05 of
       its drawn value on the extracted cores, and the kit's device
       descriptions of the same fingers disagree by more than that. The power
       pair's loop fails under-neutralized near 8.5 GHz and over-neutralized
       near 10.5 GHz. As landed in the third release, Cn 10 % over gave
       K = 0.096 at ss_cold and 1.32 V, and 15 % under K = 0.446 at ff_cold.
     - critical
     - The rppd from each power gate to its tap is about 350 ohm instead of
       790 ohm, a broadband loss that holds both edges for about 2 dB of
       gain. doc/notes/device_description.md settles the description: the
       design is judged on the extraction, whose per-finger devices follow
       PSP's own scaling, and the schematics now describe each finger as
       drawn, which makes the schematic view stable at every corner.
     - ``sparam_margin`` adds crossed capacitors of +0.10 and -0.15 times
       each pair's Cn around the extracted cores; rows ``r13_*`` at every
       corner and at 1.32 V at the slow corners (least K 2.15, over case at
       ss_cold and 1.32 V). ``make device-cgd`` measures Cgd in each
       description.
   * - R14
     - The comparator's decision time was measured from the output of the
       clock buffer inside the IP. From the clk pin it is 0.650 ns at ss_cold
       and 2.5 mV of overdrive, against 0.5 ns.
     - major
     - The testbench times the decision from the pin. A kit inverter at the
       pin now drives the comparator's clkb directly, which gives 0.633 ns.
       Three attempts did not close 0.5 ns, so the row stays open and the
       port table states the measured time.
     - ``comparator_decision``, row ``dr7_decision_time`` (in
       signoff/pending); doc/notes/comparator_clock_pin.md.
   * - R15
     - CI took 56 to 97 minutes on 8 cores, set by the twelve whole-circuit
       self-test decks at reltol = 1e-4 and a 1 ps step.
     - major
     - The self-test decks run at reltol = 1e-3 with a 5 ps step, and the
       railed run at 20 ps, where every judged figure moves by less than a
       tenth of its margin. The model, power and cm_stability testbenches
       keep their settings, because a looser one moved their figures too
       far or was not checked (doc/notes/solver_settings.md).
     - .ci/run prints its wall time against 1800 s; the README gives the
       time of the last run.
   * - R16
     - The passives were tuned on the schematic, so on the extracted cores
       the S21 peak sat near 9.6 GHz and the input match near 9.5 GHz. S11
       was -3.6 to -7.5 dB over the band and the driver compressed by
       0.57 dB at ss_hot.
     - minor
     - transformer_inter's primary is 0.65 times its old inductance, with
       its 2f0 trap retuned, and balun_in's secondary capacitor centres the
       match. S21 now peaks at 10.0 GHz at every corner.
     - ``power``, row ``dr2_driver_compression``; ``sparam``, stretch row
       ``s11_band`` (met at tt only, three attempts in
       doc/notes/passive_centring.md).
   * - R17
     - Two explanations in the documents were off the measured figures: the
       over-neutralization on the multi-finger card is 29.7 % and 31.1 %,
       and the device part of the shift is 0.16 fF a finger, with the
       wiring about a fifth.
     - minor
     - The README and doc/notes/core_isolation_extracted.md give the
       measured figures.
     - ``neutralization`` prints the over-neutralization on the
       multi-finger card; ``make device-cgd``.
   * - R18
     - In 100 mismatch samples at tt the detector's zero level sat two standard
       deviations above the floor of its output stage, and three samples
       read 3.7 to 6.7 dB off at -5 dBm.
     - major
     - Open, for the sixth release: detector_mismatch trims each sample as the
       tester does, and the zero gets four standard deviations of
       margin.
     - a zero-margin row over the samples (planned).
   * - R19
     - The kit's other descriptions of the pairs' fingers (the multi-finger
       card, one device a finger with pre_layout = 1) make the amplifier
       oscillate at some corner, although the r13 rows pass.
     - critical
     - Open, for the seventh release: a mask-programmable neutralization
       setting for each description.
     - a bracket bench with a row for each description (planned).
   * - R20
     - sparam_margin's negative crossed capacitor says nothing about the common
       mode of a larger Cgd.
     - minor
     - Open, for the seventh release.
     - cm_stability with each description at the crossings (planned).
   * - R21
     - detector_step holds det_trim at 0.6 V, which no trimmed part has. At the
       ff trim, ff process, 85 C and 1.08 V the half node settles in
       10.76 ns.
     - major
     - Closed: ``detector_step`` trims each process as the tester does before
       it steps, and the detector's loop was changed for R32. ff_hot_low
       now settles in 5.66 ns (doc/notes/detector_settling_top.md).
     - ``detector_settle`` and ``crossing_detector_settle_hot`` at the own
       trim.
   * - R22
     - passive_centring.md gave S21 figures of the 306 ohm run for the landed
       design.
     - minor
     - Closed: the note gives the sparam figures of the landed design and
       splits the gain lost at ss_hot between the damping (1.92 dB) and
       the centring (1.07 dB) with a run on the old passives.
     - doc/notes/passive_centring.md; ``sparam``.
   * - R23
     - CI on a two-core machine took 7632 s on commit 1930b93, over its two-
       hour limit.
     - critical for the project
     - Closed: the power and model benches step their levels in one
       transient each, cm_stability kicks each pair in a 13 ns run of its own
       with its tone runs on a fixed 4 ps step, the self-test decks use the
       trapezoidal rule at a 10 ps step limit, bias_step a 20 ps limit, and
       the cores' bias mirrors are drawn in wide fingers, so each
       whole-circuit run evaluates 64 fewer devices
       (doc/notes/solver_settings.md, doc/notes/mirror_fingers.md). Every
       row, corner and fault of 1930b93 is still run with its limit.
     - ``taskset -c 0,1 .ci/run`` of c5d30c5 in a fresh clone with an empty
       HOME: 2781 s on two cores against 4500 s (the specification's
       1800 s is not met), 3024 s for 312a5ce the same way, and 5104 s
       for 566aaa6 on a slower machine;
       ``.ci/run`` prints its wall time and core count every run.
   * - R24
     - The power pair's peak drain-source voltage reaches 2.72 V over the sweep
       at ff_cold and up to 2.93 V into a 3:1 VSWR, against the process
       specification's 2.0 V minimum breakdown.
     - major (reliability, reported)
     - Open, for the band release: a VSWR record from a make target and
       absolute maximum ratings in the datasheet.
     - the vds rows at every corner (reported).
   * - R25
     - A MOS switch cannot set a segment of the power pair's Cn from a pin at
       the gate-tap level.
     - critical
     - Open, for the seventh release: the setting is mask-programmable.
     - each setting's drawn variant through DRC and lvs (planned).
   * - R26
     - R19 emulated each description with equal changes of Cgd and Cgs, where
       the kit moves Cgs the other way.
     - major
     - Open, for the seventh release: the descriptions are applied inside a
       copy of the extracted netlist.
     - the bracket bench (planned).
   * - R27
     - A measured part cannot show which setting it needs without dividing out
       the lot's MIM value.
     - major
     - Open, for the seventh release.
     - a datasheet procedure with a worked example (planned).
   * - R28
     - The band needs a finer neutralization step than three settings 17 to 23
       % apart.
     - major (for the seventh release)
     - Open, for the seventh release.
     - the bracket's printout of stable settings (planned).
   * - R29
     - The over-neutralization on the multi-finger card is about 20 % with
       Magic's wiring counted, not 30 %.
     - minor
     - Open, for the seventh release.
     - the neutralization bench's card rows with wiring (planned).
   * - R30
     - The detector's reading error at the crossings of slow transistors with
       fast passives is 3.24 dB, and 1.75 dB the other way.
     - major
     - Open, for the sixth release.
     - detector_error at both crossed cases (planned).
   * - R31
     - OP1dB at the high-supply crossings (14.04 and 14.10 dBm) lies above the
       14 dBm to which the detector is judged.
     - minor
     - Open, for the sixth release.
     - the detector's sweep to 15 dBm and a high-supply row (planned).
   * - R32
     - A step to 14 dBm at ff_cold rang by 30 % and settled in 11.1 ns. The
       loop-gain bench left n3 unloaded and read 59 degrees for 36.
     - major
     - Smaller output device, faster second stage, double injection.
     - ``detector_settle_top``, ``crossing_detector_settle_top_hot``,
       ``dr5_loop_phase_margin``.
   * - R33
     - The datasheet's trim did not say where the 0 dBm is made, its 2 dB
       did not say nominal devices, and its settling row named no band.
     - minor
     - The datasheet says each.
     - none beyond the datasheet.
