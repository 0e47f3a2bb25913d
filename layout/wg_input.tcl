# ------------------------------------------------------------------
#  wg_input.tcl   input stage layout, pairs, tails and gm loop
# ------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/wg_input.tcl

set cell_name      wg_input
set out_dir        build/layout

# ------------------------------------------------------------------
#  device sizes
# ------------------------------------------------------------------
# W and L are the schematic's. A device is drawn as parts (separate
# instances that LVS merges in parallel) of nf fingers each.
#                type  W     L     parts nf
set sizes {
    pair_p     {pfet  14    4     2     2}
    pair_n     {nfet  5.2   4     2     1}
    tail_p     {pfet  16    4     1     1}
    ref_p      {pfet  16    4     1     1}
    replica_p  {pfet  16    4     1     1}
    feedback_p {pfet  6     1.5   1     1}
    tail_n     {nfet  4     2     1     1}
    copy_n     {nfet  4     2     1     1}
    loop_nl_n  {nfet  4     1     1     1}
    clamp_n    {nfet  8     4     1     1}
    sink_n     {nfet  16    4     2     1}
    loop_n     {nfet  1.6   16    1     1}
    loop_rp    {nfet  1.36  16    1     1}
    loop_p     {pfet  1.6   7.2   1     1}
    loop_nl    {pfet  1.81  7.2   1     1}
    switch_p   {pfet  1     0.5   1     1}
    switch_n   {nfet  1     0.5   1     1}
    detect_p   {pfet  1     1     1     1}
    detect_n   {nfet  1     1     1     1}
    weak_p     {pfet  0.42  20    1     1}
    weak_n     {nfet  0.42  20    1     1}
}

# Abutting N rings put the HVNTM of neighbours 0.68 um apart at the kit's
# diffusion to tap space (hvntm.2 asks 0.7), so it is widened.
set nfet_extra     {diff_tap_space 0.40}

# ------------------------------------------------------------------
#  grid and spacings
# ------------------------------------------------------------------
set track_pitch    0.43      ;# m2 tracks over a device's source and drain strips
set track_width    0.26
set track_end      0.20      ;# metal past the centre of an end via
set strap_width    0.34      ;# as wide as a via2 pad, so that pads leave no notches
set strap_space    0.70      ;# m3 centre to centre, with via2 pads
set m1_width       0.23
set edge_margin    2.40      ;# m3 spines and pins west of the arrays

set well_gap       2.95      ;# P rings of different wells, nwell.8 asks 2.0 um between the wells
set np_gap         3.40      ;# N ring to P ring
set row_gap        0.60      ;# rings of rows that do not abut
set split_gap      1.50      ;# p-well rings inside the deep n-well, split by an n-well strip
set split_strip    0.84      ;# nwell.1
set dnw_tap_offset 1.10      ;# ring to deep n-well ring, diff/tap.20 asks 0.76 um N+ tap to P tap
set dnw_skirt      0.60
set dnw_to_nwell   4.55      ;# nwell.7 asks 4.5 um from dnwell to any other n-well
set dnw_to_ring    1.00      ;# deep n-well ring n-well to an N ring outside
set lane_count     11        ;# long m3 straps between the arrays and the loop block

# ------------------------------------------------------------------
#  units and numbers
# ------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc um {value} {
    return "[grid $value]um"
}

