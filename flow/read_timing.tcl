# worst slack of each corner on the routed sequencer, with its extracted parasitics
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# slack in ns; worst over the scene and the worst path of each group, so that
# recovery and removal on the clears count whatever worst_slack_scene covers
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach {check delay} {setup max hold min} {
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 -format full_clock_expanded
    puts "slack $corner $check scene [expr {[sta::worst_slack_scene $scene $delay] * 1e9}]"
    foreach path [find_timing_paths -scenes $corner -path_delay $delay -group_path_count 1] {
      puts "slack $corner $check path [get_property $path slack]"
    }
  }
}

# design rules; the fanout count crashes unless a fanout report has run first
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "rule max_slew [sta::max_slew_violation_count]"
puts "rule max_capacitance [sta::max_capacitance_violation_count]"
puts "rule max_fanout [sta::max_fanout_violation_count]"
