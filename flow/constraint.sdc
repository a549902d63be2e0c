# yamaq_div3: timing constraints for the flow (flow/config.mk) and its
# reports. Times in ns, loads in pF (the kit's Liberty units).
current_design yamaq_div3

# ---- the clock ----------------------------------------------------------------
# CLK is the channel's event clock EVT. Its shortest period is the shortest dead
# time, about 1.8 ns (ff_cold); its high time is at least 0.4 ns and its low time
# at least 0.6 ns. The only half-cycle paths run from the enable flop (CLK
# fall) to the ring's RESET_B (recovery at the next CLK rise): the waveform
# puts the shortest low phase, 0.6 ns, under them, and under the flops' low
# pulse-width check (0.55 ns at ss_n40C_1v60 for a sharp edge, more for a slow
# one). The high phase, 0.4 ns at least against the flops' 0.34 ns, is not
# timed by this waveform. One SDC serves both Liberty corners, so the slow
# corner is timed at this fastest EVT too, though the channel's shortest dead
# time there is about twice as long (3.7 ns at ss_cold). No uncertainty is
# added: EVT is one net from one driver, and the derates below carry the
# on-chip variation.
set period 1.8
create_clock -name evt -period $period -waveform {0 1.2} [get_ports CLK]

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
# OUT drives the 200 fF pad route; the architecture's budget is CLK rise to OUT
# within 0.6 ns at ss: an output delay of period - 0.6 ns leaves 0.6 ns from
# the CLK pin (clock tree included) to OUT. The kit's cells cannot meet it at
# ss: a dfrtp_1 and a clkbuf_16 into 200 fF take 1.23 ns in Liberty
# ss_n40C_1v60 with no clock tree (0.60 ns at tt), and the hand-made divider
# (dfrtp_1, buf_4) 1.12 ns in SPICE at ss, -40 C, 1.62 V. The setup figure
# carries that miss.
set_load 0.200 [get_ports OUT]
set_output_delay [expr {$period - 0.6}] -max -clock evt [get_ports OUT]
# RES1 and RES0 (20 fF each) are read by the host once the count has stopped:
# they need only settle within one period.
set_load 0.020 [get_ports {RES1 RES0}]
set_output_delay 0.0 -max -clock evt [get_ports {RES1 RES0}]
set_output_delay 0.0 -min -clock evt [get_ports {OUT RES1 RES0}]
