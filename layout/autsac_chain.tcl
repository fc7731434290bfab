# autsac_chain: the three auto-zeroed gain stages with their capacitors, for Magic.
#
# Every device is the kit's own generator (the sky130 PCells of Magic's technology), and every wire
# is a path placed here. Run from the build folder, with the kit's magic set-up:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc autsac_chain.tcl
# It writes autsac_chain.mag, its device cells and autsac_chain.gds in the current folder.
#
# Floor plan, bottom to top:
#   channel 0          the bottom plates of the input capacitors, out to the ports on the left
#   input capacitors   Cal, Cpix, Cramp and Ct, each beside its twin in the same orientation
#   stage 1, 2, 3      stacked, each of them:
#     coupling caps      the pair that feeds the stage, under its input channel (stages 2 and 3)
#     input channel      the stage's two inputs, reached from the far ends of the pair's gates and
#                        the switches, in the notch between the tails
#     NMOS row           input pair A B B A between dummies at the axis, native switches, tails
#                        outside; vss rail in metal1 over the guard rings
#     channel            vss, nbias, the tail, the inner switch gate and the two outputs, which lie
#                        next to the PMOS row
#     PMOS row           clamps at the axis, switches, loads and sources, in one well; vdd rail
#     supply channel     azb, pbias and vdd, reached from the far ends of the PMOS devices
# Each stage is mirrored about its axis, the outn devices to the left and the outp devices to the
# right. No output track or drop crosses an input track, and the PMOS switch's input rises to metal4
# to cross the channel, since the stage's gain multiplies the coupling from an input to the output of
# its own stage. The two input tracks share one span, so a line that crosses one crosses its twin.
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
# bottom of a PMOS row.
set NARGS [list nf 1 guard 1 topc 1 botc 1 viagt 100 viagb 0]
set PARGS [list nf 1 guard 1 topc 1 botc 1 viagb 100 viagt 0]

