* estimated routing capacitance on the self-test nets, dropped net by net as the blocks are drawn
* Metal2 at 0.15 fF/um (kit extraction rules, minimum width between neighbours): 100 um between blocks, 300 um to a pad
.subckt selftest_wire_load rf_out det_trim det_out det_half vth_lo vth_hi th_sel vth_sel clk cmp_out vss

* between neighbouring blocks
Crf_tap rf_out vss 15f
Cdet_half det_half vss 15f
Cvth_sel vth_sel vss 15f

* to the pads
Cdet_trim det_trim vss 45f
Cdet_out det_out vss 45f
Cvth_lo vth_lo vss 45f
Cvth_hi vth_hi vss 45f
Cth_sel th_sel vss 45f
Cclk clk vss 45f
Ccmp_out cmp_out vss 45f
.ends selftest_wire_load
