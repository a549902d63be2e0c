# yamaq_fe: the layout of YAMAQ's front-end core (yamaq_quench, yamaq_sense,
# yamaq_reset), written to build/layout/yamaq_fe.gds. From the project root
# (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/fe.tcl
# The drawing primitives (devices, taps, rings, wires, the checks and the
# GDS) are layout/draw.tcl's. The script exits 1 on a wire conflict or a
# Magic DRC error (the sign-off is signoff/yamaq_fe.toml).

set TOP yamaq_fe
set OUT build/layout
source layout/draw.tcl
START
# ================================================================================
# Floor plan (y up): the 1.8 V stripe below (the VBQ sink ML and the RSTD
# delay's load XMDC in a row of their own under the VSS tap; NMOS row; gate channel; PMOS row in the VDD n-well),
# the 5 V stripe above (NMOS in a p+ guard ring, gate channel, PMOS in an
# n-well guard ring on VDDH). From left to right in the 1.8 V stripe: the
# HOLD inverter, the Schmitt, the SENSE pin MPIN with the pin's logic (the
# AOI21 and the RST inverter), then MR's gate logic in the order its signal
# flows (the NAND3 with its low-Vt PMOS XMPS and GN1's pull-ups XMPG/XMPH,
# the driver XMGN/XMGP, the NOR to MRG_LOW, the RSTD delay, the K latch) and
# the P5 enable at the right end. In the 5 V stripe MC stands over XMPS, so
# that SENSE, MC's source, drops straight onto the NAND3's input; MR stands
# right of MC over its driver, so that G rises straight to MR's gates; LS_PD
# and the P5 driver at the right end over the K latch and the P5 enable; P5
# left of MC, the series switch MS (5 V) left of MC, LS_PD's keepers at the right
# end; the MIMs on P5EN and P5ENB left of the 5 V ring. ANODE is MC's inner
# contact, MR's inner contacts and P5's right contact, on one short trunk and
# one column.

# MR: MRNF fingers of MRW um (the schematic's w is MRNF x MRW); ANODE on the
# odd (inner) contacts, VSS on the even ones, so MRNF must be even
set MRW 4
set MRNF 10
# ANW: the anode route's width, in units of the minimum track (m2 0.26 um,
# m3 0.33 um)
set ANW 1

# ym: the 5 V stripe's base, the centre line of its VSS guard-ring edge
set ym 12.3
ROW lb 0.69 -1
ROW ln 5.00  1 0.28 0 lp
ROW lp 7.92 -1 0.28 0 ln
ROW mn [expr {$ym+4.70}]  1 0.31 0 mp
ROW mp [expr {$ym+7.77}] -1 0.31 0 mn
set STACK {min_effl 0.25 min_allc 0}

