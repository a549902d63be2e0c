.subckt yamaq_holdoff SCH MRG_LOW MRG K PD ISTV EVT DLY RST HOLD VDD VSS

*** PD INVERTER ***
XMPDBP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ PD inverter, not timing critical
XMPDBN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

*** LATCH NODE N ***
* N = not(PDB and (MRG_LOW and (DLY or RST) or RST and SCH and TB and K)); PD or K low forces N high
XMNN1 N DLY na1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ set, stack of 3, 3 um: N carries ~20 fF of drawn wire (HOLD, EVT, RST and GOB gates); wider loads DLY more than N's fall gains
XMNN2 N RST na1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold while MR is off, minimum
XMNN3 na1 MRG_LOW nc VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ set only while MR is off (MRG_LOW), 3 um as XMNN1
XMNN4 N RST nb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold while MR is on ...
XMNN5 nb1 SCH nb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the anode is still up ...
XMNN6 nb2 TB nb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and the timer has not expired ...
XMNN8 nb3 K nc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ... and MR is not latched off (K high)
XMNN7 nc PDB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ shared foot: no set and no hold in PD, 3 um as XMNN1
XMNP1 N PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD forces N high (RST low), not timing critical
XMNP2 np1 MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ clear path, 2 PMOS in series to N: MRG_LOW low ...
XMNP3 np0 DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ idle keeper (DLY and RST low), minimum: wider loads DLY, fights the set and costs dead time
XMNP4 np1 RST np0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ idle keeper, 1.5 um: with XMNP7 holds N and np1 near VDD against XMNP5's turn-off kick when a photon lands at re-arm
XMNP5 N SCH np1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ... and SCH low: SCH fall to RST fall in 2 stages
XMNP6 N TB np1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ... or the timer expired (TB low)
XMNP8 N K VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ K low (MR latched off) pulls N high: the reset is over
XMNP7 N RST np1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ keeps N high once RST is low; 1.5 um, as XMNP4

*** RST ***
* RST = not(N or MRGB and SCHB): SCH low with MR on also pulls it down directly
XMSBP SCHB SCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SCH inverter, light load: first of 2 stages SCH fall to RST fall
XMSBN SCHB SCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SCH inverter
XMMBP MRGB MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ MRG_LOW inverter (settled long before SCH falls)
XMMBN MRGB MRG_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ MRG_LOW inverter
XMRSP1 rs1 MRGB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ RST pull-up while armed (MRGB low), 2 in series: wide
XMRSP2 rs1 SCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RST pull-up while MR is on and SCH is high
XMRSP3 RST N rs1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ RST pull-up from the latch: 8 fF plus wire
XMRSN1 RST N VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ RST pull-down from the latch (PD, timer)
XMRSN2 RST MRGB rs2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ direct clear: MR on ...
XMRSN3 rs2 SCHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ... and SCH low, without waiting for N

*** EVT ***
* EVT = SCH and N and MRGN (divider clock)
XMEP1 EVTB SCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up
XMEP2 EVTB N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up on N: EVT falls with RST rising
XMEP3 EVTB MRGN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up
XMEN1 EVTB SCH en1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack of 3, doubled width
XMEN2 en1 N en2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack
XMEN3 en2 MRGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 stack
XMEVP EVT EVTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ EVT driver: 10 fF divider load plus wire in ~60 ps
XMEVN EVT EVTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ EVT driver

*** MRGN ***
* MRGN = not MRG: MR's gate below ~0.5 V
XMGIN MRGN MRG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MRG inverter
XMGIP MRGN MRG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MRG inverter

