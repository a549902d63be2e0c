* yamaq_div3: divide-by-three readout of the event clock EVT, in
* sky130_fd_sc_hd cells (transistor netlists of the kit, in the run).
* Twisted ring of three dfrtp_1: D1 = not Q3 and (Q1 or not Q2), D2 = Q1,
* D3 = Q2. Legal states 000 100 110 111 011 001: exactly one flip-flop changes
* per EVT rise, OUT = Q3 changes once every three events. The D1 term makes the
* ring self-correcting (010 -> 001, 101 -> 010 -> 001).
* A falling-edge flop (dfrtn_1, D tied high) holds the ring's RESET_B low from
* PD until the first EVT fall after release, so the arming cycle that follows
* every PD release counts nothing.
* Count rebuilt by the host: N = 3 E + r, E = OUT transitions from PD release
* until PD next rises, r = (Q1 xor Q3) + (Q2 xor Q3).
* Ports: CLK PD OUT RES1 RES0 VDD VSS   (RES1 = Q2, RES0 = Q1)
.subckt yamaq_div3 CLK PD OUT RES1 RES0 VDD VSS
* PD inverter: PDB clears the enable flop
XIPD PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
* tie-high for the enable flop's D
XTIE VSS VSS VDD VDD HI LO sky130_fd_sc_hd__conb_1
* enable flop: ENA = 0 in PD, 1 from the first CLK fall after release
XEN CLK HI PDB VSS VSS VDD VDD ENA sky130_fd_sc_hd__dfrtn_1
* ring; _1 flops: the clock is one 1.8 V gate load each
XF1 CLK D1 ENA VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfrtp_1
XF2 CLK Q1 ENA VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfrtp_1
XF3 CLK Q2 ENA VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfrtp_1
* D1 = nor(Q3, not Q1 and Q2)
XG1 Q1 Q2 VSS VSS VDD VDD T sky130_fd_sc_hd__and2b_1
XG2 Q3 T VSS VSS VDD VDD D1 sky130_fd_sc_hd__nor2_1
* buf_4 drives the 200 fF pad route; buf_1 on RES keeps the 20 fF loads off
* the ring's own nodes
XBO Q3 VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_4
XB1 Q2 VSS VSS VDD VDD RES1 sky130_fd_sc_hd__buf_1
XB0 Q1 VSS VSS VDD VDD RES0 sky130_fd_sc_hd__buf_1
* wire estimate: CLK (EVT) across the four flops, 40 um
CWCLK CLK VSS 4f
.ends yamaq_div3
