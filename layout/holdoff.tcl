# yamaq_holdoff: the layout of YAMAQ's hold-off (event gate, floor and starved
# ramp, reset latch and its timer), written to build/layout/yamaq_holdoff.gds.
# From the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/holdoff.tcl
# The drawing primitives are layout/draw.tcl's; the script exits 1 on a wire
# conflict or a Magic DRC error (the sign-off is signoff/yamaq_holdoff.toml).

set TOP yamaq_holdoff
set OUT build/layout
source layout/draw.tcl
START
# ================================================================================
# Floor plan (y up), 32.0 x 42.6 um: two 1.8 V stripes about 32 and 26 um long
# with a track channel between them, and the resistors and MIMs on top.
#   Stripe A (bottom: VSS tap, NMOS row, gate channel, PMOS row, VDD tap), the
#   logic in signal order: the PD inverter, the HOLD and EVT gates, the SCH
#   and MRG_LOW inverters, the RST gate, the latch (node N) at the right end.
#   The channel: the nets that cross several gates or both stripes (N, SCH,
#   MRG_LOW, PDB, DLY, SCHB, RST, EVTB, TB) on m2 tracks 0.5 um apart; each
#   gate reaches its track on an m3 column.
#   Stripe B, mirrored (VDD tap and PMOS row next to the channel, its NMOS row
#   and VSS tap on top, next to the resistors): the timer, the GOB gate, GO,
#   the floor's switches and detector, the ramp, the restore Schmitt, FD's
#   inverter, DLY's NAND2 and driver, whose DLY drops on one column to the
#   channel and the latch.
#   On top: RPD at the left end (PDB rises left of stripe B from the PD
#   inverter), RT over the timer and the GOB gate, RF right over the floor's
#   devices (F on its near end); the MIMs over them (CT and CPD over RPD and
#   RT, CF and CR over RF), each right of its node's column, so that F, RMP
#   and T rise a few um from their devices to their resistor and capacitor.
# Stripe B's devices keep the order and the wiring of their gates; GOB and
# GO run on NMOS tracks of their own stripe, not in the channel.

# stripe A (as yamaq_fe's stripe) and stripe B, mirrored about YM
set YM 26.8
ROW ln  5.00  1 0.28 0 lp
ROW lp  8.37 -1 0.28 0 ln
ROW lnB [expr {$YM - 5.00}] -1 0.28 5.5 lpB
ROW lpB [expr {$YM - 8.37}]  1 0.28 5.5 lnB
set STACK {min_effl 0.25 min_allc 0}

