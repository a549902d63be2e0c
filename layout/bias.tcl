# yamaq_bias: the layout of YAMAQ's bias (cells/yamaq_bias.spice), written to
# build/layout/yamaq_bias.gds. From the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# The drawing primitives are layout/draw.tcl's. The script exits 1 on a wire
# conflict or a Magic DRC error (the sign-off is signoff/yamaq_bias.toml).

set TOP yamaq_bias
set OUT build/layout
source layout/draw.tcl
START
# ================================================================================
# Floor plan (y up): the resistor field at the bottom (the replica's
# reference RRP in two series halves at the left, the three MIMs stacked in
# the middle, the degeneration RDEG at the right, right under the starving
# device's source); the VBQ mirror's row (MQD, MCM, MRS) under the VSS tap,
# gates down as ML's in yamaq_fe; the 1.8 V stripe (NMOS row, gate channel,
# PMOS row in the VDD n-well) with the PD inverters at the left and MST at the
# right end; the 5 V stripe above (NMOS in a p+ guard ring on VSS, gate
# channel, PMOS in an n-well guard ring on VDDH): the replica MRP at the
# left, then MCC and the PD level shifter; the PMOS mirror, MPU and MVC over
# them. ISTV and VREF leave at MST (right end), VCAS and VBQ at the left.

# ym: the 5 V stripe's base, the centre line of its VSS guard-ring edge
set ym 15.6
ROW lb 0.69 -1 0.28 -2.5
ROW ln 8.30  1 0.28 0 lp
ROW lp 11.22 -1 0.28 0 ln
ROW mn [expr {$ym+4.70}]  1 0.31 0 mp
ROW mp [expr {$ym+7.77}] -1 0.31 0 mn

# ---- 1.8 V NMOS (ln) and PMOS (lp) --------------------------------------------
# PD inverter (PDB) and the PDD inverter, each pair in one column
M XMIN   nfet_01v8 ln +    0.42 0.15
M XMIP   pfet_01v8 lp ^XMIN 0.84 0.15
M XMIDN  nfet_01v8 ln +0.1 0.42 0.15
M XMIDP  pfet_01v8 lp ^XMIDN 0.84 0.15
# VBQ leg: MQZ (pulls VBQ down in PD) under MQS (the PD switch of the
# source MQL), both on PD; MQL right of it, NC's pull-down MNCZ under its
# left end (their gate stubs apart)
M XMQZ   nfet_01v8 ln +0.1 0.42 0.15
M XMQS   pfet_01v8 lp ^XMQZ 0.42 0.15
M XMQL   pfet_01v8 lp +0.2 0.42 3
M XMNCZ  nfet_01v8 ln ^XMQL.0 0.42 0.15
# MSW: the starving leg's PD switch, two fingers of 2 um (the schematic's
# w=4), NSW in the middle, finger pitch 0.54 um for a gate contact each
M XMSW   nfet_01v8 ln +0.3 2 0.15 2 {min_effl 0.25 min_allc 0}
# MST: 6 x 5 um in one finger (W*L 30 um^2 for the 10 ns setting's spread),
# its source (right) straight over RDEG's top end, one short m3 column apart
M XMST   nfet_01v8 ln +0.7 6 5
# the VBQ copies under the VSS tap, gates down and current along x as ML in
# yamaq_fe, so that the diode and its copies see the same orientation: the
# replica's sink MRS, the diode MQD and the mirror MCM, from the left
M XMRS   nfet_01v8 lb >    0.42 1
M XMQD   nfet_01v8 lb >    0.42 1
M XMCM   nfet_01v8 lb >    0.42 2