# ---- 1.8 V NMOS (ln) and PMOS (lp), one column per gate net --------------------
# yamaq_quench: the HOLD inverter, at the left end where HOLD enters
M XQ.XMHN    nfet_01v8 ln +    0.42 0.15
M XQ.XMHP    pfet_01v8 lp ^XQ.XMHN 0.84 0.15
# yamaq_sense: each stack in one diffusion (XMN1 finger 0, XMN2 finger 1;
# XMP1 finger 0, XMP2 finger 1; the NMOS at the PMOS's finger pitch, 0.64 um),
# then the feedback pair and the buffer
M XS.XMN12   nfet_01v8_lvt ln +0.2 3 0.15 2 {min_effl 0.35 min_allc 0}
M XS.XMP12   pfet_01v8_lvt lp ^XS.XMN12 0.84 0.35 2
M XS.XMN3    nfet_01v8     ln +    0.42 1
M XS.XMP3    pfet_01v8     lp ^XS.XMN3 0.42 1
M XS.XMBN    nfet_01v8     ln +    2 0.15
M XS.XMBP    pfet_01v8     lp ^XS.XMBN 1.68 0.15
# MF (K, lifts SB once MR is latched off): VDD on contact 0, SB on 1
M XS.XMF     pfet_01v8     lp >0.3 1 0.15
# yamaq_quench: the SENSE pin MPIN (the series switch MS, a 5 V device, is
# in the 5 V stripe left of MC). The pin's AOI21 PINB = not(PD or (SCH and RSTB)) in
# one diffusion each side, gates PD, SCH, RSTB from left to right: the NMOS
# XMAN3 (finger 0), XMAN1 (finger 1) and XMAN2 (finger 2), PINB on contact 1,
# na on contact 2, VSS at both ends; the PMOS XMAP1 (finger 0), XMAP2
# (finger 1) and XMAP3 (finger 2), VDD, pa, PINB, pa on contacts 0 to 3;
# then the RST inverter whose RSTB feeds finger 2
M XQ.XMPIN   pfet_01v8 lp +0.1 0.42 0.15
M XQ.XMAN    nfet_01v8 ln +0.1 0.42 0.15 3 $STACK
M XQ.XMAP    pfet_01v8 lp ^XQ.XMAN 1 0.15 3 $STACK
M XQ.XMRN    nfet_01v8 ln +    0.42 0.15
M XQ.XMRP    pfet_01v8 lp ^XQ.XMRN 0.84 0.15
# yamaq_reset: GB's SENSE input: the low-Vt XMPS (5 fingers of 2 um, gb on
# contacts 1, 3, 5), right under MC, and XMNS (1 um, gb on contact 0, gn1 on
# contact 1) under it
M XR.XMPS    pfet_01v8_lvt lp +0.2 2 0.35 5 {min_allc 0}
M XR.XMNS    nfet_01v8     ln ^XR.XMPS 0.6 0.15
# the NAND3's stack below XMNS in one diffusion: XMNK (fingers 0 and 3, K)
# on VSS at the outer contacts, XMNA (fingers 1 and 2, RST) between gn2 on
# contacts 1 and 3 and gn1 in the middle; XMPK (finger 0, K) and XMPR
# (finger 1, RST) over the NMOS gates of their nets
M XR.XMNAK   nfet_01v8 ln +    3 0.15 4 $STACK
M XR.XMPRK   pfet_01v8 lp ^XR.XMNAK.1 1 0.15 2 $STACK
# XMPG (finger 0, K) and XMPH (finger 1, RST) pull gn1 to VDD: gn1 on the
# middle contact, VDD at both ends, right of XMPRK
M XR.XMPGH   pfet_01v8 lp >    0.42 0.15 2 $STACK
# MR's driver: XMGN four fingers of 2 um (G on contacts 1 and 3), XMGP five
# fingers of 2 um at L 0.2 um (G on contacts 1, 3, 5), its contacts over
# XMGN's
M XR.XMGN    nfet_01v8 ln +    2 0.15 4 $STACK
M XR.XMGP    pfet_01v8 lp [expr {$DEVX(XR.XMGN) + 0.27}] 2 0.2 5 $STACK
# MRG_LOW = NOR(G, RST): XMLN1 (finger 0) and XMLN2 (finger 1) on one drain;
# the series pull-up XMLP2 (finger 0, G) and XMLP1 (finger 1, RST)
M XR.XMLN12  nfet_01v8 ln +0.2 1 0.15 2 $STACK
M XR.XMLP12  pfet_01v8 lp ^XR.XMLN12 2 0.15 2 $STACK
# RSTD: the slow inverter (L 0.5 um) and the fast one, between the NOR and
# the K latch, where RST ends and RSTD starts on one track (the slow one's
# load XMDC is in the row under the VSS tap)
M XR.XMD1N   nfet_01v8 ln +    0.42 0.5
M XR.XMD1P   pfet_01v8 lp ^XR.XMD1N 0.42 0.5
M XR.XMD2N   nfet_01v8 ln +    0.42 0.15
M XR.XMD2P   pfet_01v8 lp ^XR.XMD2N 0.84 0.15
# the K latch: AOI21's series pair XMKN1 (finger 0, RSTD) and XMKN2 (finger 1,
# gb), XMKP1 over RSTD; the pull-up pair XMKP2 (finger 0, gb) and XMKP3
# (finger 1, KB), XMKN3 under KB; the inverter KB
M XR.XMKN12  nfet_01v8 ln +0.1  2.5 0.15 2 $STACK
M XR.XMKP1   pfet_01v8 lp ^XR.XMKN12.g0 0.84 0.15
M XR.XMKP23  pfet_01v8 lp >    0.42 0.15 2 $STACK
M XR.XMKN3   nfet_01v8 ln ^XR.XMKP23.g1 0.42 0.15
M XR.XMKBN   nfet_01v8 ln +    0.84 0.15
M XR.XMKBP   pfet_01v8 lp ^XR.XMKBN 1.68 0.15
# KD = not KB, the port K to the hold-off (K two stages late)
M XR.XMKDN   nfet_01v8 ln +    1 0.15
M XR.XMKDP   pfet_01v8 lp ^XR.XMKDN 2 0.15
# P5 enable, P5ENB = !(PD & MRG_LOW), P5EN = !P5ENB; the NAND's series pair
# XMG2A (finger 0, VSS on contact 0) and XMG2B (finger 1, p5enb on contact 2)
# in one diffusion, the parallel pair
# XMG2C, XMG2D on one drain
M XR.XMG2AB  nfet_01v8 ln +0.2 1    0.15 2 $STACK
M XR.XMG2CD  pfet_01v8 lp ^XR.XMG2AB 1 0.2 2 $STACK
M XR.XMP5EN  nfet_01v8 ln +    0.42 0.15
M XR.XMP5EP  pfet_01v8 lp ^XR.XMP5EN 0.84 0.15

