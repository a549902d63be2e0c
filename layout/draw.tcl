# The drawing primitives of YAMAQ's block scripts (layout/fe.tcl and the
# others): sourced by each after it sets TOP (the cell) and OUT (the folder);
# START opens the cell, FINISH checks it and writes $OUT/$TOP.gds. Every
# device is the kit's own (magic::gencell_makecell on the sky130 device
# generators), placed by one line each; guard rings and taps are the kit's
# procedures; wires are straight: m1 stubs from the device contacts, m2
# trunks along x, m3 columns along y, one N line per net. Units are um.
# A script exits 1 on a wire conflict or a Magic DRC error.

proc START {} {
    set ::ERRORS 0
    file mkdir $::OUT
    drc off
    snap internal
    cellname create $::TOP
    load $::TOP -silent
    box values 0 0 0 0
}
proc ERR {msg} { puts "layout error: $msg"; incr ::ERRORS }

# ---- drawing primitives ------------------------------------------------------
proc q {v} { return [expr {round($v * 200.0)}] }            ;# um -> 5 nm grid
proc bx {x1 y1 x2 y2} { box values [q $x1] [q $y1] [q $x2] [q $y2] }
proc R {layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2; paint $layer
    if {$::NET ne "" && $layer in {m1 m2 m3}} { lappend ::SHAPES [list $layer $::NET $x1 $y1 $x2 $y2] }
}
set NET ""
set SHAPES {}
# via1 (m1 pad along y, m2 pad along x) and via2 (m2 along x, m3 along y)
proc V1 {x y} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R m1   [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R m2   [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    R m2   [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    R m3   [expr {$x-0.165}] [expr {$y-0.19}] [expr {$x+0.165}] [expr {$y+0.19}]
}

# ---- devices -------------------------------------------------------------------
# A row: the y of the diffusion edge on the gate side, where the gates leave
# (+1 up: contacts on top, source/drain strips run down; -1 down), the
# diffusion spacing that packs it, its left edge, and the row whose devices
# stand in the same columns.
proc ROW {name y dir {space 0.28} {x0 0} {partner ""}} {
    set ::ROWY($name) $y; set ::ROWD($name) $dir; set ::ROWS($name) $space
    set ::ROWX($name) [expr {$x0 - $space}]
    set ::ROWP($name) [expr {$partner eq "" ? $name : $partner}]
}

# M NAME KIND ROW X W L ?NF? ?PARAMS?: one kit device (guard ring off: rings
# and taps are drawn per row), NF fingers side by side in one diffusion. X is
# the centre, or "+" (next free place in the row and its partner row), "+G"
# (that plus G um), ">" (next free place in the row alone), or "^DEV" (under
# or over DEV, or over one of its gates: "^DEV.gK"). Its contacts are pins NAME.0 .. NAME.NF from
# left to right, its gate contacts pin NAME.g (finger K alone: NAME.gK).
# PARAMS go to the generator: a series stack is NF fingers whose gates are
# wired apart, with min_effl 0.25 (finger pitch 0.54 um, room for a poly
# contact on every finger) and min_allc 0 (all contacts on the gate side).
proc M {name kind row x w l {nf 1} {params {}}} {
    set dir $::ROWD($row)
    set p [string match *pfet* $kind]
    set mv [string match *g5v0d10v5 $kind]
    set gpc [expr {$p ? 0.32 : 0.275}]
    set effl [expr {$mv ? 0 : 0.185}]
    if {[dict exists $params min_effl]} { set effl [dict get $params min_effl] }
    if {$nf == 1} { set effl $l }
    set dx [expr {max($l, $effl) + 0.29}]
    set hw [expr {$nf * $dx / 2.0 + 0.145}]            ;# half the diffusion
    set free [expr {$::ROWX($row) + $::ROWS($row) + $hw}]
    set c [string index $x 0]
    if {$c eq "+"} {
        # a column: leave room for the partner row's device too
        set free [expr {max($free, $::ROWX($::ROWP($row)) + $::ROWS($row) + $hw + 0.05)}]
        set x [expr {$free + ([string length $x] > 1 ? [string range $x 1 end] : 0)}]
    } elseif {$c eq ">"} {
        set x [expr {$free + ([string length $x] > 1 ? [string range $x 1 end] : 0)}]
    } elseif {$c eq "^"} {
        set t [string range $x 1 end]
        set x [expr {[info exists ::DEVX($t)] ? $::DEVX($t) : [lindex $::PIN($t) 1 0]}]
    }
    set x [expr {ceil($x * 100.0 - 1e-6) / 100.0}]
    if {$x < $free - 0.004} { ERR "$name at $x overlaps its row neighbour (free from $free)" }
    set ::ROWX($row) [expr {$x + $hw}]
    set ::DEVX($name) $x
    set yc [expr {$::ROWY($row) - $dir * $w / 2.0}]
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf $nf \
               guard 0 topc [expr {$dir > 0}] botc [expr {$dir < 0}] {*}$params]
    # the generator centres the cell's bounding box, which the one-sided gate
    # contact makes taller on the gate side: the diffusion sits half of
    # (gate-to-contact + 0.035) off the cell's origin, away from the contact
    set sh [expr {$dir * round(($gpc + 0.035) / 2.0 * 200.0) / 200.0}]
    box values 0 0 0 0
    getcell $g child 0 0 parent [q $x]i [q [expr {$yc + $sh}]]i
    identify $name
    set x0 [expr {$x - $nf * $dx / 2.0}]
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set ::PIN($name.$k) [list sd [expr {$x0 + $k*$dx}] [expr {$yc - $w/2.0}] [expr {$yc + $w/2.0}]]
        if {$k < $nf} {
            set gk [list [expr {$x0 + ($k+0.5)*$dx}] [expr {$yc + $dir*($w/2.0 + $gpc)}]]
            lappend gates $gk
            set ::PIN($name.g$k) [list g $gk]
        }
    }
    set ::PIN($name.g) [linsert $gates 0 g]
}

