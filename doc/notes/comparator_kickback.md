# Comparator kickback turned into offset

## What failed

The first comparator decided wrongly on most cycles of the decision testbench at ss_cold, even with 2.5 mV of overdrive. The inputs jumped by 40 to 70 mV at every rising clock edge, and vth moved almost twice as far as inp.

## Cause

When the tail switch closes, the input pair goes from cut off to fully inverted, and its channel charge is drawn from the gates. The charge is the same on both sides, but inp sees the 1 kohm divider while inn sees the tester source plus the transmission gate, so the two gate voltages differ during the integration phase. The NMOS pass device also rectified the kick and left vth about 2 mV above vth_lo at 0.2 V.

## Fix

The first fix put a dummy PMOS of the input pair's size on each input, with both diffusions on a node that a weak inverter pulled down as the tail rose, and a cap_cmim of about 100 fF on each input. That gave zero wrong decisions at every corner, but the capacitors slowed the threshold settling and the whole comparator.

A static PMOS preamplifier now sits between the inputs and the StrongARM pair, so the channel charge of the StrongARM pair is drawn from the preamplifier's rppd loads instead of from inp and vth. The dummies and capacitors were removed. The comparator_decision testbench still shows zero wrong decisions at ss_cold, tt, ss_hot and ff_cold, and the input differential at each clock edge stays within 2.41 to 2.68 mV of the 2.5 mV applied at ss_cold (scratch waveform run of the same stimulus).