# ---- NMOS (ln) and PMOS (lp), one column per gate net ------------------------------
# PD inverter
M XMPDBN  nfet_01v8 ln +    0.42 0.15
M XMPDBP  pfet_01v8 lp ^XMPDBN 0.84 0.15
# HOLD = NAND3(EVTB, N, PDB): the stack XMHN1-3 in one diffusion (HOLD on
# contact 0, VSS on 3), the parallel pull-ups XMHP1-3 over their gates (VDD on
# contacts 0 and 2, HOLD on 1 and 3)
M XMHN    nfet_01v8 ln +0.1 0.42 0.15 3 $STACK
M XMHP    pfet_01v8 lp ^XMHN 0.42 0.15 3 $STACK
# EVTB = NAND3(SCH, N, MRG_LOW): the stack XMEN1-3 (EVTB on contact 0, VSS
# on 3); the pull-ups side by side (two widths); the EVT driver
M XMEN    nfet_01v8 ln +0.1 0.84 0.15 3 $STACK
M XMEP1   pfet_01v8 lp ^XMEN.g0 0.42 0.15
M XMEP2   pfet_01v8 lp >    0.84 0.15
M XMEP3   pfet_01v8 lp >    0.42 0.15
M XMEVN   nfet_01v8 ln +0.1 0.75 0.15
M XMEVP   pfet_01v8 lp ^XMEVN 1.5 0.15
# SCH and MRG_LOW inverters
M XMSBN   nfet_01v8 ln +0.1 0.42 0.15
M XMSBP   pfet_01v8 lp ^XMSBN 0.84 0.15
M XMMBN   nfet_01v8 ln +0.3 0.42 0.15
M XMMBP   pfet_01v8 lp ^XMMBN 0.84 0.15
# RST = not(N or MRGB and SCHB): XMRSN1 (N) under XMRSP3 (two fingers of
# 1.5 um, RST on the outer contacts); the stack XMRSN2 (finger 0, MRGB) and
# XMRSN3 (finger 1, SCHB), RST on contact 0, under XMRSP1 (two fingers of
# 1.5 um, rs1 outside) and XMRSP2
M XMRSP3  pfet_01v8 lp +0.6 1.5 0.15 2 $STACK
M XMRSN1  nfet_01v8 ln ^XMRSP3 0.75 0.15
M XMRSN23 nfet_01v8 ln +    1 0.15 2 $STACK
M XMRSP1  pfet_01v8 lp ^XMRSN23 1.5 0.15 2 $STACK
M XMRSP2  pfet_01v8 lp >    1 0.15
# the latch: the set stack XMNN1 (finger 0, DLY), XMNN3 (finger 1, MRG_LOW),
# XMNN7 (finger 2, PDB), N on contact 0, na1, nc, VSS on 3; XMNN2 (RST) beside
# it on na1; the hold stack XMNN4 (RST), XMNN5 (SCH), XMNN6 (TB), N on contact
# 0 and nc on 3. The clear path over them: XMNP2 (two fingers, np1 outside),
# XMNP5 (two fingers, N outside), XMNP6, XMNP7, the keeper XMNP4 and XMNP3,
# and XMNP1 (PDB)
M XMNNA   nfet_01v8 ln +0.6 3 0.15 3 $STACK
M XMNN2   nfet_01v8 ln +    0.42 0.15
M XMNNB   nfet_01v8 ln +    0.42 0.15 4 $STACK
M XMNP2   pfet_01v8 lp ^XMNNA 1.25 0.15 2 $STACK
M XMNP5   pfet_01v8 lp >    1.25 0.15 2 $STACK
M XMNP6   pfet_01v8 lp >    1 0.15
M XMNP7   pfet_01v8 lp >    1.5 0.15
M XMNP4   pfet_01v8 lp >    1.5 0.15
M XMNP3   pfet_01v8 lp >    0.42 0.15
M XMNP1   pfet_01v8 lp >    0.42 0.15
M XMNP8   pfet_01v8 lp >    1.25 0.15 2 $STACK
# the timer: T's clear pair XMNT (MRG_LOW), XMNTG (MRG) under the charge
# switches XMPT (MRG_LOW) and XMPTG (MRG); the TB inverter
M XMNT    nfet_01v8 lnB +0.4 0.84 0.15
M XMPT    pfet_01v8 lpB ^XMNT 0.84 0.15
M XMNTG   nfet_01v8 lnB +    0.42 0.15
M XMPTG   pfet_01v8 lpB ^XMNTG 1.68 0.15
M XMTBN   nfet_01v8 lnB +    0.42 0.15
M XMTBP   pfet_01v8 lpB ^XMTBN 0.84 0.15
# MRGN = not MRG, the EVT and GOB gates' arming (VSS and VDD on contact 0)
M XMGIN   nfet_01v8 lnB +    1 0.15
M XMGIP   pfet_01v8 lpB ^XMGIN 1 0.15
# GOB = NAND4(SCH, N, MRG_LOW, PDBD): XMGN1 (SCH), XMGN2 (N), the stack
# XMGN3 (finger 0, MRG_LOW) and XMGN4 (finger 1, PDBD, VSS on contact 2);
# the pull-ups XMGP1, XMGP3, XMGP4 in one diffusion (VDD on 0 and 2, GOB on 1
# and 3; gates SCH, MRG_LOW, PDBD) and XMGP2 (N)
M XMGP134 pfet_01v8 lpB +0.4 0.42 0.15 3 $STACK
M XMGN1   nfet_01v8 lnB ^XMGP134.g0 1.26 0.15
M XMGN2   nfet_01v8 lnB >    1.26 0.15
M XMGN34  nfet_01v8 lnB >    1.26 0.15 2 $STACK
M XMGP2   pfet_01v8 lpB >    0.84 0.15
# GO inverter; the floor's switches XMNF (F to VSS) and XMPF (VDD to fx);
# the floor detector (FDB)
M XMGON   nfet_01v8 lnB +0.6 0.75 0.15
M XMGOP   pfet_01v8 lpB ^XMGON 1.5 0.15
M XMNF    nfet_01v8 lnB +    1 0.15
M XMPF    pfet_01v8 lpB ^XMNF 2 0.15
M XMF1N   nfet_01v8 lnB +    0.84 0.15
M XMF1P   pfet_01v8 lpB ^XMF1N 1.68 0.15
# the ramp: the switch XMNR (RMP to ISTV) under the precharge XMPR and the
# steering switch XMDS (VDD to ISTV)
M XMNR    nfet_01v8 lnB +0.3 1.5 0.15
M XMPR    pfet_01v8 lpB ^XMNR 1 0.15
M XMDS    pfet_01v8 lpB >    1 0.15
# the restore Schmitt: the low-Vt pull-up XMS2P (sp on contact 0, dlyi on
# 1) and its header XMS5P (GOB; sp on 0, VDD on 1) over the NMOS stack XMS2N
# (finger 0) and XMS1N (finger 1), dlyi on contact 0, sn, VSS on 2; the
# feedback XMS3N (sn to VDD) and the clear XMS4N (GOB, dlyi on 0)
M XMS2P   pfet_01v8_lvt lpB +0.6 1.9 0.35
M XMS5P   pfet_01v8 lpB >    1.9 0.15
M XMS21N  nfet_01v8 lnB ^XMS2P 0.42 0.15 2 $STACK
M XMS3N   nfet_01v8 lnB >    0.42 0.15
M XMS4N   nfet_01v8 lnB >    0.84 0.15
# FD = not FDB (VSS and VDD on contact 0, FD on 1; its PMOS high-Vt, as is
# the driver's); DLYB = NAND2(FD, dlyi):
# the stack XMDN2 (finger 0, FD) and XMDN1 (finger 1, dlyi), VSS on contact 0,
# DLYB on 2, under the pull-ups XMDP2 (finger 0, FD) and XMDP1 (finger 1,
# dlyi), VDD on 0 and 2, DLYB on 1; the DLY driver XMDDN (DLY on 0) under
# XMDDP (two fingers of 1.5 um, DLY on the middle contact)
M XMFDN   nfet_01v8 lnB +0.7 0.42 0.15
M XMFDP   pfet_01v8_hvt lpB ^XMFDN 0.84 0.15
M XMDN    nfet_01v8 lnB +0.6 1 0.15 2 $STACK
M XMDP    pfet_01v8 lpB ^XMDN 1 0.15 2 $STACK
M XMDDN   nfet_01v8 lnB +0.5 1.5 0.15
M XMDDP   pfet_01v8_hvt lpB ^XMDDN 1.5 0.15 2 $STACK

