* yamaq_reset: SPAD anode reset switch MR and power-down clamp P5.
*
* MR is a g5v0d10v5 NMOS from ANODE to VSS (its drain takes the anode's 0..3 V
* swing, VDDH in power-down) driven straight from the 1.8 V domain: a wide
* device with a small gate swing (review C2) in place of a narrow one behind a
* level shifter. Its gate G = RST and SENSE high: RST turns MR on two thin
* gates later, and MR turns off two thin gates after SENSE, which follows the
* anode down through the cascode MC, falls through ~0.7 V, without waiting for
* the Schmitt, the hold-off latch or a 5 V gate to discharge.
* MRG_LOW = 1 once MR's gate is below threshold and RST has cleared; the
* hold-off latch re-arms on it.
* PD (1 = power-down) enables P5 (pfet_g5v0d10v5, VDDH to ANODE) only when
* MRG_LOW = 1 (P5EN = PD & MRG_LOW), through LS_PD and a 5 V inverter whose
* pull-up turns P5 off on the shifter's fast edge (break-before-make).
* Static current is leakage only: every ratioed node is driven differentially
* or sits at a rail when idle.
*
* Ports: RST SENSE PD ANODE MRG_LOW G VDD VDDH VSS   (G, MR's gate, for the benches' probes)
.subckt yamaq_reset RST SENSE PD ANODE MRG_LOW G VDD VDDH VSS

