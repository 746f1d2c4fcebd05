# Slack and port arrivals of the routed poisebank_seq at one corner
# We time each corner in a session of its own, because with both corners loaded the latency of
# act_clock mixes them (slow data against a fast act). The parasitics are the flow's own RCX
# extraction, the same at both corners.
set corner $::env(POISEBANK_CORNER)
set results $::env(POISEBANK_RESULTS)
set libraries [dict create \
  slow $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

define_corners $corner
read_liberty -corner $corner [dict get $libraries $corner]
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(POISEBANK_SDC)
read_spef $results/6_final.spef

puts "corner $corner"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

foreach port {act ra[0] ra[1] ra[2] ra[3] wr} {
  puts "arrival $port"
  report_arrival -digits 3 [get_ports $port]
}
for {set bit 0} {$bit < 16} {incr bit} {
  puts "arrival wd\[$bit\]"
  report_arrival -digits 3 [get_ports wd\[$bit\]]
}

# worst paths for the log
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_checks -path_delay max -to [get_clocks act_clock] -digits 3