# ---- taps, wells -------------------------------------------------------------------------
set xr [expr {max($ROWX(ln), $ROWX(lp), $ROWX(lnB), $ROWX(lpB)) + 1.9}]
TAP  vssl VSS ptap -0.3 $xr 1.55
TAP  vddl VDD ntap -0.3 $xr 10.9
TAP  vddu VDD ntap 5.2  $xr [expr {$YM - 10.9}]
TAP  vssu VSS ptap 5.2  $xr [expr {$YM - 1.55}]
# one n-well under both PMOS rows and the channel
R nwell -0.7 7.55 [expr {$xr + 0.4}] [expr {$YM - 7.55}]

# ---- tracks ------------------------------------------------------------------------------
# Stripe A: NMOS source/drain tracks, gate channel (g1, g2 for NMOS gates,
# g4, g5 for PMOS gates, g3 for either where they stand in one column), PMOS
# tracks; stripe B the same, mirrored (names ending in u)
set nss 4.8; set ns1 4.35; set ns2 3.9; set ns3 3.45; set ns4 3.0; set ns5 2.55; set ns6 2.1
set g1 5.75; set g2 6.2; set g3 6.65; set g4 7.1; set g5 7.55
set pss 8.9; set ps1 9.35; set ps2 9.8; set ps3 10.25
foreach v {nss ns1 ns2 ns3 ns4 ns5 ns6 g1 g2 g3 g4 g5 pss ps1 ps2 ps3} {
    set ${v}u [expr {$YM - [set $v]}]
}
# the channel: eight tracks between the VDD taps (a1 ... a9, no a6)
foreach v {a1 a2 a3 a4 a5 a7 a8 a9} y {11.8 12.3 12.8 13.3 13.8 14.3 14.8 15.3} { set $v $y }
# over stripe B's VSS tap: the resistors' ends (p1, p2, p3) and VSS (p4, the
# MIMs' bottom plates)
set p1 [expr {$YM - 1.55 + 0.55}]; set p2 [expr {$p1 + 0.45}]; set p3 [expr {$p1 + 0.9}]; set p4 [expr {$p1 + 1.35}]

