# Comparator decision time with wire loads

The detector, threshold_select and comparator stay schematics, so the nets between them and to the pads carry estimated wire loads (design/selftest_wire_load.spice). We take Metal2 at 0.15 fF/um, which is what the kit's extraction rules give for a minimum-width line between two neighbours, and 100 um between neighbouring blocks (15 fF) or 300 um to a pad (45 fF). The comparator_decision and threshold_settle testbenches carry the same loads as the chip, with a kit inverter as the next stage on cmp_out. On the amplifier the loads cost little: the 15 fF at the detector's tap of rf_out took 0.10 dB of S21 and 0.001 of mu at ss, 1.32 V, -20 C (sparam, 17.97 to 17.87 dB, scratch run without and with the loads).

## What failed

With the loads in place, the comparator missed its decision time at ss_cold (`signoff sim signoff/hyaxbandpa.toml comparator_decision --corner ss_cold`, schematic, the release-1 testbench whose overdrive alternates every cycle):

| Case | decision_ns | wrong_decisions |
|---|---|---|
| no wire loads | 0.469 | 0 |
| all wire loads | 0.685 | 0 |
| all but the clk route (scratch run) | 0.579 | 0 |
| all but the cmp_out route (scratch run) | 0.571 | 0 |

The two 45 fF routes each cost about 0.1 ns. The clock route was driven by the testbench's minimum inverter, which gave clk a 10 to 90 % rise of 0.53 ns at the comparator (0.15 ns without the route). On the output, the 1 um pull-down of cmp_out is gated straight from the latch node, so it only pulls hard late in the regeneration and needed about 0.24 ns to take the route to half supply.

## A second failure, hidden by the testbench

The first mend (a buffer on the clock route, a 12 um StrongARM pair, a 6 um clkb pull-down and 2 um output pull-downs) gave 0.485 ns and no wrong decision at any corner on the release-1 testbench. A scratch run with the overdrive held at one sign for four cycles then gave one wrong decision each at ss_hot, ss_cold, ff_cold and ff with worst-case passives at 1.32 V and -20 C, where the release-1 comparator made none. The errors come on a repeated decision, so a pattern that alternates every cycle can never show them.

The decision depends on the held state. The drain of each output pull-down sits at the rail that the last decision left, which changes the gate capacitance it hangs on lp or ln, and an upward common-mode step just before the edge adds up to 0.6 mV of lag on the threshold side at ss_cold. A wider StrongARM pair and a faster clkb shorten the integration and leave less preamplifier gain standing against that. Taking one change at a time on the eight 1.32 V and 1.2 V corners, the 12 um pair and the 6 um clkb pull-down each gave wrong decisions, while the 2 um output pull-downs and a larger preamplifier load gave none.

The comparator_decision testbench therefore now runs 25 cycles over the five levels with an overdrive pattern that has held cycles, both edges at every level and either sign right after every common-mode step, and takes the expected answer from the stimulus at each edge.

## Fix

The clock route has its own driver. A kit sg13g2_buf_16 at the clk pin of hyaxbandpa drives the route to the comparator (net clk_cmp), so the edge no longer depends on what drives the pin, and the testbench models the same chain (two kit inverters to the pin, then the buffer and the route). With buf_8 there the comparator took 0.507 ns at ss_cold. The driver, and the point from which the decision is timed, changed later (doc/notes/comparator_clock_pin.md).

The speed now comes from the preamplifier's gain instead of a faster StrongARM. In the comparator:

| Device | Release 1 | Now | Why |
|---|---|---|---|
| R2, R3 (preamplifier loads) | 11 um | 13 um | gain 4.0 at 0.18 V at ss_cold (was 3.5 at 0.15 V), 4.3 to 4.8 at 0.31 V at ff_cold |
| M5 (clkb pull-down) | 3 um | 4 um, 2 fingers | clkb falls sooner into the tail gate and the resets, 6 um cost margin at 1.32 V |
| M21, M23 (out and outb pull-downs) | 1 um | 2 um | drive the 45 fF route, and keep lp and ln loaded alike |
| C1 (bias to vdd) | none | cap_cmim, 10 um by 10 um | holds the tail mirror's gate when a threshold steps, see below |

The preamplifier levels and gains are from DC operating points of the netlisted cell with 1 mV of differential input, at inputs of 0.02, 0.2 and 0.35 V. R2 and R3 at 15 um were as fast, but with the overdrive held for four cycles across the common-mode steps they decided wrongly once at ss_hot (scratch run). Sizes that did not help at ss_cold, each within 5 ps or slower: a wider tail, wider or narrower latch devices, wider sn and rn inverters, a wider M20 and M22, 3 um output pull-downs, and M6 at 2 um.

The larger loads put threshold_settle at 1.971 ns at ss_cold. On the falling step onto 0.02 V, vth undershot by 0.20 mV about 1.8 ns after the select edge, which is exactly the 1 % band. The swing of ptail kicks the bias node through the Cgd of M2, bias recovers over about 3 ns through the 90 um rppd, and ptail and the M4 gate follow it. Widening the transmission gate's NMOS to 10 um changed nothing (1.973 ns), so C1 now holds bias to vdd. It cut the undershoot to 0.05 mV (0.11 mV with a 6 um square).

## Result

`signoff sim crossings/hyaxbandpa.toml comparator_decision --corner C` and the same for threshold_settle, schematic, wire loads, the new pattern:

| Corner | decision_ns | wrong_decisions | supply_ma | ths_settle_ns |
|---|---|---|---|---|
| tt | 0.293 | 0 | 0.160 | 1.529 |
| ss_hot | 0.485 | 0 | 0.123 | 1.525 |
| ss_cold | 0.495 | 0 | 0.116 | 1.457 |
| ff_cold | 0.193 | 0 | 0.212 | 1.661 |

The margin to the 0.5 ns limit at ss_cold is 5 ps. The crossings (doc/notes/crossings.md) add no wrong decision and no slower case, and threshold_settle stays below 1.84 ns at every one of them.

The margin against offset and memory is small, as it was in release 1. With 2.0 mV of overdrive in place of 2.5 mV (scratch run of the same testbench at all sixteen corners and crossings), this comparator decided wrongly 8 times at 6 corners, and the release-1 comparator with the same loads and clock buffer 10 times at 4 corners. With the overdrive held for four cycles across the common-mode steps, both decided right at all sixteen.

With the detector's divider toward the comparator now at 4:1, det_half and the thresholds stay inside the 0.02 to 0.35 V that both testbenches sweep, and the decision time hardly depends on the level because the preamplifier sets the StrongARM's input level. A scratch run of the comparator_decision deck at ss_cold with the common mode stepped through 0.033, 0.07, 0.15, 0.25 and 0.31 V gave 0.495 ns and no wrong decision. threshold_settle already settles onto 0.02 V, where its 1 % band (0.2 mV) is the tightest of the range.