# ---- 5 V NMOS (mn) and PMOS (mp) ---------------------------------------------------
# the anode: the cascode MC over XMPS, two fingers of 4 um (the schematic's
# w=8) as tall as MR's, ANODE on the one inner contact and SENSE on the two
# outer ones; P5 left of it with ANODE on its right contact, over MC's inner
# (ANODE) contact; the reset switch MR right of MC
# the quench's series switch MS (g5v0d10v5: NL, between it and ML, floats
# while HOLD), left of MC, its drain on MC's SENSE track
M XQ.XMS     nfet_g5v0d10v5 mn [expr {[lindex $PIN(XR.XMPS.3) 1] - 1.80}] 0.42 0.5
M XQ.XMC     nfet_g5v0d10v5 mn ^XR.XMPS.3 4 0.5 2
M XR.XMP5    pfet_g5v0d10v5 mp [expr {[lindex $PIN(XQ.XMC.1) 1] - 0.395}] 0.42 0.5
M XR.XMR     nfet_g5v0d10v5 mn + $MRW 0.5 $MRNF
# the P5 gate driver and LS_PD over the K latch and the P5 enable, where
# they stay whatever MR's width
M XR.XMFN    nfet_g5v0d10v5 mn [expr {max($DEVX(XR.XMKN12) + 0.70, $ROWX(mn) + 0.31 + 0.54)}] 0.42 0.5
M XR.XMFP    pfet_g5v0d10v5 mp ^XR.XMFN 1 0.5
M XR.XMQA    nfet_g5v0d10v5 mn +    2    0.5
M XR.XMQPA   pfet_g5v0d10v5 mp ^XR.XMQA 0.42 0.5
M XR.XMQB    nfet_g5v0d10v5 mn +    3    0.5
M XR.XMQPB   pfet_g5v0d10v5 mp ^XR.XMQB 0.42 0.5
# LS_PD's cross-coupled keepers, pa's then pb's, at the right end
M XR.XMQKA   nfet_g5v0d10v5 mn +    1    0.5
M XR.XMQKB   nfet_g5v0d10v5 mn +    1    0.5
# under the VSS tap: yamaq_quench's VBQ sink ML, its drain right under MS's
# source (NL one column), and yamaq_reset's XMDC, a gate on rd1 whose source
# and drain are on VSS (the slow inverter's load), drawn as two fingers of
# 0.5 um (the schematic's w=1) right under rd1's column
M XQ.XML     nfet_01v8 lb [expr {[lindex $PIN(XQ.XMS.0) 1] - 1.145}] 0.42 2
M XR.XMDC    nfet_01v8 lb ^XR.XMD1N.1 0.5 1 2

