* yamaq_sense: CMOS Schmitt trigger on the sense node, and a buffer.
* Both thresholds sit below mid-rail: VT+ (0.7-0.9 V) must be reached by a
* SENSE that stops near 1.1 V at ss_cold, and VT- (>= 0.35 V) must stay above
* the 0.3 V re-arm line of the anode. Low-Vt input devices put VT+ there with a
* strong NMOS stack while the PMOS stack still trips early enough for VT-.
* Block bench benches/blocks/yamaq_sense_tb.sp (schematic, DC ramp, 15 fF
* load): VT+ 0.83 V, VT- 0.59 V at tt (make blocks); VT+ 0.76-0.89 V and VT-
* 0.52-0.65 V over tt, ss_hot, ss_cold, ff_hot, ff_cold when the same deck
* was run with each corner's models during the design (not rerun since).
* Ports: SENSE SCH VDD VSS
.subckt yamaq_sense SENSE SCH VDD VSS
* NMOS stack: lvt input pair, W 3 um so that it beats the feedback device
* MN3 at 0.8-0.9 V of input even at ss_cold
XMN1 X SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.735 as=1.17 pd=3.49 ps=6.78
XMN2 SB SENSE X VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=1.17 as=0.735 pd=6.78 ps=3.49
* MN3: weak feedback (L 1 um) sets the hysteresis on the rising side
XMN3 VDD SB X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS stack: lvt, narrow and L 0.35 um, weak against the NMOS at 0.8 V, yet
* on early on the way down (VT- above 0.5 V at ss_cold)
XMP1 Y SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XMP2 SB SENSE Y VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
* MP3: weak feedback (L 1 um) sets the hysteresis on the falling side
XMP3 VSS SB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* buffer: SB falls on an event, SCH rises; sized for ~15 fF of holdoff input
XMBN SCH SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP SCH SB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends yamaq_sense