# ---- supplies ------------------------------------------------------------------------------
N VSS [list vssl XMPDBN.1 XMHN.3 XMEN.3 XMEVN.1 XMSBN.0 XMMBN.0 XMRSN1.1 XMRSN23.2 XMNNA.3]
N VSS [list vssu XMNT.1 XMNTG.1 XMTBN.0 XMGN34.2 XMGON.1 XMNF.1 XMF1N.0 XMS21N.2 XMS4N.1 \
           XMFDN.0 XMDN.0 XMDDN.1 XMGIN.0]
N VDD [list vddl XMPDBP.1 XMHP.0 XMHP.2 XMEP1.1 XMEP2.1 XMEP3.1 XMEVP.1 XMSBP.0 XMMBP.0 \
           XMRSP1.1 XMRSP2.1 XMNP2.1 XMNP3.1 XMNP1.1 XMNP8.1]
N VDD [list vddu XMPT.1 XMTBP.0 XMGIP.0 XMGP134.0 XMGP134.2 XMGP2.1 \
           XMGOP.1 XMPF.1 XMF1P.0 XMPR.1 XMDS.1 XMS5P.1 \
           XMFDP.0 XMDP.0 XMDP.2 XMDDP.0 XMDDP.2]

# ---- signal nets -----------------------------------------------------------------------------
# Gates: where an NMOS and a PMOS of one net stand in one column, one m1 line
# joins them through the channel (trunk g3); else NMOS gates on g1 or g2 and
# PMOS gates on g4 or g5, joined by an m3 column.
# PD inverter
N PD   [list $g3 XMPDBN.g XMPDBP.g]
# HOLD = NAND3(EVTB, N, PDB), its output left of the PD inverter
N HOLD [list $ns1 XMHN.0] [list $ps1 XMHP.1 XMHP.3] -x @XMPDBN.0-0.65
# EVTB over a9 from the EVT gate to the HOLD gate
N EVTB [list $g3 XMHN.g0 XMHP.g0] [list $a9] [list $ns1 XMEN.0] [list $pss XMEP1.0 XMEP2.0 XMEP3.0] \
       [list $g3 XMEVN.g XMEVP.g] -x @XMHN.g0-0.6/0,1 -x @XMEP3.0+0.48/1,2,3,4
N EVT  [list $nss XMEVN.0] [list $pss XMEVP.0] -x @XMEVN.0

# N (a2): from the latch to the HOLD, EVT and RST gates, and up to the GOB gate
N N    [list $a2] [list $g3 XMHN.g1 XMHP.g1] [list $g2 XMEN.g1] [list $g4 XMEP2.g] \
       [list $g2 XMRSN1.g] [list $g4 XMRSP3.g] \
       [list $nss XMNNA.0 XMNN2.0 XMNNB.0] [list $pss XMNP5.0 XMNP5.2 XMNP6.0 XMNP7.0 XMNP1.0 XMNP8.0 XMNP8.2] \
       [list $g1u XMGN2.g] [list $g4u XMGP2.g] \
       -x @XMHN.g1/0,1 -x @XMEN.g1-0.36/0,2,3 -x @XMRSN1.g/0,4,5 -x @XMNNB.4+0.14/0,6,7 -x @XMGN2.g-0.3/0,8,9
