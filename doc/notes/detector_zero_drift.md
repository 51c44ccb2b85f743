# Zero level drifted over temperature and supply

## What failed

det_zero is read once at 27 C and 1.2 V and then held, so it must move by well under 1 mV. In operating-point sweeps of the detector cell at tt it moved by 4 mV over temperature and by 2.5 mV over supply.

## Cause

Three causes showed up one after the other. The zero level was first taken from a resistive divider, and the replica's feedback resistor loaded that divider with a current that follows the source drop of the pair. Small rppd resistors (500 ohm) are dominated by their heads, which have their own resistance and temperature coefficient, so the source networks of detector and replica did not match. The bias current of the reference rises by about 4 % per 0.12 V of supply.

## Fix

The replica arm now returns to the reference node itself, whose impedance is low next to the arm. Resistor lengths are computed with the head resistance included, and resistors below 2 kohm are 2 um wide. A small current from a supply tap (110 kohm over 25 kohm, then 25 kohm into the detector's source) cancels the supply slope. The zero now moves by about 1.2 mV over temperature and 0.5 mV over supply in the same sweeps.
