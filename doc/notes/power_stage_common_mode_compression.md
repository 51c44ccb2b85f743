# Early compression from the drain common-mode second harmonic

## What failed

In the first sizing of the signal path the gain fell gradually from the lowest input level on. At ss_hot it was 0.9 dB down with only 3 to 5 dBm at the output, which put OP1dB near 6 dBm against the specification's 8 dBm. The power pair alone, driven from ideal sources into 50 ohm a side, showed no compression at the same gate swing.

## Cause

The class AB pair draws a large second harmonic in common mode. The drains see the common-mode inductance of the two primary halves, and with the halves coupled at 0.5 that inductance resonates with the drain capacitance close to 20 GHz. The drains then carried about 0.27 V of 20 GHz common mode at -12 dBm input, and the crossed Cn and Cgd passed about 60% of it to the gates, where it mixed with the fundamental. All of this was in a scratch chain netlist of the same devices with ideal tuning capacitors, at ss_hot.

## Fix

Two changes in the transformer models and the interstage tuning:

- The halves of every tapped winding couple at 0.7, as in an interleaved symmetric winding. The common-mode inductance of a tapped winding falls from L/12 to L/23 of its differential inductance and the resonance moves well above 20 GHz. The drawn transformers must keep this coupling, or the compression comes back.
- transformer_inter has no tuning capacitor, so the interstage resonates near 11 GHz at tt. The power pair's gate capacitance grows with drive and pulls the resonance toward 10 GHz, which cancels most of the driver's soft compression.

The power testbench now gives OP1dB of 11.36 dBm at tt, 10.45 dBm at ss_hot and 11.4 dBm at ff_cold on the schematic, with the driver 0.45 to 0.70 dB compressed at that level.
