.subckt yamaq_reset RST SENSE PD ANODE MRG_LOW G K KD VDD VDDH VSS

*** MR GATE DRIVER (1.8 V) ***
* G = RST and K and SENSE high; GB is the NAND3, SENSE device on top
XMNS gb SENSE gn1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ top of the stack, so GB's rise does not couple into RST and K; weak beside XMPS, which sets the trip high; ~3 fF on SENSE
XMNA gn1 RST gn2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.17 as=1.17 pd=6.78 ps=6.78 $ three-high stack, wide: GB falls ~40 ps after RST (turn-on edge)
XMNK gn2 K VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.17 as=2.04 pd=6.78 ps=13.36 $ stack; K is high from the idle state
XMPS gb SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ low-Vt, wide: trips as SENSE falls through ~1 V even at ss_cold, so MR lets go ~0.1 ns after the anode crosses 0.3 V; ~30 fF on SENSE
XMPG gn1 K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ holds GN1 (and GN2 through XMNA) at VDD from K's fall until RST is low and K high again: K's and RST's turn-off pull the nodes under the off XMNS below VSS
XMPH gn1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ with XMPG: holds GN1 at VDD while RST is low, also after a reset that ends with K still high
XMPR gb RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ holds GB high while RST is low
XMPK gb K VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ holds GB high once K has fallen
XMGN G gb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.56 as=2.14 pd=9.56 ps=14.14 $ discharges MR's ~75 fF gate in ~30 ps (turn-off)
XMGP G gb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.99 as=1.99 pd=13.99 ps=13.99 $ charges it in ~50 ps (turn-on); off in idle and PD: L 0.2 um cuts its ff_hot leakage (0.75 uA at L 0.15)

*** RSTD DELAY ***
* RSTD = RST delayed ~0.15 ns, so GB's own fall at RST's rise cannot clear K
XMD1N rd1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow on purpose, with XMDC: RSTD trails RST by ~0.15 ns, GB by ~0.1 ns
XMD1P rd1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow on purpose
XMDC VSS rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~8 fF of gate capacitance on rd1 sets the delay; a longer inverter would couple RST's edges past the rails
XMD2N RSTD rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMD2P RSTD rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min size

*** K LATCH ***
* K = not(RSTD and (KB or GB)), AOI21 with its inverter KB: K low keeps MR off to the end of the reset
XMKN1 K RSTD kn VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.4875 pd=5.58 ps=2.89 $ K falls only while RST has been high; 2.5 um with XMKN2: K trips on GB below the driver's trip, so MR lets go once and K latches even where an avalanche holds SENSE at its trip
XMKN2 kn gb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.4875 as=0.725 pd=2.89 ps=5.58 $ cleared by GB's rise (MR turned off)
XMKN3 kn KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds K low
XMKP1 K RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ RSTD low sets K
XMKP2 kp gb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ holds K high while GB is low ...
XMKP3 K KB kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1428 as=0.0819 pd=1.52 ps=0.81 $ ... and K is high
XMKBN KB K VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter, also drives KD's inverter
XMKBP KB K VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch inverter
XMKDN KD KB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ KD = K two stages late, to the hold-off, so the Schmitt is reset (MF on K) before the hold-off re-arms
XMKDP KD KB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the hold-off's two K gates and the route

*** RESET SWITCH MR ***
* g5v0d10v5: its drain takes the anode's 0..3 V (VDDH in PD), its gate swings only 1.8 V
XMR ANODE G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 1.62 V gate: ~170 Ohm at ss_hot (665 Ohm for 10 um); drain ~25 fF on ANODE

*** MRG_LOW ***
* MRG_LOW = not(RST or G above ~0.5 V): the hold-off re-arms on it
XMLN1 MRG_LOW G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ strong against the series PMOS: trips with G near 0.5 V
XMLN2 MRG_LOW RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ RST high holds MRG_LOW low (the latch clears first)
XMLP1 ml1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.68 pd=2.39 ps=4.68 $ series pull-up, 2 um: MRG_LOW carries ~35 fF (the hold-off's gates and drawn wire) and must be up well within a 5 ns burst period at ss
XMLP2 MRG_LOW G ml1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.68 as=0.39 pd=4.68 ps=2.39 $ series pull-up, 2 um as XMLP1

*** P5 ENABLE ***
* P5ENB = not(PD and MRG_LOW), P5EN = not P5ENB: P5 only once MR is off
XMG2A g2m PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ P5 turn-on is not timing critical; at the foot, so g2m is never left between two off devices while running
XMG2B p5enb MRG_LOW g2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39 $ series pair with XMG2A
XMG2C p5enb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.17 as=0.315 pd=1.34 ps=2.63 $ PD release -> P5ENB up -> P5 off; off in PD, l=0.2 for leakage
XMG2D p5enb MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.17 as=0.315 pd=1.34 ps=2.63 $ MR turning on would also drop P5EN; l=0.2 for leakage
XMP5EN p5en p5enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives XMQA only
XMP5EP p5en p5enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives XMQA only

*** LS_PD: LEVEL SHIFTER TO VDDH ***
* pa pulled low by P5EN, pb by P5ENB
XMQA pa p5en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats XMQPA at ss_cold 1.62/5.5 V; slow side is fine here
XMQB pb p5enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast edge: pb falls on PD release (P5 off in 0.5 ns at 5.5 V)
XMQPA pa pb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, loses to 2 um NMOS at 1.62 V
XMQPB pb pa VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, mirror of XMQPA
XMQKA pa pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, make-before-break: holds pa low until pb has fallen past VT, else pa undershoots VSS and overstresses the 5 V PMOS
XMQKB pb pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper: holds pb low until pa has fallen past VT
XCP5EN p5en VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ ~20 fF on XMQA's gate: ~0.3 ns edges, so its channel charge leaves through the channel, not onto pa
XCP5ENB p5enb VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ ~20 fF on XMQB's gate, as XCP5EN for pb

*** P5 GATE DRIVER (VDDH) ***
* input pb: p5g low (P5 on) when pb high
XMFP p5g pb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts P5's small gate within 0.5 ns of PD release
XMFN p5g pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, P5 turn-on is slow on purpose

*** POWER-DOWN CLAMP P5 ***
XMP5 ANODE p5g VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size: 310 fF to VDDH-0.3 V in 30 ns needs only tens of uA

.ends yamaq_reset