# MR's contacts: the even ones on VSS, the odd ones on ANODE
set MRS {}; set MRD {}
for {set i 0} {$i <= $MRNF} {incr i} { lappend [expr {$i % 2 ? "MRD" : "MRS"}] XR.XMR.$i }

# ---- taps, rings, wells --------------------------------------------------------------
# the 1.8 V stripe from x = 0 to the last device; the 5 V rings 0.5 um
# outside their devices
set xr [expr {max($ROWX(ln), $ROWX(lp), $ROWX(lb))}]
set m5l [expr {min($DEVX(XR.XMP5), $DEVX(XQ.XMS)) - 0.54 - 0.5}]
set m5r [expr {max(max($ROWX(mn), $ROWX(mp)) + 0.5, $xr + 0.3)}]
TAP  vssl VSS ptap -0.6 [expr {max($xr + 0.6, $m5r)}] 1.55
TAP  vddl VDD ntap -0.3 [expr {$xr + 0.6}] 10.45
R nwell -0.7 7.3 [expr {$xr + 1.0}] 10.85
RING mvn VSS  mvptap  $m5l $ym $m5r [expr {$ym+5.48}] b
RING mvp VDDH mvnwell $m5l [expr {$ym+6.95}] $m5r [expr {$ym+10.4}] t

# ---- wires: tracks ---------------------------------------------------------------------
# 1.8 V: lb row gates and strips, NMOS source/drain tracks, strips of the short
# NMOS, gate channel, strips of the short PMOS, PMOS tracks
set lbg 0.425; set lbs 0.91
set nss 4.8; set ns1 4.35; set ns2 3.9; set ns3 3.45; set ns4 3.0; set ns5 2.55; set ns6 2.1
set g1 5.75; set g2 6.2; set g3 6.65; set g4 7.1
set pss 8.45; set ps1 8.9; set ps2 9.35; set ps3 9.8
# 5 V: NMOS source/drain tracks, strips of the short NMOS, gate channel, PMOS
foreach {v d} {mss 4.5 ms1 4.05 ms2 3.6 ms3 3.15 ms4 2.7 ms5 2.25 ms6 1.8 ms7 1.35
               mg1 5.45 mg2 5.9 mg3 6.35 mg4 6.8 mps 8.15 mp1 8.6 mp2 9.05 mtop 10.6} {
    set $v [expr {$ym + $d}]
}

# ---- wires: supplies -----------------------------------------------------------------
# sources run straight to the rails; VSS of the two stripes meets in metal
N VSS  [list vssl XQ.XMHN.1 XS.XMN12.0 XS.XMBN.0 XQ.XMAN.0 XQ.XMAN.3 XQ.XMRN.1 \
            XR.XMNAK.0 XR.XMNAK.4 XR.XMGN.0 XR.XMGN.2 XR.XMGN.4 XR.XMLN12.0 XR.XMLN12.2 \
            XR.XMD1N.0 XR.XMDC.0 XR.XMDC.1 XR.XMDC.2 XR.XMD2N.0 XR.XMKN12.2 XR.XMKN3.1 XR.XMKBN.0 XR.XMKDN.0 XR.XMG2AB.0 \
            XR.XMP5EN.1 XQ.XML.0] \
       [list mvn_b {*}$MRS XR.XMFN.0 XR.XMQA.0 XR.XMQB.0 XR.XMQKA.0 XR.XMQKB.0] -x [expr {$m5r - 0.2}]
N VDD  [list vddl XQ.XMHP.1 XS.XMP12.0 XS.XMBP.0 XQ.XMPIN.1 XQ.XMAP.0 XQ.XMRP.1 \
            XS.XMF.0 XR.XMPS.0 XR.XMPS.2 XR.XMPS.4 XR.XMPRK.0 XR.XMPRK.2 XR.XMPGH.0 XR.XMPGH.2 XR.XMGP.0 XR.XMGP.2 XR.XMGP.4 \
            XR.XMLP12.2 XR.XMD1P.0 XR.XMD2P.0 XR.XMKP1.1 XR.XMKP23.0 XR.XMKBP.0 XR.XMKDP.0 \
            XR.XMG2CD.0 XR.XMG2CD.2 XR.XMP5EP.1]
