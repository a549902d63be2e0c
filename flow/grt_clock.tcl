# POST_GLOBAL_ROUTE_TCL of flow/config.mk. The stock global_route step sources
# write_ref_sdc.tcl, which re-creates the clock with its period alone and so
# drops the SDC's waveform (EVT's short low phase, 0.6 ns); every later step
# would time the half-cycle paths at 0.9 ns. Read the committed SDC again
# (its path under a name of our own: SDC_FILE is unset by this stage) and
# propagate the clock as the flow does after its tree.
read_sdc $::env(YAMAQ_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -global_routing
