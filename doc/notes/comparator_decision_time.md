# Comparator decision time at ss_cold

The specification's limit is a decision within 0.5 ns of the rising clk edge for 2.5 mV of overdrive, at every input level from 0.02 to 0.35 V. The comparator_decision testbench measures it from clk at half supply to cmp_out at half supply, over 20 cycles in which the overdrive changes sign every cycle, and reports the worst cycle as decision_ns.

## Attempt 1: StrongARM alone

The first cut fed inp and inn straight into the StrongARM pair, with 100 fF cap_cmim and dummy devices on each input against kickback, and a NAND SR latch behind two inverters. It never decided wrongly but missed the limit at the slow corners.

| Corner | decision_ns | wrong_decisions | supply_ma |
|---|---|---|---|
| tt | 0.42 | 0 | 0.086 |
| ss_hot | 0.77 | 0 | 0.072 |
| ss_cold | 1.03 | 0 | 0.069 |
| ff_cold | 0.26 | 0 | 0.101 |

Varying the tail (1 to 32 um), the input pair (4 to 8 um), both latch pairs, the resets and the output inverters, all at minimum length, left the latch alone at 0.62 to 0.72 ns at ss_cold. At 1.08 V the latch nodes sit near 0.53 V while they regenerate, where both latch devices are barely above threshold, and regeneration took about 100 ps per e-fold. The NAND latch added one more gate on the falling edge of cmp_out, so the even cycles were about 150 ps slower than the odd ones.

## Attempt 2: preamplifier, low-Vt latch and a direct SR latch

Three changes brought the limit within reach.

Threshold against length. sg13_lv_nmos has a strong reverse short-channel effect. At ss_cold and 0.5 V of gate drive, a 0.3 um device carries about 6 uA per um of width against 0.75 uA at 0.13 um (single finger, 1 um wide), and wide single fingers are better again than narrow ones. The NMOS latch pair is therefore 1.5 um by 0.3 um, and the two inverters that read the latch use 0.25 um NMOS so that they trip early. The PMOS gains much less from length and stays at 0.13 um.

Preamplifier. A static PMOS pair (40 um, 0.13 um) with rppd loads to vss sits ahead of the StrongARM. Its tail is a 6:1 mirror from a diode and a 90 um rppd, so the output level tracks the ratio of two rppd and moves only with the diode's gate drive. At ss_cold it runs at about 50 uA with a gain of 3.5 and an output level of 0.15 V over the whole input range (operating point of the netlisted cell, inputs at 0.02, 0.2 and 0.35 V). At ff_cold the gain is 3.9 to 4.3 at 0.26 V. The low output level keeps the StrongARM pair strongly on, which shortens the integration, and the preamplifier separates the inputs from the kickback, so the input capacitors and dummy devices are gone. A higher level (0.36 V tried) made the StrongARM integrate slowly and lost 0.3 ns.

Output path. cmp_out is now cleared by an NMOS gated straight from lp and set by a PMOS gated from the inverter on ln, with the mirror image on outb, and a pair of weak 0.2 um inverters holds the state through reset. Both edges are then one or two gates after the latch instead of up to three.

The nodes between the input pair and the latch PMOS are no longer reset. During reset they fall through the latch PMOS to about one threshold and stay there, so the next evaluation starts with the latch already conducting (about 65 ps at ss_cold).

At ss_cold the edge now goes as follows (cycles 2 to 20 of the testbench): clkb falls 70 ps after clk, the latch nodes reach 0.45 V at 195 ps with 25 to 28 mV between them, they are 0.5 V apart at about 430 ps, and cmp_out crosses half supply at 470 to 475 ps. The first cycle after start-up is the slowest at 470 ps because its intermediate nodes start from the operating point.

Results of `signoff sim` with the comparator_decision and threshold_settle benches, schematic design/comparator.sch:

| Corner | decision_ns | wrong_decisions | supply_ma | ths_settle_ns |
|---|---|---|---|---|
| tt | 0.258 | 0 | 0.151 | 1.40 |
| ss_hot | 0.439 | 0 | 0.115 | 1.47 |
| ss_cold | 0.469 | 0 | 0.108 | 1.67 |
| ff_cold | 0.163 | 0 | 0.199 | 1.05 |

The margin at ss_cold is 31 ps. Among the sizes that were tried, a wider StrongARM pair or tail, a longer PMOS latch pair and a higher preamplifier level were all slower.

Note that the falling threshold step of threshold_settle got slower (1.41 ns at ss_cold with attempt 1) although the 100 fF capacitors are gone. The 40 um preamplifier gate and its Miller capacitance now load vth, and the last part of the settling onto 0.02 V within 1% is slow.

## Held output

The keepers are weak, so while the latch nodes pass through mid-supply together, the pull-down on the side that loses briefly fights the keeper. With the overdrive held at one sign for four cycles, the held cmp_out moved by at most 0.07 V at ss_cold, 0.08 V at ss_hot, 0.14 V at tt and 0.20 V at ff_cold (1.32 V), never near half supply (scratch run of the comparator_decision stimulus with a 16 ns overdrive period, not a testbench of the project).

The figures above are without wire loads. doc/notes/comparator_wire_load.md follows the decision time once the self-test nets carry their estimated wire loads, and the sizes that changed for them.
