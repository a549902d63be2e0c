* yamaq_holdoff: event gating, hold-off monostable (fixed floor + VREF-starved
* ramp), reset latch with a safety timer (from MR's turn-off), HOLD for the sense sink.
* VDD domain, 1.8 V devices only.
*
* Ports
*   SCH      in   sense Schmitt output, 1 while the SPAD anode is up
*   MRG_LOW  in   1 while the reset switch MR is off and RST is low (reset block)
*   MRG      in   MR's gate (reset block, 1.8 V logic): 1 while MR is on
*   PD       in   1 = power-down
*   ISTV     io   starved-ramp current sink (bias cell NMOS drain, I_STV to VSS)
*   EVT      out  SCH and ARMED, ARMED = not RST and MRG_LOW (divider clock)
*   DLY      out  end of hold-off (floor and ramp both over)
*   RST      out  reset request to the reset block (SR latch)
*   HOLD     out  EVT or RST or PD, turns the sense node's sink off
*
* How
*   GO = EVT and not PD (GOB low) starts the floor and the starved ramp side
*   by side (review C1: the hold-off is the longer of the two, not their sum).
*   Floor: node F, held at VSS, rises through RF into CF (RC floor); an NMOS
*   straight on F clears it fast when GOB rises; FDB = not F ends it. Ramp: a
*   PMOS precharges RMP (CR) to VDD, an NMOS switch discharges it into ISTV, so
*   the ramp lasts C*dV/I_STV; while GO is low a PMOS steers I_STV from VDD, so
*   ISTV starts every ramp at VDD and the starving device never leaves
*   saturation. A Schmitt trigger on RMP (dlyi) and FD = not FDB meet in a
*   NAND2 with a driver: DLY = dlyi and FD, once both are over. Latch node N
*   (N = not RST):
*     N = not( PDB and ( MRG_LOW and (DLY or RST)  or  RST and SCH and TB ) )
*   DLY sets it while MRG_LOW (ARMED); once MRG_LOW is low it holds only while
*   SCH is high and the timer (RT/CT from MRG_LOW's fall, i.e. RST's rise; TB low = expired) runs.
*   PD forces N high, so RST = not N is 0 in power-down. SCH and TB act on N
*   directly: SCH fall to RST fall is two stages, DLY to RST rise two stages.
*
.subckt yamaq_holdoff SCH MRG_LOW MRG PD ISTV EVT DLY RST HOLD VDD VSS

*** PD inverter
* PD inverter, PDB drives 3 gates, not timing critical
XMPDBP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* PD inverter NMOS, minimum width
XMPDBN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** Latch node N = not(PDB and (MRG_LOW and (DLY or RST) or RST and SCH and TB))
* set: DLY-MRG_LOW-PDB stack of 3, 3 um: N carries about 20 fF of drawn wire
* (it reaches the HOLD, EVT, RST and GOB gates); much wider, its gate loads DLY
* more than N's fall gains
XMNN1 N DLY na1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hold while MR is off, minimum
XMNN2 N RST na1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* set only while MR is off (ARMED), 3 um as XMNN1
XMNN3 na1 MRG_LOW nc VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hold while MR is on ...
XMNN4 N RST nb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ... and the anode is still up ...
XMNN5 nb1 SCH nb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ... and the timer has not expired
XMNN6 nb2 TB nc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* shared foot: no set and no hold in power-down, 3 um as XMNN1
XMNN7 nc PDB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD forces N high (RST low), not timing critical
XMNP1 N PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clear path, 2 PMOS in series to N: MRG_LOW low ...
XMNP2 np1 MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* idle keeper (DLY and RST low), minimum: a wider one loads DLY and fights
* the set, and costs dead time
XMNP3 np0 DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* idle keeper, 1.5 um: with XMNP7 holds N and np1 near VDD against the charge
* that XMNP5's turn-off kicks in when a photon lands at re-arm
XMNP4 np1 RST np0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ... and SCH low: SCH fall to RST fall in 2 stages
XMNP5 N SCH np1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ... or the timer expired (TB low)
XMNP6 N TB np1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeps N high once RST is low; 1.5 um, as XMNP4
XMNP7 N RST np1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
*** RST = not(N or MRGB and SCHB): N drives it; SCH low (with MR on) also pulls it down directly
* SCH inverter, light load: first of 2 stages SCH fall to RST fall
XMSBP SCHB SCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* SCH inverter NMOS
XMSBN SCHB SCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MRG_LOW inverter (settled long before SCH falls)
XMMBP MRGB MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MRG_LOW inverter NMOS
XMMBN MRGB MRG_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RST pull-up while armed (MRGB low), 2 in series: wide
XMRSP1 rs1 MRGB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* RST pull-up while MR is on and SCH is high
XMRSP2 rs1 SCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RST pull-up from the latch: 8 fF plus wire
XMRSP3 RST N rs1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* RST pull-down from the latch (PD, timer)
XMRSN1 RST N VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* direct clear: MR on ...
XMRSN2 RST MRGB rs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ... and SCH low, without waiting for N
XMRSN3 rs2 SCHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** EVT = SCH and N and MRG_LOW
* NAND3 pull-up, parallel
XMEP1 EVTB SCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND3 pull-up on N: EVT falls with RST rising
XMEP2 EVTB N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND3 pull-up, parallel
XMEP3 EVTB MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND3 stack of 3, doubled width
XMEN1 EVTB SCH en1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND3 stack
XMEN2 en1 N en2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND3 stack
XMEN3 en2 MRG_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* EVT driver, 10 fF divider load plus wire in about 60 ps
XMEVP EVT EVTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* EVT driver NMOS
XMEVN EVT EVTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

*** GOB = not(SCH and N and MRG_LOW and PDBD): low while the hold-off runs
* PDBD: PDB through RPD (~60 kOhm, 60 um of 0.35 um high-po) into CPD (~40 fF
* MIM), ~2.5 ns: on PD release the ramp of the release event starts only once
* the starving device's source has settled, while XMDS still holds ISTV at
* VDD. Started at once, ISTV was cut off from VDD while MST's channel filled
* and took its drain's share from it: VDD + 0.7-0.8 V at ff (overstress bench)
* RPD as six fingers of 9.165 um in series (the layout's): each finger past the first
* adds a head (~0.69 kOhm) and 0.25 um of body, ~1 um of body in all, so six of
* 9.165 um have the resistance of one body of 60 um
XRPD1 PDB rpd1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165
XRPD4 rpd3 rpd4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165
XRPD5 rpd4 rpd5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165
XRPD6 rpd5 PDBD VSS sky130_fd_pr__res_high_po w=0.35 l=9.165
XCPD PDBD VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* NAND4 pull-up, parallel: fast clear of floor and ramp
XMGP1 GOB SCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND4 pull-up, clear starts with RST rising
XMGP2 GOB N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND4 pull-up
XMGP3 GOB MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND4 pull-up, held high in power-down
XMGP4 GOB PDBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND4 stack of 4 (start edge, part of the floor), 1.26 um each: GOB carries
* about 8 fF of drawn wire to GO, the floor's switches and XMS4N
XMGN1 GOB SCH gn1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* NAND4 stack, 1.26 um as the rest of the stack
XMGN2 gn1 N gn2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* NAND4 stack, 1.26 um
XMGN3 gn2 MRG_LOW gn3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* NAND4 stack, 1.26 um
XMGN4 gn3 PDBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

*** Floor: F held low, rises through RF into CF while GOB is low
* charge switch, 2 um: about 2.5 kOhm on, small beside RF, fx (about 4.5 fF drawn) up at once
XMPF fx GOB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RF: six fingers of 8 um in series, the resistance of one 53 um body (as RPD)
XRF1 fx rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRF6 rf5 F VSS sky130_fd_pr__res_high_po w=0.35 l=8
* RF: about 51 kOhm narrowest high-po (l=53): the floor's RC with F's ~11 fF, little VDD dependence
XCF F VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* CF: about 3 fF MIM, the smallest (capm.1): F's drawn wire (about 5 fF) and the
* devices' 3-4 fF make the rest of the floor's ~11 fF; small because each event costs C*VDD
* clears F straight to VSS (no resistor) in well under 0.1 ns
XMNF F GOB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floor detector, trips near VDD/2 (ratiometric with the RC); FDB low ends the
* floor (FD high, an input of DLY's NAND2); 1.68 / 0.84 um: its gates are part
* of F's ~11 fF, which sets the floor
XMF1P FDB F VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* floor detector NMOS, half XMF1P (the trip near VDD/2)
XMF1N FDB F VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

*** GO = not GOB: starts the starved ramp with the floor, side by side (review C1:
*** the hold-off is the longer of the two, not their sum)
* GO inverter: drives XMPR, XMNR, XMDS (about 5 fF) with a sharp edge
XMGOP GO GOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* GO inverter NMOS
XMGON GO GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

*** Starved ramp: RMP precharged to VDD, discharged into ISTV while GO
* precharge, restores CR in about 0.2 ns (DLY itself is cleared by GOB)
XMPR RMP GO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch into ISTV, passes 200 uA with a small drop
XMNR RMP GO ISTV VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCR RMP VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* CR: about 3 fF MIM, the smallest (capm.1), with RMP's drawn wire (about 6 fF)
* and the devices' 3 fF about the 11 fF the ramp was sized for; with ISTV's
* ~16 fF, both starting at VDD, (C_RMP + C_ISTV) x (VDD - trip) ~ 24 fC is
* removed by I_STV to the trip
* steering switch: while GO is low (idle, PD) MDS ties ISTV to VDD, so
* the starving device in yamaq_bias carries its current all the time and stays
* saturated; it never drops into triode between events, whose change of gate
* charge kicked the 10 kOhm-fed VREF pin by several mV per event and made the
* dead time depend on the previous events (wakeup bench, docs/failures.md)
XMDS ISTV GO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** Restore of RMP: a Schmitt trigger on RMP (dlyi, high once the ramp is
*** over), gated by GOB so dlyi clears one stage after GOB rises (whatever RMP
*** does); DLY = dlyi and FD (floor over) through a NAND2 and a driver
* header, on (full gate drive) only while the hold-off runs: it cuts the
* low-Vt pull-up's off-state leakage, about 1 uA at ff_hot, in idle and in PD
XMS5P sp GOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
* pull-up, one low-Vt PMOS: the falling trip sits near VDD - |Vtp,lvt|
* (0.7-1 V), where the starving device in yamaq_bias is still saturated, not on
* the ramp's slow tail near 0.4 V
XMS2P dlyi RMP sp VDD sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35 ad=0.551 as=0.551 pd=4.38 ps=4.38
* NMOS stack, minimum: holds dlyi low while RMP is high
XMS2N dlyi RMP sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS stack
XMS1N sn RMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback: lifts sn as dlyi rises, so dlyi snaps (no chatter on a 2 us ramp at VREF_MIN)
XMS3N sn dlyi VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clears dlyi when GOB rises: DLY low within 0.4 ns of RST rising, and in PD
XMS4N dlyi GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* FD = not FDB: 1 once the floor is over; drives the NAND2's two 1 um gates;
* high-Vt, as it is off in idle and PD (leakage)
XMFDP FD FDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* FD inverter NMOS
XMFDN FD FDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* DLYB = not(dlyi and FD): the stack, 1 um each, pulls DLYB down (DLY's rise,
* the timed edge) into the driver's 4.5 um of gate; dlyi, the later input at
* VREF_MAX, on the device at the output
XMDN1 DLYB dlyi dn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND2 stack, on FD
XMDN2 dn1 FD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND2 pull-up on dlyi
XMDP1 DLYB dlyi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND2 pull-up on FD
XMDP2 DLYB FD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DLY driver: the latch's 3 um set gate, its keeper and about 10 fF of drawn
* wire down to the latch, in about 0.1 ns; high-Vt, as it is off in idle and
* PD (3 um of regular-Vt PMOS leaked about 0.3 uA at ff_hot)
XMDDP DLY DLYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* DLY driver NMOS, half the PMOS
XMDDN DLY DLYB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

*** Timer: T held low, rises through RT into CT while MRG_LOW and MRG are both
*** low (RST high, MR off: from RST's rise until MR is on, then from MR's turn-off)
* charge switch, on resistance small beside RT
XMPT tx1 MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* charge switch in series, off while MR's gate is up: 1.68 um for the stack's on resistance
XMPTG tx MRG tx1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* RT: six fingers of 10.835 um in series, the resistance of one 70 um body (as RPD)
XRT1 tx rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835
XRT2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835
XRT3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835
XRT4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835
XRT5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835
XRT6 rt5 T VSS sky130_fd_pr__res_high_po w=0.35 l=10.835
* RT: about 40 kOhm, with CT about 0.45 ns of the 0.7 ns timer
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
* CT: about 6 fF, small for low switching charge
* clears T fast when MRG_LOW rises
XMNT T MRG_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clears T while MR's gate is up, so the timer restarts at MR's turn-off; minimum, a light load on MRG
XMNTG T MRG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timer detector, trips near VDD/2
XMTBP TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* timer detector NMOS
XMTBN TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

*** HOLD = not(EVTB and N and PDB) = EVT or RST or PD
* NAND3 pull-up, 3 fF load
XMHP1 HOLD EVTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND3 pull-up
XMHP2 HOLD N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND3 pull-up
XMHP3 HOLD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND3 stack
XMHN1 HOLD EVTB hn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND3 stack
XMHN2 hn1 N hn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND3 stack
XMHN3 hn2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends yamaq_holdoff