N VDDH [list mvp_t XR.XMP5.0 XR.XMFP.0 XR.XMQPA.0 XR.XMQPB.0]
# the Schmitt's feedback drains on the far rail
N VDD  [list vddl] [list $nss XS.XMN3.1] -x @XS.XMN3.1
N VSS  [list vssl] [list $pss XS.XMP3.1] -x @XS.XMP3.1-0.655

# ---- wires: 1.8 V ----------------------------------------------------------------------------
# yamaq_quench: HOLDB rises at the left end and crosses above the 1.8 V
# stripe to MS's gate; NL rises from ML's drain to MS's source
N HOLD   [list $g2 XQ.XMHN.g XQ.XMHP.g]
N HOLDB  [list $nss XQ.XMHN.0] [list $pss XQ.XMHP.0] [list $mg1 XQ.XMS.g] -x @XQ.XMHN.0
N NL     [list $lbs XQ.XML.1] [list $ms1 XQ.XMS.0] -x @XQ.XML.1
N VBQ    [list $lbg XQ.XML.g]
# SENSE: MPIN's drain, every SENSE gate on one channel track, and MS's
# drain and MC's sources on one track, whose column drops next to XMPS
N SENSE  [list $pss XQ.XMPIN.0] \
         [list $g2 XS.XMN12.g XS.XMP12.g XR.XMNS.g XR.XMPS.g] \
         [list $mss XQ.XMS.1 XQ.XMC.0 XQ.XMC.2] -x @XQ.XMPIN.0/0,1 -x @XQ.XMC.2/1,2
N PINB   [list $nss XQ.XMAN.1] [list $pss XQ.XMAP.2] [list $g4 XQ.XMPIN.g] -x @XQ.XMAN.1
N qpa    [list $ps1 XQ.XMAP.1 XQ.XMAP.3]
N RSTB   [list $nss XQ.XMRN.0] [list $pss XQ.XMRP.0] [list $g3 XQ.XMAN.g2 XQ.XMAP.g2] -x @XQ.XMRN.0
# yamaq_sense; SCH also runs on to the AOI's finger 1
N X      [list $ns1 XS.XMN12.1 XS.XMN3.0]
N Y      [list $pss XS.XMP12.1 XS.XMP3.0]
N SB     [list $ns3 XS.XMN12.2] [list $g1 XS.XMN3.g XS.XMP3.g XS.XMBN.g XS.XMBP.g] \
         [list $ps1 XS.XMP12.2 XS.XMF.1] -x @XS.XMN12.2
N SCH    [list $nss XS.XMBN.1] [list $pss XS.XMBP.1] [list $g3 XQ.XMAN.g1 XQ.XMAP.g1] -x @XS.XMBN.1
# yamaq_reset: MR's gate; gb reaches the K latch above the PMOS row
N gn1    [list $ns1 XR.XMNS.1 XR.XMNAK.2] [list $ps1 XR.XMPGH.1] -x @XR.XMPGH.1
N gn2    [list $ns2 XR.XMNAK.1 XR.XMNAK.3]
N gb     [list $nss XR.XMNS.0] [list $pss XR.XMPS.1 XR.XMPS.3 XR.XMPS.5 XR.XMPRK.1] \
         [list $g2 XR.XMGN.g XR.XMGP.g] [list $ps3] [list $g3 XR.XMKN12.g1 XR.XMKP23.g0] \
         -x @XR.XMPRK.1/0,1,2,3 -x @XR.XMKP23.1/3,4
N G      [list $nss XR.XMGN.1 XR.XMGN.3] [list $pss XR.XMGP.1 XR.XMGP.3 XR.XMGP.5] \
         [list $g3 XR.XMLN12.g0 XR.XMLP12.g0] [list $mg2 {*}XR.XMR.g] -x @XR.XMGN.3
