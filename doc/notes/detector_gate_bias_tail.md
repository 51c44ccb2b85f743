# Slow tail after an RF step

## What failed

The first step responses of the detector (scratch transient, tt, 1.2 V, RF off to 8 dBm) reached their level in about 12 ns and then crept by another 1.5 % over 20 ns.

## Cause

The gate of the detector device takes its DC bias through a resistor. With RF on, the average charge on its nonlinear gate capacitance changes, so the gate's DC level had to resettle through 20 kohm and the 0.33 pF of the tap, a 6.6 ns time constant.

## Fix

The bias resistor is now 3 kohm, which still isolates the tap (its impedance at 10 GHz is about 50 ohm). The bias node has its own 1 pF cap_cmim so that the RF that leaks through the smaller resistor does not reach the replica's gate.
