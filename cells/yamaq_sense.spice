.subckt yamaq_sense SENSE K SCH VDD VSS
*** NMOS STACK ***
* VT+ 0.7-0.9 V: SENSE stops near 1.1 V at ss_cold
XMN1 X SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.735 as=1.17 pd=3.49 ps=6.78 $ lvt input pair, 3 um: beats the feedback device MN3 at 0.8-0.9 V of input even at ss_cold
XMN2 SB SENSE X VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.17 as=0.735 pd=6.78 ps=3.49 $ lvt input pair, 3 um
XMN3 VDD SB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback (L 1 um) sets the hysteresis on the rising side
*** PMOS STACK ***
* VT- >= 0.35 V: above the anode's 0.3 V re-arm line
XMP1 Y SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ lvt, narrow, L 0.35 um: weak against the NMOS at 0.8 V, yet on early on the way down (VT- above 0.5 V at ss_cold)
XMP2 SB SENSE Y VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as XMP1
XMP3 VSS SB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak feedback (L 1 um) sets the hysteresis on the falling side
*** BUFFER ***
XMBN SCH SB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: SCH falls within ~0.1 ns once MF lifts SB, ahead of the hold-off's re-arm
XMBP SCH SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ buffer, ~15 fF of hold-off input
*** RELEASE ON K ***
XMF SB K VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K low (MR latched off): resets the Schmitt before the hold-off re-arms on KD, and holds it low in the hysteresis band; the NMOS stack overrides it once a new avalanche lifts SENSE
.ends yamaq_sense
