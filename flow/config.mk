# yamaq_div3 through the kit's stock OpenROAD-flow-scripts (platform sky130hd).
# Read by $FLOW_HOME's Makefile as DESIGN_CONFIG; flow/run.sh sets WORK_HOME to
# an out-of-tree folder, so nothing is written under $FLOW_HOME.
YAMAQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
YAMAQ_ROOT := $(patsubst %/,%,$(dir $(YAMAQ_FLOW_DIR)))

export DESIGN_NAME     = yamaq_div3
export DESIGN_NICKNAME = yamaq_div3
export PLATFORM        = sky130hd

export VERILOG_FILES = $(YAMAQ_ROOT)/rtl/yamaq_div3.sv
export SDC_FILE      = $(YAMAQ_FLOW_DIR)/constraint.sdc
# always_ff and logic: the SystemVerilog front end built into this Yosys
export SYNTH_HDL_FRONTEND = slang

# Two Liberty corners, both with the SDC's 5% derates: ss at -40 C and 1.60 V
# (the slow end of the channel's 1.62 V supply, where the architecture states
# the flops' pulse widths) and ff at -40 C and 1.95 V (the kit's Liberty
# nearest the channel's fast end, ff_cold at 1.98 V; for hold). The timing
# repair works on both at once. Why -40 C at ss: the kit has ss Liberty at
# 1.60 V for -40 C and 100 C, and at 1.60 V these cells are slower cold.
# flow/corners.tcl run once on the routed divider with each (2026-12-24, the
# slow corner's 3.4 ns EVT): setup slack 0.54 ns at -40 C against 0.67 ns at
# 100 C, EVT to OUT 2.09 ns against 1.97 ns, hold slack 0.75 against 0.73 ns,
# pulse-width slack 0.53 against 0.67 ns. The channel's ss_hot corner (105 C)
# is therefore timed by the colder, slower file.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# the hold repair aims 50 ps past zero at the fast corner
export HOLD_SLACK_MARGIN = 0.05

# A small die: synthesis gives 8 cells (120 um2), the routed divider has 20
# (270 um2, with the clock tree and the timing repair's buffers). The stock
# power grid puts its first met4 and met5 straps 13.6 um into the core and
# needs 28.8 um of core each way for them (PDN-0185 at 24 um), so the core is
# 30.4 x 29.9 um (66 sites of 0.46 um, 11 rows of 2.72 um), 30% full. The
# five pins go round the 5.5 um margin.
export DIE_AREA  = 0 0 41.40 40.80
export CORE_AREA = 5.52 5.44 35.88 35.36
export PLACE_DENSITY = 0.35

# The stock global route re-creates the clock without its waveform
# (write_ref_sdc.tcl); flow/grt_clock.tcl reads the SDC again after it.
export YAMAQ_SDC = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(YAMAQ_FLOW_DIR)/grt_clock.tcl