*** MR's gate: G = RST and SENSE high and K (1.8 V) ***
* GB's SENSE input (a wide low-Vt PMOS against a three-high NMOS stack) trips
* as SENSE, which follows the anode down through the cascode MC, falls through
* ~1 V, so MR lets go about 0.1 ns after the anode crosses 0.3 V (0.07-0.15 ns
* over the five corners, breakdown bench, schematic).
* K, a latch, keeps MR off for the rest of the reset once GB has risen:
* K = not(RSTD and (KB or GB)), RSTD = RST delayed by ~0.15 ns so that GB's
* own fall at RST's rise does not clear it. Without it a photon at re-arm
* lifted SENSE again while RST was still high and MR turned back on into the
* new avalanche (docs/failures.md); a K cleared by a detector of its own on
* SENSE missed the short dip of SENSE at ss_cold.
* Stack order: the SENSE device on GB, the wide RST and K devices below it,
* whose channels then stay near VSS while GB rises (with RST and K on top,
* GB's rise coupled RST to 2.17 V and K to 2.46 V at ff_cold, overstress bench).
XMNS gb SENSE gn1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak beside XMPS, which sets the trip high; ~3 fF on SENSE
XMNA gn1 RST gn2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.17 as=1.17 pd=6.78 ps=6.78 $ three-high stack, wide: GB falls ~40 ps after RST (turn-on edge)
XMNK gn2 K VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.17 as=2.04 pd=6.78 ps=13.36 $ stack; K is high from the idle state
XMPS gb SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ low-Vt, wide: strong while SENSE is still near 1 V, even at ss_cold (the turn-off edge); ~30 fF on SENSE
XMPG gn1 K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ lifts GN1 (and GN2 through XMNA) to VDD once K has fallen and holds it there until RST is low and K high again: K's and RST's turn-off took the nodes under the off XMNS to -0.5 V (2.5 V across it)
XMPH gn1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ with XMPG: holds GN1 at VDD while RST is low, also after a reset that ends with K still high (RST's turn-off left GN1 at -0.24 V, ff_hot)
XMPR gb RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ holds GB high while RST is low
XMPK gb K VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ holds GB high once K has fallen
XMGN G gb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=1.56 as=2.14 pd=9.56 ps=14.14 $ discharges MR's ~75 fF gate in ~30 ps (turn-off)
XMGP G gb VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=1.99 as=1.99 pd=13.99 ps=13.99 $ charges it in ~50 ps (turn-on); off in idle and PD: L 0.2 um cuts its ff_hot leakage (0.75 uA at L 0.15)
* RSTD: RST through a slow inverter (L 0.5 um) and a fast one
XMD1N rd1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow on purpose, with XMDC: RSTD trails RST by ~0.15 ns, GB by ~0.1 ns
XMD1P rd1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow on purpose
XMDC VSS rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitance (~8 fF) on rd1: the delay, without the L 1 um inverter whose own gate-drain capacitance kicked rd1 0.5 V past the rails (overstress bench)
XMD2N RSTD rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size
XMD2P RSTD rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ min size
* K latch: AOI21 K = not(RSTD and (KB or GB)) and its inverter KB
XMKN1 K RSTD kn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39 $ K falls only while RST has been high
XMKN2 kn gb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ cleared by GB's rise (MR turned off)
XMKN3 kn KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds K low
XMKP1 K RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ RSTD low sets K
XMKP2 kp gb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0819 as=0.1428 pd=0.81 ps=1.52 $ holds K high while GB is low ...
XMKP3 K KB kp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1428 as=0.0819 pd=1.52 ps=0.81 $ ... and K is high
XMKBN KB K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch inverter
XMKBP KB K VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch inverter

*** reset switch MR ***
XMR ANODE G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 1.62 V gate: ~170 Ohm at ss_hot (665 Ohm for 10 um); drain ~25 fF on ANODE

*** MRG_LOW = not(RST or G above ~0.5 V) ***
XMLN1 MRG_LOW G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ strong against the series PMOS: trips with G near 0.5 V
XMLN2 MRG_LOW RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ RST high holds MRG_LOW low (the latch clears first)
XMLP1 ml1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.68 pd=2.39 ps=4.68 $ series pull-up, 2 um: MRG_LOW carries ~35 fF (the hold-off's gates and drawn wire) and must be up well within a 5 ns burst period at ss
XMLP2 MRG_LOW G ml1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.68 as=0.39 pd=4.68 ps=2.39 $ series pull-up, 2 um as XMLP1

*** P5 enable: P5ENB = !(PD & MRG_LOW), P5EN = !P5ENB ***
XMG2A g2m PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.195 as=0.34 pd=1.39 ps=2.68 $ P5 turn-on is not timing critical; at the bottom: off while running, it leaves g2m under XMG2B near VDD (on top it left g2m between two off devices, where MRG_LOW's falls took it to -0.2 V and held it: 2.17 V across XMG2A at ff)
XMG2B p5enb MRG_LOW g2m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39 $ series pair with XMG2A
XMG2C p5enb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.17 as=0.315 pd=1.34 ps=2.63 $ PD release -> P5ENB up -> P5 off; off in PD, l=0.2 for leakage
XMG2D p5enb MRG_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.17 as=0.315 pd=1.34 ps=2.63 $ MR turning on would also drop P5EN; l=0.2 for leakage
XMP5EN p5en p5enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives XMQA only
XMP5EP p5en p5enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives XMQA only

*** LS_PD: level shifter to VDDH; pa pulled low by P5EN, pb by P5ENB ***
XMQA pa p5en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats XMQPA at ss_cold 1.62/5.5 V; slow side is fine here
XMQB pb p5enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast edge: pb falls on PD release (P5 off in 0.5 ns at 5.5 V)
XMQPA pa pb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, loses to 2 um NMOS at 1.62 V
XMQPB pb pa VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, mirror of XMQPA
* Undershoot of pa and pb: the node that its input device released floated
* low while the other node fell 5.5 V through the PMOS gate-drain
* capacitance, and the input device's fast turn-off put its channel charge
* on it: -0.41 V (pa) and -0.48 V (pb) at ff_hot, 5.98 V on XMQPA, XMQPB and
* XMFP (overstress bench). XMQKA/XMQKB keep the low node held until the other
* node has fallen past VT (make-before-break); CP5EN/CP5ENB slow the input
* gates' edges to ~0.3 ns so that the channel charge leaves through the
* channel (isolated shifter at ff_hot: pa, pb down to -0.03/-0.04 V)
XMQKA pa pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper: holds pa low while pb is high
XMQKB pb pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper: holds pb low while pa is high
XCP5EN p5en VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ ~20 fF on XMQA's gate
XCP5ENB p5enb VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ ~20 fF on XMQB's gate

*** P5 gate driver (VDDH), input pb: p5g low (P5 on) when pb high ***
XMFP p5g pb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts P5's small gate within 0.5 ns of PD release
XMFN p5g pb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min width, P5 turn-on is slow on purpose

*** power-down clamp P5 ***
XMP5 ANODE p5g VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size: 310 fF to VDDH-0.3 V in 30 ns needs only tens of uA

.ends yamaq_reset
