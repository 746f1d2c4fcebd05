# poisebank_seq at 50 MHz
current_design poisebank_seq

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the macro's user
set inputs [get_ports {rst_n ce we a[*] d[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# wire loads of the core
set_load 0.008 [get_ports act]
set_load 0.010 [get_ports {ra[*] wr}]
set_load 0.015 [get_ports {wd[*]}]

# The core has no clock of its own. access_ctrl's replica expects ra to settle before act rises,
# and wen follows act with no delay, so wr and wd must settle by then too. We make act a generated
# clock and check the three groups against its rising edge in the same cycle (multicycle 0),
# because a fixed output delay against clk would have to guess act's arrival at each corner.
# The latency of act is its earliest rise over every path from clk, the one through run included,
# which never raises act in operation, so the bound can only be stricter. The groups move again half
# a period after act falls, so they get no hold check here.
# The clock is created once the tree is built, because the resizer crashes on it in timing-driven
# placement. The flow's repair sees both corners at once and reports misses of these groups that
# neither corner has alone, so the figures come from flow/report.tcl, one corner at a time.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name act_clock -source [get_ports clk] -edges {1 2 3} [get_ports act]
  set_output_delay -clock act_clock -max 0.0 [get_ports {ra[*] wr wd[*]}]
  set_multicycle_path -setup 0 -end -to [get_clocks act_clock]
  set_propagated_clock [all_clocks]
}
