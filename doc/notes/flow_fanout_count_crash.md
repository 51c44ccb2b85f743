# OpenROAD crash on the fanout violation count

## What failed

The timing script of the flow bench (flow/read_timing.tcl) read the routed sequencer, printed both corners' slack and the slew and capacitance violation counts, and then ended with signal 11 in `sta::max_fanout_violation_count`. The stack ends in `sta::CheckFanouts::check`.

## Cause

In this OpenROAD (26Q2) the fanout count reads a checker that is only set up by a fanout report. The stock flow never meets it, because its metrics report runs `report_check_types -max_fanout` before it counts.

## Fix

The script runs `report_check_types -max_slew -max_capacitance -max_fanout -violators` before the three counts, which also leaves the violators in timing.log. The counts then read 0, 0 and 0. A crash still fails the bench, because flow_bench.py takes a non-zero exit of openroad as a failed run.
