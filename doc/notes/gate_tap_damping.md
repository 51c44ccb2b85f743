# Common-mode oscillation with a lightly damped gate tap

## What failed

A trial with 4 pF of gate tap decoupling behind 2 ohm made the power stage oscillate in common mode at ss_hot. With no RF input the supply power rose from 18 mW to 23 mW and the 10 GHz gain of the power pair collapsed by more than 3 dB. This was a scratch chain netlist with ideal tuning capacitors, at ss_hot.

## Cause

The crossed Cn cancel Cgd only for the differential signal and double the feedback in common mode. A nearly lossless tap gives the common-mode loop little loss at its resonance.

## Fix

Each gate tap has 1.5 pF (cap_cmim, 31.6 um square) behind 10 ohm of rppd (20 um wide, 0.5 um long), placed inside balun_in and transformer_inter. The cm_stability testbench shows the drain common mode decaying to 0.03% (driver) and 0.006% (power) of its first swing within 10 ns at tt.
