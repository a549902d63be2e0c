.subckt yamaq_quench ANODE SENSE HOLD RST SCH PD VBQ VCAS VDD VSS
*** CASCODE ***
* MC, gate on VCAS, carries the anode's 0..3 V swing (VDDH in PD) down to the 1.8 V node SENSE
XMC ANODE VCAS SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ L 0.5 um is the g5v0d10v5 minimum; 8 um: SENSE (~50 fF) follows the anode both ways within ~30 ps, and MR's turn-off waits on it; ~10 fF of drain on ANODE
*** SINK ***
* ML holds SENSE and the anode at 0 V while idle; HOLD opens MS so the anode floats during hold-off
XML NL VBQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/2 against the 0.42/1 VBQ diode: half that leg's ~3.5 uA, ~1.9 uA at tt (budget 5 uA); L 2 um for output resistance
XMS SENSE HOLDB NL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series switch, off while HOLD; g5v0d10v5: NL floats while HOLD, and a PD entry can pull it below VSS with SENSE at VDD; at ss_cold its 1.62 V gate still passes ML's ~2 uA
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ HOLD inverter, minimum: drives only MS's gate
XMHP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ HOLD inverter, minimum
*** SENSE PIN ***
* PINB = not(PD or (SCH and not RST)): SENSE held at VDD while the anode is up and not in reset, and in PD
XMRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ RST inverter
XMRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ RST inverter
XMAN1 PINB SCH na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.0819 pd=0.81 ps=0.81 $ AOI21 stack, SCH
XMAN2 na RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ AOI21 stack, RSTB
XMAN3 PINB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ AOI21, PD: the pin stays on from PD into the arming hold-off, so SENSE never floats
XMAP1 pa PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ AOI21 pull-up, PD
XMAP2 PINB SCH pa VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.195 pd=1.39 ps=1.39 $ AOI21 pull-up, SCH
XMAP3 PINB RSTB pa VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ AOI21 pull-up, RSTB
XMPIN SENSE PINB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: finishes SENSE's rise within the floor and holds it at VDD against MC's subthreshold current (the reset's SENSE trip needs it); MC (8 um) overrides it when RST rises
.ends yamaq_quench
