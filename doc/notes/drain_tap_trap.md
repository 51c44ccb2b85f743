# Even harmonics on vdd and on the drains

## What failed

At OP1dB at tt the release 1 schematic (099ca29, power bench) carried 82 mV at 20 GHz on vdd, and the power drains carried 181 mV of common mode at 20 GHz, which also raised their peak voltage.

## Cause

The drains' even harmonics are common mode. They left through the centre taps of transformer_inter and balun_out, which were the vdd node itself, so the whole 2f0 current flowed through the on-chip decoupling (about 5 ohm at 20 GHz). A bypass at the tap alone does little, because the drains reach the tap through the winding's common-mode inductance L(1-k)/2 (0.12 nH in balun_out, 15 ohm at 20 GHz).

## Fix

Each drain tap is now a node of its own inside the winding model. A damped cap_cmim from the tap to vss brings the common-mode inductance to series resonance at 20 GHz, so the drains see a low impedance there, and the tap reaches the supply bus through its feed line (modelled as 0.45 nH with 0.5 ohm per nH), which keeps the trap's current off vdd. The trap capacitors were first sized from the inductance alone (0.5 pF and 1.9 pF) and then enlarged for the feed line beside them, because the feed line's admittance adds to the trap's.

Runs of the power bench at tt (schematic, `signoff sim signoff/hyaxbandpa.toml power --corner tt` in scratch copies of the tree, with the gate damping of doc/notes/interstage_gate_damping.md):

| Tap | vdd at 20 GHz (mV) | power drain CM at 20 GHz (mV) | driver drain CM (mV) | OP1dB (dBm) | drain DC drop (mV) |
|---|---|---|---|---|---|
| vdd, no trap (release 1) | 84 | 227 | 98 | 11.2 | 8.7 |
| vdd, traps 0.49 and 1.84 pF | 56 | 249 | 58 | 11.5 | 9.1 |
| 0.3 nH feed, traps 0.49 and 1.84 pF behind 5 ohm | 27 | 122 | 35 | 13.0 | 15.4 |
| 0.6 nH feed, the same traps | 14 | 91 | 34 | 13.0 | 20.1 |
| 0.3 nH feed, traps 0.66 and 2.0 pF behind 5 ohm | 24 | 108 | 34 | 12.8 | 15.0 |
| 0.3 nH feed, traps 0.74 and 2.05 pF behind 2.5 ohm | 24 | 73 | 21 | 13.0 | 15.3 |
| 0.45 nH feed, traps 0.66 and 2.0 pF behind 2.5 ohm (kept) | 17 | 61 | 20 | 13.0 | 17.6 |

A plain trap at the vdd node lowers the ripple but not the drain common mode, as expected. The feed line is what separates the two, and its resistance costs drain headroom (dr10_drain_drop, 30 mV at most). With 0.45 nH the ripple at OP1dB is 16.5 to 17.6 mV at the four corners against 30 mV, and the peak drain-source voltage over the whole sweep fell from 3.57 V to 2.97 V at ff_cold.

The trap also cured the driver's compression at OP1dB (doc/notes/driver_compression.md). The trap values follow the extracted drain capacitance once the cores are drawn.
