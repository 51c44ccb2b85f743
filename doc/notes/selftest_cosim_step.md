# Whole-circuit self-test twice as slow with the sequencer in d_cosim

## What failed

The first self-test deck with the sequencer in d_cosim ran 20 minutes of CPU at tt on the extracted cores without reaching its end, about twice what the 57 ns tone run of the second release took for each nanosecond of simulated time. The log showed "Reducing trtol to 1 for xspice 'A' devices".

## Cause

ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device. The bridges and d_cosim are such devices, so every transistor of the amplifier was stepped under a seven times tighter error control than in any other bench.

## Fix

The deck sets `set xtrtol=7` before its transient, which ngspice reports as "Override trtol to 7 for xspice 'A' devices". The step control is then that of every other bench, and the 1 ps step limit and reltol of 1e-4 are unchanged. The bridges' events set breakpoints of their own, so the digital edges are still resolved. With it the tester's window at tt ran its 77.5 ns in about 18 minutes of one core, beside two other runs, and gave the same output power as the second release's top bench (14.12 dBm) with pass 1, fail 0 and done 1 (`signoff sim signoff/hyaxbandpa.toml top --corner tt --samples 0`, extracted cores).