# ---- 5 V NMOS (mn) and PMOS (mp) ------------------------------------------------
# MRP: five fingers of 4 um (the schematic's w=20), NRP on the even contacts,
# VCAS on the odd ones; MPC over its right end, its gate clear of MRP's
M XMRP   nfet_g5v0d10v5 mn 2.6  4 0.5 5
M XMPC   pfet_g5v0d10v5 mp [expr {[lindex $PIN(XMRP.g4) 1 0] + 0.45}] 0.42 2
# MCC under the mirror's diode MPB
M XMCC   nfet_g5v0d10v5 mn +0.9 0.42 0.5
M XMPB   pfet_g5v0d10v5 mp ^XMCC 0.42 2
# MPU (PB's park, gate PHB) right of MPB, drain to drain: PB, which the
# mirror's ~1 uA must pull down 1.6 V from VDDH on a PD release, stays a few
# um long (every fF there delays VCAS's rise)
M XMPU   pfet_g5v0d10v5 mp +0.3 0.42 0.5
# the PD shifter: input MLN1 (PDD) and keeper MLK1 on PHB, MLP1 over MLK1
# (all gates but MLN1's on PH); input MLN2 (PDB) and keeper MLK2 on PH,
# MLP2 over MLK2 (gates on PHB); MVC (gate on PHB) at the right end
M XMLN1  nfet_g5v0d10v5 mn +0.3 2 0.5
M XMLK1  nfet_g5v0d10v5 mn +0.2 1 0.5
M XMLP1  pfet_g5v0d10v5 mp ^XMLK1 0.42 0.5
M XMLN2  nfet_g5v0d10v5 mn +0.3 2 0.5
M XMLK2  nfet_g5v0d10v5 mn +0.2 1 0.5
M XMLP2  pfet_g5v0d10v5 mp ^XMLK2 0.42 0.5
M XMVC   pfet_g5v0d10v5 mp +0.3 0.42 0.5

# ---- resistors ---------------------------------------------------------------------
# RES NAME K X YTOP L: a kit high-po resistor (guard ring off: the substrate
# is VSS through the taps), K its width class (0p35, 0p69), its top end at
# YTOP; pins NAME.t and NAME.b are its terminals' metal 1
proc RES {name k x ytop l} {
    set w [expr {$k eq "0p35" ? 0.35 : 0.69}]
    set g [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$k w $w l $l guard 0]
    set yc [expr {$ytop - $l / 2.0 - 2.05}]
    box values 0 0 0 0
    getcell $g child 0 0 parent [q $x]i [q $yc]i
    identify $name
    set ::DEVX($name) $x
    set ::PIN($name.t) [list sd $x [expr {$yc + $l/2.0 - 0.055}] [expr {$yc + $l/2.0 + 2.05}]]
    set ::PIN($name.b) [list sd $x [expr {$yc - $l/2.0 - 2.05}] [expr {$yc - $l/2.0 + 0.055}]]
}
# RDEG straight under MST's source; RRP (the schematic's l=45) as two series
# halves of 22.5 um at the left, joined at the bottom: one more end
# (~0.4 kOhm on ~46 kOhm) against one straight 45 um bar
set yrt -0.6
RES XRDEG  0p69 [lindex $PIN(XMST.1) 1] $yrt 16
RES XRRP.a 0p35 -1.6 $yrt 22.5
RES XRRP.b 0p35 -3.2 $yrt 22.5

# ---- taps, rings, wells --------------------------------------------------------------
set xr [expr {max($ROWX(ln), $ROWX(lp), $ROWX(lb))}]
set m5l [expr {$DEVX(XMRP) - 2.4 - 0.6}]
set m5r [expr {max($ROWX(mn), $ROWX(mp)) + 1.2}]
set xR [expr {max($xr + 0.6, $m5r)}]
TAP  vssl VSS ptap -3.8 $xR 1.55
# the VDD tap runs on under the 5 V stripe's right end, where MVC's source
# drops onto it
TAP  vddl VDD ntap -3.8 [expr {$xR - 0.9}] 13.75
R nwell -4.2 10.6 [expr {$xR - 0.5}] 14.15
RING mvn VSS  mvptap  $m5l $ym $m5r [expr {$ym+5.48}] b
RING mvp VDDH mvnwell $m5l [expr {$ym+6.95}] $m5r [expr {$ym+10.4}] t
# the bottom VSS tap under the resistor field: the MIMs' bottom plates and
# the substrate under the resistors
set yb [expr {[lindex $PIN(XRRP.b.b) 2] - 0.9}]
TAP  vssb VSS ptap -3.8 $xR $yb

