# Mismatch pushed the detector below its floor

## What failed

The first 30-sample mismatch run of detector_mismatch at tt (schematic, zero level 80 mV) had two samples with a reading error of 3.1 and 4.3 dB at -5 dBm. In both, det_zero sat near 20 mV and the 0 dBm step was a few percent of nominal.

## Cause

The offset of the detector pair and its PMOS mirror, referred to the output, had a standard deviation of about 60 mV across the samples. The output stage can only source current into the grounded divider, so a part whose offset is more negative than the zero level clips at about 20 mV, and small RF levels no longer move det_out. Subtracting det_zero only helps while the loop stays linear.

## Fix

The detector pair and everything scaled from it now run at twice the width and current, which brings the output offset down to about 54 mV, and the zero level was raised to 135 mV. The 30-sample run of the final schematic has every sample within 0.11 dB at -5 dBm. The price is a larger share of the supply current (0.45 mA at tt) and a zero level that is further from the 30 mV the plan assumed.
