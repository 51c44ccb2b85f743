# Driver quiescent current set by the wrong mirror ratio

## What failed

The first driver_core schematic drew 13.5 mA in its pair at tt, and the quiescent testbench gave 27.2 mW against the specification's 25 mW.

## Cause

The scaled branch had been raised to 11 times the reference while the bias diode was kept at one twelfth of the pair, so the ratios multiplied to 6.6 mA a side before DIBL. The pair runs with its drains at vdd while the diode sits near 0.66 V, which adds about 7% more.

## Fix

The scaled branch is 10 times the reference in both cores, and the driver's bias diode is one eighth of its pair (12 um against 96 um, both in 2 um fingers). The ratio was set from an operating point with both pairs' drains at vdd. The quiescent testbench now reads 8.77 mA for the driver pair, 7.08 mA for the power pair and 21.4 mW in all at tt, before the detector and comparator are added.