# SCH (a3)
N SCH  [list $a3] [list $g3 XMEN.g0 XMEP1.g] [list $g3 XMSBN.g XMSBP.g] \
       [list $g5 XMNP5.g] [list $g2 XMNNB.g1] [list $g3u XMGN1.g XMGP134.g0] \
       -x @XMEN.g0-0.47/0,1 -x @XMSBN.g-0.62/0,2 -x @XMNP5.g1+0.29/0,3,4 -x @XMGN1.g-0.47/0,5
# MRG_LOW (a1)
N MRG_LOW [list $a1] [list $g3 XMMBN.g XMMBP.g] \
       [list $g1 XMNNA.g1] [list $g4 XMNP2.g] [list $g3u XMNT.g XMPT.g] \
       -x @XMMBN.g-0.47/0,1 -x @XMNNA.g1-0.55/0,2,3 -x @XMNT.g-0.77/0,4
# MRGN: from its inverter in stripe B to the GOB gate there, and down one
# column through the channel to the EVT gate in stripe A
N MRGN [list $nssu XMGIN.1] [list $pssu XMGIP.1] [list $ns6u] [list $g5u XMGP134.g1] [list $g2u XMGN34.g0] \
       [list $g1 XMEN.g2] [list $g5 XMEP3.g] \
       -x @XMGIN.1/0,1,2,3,4 -x @XMEN.g2-0.25/2,5,6
# SCHB, MRGB to the RST gate
N SCHB [list $nss XMSBN.1] [list $pss XMSBP.1] [list $a7] [list $g2 XMRSN23.g1] [list $g5 XMRSP2.g] \
       -x @XMSBN.1/0,1,2 -x @XMRSP2.g-0.6/2,3,4
N MRGB [list $nss XMMBN.1] [list $pss XMMBP.1] [list $g1 XMRSN23.g0] [list $g4 XMRSP1.g] \
       -x @XMMBN.1/0,1,2 -x @XMRSP1.1/2,3
N rs1  [list $ps1 XMRSP3.1 XMRSP1.0 XMRSP1.2 XMRSP2.0]
# RST (a8): the RST gate's output to the latch's gates
N RST  [list $nss XMRSN1.0 XMRSN23.0] [list $pss XMRSP3.0 XMRSP3.2] [list $a8] \
       [list $g1 XMNN2.g XMNNB.g0] [list $g4 XMNP7.g XMNP4.g] \
       -x @XMRSP3.2+0.24/0,1,2 -x @XMNN2.g-0.65/2,3,4
# the latch's inner nodes
N na1  [list $ns1 XMNNA.1 XMNN2.1]
N nc   [list $ns2 XMNNA.2 XMNNB.4]
N np1  [list $ps2 XMNP2.0 XMNP2.2 XMNP5.1 XMNP6.1 XMNP7.1 XMNP4.0]
N np0  [list $ps3 XMNP4.1 XMNP3.0]
# DLY (a5): from its driver at the right end of stripe B down to the latch
N DLY  [list $a5] [list $g2 XMNNA.g0] [list $g5 XMNP3.g] \
       [list $nssu XMDDN.0] [list $pssu XMDDP.1] \
       -x @XMNNA.g0-0.66/0,1 -x @XMNP3.g-0.57/0,2 -x @XMDDN.0/0,3,4
# TB (a9, right of EVTB's)
# K: the hold stack's finger 3 and XMNP8's gates, a port
N K    [list $g2 XMNNB.g3] [list $g4 XMNP8.g] -x @XMNP8.g+0.1
N TB   [list $a9] [list $g1 XMNNB.g2] [list $g5 XMNP6.g] [list $nssu XMTBN.1] [list $pssu XMTBP.1] \
       -x @XMNNB.g2-0.39/0,1,2 -x @XMTBN.1+0.12/0,3,4