# One transistor with its connections to channel ch. side n: a row below the channel whose rings hang
# from the vss rail at ybase, wires go up; side p: a row above whose rings stand on the vdd rail at
# ybase, wires go down. Every via sits at the channel end of its stripe or pad, so the drops are short.
# left and right are the nets of the two stripes. diode = -1 or 1 ties the gate to the left or right
# stripe in metal1 (the clamps and loads). The drop of a stripe whose net is far leaves 1.05 um from
# the device's centre, away from its gate's drop (the input pair's drains, whose coupling to the gates
# the stage's gain multiplies). A net in down leaves at the far end, into the input channel below an
# NMOS row or the supply channel above a PMOS row, and a stripe whose net is high rises to metal4
# there and crosses to the input channel.
proc mos {name model side w l cx ybase ch left gate right {diode 0} {far ""} {high ""} {down ""}} {
    global GPAD M2 NARGS PARGS
    set kind [expr {$side eq "n" ? "n" : "p"}]
    set args [list w $w l $l {*}[expr {$side eq "n" ? $NARGS : $PARGS}]]
    lassign [fixed_size $model {*}$args] hw hh
    set dir [expr {$side eq "n" ? 1 : -1}]
    set cy [expr {$ybase - $dir * $hh}]
    lassign [generate $name $model {*}$args] f sx sy
    move_origin $f $sx $sy $cx $cy
    set ::BOX($name) [list [expr {$cx - $hw}] [expr {$cy - $hh}] [expr {$cx + $hw}] [expr {$cy + $hh}]]
    set xs [expr {$l / 2.0 + 0.145}]
    set g $GPAD($kind)
    set fch [expr {$side eq "n" ? "${ch}g" : "${ch}u"}]
    # stripes: via1 at the channel end, on a metal1 jog outwards when the stripe is close to the gate,
    # so that the drops of a short device keep the metal2 spacing
    foreach sgn {-1 1} net [list $left $right] {
        set x [expr {$cx + $sgn * $xs}]
        set xd [expr {$cx + $sgn * max($xs, $net eq $far ? 1.05 : 0.6)}]
        set end [expr {$net in $down ? -1 : 1}]
        set yv [expr {$cy + $end * $dir * ($w / 2.0 - 0.16)}]
        if {$xd != $x} { R metal1 $x [expr {$yv - 0.16}] $xd [expr {$yv + 0.16}] }
        via1 $xd $yv
        if {$net in $down} {
            lappend M2 [list $xd $yv $net $fch $name]
        } elseif {$net eq $high} {
            R metal2 [expr {$xd - 0.2}] [expr {$yv - 0.2}] [expr {$xd + 0.2}] [expr {$yv + 0.2}]
            R via2 [expr {$xd - 0.14}] [expr {$yv - 0.14}] [expr {$xd + 0.14}] [expr {$yv + 0.14}]
            R metal3 [expr {$xd - 0.25}] [expr {$yv - 0.25}] [expr {$xd + 0.25}] [expr {$yv + 0.25}]
            R via3 [expr {$xd - 0.16}] [expr {$yv - 0.16}] [expr {$xd + 0.16}] [expr {$yv + 0.16}]
            R metal4 [expr {$xd - 0.2}] [expr {$yv - 0.2}] [expr {$xd + 0.2}] [expr {$yv + 0.2}]
            lappend ::M4 [list $xd $yv $net ${ch}g $name]
        } else {
            lappend M2 [list $xd $yv $net $ch $name]
        }
    }
    # the unused gate pad, widened to the metal1 minimum area away from its stripes: the far one, or
    # the near one of a diode, whose gate is tied on the far side, or of a gate taken down
    set hl [expr {max($l / 2.0 - 0.02, 0.145)}]
    set e [expr {($diode || $gate in $down) ? 1 : -1}]
    set yu [expr {$cy + $e * $dir * ($w / 2.0 + $g)}]
    R metal1 [expr {$cx - $hl}] [expr {$yu - $e * $dir * 0.13}] [expr {$cx + $hl}] [expr {$yu + $e * $dir * 0.17}]
    if {$diode} {
        # gate pad on the far side, tied to that stripe in metal1
        set yg [expr {$cy - $dir * ($w / 2.0 + $g)}]
        set xl [expr {$cx + $diode * $xs}]
        R metal1 $xl [expr {$yg - 0.115}] $cx [expr {$yg + 0.115}]
        R metal1 [expr {$xl - 0.115}] [expr {$cy - $dir * ($w / 2.0 - 0.2)}] [expr {$xl + 0.115}] [expr {$yg - $dir * 0.115}]
    } elseif {$gate in $down} {
        set yg [expr {$cy - $dir * ($w / 2.0 + $g + 0.05)}]
        via1 $cx $yg
        lappend M2 [list $cx $yg $gate $fch $name]
    } else {
        # via1 0.05 um past the pad centre, clear of the stripe ends
        set yg [expr {$cy + $dir * ($w / 2.0 + $g + 0.05)}]
        via1 $cx $yg
        lappend M2 [list $cx $yg $gate $ch $name]
    }
    return [list $hw $hh]
}

# ---------------------------------------------------------------- one gain stage
# Sizes are those of autsac_stage, split into units where a device is wide. Nets of stage k: inputs
# g{k}p g{k}n, outputs o{k}p o{k}n (outp outn after stage 3), tail t{k}, switch gates az{k} (inside)
# and azb{k} (port).
set PAIR_W 2.0      ;# input pair unit, two a side
set TAIL_W 15.0     ;# tail unit, two a side
set SRC_W 4.6
set DIO_W 0.84
set DIO_L 0.84
set CC_S 8.4
set CLAMP_L 0.8
set GAPN 0.6        ;# between NMOS rings
set GAPP 0.6        ;# between PMOS rings that share the vdd well
set GAPW 2.0        ;# between the loads' well and the inverter's (well spacing 1.27 um)

proc swap {net} {
    if {[string index $net end] eq "p"} { return "[string range $net 0 end-1]n" }
    if {[string index $net end] eq "n"} { return "[string range $net 0 end-1]p" }
    return $net
}

proc stage_nets {k} {
    if {$k == 3} { set op outp; set on outn } else { set op o${k}p; set on o${k}n }
    return [list g${k}p g${k}n $op $on t$k az$k azb$k]
}