proc box_um {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
           [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# ------------------------------------------------------------------
#  wires and vias
# ------------------------------------------------------------------
# A path is a list of Manhattan points. Each segment is painted as a
# rectangle that runs half a width past both of its points.
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc track {y x1 x2} {
    global track_width track_end
    set half [expr {$track_width / 2.0}]
    rect metal2 [expr {min($x1, $x2) - $track_end}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $track_end}] [expr {$y + $half}]
}

# Via1 with 0.05 um more m1 along m1_axis and more m2 along m2_axis, as the
# kit's via1_draw does. Magic asks 0.03 um past the via box in one direction.
proc via1 {x y {m1_axis y} {m2_axis x}} {
    set half 0.13
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    foreach layer {metal1 metal2} axis [list $m1_axis $m2_axis] {
        set grow_x [expr {$axis eq "x" ? $half + 0.05 : $half}]
        set grow_y [expr {$axis eq "y" ? $half + 0.05 : $half}]
        rect $layer [expr {$x - $grow_x}] [expr {$y - $grow_y}] [expr {$x + $grow_x}] [expr {$y + $grow_y}]
    }
}

# The via2 box of 0.28 um holds the m2 enclosure on two sides. The track
# direction gets 0.045 um more (via2.4a), and m3 0.025 um all round (met3.4).
proc via2 {x y} {
    set half 0.14
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal2 [expr {$x - $half - 0.045}] [expr {$y - $half}] [expr {$x + $half + 0.045}] [expr {$y + $half}]
    rect metal3 [expr {$x - $half - 0.025}] [expr {$y - $half - 0.025}] \
                [expr {$x + $half + 0.025}] [expr {$y + $half + 0.025}]
}

# ------------------------------------------------------------------
#  devices
# ------------------------------------------------------------------
proc size_of {key} {
    global sizes nfet_extra
    if {![dict exists $sizes $key]} {
        error "no size $key"
    }
    lassign [dict get $sizes $key] type width length parts nf
    set finger [expr {double($width) / $parts / $nf}]
    set params [list w [grid $finger] l $length nf $nf]
    if {$type eq "nfet"} {
        set params [concat $params $nfet_extra]
    }
    return [dict create type sky130_fd_pr__${type}_g5v0d10v5 params $params parts $parts \
                        nf $nf finger $finger]
}

# Geometry of a generated device, measured once on a copy in a scratch
# cell: gx and gy (guard ring centre lines, the cell's FIXED_BBOX), ex
# (width of the bounding box, n-well included), pitch (source/drain contact
# pitch) and gate_y (offset of the gate contact rows from the device centre).
proc measure {key} {
    global cell_name geometry
    if {[info exists geometry($key)]} {
        return $geometry($key)
    }
    set size    [size_of $key]
    set contact [dict get $sky130::ruleset contact_size]

    load ${cell_name}_scratch
    box values 0 0 0 0
    magic::gencell sky130::[dict get $size type] probe {*}[dict get $size params] guard 1
    set def    [instance list celldef probe]
    set ring   [instance list abutment probe]
    select cell probe
    set extent [box values]
    delete

    load $def
    select top cell
    box values -1000um -1000um 1000um 1000um
    select area pc
    set gate_top [lindex [select bbox] 3]
    select clear
    select area mvndc
    select more area mvpdc
    set sd [select bbox]
    select clear
    load $cell_name

    set nf [dict get $size nf]
    set geometry($key) [dict merge $size [dict create \
        gx [expr {[lindex $ring 2] - [lindex $ring 0]}] \
        gy [expr {[lindex $ring 3] - [lindex $ring 1]}] \
        ex [expr {[lindex $extent 2] - [lindex $extent 0]}] \
        pitch [expr {([lindex $sd 2] - [lindex $sd 0] - $contact) / $nf}] \
        gate_y [expr {$gate_top - $contact / 2.0}]]]
    return $geometry($key)
}

# Place a generated device, with m1 on both ring sides, centred at (cx, cy).
# flip = -1 mirrors it left to right, so that contact 0 (a drain) lies east.
proc device {name key cx cy flip} {
    global devices
    set geometry [measure $key]
    set left   [grid [expr {$cx - [dict get $geometry gx] / 2.0}]]
    set bottom [grid [expr {$cy - [dict get $geometry gy] / 2.0}]]
    box values [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::[dict get $geometry type] $name \
        {*}[dict get $geometry params] guard 1 viagl 100 viagr 100
    if {$flip < 0} {
        select cell $name
        sideways
    }
    set placed [instance list abutment $name]
    if {abs([lindex $placed 0] - $left) > 0.003 || abs([lindex $placed 1] - $bottom) > 0.003} {
        error "$name placed at $placed, not at $left $bottom"
    }
    dict set geometry cx $cx
    dict set geometry cy $cy
    dict set geometry flip $flip
    set devices($name) $geometry
}

# Source/drain contact k, counted from the west end before mirroring.
# Even contacts are drains and odd ones sources.
proc contact_x {name k} {
    global devices
    set d $devices($name)
    set offset [expr {($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
    return [grid [expr {[dict get $d cx] + [dict get $d flip] * $offset}]]
}

proc finger_x {name j} {
    global devices
    set d $devices($name)
    set offset [expr {($j + 0.5 - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
    return [grid [expr {[dict get $d cx] + [dict get $d flip] * $offset}]]
}

proc gate_y {name side} {
    global devices
    set d $devices($name)
    return [grid [expr {[dict get $d cy] + $side * [dict get $d gate_y]}]]
}

proc ring_x {name side} {
    global devices
    set d $devices($name)
    return [grid [expr {[dict get $d cx] + $side * [dict get $d gx] / 2.0}]]
}

# m1 from the top gate contacts down a source or drain strip: a dummy's
# gate to its source, or a diode's gate to its drain.
proc gate_to_strip {name k} {
    global devices m1_width
    set d $devices($name)
    set nf [dict get $d nf]
    set yg [gate_y $name 1]
    set xs [contact_x $name $k]
    set ends [list $xs [finger_x $name 0] [finger_x $name [expr {$nf - 1}]]]
    path metal1 $m1_width [list [tcl::mathfunc::min {*}$ends] $yg [tcl::mathfunc::max {*}$ends] $yg]
    path metal1 $m1_width [list $xs $yg $xs [dict get $d cy]]
}

# ------------------------------------------------------------------
#  rows, tracks and straps
# ------------------------------------------------------------------
# Every m2 track is kept as a segment of one net in one row, from its
# westmost to its eastmost via, and drawn once all rows and straps are in.
proc segment {row net y x} {
    global segments
    set key [list $row $net [grid $y]]
    if {[info exists segments($key)]} {
        lassign $segments($key) x1 x2
        set segments($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set segments($key) [list $x $x]
    }
}

# A via1 onto a net's track, with the check that the strip under it holds
# the via's m1.
proc terminal {row net x y reach} {
    global rows
    set offset [expr {abs($y - [dict get $rows($row) y])}]
    if {$offset + 0.18 > $reach + 0.001} {
        error "$row: track of $net at [grid $offset] um from the centre leaves the strip ($reach um)"
    }
    via1 $x $y
    segment $row $net $y $x
}

proc track_of {row net} {
    global rows track_pitch
    set r $rows($row)
    if {![dict exists $r tracks $net]} {
        error "$row has no track for $net"
    }
    return [grid [expr {[dict get $r y] + [dict get $r tracks $net] * $track_pitch}]]
}

# Ring ties go on the body's track, or on the track named ring where the
# strips are too short for a track of their own.
proc ring_track {row} {
    global rows track_pitch
    set r $rows($row)
    if {[dict exists $r tracks ring]} {
        return [grid [expr {[dict get $r y] + [dict get $r tracks ring] * $track_pitch}]]
    }
    return [track_of $row [dict get $r body]]
}

# A row places its slots from x0 to the east, centred on y, with abutting
# rings. tracks gives each source, drain and body net its m2 track in
# pitches from the centre, gates each gate net its contact row (1 top,
# -1 bottom). A slot is {DEVICE SIZE DRAIN GATE SOURCE ?FLIP?}, or
# {- SIZE} for a dummy, which has every terminal on the body.
proc row {name x0 y body tracks gates slots} {
    global rows placed nets
    set rows($name) [dict create y $y tracks $tracks gates $gates body $body rings {} x0 $x0]
    set x $x0
    set index 0
    set height {}
    foreach slot $slots {
        lassign $slot dev key drain gate source flip
        if {$flip eq ""} {
            set flip 1
        }
        set geometry [measure $key]
        set gx [dict get $geometry gx]
        if {$height eq ""} {
            set height [dict get $geometry gy]
            dict set rows($name) gy $height
            dict set rows($name) gate_off [dict get $geometry gate_y]
        } elseif {abs($height - [dict get $geometry gy]) > 0.003} {
            error "$name: $key is [dict get $geometry gy] um high, the row $height um"
        }
        set cx [expr {$x + $gx / 2.0}]
        if {$dev eq "-"} {
            set inst ${name}_dummy$index
        } else {
            incr placed($dev)
            if {[info exists nets($dev)] && $nets($dev) ne [list $key $drain $gate $source]} {
                error "$dev: parts differ, $nets($dev) and $key $drain $gate $source"
            }
            set nets($dev) [list $key $drain $gate $source]
            set inst [expr {[dict get $geometry parts] > 1 ? "${dev}_$placed($dev)" : $dev}]
        }
        device $inst $key $cx $y $flip
        set reach [expr {[dict get $geometry finger] / 2.0}]
        set nf [dict get $geometry nf]

        if {$dev eq "-"} {
            for {set k 0} {$k <= $nf} {incr k} {
                terminal $name $body [contact_x $inst $k] [track_of $name $body] $reach
            }
            gate_to_strip $inst 1
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $source : $drain}]
                if {$net eq $gate && ![dict exists $tracks $net]} continue
                terminal $name $net [contact_x $inst $k] [track_of $name $net] $reach
            }
            if {$drain eq $gate} {
                gate_to_strip $inst 0
            }
            if {[dict exists $gates $gate]} {
                set side [dict get $gates $gate]
                for {set j 0} {$j < $nf} {incr j} {
                    set xg [finger_x $inst $j]
                    via1 $xg [gate_y $inst $side] x
                    segment $name $gate [gate_y $inst $side] $xg
                }
            } elseif {$drain ne $gate} {
                error "$name: no gate row for $gate of $dev"
            }
        }

        # body ties on both ring sides
        set yb [ring_track $name]
        foreach side {-1 1} {
            set xr [ring_x $inst $side]
            via1 $xr $yb
            segment $name $body $yb $xr
            dict lappend rows($name) rings $xr
        }
        set x [expr {$x + $gx}]
        incr index
    }
    dict set rows($name) x1 $x
}

# A vertical stack of one-device rows from y_top down, rings abutting.
# Each entry is {NAME BODY TRACKS GATES SLOT}, and the stack is centred on xc.
proc stack {xc y_top entries} {
    set y $y_top
    set previous ""
    foreach entry $entries {
        lassign $entry name body tracks gates slot
        set geometry [measure [lindex $slot 1]]
        set gy [dict get $geometry gy]
        set y [expr {$y - $gy / 2.0}]
        row $name [expr {$xc - [dict get $geometry gx] / 2.0}] $y $body $tracks $gates [list $slot]
        if {$previous ne ""} {
            join_rows $name $previous
        }
        set y [expr {$y - $gy / 2.0}]
        set previous $name
    }
    return [grid $y]
}

# Abutting rings leave their m1 sides 0.05 um apart at the joint, so m1 is
# filled in where both rows have a ring side.
proc join_rows {lower upper} {
    global rows m1_width
    set y [expr {[dict get $rows($upper) y] - [dict get $rows($upper) gy] / 2.0}]
    foreach xu [lsort -unique -real [dict get $rows($upper) rings]] {
        foreach xl [dict get $rows($lower) rings] {
            if {abs($xu - $xl) < 0.003} {
                rect metal1 [expr {$xu - $m1_width / 2.0}] [expr {$y - 0.15}] \
                            [expr {$xu + $m1_width / 2.0}] [expr {$y + 0.15}]
                break
            }
        }
    }
}

# A track carried on to x, to join a row that does not abut.
proc extend {row net x} {
    lassign [net_rows_y $row:track $net] row found
    segment $row $net [lindex $found 0] $x
}

# The outer halves of an ABBA row reach further than the inner ones, so
# both halves' drain tracks, and both gate rows, are run over the span of
# the two to match the pair's wiring.
proc match_pair {row a b} {
    global segments
    foreach kind {track gate} index {1 2} {
        set keys {}
        set ends {}
        foreach half [list $a $b] {
            set net [lindex $half $index]
            lassign [net_rows_y $row:$kind $net] row found
            set key [list $row $net [lindex $found 0]]
            lappend keys $key
            lappend ends {*}$segments($key)
        }
        foreach key $keys {
            segment {*}$key [tcl::mathfunc::min {*}$ends]
            segment {*}$key [tcl::mathfunc::max {*}$ends]
        }
    }
}

# A channel is an m2 track of one net outside the rows.
proc channel {name net y x1 x2} {
    global rows
    set rows($name) [dict create y $y tracks [list $net 0] gates {} body $net rings {}]
    segment $name $net $y $x1
    segment $name $net $y $x2
}

# A strap meets its net in a row on every track, gate row and ring track
# of the net there (ROW), or on one of them (ROW:track, ROW:gate,
# ROW:ring). An item @Y carries the strap on to Y with no via.
proc net_rows_y {item net} {
    global rows
    set parts [split $item :]
    set row  [lindex $parts 0]
    set kind [expr {[llength $parts] > 1 ? [lindex $parts 1] : "all"}]
    set r $rows($row)
    set found {}
    if {$kind in {all track} && [dict exists $r tracks $net]} {
        lappend found [track_of $row $net]
    }
    if {$kind in {all gate} && [dict exists $r gates $net]} {
        lappend found [grid [expr {[dict get $r y] + [dict get $r gates $net] * [dict get $r gate_off]}]]
    }
    if {$kind in {all ring} && [dict get $r body] eq $net && [dict exists $r tracks ring]} {
        lappend found [ring_track $row]
    }
    if {$found eq ""} {
        error "$row has no $kind track of $net"
    }
    return [list $row $found]
}

# A strap is a vertical m3 line at x that meets its net's tracks in the
# rows listed, with a via2 on each.
proc strap {net x row_list} {
    global straps strap_width track_end
    set ys {}
    foreach item $row_list {
        if {[string index $item 0] eq "@"} {
            lappend ys [grid [string range $item 1 end]]
            continue
        }
        lassign [net_rows_y $item $net] row found
        foreach y $found {
            segment $row $net $y $x
            via2 $x $y
            lappend ys $y
        }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set half [expr {$strap_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$y1 - $track_end}] [expr {$x + $half}] [expr {$y2 + $track_end}]
    lappend straps [list $net [grid $x] [grid $y1] [grid $y2]]
}

# A bus is an m4 line at y joining straps of its net, with a via3 on each.
# Via3 is a 0.32 um box with 0.03 um more m3 along the strap (via3.5).
proc bus {net y x_list} {
    global buses straps strap_width
    set half [expr {$strap_width / 2.0}]
    foreach x $x_list {
        set covered 0
        foreach s $straps {
            lassign $s n sx y1 y2
            if {$n eq $net && abs($sx - $x) < 0.003 && $y1 <= $y && $y <= $y2} {
                set covered 1
            }
        }
        if {!$covered} {
            error "bus $net at y $y finds no strap of its net at x $x"
        }
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
        rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    }
    set x1 [tcl::mathfunc::min {*}$x_list]
    set x2 [tcl::mathfunc::max {*}$x_list]
    rect metal4 [expr {$x1 - 0.2}] [expr {$y - $half}] [expr {$x2 + 0.2}] [expr {$y + $half}]
    lappend buses [list $net [grid $y] [grid $x1] [grid $x2]]
}

# ------------------------------------------------------------------
#  checks and drawing of the tracks
# ------------------------------------------------------------------
# Tracks of different nets closer than a pitch must not overlap, and
# straps of different nets must keep the m3 spacing where they run side
# by side.
proc check_wiring {} {
    global segments straps buses strap_space
    set list {}
    foreach key [array names segments] {
        lassign $key row net y
        lassign $segments($key) x1 x2
        lappend list [list $net $y $x1 $x2 $row]
    }
    set list [lsort -real -index 1 $list]
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $list $i] net y x1 x2 row
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $list $j] net2 y2 u1 u2 row2
            if {$y2 - $y >= 0.42} break
            if {$net eq $net2} continue
            if {$u1 - 0.4 - 0.14 < $x2 && $x1 - 0.4 - 0.14 < $u2} {
                error "m2 $net ($row, y $y, x $x1..$x2) meets $net2 ($row2, y $y2, x $u1..$u2)"
            }
        }
    }
    foreach a $buses {
        lassign $a net y x1 x2
        foreach b $buses {
            lassign $b net2 v u1 u2
            if {$net eq $net2 || abs($v - $y) >= $strap_space - 0.001} continue
            if {$u1 - 0.6 < $x2 && $x1 - 0.6 < $u2} {
                error "m4 $net at y $y ($x1..$x2) meets $net2 at y $v ($u1..$u2)"
            }
        }
    }
    foreach a $straps {
        lassign $a net x y1 y2
        foreach b $straps {
            lassign $b net2 u v1 v2
            if {$net eq $net2 || abs($u - $x) >= $strap_space - 0.001} continue
            if {$v1 - 0.6 < $y2 && $y1 - 0.6 < $v2} {
                error "m3 $net at x $x ($y1..$y2) meets $net2 at x $u ($v1..$v2)"
            }
        }
    }
}

proc draw_tracks {} {
    global segments
    foreach key [array names segments] {
        lassign $key row net y
        lassign $segments($key) x1 x2
        track $y $x1 $x2
    }
}

# ------------------------------------------------------------------
#  wells and pins
# ------------------------------------------------------------------
# Deep n-well with its n-well ring and N+ tap, drawn by the kit's guard ring
# procedure in a cell of its own. sub_type dnwell makes the fill under the
# ring the deep n-well, and the procedure's FIXED_BBOX stays in that cell.
proc deep_nwell {name cx cy width height strips} {
    global dnw_skirt split_strip
    set parameters [dict merge $sky130::ruleset [dict create \
        plus_diff_type mvnsd plus_contact_type mvnsc \
        sub_type dnwell guard_sub_type nwell guard_sub_surround $dnw_skirt \
        full_metal 1 glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 \
        viagl 100 viagr 0 viagt 0 viagb 0]]
    cellname create $name
    load $name
    box values 0 0 0 0
    units internal
    tech unlock *
    sky130::guard_ring $width $height $parameters
    tech revert
    units microns
    foreach y $strips {
        rect nwell [expr {-$width / 2.0}] [expr {$y - $split_strip / 2.0}] \
                   [expr {$width / 2.0}] [expr {$y + $split_strip / 2.0}]
    }
    load [set ::cell_name]
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    getcell $name child 0 0
}

# A pin is its net's track in one row, carried to the cell edge and
# labelled there.
proc pin {name index row side edge} {
    global track_width
    lassign [net_rows_y $row $name] row found
    set y [lindex $found 0]
    segment $row $name $y $edge
    set half [expr {$track_width / 2.0}]
    set inner [expr {$edge - $side * 2 * $half}]
    box_um [expr {min($edge, $inner)}] [expr {$y - $half}] [expr {max($edge, $inner)}] [expr {$y + $half}]
    paint metal2
    label $name center metal2
    port make $index
}

# ------------------------------------------------------------------
#  device geometry
# ------------------------------------------------------------------
set straps {}
set buses  {}
cellname create ${cell_name}_scratch
cellname create $cell_name
load $cell_name
units microns

foreach key [dict keys $sizes] {
    measure $key
}
proc g {key field} {
    global geometry
    return [dict get $geometry($key) $field]
}

set tap_half   [expr {[dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]
set dnw_edge   [expr {$tap_half + [dict get $sky130::ruleset sub_surround]}]
set dnw_outer  [expr {$tap_half + $dnw_skirt}]
set p_well     [expr {([g pair_p ex] - [g pair_p gx]) / 2.0}]

# ------------------------------------------------------------------
#  floorplan
# ------------------------------------------------------------------
# The arrays share one centre line x_mid. From the bottom: N tails, N
# pairs, P tails, P pairs, each tail band under its pairs. The gm loop
# devices lie east of a lane of long straps, and the power-on detector
# and range switches at the east edge beside the N tail band.
set p_cols      6
set n_cols      6
set tail_cols   11
set sink_cols   9
set x_mid       [grid [expr {$edge_margin + $tail_cols * [g tail_p gx] / 2.0}]]
set x_tail_p    [grid [expr {$x_mid - $tail_cols * [g tail_p gx] / 2.0}]]
set x_tail_n    [grid [expr {$x_mid - $tail_cols * [g tail_n gx] / 2.0}]]
set x_sink      [grid [expr {$x_mid - $sink_cols * [g sink_n gx] / 2.0}]]
set x_pairs_p   [grid [expr {$x_mid - $p_cols * [g pair_p gx] / 2.0}]]
set x_pairs_n   [grid [expr {$x_mid - $n_cols * [g pair_n gx] / 2.0}]]
set x_lane      [grid [expr {$x_mid + $p_cols * [g pair_p gx] / 2.0 + $p_well + 1.2}]]
set x_loop      [grid [expr {$x_lane + $lane_count * $strap_space + 1.0}]]

proc lane {i} {
    global x_lane strap_space
    return [grid [expr {$x_lane + $i * $strap_space}]]
}

# N band: loop sinks at the bottom, tails under the N pairs
set y_b4        [grid [expr {[g sink_n gy] / 2.0 + 0.5}]]
set y_b3        [grid [expr {$y_b4 + [g sink_n gy]}]]
set y_b2        [grid [expr {$y_b3 + [g sink_n gy] / 2.0 + $row_gap + [g tail_n gy] / 2.0}]]
set y_b1        [grid [expr {$y_b2 + [g tail_n gy]}]]
set ring_b1_top [expr {$y_b1 + [g tail_n gy] / 2.0}]

# N pairs in deep n-well, one p-well a unit
set n_pitch     [expr {[g pair_n gy] + $split_gap}]
set dnw_half_x  [expr {$n_cols * [g pair_n gx] / 2.0 + $dnw_tap_offset}]
set dnw_half_y  [expr {(4 * [g pair_n gy] + 3 * $split_gap) / 2.0 + $dnw_tap_offset}]
set y_dnw       [grid [expr {$ring_b1_top + $dnw_to_ring + $dnw_outer + $dnw_half_y}]]
set dnw_top     [expr {$y_dnw + $dnw_half_y + $dnw_edge}]

# P tail band
set y_a2        [grid [expr {$dnw_top + $dnw_to_nwell + ([g tail_p ex] - [g tail_p gx]) / 2.0 + [g tail_p gy] / 2.0}]]
set y_a1        [grid [expr {$y_a2 + [g tail_p gy]}]]

# P pairs and replica, bottom row first
set y_u4        [grid [expr {$y_a1 + [g tail_p gy] / 2.0 + $well_gap + [g pair_p gy] / 2.0}]]
set y_u3        [grid [expr {$y_u4 + [g pair_p gy] + $well_gap}]]
set y_r         [grid [expr {$y_u3 + [g pair_p gy] + $well_gap}]]
set y_u1        [grid [expr {$y_r + [g pair_p gy]}]]
set y_u2        [grid [expr {$y_u1 + [g pair_p gy] + $well_gap}]]

# ------------------------------------------------------------------
#  P tails, reference and loop mirrors
# ------------------------------------------------------------------
# The unit-1 tails sit either side of the reference XMPR, with the loop
# and clamp references beside it. The loop's PMOS mirrors follow east.
row A1 $x_tail_p $y_a1 VDD {VDD 0 SP2 1 SP3 2 SP4 3} {PTS 1} {
    {-      tail_p}
    {XMTP2A tail_p     SP2   PTS   VDD}
    {XMTP3A tail_p     SP3   PTS   VDD}
    {XMTP4A tail_p     SP4   PTS   VDD}
    {XMTP2B tail_p     SP2   PTS   VDD}
    {XMTP3B tail_p     SP3   PTS   VDD}
    {XMTP4B tail_p     SP4   PTS   VDD}
    {XMTP2C tail_p     SP2   PTS   VDD}
    {XMTP3C tail_p     SP3   PTS   VDD}
    {XMTP4C tail_p     SP4   PTS   VDD}
    {-      tail_p}
}

row AF [grid [expr {[dict get $rows(A1) x1] + $row_gap}]] $y_a1 VDD {VDD 0 LS -1 CQ -2 NT -3} {FB -1} {
    {-      feedback_p}
    {XMK1   feedback_p CQ    FB    VDD}
    {XMK1B  feedback_p CQ    FB    VDD}
    {XMF3   feedback_p LS    FB    VDD}
    {XMF2   feedback_p FB    FB    VDD}
    {XMK4   feedback_p NT    FB    VDD}
    {-      feedback_p}
}
extend AF VDD [dict get $rows(A1) x1]

row A2 $x_tail_p $y_a2 VDD {VDD 0 SP1 1 LA 2 NK 3 LS -1 RP -2} {ITAIL 1 RQ -1} {
    {-      tail_p}
    {XMTP1A tail_p     SP1   ITAIL VDD}
    {XMTP1B tail_p     SP1   ITAIL VDD}
    {XMTP1C tail_p     SP1   ITAIL VDD}
    {XMRC   ref_p      LA    ITAIL VDD}
    {XMPR   ref_p      ITAIL ITAIL VDD}
    {XMRK   ref_p      NK    ITAIL VDD}
    {XMRD   ref_p      LS    ITAIL VDD}
    {XMTP1D tail_p     SP1   ITAIL VDD}
    {XMTP1E tail_p     SP1   ITAIL VDD}
    {XMTP1F tail_p     SP1   ITAIL VDD}
    {-      tail_p}
    {XMRP1  replica_p  RP    RQ    VDD}
    {XMRP0  replica_p  RQ    RQ    VDD}
    {-      tail_p}
}
join_rows A2 A1

# ------------------------------------------------------------------
#  P pairs and replica
# ------------------------------------------------------------------
# Each row is one unit in its own n-well, ABBA between end dummies. The
# replica shares unit 1's well and source.
proc p_unit {name y source a b} {
    global x_pairs_p
    lassign $a dev_a drain_a gate_a
    lassign $b dev_b drain_b gate_b
    row $name $x_pairs_p $y $source [list $source 0 $drain_a 1 $drain_b -1] {INP 1 INN -1} [list \
        [list -      pair_p] \
        [list $dev_a pair_p $drain_a $gate_a $source] \
        [list $dev_b pair_p $drain_b $gate_b $source] \
        [list $dev_b pair_p $drain_b $gate_b $source] \
        [list $dev_a pair_p $drain_a $gate_a $source] \
        [list -      pair_p]]
    match_pair $name $a $b
}

p_unit PU2 $y_u2 SP2 {XMP2A DPP INP} {XMP2B DPN INN}
p_unit PU1 $y_u1 SP1 {XMP1A DPP INP} {XMP1B DPN INN}
p_unit PR  $y_r  SP1 {XMRA  RD  INP} {XMRB  RD  INN}
p_unit PU3 $y_u3 SP3 {XMP3A DPP INP} {XMP3B DPN INN}
p_unit PU4 $y_u4 SP4 {XMP4A DPP INP} {XMP4B DPN INN}
join_rows PR PU1

# ------------------------------------------------------------------
#  N pairs in deep n-well
# ------------------------------------------------------------------
# n-well strips split the deep n-well into one p-well a unit. The NMOS
# generator's p-well reaches 0.325 um past its ring, so rings 1.45 um apart
# overlap a 0.84 um strip and Magic's GDS output reports that parent and
# child disagree on NWELL. At 1.5 um they clear it.
deep_nwell ${cell_name}_dnw $x_mid $y_dnw [expr {2 * $dnw_half_x}] [expr {2 * $dnw_half_y}] \
    [list -$n_pitch 0 $n_pitch]

proc n_unit {name y source a b} {
    global x_pairs_n
    lassign $a dev_a drain_a gate_a
    lassign $b dev_b drain_b gate_b
    row $name $x_pairs_n $y $source [list $source 0 $drain_a 1 $drain_b -1] {INP 1 INN -1} [list \
        [list -      pair_n] \
        [list $dev_a pair_n $drain_a $gate_a $source] \
        [list $dev_b pair_n $drain_b $gate_b $source] \
        [list $dev_b pair_n $drain_b $gate_b $source -1] \
        [list $dev_a pair_n $drain_a $gate_a $source -1] \
        [list -      pair_n]]
    match_pair $name $a $b
}

set y_n4 [grid [expr {$y_dnw - 1.5 * $n_pitch}]]
n_unit NU2 [grid [expr {$y_n4 + 3 * $n_pitch}]] SN2 {XMN2A DNP INP} {XMN2B DNN INN}
n_unit NU1 [grid [expr {$y_n4 + 2 * $n_pitch}]] SN1 {XMN1A DNP INP} {XMN1B DNN INN}
n_unit NU3 [grid [expr {$y_n4 + $n_pitch}]]     SN3 {XMN3A DNP INP} {XMN3B DNN INN}
n_unit NU4 $y_n4                                SN4 {XMN4A DNP INP} {XMN4B DNN INN}

# ------------------------------------------------------------------
#  N tails and loop sinks
# ------------------------------------------------------------------
# The unit-1 tails sit either side of the NT diode XMK5, and units 2 to 4
# alternate around them.
row B1 $x_tail_n $y_b1 VSS {VSS 0 SN1 1 SN2 -1 SN3 2 SN4 -2 FB 3} {NT 1 NTS -1 NL 1} {
    {-      tail_n}
    {XMTN2A tail_n     SN2   NTS   VSS}
    {XMTN3A tail_n     SN3   NTS   VSS}
    {XMTN4A tail_n     SN4   NTS   VSS}
    {XMTN1A tail_n     SN1   NT    VSS}
    {XMK5   copy_n     NT    NT    VSS}
    {XMTN1B tail_n     SN1   NT    VSS}
    {XMTN4B tail_n     SN4   NTS   VSS}
    {XMTN3B tail_n     SN3   NTS   VSS}
    {XMTN2B tail_n     SN2   NTS   VSS}
    {-      tail_n}
    {XML5   loop_nl_n  NL    NL    VSS}
    {XMF1   loop_nl_n  FB    NL    VSS}
    {-      loop_nl_n}
}

row B2 $x_tail_n $y_b2 VSS {VSS 0 SN1 1 SN2 -1 SN3 2 SN4 -2 NT 3 CQ -3 ICN 4} {NT 1 NTS -1 CQ -1} {
    {-      tail_n}
    {XMTN2C tail_n     SN2   NTS   VSS}
    {XMTN3C tail_n     SN3   NTS   VSS}
    {XMTN1C tail_n     SN1   NT    VSS}
    {XMCN   copy_n     ICN   NT    VSS}
    {XMTN4C tail_n     SN4   NTS   VSS}
    {-      tail_n}
    {-      tail_n}
    {-      tail_n}
    {-      tail_n}
    {-      tail_n}
    {XMK3   loop_nl_n  CQ    CQ    VSS}
    {XMK6   loop_nl_n  NT    CQ    VSS}
    {XMK3B  loop_nl_n  CQ    CQ    VSS}
    {-      tail_n}
}
join_rows B2 B1

# The replica current sinks are split in halves over two rows, each
# device mirrored about the group's centre. The NK mirror follows.
row B3 $x_sink $y_b3 VSS {VSS 0 RQ 1 ICP -1} {RD 1 NK -1} {
    {-      sink_n}
    {XMRN0A sink_n     RD    RD    VSS}
    {XMRN1  sink_n     RQ    RD    VSS}
    {XMRN0B sink_n     RD    RD    VSS}
    {XMCP   sink_n     ICP   RD    VSS}
    {XMRN0C sink_n     RD    RD    VSS}
    {-      sink_n}
    {XMK0   clamp_n    NK    NK    VSS}
    {-      sink_n}
}

row B4 $x_sink $y_b4 VSS {VSS 0 RQ 1 ICP -1 CQ 2} {RD 1 NK -1} {
    {-      sink_n}
    {XMRN0C sink_n     RD    RD    VSS   -1}
    {XMCP   sink_n     ICP   RD    VSS   -1}
    {XMRN0B sink_n     RD    RD    VSS   -1}
    {XMRN1  sink_n     RQ    RD    VSS   -1}
    {XMRN0A sink_n     RD    RD    VSS   -1}
    {-      sink_n}
    {XMK2   clamp_n    CQ    NK    VSS}
    {XMK2B  clamp_n    CQ    NK    VSS}
    {-      sink_n}
}
join_rows B4 B3

# ------------------------------------------------------------------
#  translinear loop devices
# ------------------------------------------------------------------
# The loop PMOS share the LS well beside the P pairs, and the loop NMOS
# sit beside the N pairs. Each stack has a dummy at both ends, with the
# single device among the three parallel ones.
set x_stack     [grid [expr {$x_loop + [g loop_n gx] / 2.0}]]
set y_ls_top    [grid [expr {$y_u2 + [g pair_p gy] / 2.0}]]

set y_ls_bottom [stack $x_stack $y_ls_top {
    {LP0 LS {LS 0 VSS 1} {}     {-     loop_p}}
    {LP1 LS {LS 0 VSS 1} {LA 1} {XML2A loop_p  VSS LA LS}}
    {LP2 LS {LS 0 NL 1}  {RP 1} {XML3  loop_nl NL  RP LS  -1}}
    {LP3 LS {LS 0 VSS 1} {LA 1} {XML2B loop_p  VSS LA LS}}
    {LP4 LS {LS 0 VSS 1} {LA 1} {XML2C loop_p  VSS LA LS}}
    {LP5 LS {LS 0 VSS 1} {}     {-     loop_p}}
}]

if {$y_ls_bottom < $y_a1 + [g tail_p gy] / 2.0 + $well_gap} {
    error "the loop PMOS stack reaches down into the P tail band"
}
set y_ln_top    [grid [expr {$y_a2 - [g tail_p gy] / 2.0 - $np_gap}]]
set y_ln_bottom [stack $x_stack $y_ln_top {
    {LN0 VSS {VSS 0} {}     {-     loop_n}}
    {LN1 VSS {VSS 0} {LA 1} {XML1A loop_n  LA LA VSS}}
    {LN2 VSS {VSS 0} {RP 1} {XML4  loop_rp RP RP VSS}}
    {LN3 VSS {VSS 0} {LA 1} {XML1B loop_n  LA LA VSS}}
    {LN4 VSS {VSS 0} {LA 1} {XML1C loop_n  LA LA VSS}}
    {LN5 VSS {VSS 0} {}     {-     loop_n}}
}]

# ------------------------------------------------------------------
#  power-on detector, power-up switch and range switches
# ------------------------------------------------------------------
# Series stacks of the weak pull-up and pull-down, with the small devices
# in one PMOS and one NMOS row between them. The stacks' strips are too
# short for a body track, so the rings tie on a track of their own.
set x_por       [grid [expr {max([dict get $rows(B1) x1] + $np_gap, [dict get $rows(B3) x1] + $np_gap, \
                                 [lane [expr {$lane_count - 1}]] + 1.2)}]]
set xc_por      [grid [expr {$x_por + [g weak_p gx] / 2.0}]]
set por_height  [expr {4 * [g weak_p gy] + 0.6 + [g switch_p gy] + $np_gap + [g switch_n gy] + 1.0 + 4 * [g weak_n gy]}]
set y_por_top   [grid [expr {$y_b4 - [g sink_n gy] / 2.0 + $por_height}]]
if {$y_por_top + $np_gap > $y_ln_bottom} {
    error "the power-on block reaches up into the loop NMOS stack"
}

set y_pu_bottom [stack $xc_por $y_por_top {
    {PD4D VDD {PU3 0 VDD 0 ring 2.25} {VSS 1} {XMD4D weak_p PU3 VSS VDD -1}}
    {PD4C VDD {PU2 0 PU3 0 ring 2.25} {VSS 1} {XMD4C weak_p PU2 VSS PU3}}
    {PD4B VDD {PU1 0 PU2 0 ring 2.25} {VSS 1} {XMD4B weak_p PU1 VSS PU2 -1}}
    {PD4A VDD {PY 0 PU1 0 ring 2.25}  {VSS 1} {XMD4A weak_p PY  VSS PU1}}
}]

set x_small     [grid [expr {$x_por + 1.5}]]
set y_ps        [grid [expr {$y_pu_bottom - 0.6 - [g switch_p gy] / 2.0}]]
row PS $x_small $y_ps VDD {VDD 0.5 PX -0.5 PZ -0.5 POR -0.5 PTS -0.5 ITAIL -0.5} {PY 1 PZ -1 RH 1 RHB -1} {
    {XMD1   detect_p   PX    PX    VDD}
    {XMI1   switch_p   PZ    PY    VDD}
    {XMI3   switch_p   POR   PZ    VDD}
    {XMSP2  switch_p   PTS   RH    VDD}
    {XMSP1  switch_p   PTS   RHB   ITAIL}
}

set y_ns        [grid [expr {$y_ps - [g switch_p gy] / 2.0 - $np_gap - [g switch_n gy] / 2.0}]]
row NS $x_small $y_ns VSS {VSS 0.5 PY -0.5 PZ -0.5 POR -0.5 NTS -0.5 NT -0.5 LS -0.5 NL -0.5} {PX 1 PY -1 PZ 1 POR -1 RHB -1 RH 1} {
    {XMD3   detect_n   PY    PX    VSS   -1}
    {XMI2   switch_n   PZ    PY    VSS}
    {XMI4   switch_n   POR   PZ    VSS}
    {XMSU   detect_n   LS    POR   NL}
    {XMSN2  switch_n   NTS   RHB   VSS}
    {XMSN1  switch_n   NTS   RH    NT}
}

set y_pd_top    [grid [expr {$y_ns - [g switch_n gy] / 2.0 - 1.0}]]
set y_pd_bottom [stack $xc_por $y_pd_top {
    {ND2A VSS {PX 0 PD1 0 ring 2.25}  {VDD 1} {XMD2A weak_n PX  VDD PD1}}
    {ND2B VSS {PD1 0 PD2 0 ring 2.25} {VDD 1} {XMD2B weak_n PD1 VDD PD2 -1}}
    {ND2C VSS {PD2 0 PD3 0 ring 2.25} {VDD 1} {XMD2C weak_n PD2 VDD PD3}}
    {ND2D VSS {PD3 0 VSS 0 ring 2.25} {VDD 1} {XMD2D weak_n PD3 VDD VSS -1}}
}]

# ------------------------------------------------------------------
#  each device placed once for every part
# ------------------------------------------------------------------
foreach dev [lsort [array names nets]] {
    set parts [dict get [size_of [lindex $nets($dev) 0]] parts]
    if {$placed($dev) != $parts} {
        error "$dev is placed $placed($dev) times, it has $parts parts"
    }
}
puts "$cell_name: [llength [array names nets]] devices placed"

# ------------------------------------------------------------------
#  straps over the arrays
# ------------------------------------------------------------------
# The nets of a pair sit mirrored about the arrays' centre line.
proc mid {offset} {
    global x_mid
    return [grid [expr {$x_mid + $offset}]]
}

strap INP [mid -1.0] {PU2 PU1 PR PU3 PU4 NU2 NU1 NU3 NU4}
strap INN [mid  1.0] {PU2 PU1 PR PU3 PU4 NU2 NU1 NU3 NU4}
strap DNP [mid -2.0] {NU2 NU1 NU3 NU4}
strap DNN [mid  2.0] {NU2 NU1 NU3 NU4}
strap DPP [mid -3.0] {PU2 PU1 PU3 PU4}
strap DPN [mid  3.0] {PU2 PU1 PU3 PU4}

strap SP1 [mid -6.0] {A2 PU1 PR}
strap SP2 [mid  6.0] {A1 PU2}
strap SP3 [mid -8.0] {A1 PU3}
strap SP4 [mid  8.0] {A1 PU4}

strap SN1 [mid -4.0] {NU1 B1 B2}
strap SN2 [mid  4.0] {NU2 B1 B2}
strap SN3 [mid -6.0] {NU3 B1 B2}
strap SN4 [mid  6.0] {NU4 B1 B2}

strap NT  [mid -7.0] {B1 B2}
strap NTS [mid -9.0] {B1 B2}
strap ICP [mid -6.0] {B3 B4}
strap VSS [grid [expr {$x_tail_n - 1.4}]] {B1 B2 B3 B4}

# deep n-well tap to VDD along the west edge
set x_spine [grid [expr {$edge_margin - 1.5}]]
set x_dnw_left [grid [expr {$x_mid - $dnw_half_x}]]
channel DNW VDD $y_dnw $x_spine $x_dnw_left
via1 $x_dnw_left $y_dnw
strap VDD $x_spine {A1 A2 DNW}

# ------------------------------------------------------------------
#  lane between the arrays and the loop block
# ------------------------------------------------------------------
# The loop's nets run on m4 from the power-on block to the lane, in the
# gap between its PMOS and NMOS rows.
set y_bus0 [grid [expr {$y_ns + [g switch_n gy] / 2.0 + 0.6}]]
proc bus_y {k} {
    global y_bus0 strap_space
    return [grid [expr {$y_bus0 + $k * $strap_space}]]
}

strap RD  [lane 0]  {PR B3 B4}
strap LA  [lane 1]  {A2 LP1 LP3 LP4 LN1 LN3 LN4}
strap RP  [lane 2]  {A2 LP2 LN2}
strap LS  [lane 3]  [list AF A2 LP0 LP1 LP2 LP3 LP4 LP5 @[bus_y 0]]
strap NL  [lane 4]  [list LP2 B1 @[bus_y 1]]
strap FB  [lane 5]  {AF B1}
strap RQ  [lane 6]  {A2 B3 B4}
strap NK  [lane 7]  {A2 B3 B4}
strap CQ  [lane 8]  {AF B2:track B4}
strap NT  [lane 9]  [list AF B2:track @[bus_y 2]]
strap NTS [lane 10] [list B1 @[bus_y 3]]

# loop NMOS sources and the loop PMOS drains to VSS
strap VSS [grid [expr {$x_stack - 3.2}]] {LP1 LP3 LP4 LN0 LN1 LN2 LN3 LN4 LN5}

# ------------------------------------------------------------------
#  power-on block wiring
# ------------------------------------------------------------------
proc por {offset} {
    global x_por
    return [grid [expr {$x_por + $offset}]]
}
set x_west [grid [expr {$xc_por - [g weak_p pitch] / 2.0}]]
set x_east [grid [expr {$xc_por + [g weak_p pitch] / 2.0}]]

# series stacks
strap VDD $x_west {PD4D}
strap PU3 $x_east {PD4D PD4C}
strap PU2 $x_west {PD4C PD4B}
strap PU1 $x_east {PD4B PD4A}
strap PD1 $x_east {ND2A ND2B}
strap PD2 $x_west {ND2B ND2C}
strap PD3 $x_east {ND2C ND2D}
strap VSS $x_west {ND2D}

# detector, inverters and switches
strap PY    $x_west    {PD4A PS NS}
strap PX    [por 2.17] {PS NS ND2A}
strap PZ    [por 4.8]  {PS NS}
strap POR   [por 6.93] {PS NS}
strap PTS   [por 10.3] {PS A1:gate}
strap RHB   [por 12.0] {PS NS}
strap ITAIL [por 13.0] {PS A2}
strap RH    [por 14.2] {PS NS}

# supplies of the block, and the stacks' gates
strap VSS [por 17.3] {LN0 LN5 PD4D:gate PD4C:gate PD4B:gate PD4A:gate NS:track ND2A:ring ND2B:ring ND2C:ring ND2D:ring B2}
strap VDD [por 18.1] {ND2A:gate ND2B:gate ND2C:gate ND2D:gate PS:track PD4D:ring PD4C:ring PD4B:ring PD4A:ring A2}

# loop nets to the lane on m4
strap LS  [por 9.2]   [list NS @[bus_y 0]]
strap NL  [por 10.49] [list NS @[bus_y 1]]
strap NT  [por 15.3]  [list NS @[bus_y 2]]
strap NTS [por 13.0]  [list NS @[bus_y 3]]
bus LS  [bus_y 0] [list [lane 3] [por 9.2]]
bus NL  [bus_y 1] [list [lane 4] [por 10.49]]
bus NT  [bus_y 2] [list [lane 9] [por 15.3]]
bus NTS [bus_y 3] [list [lane 10] [por 13.0]]

# ------------------------------------------------------------------
#  pins, in the schematic's port order
# ------------------------------------------------------------------
# The two nets of a pair leave from the same row, so that their wiring
# is mirrored.
select top cell
set extent  [box values]
set x_left  [lindex $extent 0]
set x_right [lindex $extent 2]

pin VDD   1  A2  -1 $x_left
pin VSS   2  B1  -1 $x_left
pin INP   3  NU2 -1 $x_left
pin INN   4  NU2 -1 $x_left
pin ITAIL 5  A2   1 $x_right
pin RH    6  PS   1 $x_right
pin RHB   7  PS   1 $x_right
pin DNP   8  NU1 -1 $x_left
pin DNN   9  NU1 -1 $x_left
pin DPP   10 PU1 -1 $x_left
pin DPN   11 PU1 -1 $x_left
pin ICN   12 B2  -1 $x_left
pin ICP   13 B4  -1 $x_left

check_wiring
draw_tracks

# ------------------------------------------------------------------
#  write
# ------------------------------------------------------------------
select top cell
puts "$cell_name: [box values] um"
file mkdir $out_dir
gds write $out_dir/$cell_name.gds
quit -noprompt
