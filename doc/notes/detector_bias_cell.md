# Detector bias cell had no stable operating point

## What failed

The first detector bias was a beta multiplier whose resistor was replaced by a reference voltage, meant to hold the detector overdrive constant over temperature. In a scratch transient of the cell at tt, 1.2 V it either stayed near zero current or ran to the mirror's limit.

## Cause

With a voltage in place of the resistor the four-unit side always has the larger transconductance, so the crossing of the two branch currents is unstable. A series resistor large enough to stabilise it turns the cell back into a constant-gm cell, whose overdrive moves with mobility.

## Fix

The detector gate bias now comes from a passive network: a two-diode stack at low current density mixed with the flat reference by rppd resistors, both fed from a conventional beta multiplier with its own start-up. The network's slope of about -0.55 mV/K follows the threshold closely enough that the detector bench at tt (schematic) reads within 0.81 dB over -20 C to 85 C and 1.08 V to 1.32 V.
