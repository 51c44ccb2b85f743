# Source and drain resistance of the drawn pairs

The cores are extracted for capacitance only, so the resistance of the source return and of the drain collection is worked out here from the drawn geometry (layout/cores.py). The power pair's limit is 0.2 ohm on each path. Sheet and via values are the kit's typical ones from libs.tech/parasitics/itf/sg13g2_typ.itf:

| Layer | ohm/sq | | Cut | ohm each |
|---|---|---|---|---|
| Metal2 to Metal5 | 0.088 | | Via1 to Via4 | 9 |
| TopMetal1 | 0.018 | | TopVia1 | 2.2 |
| TopMetal2 | 0.011 | | TopVia2 | 1.1 |
| | | | Cont on Activ | 17 |

We take every via level as carrying the whole current of its group, and a strip or track that collects current evenly along its length and delivers it at one end as a third of its end-to-end resistance (a twelfth when it delivers at both ends). The contacts in the PCells' strips are listed apart, because the kit's model has no source or drain series resistance (rsh = rshd = 0), so they are a real drop that no simulation shows.

## Source return

Every source strip of both sides carries 5 Via1 and 5 Via2 into a Metal3, Metal4 and Metal5 plate over the row (0.029 ohm/sq for the three together, 2 um high). Eight straps of Metal4 and Metal5 (1.5 um wide, 3.2 um long, 0.094 ohm each) cross the gate tracks to the vss bus at 30, 50, 70 and 90 % of the half row on each side. The guard ring is tied to the bus at one point and carries no source current. Figures are for the total source current of the pair.

| Step | Power pair | Driver pair |
|---|---|---|
| Via1 on the source strips | 81 strips x 5, 9 / 405 = 0.022 | 49 x 5, 9 / 245 = 0.037 |
| Via2 | 0.022 | 0.037 |
| Via3 and Via4 of the plate | 648 each, 2 x 0.014 = 0.028 | 392 each, 2 x 0.023 = 0.046 |
| plate along the row to the straps | 0.003 | 0.002 |
| eight straps in parallel | 0.094 / 8 = 0.012 | 0.012 |
| **metal and vias** | **0.088 ohm** | **0.133 ohm** |
| contacts, 6 on each strip | 17 / 486 = 0.035 | 17 / 294 = 0.058 |

The bus itself (Metal2 to Metal5, 2.4 um high) is the vss port and is meant to be joined along its length by the level above. If vss were taken at the middle of the bus only, the power pair's return would rise by 0.090 ohm.

## Drain collection, one side

Each drain strip carries 7 Via1 (two of them above the row, where no source strip runs), then a Metal2 strip that widens to 0.7 um above the row and lands on its track through 12 Via2. The left half of a side's fingers lands on the inner track and the right half on the outer track (or the other way round), and the two tracks meet at the crossing on the axis. Each track is Metal3 to TopMetal2 stacked, 2.5 um high, 0.0055 ohm/sq for the whole stack. The port is the TopMetal2 pad 4.75 um off the axis, on the outer track.

| Step | Power pair | Driver pair |
|---|---|---|
| Via1, all strips of the side | 9 / 280 = 0.032 | 9 / 168 = 0.054 |
| inner half: Metal2 strip (4.9 sq, 0.43) and Via2 (0.75), in parallel | 1.18 / 20 = 0.059 | 1.18 / 12 = 0.098 |
| inner half: Via3, Via4, TopVia1, TopVia2 of the half track | 0.022 + 0.022 + 0.024 + 0.058 = 0.127 | 0.037 + 0.037 + 0.042 + 0.100 = 0.216 |
| inner half: along the track to the axis (third of 0.091), crossing, to the pad | 0.030 + 0.020 + 0.021 = 0.071 | 0.018 + 0.020 + 0.021 = 0.059 |
| outer half: Metal2 strip (11.3 sq, 1.0) and Via2, in parallel | 1.75 / 20 = 0.088 | 1.75 / 12 = 0.146 |
| outer half: vias of the half track | 0.127 | 0.216 |
| outer half: along the track to the pad | 0.027 | 0.015 |
| the two halves in parallel (0.257 and 0.242; 0.373 and 0.377) | 0.125 | 0.188 |
| **metal and vias** | **0.157 ohm** | **0.242 ohm** |
| contacts, 6 on each strip | 17 / 240 = 0.071 | 17 / 144 = 0.118 |

Both paths of the power pair stay under 0.2 ohm in the wiring. At the power pair's quiescent 7.1 mA the sources are lifted by 0.6 mV, and about 2 mV at the 24 mA average near OP1dB that the plan's review took for its 1.5 ohm ring. The largest single terms are the TopVia2 row of each track and the Via1 of the drain strips, which is where the drains would be improved first.
