# Over-neutralized power pair at the slow corners and 1.32 V

## What failed

At ss with worst-case passives and 1.32 V the amplifier was only conditionally stable: `signoff sim signoff/hyaxbandpa.toml sparam --corner ss_cold --at vdd=1.32` gave K = 0.50 and mu = 0.96 near 12.8 GHz on the release 1 schematic (099ca29), and K = 0.47 at 27 C. The locked slow corners sit at 1.08 V, where K was 5.6 and 7.5, so no locked row saw it.

## Cause

Cn is sized at the S12 minimum at typical. The worst-case MIM is about 1.1 times nominal and ss overlap Cgd about 4 % low, so both pairs are over-neutralized by about 15 % there, and the extra gain at 1.32 V leaves the loop with no loss to spare.

## What we tried

All runs are `signoff sim ... sparam --samples 0` on the schematic, with the damping in a scratch copy of the tree.

| Damping | K, ss_cold 1.32 V | K, ss_cold 1.32 V 27 C | S21 at ss_hot (dB) |
|---|---|---|---|
| none (release 1) | 0.50 | 0.47 | 14.42 |
| rppd across balun_in's secondary, 2 x 800 ohm | 0.75 | | 13.27 |
| rppd across balun_in's secondary, 2 x 230 ohm | 1.22 | | 11.55 |
| series gate resistance at the power pair, 5 ohm a side | 2.89 | 2.74 | 13.53 |
| series gate resistance at the power pair, 10 ohm a side | 6.01 | 5.69 | 12.61 |
| rppd from each power gate to the tap, 1.03 kohm | 1.96 | | 13.93 |
| rppd from each power gate to the tap, 790 ohm | 2.50 | 2.40 | 13.75 |
| rppd from each power gate to the tap, 550 ohm | 3.47 | | 13.45 |

Loss at the driver's input barely helps, which places the loop in the power stage. Loss at the power gates buys about the same K for each dB of gain whether it is in series or in shunt.

## Fix

Each side of transformer_inter's secondary has 790 ohm of rppd (1 um wide, 2.8 um long) to the gate tap. It sits in the lumped interstage, so the drawn power core keeps its devices. With the drain tap traps of doc/notes/drain_tap_trap.md in place as well, K is 2.53 at both slow corners at 1.32 V and 2.43 at ss, 1.32 V and 27 C, and S21 at ss_hot is 13.65 dB, against 12 (schematic).

Once the cores were drawn, Cn moved to the optimum of their extraction (doc/notes/core_isolation_extracted.md). With the damping kept, the run of `.ci/run` on commit 20298dd (cores extracted) gives K = 7.96 at ss_hot and 7.03 at ss_cold at 1.32 V, and S21 at ss_hot is 16.73 dB.