# Row entries from the axis outwards on the right-hand side, which holds the outp cluster: name,
# the left-hand twin's name, model w l outer gate inner diode gap. The twin has the nets
# swapped p <-> n.
proc stage_rows {k} {
    lassign [stage_nets $k] ip in op on t az azb
    set nrow [list \
        [list SWNN SWNP sky130_fd_pr__nfet_03v3_nvt 0.7 0.9 $op $az $in 0 $::GAPN] \
        [list TAILN1 TAILP1 sky130_fd_pr__nfet_01v8 $::TAIL_W 2 vss nbias $t 0 $::GAPN] \
        [list TAILN2 TAILP2 sky130_fd_pr__nfet_01v8 $::TAIL_W 2 vss nbias $t 0 $::GAPN]]
    set prow [list \
        [list CLN CLP sky130_fd_pr__pfet_01v8_lvt 0.42 $::CLAMP_L $op $op $on 1 $::GAPP] \
        [list SWPN SWPP sky130_fd_pr__pfet_01v8 0.42 0.35 $op $azb $in 0 $::GAPP] \
        [list DIOP DION sky130_fd_pr__pfet_01v8_lvt $::DIO_W $::DIO_L vdd $op $op -1 $::GAPP] \
        [list SRCP SRCN sky130_fd_pr__pfet_01v8 $::SRC_W 4 vdd pbias $op 0 $::GAPP]]
    return [list $nrow $prow]
}

