# Comparator kickback turned into offset

## What failed

The first comparator decided wrongly on most cycles of the decision testbench at ss_cold, even with 2.5 mV of overdrive. The inputs jumped by 40 to 70 mV at every rising clock edge, and vth moved almost twice as far as inp.

## Cause

When the tail switch closes, the input pair goes from cut off to fully inverted, and its channel charge is drawn from the gates. The charge is the same on both sides, but inp sees the 1 kohm divider while inn sees the tester source plus the transmission gate, so the two gate voltages differ during the integration phase. The NMOS pass device also rectified the kick and left vth about 2 mV above vth_lo at 0.2 V.

## Fix

Each input now has a dummy PMOS with the input pair's size, gate on the input and both diffusions on a node that a weak inverter pulls down as the tail rises, so that most of the channel charge is returned locally. A cap_cmim of about 100 fF on each input keeps what is left small and common mode. Both together gave zero wrong decisions at ss_cold, tt, ss_hot and ff_cold in the comparator_decision testbench. The input capacitance sets the threshold settling, so the capacitor was held at 8 um by 8 um to keep ths_settle_ns at 1.41 ns at ss_cold (threshold_settle testbench). A 10 um capacitor brought that to 1.91 ns.
