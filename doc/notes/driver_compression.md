# Driver compression at the power stage's OP1dB

## What failed

The driver's own gain had fallen by 0.63 dB at ss_cold and 0.69 dB at ff_cold at the amplifier's OP1dB, against 0.5 dB (power bench, release 1 schematic, 099ca29). With the interstage gate damping added it was 0.52 dB at ss_hot as well.

## Attempts

Every figure is the power bench on the schematic (`signoff sim signoff/hyaxbandpa.toml power --corner C`), in scratch copies of the tree with the interstage gate damping in place. driver_comp_db is given at ss_cold, ff_cold and ss_hot.

1. Interstage primary inductance 0.8 times, resonance left to move up: 0.25, 0.21 and 0.34 dB, but S21 at tt fell by 2.4 dB, which leaves about 11.4 dB at ss_hot against 12. Rejected.
2. The same primary with a cap_cmim across it to bring the resonance back to 10 GHz: 0.89, 0.91 and 0.74 dB. S21 rose, but the interstage no longer sits high enough for the power pair's growing gate capacitance to pull it in, so the driver compresses sooner. Rejected.
3. Driver current raised by a fifth (bias diode 10 um instead of 12 um, quiescent power 24.0 mW): 0.82, 0.77 and 0.72 dB. Worse, which showed that the driver was not running out of current.
4. The 2f0 traps at the drain taps (doc/notes/drain_tap_trap.md): 0.15, 0.15 and 0.20 dB, and 0.03 dB at tt. Kept.

## Cause

The driver's drains carried about 100 mV of common mode at 20 GHz at OP1dB. On one half of each cycle it adds to the differential swing and drives the pair toward triode, which shows up as compression of the driver's differential gain. Trapping the common mode at the drain tap takes it away.

## On the extracted cores

With both cores drawn and Cn centred on their extraction, the driver's compression at OP1dB came back at ss_hot: 0.574 dB against 0.5 (tt 0.30, ss_cold 0.34, ff_cold 0.09 dB; `signoff sim signoff/hyaxbandpa.toml power --corner C`, extracted cores). The multi-finger schematic of that time, with the same Cn, read 0.004 dB there. The extracted power pair's gate capacitance is larger, and the amplifier's S21 peak moves from about 11 GHz down to 9.6 GHz, so the interstage no longer sits high enough for the drive-dependent gate capacitance to pull it in. Two more attempts, both extracted, power bench at ss_hot, in scratch copies:

5. transformer_inter's secondary inductance 0.85 times (Q and loss kept): 0.608 dB, OP1dB 11.83 dBm, S21 at ss_hot 16.40 dB.
6. The secondary 0.75 times: 0.593 dB, OP1dB 11.83 dBm, S21 at ss_hot 14.75 dB.

Tuning the secondary up alone makes it worse.

## After the power gate damping

The power gates' damping to their tap went from 790 ohm to about 300 ohm for the neutralization margin (neutralization_margin.md), and the passives were re-centred on the extracted cores (passive_centring.md). Each attempt below is the power bench at ss_hot on the extracted cores, in scratch copies of the tree, with 306 ohm of damping unless it says otherwise.

7. Damping alone: 0.556 dB, OP1dB 11.88 dBm.
8. balun_in's secondary capacitor at 7.5 um, which centres the input match: 0.550 dB.
9. As 8, with both windings of transformer_inter 0.95 times: 0.562 dB, S21 peak at 10.0 GHz at tt.
10. As 8, with the primary 0.8 times: 0.502 dB, S21 at ss_hot 14.19 dB.
11. As 10, with the secondary 1.1 times: 0.468 dB, S21 at ss_hot 13.81 dB, but the S21 peak back at 9.7 to 9.8 GHz.
12. As 8, with the primary 0.65 times: 0.429 dB, OP1dB 11.93 dBm, S21 at ss_hot 13.26 dB, S21 peak at 10.0 GHz at every corner.
13. As 12, with the 2f0 trap retuned to 20 GHz for the smaller primary (3.1 pF): 0.416 dB, OP1dB 11.95 dBm, PAE 27.6 %.
14. As 13, with 350 ohm of damping: 0.435 dB, OP1dB 11.94 dBm. With 400 ohm: 0.450 dB.

Our reading, not separated by a run, is that a smaller primary raises the interstage's resonance with the driver's drain capacitance, so the power pair's gate capacitance, which grows with drive, pulls the driver's load toward the carrier instead of away from it. The damping lowers the interstage's Q, which makes the load less sensitive to that shift. Design 14 is the one kept, because 306 ohm missed the S21 row at the ss_bcs_hot_low crossing (neutralization_margin.md). The other corners of design 13, before the damping went to 350 ohm, read 0.146 dB at ss_cold and -0.25 dB (a slight expansion) at ff_cold, and design 12 read 0.052 dB at tt.