# ---- taps, rails, rings --------------------------------------------------------
# TAP NAME NET KIND X1 X2 Y: a horizontal tap strip (LV ptap or ntap) with li, mcon and
# an m1 rail 0.4 um wide on it; its y is a rail that pins and m3 reach.
proc TAP {name net kind x1 x2 y} {
    set ::NET $net
    set c [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    set d [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    R $d [expr {$x1-0.12}] [expr {$y-0.085}] [expr {$x2+0.12}] [expr {$y+0.085}]
    R li [expr {$x1-0.08}] [expr {$y-0.085}] [expr {$x2+0.08}] [expr {$y+0.085}]
    R $c $x1 [expr {$y-0.085}] $x2 [expr {$y+0.085}]
    R mcon [expr {$x1+0.03}] [expr {$y-0.085}] [expr {$x2-0.03}] [expr {$y+0.085}]
    R m1 [expr {$x1-0.08}] [expr {$y-0.2}] [expr {$x2+0.08}] [expr {$y+0.2}]
    set ::RAIL($name) $y
    set ::NET ""
}

# V1t: a via1 on a trunk, once for each place; two at one height must be
# 0.32 um apart (cut spacing), 0.5 um if their nets differ (m2 pads); two of
# one net closer than 0.5 um get their m1 pads joined, and one closer than
# 0.32 um is left out (its stub meets the other's joined pad)
proc V1t {net x y} {
    set key [format %.3f $y]
    if {[info exists ::VIAS($key)]} {
        foreach v $::VIAS($key) {
            lassign $v vx vn
            if {abs($vx - $x) < 0.001 && $vn eq $net} { return }
            if {$vn eq $net && abs($vx - $x) < 0.32} {
                R m1 [expr {min($vx,$x)-0.13}] [expr {$y-0.18}] [expr {max($vx,$x)+0.13}] [expr {$y+0.18}]
                R m2 [expr {min($vx,$x)-0.18}] [expr {$y-0.13}] [expr {max($vx,$x)+0.18}] [expr {$y+0.13}]
                return
            }
            if {abs($vx - $x) < ($vn eq $net ? 0.32 : 0.5)} {
                ERR "net $net: via1 at $x $y is [expr {abs($vx-$x)}] um from one of $vn"
            } elseif {$vn eq $net && abs($vx - $x) < 0.5} {
                R m1 [expr {min($vx,$x)}] [expr {$y-0.18}] [expr {max($vx,$x)}] [expr {$y+0.18}]
            }
        }
    }
    lappend ::VIAS($key) [list $x $net]
    V1 $x $y
}

# RING NAME NET KIND X1 Y1 X2 Y2 EDGES: a thick-oxide guard ring on the centre
# lines X1..X2, Y1..Y2, drawn by the kit (mvptap: p+ ring in the substrate;
# mvnwell: n+ ring and the n-well inside it); each edge of EDGES (b, t) also
# gets mcon and an m1 rail 0.4 um wide, which pins and m3 reach as NAME_b/_t.
proc RING {name net kind x1 y1 x2 y2 edges} {
    bx $x1 $y1 $x2 $y2
    if {$kind eq "mvptap"} { sky130::mvsubconn_guard_draw } else { sky130::mvnwell_draw }
    foreach e $edges {
        set y [expr {$e eq "b" ? $y1 : $y2}]
        R mcon [expr {$x1+0.4}] [expr {$y-0.085}] [expr {$x2-0.4}] [expr {$y+0.085}]
        set ::NET $net
        R m1 [expr {$x1-0.085}] [expr {$y-0.2}] [expr {$x2+0.085}] [expr {$y+0.2}]
        set ::NET ""
        set ::RAIL(${name}_$e) $y
    }
}

# ---- wires ---------------------------------------------------------------------
# N NET {Y PIN ...} ... ?-x X ...? ?-w K?: one m2 trunk at each Y (a number, or
# a rail) joining the pins listed with it by m1 stubs and via1, and an m3
# column at each X (a number, or @PIN+-OFFSET) through the trunks; X/I,J joins
# only the trunks I and J (counted from 0 in the order given), and each trunk
# runs only as far as its pins and the columns that join it. -w K draws the
# net's trunks K times as tall (growing up from the track's lower edge) and
# its columns K times as wide (growing left from the column's right edge).
proc N {net args} {
    set ::NET $net
    set trunks {}
    set xs {}
    set ys {}
    set k 1.0
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        if {$a eq "-w"} { set k [lindex $args [incr i]]; continue }
        if {$a ne "-x"} { lappend trunks $a; continue }
        set a [lindex $args [incr i]]
        set sel {}
        if {[regexp {^(.*)/([0-9,]+)$} $a - a s]} { set sel [split $s ,] }
        if {[regexp {^@([^+-]+)([+-][0-9.]+)?$} $a - pin off]} {
            set a [expr {[lindex $::PIN($pin) 1 0] + ($off eq "" ? 0 : $off)}]
        }
        lappend xs [list $a $sel]
    }
    set ti 0
    foreach t $trunks {
        set ky [lindex $t 0]
        set rail [info exists ::RAIL($ky)]
        set y [expr {$rail ? $::RAIL($ky) : $ky}]
        set px {}
        foreach pin [lrange $t 1 end] {
            if {![info exists ::PIN($pin)]} { ERR "net $net: no pin $pin"; continue }
            set P $::PIN($pin)
            if {[lindex $P 0] eq "sd"} {
                lassign $P - x y1 y2
                lappend ::SHAPES [list m1 $net [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2]
                if {$y < $y1 + 0.18 || $y > $y2 - 0.18} {
                    R m1 [expr {$x-0.115}] [expr {min($y,$y1)}] [expr {$x+0.115}] [expr {max($y,$y2)}]
                }
                if {!$rail} { V1t $net $x $y }
                lappend px $x
            } else {
                foreach xy [lrange $P 1 end] {
                    lassign $xy x yg
                    R m1 [expr {$x-0.115}] [expr {min($y,$yg)}] [expr {$x+0.115}] [expr {max($y,$yg)}]
                    if {!$rail} { V1t $net $x $y }
                    lappend px $x
                }
            }
        }
        set all $px
        foreach c $xs {
            lassign $c cx sel
            if {$sel eq "" || $ti in $sel} { lappend all $cx }
        }
        if {!$rail && [llength $all] > 1} {
            R m2 [expr {[tcl::mathfunc::min {*}$all]-0.18}] [expr {$y-0.13}] \
                 [expr {[tcl::mathfunc::max {*}$all]+0.18}] [expr {$y-0.13+0.26*$k}]
        }
        lappend ys [list $y $rail $ti]
        incr ti
    }
    foreach c $xs {
        lassign $c x sel
        set cys {}
        foreach t $ys { if {$sel eq "" || [lindex $t 2] in $sel} { lappend cys $t } }
        if {[llength $cys] == 0} { ERR "net $net: column at $x joins no trunk"; continue }
        set lo [tcl::mathfunc::min {*}[lmap t $cys {lindex $t 0}]]
        set hi [tcl::mathfunc::max {*}[lmap t $cys {lindex $t 0}]]
        R m3 [expr {$x+0.165-0.33*$k}] [expr {$lo-0.19}] [expr {$x+0.165}] [expr {$hi+0.19}]
        foreach t $cys {
            lassign $t y rail
            if {$rail} { V1 $x $y }
            V2 $x $y
        }
    }
    set ::NET ""
}

# CHECK: metal of different nets closer than its spacing, among the wires,
# rails and the source/drain strips that the nets use (the generators' own
# metal is left to DRC and LVS)
proc CHECK {} {
    set n 0
    foreach {layer sp} {m1 0.14 m2 0.14 m3 0.3} {
        set L [lsort -real -index 2 [lsearch -all -inline -index 0 $::SHAPES $layer]]
        set len [llength $L]
        for {set i 0} {$i < $len} {incr i} {
            lassign [lindex $L $i] - na ax1 ay1 ax2 ay2
            for {set j [expr {$i+1}]} {$j < $len} {incr j} {
                lassign [lindex $L $j] - nb bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $sp - 1e-6} break
                if {$na eq $nb} continue
                if {$by1 < $ay2 + $sp - 1e-6 && $ay1 < $by2 + $sp - 1e-6} {
                    if {[incr n] <= 60} {
                        ERR "$layer $na [format {(%.3f %.3f %.3f %.3f)} $ax1 $ay1 $ax2 $ay2] and $nb [format {(%.3f %.3f %.3f %.3f)} $bx1 $by1 $bx2 $by2]"
                    }
                }
            }
        }
    }
    puts "wire check: $n conflicts"
}

# L NET LAYER X Y: the port label of NET on metal at X Y
proc L {net layer x y} {
    bx [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $net c $layer
    port make
}


# MIM NAME X Y W L: a kit MIM capacitor (m3 bottom plate, m4 top plate), its
# cell centred at X Y
proc MIM {name x y w l} {
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box values 0 0 0 0
    getcell $g child 0 0 parent [q $x]i [q $y]i
    identify $name
}
# via3 (m3 along y, m4 pad)
proc V3 {x y} {
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R m3   [expr {$x-0.165}] [expr {$y-0.19}] [expr {$x+0.165}] [expr {$y+0.19}]
    R m4   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}

# FINISH: the wire check, the size on the log, Magic's DRC, then the GDS,
# written flat: Magic then makes the thick-oxide marker (HVI) once for the
# whole block instead of cell by cell (which it reports as parent and child
# disagreeing on CIF). Exits 1 after any layout error.
proc FINISH {} {
    set TOP $::TOP
    CHECK
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %.2f x %.2f um" $TOP [expr {($x2-$x1)*0.005}] [expr {($y2-$y1)*0.005}]]
    drc on
    drc check
    drc catchup
    foreach {rule boxes} [drc listall why] {
        ERR "magic drc: [llength $boxes] x $rule, at [lmap b [lrange $boxes 0 5] {lmap v $b {expr {$v*0.005}}}] um"
    }
    flatten ${TOP}_flat
    load ${TOP}_flat
    cellname delete $TOP
    cellname rename ${TOP}_flat $TOP
    gds write $::OUT/$TOP.gds
    if {$::ERRORS > 0} { puts "$TOP: $::ERRORS layout errors"; exit 1 }
    quit -noprompt
}
