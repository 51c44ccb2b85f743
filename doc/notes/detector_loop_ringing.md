# Detector loop rang at high output levels

## What failed

With the first compensation the detector loop oscillated in a scratch step transient at tt (RF off to 8 dBm), and with a larger Miller capacitor it settled in 15 to 25 ns with overshoot.

## Cause

The output stage drives the grounded 2:1 divider, and its gain grows with the output current. The loop crossover therefore moves from about 30 MHz at the zero level to over 100 MHz near full scale, and the phase margin falls with it.

## Fix

The loop now has a Miller capacitor of 160 fF with a 7.5 kohm nulling resistor, a smaller drain ripple filter (100 ohm, 60 fF), a 0.4 pF source bypass and 50 fF at the half node. The detector_step bench settles in 7.4 ns at ss_cold and 9.7 ns at ss_hot (schematic). The detector bench prints the loop gain's phase margin at every supply and temperature, at the zero level and with a replica offset that stands in for a high RF level.

The nulling resistor was later lowered to 6.5 kohm. With 7.5 kohm the last few percent of a step crept in slowly at ss_hot, and detector_step took 9.7 ns there. With 6.5 kohm it settles in 8.5 ns at ss_hot, 7.7 ns at tt, 7.1 ns at ss_cold and 6.2 ns at ff_cold (schematic). The least phase margin of the detector bench is 56.4 degrees at tt and 59.4 degrees at ss_hot. The settling is sensitive to this resistor: 8.5 kohm gave 11.3 ns at ss_hot in a scratch run of the same deck.

These margins were read with n3 unloaded by the output stage's gate. With that load in place the loop had about 36 degrees near full scale, and a step to the top of the range rang. The second stage, the output stage and the compensation were changed for it (detector_settling_top.md).
