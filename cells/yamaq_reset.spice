* yamaq_reset: SPAD anode reset switch MR and power-down clamp P5.
*
* RST (1.8 V, 1 = reset) is gated with PD in 1.8 V logic (EN = RST & !PD),
* level-shifted to VDDH by LS_RST (cross-coupled g5v0d10v5 pair, differential
* 1.8 V input), buffered by a 5 V inverter onto MRG, the gate of MR
* (nfet_g5v0d10v5, ANODE to VSS). A g5v0d10v5 NMOS driven by ENB (1.8 V) pulls
* MRG low directly, so turn-off does not wait for the shifter to flip.
* MRG_LOW = 1 while MRG is below MR's threshold: a g5v0d10v5 NMOS senses MRG
* (through a 1.8 V cascode) against a 1.8 V pull-up, two inverters square it up.
* A self-timed pulse (kb) lifts the shifter node la at turn-off, so the driver's
* PMOS lets go of MRG soon after RST falls.
* PD (1 = power-down) enables P5 (pfet_g5v0d10v5, VDDH to ANODE) only when
* MRG_LOW = 1 (P5EN = PD & MRG_LOW), through LS_PD and a 5 V inverter whose
* pull-up turns P5 off on the shifter's fast edge (break-before-make).
* Static current is leakage only: every ratioed node is driven differentially
* or sits at a rail when idle (the MRG sense draws current only while MR is on).
*
* Ports: RST PD ANODE MRG_LOW VDD VDDH VSS
.subckt yamaq_reset RST PD ANODE MRG_LOW VDD VDDH VSS

*** 1.8 V input logic (VDD) ***
* PDB = !PD
XMIPN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, drives one NAND input
XMIPP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in PD: l=0.2 cuts ff_hot leakage 100x
* ENB = !(RST & PDB); drives XMNB (4 um), XMPD (8 um), XMK1 (6 um), the EN inverter: about 35 fF
XMG1A enb RST g1m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair 2 um: ENB falls fast into 35 fF (turn-on path)
XMG1B g1m pdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair with XMG1A
XMG1C enb RST VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ENB rise starts turn-off (XMPD, XMK1): 4 um into 35 fF
XMG1D enb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD path is not timing critical
* EN = !ENB; drives XMNA (4 um g5v0d10v5 gate, about 8 fF)
XMEN en enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN fall ends shifter pull-down at turn-off
XMEP en enb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ EN rise is on the turn-on path; off in PD, l=0.2 for leakage

*** LS_RST: level shifter to VDDH (g5v0d10v5) ***
* la is pulled low by EN (reset on), lb by ENB (reset off)
XMNA la en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.62 V gate at ss_cold must beat XMPA at 5.5 V with margin
XMNB lb enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMNA, sets the turn-off flip
XMPA la lb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width: loses 1:2 to XMNA at ss_cold 1.62/5.5 V
XMPB lb la VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XMPA

*** turn-off accelerator on la ***
* XMPA must be weak so that the 1.8 V-driven XMNA wins at turn-on, so la would
* rise slowly at turn-off. kb pulses low for one flip: pulled down through ENB
* (1.8 V) and lan (= !la, high while MR is on), it turns on the strong XMPU,
* which lifts la; lan then falls and ends the pulse. kb is held high by XMKP
* (la high) or XMKK (la low), so no node floats and no static current flows.
XMLP lan la VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, lan timing is not critical
XMLN lan la VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMK1 kx enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.8 V gate, source on VSS for full overdrive: pulls kb down in about 50 ps
XMK2 kb lan kx VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series with XMK1 (5 V gate, top), enables the pulse only while la is low
XMKP kb lan VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores kb once la is up (ends the pulse)
XMKK kb la VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper while MR is on, loses to XMK1/XMK2
XMPU la kb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts la (driver input, about 15 fF) in about 50 ps at turn-off

*** MR gate driver (VDDH), input la ***
XMDP mrg la VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges about 25 fF on MRG to 2.7 V in about 0.1 ns
XMDN mrg la VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XMPD pulls MRG down once la is up; holds it low
* direct pull-down of MRG from ENB (1.8 V), on as soon as RST falls
XMPD mrg enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 V gate: starts MRG down one gate after RST falls, holds it low

*** reset switch MR ***
XMR ANODE mrg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ Ron <= 400 Ohm at VDDH 4.5 V ss_hot (10 um gave 416), drain cap about 6 fF

*** MRG sense -> MRG_LOW (1.8 V) ***
XMS sx mrg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats XMSP once MRG is about 1.2 V; sets the MRG_LOW trip
XMSC sn VDD sx VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode: keeps the MRG edge (via XMS Cgd) off sn, so sn stays below VDD + 0.1 V
XMSP sn VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up: loses to XMS above about 1 V, restores sn fast below 0.7 V
XMI1N snb sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares up sn
XMI1P snb sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ squares up sn; off in PD, l=0.2 for leakage
XMI2N MRG_LOW snb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 5 fF out plus the P5EN NAND
XMI2P MRG_LOW snb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 5 fF out plus the P5EN NAND

*** P5 enable: P5ENB = !(PD & MRG_LOW), P5EN = !P5ENB ***
XMG2A p5enb PD g2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P5 turn-on is not timing critical
XMG2B g2m MRG_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair with XMG2A
XMG2C p5enb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PD release -> P5ENB up -> P5 off; off in PD, l=0.2 for leakage
XMG2D p5enb MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MR turning on would also drop P5EN; l=0.2 for leakage
XMP5EN p5en p5enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives XMQA only
XMP5EP p5en p5enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives XMQA only

*** LS_PD: level shifter to VDDH; pa pulled low by P5EN, pb by P5ENB ***
XMQA pa p5en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats XMQPA at ss_cold 1.62/5.5 V; slow side is fine here
XMQB pb p5enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast edge: pb falls on PD release (P5 off in 0.5 ns at 5.5 V)
XMQPA pa pb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, loses to 2 um NMOS at 1.62 V
XMQPB pb pa VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, mirror of XMQPA

*** P5 gate driver (VDDH), input pb: p5g low (P5 on) when pb high ***
XMFP p5g pb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts P5's small gate within 0.5 ns of PD release
XMFN p5g pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, P5 turn-on is slow on purpose

*** power-down clamp P5 ***
XMP5 ANODE p5g VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size: 310 fF to VDDH-0.3 V in 30 ns needs only tens of uA

.ends yamaq_reset
