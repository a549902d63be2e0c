# yamaq_div3: timing constraints for the flow (flow/config.mk) and its
# reports. Times in ns, loads in pF (the kit's Liberty units).
current_design yamaq_div3

# ---- the clock ----------------------------------------------------------------
# CLK is the channel's event clock EVT. Two EVT rises are at least one dead time
# apart, and the dead time tracks the process like the flops do: its shortest
# is 1.84 ns at ff_cold and 2.04 ns at ff_hot, but 3.55 ns at ss_hot and
# 3.68 ns at ss_cold (deadtime bench, VREF_MAX, front end extracted). So each
# Liberty corner is timed at the shortest EVT that the channel can make at
# that corner: 1.8 ns at the fast corner, 3.4 ns at the slow one (below both
# ss figures). The flow itself (placement, tree and repair) reads this file
# with no YAMAQ_EVT_CORNER set and so works at 1.8 ns on both corners, the
# harder case; flow/corners.tcl sets YAMAQ_EVT_CORNER to time each corner
# alone at its own period. EVT's low time has a floor of 0.6 ns (review R2,
# the function bench's check) and its high time one of 0.4 ns; the function
# runs (re-arm sweep included) showed at least 1.0 ns low at ff and 2.0 ns at
# ss. The waveform puts the short phase low, under the one half-cycle path
# (the enable flop, on CLK's fall, to the ring's RESET_B, recovery at the next
# rise) and under the flops' low pulse-width check (0.55 ns at ss_n40C_1v60 for
# a sharp edge): 0.6 ns at the fast corner, 1.2 ns at the slow one (below the
# 2.0 ns seen there). The high phase is not timed by it. No uncertainty is
# added: EVT is one net from one driver, and the derates below carry the
# on-chip variation.
if {[info exists ::env(YAMAQ_EVT_CORNER)] && $::env(YAMAQ_EVT_CORNER) eq "slow"} {
  set period 3.4
  set low 1.2
} else {
  set period 1.8
  set low 0.6
}
create_clock -name evt -period $period -waveform [list 0 [expr {$period - $low}]] [get_ports CLK]

# the hold-off block's EVT driver (a 1.5/0.75 um inverter) is weaker than
# inv_2: inv_1 stands for it
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports CLK]

# ---- 5% derates, early and late, on cells and nets ------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late  -net_delay 1.05

# ---- PD -------------------------------------------------------------------------
# PD comes from a pad through a kit buffer (buf_2 in the benches) and no clock
# times it. Its rise clears the enable flop and, through it, the ring: an
# asynchronous assertion, which needs no timing. Its fall releases the enable
# flop's RESET_B, which has a recovery check against CLK's fall, and there the
# order is the channel's, not a clock's: EVT is high all through power-down
# (the sense node is pinned), and its first fall after the release ends the
# arming cycle that the release itself starts, 4.1 to 4.2 ns after the release
# (function bench, tt, both releases). So the release gets a bound, 1 ns from
# the PD pin to the enable flop, clock latency left out, well inside that
# order; and no removal (hold) check, since no CLK edge comes near it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports PD]
# the bound on PD's release, pin to the enable flop (reason above)
set_max_delay 1.0 -ignore_clock_latency -from [get_ports PD]
# no removal check from PD: the channel orders its edges with EVT (above)
set_false_path -hold -from [get_ports PD]

# ---- outputs --------------------------------------------------------------------
# OUT drives the 200 fF pad route to a host that counts its transitions as
# they come, with no clock of its own; OUT changes at most once every three
# events. It must settle within one EVT period, before the next event can
# move the ring again. (The architecture's budget of 0.6 ns from CLK's rise to
# OUT at ss is not a constraint here: no kit flop and buffer reach it into
# 200 fF at ss, a dfrtp_1 and a clkbuf_16 take 1.23 ns in Liberty
# ss_n40C_1v60 with no clock tree, the hand-made divider took 1.12 ns in SPICE
# at ss, -40 C, 1.62 V; it is listed as unmet in signoff/pending.)
set_load 0.200 [get_ports OUT]
# RES1 and RES0 (20 fF each) are read by the host once the count has stopped:
# they too need only settle within one period.
set_load 0.020 [get_ports {RES1 RES0}]
set_output_delay 0.0 -max -clock evt [get_ports {OUT RES1 RES0}]
set_output_delay 0.0 -min -clock evt [get_ports {OUT RES1 RES0}]