# the timer: T, tx1, tx (RT and CT above)
N T    [list $nssu XMNT.0 XMNTG.0] [list $g2u XMTBN.g] [list $g4u XMTBP.g] -x @XMNTG.1+0.28
N MRG  [list $g3u XMNTG.g XMPTG.g XMGIN.g XMGIP.g]
N tx1  [list $ps1u XMPT.0 XMPTG.1]
N tx   [list $pssu XMPTG.0] -x @XMPTG.0
# GOB (ns5u, over stripe B's NMOS) and its stack
N gn1  [list $ns1u XMGN1.1 XMGN2.0]
N gn2  [list $ns2u XMGN2.1 XMGN34.0]
N PDBD [list $g5u XMGP134.g2] [list $g1u XMGN34.g1] -x @XMGP134.g2+0.45
N GOB  [list $nssu XMGN1.0] [list $pssu XMGP134.1 XMGP134.3 XMGP2.0] [list $ns5u] \
       [list $g3u XMGON.g XMGOP.g XMNF.g XMPF.g] [list $g1u XMS4N.g] [list $g4u XMS5P.g] \
       -x @XMGN34.1/0,1,2,3 -x @XMS4N.g-0.1/2,4,5
# GO (ns4u)
N GO   [list $nssu XMGON.0] [list $pssu XMGOP.0] [list $ns4u] [list $g3u XMNR.g XMPR.g] [list $g4u XMDS.g] \
       -x @XMGON.0-0.52/0,1,2 -x @XMNR.g+0.48/2,3,4
# the floor: F and fx (RF and CF above), FDB
N F    [list $nssu XMNF.0] [list $g3u XMF1N.g XMF1P.g] -x @XMNF.0+0.76
N fx   [list $pssu XMPF.0] -x @XMPF.0
N FDB  [list $nssu XMF1N.1] [list $pssu XMF1P.1] [list $g5u XMFDN.g XMFDP.g] -x @XMF1N.1
# the ramp: RMP (CR above), ISTV
N RMP  [list $nssu XMNR.0] [list $pssu XMPR.0] [list $g1u XMS21N.g0 XMS21N.g1] [list $g4u XMS2P.g] \
       -x @XMNR.0/0,1,2 -x @XMS2P.g-0.86/2,3
N ISTV [list $ns1u XMNR.1] [list $pssu XMDS.0] -x @XMDS.0+0.39
# the Schmitt's output dlyi to the NAND2's right fingers, FD to its left
# ones, DLYB to the driver; the Schmitt's inner node, its feedback's drain
N dlyi [list $nssu XMS21N.0 XMS4N.0] [list $pssu XMS2P.1] [list $g2u XMS3N.g] \
       [list $g1u XMDN.g1] [list $g4u XMDP.g1] -x @XMS4N.g+0.62
N FD   [list $nssu XMFDN.1] [list $pssu XMFDP.1] [list $g2u XMDN.g0] [list $g5u XMDP.g0] \
       -x @XMFDN.1+0.5
N DLYB [list $nssu XMDN.2] [list $pssu XMDP.1] [list $g3u XMDDN.g XMDDP.g] -x @XMDN.2
N sn   [list $ns1u XMS21N.1 XMS3N.0]
N sp   [list $ps3u XMS2P.0 XMS5P.0]
N VDD  [list vddu] [list $ns2u XMS3N.1] -x @XMS3N.1+0.02

