.subckt yamaq_bias VREF PD ISTV VBQ VCAS VDD VDDH VSS
*** PD INVERTER ***
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives the switch gates and MCC
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
*** STARVING LEG ***
* VREF drives MST directly (no mirror to slew or mismatch): I ~ (VREF - VGS) / RDEG at short settings, weak inversion at long ones
XMST ISTV VREF NS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W*L 6 x 5 = 30 um^2 (sigma Vt ~0.6 mV) for the spread; long L keeps it saturated down to ~0.3 V of drain at the ramp's end
XRDEG NS NSW VSS sky130_fd_pr__res_high_po w=0.69 l=16 $ RDEG ~8 kOhm (16 um of 0.69 um high-po, ~350 Ohm/sq): limits I(VREF_MAX) to <= 50 uA at tt and divides MST's Vt spread by 1 + gm*R
XMSW NSW PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PD switch, wide so that its ~50 Ohm adds little to RDEG
*** VBQ LEG ***
XMQS NQS PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PD switch (off when PD = 1)
XMQL VBQ VSS NQS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current source, 0.42/3 at |VGS| = VDD: ~3.5 uA at tt, charges VBQ (~15 fF) to its 0.8 V within ~3 ns of PD release
XMQD VBQ VBQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, W as ML (yamaq_quench) and MCM; L 1 um against their 2 um: each copy carries about half the VBQ current
XMQZ VBQ PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls VBQ to VSS in PD so that ML and MCM are off
*** VCAS LEG ***
* VCAS = NRP + VGS(MRP): the VBQ current through MCM/MCC into the MPB/MPC mirror feeds the replica diode MRP
XMCM NC VBQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors half the VBQ current (L 2 um against the diode's 1 um)
XMCC PB PDB NC VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 V cascode: keeps MCM's drain below VDD while PB sits near VDDH - 1 V; gate on PDB, not VDD, so NC never floats between two off devices
XMNCZ NC PDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds NC at VSS in PD; gate on PDD (delayed), so at release MCC is on before it lets go
XMPB PB PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1 5 V PMOS mirror from VDDH, long L for matching and r_out
XMPC VCAS PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror output into MRP
*** PD LEVEL SHIFTER AND VCAS PARK ***
* cross-coupled g5v0d10v5 shifter, PHB = 0 in PD and VDDH otherwise; it switches only on PD edges
XMLN1 PHB PDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input, 2 um: 0.62 V of overdrive at ss_cold against the 0.42 um PMOS
XMLN2 PH PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input, 2 um as XMLN1
XMLP1 PHB PH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMLP2 PH PHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMLK1 PHB PH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper, make-before-break: holds PHB low until PH has fallen past VT, else PHB undershoots VSS and overstresses the PMOS
XMLK2 PH PHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeper: holds PH low until PHB has fallen past VT
XMIDN PDD PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PDD, a copy of PD for XMLN1: minimum inverter from PDB
XMIDP PDD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XCPDD PDD VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ ~40 fF: ~0.5 ns input edges, so the input devices' channel charge leaves through their channels, not onto PHB and PH
XCPDB PDB VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ ~40 fF, as XCPDD
XMVC VCAS PHB VDD VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks VCAS at VDD in PD (MC off with SENSE at VDD), so on release VCAS climbs only one VGS
XMPU PB PHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds PB at VDDH in PD so that MPC is surely off
*** VCAS REPLICA ***
XMRP VCAS VCAS NRP VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica diode, 20 um at ~2 uA (0.1 uA/um): MC (8 um) one VGS less 0.1 V carries well under 0.1 uA, so SENSE cannot creep more than ~0.1 V above VDD in a 30 ns hold-off at ff
XRRP VDD NRP VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ RRP ~46 kOhm (45 um of 0.35 um high-po) carries MRS's ~3.5 uA less the replica's ~1.9 uA: NRP = VDD - ~0.08 V at tt, ~0.15 V at ff, ~0.05 V at ss_cold
XMRS NRP VBQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sink from NRP, 0.42/1 as the VBQ diode, so it carries the VBQ current; off in PD with VBQ
XCVC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 5 x 5 um MIM (~50 fF): the anode's 3 V step through MC's ~4 fF gate-drain kicks VCAS only ~0.15 V, at ~40 ns of VCAS settling on wake-up
.ends yamaq_bias