# ---- wires: tracks ---------------------------------------------------------------------
set lbg 0.425; set lbs 0.91
set nss 8.1; set ns1 7.65; set ns2 7.2; set ns3 6.75; set ns4 6.3; set ns5 5.85
set g1 9.05; set g2 9.5; set g3 9.95; set g4 10.4
set pss 11.75; set ps1 12.2; set ps2 12.65; set ps3 13.1
foreach {v d} {mss 4.5 ms1 4.05 ms2 3.6 ms3 3.15
               mg1 5.5 mg2 5.95 mg3 6.4 mg4 6.85 mps 8.15 mp1 8.6 mp2 9.05} {
    set $v [expr {$ym + $d}]
}
# the resistors' ends, and the VCAS link between the stripes
set rt [expr {$yrt - 0.4}]
set rb [expr {[lindex $PIN(XRDEG.b) 2] + 0.4}]
set yl [expr {$yrt - 1.0}]
set yv [expr {$ym - 0.5}]
set yn [expr {$ym - 1.25}]
# the MIMs' column (centre x) and the x of the m4 straps of CPDB and CVC,
# left of it
set cx 3.0; set xl1 [expr {$cx - 3.88}]; set xl2 -2.2

# ---- wires: supplies -----------------------------------------------------------------
N VSS  [list vssl XMIN.1 XMIDN.1 XMQZ.1 XMNCZ.1 XMSW.0 XMSW.2 XMCM.0 XMQD.0 XMRS.0] \
       [list mvn_b XMLN1.0 XMLK1.1 XMLN2.0 XMLK2.1] [list vssb] -x [expr {$xR - 0.3}]
N VDD  [list vddl XMIP.1 XMIDP.1 XMQS.0] [list $mp2 XMVC.1] [list $rt XRRP.b.t] \
       -x @XMVC.1/0,1 -x @XRRP.b.t/0,2
N VDDH [list mvp_t XMPC.1 XMPB.0 XMPU.1 XMLP1.1 XMLP2.0]
# MQL's gate on VSS (always on)
N VSS  [list $g4 XMQL.g] [list vssl] -x @XMQL.g+1.0

# ---- wires: 1.8 V ----------------------------------------------------------------------------
N PD    [list $g1 XMIN.g XMIP.g XMQZ.g XMQS.g]
N PDB   [list $nss XMIN.0] [list $pss XMIP.0] [list $g2 XMIDN.g XMIDP.g XMSW.g] \
        [list $mg1 XMCC.g XMLN2.g] -x @XMIN.0
N PDD   [list $nss XMIDN.0] [list $pss XMIDP.0] [list $g3 XMNCZ.g] [list $mg2 XMLN1.g] -x @XMIDN.0
N NQS   [list $ps1 XMQS.1 XMQL.0]
N VBQ   [list $nss XMQZ.0] [list $pss XMQL.1] [list $lbg XMCM.g XMQD.g XMRS.g] \
        [list $lbs XMQD.1] -x @XMQZ.0
N NC    [list $nss XMNCZ.0] [list $lbs XMCM.1] [list $yn] [list $mss XMCC.0] \
        -x @XMNCZ.0/0,1,2 -x @XMCC.0/2,3
N NRP   [list $lbs XMRS.1] [list $ms2 XMRP.0 XMRP.2 XMRP.4] [list $rt XRRP.a.t] -x @XMRS.1
N NSW   [list $nss XMSW.1] [list $rb XRDEG.b] -x @XMSW.1
N NS    [list $ns3 XMST.1] [list $rt XRDEG.t] -x @XMST.1
N ISTV  [list $ns2 XMST.0]
N VREF  [list $g1 XMST.g]

# ---- wires: 5 V ------------------------------------------------------------------------------
N VCAS  [list $mg3 XMRP.g] [list $mss XMRP.1 XMRP.3 XMRP.5] [list $mps XMPC.0] [list $mp2 XMVC.0] [list $yv] \
        -x @XMRP.3 -x $xl2/4
N PB    [list $mss XMCC.1] [list $mg4 XMPC.g XMPB.g] [list $mp1 XMPB.1 XMPU.0] -x @XMCC.1
N PHB   [list $mss XMLN1.1 XMLK1.0] [list $mg4 XMLK2.g XMLP2.g XMPU.g XMVC.g] [list $mps XMLP1.0] \
        -x @XMLN1.1
N PH    [list $mss XMLN2.1 XMLK2.0] [list $mg3 XMLK1.g XMLP1.g] [list $mps XMLP2.1] -x @XMLN2.1

