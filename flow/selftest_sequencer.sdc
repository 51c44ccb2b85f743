# self-test sequencer, clk from the tester at 500 MHz
current_design selftest_sequencer

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# 5% on every delay, early and late; the platform has no derate of its own
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins
# rst_n and test_mode reach the registers' asynchronous clears, so with these
# delays they are timed for recovery and removal like any other input.
set tester_inputs [get_ports {rst_n test_mode tx_on start}]
set_input_delay -max 0.4 -clock clk $tester_inputs
set_input_delay -min 0.0 -clock clk $tester_inputs

# comparator
# cmp_out is valid 0.5 ns after the rising clk edge that starts the decision, so that is
# its late arrival. A large overdrive can flip it right after the edge, so the early
# arrival for hold is zero.
set_input_delay -max 0.5 -clock clk [get_ports cmp_out]
set_input_delay -min 0.0 -clock clk [get_ports cmp_out]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# enables, threshold select and results
set_output_delay -max 0.4 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
