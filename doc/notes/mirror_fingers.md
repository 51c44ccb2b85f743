# Bias mirror in wide fingers

## What failed

Magic extracts every finger as a device of its own, and the simulator evaluates each PSP device at every Newton iteration. Each core's PMOS mirror (M6 and M7, 40 um by 0.5 um each) was drawn in twenty 2 um fingers, so the two mirrors alone gave 80 of the roughly 480 transistors of every whole-circuit run, although they carry only DC. CI on two cores took 7632 s on commit 1930b93, over its two-hour limit.

## Fix

M6 and M7 are now four 10 um fingers each, in the schematics and in layout/cores.py, whose n-well follows the finger height. Both cores pass DRC, LVS and their isolation rows (`signoff run` of both analog configurations on commit f34eba1). Their area and matching are unchanged, because the two devices keep equal geometry and the same gate area.

A short tone transient of the whole circuit (1.5 ns, scratch copy of a quiescent run folder) took 8.32 s instead of 9.95 s with the same 4722 iterations, so every whole-circuit run is about 16 % faster.

The pair currents moved slightly, because PSP's output conductance depends on the finger width and the two mirror devices do not sit at exactly the same drain voltage. `signoff sim ... quiescent` on the extracted cores:

| Corner | Driver (mA), 20 fingers / 4 fingers | Power pair (mA), 20 fingers / 4 fingers | Supply power (mW) |
|---|---|---|---|
| tt | 8.764 / 8.726 | 7.071 / 7.045 | 22.16 / 22.08 |
| ss_hot | 7.294 / 7.215 | 5.895 / 5.837 | 16.69 / 16.52 |
| ss_cold | 7.202 / 7.151 | 5.681 / 5.646 | 16.54 / 16.43 |

S21 at 10 GHz moved from 16.43 to 16.39 dB at tt and from 13.74 to 13.62 dB at ss_hot (`sparam --samples 0`). With the stepped power bench the driver's compression at ss_hot went from 0.429 to 0.416 dB and OP1dB at ff_cold from 13.892 to 13.899 dBm (`power`, commits a206323 and 1397994). Bias settling is within 25 ps of the old figures at every corner.
