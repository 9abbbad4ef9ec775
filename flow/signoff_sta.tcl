# HOKSA sequencer: slack and antennas of the final database

# Load both library extremes as corners of one session.
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst path of each kind at each corner, then the worst of both.
set worst_setup 1e30
set worst_hold 1e30
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts "slack $corner: setup [format %.3f $setup] ns, hold [format %.3f $hold] ns"
  set worst_setup [expr {min($worst_setup, $setup)}]
  set worst_hold [expr {min($worst_hold, $hold)}]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Check antennas on the routed wires.
check_antennas

puts "worst_setup_ns = [format %.3f $worst_setup]"
puts "worst_hold_ns = [format %.3f $worst_hold]"
