# flow/corners.tcl: one Liberty corner's own figures of the routed divider,
# for flow/run.sh. Reads the flow's final database and its OpenRCX SPEF with
# the one Liberty file of the corner (env YAMAQ_CORNER, YAMAQ_LIB; the file
# that the flow's final report read for it), and the committed SDC
# (YAMAQ_SDC, with its 5% derates) with YAMAQ_EVT_CORNER set, so that the
# corner is timed at the shortest EVT the channel makes there (the SDC says
# why); the clock is propagated, as the routed tree is in the database.
# Prints
#   period_CORNER_ns              the EVT period it was timed at
#   setup_slack_CORNER_ns, hold_slack_CORNER_ns   worst over every check
#                                 (recovery and removal included)
#   core_setup_slack_CORNER_ns    the same, over checks at the registers only
#   clk_to_out_CORNER_ns          CLK pin to OUT, clock tree included
#   pulse_width_slack_CORNER_ns   the flops' minimum pulse width
set res $::env(YAMAQ_RES)
set c $::env(YAMAQ_CORNER)
if { $::env(YAMAQ_EVT_CORNER) ne $c } {
  error "YAMAQ_EVT_CORNER ($::env(YAMAQ_EVT_CORNER)) is not the corner $c"
}
read_liberty $::env(YAMAQ_LIB)
read_db $res/6_final.odb
read_spef $res/6_final.spef
read_sdc $::env(YAMAQ_SDC)
set_propagated_clock [all_clocks]

proc worst { role args } {
  set pe [lindex [find_timing_paths -path_delay $role -sort_by_slack {*}$args] 0]
  if { $pe eq "" } {
    error "no path ($role $args)"
  }
  return [sta::format_time [$pe slack] 4]
}

puts "period_${c}_ns = [sta::format_time [[sta::find_clock evt] period] 4]"
puts "setup_slack_${c}_ns = [worst max]"
puts "hold_slack_${c}_ns = [worst min]"
puts "core_setup_slack_${c}_ns = [worst max -to [all_registers]]"
set pe [lindex [find_timing_paths -path_delay max -to [get_ports OUT]] 0]
if { $pe eq "" } {
  error "no path to OUT"
}
puts "clk_to_out_${c}_ns = [sta::format_time [$pe data_arrival_time] 4]"

sta::redirect_string_begin
report_check_types -min_pulse_width -verbose
set pw [sta::redirect_string_end]
set slacks [regexp -all -inline -- {(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $pw]
if { [llength $slacks] < 2 } {
  error "no pulse-width check in: $pw"
}
puts "pulse_width_slack_${c}_ns = [lindex $slacks 1]"