# ---- passives ---------------------------------------------------------------------------------
# RES NAME X L: a kit res_high_po_0p35 cell of eight fingers L um long (its
# guard ring on VSS), its ring's lower edge at yr; fingers 1 to 6 in series by
# m1 straps (both ends below: pins NAME.a, finger 1, and NAME.b, finger 6),
# fingers 0 and 7 are dummies tied to the ring at both ends by li (an
# outer finger etches unlike an inner one, and each series finger then sees
# its neighbours alike). Six fingers of L in series match one body of the
# schematic's l: each more finger adds one head (about 0.69 kOhm) and 0.25 um
# of effective length, about 1.0 um of body in all, so L = (l - 5) / 6.
set yr [expr {$p4 + 0.35}]
proc RES {name x l} {
    set pitch 0.83
    set g [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $l nx 8 guard 1]
    set yc [expr {$::yr + $l / 2.0 + 2.73}]
    box values 0 0 0 0
    getcell $g child 0 0 parent [q $x]i [q $yc]i
    identify $name
    # contact pads (m1) at each end: from l/2 - 0.055 to l/2 + 2.05 off the centre
    set i1 [expr {$l / 2.0 - 0.055}]; set o1 [expr {$l / 2.0 + 2.05}]
    for {set k 0} {$k < 8} {incr k} { set fx($k) [expr {$x + ($k - 3.5) * $pitch}] }
    foreach {k1 k2 end} {2 3 b 4 5 b 1 2 t 3 4 t 5 6 t} {
        set yo [expr {$end eq "b" ? $yc - $o1 : $yc + $o1 - 0.3}]
        R m1 [expr {$fx($k1) - 0.125}] $yo [expr {$fx($k2) + 0.125}] [expr {$yo + 0.3}]
    }
    foreach k {0 7} dir {-1 1} {
        set xe [expr {$x + $dir * 3.645}]
        foreach sgn {-1 1} {
            set ym [expr {$yc + $sgn * ($l / 2.0 + 1.0)}]
            R li [expr {min($fx($k), $xe) - 0.15}] [expr {$ym - 0.15}] [expr {max($fx($k), $xe) + 0.15}] [expr {$ym + 0.15}]
        }
    }
    set ::PIN($name.a) [list sd $fx(1) [expr {$yc - $o1}] [expr {$yc - $i1}]]
    set ::PIN($name.b) [list sd $fx(6) [expr {$yc - $o1}] [expr {$yc - $i1}]]
}
# MIMT NAME Y W XC XV: a kit MIM (MIM, draw.tcl) whose top plate (m4, on the
# left of the cell) is joined by m4 to a via3 on the node's m3 column at XC,
# and its bottom plate (m3, with the cell's own via3 and m4 tab on the right)
# by m4 to a via3 on a VSS column at XV. The cell stands as close right of
# XC as the rule on the capacitor to other m3 (1.34 um, capm.11) lets it,
# or at XMIN.
proc MIMT {name y w xc xv {xmin 0}} {
    set x [expr {max($xmin, ceil(($xc + 0.165 + 1.34 + $w / 2.0 + 0.73) * 20.0) / 20.0)}]
    MIM $name $x $y $w $w
    R m4 [expr {$xc - 0.165}] [expr {$y - 0.2}] [expr {$x - $w / 2.0 - 0.73 + 0.4}] [expr {$y + 0.2}]
    V3 $xc $y
    R m4 [expr {$x + $w / 2.0 + 0.5}] [expr {$y - 0.2}] [expr {$xv + 0.165}] [expr {$y + 0.2}]
    V3 $xv $y
    return $x
}
# RPD (l 60) over the PD inverter and the timer's left, RT (l 70) over the
# timer and the GOB gate, RF (l 53) over the floor, F on its left end (RF.a)
# right above XMNF: the series fingers are alike, so either end may be F
RES XRPD  3.95 9.165
RES XRT  11.75 10.835
RES XRF  19.55 8
# The MIMs just above the resistors' ends, so that the nodes' columns stop
# there: CT right of T's column (the timer's), CPD high over RPD and RT, right
# of PDBD's column (RPD's end); CF right of F's column, low over RF's end, and
# CR above it, right of RMP's column, which rises left of RF's F end (not over
# it) and 1.34 um clear of CF (capm.11); the bottom plates on two VSS
# columns: xvl between RT and the F column, xvr the block's VSS column at the
# right end (both stripes' VSS taps, p4).
# Hazard: each fF on F (its column, XMNF's and the detector's stubs, CF's m4
# strap) lengthens the floor by about 50 ps at tt; keep the column short.
set xvl 14.4
set xvr [expr {[lindex $PIN(XMDDP.2) 1] + 0.6}]
set xcT [expr {[lindex $PIN(XMNTG.1) 1] + 0.28}]
set xcF [expr {[lindex $PIN(XMNF.0) 1] + 0.76}]
set yCF [expr {$yr + 0.15}]; set yCR [expr {$yr + 3.75}]; set yCT [expr {$yr + 0.7}]; set yCPD [expr {$yr + 10.5}]
MIMT XCT  $yCT 1.6 $xcT $xvl
set xcR [expr {[lindex $PIN(XMNR.0) 1] - 0.27}]
MIMT XCF  $yCF 1.0 $xcF $xvr [expr {$xcR + 0.165 + 1.34 + 0.5 + 0.73}]
MIMT XCR  $yCR 1.0 $xcR $xvr
MIMT XCPD $yCPD 4.5 [lindex $PIN(XRPD.b) 1] $xvl
N VSS  [list vssl] [list vssu] [list $p4] [list $yCR] [list $yCF] \
       [list $yCT] [list $yCPD] \
       -x $xvr/0,1,2,3,4 -x $xvl/2,5,6
