# Layout of driver_core and power_core

Both cores are drawn by one KLayout script, layout/cores.py, on the kit's PCells. `make gds` runs it into build/gds/driver_core.gds and build/gds/power_core.gds, and `make -B build/gds/CELL.gds CN_SIDE=5.0` draws a core with another cap_cmim side (um) for trials. The two cores differ only in the number of unit cells, the side of Cn and the fingers of the bias diode.

![driver_core](../img/driver_core_layout.png)

![power_core](../img/power_core_layout.png)

The pictures are drawn by doc/layout_png.py from the GDS (`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/layout_png.py`).

## Pair

The pair is one row of two-finger nmos PCells (2 um fingers) placed 1.02 um apart, so that neighbours share a source strip. The left half of the row runs in ABBA groups and the right half is its mirror image with the sides swapped, so each side is common-centroid about the axis and the row maps dp onto dn when mirrored. A one-finger dummy with gate, source and drain on vss closes each end. The driver has 24 units a side (49 um of row), the power pair 40 (82 um).

Gates are reached from below. Each unit has its own poly bar and Metal1 stub down to one of two Metal2 gate tracks. Drains are reached from above through Metal2 strips into two drain tracks, each stacked from Metal3 to TopMetal2. Sources go straight up into a Metal3 to Metal5 plate over the row, and eight Metal4 and Metal5 straps take them across the gate tracks to the vss bus below. No drain wire runs over a gate wire.

On the left half the inner tracks carry dp and gn and the outer tracks dn and gp, and on the right half the other way round. The gate tracks cross once on the axis (gp on Metal2, gn over it on Metal3), and so do the drain tracks (dp on TopMetal2, dn under it on TopMetal1).

## Neutralization capacitors

C1 (dp to gn) stands at the left end of the row and C2 (dn to gp) at the right end, mirror images of each other. Their sides are 5.48 um in the driver and 7.06 um in the power pair, centred on the extracted S12 minimum (core_isolation_extracted.md). The top plate (TopMetal1) joins the inner drain track directly, and the bottom plate (Metal5) reaches the inner gate track through a Metal5 tab and one via stack. The crossing of the two Cn is the crossing of the gate tracks on the axis. The ptap guard ring encloses the pair and both capacitors, and is tied to the vss bus at one point away from the sources.

## Bias mirror

The bias diode (M9) and the PMOS mirror (M7) stand next to the pair, outside its guard ring, with the same 2 um fingers and orientation. The enable switches, the inverter and the long-channel devices (M3, M4, M6) follow further out. Every device has a Metal2 source bus below, a drain bus above and a gate pad beside it, and the nets run on Metal3 tracks between the NMOS and PMOS rows, reached by Metal4 risers. The PMOS row has an ntap before each device.

## Ports

| Port | Layer | Place |
|---|---|---|
| gp, gn | TopMetal2 | bottom edge, 4.75 um either side of the axis |
| dp, dn | TopMetal2 | top edge, 4.75 um either side of the axis (dn left, dp right) |
| vss | Metal2 | the bus below the pair |
| vdd | Metal2 | rail under the PMOS row |
| iref, en | Metal3 | left ends of their tracks |
| bias | Metal2 | lower terminal of R1 |

## Planted faults

tests/faults/driver_cn_via_missing.patch drops the via stack under C1's bottom plate, and lvs catches it in signoff/driver_core.toml. tests/faults/driver_cn_uncrossed.patch uncrosses both Cn of the driver in the schematic and in the layout script, where plate_track moves to the outer gate tracks. The patched GDS still matches the patched schematic (`signoff run signoff/driver_core.toml --only lvs` in a patched copy), and the amplifier on the extracted cores then misses k_min with K = -14.1 at tt (`signoff sim signoff/hyaxbandpa.toml sparam --corner tt --samples 0`).

## Failure met: Cn bottom plate left open at large sides

While stepping Cn for doc/notes/core_isolation_extracted.md, the power core read -14.3 dB at tt for a side of 7.06 um and above (`signoff sim signoff/power_core.toml isolation --corner tt`). The Metal5 tab under the bottom plate was drawn up to 0.5 um above the MIM's lower edge, which for sides above about 7 um left only a 30 nm sliver in the plate, and Magic extracted both bottom plates as nets of their own. The sim runs no LVS, so nothing else flagged it. The tab now always spans the inner gate track whatever the side.
