# autsac_chain: the three auto-zeroed gain stages with their capacitors, for Magic.
#
# Every device is the kit's own generator (the sky130 PCells of Magic's technology), and every wire
# is a path placed here. Run from the build folder, with the kit's magic set-up:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc autsac_chain.tcl
# It writes autsac_chain.mag, its device cells and autsac_chain.gds in the current folder.
#
# Floor plan, bottom to top:
#   input capacitors   Cal, Cpix, Cramp and Ct, each beside its twin in the same orientation
#   stage 1, 2, 3      stacked, each of them:
#     vss rail           metal1 over the NMOS guard rings
#     NMOS row           input pair A B B A between dummies at the axis, switches, tails outside
#     channel            one metal3 track a net, the bias lines outside the rails; metal2 drops
#                        from the transistors and metal4 lines from the capacitors, each with its
#                        via on its own track only
#     PMOS row           loads, sources, switches and clamps
#     vdd rail           metal1 over the PMOS guard rings
#   Each coupling capacitor pair lies over the NMOS row of the stage that it feeds, so that its top
#   plate reaches that stage's inputs and its bottom plate the stage before in a few um.
# Each stage is mirrored about its axis, P side to the left. The two tracks of a differential pair
# have the same span with a free pitch between them and beside them, so every AZ, AZB and TSTEP path
# crosses a stage's P and N inputs alike, and the pair couples little to itself or its neighbours.
# Units are um.

drc off
cellname rename (UNNAMED) autsac_chain
load autsac_chain

# Magic may refine its internal grid while the generators run, so coordinates are always given in um
# and read back through the number of internal units in one um at that moment.
proc upm {} {
    box values 0um 0um 10um 10um
    return [expr {[lindex [box values] 2] / 10.0}]
}
proc U {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [U $x1] [U $y1] [U $x2] [U $y2]
    paint $layer
}

# ---------------------------------------------------------------- the generator's geometry
# For one finger of width w and length l with both gate contacts, centred on its origin:
#   source and drain stripes (metal1) at x = -+(l/2 + 0.145), spanning y = -+w/2
#   gate pads at y = -+(w/2 + 0.275) on NMOS, -+(w/2 + 0.32) on PMOS
#   guard-ring bands on the edges of FIXED_BBOX
# Read from the cells that the generator wrote; the checks of the finished layout confirm them.
set GPAD(n) 0.275
set GPAD(p) 0.32

# A device: gencell at the origin. Returns FIXED_BBOX in um, relative to the origin, and the lower
# left corner of the cell's drawn extent.
proc generate {name model args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$model $name {*}$args
    set u [upm]
    select cell $name
    set fb [cellname property [instance list celldef] FIXED_BBOX]
    set sb [box values]
    set f {}
    foreach v $fb { lappend f [expr {$v / $u}] }
    return [list $f [expr {[lindex $sb 0] / $u}] [expr {[lindex $sb 1] / $u}]]
}
# Moves the selected cell, made by generate, so that its origin lies at (cx, cy).
proc move_origin {f sx sy cx cy} {
    # the lower left corner of FIXED_BBOX went to the origin of the layout
    move to [U [expr {$cx + $sx + [lindex $f 0]}]] [U [expr {$cy + $sy + [lindex $f 1]}]]
    select clear
}
# Half width and half height of a generated cell, which is then deleted.
proc fixed_size {model args} {
    lassign [generate sizeprobe $model {*}$args] f
    select cell sizeprobe
    delete
    select clear
    return [list [expr {([lindex $f 2] - [lindex $f 0]) / 2.0}] [expr {([lindex $f 3] - [lindex $f 1]) / 2.0}]]
}