# the two VDD taps, at the right end
N VDD  [list vddl] [list vddu] -x [expr {$xvr + 0.7}]
# PDB (a4): the PD inverter to the HOLD gate, the latch's foot, XMNP1 and,
# left of stripe B, up to RPD
N PDB  [list $a4] [list $nss XMPDBN.0] [list $pss XMPDBP.0] [list $g3 XMHN.g2 XMHP.g2] \
       [list $g2 XMNNA.g2] [list $g4 XMNP1.g] [list $p1 XRPD.a] \
       -x @XMPDBN.0/0,1,2 -x @XMHN.g2+0.15/0,3,6 -x @XMNNA.g2-0.29/0,4 -x @XMNP1.g+0.45/0,5
# the resistors' ends: T and tx (RT), PDB and PDBD (RPD), F and fx (RF)
N tx   [list $p2 XRT.b] [list $pssu] -x @XMPTG.0
N T    [list $p3 XRT.a] [list $nssu] [list $yCT] -x $xcT
N PDBD [list $p1 XRPD.b] [list $g5u] [list $yCPD] -x @XMGP134.g2+0.45/0,1 -x @XRPD.b/0,2
N F    [list $p1 XRF.a] [list $nssu] [list $yCF] -x $xcF
N fx   [list $p2 XRF.b] [list $pssu] -x @XMPF.0
N RMP  [list $nssu] [list $yCR] -x $xcR

# ---- ports -----------------------------------------------------------------------------------
L VSS     m1 [expr {$xr / 2}] $RAIL(vssl)
L VDD     m1 [expr {$xr / 2}] $RAIL(vddl)
L PD      m2 [lindex $PIN(XMPDBN.g) 1 0] $g3
L HOLD    m3 [expr {[lindex $PIN(XMPDBN.0) 1] - 0.65}] 6.65
L EVT     m3 [lindex $PIN(XMEVN.0) 1] 6.65
L SCH     m2 [expr {[lindex $PIN(XMEN.g0) 1 0] + 0.5}] $a3
L MRG_LOW m2 [expr {[lindex $PIN(XMEN.g2) 1 0] + 0.5}] $a1
L RST     m2 [expr {[lindex $PIN(XMNN2.g) 1 0] - 1.2}] $a8
L MRG     m2 [lindex $PIN(XMNTG.g) 1 0] $g3u
L DLY     m2 [expr {[lindex $PIN(XMNNA.g0) 1 0]}] $a5
L K       m2 [lindex $PIN(XMNNB.g3) 1 0] $g2
L ISTV    m3 [expr {[lindex $PIN(XMDS.0) 1] + 0.39}] $g3u

foreach d [lsort [array names DEVX]] { puts [format "place %-12s %7.3f" $d $DEVX($d)] }
FINISH