N RST    [list $g1 XQ.XMRN.g XQ.XMRP.g XR.XMNAK.g1 XR.XMNAK.g2 XR.XMPRK.g1 XR.XMPGH.g1 \
             XR.XMLN12.g1 XR.XMLP12.g1 XR.XMD1N.g XR.XMD1P.g]
N rd1    [list $nss XR.XMD1N.1] [list $pss XR.XMD1P.1] [list $g3 XR.XMD2N.g XR.XMD2P.g] \
         [list $lbg XR.XMDC.g] -x @XR.XMD1N.1
N RSTD   [list $nss XR.XMD2N.1] [list $pss XR.XMD2P.1] [list $g1 XR.XMKN12.g0 XR.XMKP1.g] -x @XR.XMD2N.1
# the latch node KI also runs left on the PMOS row's track ps2 to MF's gate in
# the Schmitt
N KI     [list $nss XR.XMKN12.0] [list $pss XR.XMKP1.0 XR.XMKP23.2] \
         [list $g4 XR.XMNAK.g0 XR.XMNAK.g3 XR.XMPRK.g0 XR.XMPGH.g0 XR.XMKBN.g XR.XMKBP.g] \
         [list $ps2] [list $g4 XS.XMF.g] -x @XR.XMKN12.0/0,1,2,3 -x @XS.XMF.g/3,4
N kn     [list $ns1 XR.XMKN12.1 XR.XMKN3.0]
N KB     [list $nss XR.XMKBN.1] [list $pss XR.XMKBP.1] [list $g1 XR.XMKN3.g XR.XMKP23.g1 XR.XMKDN.g XR.XMKDP.g] -x @XR.XMKBN.1
N K      [list $nss XR.XMKDN.1] [list $pss XR.XMKDP.1] -x @XR.XMKDN.1
N MRG_LOW [list $nss XR.XMLN12.1] [list $pss XR.XMLP12.0] [list $g2 XR.XMG2AB.g1 XR.XMG2CD.g1] \
         -x @XR.XMLN12.1
# PD: from the AOI's finger 0 down to the NMOS row's bottom track and along
# it to the P5 enable
N PD     [list $g1 XQ.XMAN.g0 XQ.XMAP.g0] [list $ns6] [list $g4 XR.XMG2AB.g0 XR.XMG2CD.g0] \
         -x @XQ.XMAN.0-0.1/0,1 -x @XR.XMG2AB.g1/1,2
N p5enb  [list $ns1 XR.XMG2AB.2] [list $pss XR.XMG2CD.1] \
         [list $g1 XR.XMP5EN.g XR.XMP5EP.g] [list $mg2 XR.XMQB.g] -x @XR.XMG2AB.0
N p5en   [list $nss XR.XMP5EN.0] [list $pss XR.XMP5EP.0] [list $mg1 XR.XMQA.g] -x @XR.XMP5EN.0

# ---- wires: 5 V ------------------------------------------------------------------------------
# the anode: one trunk along the bottom track under MC and MR, one column at
# MC's inner contact up to P5's drain and the port
N ANODE  [list $ms7 XQ.XMC.1 {*}$MRD] [list $mps XR.XMP5.1] [list $mtop] -x @XQ.XMC.1 -w $ANW
N VCAS   [list $mg1 XQ.XMC.g]
N p5g    [list $mss XR.XMFN.1] [list $mg4 XR.XMP5.g] [list $mps XR.XMFP.1] -x @XR.XMFN.1
N pa     [list $ms1 XR.XMQA.1] [list $mg4 XR.XMQPB.g XR.XMQKB.g] [list $mps XR.XMQPA.1] \
         [list $ms2 XR.XMQKA.1] -x @XR.XMQA.1
N pb     [list $ms1 XR.XMQB.1 XR.XMQKB.1] [list $mg3 XR.XMQPA.g XR.XMFN.g XR.XMFP.g XR.XMQKA.g] \
         [list $mps XR.XMQPB.1] -x @XR.XMG2AB.0+0.65

