* yamaq_quench: passive quench load and cascode of the YAMAQ pixel.
* MC, a 5 V nfet_g5v0d10v5 cascode with its gate on VCAS, carries the anode
* swing (0..3 V, VDDH in power-down) down to the 1.8 V sense node SENSE.
* ML, a small nfet_01v8 sink mirrored from VBQ, holds SENSE and, through MC,
* ANODE at 0 V while idle; HOLD = 1 opens its series switch so that the anode
* floats near the excess bias during hold-off; only the ~0.25 uA trickle MT
* stays on, which holds SENSE below VDD and drains the anode negligibly.
* In power-down (PD = 1) a pfet_01v8 pins SENSE to VDD.
* Ports: ANODE SENSE HOLD PD VBQ VCAS VDD VSS
.subckt yamaq_quench ANODE SENSE HOLD PD VBQ VCAS VDD VSS
* MC: L 0.5 um is the g5v0d10v5 minimum; W 4 um lets SENSE follow the
* anode's 10 V/ns onset slope into ~15 fF and cross VT+ within ~0.15 ns of
* onset, for ~8 fF of drain capacitance on ANODE (budget 25 fF)
XMC ANODE VCAS SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0.58 as=1.16 pd=4.58 ps=9.16
* ML: W/L 0.42/2 against the 0.42/1 VBQ diode in yamaq_bias mirrors half
* that leg's ~3.5 uA, ~1.9 uA at tt (budget 5 uA); L 2 um for output resistance
XML NL VBQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS: series switch, off while HOLD; minimum size, it carries only ML's current
XMS SENSE HOLDB NL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HOLD inverter: minimum size, it drives only MS's gate
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MT: trickle sink on SENSE that stays on through HOLD, ~0.25 uA at tt (W/L
* 0.42/16 against the 0.42/1 VBQ diode). SENSE then settles where MC carries
* that current, below VDD, however long the hold-off (R5: the replica alone let
* SENSE creep to VDD + 0.11 V in an 89 ns hold at tt, and creep grows with
* the log of the hold time). It drains the floating anode by 0.25 uA x t /
* 310 fF: 0.8 V per us at tt's current, so over the longest setting at ss_cold
* (2.1 us) the anode may sag from 2.9 V toward ~1.2 V, still far from the
* 0.3 V re-arm line; that 2.1 us point of the deadtime bench completes its
* hold-off and reset, but SENSE's level over it was not measured
* MTC: minimum cascode (gate on VDD) that keeps MT's ~25 fF of gate
* capacitance off SENSE: without it VBQ's rise on PD release coupled 0.3 V
* into SENSE and lifted it to VDD + 0.34 V
XMTC SENSE VDD NT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT NT VBQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PD inverter: minimum size, it drives only MPD's gate
XMPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MPD: pins SENSE to VDD in power-down; 0.42 um is ample against MC's
* leakage and keeps the capacitance on SENSE small
XMPD SENSE PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends yamaq_quench
