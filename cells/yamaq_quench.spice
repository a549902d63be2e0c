* yamaq_quench: passive quench load and cascode of the YAMAQ pixel.
* MC, a 5 V nfet_g5v0d10v5 cascode with its gate on VCAS, carries the anode
* swing (0..3 V, VDDH in power-down) down to the 1.8 V sense node SENSE.
* ML, a small nfet_01v8 sink mirrored from VBQ, holds SENSE and, through MC,
* ANODE at 0 V while idle; HOLD = 1 opens its series switch so that the anode
* floats near the excess bias during hold-off. A pfet_01v8 pins SENSE to VDD
* while the anode is up (SCH high) and not being reset, and in power-down.
* Ports: ANODE SENSE HOLD RST SCH PD VBQ VCAS VDD VSS
.subckt yamaq_quench ANODE SENSE HOLD RST SCH PD VBQ VCAS VDD VSS
* MC: L 0.5 um is the g5v0d10v5 minimum; W 8 um lets SENSE (~50 fF with the
* reset's trip PMOS) follow the anode both ways within ~30 ps: up at onset
* (VT+), and down at the end of the reset, where MR's turn-off waits on SENSE
* (with 4 um the drawn front end's turn-off came 0.17 ns after re-arm at
* ss_hot, and a photon there cost 1.25 pC); ~10 fF of drain on ANODE
XMC ANODE VCAS SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=1.16 as=2.32 pd=8.58 ps=17.16
* ML: W/L 0.42/2 against the 0.42/1 VBQ diode in yamaq_bias mirrors half
* that leg's ~3.5 uA, ~1.9 uA at tt (budget 5 uA); L 2 um for output resistance
XML NL VBQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS: series switch, off while HOLD; minimum size, it carries only ML's
* current. A g5v0d10v5 device: NL, between MS and ML, is isolated while HOLD,
* and when VBQ fell on a PD entry inside a hold-off ML's channel charge took
* NL to -0.37 V and held it there while SENSE was pinned at VDD: 2.35 V
* across a 1.8 V MS at ff_cold (overstress bench; a slower VBQ fall did not
* help). Its 1.62 V gate at ss_cold still passes ML's ~2 uA with ~0.8 V of
* overdrive
XMS SENSE HOLDB NL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HOLD inverter: minimum size, it drives only MS's gate
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SENSE pin: while the anode is up and not being reset (SCH high, RST low),
* and in power-down, a PMOS holds SENSE at VDD. Through a long hold-off SENSE
* then neither creeps above VDD (review R5) nor sags, MC stays off, and the
* level that SENSE starts from when MR pulls the anode down is VDD at every
* corner, also while VCAS still settles after a PD release (the reset's
* SENSE trip in yamaq_reset relies on it). At PD release the pin stays on
* into the arming hold-off, so SENSE never floats there (review C5). It
* replaces the first cut's trickle sink MT/MTC, whose 1 fF node between two
* off devices reached 6-8 V in simulation at PD release (review C6), and the
* PD-only pin MPD.
* PINB = not(PD or (SCH and not RST)): AOI21 and an inverter for RST
XMRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN1 PINB SCH na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.0819 pd=0.81 ps=0.81
XMAN2 na RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52
XMAN3 PINB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52
XMAP1 pa PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68
XMAP2 PINB SCH pa VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.195 pd=1.39 ps=1.39
XMAP3 PINB RSTB pa VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68
* MPIN: minimum size: it only has to finish SENSE's rise within the floor and
* hold it against MC's subthreshold current; MC (8 um) overrides it if the
* two overlap when RST rises
XMPIN SENSE PINB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends yamaq_quench