# ---- MIM capacitors ---------------------------------------------------------------
# CP5EN and CP5ENB (3.2 x 3.2 um, the kit's generator: m3 bottom plate, m4
# top plate) side by side left of the 5 V ring, above NL's column, where
# nothing else is drawn; the bottom plates on
# VSS (an m3 tab from each down to an m2 track to the 5 V ring's VSS edge),
# the top plates on m4 tracks above them right to p5en's and p5enb's columns
# (via3 at each column's top)
set cxa 4.1; set cxb [expr {$cxa + 5.0}]; set cy [expr {$ym + 7.3}]
MIM XR.XCP5EN  $cxa $cy 3.2 3.2
MIM XR.XCP5ENB $cxb $cy 3.2 3.2
foreach cx [list $cxa $cxb] {
    R m3 [expr {$cx-1.8}] [expr {$ym-0.19}] [expr {$cx-1.3}] [expr {$cy-1.0}]
    V2 [expr {$cx-1.55}] $ym
}
R m2 [expr {$cxa-1.74}] [expr {$ym-0.13}] [expr {$m5l+0.78}] [expr {$ym+0.13}]
V1 [expr {$m5l+0.6}] $ym
# p5enb and p5en: from each top plate up to its m4 track, p5en's the higher
set xe [lindex $PIN(XR.XMP5EN.0) 1]; set ye [expr {$ym + 10.3}]
set xb [lindex $PIN(XR.XMG2AB.0) 1]; set yb [expr {$ym + 9.6}]
R m4 [expr {$cxb+0.6}] [expr {$cy+1.0}] [expr {$cxb+1.2}] [expr {$yb+0.15}]
R m4 [expr {$cxb+0.6}] [expr {$yb-0.15}] [expr {$xb+0.165}] [expr {$yb+0.15}]
R m3 [expr {$xb-0.165}] [expr {$ym+5.9}] [expr {$xb+0.165}] [expr {$yb+0.19}]
V3 $xb $yb
R m4 [expr {$cxa+0.6}] [expr {$cy+1.0}] [expr {$cxa+1.2}] [expr {$ye+0.15}]
R m4 [expr {$cxa+0.6}] [expr {$ye-0.15}] [expr {$xe+0.165}] [expr {$ye+0.15}]
R m3 [expr {$xe-0.165}] [expr {$ym+5.45}] [expr {$xe+0.165}] [expr {$ye+0.19}]
V3 $xe $ye

# ---- ports ---------------------------------------------------------------------------------
L VSS   m1 [expr {$xr / 2}] $RAIL(vssl)
L VDD   m1 [expr {$xr / 2}] $RAIL(vddl)
L VDDH  m1 [expr {($m5l + $m5r) / 2}] $RAIL(mvp_t)
L VBQ   m2 [lindex $PIN(XQ.XML.g) 1 0] $lbg
L PD    m2 [expr {[lindex $PIN(XQ.XMAN.0) 1] + 0.5}] $ns6
L HOLD  m2 [lindex $PIN(XQ.XMHN.g) 1 0] $g2
L RST   m2 [lindex $PIN(XR.XMNAK.g1) 1 0] $g1
L SCH   m3 [lindex $PIN(XS.XMBN.1) 1] 6.4
L MRG_LOW m3 [lindex $PIN(XR.XMLN12.1) 1] 7.3
L K     m2 [lindex $PIN(XR.XMKDN.1) 1] $nss
L MRG   m2 [lindex $PIN(XR.XMLN12.g0) 1 0] $g3
L VCAS  m2 [lindex $PIN(XQ.XMC.g) 1 0] $mg1
L ANODE m3 [lindex $PIN(XQ.XMC.1) 1] [expr {$mtop - 0.1}]
# every device's place (its centre, um), for the log
foreach d [lsort [array names DEVX]] { puts [format "place %-12s %7.3f" $d $DEVX($d)] }

# ---- out -------------------------------------------------------------------------
FINISH