# Places stage k with its axis at x0, its vss rail at yn and its vdd rail at yp, wired to channel k.
# Returns the stage's x extent.
proc stage {k x0 yn yp} {
    global GAPN GAPP GAPW BOX NARGS PARGS
    lassign [stage_rows $k] nrow prow
    lassign [stage_nets $k] ip in op on t az azb
    # input pair: units of w = 2 um; A is the P input (drain on), B the N input (drain op)
    lassign [fixed_size sky130_fd_pr__nfet_01v8_lvt w $::PAIR_W l 0.35 {*}$NARGS] hwu
    set pu [expr {2 * $hwu + $GAPN}]
    foreach {name pos gate drain} [list MINN_B1 -0.5 $in $op MINN_B2 0.5 $in $op \
                                        MINP_A1 -1.5 $ip $on MINP_A2 1.5 $ip $on] {
        set cx [expr {$x0 + $pos * $pu}]
        if {$pos < 0} { set l $drain; set r $t } else { set l $t; set r $drain }
        mos S${k}_$name sky130_fd_pr__nfet_01v8_lvt n $::PAIR_W 0.35 $cx $yn $k $l $gate $r 0 $drain "" $gate
    }
    foreach {name pos} {DUMMYL -2.5 DUMMYR 2.5} {
        mos S${k}_$name sky130_fd_pr__nfet_01v8_lvt n $::PAIR_W 0.35 [expr {$x0 + $pos * $pu}] $yn $k vss vss vss
    }
    set edge [expr {2.5 * $pu + $hwu}]
    foreach e $nrow {
        lassign $e name nm model w l outer gate inner diode gap
        lassign [fixed_size $model w $w l $l {*}$NARGS] hw
        set d [expr {$edge + $gap + $hw}]
        set down [expr {$name eq "SWNN" ? $inner : ""}]
        mos S${k}_$name $model n $w $l [expr {$x0 + $d}] $yn $k $inner $gate $outer 0 "" "" $down
        mos S${k}_$nm $model n $w $l [expr {$x0 - $d}] $yn $k [swap $outer] [swap $gate] [swap $inner] 0 "" "" [swap $down]
        set edge [expr {$d + $hw}]
    }
    set nedge $edge
    # PMOS row
    set edge 0.0
    set first 1
    foreach e $prow {
        lassign $e name nm model w l outer gate inner diode gap
        set a [list w $w l $l {*}$PARGS]
        lassign [fixed_size $model {*}$a] hw
        set d [expr {$first ? $gap / 2.0 + $hw : $edge + $gap + $hw}]
        set first 0
        # the switch's gate and output drops run down past the outer drains of the pair, and keep clear
        # of them; its input rises to metal4 and crosses the channel there, away from every output drop
        if {$name eq "SWPN"} { set d [expr {max($d, 1.5 * $pu + 1.05 + 0.5)}] }
        set high [expr {$name eq "SWPN" ? $inner : ""}]
        set up [list vdd pbias $azb]
        mos S${k}_$name $model p $w $l [expr {$x0 + $d}] $yp $k $inner $gate $outer $diode "" $high $up
        mos S${k}_$nm $model p $w $l [expr {$x0 - $d}] $yp $k [swap $outer] [swap $gate] [swap $inner] [expr {-$diode}] "" [swap $high] $up
        set edge [expr {$d + $hw}]
    }
    # the switch-gate inverter at the left end, its two devices one above the other
    lassign [fixed_size sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 {*}$NARGS] hwn
    lassign [fixed_size sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 {*}$PARGS] hwi
    set hwi [expr {max($hwi, $hwn)}]
    set xi [expr {$x0 - max($edge + $GAPW, $nedge + $GAPN) - $hwi}]
    mos S${k}_INVN sky130_fd_pr__nfet_01v8 n 0.42 0.15 $xi $yn $k vss $azb $az
    # the NMOS gate rises past the PMOS one to the supply channel, where azb runs
    set i [lsearch -exact -index 4 $::M2 S${k}_INVN]
    foreach rec [lrange $::M2 $i end] {
        if {[lindex $rec 2] eq $azb} { lset ::M2 [lsearch -exact $::M2 $rec] 3 ${k}u }
    }
    mos S${k}_INVP sky130_fd_pr__pfet_01v8 p 0.42 0.15 $xi $yp $k vdd $azb $az 0 "" "" [list vdd $azb]
    set left [expr {$xi - $hwi}]
    set right [expr {$x0 + max($edge, $nedge)}]
    # one vdd well under the loads, sources and switches, and one under the inverter
    foreach grp [list [list CLP CLN DIOP DION SRCP SRCN SWPP SWPN] [list INVP]] {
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
    lappend ::M2 [list $xr $yp vdd ${k}u rail]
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
    # spans: every drop and line of the net in that channel, and of its twin for a held input, so that
    # every line crossing a held input crosses its twin alike; an output's track spans its own drops
    foreach rec [concat $M2 $M4] {
        lassign $rec x yf n ch
        if {![info exists TY($ch,$n)]} { error "net $n has no track in channel $ch" }
        set twins [expr {[string match {g[123]?} $n] ? [list $n [swap $n]] : [list $n]}]
        foreach m $twins {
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
set HS 0.0
foreach name [array names BOX] {
    lassign $BOX($name) x1 y1 x2 y2
    if {$y2 < 20.0} { set HN [expr {max($HN, -$y1)}] } else { set HP [expr {max($HP, $y2 - 40.0)}] }
    if {[regexp {_(MIN|DUMMY|SWN)} $name]} { set HS [expr {max($HS, -$y1)}] }
}
set M2 {}
set M4 {}
array unset BOX
load autsac_chain
cellname delete autsac_scratch
set X0 [expr {$XS + max($LW(1), max($LW(2), $LW(3)))}]

# Channel rows, from the bottom. "-" is a free pitch. The inputs have a channel of their own below the
# NMOS row, which the pair's gates and the switches reach from their far ends, so that no output drop
# crosses an input track; the coupling from an input to the output of its own stage is multiplied by
# the stage's gain. The outputs lie next to the PMOS row, where most of their devices are.
foreach k {1 2 3} {
    lassign [stage_nets $k] ip in op on t az azb
    set ROWS($k) [list vss nbias $t $az - $op - $on]
    set ROWS(${k}u) [list $azb pbias vdd]
    set ROWS(${k}g) [list $ip - - $in]
}
# The input channel lies under the pair, the switches and the dummies, between the tails, which reach
# further down, and the coupling capacitors that feed the stage lie under the input channel.
set HG [expr {$HS + 0.7 + 3 * $TP}]
set HSTAGE [expr {max($HN, $HG + 1.8 + $CC_S + 0.8)}]
# The bottom plates of the input capacitors have a channel of their own below them, away from the
# stages.
set ROWS(0) {vss - vref - bpp - bpn - tstep - tstepn}

# input capacitors below stage 1, twins side by side, a dummy at each end, 1.2 um apart; top plates
# up to stage 1, bottom plates down to channel 0
set YB(1) 0.0
set YC [expr {$YB(1) - 1.5}]
set hc0 [channel_rows 0 0.0 $ROWS(0)]
set y0 [expr {$YC - 14.2 - 1.5 - $hc0}]
channel_rows 0 $y0 $ROWS(0)
set x $XS
foreach {name s top bottom} {
    CDUML 11 vss vss
    CALP 14 g1p vss  CALN 14 g1n vss
    CPIXP 11 g1p bpp  CPIXN 11 g1n bpn
    CRAMPP 11 g1p vref  CRAMPN 11 g1n vref
    CTP 1.3 g1p tstep  CTN 1.3 g1n tstepn
    CDUMR 11 vss vss
} {
    set ch [expr {$top eq "vss" ? 0 : "1g"}]
    set x [expr {[cap $name $s $x [expr {$YC - $s / 2.0 - 0.2}] $top $bottom $ch 0 0] + 1.2}]
}
set XR $x

# the stages, stacked: the NMOS row hangs from its vss rail, the channel follows, and the PMOS row
# stands on its vdd rail
set WCC [expr {$CC_S + 1.66}]
foreach k {1 2 3} {
    set YN($k) [expr {$YB($k) + $HSTAGE}]
    channel_rows ${k}g [expr {$YN($k) - $HG}] $ROWS(${k}g)
    set y0 [expr {$YN($k) + 0.8}]
    set hc [channel_rows $k $y0 $ROWS($k)]
    set YP($k) [expr {$y0 + $hc}]
    lassign [stage $k $X0 $YN($k) $YP($k)] sl sr
    set XR [expr {max($XR, $sr + 1.0)}]
    set SR($k) $sr
    # rails as wide as the ring bands that they join, clear of the gate vias beside them
    R metal1 $XS [expr {$YN($k) - 0.115}] [expr {$sr + 0.5}] [expr {$YN($k) + 0.115}]
    R metal1 $XS [expr {$YP($k) - 0.115}] [expr {$sr + 0.5}] [expr {$YP($k) + 0.115}]
    set hu [channel_rows ${k}u [expr {$YP($k) + $HP + 0.8}] $ROWS(${k}u)]
    set YB([expr {$k + 1}]) [expr {$YP($k) + $HP + 0.8 + $hu + 0.8}]
}

# coupling capacitors under the input channel of the stage that they feed, centred on its axis; the top
# plate rises to that stage's inputs, the bottom plate falls to the outputs of the stage before
foreach k {2 3} {
    set j [expr {$k - 1}]
    set op [lindex [stage_nets $j] 2]
    set on [lindex [stage_nets $j] 3]
    set yc [expr {$YN($k) - $HG - 1.8 - $CC_S / 2.0}]
    set x [expr {$X0 - $WCC - 0.8}]
    set x [expr {[cap CC${j}P $CC_S $x $yc g${k}p $op ${k}g 0 $j] + 1.6}]
    cap CC${j}N $CC_S $x $yc g${k}n $on ${k}g 0 $j
}

# ports and nets of every channel reach the left edge, where the spines join the channels
foreach {n xs} $SPINES {
    foreach k {1 2 3} {
        set c [expr {$n in {vdd pbias} ? "${k}u" : $k}]
        set TOLEFT($c,$n) [expr {$XL + $xs}]
    }
}
set TOLEFT(0,vss) [expr {$XL + 0.5}]
foreach n {bpp bpn vref tstep tstepn} { set TOLEFT(0,$n) [expr {$XL + 0.5}] }
set TOLEFT(1u,azb1) [expr {$XL + 0.5}]
set TOLEFT(2u,azb2) [expr {$XL + 0.5}]
set TOLEFT(3u,azb3) [expr {$XL + 0.5}]

draw_channels

foreach {n xs} $SPINES {
    set x [expr {$XL + $xs}]
    set ys {}
    foreach c {0 1 1u 2 2u 3 3u} {
        if {[info exists TY($c,$n)]} { lappend ys $TY($c,$n) }
    }
    set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
    R metal2 [expr {$x - 0.16}] [expr {$ya - 0.2}] [expr {$x + 0.16}] [expr {$yb + 0.2}]
    foreach y $ys {
        R via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# ports, in the order of the schematic, on metal3 at the ends of their tracks
set i 0
foreach {n k} {bpp 0 bpn 0 vref 0 tstep 0 tstepn 0 azb1 1u azb2 2u azb3 3u outp 3 outn 3 nbias 1 pbias 1u vdd 1u vss 1} {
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
foreach {why boxes} [drc listall why] { puts "autsac_chain: $why, [llength $boxes] times" }
quit -noprompt