*** GOB ***
* GOB = not(SCH and N and MRGN and PDBD): low while the hold-off runs
XRPD1 PDB rpd1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165 $ RPD ~60 kOhm as six 9.165 um fingers (the layout's): with their heads, the resistance of one 60 um body
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165 $ RPD finger
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165 $ RPD finger
XRPD4 rpd3 rpd4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165 $ RPD finger
XRPD5 rpd4 rpd5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.165 $ RPD finger
XRPD6 rpd5 PDBD VSS sky130_fd_pr__res_high_po w=0.35 l=9.165 $ RPD finger
XCPD PDBD VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ CPD ~40 fF: PDBD trails PDB ~2.5 ns, so no ramp starts at PD release before the starving device (yamaq_bias) has settled
XMGP1 GOB SCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND4 pull-up: fast clear of floor and ramp
XMGP2 GOB N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND4 pull-up, clear starts with RST rising
XMGP3 GOB MRGN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND4 pull-up
XMGP4 GOB PDBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND4 pull-up, held high in PD
XMGN1 GOB SCH gn1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND4 stack (start edge, part of the floor), 1.26 um each: GOB carries ~8 fF of drawn wire
XMGN2 gn1 N gn2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND4 stack, 1.26 um
XMGN3 gn2 MRGN gn3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND4 stack, 1.26 um
XMGN4 gn3 PDBD VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ NAND4 stack, 1.26 um

*** FLOOR ***
* F held low, rises through RF into CF while GOB is low; FDB = not F ends it
XMPF fx GOB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charge switch, 2 um: ~2.5 kOhm, small beside RF; fx (~4.5 fF drawn) up at once
XRF1 fx rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ RF ~51 kOhm, six 8 um fingers (one 53 um body, as RPD): the floor's RC with F's ~11 fF, little VDD dependence
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ RF finger
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ RF finger
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ RF finger
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ RF finger
XRF6 rf5 F VSS sky130_fd_pr__res_high_po w=0.35 l=8 $ RF finger
XCF F VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ CF ~3 fF, the smallest MIM (capm.1): F's wire (~5 fF) and gates (3-4 fF) make up the ~11 fF; each event costs C*VDD
XMNF F GOB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears F straight to VSS (no resistor) in well under 0.1 ns
XMF1P FDB F VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ floor detector, trips near VDD/2 (ratiometric with the RC); 1.68 um: its gates are part of F's ~11 fF
XMF1N FDB F VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ floor detector, half XMF1P (the trip near VDD/2)

*** GO ***
* GO = not GOB: floor and starved ramp run side by side, the hold-off is the longer of the two
XMGOP GO GOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ GO inverter: drives XMPR, XMNR, XMDS (~5 fF) with a sharp edge
XMGON GO GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ GO inverter

*** STARVED RAMP ***
* RMP precharged to VDD, discharged into ISTV while GO: (C_RMP + C_ISTV) x (VDD - trip) ~ 24 fC removed by I_STV
XMPR RMP GO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, restores CR in ~0.2 ns (DLY itself is cleared by GOB)
XMNR RMP GO ISTV VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ switch into ISTV, passes 200 uA with a small drop
XCR RMP VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0 $ CR ~3 fF, the smallest MIM (capm.1): with RMP's wire (~6 fF) and gates (3 fF) the ~11 fF the ramp is sized for; ISTV adds ~16 fF
XMDS ISTV GO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steering switch: ties ISTV to VDD while GO is low, so the starving device always conducts and stays saturated and the 10 kOhm-fed VREF pin sees no per-event gate-charge kick

*** RESTORE SCHMITT AND DLY ***
* dlyi high once the ramp is over, cleared one stage after GOB rises; DLY = dlyi and FD
XMS5P sp GOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ header, on only while the hold-off runs: cuts the low-Vt pull-up's ~1 uA ff_hot leakage in idle and PD
XMS2P dlyi RMP sp VDD sky130_fd_pr__pfet_01v8_lvt w=1.9 l=0.35 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ low-Vt pull-up: the falling trip sits near VDD - |Vtp,lvt| (0.7-1 V), where the starving device is still saturated, not on the ramp's tail near 0.4 V
XMS2N dlyi RMP sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS stack, minimum: holds dlyi low while RMP is high
XMS1N sn RMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS stack
XMS3N sn dlyi VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback: lifts sn as dlyi rises, so dlyi snaps (no chatter on a 2 us ramp at VREF_MIN)
XMS4N dlyi GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears dlyi when GOB rises: DLY low within 0.4 ns of RST rising, and in PD
XMFDP FD FDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ FD = not FDB, 1 once the floor is over; drives the NAND2's two 1 um gates; high-Vt: off in idle and PD
XMFDN FD FDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ FD inverter
XMDN1 DLYB dlyi dn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack, 1 um each: DLY's rise (the timed edge) into the driver's 4.5 um of gate; dlyi, the later input at VREF_MAX, at the output
XMDN2 dn1 FD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 stack, on FD
XMDP1 DLYB dlyi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up on dlyi
XMDP2 DLYB FD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up on FD
XMDDP DLY DLYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ DLY driver: the latch's 3 um set gate, its keeper and ~10 fF of wire in ~0.1 ns; high-Vt: off in idle and PD (leakage)
XMDDN DLY DLYB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ DLY driver, half the PMOS

*** TIMER ***
* T rises through RT into CT while MRG_LOW and MRG are both low (RST high, MR off); TB low = expired
XMPT tx1 MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ charge switch, on resistance small beside RT
XMPTG tx MRG tx1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ charge switch in series, off while MR's gate is up: 1.68 um for the stack's on resistance
XRT1 tx rt1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835 $ RT ~67 kOhm, six 10.835 um fingers (one 70 um body, as RPD; RF's 53 um give ~51 kOhm): with CT a backstop of about 1.8 ns after MR's release at ss_hot, drawn
XRT2 rt1 rt2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835 $ RT finger
XRT3 rt2 rt3 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835 $ RT finger
XRT4 rt3 rt4 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835 $ RT finger
XRT5 rt4 rt5 VSS sky130_fd_pr__res_high_po w=0.35 l=10.835 $ RT finger
XRT6 rt5 T VSS sky130_fd_pr__res_high_po w=0.35 l=10.835 $ RT finger
XCT T VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ CT ~6 fF, small for low switching charge
XMNT T MRG_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears T fast when MRG_LOW rises
XMNTG T MRG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears T while MR's gate is up, so the timer restarts at MR's turn-off; minimum, a light load on MRG
XMTBP TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ timer detector, trips near VDD/2
XMTBN TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ timer detector

*** HOLD ***
* HOLD = not(EVTB and N and PDB) = EVT or RST or PD: turns the sense node's sink off
XMHP1 HOLD EVTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up, 3 fF load
XMHP2 HOLD N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up
XMHP3 HOLD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-up
XMHN1 HOLD EVTB hn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 stack
XMHN2 hn1 N hn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 stack
XMHN3 hn2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 stack

.ends yamaq_holdoff
