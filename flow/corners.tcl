# flow/corners.tcl: each corner's own figures of the routed divider, for
# flow/run.sh. Reads the flow's final database, its OpenRCX SPEF and its final
# SDC (the committed one with the 5% derates) with the Liberty files that the
# flow's final report read (env YAMAQ_LIBS: "corner file ..."), and prints
#   setup_slack_CORNER_ns, hold_slack_CORNER_ns  worst over every check
#   core_setup_slack_CORNER_ns  the same, over checks at the registers only
#                               (the output ports left out)
#   clk_to_out_CORNER_ns        CLK pin to OUT, clock tree included (the
#                               architecture's budget: 0.6 ns at ss)
#   pulse_width_slack_ns        the flops' minimum pulse width, worst corner
set res $::env(YAMAQ_RES)
set corners {}
foreach {c lib} $::env(YAMAQ_LIBS) {
  if { [lsearch $corners $c] < 0 } { lappend corners $c }
}
define_corners {*}$corners
foreach {c lib} $::env(YAMAQ_LIBS) {
  read_liberty -corner $c $lib
}
read_db $res/6_final.odb
read_spef $res/6_final.spef
read_sdc $res/6_final.sdc

proc worst { role corner args } {
  set pe [lindex [find_timing_paths -path_delay $role -corner $corner -sort_by_slack {*}$args] 0]
  if { $pe eq "" } {
    error "no path ($role $corner $args)"
  }
  return [sta::format_time [$pe slack] 4]
}

foreach c $corners {
  puts "setup_slack_${c}_ns = [worst max $c]"
  puts "hold_slack_${c}_ns = [worst min $c]"
  puts "core_setup_slack_${c}_ns = [worst max $c -to [all_registers]]"
  set pe [lindex [find_timing_paths -path_delay max -corner $c -to [get_ports OUT]] 0]
  if { $pe eq "" } {
    error "no path to OUT at $c"
  }
  puts "clk_to_out_${c}_ns = [sta::format_time [$pe data_arrival_time] 4]"
}

sta::redirect_string_begin
report_check_types -min_pulse_width -verbose
set pw [sta::redirect_string_end]
set slacks [regexp -all -inline -- {(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $pw]
if { [llength $slacks] < 2 } {
  error "no pulse-width check in: $pw"
}
puts "pulse_width_slack_ns = [lindex $slacks 1]"
