# Comparator decision time from the clk pin

The port table promises cmp_out valid 0.5 ns after a rising edge on the clk pin, but the comparator_decision testbench timed the decision from the output of the clock buffer, one route away from the pin. The testbench now times it from the pin. It drives the pin through two kit inverters as before, then the chip's own clock driver, the 45 fF route and the comparator, in the same places as design/hyaxbandpa.spice. In the chip and in the testbench, the 45 fF of Cclk in design/selftest_wire_load.spice sits on the route after the driver, because the driver stands at the pad. The pin itself carries only the driver's input.

## Cause

Timed from the pin, the release design took 0.650 ns at ss_cold. Between the pin and the tail switch there were three stages: the two of sg13g2_buf_16 and the comparator's own clkb inverter (M5, M6). At ss_cold a cycle that moves cmp_out spends its time as follows (comparator_decision testbench, cycle 2, waveform of the same run):

| Step | Release design | This branch |
|---|---|---|
| pin at half supply to clkb at half supply | 220 ps | 155 ps |
| clkb to the latch nodes at 0.45 V | 120 ps | 140 ps |
| regeneration to 0.5 V between lp and ln | 245 ps | 235 ps |
| lp or ln to cmp_out at half supply | 85 ps | 100 ps |

A kit inverter takes 55 to 60 ps at ss_cold, and the comparator itself needs about 0.43 ns from a sharp clkb edge. The limit would leave the clock path less than one inverter delay, so a change of driver alone cannot close it.

## Attempts

Every figure here is from the comparator_decision testbench timed from the pin, on the schematic. In attempts 1 to 3 they come from scratch runs at ss_cold unless another corner is named.

1. One kit inverter at the pin drives clkb straight to the comparator, with M5 and M6 removed. sg13g2_inv_4 gave 0.746 ns and sg13g2_inv_8 0.831 ns, each with one wrong decision on the cycle right after the common-mode step to 0.2 V. sg13g2_inv_16 gave 0.638 ns and no wrong decision. The larger inverter loads the pin, so the edge at the pin slows and the inverter needs 147 ps. A smaller one switches sooner but gives clkb a slow edge on the route, and the tail switch then turns on gradually. A hand-drawn inverter skewed toward its NMOS (8 um NMOS, 2 um PMOS) reached clkb in 85 ps and gave 0.617 ns. Its weak rising edge left lp and ln unequal at the end of reset, and it decided wrongly once at tt and five times at ss_hot.
2. Sizes around attempt 1 with sg13g2_inv_16. A 24 um tail switch M7 (16 um before) gave 0.633 ns, and 32 um 0.632 ns. A 8 um M7 (0.658), 3 um output pull-downs (0.915 and one wrong decision), 6 um set devices M20 and M22 (0.639), 2 um sn and rn inverters (0.683), 2.5 um NMOS latch (0.645), 3 um PMOS latch (0.642), a 12 um StrongARM pair (0.857 and one wrong decision) and 15 um preamplifier loads (0.638) were no better. Tapered chains of three inverters that end in clkb were slower than the single inv_16 (inv_2, inv_4, inv_8 gave 0.641, inv_2, inv_8, inv_16 gave 0.649, inv_1, inv_4, inv_16 gave 0.681), and so were smaller kit buffers ahead of the comparator's own inverter (buf_8 0.648, buf_4 0.706).
3. A second preamplifier stage, a copy of the first fed from pre_n and pre_p, in front of the StrongARM pair. It doubled the difference between lp and ln at 0.45 V (38 mV against 20 mV) and cut the regeneration by about 60 ps, but the decision took 0.659 ns with sg13g2_inv_16 and one wrong decision, and 0.750 to 1.07 ns with two to nine wrong decisions with the other drivers of attempts 1 and 2. It also added 50 uA.

None of the three closes 0.5 ns. The design keeps attempt 2: sg13g2_inv_16 at the pin drives clkb_cmp, the comparator evaluates while its clkb input is low, and M7 is 24 um.

## Result

`signoff sim signoff/hyaxbandpa.toml comparator_decision threshold_settle --corner C`, schematic, timed from the pin. The release design is commit fdc7af0 with the testbench of commit 826c4af.

| Corner | decision_ns release | decision_ns commit 826c4af | wrong_decisions | supply_ma release | supply_ma commit 826c4af | ths_settle_ns release | ths_settle_ns commit 826c4af |
|---|---|---|---|---|---|---|---|
| tt | 0.388 | 0.355 | 0, 0 | 0.160 | 0.142 | 1.529 | 1.530 |
| ss_hot | 0.635 | 0.595 | 0, 0 | 0.123 | 0.107 | 1.525 | 1.526 |
| ss_cold | 0.650 | 0.633 | 0, 0 | 0.116 | 0.100 | 1.457 | 1.457 |
| ff_cold | 0.255 | 0.226 | 0, 0 | 0.212 | 0.188 | 1.661 | 1.661 |

supply_ma is the comparator's own branch, which no longer holds the clkb inverter. The inverter's share now flows in sg13g2_inv_16 at the pin, which replaces sg13g2_buf_16 there. The twelve crossings of crossings/hyaxbandpa.toml gave no wrong decision, and their slowest decision was 0.593 ns at ss_bcs_hot_low (scratch configuration with the same netlist).

The route now drives the tail switch and the resets directly, so we checked the effects that the earlier notes describe, on the comparator_decision stimulus at the four corners (scratch waveform runs, release design against commit 826c4af):

| Check | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peak kick on inp within 0.6 ns of the edge (mV) | 36.8, 34.3 | 24.6, 21.9 | 23.8, 21.7 | 51.9, 50.2 |
| peak kick on inp minus vth (mV) | 16.2, 14.3 | 10.6, 8.5 | 10.5, 8.7 | 22.6, 21.0 |
| input difference at the pin edge for 2.5 mV (mV) | 1.96 to 2.90, 1.91 to 3.02 | 2.00 to 2.93, 1.89 to 3.05 | 1.91 to 2.97, 1.90 to 3.03 | 1.81 to 3.12, 1.72 to 3.20 |
| held cmp_out, largest move off its rail, overdrive held for four cycles (V) | 0.094, 0.089 | 0.058, 0.066 | 0.048, 0.048 | 0.139, 0.131 |

The kick is a little smaller, and the held output moves as much as before. With the overdrive held for four cycles, neither design decided wrongly after the first cycle. The first decision after the operating point, with the overdrive reversed 1.2 ns before it, was wrong at ss_cold with commit 826c4af and right with the release design. The sequencer takes its first decision 25 edges after the start edge, so it never uses one so soon after start-up.

## Open

dr7_decision_time stays open at 0.633 ns at ss_cold, timed from the pin. ss_hot is close behind at 0.595 ns. Closing it needs a comparator that decides in about 0.4 ns from a sharp clkb at ss_cold. At 1.08 V and -20 C both halves of the latch regenerate near their threshold (lp and ln near 0.5 V), so the latch itself, and not its sizes, would have to change.