# ---------------------------------------------------------------- wiring records
# Each record is {x y_from net channel owner}; the channels are drawn and checked once all is placed.
set M2 {}     ;# metal2 drops from transistors and rails
set M4 {}     ;# metal4 lines from capacitors
set W2 0.32   ;# metal2 drop width (covers via1 and via2)
set W4 0.40   ;# metal4 line width
set TW 0.50   ;# metal3 track width
set TP 0.80   ;# track pitch

proc via1 {x y} {
    R metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    R metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Guard-ring bands in metal1 on the channel side, where the rails run: the top of an NMOS row and the
# bottom of a PMOS row. A clamp's ring is its own net, so its band is on the far side.
set NARGS [list nf 1 guard 1 topc 1 botc 1 viagt 100 viagb 0]
set PARGS [list nf 1 guard 1 topc 1 botc 1 viagb 100 viagt 0]
set CARGS [list nf 1 guard 1 topc 1 botc 1 viagt 100 viagb 0]

# One transistor with its connections to channel ch. side n: a row below the channel whose rings hang
# from the vss rail at ybase, wires go up; side p: a row above whose rings stand on the vdd rail at
# ybase, wires go down. Every via sits at the channel end of its stripe or pad, so the drops are short.
# left and right are the nets of the two stripes; ring is the guard ring's net when it is not the
# rail's. diode = -1 or 1 ties the gate to the left or right stripe in metal1 (the clamp). The drop of
# a stripe whose net is far leaves 1.05 um from the device's centre, away from its gate's drop (the
# input pair's drains, whose coupling to the gates the stage's gain multiplies).
proc mos {name model side w l cx ybase ch left gate right {ring ""} {diode 0} {far ""}} {
    global GPAD M2 NARGS PARGS CARGS
    set kind [expr {$side eq "n" ? "n" : "p"}]
    set args [list w $w l $l {*}[expr {$side eq "n" ? $NARGS : ($ring ne "" ? $CARGS : $PARGS)}]]
    lassign [fixed_size $model {*}$args] hw hh
    set dir [expr {$side eq "n" ? 1 : -1}]
    # a clamp keeps 0.6 um off the vdd rail, which its ring must not touch
    set off [expr {$ring ne "" ? 0.6 : 0.0}]
    set cy [expr {$ybase - $dir * ($hh + $off)}]
    lassign [generate $name $model {*}$args] f sx sy
    move_origin $f $sx $sy $cx $cy
    set ::BOX($name) [list [expr {$cx - $hw}] [expr {$cy - $hh}] [expr {$cx + $hw}] [expr {$cy + $hh}]]
    set xs [expr {$l / 2.0 + 0.145}]
    set g $GPAD($kind)
    # stripes: via1 at the channel end, on a metal1 jog outwards when the stripe is close to the gate,
    # so that the drops of a short device keep the metal2 spacing
    foreach sgn {-1 1} net [list $left $right] {
        set x [expr {$cx + $sgn * $xs}]
        set xd [expr {$cx + $sgn * max($xs, $net eq $far ? 1.05 : 0.6)}]
        set yv [expr {$cy + $dir * ($w / 2.0 - 0.16)}]
        if {$xd != $x} { R metal1 $x [expr {$yv - 0.16}] $xd [expr {$yv + 0.16}] }
        via1 $xd $yv
        lappend M2 [list $xd $yv $net $ch $name]
    }
    # the unused gate pad, widened to the metal1 minimum area away from its stripes: the far one, or
    # the near one of a diode, whose gate is tied on the far side
    set hl [expr {max($l / 2.0 - 0.02, 0.145)}]
    set e [expr {$diode ? 1 : -1}]
    set yu [expr {$cy + $e * $dir * ($w / 2.0 + $g)}]
    R metal1 [expr {$cx - $hl}] [expr {$yu - $e * $dir * 0.13}] [expr {$cx + $hl}] [expr {$yu + $e * $dir * 0.17}]
    if {$diode} {
        # gate pad on the far side, tied to that stripe in metal1
        set yg [expr {$cy - $dir * ($w / 2.0 + $g)}]
        set xl [expr {$cx + $diode * $xs}]
        R metal1 $xl [expr {$yg - 0.115}] $cx [expr {$yg + 0.115}]
        R metal1 [expr {$xl - 0.115}] [expr {$cy - $dir * ($w / 2.0 - 0.2)}] [expr {$xl + 0.115}] [expr {$yg - $dir * 0.115}]
    } else {
        # via1 0.05 um past the pad centre, clear of the stripe ends
        set yg [expr {$cy + $dir * ($w / 2.0 + $g + 0.05)}]
        via1 $cx $yg
        lappend M2 [list $cx $yg $gate $ch $name]
    }
    # a ring of its own net: via1 on its band, on the far side
    if {$ring ne ""} {
        set yr [expr {$cy - $dir * $hh}]
        via1 $cx $yr
        lappend M2 [list $cx $yr $ring $ch $name]
    }
    return [list $hw $hh]
}

# ---------------------------------------------------------------- one gain stage
# Sizes are those of autsac_stage, split into units where a device is wide. Nets of stage k: inputs
# g{k}p g{k}n, outputs o{k}p o{k}n (outp outn after stage 3), tail t{k}, switch gates az{k} (inside)
# and azb{k} (port).
set GAPN 0.6        ;# between NMOS rings
set GAPP 0.6        ;# between PMOS rings that share the vdd well
set GAPW 2.0        ;# around a clamp, whose well is its own (well spacing 1.27 um)

proc swap {net} {
    if {[string index $net end] eq "p"} { return "[string range $net 0 end-1]n" }
    if {[string index $net end] eq "n"} { return "[string range $net 0 end-1]p" }
    return $net
}

proc stage_nets {k} {
    if {$k == 3} { set op outp; set on outn } else { set op o${k}p; set on o${k}n }
    return [list g${k}p g${k}n $op $on t$k az$k azb$k]
}

# Row entries from the axis outwards on the right-hand (N) side: name model w l outer gate inner
# ring diode gap. The left-hand twin has the nets swapped p <-> n and its name ends in P.
proc stage_rows {k} {
    lassign [stage_nets $k] ip in op on t az azb
    set nrow [list \
        [list SWNN sky130_fd_pr__nfet_03v3_nvt 0.7 0.9 $op $az $in "" 0 $::GAPN] \
        [list TAILN1 sky130_fd_pr__nfet_01v8 10 2 vss nbias $t "" 0 $::GAPN] \
        [list TAILN2 sky130_fd_pr__nfet_01v8 10 2 vss nbias $t "" 0 $::GAPN]]
    set prow [list \
        [list DION sky130_fd_pr__pfet_01v8_lvt 0.9 1.5 vdd $on $on "" 0 $::GAPP] \
        [list SRCN sky130_fd_pr__pfet_01v8 3.2 4 vdd pbias $on "" 0 1.7] \
        [list SWPN sky130_fd_pr__pfet_01v8 0.42 0.35 $op $azb $in "" 0 $::GAPP] \
        [list CLN sky130_fd_pr__pfet_01v8_lvt 0.42 1.2 $op $op $on $on 1 $::GAPW]]
    return [list $nrow $prow]
}

# Places stage k with its axis at x0, its vss rail at yn and its vdd rail at yp, wired to channel k.
# Returns the stage's x extent.
proc stage {k x0 yn yp} {
    global GAPN GAPP GAPW BOX NARGS PARGS CARGS
    lassign [stage_rows $k] nrow prow
    lassign [stage_nets $k] ip in op on t az azb
    # input pair: units of w = 2 um; A is the P input (drain on), B the N input (drain op)
    lassign [fixed_size sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 {*}$NARGS] hwu
    set pu [expr {2 * $hwu + $GAPN}]
    foreach {name pos gate drain} [list MINN_B1 -0.5 $in $op MINN_B2 0.5 $in $op \
                                        MINP_A1 -1.5 $ip $on MINP_A2 1.5 $ip $on] {
        set cx [expr {$x0 + $pos * $pu}]
        if {$pos < 0} { set l $drain; set r $t } else { set l $t; set r $drain }
        mos S${k}_$name sky130_fd_pr__nfet_01v8_lvt n 2 0.35 $cx $yn $k $l $gate $r "" 0 $drain
    }
    foreach {name pos} {DUMMYL -2.5 DUMMYR 2.5} {
        mos S${k}_$name sky130_fd_pr__nfet_01v8_lvt n 2 0.35 [expr {$x0 + $pos * $pu}] $yn $k vss vss vss
    }
    set edge [expr {2.5 * $pu + $hwu}]
    foreach e $nrow {
        lassign $e name model w l outer gate inner ring diode gap
        lassign [fixed_size $model w $w l $l {*}$NARGS] hw
        set d [expr {$edge + $gap + $hw}]
        mos S${k}_$name $model n $w $l [expr {$x0 + $d}] $yn $k $inner $gate $outer
        set nm [string map {N1 P1 N2 P2 SWNN SWNP} $name]
        mos S${k}_$nm $model n $w $l [expr {$x0 - $d}] $yn $k [swap $outer] [swap $gate] [swap $inner]
        set edge [expr {$d + $hw}]
    }
    set nedge $edge
    # PMOS row
    set edge 0.0
    set first 1
    foreach e $prow {
        lassign $e name model w l outer gate inner ring diode gap
        set a [list w $w l $l {*}[expr {$ring eq "" ? $PARGS : $CARGS}]]
        lassign [fixed_size $model {*}$a] hw
        set d [expr {$first ? $gap / 2.0 + $hw : $edge + $gap + $hw}]
        set first 0
        set sring [expr {$ring eq "" ? "" : [swap $ring]}]
        mos S${k}_$name $model p $w $l [expr {$x0 + $d}] $yp $k $inner $gate $outer $ring $diode
        set nm [string map {DION DIOP SRCN SRCP CLN CLP SWPN SWPP} $name]
        mos S${k}_$nm $model p $w $l [expr {$x0 - $d}] $yp $k [swap $outer] [swap $gate] [swap $inner] $sring [expr {-$diode}]
        set edge [expr {$d + $hw}]
    }
    # the switch-gate inverter at the left end, its two devices one above the other
    lassign [fixed_size sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 {*}$NARGS] hwn
    lassign [fixed_size sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 {*}$PARGS] hwi
    set hwi [expr {max($hwi, $hwn)}]
    set xi [expr {$x0 - max($edge + $GAPW, $nedge + $GAPN) - $hwi}]
    mos S${k}_INVN sky130_fd_pr__nfet_01v8 n 0.42 0.15 $xi $yn $k vss $azb $az
    mos S${k}_INVP sky130_fd_pr__pfet_01v8 p 0.42 0.15 $xi $yp $k vdd $azb $az
    set left [expr {$xi - $hwi}]
    set right [expr {$x0 + max($edge, $nedge)}]
    # one vdd well under the loads, sources and switches, and one under the inverter
    foreach grp [list [list DIOP DION SRCP SRCN SWPP SWPN] [list INVP]] {
        set x1 1e9; set x2 -1e9; set y2 -1e9
        foreach n $grp {
            lassign $BOX(S${k}_$n) a b c d
            set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        R nwell [expr {$x1 - 0.265}] [expr {$yp - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }
    # the rails to their tracks, left of the inverter
    set xr [expr {$left - 0.8}]
    via1 $xr $yn
    lappend ::M2 [list $xr $yn vss $k rail]
    via1 $xr $yp
    lappend ::M2 [list $xr $yp vdd $k rail]
    return [list [expr {$xr - 0.6}] $right]
}

# ---------------------------------------------------------------- capacitors
# sky130_fd_pr__cap_mim_m3_1 of side s, centred on its origin as the generator draws it: the top
# plate's metal4 centred at x = -0.73 with its edges at -+(s/2 - 0.2); the bottom plate's metal4
# strip at x = s/2 + 0.67, its ends at -+(s/2 + 0.14); FIXED_BBOX from x = -(s/2 + 0.73).
# The cell is placed with FIXED_BBOX's left edge at x and its origin at height yc. up = 1 takes both
# plates up to channel ch; up = 0 takes the top plate up to ch and the bottom plate down to chb.
proc cap {name s x yc top bottom ch {up 1} {chb 0}} {
    set a [list w $s l $s]
    if {$s < 2.0} { lappend a wmin 1 lmin 1 }
    lassign [generate $name sky130_fd_pr__cap_mim_m3_1 {*}$a] f sx sy
    set cx [expr {$x - [lindex $f 0]}]
    move_origin $f $sx $sy $cx $yc
    lappend ::M4 [list [expr {$cx - 0.73}] [expr {$yc + $s / 2.0 - 0.5}] $top $ch $name]
    if {$up} {
        lappend ::M4 [list [expr {$cx + $s / 2.0 + 0.67}] [expr {$yc + $s / 2.0}] $bottom $ch $name]
    } else {
        lappend ::M4 [list [expr {$cx + $s / 2.0 + 0.67}] [expr {$yc - $s / 2.0}] $bottom $chb $name]
    }
    # right edge of the bottom plate's metal3, 0.1 um past the strip
    return [expr {$cx + $s / 2.0 + 0.67 + 0.26}]
}

# ---------------------------------------------------------------- the channels
# Channel ch is a list of rows from the bottom, each a list of nets (nets in one row must not overlap
# in x), or "-" for a free pitch. Returns the channel's height.
proc channel_rows {ch y0 rows} {
    set y $y0
    foreach row $rows {
        if {$row ne "-"} { foreach n $row { set ::TY($ch,$n) $y } }
        set y [expr {$y + $::TP}]
    }
    return [expr {$y - $y0}]
}

# Vertical drops of one layer from their devices to their tracks, each ending on a via of half-size
# vh onto the track; returns their segments for the collision check.
proc drops {recs layer w via vh} {
    global TY
    set segs {}
    foreach rec $recs {
        lassign $rec x yf n ch who
        set yt $TY($ch,$n)
        set ya [expr {$yf < $yt ? $yt + 0.2 : $yt - 0.2}]
        R $layer [expr {$x - $w / 2}] $yf [expr {$x + $w / 2}] $ya
        R $via [expr {$x - $vh}] [expr {$yt - $vh}] [expr {$x + $vh}] [expr {$yt + $vh}]
        lappend segs [list $x [expr {min($yf, $ya)}] [expr {max($yf, $ya)}] $n $who]
    }
    return $segs
}

proc draw_channels {} {
    global M2 M4 W2 W4 TW TY
    # spans: every drop and line of the net in that channel, and of its twin for a differential pair
    foreach rec [concat $M2 $M4] {
        lassign $rec x yf n ch
        if {![info exists TY($ch,$n)]} { error "net $n has no track in channel $ch" }
        foreach m [list $n [swap $n]] {
            if {![info exists TY($ch,$m)] || ($m ne $n && $TY($ch,$m) == $TY($ch,$n))} { continue }
            if {![info exists X1($ch,$m)]} { set X1($ch,$m) $x; set X2($ch,$m) $x }
            set X1($ch,$m) [expr {min($X1($ch,$m), $x)}]; set X2($ch,$m) [expr {max($X2($ch,$m), $x)}]
        }
    }
    foreach key [array names ::TOLEFT] { set X1($key) $::TOLEFT($key) }
    set SEG2 [drops $M2 metal2 $W2 via2 0.14]
    set SEG4 [drops $M4 metal4 $W4 via3 0.16]
    set SEG3 {}
    foreach key [array names X1] {
        lassign [split $key ,] ch n
        set y $TY($key)
        R metal3 [expr {$X1($key) - 0.4}] [expr {$y - $TW / 2}] [expr {$X2($key) + 0.4}] [expr {$y + $TW / 2}]
        lappend SEG3 [list $y [expr {$X1($key) - 0.4}] [expr {$X2($key) + 0.4}] $n]
    }
    # no two wires of different nets on one layer closer than the layer's spacing
    set bad {}
    foreach {segs width space} [list $SEG2 $W2 0.14 $SEG4 $W4 0.30] {
        set cnt [llength $segs]
        for {set i 0} {$i < $cnt} {incr i} {
            lassign [lindex $segs $i] xa a1 a2 na wa
            for {set j [expr {$i + 1}]} {$j < $cnt} {incr j} {
                lassign [lindex $segs $j] xb b1 b2 nb wb
                if {$na eq $nb} { continue }
                if {abs($xa - $xb) < $width + $space && $a1 < $b2 + $space && $b1 < $a2 + $space} {
                    lappend bad "$na at x=$xa ($wa) and $nb at x=$xb ($wb)"
                }
            }
        }
    }
    if {$bad ne {}} { error "wires collide: [join $bad {; }]" }
    set cnt [llength $SEG3]
    for {set i 0} {$i < $cnt} {incr i} {
        lassign [lindex $SEG3 $i] ya a1 a2 na
        for {set j [expr {$i + 1}]} {$j < $cnt} {incr j} {
            lassign [lindex $SEG3 $j] yb b1 b2 nb
            if {$ya == $yb && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} { error "tracks $na and $nb overlap" }
        }
    }
    array set ::TX1 [array get X1]
    array set ::TX2 [array get X2]
}

# ---------------------------------------------------------------- the chain
set XL 0.0
# spines of the nets that every channel carries, metal2 at the left edge
set SPINES {vss 0.5 vdd 1.3 nbias 2.1 pbias 2.9}
set XS [expr {$XL + 3.6}]

# Each stage is drawn once at x = 0 in a scratch cell to learn its extent.
load autsac_scratch
set HN 0.0; set HP 0.0
foreach k {1 2 3} {
    lassign [stage $k 0.0 0.0 40.0] sl sr
    set LW($k) [expr {-$sl}]
}
foreach name [array names BOX] {
    lassign $BOX($name) x1 y1 x2 y2
    if {$y2 < 20.0} { set HN [expr {max($HN, -$y1)}] } else { set HP [expr {max($HP, $y2 - 40.0)}] }
}
set M2 {}
array unset BOX
load autsac_chain
cellname delete autsac_scratch
set X0 [expr {$XS + max($LW(1), max($LW(2), $LW(3)))}]

# Channel rows, from the bottom. "-" is a free pitch beside the inputs and outputs. Each bias line
# lies outside its rail, on the side of the devices that it feeds, so that a rail shields it from the
# switch lines and the tails. Beside azb, pbias took 3.5 fF from each line, and every release kicked
# the bias of all three stages while they carried the test step (design failures).
set ROWS(1) {nbias vss t1 - g1p - g1n - vref - o1p - o1n - bpp bpn tstep tstepn az1 azb1 vdd pbias}
set ROWS(2) {nbias vss t2 - g2p - g2n - - o2p - o2n - az2 azb2 vdd pbias}
set ROWS(3) {nbias vss t3 - g3p - g3n - - outp - outn - az3 azb3 vdd pbias}

# input capacitors below stage 1, twins side by side, a dummy at each end, 1.2 um apart
set YB(1) 0.0
set YC [expr {$YB(1) - 1.5}]
set x $XS
foreach {name s top bottom} {
    CDUML 11 vss vss
    CALP 14 g1p vss  CALN 14 g1n vss
    CPIXP 11 g1p bpp  CPIXN 11 g1n bpn
    CRAMPP 11 g1p vref  CRAMPN 11 g1n vref
    CTP 1.3 g1p tstep  CTN 1.3 g1n tstepn
    CDUMR 11 vss vss
} {
    set x [expr {[cap $name $s $x [expr {$YC - $s / 2.0 - 0.2}] $top $bottom 1] + 1.2}]
}
set XR $x

# the stages, stacked: the NMOS row hangs from its vss rail, the channel follows, and the PMOS row
# stands on its vdd rail
foreach k {1 2 3} {
    set YN($k) [expr {$YB($k) + $HN}]
    set y0 [expr {$YN($k) + 0.8}]
    set hc [channel_rows $k $y0 $ROWS($k)]
    set YP($k) [expr {$y0 + $hc}]
    lassign [stage $k $X0 $YN($k) $YP($k)] sl sr
    set XR [expr {max($XR, $sr + 1.0)}]
    # rails as wide as the ring bands that they join, clear of the gate vias beside them
    R metal1 $XS [expr {$YN($k) - 0.115}] [expr {$sr + 0.5}] [expr {$YN($k) + 0.115}]
    R metal1 $XS [expr {$YP($k) - 0.115}] [expr {$sr + 0.5}] [expr {$YP($k) + 0.115}]
    set YB([expr {$k + 1}]) [expr {$YP($k) + $HP + 2.5}]
}

# coupling capacitors over the NMOS row of the stage that they feed, centred on its axis; the top
# plate rises to that stage's inputs, the bottom plate falls to the outputs of the stage before
foreach k {2 3} {
    set j [expr {$k - 1}]
    set op [lindex [stage_nets $j] 2]
    set on [lindex [stage_nets $j] 3]
    set yc [expr {$YB($k) + $HN / 2.0}]
    set x [expr {$X0 - 7.26}]
    set x [expr {[cap CC${j}P 4.8 $x $yc g${k}p $op $k 0 $j] + 1.2}]
    cap CC${j}N 4.8 $x $yc g${k}n $on $k 0 $j
}

# ports and nets of every channel reach the left edge, where the spines join the channels
foreach {n xs} $SPINES {
    foreach k {1 2 3} { set TOLEFT($k,$n) [expr {$XL + $xs}] }
}
foreach n {bpp bpn vref tstep tstepn azb1} { set TOLEFT(1,$n) [expr {$XL + 0.5}] }
set TOLEFT(2,azb2) [expr {$XL + 0.5}]
set TOLEFT(3,azb3) [expr {$XL + 0.5}]

draw_channels

foreach {n xs} $SPINES {
    set x [expr {$XL + $xs}]
    set ya $TY(1,$n); set yb $TY(3,$n)
    R metal2 [expr {$x - 0.16}] [expr {$ya - 0.2}] [expr {$x + 0.16}] [expr {$yb + 0.2}]
    foreach k {1 2 3} {
        set y $TY($k,$n)
        R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# ports, in the order of the schematic, on metal3 at the ends of their tracks
set i 0
foreach {n k} {bpp 1 bpn 1 vref 1 tstep 1 tstepn 1 azb1 1 azb2 2 azb3 3 outp 3 outn 3 nbias 1 pbias 1 vdd 1 vss 1} {
    set y $TY($k,$n)
    if {[info exists TOLEFT($k,$n)]} { set xa [expr {$TX1($k,$n) - 0.4}] } else { set xa [expr {$TX2($k,$n) - 0.1}] }
    box values [U $xa] [U [expr {$y - 0.2}]] [U [expr {$xa + 0.5}]] [U [expr {$y + 0.2}]]
    label $n c metal3
    port make [incr i]
}

select top cell
writeall force
gds write autsac_chain.gds
drc on
drc check
drc catchup
puts "autsac_chain: Magic DRC errors [drc list count total]"
quit -noprompt