# ---- resistor link, MIM capacitors --------------------------------------------------------
# RRP's halves joined at their bottom ends (metal 1)
set ::NET rrpm
set y1 [lindex $PIN(XRRP.b.b) 2]; set y2 [lindex $PIN(XRRP.b.b) 3]
R m1 [expr {$DEVX(XRRP.b) - 0.125}] $y1 [expr {$DEVX(XRRP.a) + 0.125}] $y2
set ::NET ""

# the MIMs stacked under the 1.8 V stripe, 1.4 um or more from any m3 of
# another net: CPDD (4.5 um) at the top, CPDB (4.5 um), CVC (5 um) at the
# bottom; bottom plates (m3) joined along their left edges and down to the
# bottom VSS tap; top plates by m4 straps to a via3 on their nets' m3:
# CPDD's straight up to the foot of PDD's column at the NMOS row, CPDB's and
# CVC's out at the left, up, CPDB's then right to the foot of PDB's column,
# CVC's on to VCAS's link trunk yv. PDD and PDB cross the VBQ row in m4,
# far above its trunks, so that PD's edges couple little onto VBQ and NC
set cy1 [expr {$yl - 0.19 - 1.45 - 2.45}]
set cy2 [expr {$cy1 - 2.45 - 1.2 - 2.45}]
set cy3 [expr {$cy2 - 2.45 - 1.2 - 2.7}]
MIM XCPDD $cx $cy1 4.5 4.5
MIM XCPDB $cx $cy2 4.5 4.5
MIM XCVC  $cx $cy3 5 5
set ::NET VSS
R m3 [expr {$cx-3.43}] [expr {$yb-0.19}] [expr {$cx-2.93}] [expr {$cy1+2.45}]
set ::NET ""
V1 [expr {$cx-3.18}] $yb
V2 [expr {$cx-3.18}] $yb
set xa [lindex $PIN(XMIN.0) 1]; set xd [lindex $PIN(XMIDN.0) 1]
set yh [expr {$yl - 0.8}]
R m4 [expr {$xd-0.15}] [expr {$cy1+1.0}] [expr {$xd+0.15}] [expr {$nss+0.165}]
V3 $xd $nss
R m4 [expr {$xl1-0.15}] [expr {$cy2-0.15}] [expr {$cx-1.5}] [expr {$cy2+0.15}]
R m4 [expr {$xl1-0.15}] [expr {$cy2-0.15}] [expr {$xl1+0.15}] [expr {$yh+0.15}]
R m4 [expr {$xl1-0.15}] [expr {$yh-0.15}] [expr {$xa+0.15}] [expr {$yh+0.15}]
R m4 [expr {$xa-0.15}] [expr {$yh-0.15}] [expr {$xa+0.15}] [expr {$nss+0.165}]
V3 $xa $nss
R m4 [expr {$xl2-0.15}] [expr {$cy3-0.15}] [expr {$cx-1.5}] [expr {$cy3+0.15}]
R m4 [expr {$xl2-0.15}] [expr {$cy3-0.15}] [expr {$xl2+0.15}] [expr {$yv+0.165}]
V3 $xl2 $yv
R m3 [expr {$xl2-0.165}] [expr {$yv-0.19}] [expr {$xl2+0.165}] [expr {$yv+0.6}]

# ---- ports ---------------------------------------------------------------------------------
L VSS   m1 [expr {$xr / 2}] $RAIL(vssl)
L VDD   m1 [expr {$xr / 2}] $RAIL(vddl)
L VDDH  m1 [expr {($m5l + $m5r) / 2}] $RAIL(mvp_t)
L VBQ   m2 [lindex $PIN(XMQD.g) 1 0] $lbg
L PD    m2 [lindex $PIN(XMIN.g) 1 0] $g1
L VREF  m2 [lindex $PIN(XMST.g) 1 0] $g1
L ISTV  m2 [lindex $PIN(XMST.0) 1] $ns2
L VCAS  m2 [lindex $PIN(XMRP.2) 1] $mss
foreach d [lsort [array names DEVX]] { puts [format "place %-12s %7.3f" $d $DEVX($d)] }

# ---- out -------------------------------------------------------------------------
FINISH
