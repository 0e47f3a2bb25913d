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
# instances that LVS merges in parallel) of nf fingers each. heads 1
# draws the gate contacts on one side only, the side of the gate's line.
#                type  W     L     parts nf    heads
set sizes {
    pair_p     {pfet  14    4     2     2}
    pair_n     {nfet  5.2   4     2     1}
    tail_p     {pfet  16    4     1     1}
    ref_p      {pfet  16    4     1     1}
    clamp_ref  {pfet  17    4     1     1}
    replica_p  {pfet  8     4     1     1}
    feedback_p {pfet  8     4     1     1     1}
    loop_p     {pfet  1.6   7.2   1     1     1}
    loop_nl    {pfet  2     7.2   1     1     1}
    tail_n     {nfet  2     4     1     1     1}
    diode_n    {nfet  2     4     1     1     1}
    loop_nl_n  {nfet  2     6     1     1     1}
    clamp_n    {nfet  8     4     1     1     1}
    sink_n     {nfet  16    4     2     1}
    loop_n     {nfet  1.6   16    1     1}
    loop_rp    {nfet  1.5   16    1     1}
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
    lassign [dict get $sizes $key] type width length parts nf heads
    if {$heads eq ""} {
        set heads 2
    }
    set finger [expr {double($width) / $parts / $nf}]
    set params [list w [grid $finger] l $length nf $nf]
    if {$type eq "nfet"} {
        set params [concat $params $nfet_extra]
    }
    return [dict create type sky130_fd_pr__${type}_g5v0d10v5 params $params parts $parts \
                        nf $nf finger $finger heads $heads]
}

# The generator names a cell by a 30-bit hash of its parameters and draws
# into an existing cell of that name, so two sizes that hash alike would
# share one merged cell. Every generated cell is checked against the
# parameters it was first made with.
proc generated {name params} {
    global generated_cells
    set def [instance list celldef $name]
    if {[info exists generated_cells($def)] && $generated_cells($def) ne $params} {
        error "$def is generated for both {$generated_cells($def)} and {$params}"
    }
    set generated_cells($def) $params
}

# Geometry of a generated device, measured once on a copy in a scratch
# cell: gx and gy (guard ring centre lines, the cell's FIXED_BBOX), ex
# (width of the bounding box, n-well included), pitch (source/drain contact
# pitch), gate_y (offset of the gate contact rows from the device centre)
# and strip_y (offset of the source and drain strips, which move off the
# centre when the gate has contacts on one side only). side 1 or -1 keeps
# only the top or bottom contacts.
proc measure {key {side 0}} {
    global cell_name geometry
    set name [expr {$side == 0 ? $key : "$key,$side"}]
    if {[info exists geometry($name)]} {
        return $geometry($name)
    }
    set size    [size_of $key]
    set contact [dict get $sky130::ruleset contact_size]
    set params  [dict get $size params]
    if {$side > 0} {
        lappend params botc 0
    } elseif {$side < 0} {
        lappend params topc 0
    }

    load ${cell_name}_scratch
    box values 0 0 0 0
    magic::gencell sky130::[dict get $size type] probe {*}$params guard 1
    generated probe [concat $params guard 1]
    set def    [instance list celldef probe]
    set ring   [instance list abutment probe]
    select cell probe
    set extent [box values]
    delete

    load $def
    select top cell
    box values -1000um -1000um 1000um 1000um
    select area pc
    set pc [select bbox]
    select clear
    select area mvndc
    select more area mvpdc
    set sd [select bbox]
    select clear
    load $cell_name

    if {$side == 0} {
        set gate_y [expr {[lindex $pc 3] - $contact / 2.0}]
    } else {
        set gate_y [expr {abs([lindex $pc 1] + [lindex $pc 3]) / 2.0}]
    }
    set nf [dict get $size nf]
    set geometry($name) [dict merge $size [dict create \
        params $params side $side \
        gx [expr {[lindex $ring 2] - [lindex $ring 0]}] \
        gy [expr {[lindex $ring 3] - [lindex $ring 1]}] \
        ex [expr {[lindex $extent 2] - [lindex $extent 0]}] \
        pitch [expr {([lindex $sd 2] - [lindex $sd 0] - $contact) / $nf}] \
        gate_y $gate_y \
        strip_y [expr {([lindex $sd 1] + [lindex $sd 3]) / 2.0}]]]
    return $geometry($name)
}

# Place a generated device, with m1 on both ring sides, centred at (cx, cy).
# flip = -1 mirrors it left to right, so that contact 0 (a drain) lies east.
proc device {name key cx cy flip {side 0}} {
    global devices
    set geometry [measure $key $side]
    set left   [grid [expr {$cx - [dict get $geometry gx] / 2.0}]]
    set bottom [grid [expr {$cy - [dict get $geometry gy] / 2.0}]]
    box values [um $left] [um $bottom] [um $left] [um $bottom]
    set params [concat [dict get $geometry params] guard 1 viagl 100 viagr 100]
    magic::gencell sky130::[dict get $geometry type] $name {*}$params
    generated $name $params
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
    if {[dict get $d side] * $side < 0} {
        error "$name has no gate contacts on side $side"
    }
    return [grid [expr {[dict get $d cy] + $side * [dict get $d gate_y]}]]
}

proc ring_x {name side} {
    global devices
    set d $devices($name)
    return [grid [expr {[dict get $d cx] + $side * [dict get $d gx] / 2.0}]]
}

# m1 from the gate contacts along a source or drain strip: a dummy's
# gate to its source, or a diode's gate to its drain.
proc gate_to_strip {name k} {
    global devices m1_width
    set d $devices($name)
    set nf [dict get $d nf]
    set yg [gate_y $name [expr {[dict get $d side] < 0 ? -1 : 1}]]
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
proc terminal {row net x y reach {strip_y 0}} {
    global rows
    set offset [expr {abs($y - [dict get $rows($row) y] - $strip_y)}]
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

# A row places its slots from x0 to the east, centred on y. Rings of one
# height abut, and a slot of another height keeps row_gap from its
# neighbour. tracks gives each source, drain and body net its m2 track in
# pitches from the centre, gates each gate net its contact row (1 top,
# -1 bottom), drawn as one line at the outermost contacts. A slot is
# {DEVICE SIZE DRAIN GATE SOURCE ?FLIP?}, or {- SIZE} for a dummy, which
# has every terminal on the body.
proc row {name x0 y body tracks gates slots} {
    global rows placed nets row_gap track_width
    set rows($name) [dict create y $y tracks $tracks gates $gates body $body rings {} x0 $x0]
    set x $x0
    set index 0
    set previous {}
    set gate_off 0.0
    set dummy_side [expr {[llength $gates] && [lsearch -exact [dict values $gates] 1] < 0 ? -1 : 1}]
    set sides {}
    foreach slot $slots {
        lassign $slot dev key drain gate
        set side 0
        if {[dict get [size_of $key] heads] == 1} {
            if {$dev eq "-" || ![dict exists $gates $gate]} {
                set side $dummy_side
            } else {
                set side [dict get $gates $gate]
            }
        }
        lappend sides $side
        set gate_off [expr {max($gate_off, [dict get [measure $key $side] gate_y])}]
    }
    dict set rows($name) gate_off $gate_off
    foreach slot $slots side $sides {
        lassign $slot dev key drain gate source flip
        if {$flip eq ""} {
            set flip 1
        }
        set geometry [measure $key $side]
        set gx [dict get $geometry gx]
        set gy [dict get $geometry gy]
        if {$previous eq ""} {
            dict set rows($name) gy $gy
        } elseif {abs($gy - $previous) > 0.003} {
            set x [expr {$x + $row_gap}]
        }
        dict set rows($name) gy [expr {max([dict get $rows($name) gy], $gy)}]
        set previous $gy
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
        device $inst $key $cx $y $flip $side
        set reach [expr {[dict get $geometry finger] / 2.0}]
        set strip_y [dict get $geometry strip_y]
        set nf [dict get $geometry nf]

        if {$dev eq "-"} {
            for {set k 0} {$k <= $nf} {incr k} {
                terminal $name $body [contact_x $inst $k] [track_of $name $body] $reach $strip_y
            }
            gate_to_strip $inst 1
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                set net [expr {$k % 2 ? $source : $drain}]
                if {$net eq $gate && ![dict exists $tracks $net]} continue
                terminal $name $net [contact_x $inst $k] [track_of $name $net] $reach $strip_y
            }
            if {$drain eq $gate} {
                gate_to_strip $inst 0
            }
            if {[dict exists $gates $gate]} {
                set side [dict get $gates $gate]
                set y_line [grid [expr {$y + $side * [dict get $rows($name) gate_off]}]]
                for {set j 0} {$j < $nf} {incr j} {
                    set xg [finger_x $inst $j]
                    set yg [gate_y $inst $side]
                    via1 $xg $yg x
                    # A device of another height reaches the row's gate line by an m2
                    # jog as wide as a via2 pad, which leaves no notch between pads.
                    if {abs($yg - $y_line) > 0.003} {
                        path metal2 0.37 [list $xg $yg $xg $y_line]
                    }
                    segment $name $gate $y_line $xg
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

proc row_width {slots} {
    global row_gap
    set width 0.0
    set previous {}
    foreach slot $slots {
        set geometry [measure [lindex $slot 1]]
        set gy [dict get $geometry gy]
        if {$previous ne "" && abs($gy - $previous) > 0.003} {
            set width [expr {$width + $row_gap}]
        }
        set width [expr {$width + [dict get $geometry gx]}]
        set previous $gy
    }
    return $width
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

# A gate line or track carried on to the near end of the same net's line
# in another row at the same height, so that the two read as one.
proc bridge {net kind from to} {
    global segments
    lassign [net_rows_y $from:$kind $net] from found
    set y [lindex $found 0]
    set key [list $to $net $y]
    if {![info exists segments($key)]} {
        error "$to has no $kind line of $net at y $y"
    }
    lassign $segments([list $from $net $y]) a1 a2
    lassign $segments($key) b1 b2
    segment $from $net $y [expr {$b1 > $a2 ? $b1 : $b2}]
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

# A gate net keeps off its own stage's drain, so that no Miller coupling
# is added inside the gm control. Their m2 lines stay 0.8 um apart and
# their m3 straps 1.0 um, which leaves one other line between them.
proc check_stages {} {
    global segments straps stages
    set lines {}
    foreach key [array names segments] {
        lassign $key row net y
        lappend lines [list $net $y {*}$segments($key) $row]
    }
    foreach a $lines {
        lassign $a net y x1 x2 row
        foreach b $lines {
            lassign $b net2 v u1 u2 row2
            if {[lsearch -exact $stages [list $net $net2]] < 0} continue
            if {abs($v - $y) < 0.8 && $u1 < $x2 && $x1 < $u2} {
                error "m2 gate $net ($row, y $y) runs beside its drain $net2 ($row2, y $v)"
            }
        }
    }
    foreach a $straps {
        lassign $a net x y1 y2
        foreach b $straps {
            lassign $b net2 u v1 v2
            if {[lsearch -exact $stages [list $net $net2]] < 0} continue
            if {abs($u - $x) < 1.0 && $v1 < $y2 && $y1 < $v2} {
                error "m3 gate $net at x $x runs beside its drain $net2 at x $u"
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
# The arrays share one centre line x_mid. From the bottom: N tail band
# (loop sinks, then tails), N pairs, P tails, P pairs, each tail band
# under its pairs. East of a lane of long straps lie the gm control block
# with the loop NMOS under it, the replica mirrors beside the P tails and
# the power-on detector beside the P pairs.
set p_cols      6
set n_cols      6
set tail_cols   5
set sink_cols   7

# gate and drain of one stage, kept apart by check_stages
set stages {
    {NL FB} {FB LS} {FB NY} {NK NY} {NT ICN} {RP NL} {POR LS} {POR NL}
    {RD RQ} {RD ICP} {RQ RP} {NT SN1} {NTS SN2} {NTS SN3} {NTS SN4}
}

# The loop and clamp references sit either side of the tail reference
# XMPR in the middle of the row, then the unit-1 tails, then the clamp
# references beyond the ends of A1, so that A1 abuts the tails and
# references of A2. The row is symmetric about XMPR.
set a2_slots {
    {-      clamp_ref}
    {XMRKA  clamp_ref  NK    ITAIL VDD}
    {-      tail_p}
    {XMTP1A tail_p     SP1   ITAIL VDD}
    {XMTP1B tail_p     SP1   ITAIL VDD}
    {XMTP1C tail_p     SP1   ITAIL VDD}
    {XMRC   ref_p      LA    ITAIL VDD}
    {XMPR   ref_p      ITAIL ITAIL VDD}
    {XMRD   ref_p      LS    ITAIL VDD}
    {XMTP1D tail_p     SP1   ITAIL VDD}
    {XMTP1E tail_p     SP1   ITAIL VDD}
    {XMTP1F tail_p     SP1   ITAIL VDD}
    {-      tail_p}
    {XMRKB  clamp_ref  NK    ITAIL VDD}
    {XMRKC  clamp_ref  NK    ITAIL VDD}
}
set a1_slots {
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

# ring height of a size as rows draw it, with one-sided gate contacts
# where the size asks for them
proc h {key} {
    set side [expr {[dict get [size_of $key] heads] == 1 ? 1 : 0}]
    return [dict get [measure $key $side] gy]
}

proc row_height {slots} {
    set height 0.0
    foreach slot $slots {
        set height [expr {max($height, [h [lindex $slot 1]])}]
    }
    return $height
}

set x_mid       [grid [expr {$edge_margin + [row_width $a2_slots] / 2.0}]]
set x_a2        [grid [expr {$x_mid - [row_width $a2_slots] / 2.0}]]
set x_tail_p    [grid [expr {$x_mid - [row_width $a1_slots] / 2.0}]]
set x_tail_n    [grid [expr {$x_mid - $tail_cols * [g tail_n gx] / 2.0}]]
set x_sink      [grid [expr {$x_mid - $sink_cols * [g sink_n gx] / 2.0}]]
set x_pairs_p   [grid [expr {$x_mid - $p_cols * [g pair_p gx] / 2.0}]]
set x_pairs_n   [grid [expr {$x_mid - $n_cols * [g pair_n gx] / 2.0}]]
set a2_height   [row_height $a2_slots]

# N band: loop sinks at the bottom, four tail rows under the N pairs
set y_b6        [grid [expr {[h sink_n] / 2.0 + 0.5}]]
set y_b5        [grid [expr {$y_b6 + [h sink_n]}]]
set y_b4        [grid [expr {$y_b5 + [h sink_n] / 2.0 + $row_gap + [h tail_n] / 2.0}]]
set y_b3        [grid [expr {$y_b4 + [h tail_n]}]]
set y_b2        [grid [expr {$y_b3 + [h tail_n]}]]
set y_b1        [grid [expr {$y_b2 + [h tail_n]}]]
set ring_b1_top [expr {$y_b1 + [h tail_n] / 2.0}]

# N pairs in deep n-well, one p-well a unit
set n_pitch     [expr {[h pair_n] + $split_gap}]
set dnw_half_x  [expr {$n_cols * [g pair_n gx] / 2.0 + $dnw_tap_offset}]
set dnw_half_y  [expr {(4 * [h pair_n] + 3 * $split_gap) / 2.0 + $dnw_tap_offset}]
set y_dnw       [grid [expr {$ring_b1_top + $dnw_to_ring + $dnw_outer + $dnw_half_y}]]
set dnw_top     [expr {$y_dnw + $dnw_half_y + $dnw_edge}]
set dnw_right   [expr {$x_mid + $dnw_half_x + $dnw_edge}]

# P tail band
set y_a2        [grid [expr {$dnw_top + $dnw_to_nwell + ([g tail_p ex] - [g tail_p gx]) / 2.0 + $a2_height / 2.0}]]
set y_a1        [grid [expr {$y_a2 + [h tail_p]}]]

# P pairs and replica, bottom row first
set y_u4        [grid [expr {$y_a1 + [h tail_p] / 2.0 + $well_gap + [h pair_p] / 2.0}]]
set y_u3        [grid [expr {$y_u4 + [h pair_p] + $well_gap}]]
set y_r         [grid [expr {$y_u3 + [h pair_p] + $well_gap}]]
set y_u1        [grid [expr {$y_r + [h pair_p]}]]
set y_u2        [grid [expr {$y_u1 + [h pair_p] + $well_gap}]]

# Lane: the tail band's NT and NTS straps, then the long straps in this
# order. A gate and its stage's drain never take neighbouring lanes, and
# LS keeps a free lane to its only neighbour.
set x_nts       [grid [expr {$x_mid + $tail_cols * [g tail_n gx] / 2.0 + 1.0}]]
set x_nt        [grid [expr {$x_nts + 1.0}]]
set lanes       {RH RHB RD NK RQ LA RP VSS - LS}
proc lane {net} {
    global lanes x_nt strap_space
    set index [lsearch -exact $lanes $net]
    if {$index < 0} {
        error "no lane for $net"
    }
    return [grid [expr {$x_nt + 1.0 + $index * $strap_space}]]
}
set x_c         [grid [expr {[lane LS] + 0.9}]]

# ------------------------------------------------------------------
#  P tails, references and replica mirrors
# ------------------------------------------------------------------
row A2 $x_a2 $y_a2 VDD {VDD 0 SP1 1 LA 2 NK 3 LS -1} {ITAIL 1} $a2_slots
row A1 $x_tail_p $y_a1 VDD {VDD 0 SP2 1 SP3 2 SP4 3} {PTS 1} $a1_slots
join_rows A2 A1

# XMRP0 and XMRP1 in halves, ABBA, beside the P tails
row AR [grid [expr {[dict get $rows(A2) x1] + $row_gap}]] $y_a2 VDD {VDD 0 RP -3} {RQ 1} {
    {-      replica_p}
    {XMRP0A replica_p  RQ    RQ    VDD}
    {XMRP1A replica_p  RP    RQ    VDD}
    {XMRP1B replica_p  RP    RQ    VDD}
    {XMRP0B replica_p  RQ    RQ    VDD}
    {-      replica_p}
}
extend A2 VDD [dict get $rows(AR) x0]

# ------------------------------------------------------------------
#  pair units
# ------------------------------------------------------------------
# A unit row is four pair halves between end dummies, on their own source.
# The pair's drains take the tracks either side of the source, the
# replica's the next one up. The last two halves take flip.
set pair_tracks {DPP 1 DPN -1 DNP 1 DNN -1 RD 2}

proc unit {name key x0 y source flip halves} {
    global pair_tracks
    set tracks [list $source 0]
    set slots  [list [list - $key]]
    set pair   {}
    set index  0
    foreach half $halves {
        lassign $half dev drain gate
        set offset [dict get $pair_tracks $drain]
        dict set tracks $drain $offset
        if {abs($offset) == 1 && [lsearch -exact $pair $half] < 0} {
            lappend pair $half
        }
        lappend slots [list $dev $key $drain $gate $source [expr {$index < 2 ? 1 : $flip}]]
        incr index
    }
    lappend slots [list - $key]
    row $name $x0 $y $source $tracks {INP 1 INN -1} $slots
    match_pair $name {*}$pair
}

proc p_unit {name y source halves} {
    global x_pairs_p
    unit $name pair_p $x_pairs_p $y $source 1 $halves
}

proc n_unit {name y source halves} {
    global x_pairs_n
    unit $name pair_n $x_pairs_n $y $source -1 $halves
}

# P units in their own n-wells. The replica shares unit 1's well and
# source, and rows PU1 and PR hold pair 1 and the replica crosswise, so
# that all four devices share one centroid.
p_unit PU2 $y_u2 SP2 {{XMP2A DPP INP} {XMP2B DPN INN} {XMP2B DPN INN} {XMP2A DPP INP}}
p_unit PU1 $y_u1 SP1 {{XMP1A DPP INP} {XMP1B DPN INN} {XMRA RD INP} {XMRB RD INN}}
p_unit PR  $y_r  SP1 {{XMRB RD INN} {XMRA RD INP} {XMP1B DPN INN} {XMP1A DPP INP}}
p_unit PU3 $y_u3 SP3 {{XMP3A DPP INP} {XMP3B DPN INN} {XMP3B DPN INN} {XMP3A DPP INP}}
p_unit PU4 $y_u4 SP4 {{XMP4A DPP INP} {XMP4B DPN INN} {XMP4B DPN INN} {XMP4A DPP INP}}
join_rows PR PU1

# n-well strips split the deep n-well into one p-well a unit. The NMOS
# generator's p-well reaches 0.325 um past its ring, so rings 1.45 um apart
# overlap a 0.84 um strip and Magic's GDS output reports that parent and
# child disagree on NWELL. At 1.5 um they clear it.
deep_nwell ${cell_name}_dnw $x_mid $y_dnw [expr {2 * $dnw_half_x}] [expr {2 * $dnw_half_y}] \
    [list -$n_pitch 0 $n_pitch]

set y_n4 [grid [expr {$y_dnw - 1.5 * $n_pitch}]]
n_unit NU2 [grid [expr {$y_n4 + 3 * $n_pitch}]] SN2 {{XMN2A DNP INP} {XMN2B DNN INN} {XMN2B DNN INN} {XMN2A DNP INP}}
n_unit NU1 [grid [expr {$y_n4 + 2 * $n_pitch}]] SN1 {{XMN1A DNP INP} {XMN1B DNN INN} {XMN1B DNN INN} {XMN1A DNP INP}}
n_unit NU3 [grid [expr {$y_n4 + $n_pitch}]]     SN3 {{XMN3A DNP INP} {XMN3B DNN INN} {XMN3B DNN INN} {XMN3A DNP INP}}
n_unit NU4 $y_n4                                SN4 {{XMN4A DNP INP} {XMN4B DNN INN} {XMN4B DNN INN} {XMN4A DNP INP}}

# ------------------------------------------------------------------
#  N tails and loop sinks
# ------------------------------------------------------------------
# Four rows of three on the arrays' centre line. Each unit has one part
# in each column, so all four centroids lie on the centre line, within a
# sixth of a row of the band's middle. The strips reach four tracks, the
# outer ones 0.64 um off the centre, so a row holds at most three units.
# VSS takes the bottom track beside NTS, and SN1 never the top one beside
# NT.
row B1 $x_tail_n $y_b1 VSS {VSS -1.49 SN1 -0.5 SN3 0.5 SN4 1.49} {NT 1 NTS -1} {
    {-      tail_n}
    {XMTN3A tail_n     SN3   NTS   VSS}
    {XMTN1A tail_n     SN1   NT    VSS}
    {XMTN4A tail_n     SN4   NTS   VSS}
    {-      tail_n}
}
row B2 $x_tail_n $y_b2 VSS {VSS -1.49 SN2 -0.5 SN4 0.5 SN3 1.49} {NT 1 NTS -1} {
    {-      tail_n}
    {XMTN2A tail_n     SN2   NTS   VSS}
    {XMTN4B tail_n     SN4   NTS   VSS}
    {XMTN3B tail_n     SN3   NTS   VSS}
    {-      tail_n}
}
row B3 $x_tail_n $y_b3 VSS {VSS -1.49 SN1 -0.5 SN2 0.5} {NT 1 NTS -1} {
    {-      tail_n}
    {XMTN1B tail_n     SN1   NT    VSS}
    {XMTN2B tail_n     SN2   NTS   VSS}
    {XMTN2C tail_n     SN2   NTS   VSS}
    {-      tail_n}
}
row B4 $x_tail_n $y_b4 VSS {VSS -1.49 SN1 -0.5 SN4 0.5 SN3 1.49} {NT 1 NTS -1} {
    {-      tail_n}
    {XMTN4C tail_n     SN4   NTS   VSS}
    {XMTN3C tail_n     SN3   NTS   VSS}
    {XMTN1C tail_n     SN1   NT    VSS}
    {-      tail_n}
}
join_rows B2 B1
join_rows B3 B2
join_rows B4 B3

# The replica current sinks are split in halves over two rows, each
# device mirrored about the group's centre. VSS takes the track beside
# the RD gates, whose stages drain into RQ and ICP.
row B5 $x_sink $y_b5 VSS {VSS 2 ICP -1 RQ -2} {RD 1} {
    {-      sink_n}
    {XMRN0A sink_n     RD    RD    VSS}
    {XMRN1  sink_n     RQ    RD    VSS}
    {XMRN0B sink_n     RD    RD    VSS}
    {XMCP   sink_n     ICP   RD    VSS}
    {XMRN0C sink_n     RD    RD    VSS}
    {-      sink_n}
}
row B6 $x_sink $y_b6 VSS {VSS 2 ICP -1 RQ -2} {RD 1} {
    {-      sink_n}
    {XMRN0C sink_n     RD    RD    VSS   -1}
    {XMCP   sink_n     ICP   RD    VSS   -1}
    {XMRN0B sink_n     RD    RD    VSS   -1}
    {XMRN1  sink_n     RQ    RD    VSS   -1}
    {XMRN0A sink_n     RD    RD    VSS   -1}
    {-      sink_n}
}
join_rows B6 B5

# ------------------------------------------------------------------
#  gm control block
# ------------------------------------------------------------------
# Five rows on one centre line x_cc, from the bottom: clamp pairs, NT and
# NKS diodes (level with tail row B1, whose NT gates run straight on),
# FB mirrors, loop PMOS in the LS well, NL mirror. Each group is common
# centroid between end dummies: XMCN, XMF3 and the clamp row's middle
# dummy mark the centres.
set cd_slots {
    {-      diode_n}
    {XMK5A  diode_n    NT    NT    VSS}
    {XMK7A  diode_n    NKS   NKS   VSS}
    {XMK7B  diode_n    NKS   NKS   VSS}
    {XMCN   diode_n    ICN   NT    VSS}
    {XMK5B  diode_n    NT    NT    VSS}
    {XMK5C  diode_n    NT    NT    VSS}
    {XMK7C  diode_n    NKS   NKS   VSS}
    {-      diode_n}
}
set ck_slots {
    {-      clamp_n}
    {XMK2A  clamp_n    NY    NK    NT}
    {XMK0A  clamp_n    NK    NK    NKS}
    {XMK0B  clamp_n    NK    NK    NKS}
    {-      clamp_n}
    {XMK2B  clamp_n    NY    NK    NT}
    {XMK2C  clamp_n    NY    NK    NT}
    {XMK0C  clamp_n    NK    NK    NKS}
    {-      clamp_n}
}
set cf_slots {
    {-      feedback_p}
    {XMF2A  feedback_p FB    FB    VDD}
    {XMK4A  feedback_p NY    FB    VDD}
    {XMK4B  feedback_p NY    FB    VDD}
    {XMF3   feedback_p LS    FB    VDD}
    {XMF2B  feedback_p FB    FB    VDD}
    {XMF2C  feedback_p FB    FB    VDD}
    {XMK4C  feedback_p NY    FB    VDD}
    {-      feedback_p}
}
set cp_slots {
    {-      loop_p}
    {XML2A  loop_p     VSS   LA    LS}
    {XML3   loop_nl    NL    RP    LS}
    {XML2B  loop_p     VSS   LA    LS}
    {XML2C  loop_p     VSS   LA    LS}
    {-      loop_p}
}
set cl_group {
    {-      loop_nl_n}
    {XMF1A  loop_nl_n  FB    NL    VSS}
    {XML5   loop_nl_n  NL    NL    VSS}
    {XMF1B  loop_nl_n  FB    NL    VSS}
    {XMF1C  loop_nl_n  FB    NL    VSS}
    {-      loop_nl_n}
}
set cl_slots [concat {{XMSU detect_n LS POR NL}} $cl_group]

# Range switches of the N tails at the west end of the diode row, set low
# enough that tail row B1's NT gates pass over their RHB gates. Their
# gates are static, so RH and RHB may run beside NTS.
set y_sn [grid [expr {$y_b1 + [dict get $rows(B1) gate_off] - 0.43 - [dict get [measure switch_n] gate_y]}]]
row SN $x_c $y_sn VSS {VSS 0.5 NTS -0.5 NT -0.5} {RHB 1 RH -1} {
    {XMSN2  switch_n   NTS   RHB   VSS   -1}
    {XMSN1  switch_n   NTS   RH    NT}
}

set x_cd        [grid [expr {[dict get $rows(SN) x1] + $row_gap}]]
set x_cc        [grid [expr {$x_cd + [row_width $cd_slots] / 2.0}]]
set y_ck        [grid [expr {$y_b1 - [h diode_n] / 2.0 - [h clamp_n] / 2.0}]]
set y_cf        [grid [expr {$y_b1 + [h diode_n] / 2.0 + $np_gap + [h feedback_p] / 2.0}]]
set y_cp        [grid [expr {$y_cf + [h feedback_p] / 2.0 + $well_gap + [row_height $cp_slots] / 2.0}]]
set y_cl        [grid [expr {$y_cp + [row_height $cp_slots] / 2.0 + $np_gap + [row_height $cl_slots] / 2.0}]]

row CD $x_cd $y_b1 VSS {VSS 0.5 ICN -0.5} {NT 1 NKS -1} $cd_slots
row CK $x_cd $y_ck VSS {NY 8 NT 3 NKS -3 VSS -8} {NK -1} $ck_slots
join_rows CK CD
row CF [grid [expr {$x_cc - [row_width $cf_slots] / 2.0}]] $y_cf VDD {VDD 2 NY -1 LS -4} {FB 1} $cf_slots
row CP [grid [expr {$x_cc - [row_width $cp_slots] / 2.0}]] $y_cp LS {NL 1 LS 0 VSS -1} {LA 1 RP -1} $cp_slots
row CL [grid [expr {$x_cc + [row_width $cl_group] / 2.0 - [row_width $cl_slots]}]] $y_cl VSS {VSS 1.5 NL 0.5 LS -0.5 FB -1.5} {NL 1 POR -1} $cl_slots

if {$y_cl + [row_height $cl_slots] / 2.0 + $np_gap > $y_a2 - $a2_height / 2.0} {
    error "the NL row reaches up into the P tail band"
}
foreach name {CF CP} {
    if {[dict get $rows($name) x0] - $p_well < $dnw_right + $dnw_to_nwell} {
        error "$name is closer than nwell.7 allows to the deep n-well"
    }
}

# The groups' centroids, from the placed positions
proc centroid {pattern} {
    global devices
    set sum 0.0
    set count 0
    foreach name [array names devices $pattern] {
        set sum [expr {$sum + [dict get $devices($name) cx]}]
        incr count
    }
    return [expr {$sum / $count}]
}
foreach {group centre} {XMF2? XMF3 XMK4? XMF3 XMK2? CK_dummy4 XMK0? CK_dummy4 XMK5? XMCN XMK7? XMCN} {
    if {abs([centroid $group] - [centroid $centre]) > 0.003} {
        error "$group is centred at [centroid $group], not on $centre at [centroid $centre]"
    }
}

# loop NMOS under the clamp row, the single device among the three
# parallel ones, with a dummy at both ends
set x_stack     [grid [expr {$x_c + [g loop_n gx] / 2.0}]]
set y_ln_top    [grid [expr {$y_ck - [h clamp_n] / 2.0 - $row_gap}]]
set y_ln_bottom [stack $x_stack $y_ln_top {
    {LN0 VSS {VSS 0} {}     {-     loop_n}}
    {LN1 VSS {VSS 0} {LA 1} {XML1A loop_n  LA LA VSS}}
    {LN2 VSS {VSS 0} {RP 1} {XML4  loop_rp RP RP VSS}}
    {LN3 VSS {VSS 0} {LA 1} {XML1B loop_n  LA LA VSS}}
    {LN4 VSS {VSS 0} {LA 1} {XML1C loop_n  LA LA VSS}}
    {LN5 VSS {VSS 0} {}     {-     loop_n}}
}]
if {$y_ln_bottom < 0.2} {
    error "the loop NMOS stack reaches below the cell"
}

# ------------------------------------------------------------------
#  power-on detector and range switches of the P tails
# ------------------------------------------------------------------
# Series stacks of the weak pull-up and pull-down, with the small devices
# in one PMOS and one NMOS row between them, beside the P pairs. The
# stacks' strips are too short for a body track, so the rings tie on a
# track of their own.
set x_por       [grid [expr {$x_mid + $p_cols * [g pair_p gx] / 2.0 + $p_well + $well_gap}]]
set xc_por      [grid [expr {$x_por + [g weak_p gx] / 2.0}]]
set y_por_top   [grid [expr {$y_u2 + [h pair_p] / 2.0}]]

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
row NS $x_small $y_ns VSS {VSS 0.5 PY -0.5 PZ -0.5 POR -0.5} {PX 1 PY -1 PZ 1} {
    {XMD3   detect_n   PY    PX    VSS   -1}
    {XMI2   switch_n   PZ    PY    VSS}
    {XMI4   switch_n   POR   PZ    VSS}
}

set y_pd_top    [grid [expr {$y_ns - [g switch_n gy] / 2.0 - 1.0}]]
set y_pd_bottom [stack $xc_por $y_pd_top {
    {ND2A VSS {PX 0 PD1 0 ring 2.25}  {VDD 1} {XMD2A weak_n PX  VDD PD1}}
    {ND2B VSS {PD1 0 PD2 0 ring 2.25} {VDD 1} {XMD2B weak_n PD1 VDD PD2 -1}}
    {ND2C VSS {PD2 0 PD3 0 ring 2.25} {VDD 1} {XMD2C weak_n PD2 VDD PD3}}
    {ND2D VSS {PD3 0 VSS 0 ring 2.25} {VDD 1} {XMD2D weak_n PD3 VDD VSS -1}}
}]
if {$y_pd_bottom < $y_a1 + [h tail_p] / 2.0 + 1.0 || $y_pd_bottom < $y_a2 + [h replica_p] / 2.0 + $np_gap} {
    error "the power-on block reaches down into the P tail band"
}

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
strap DPP [mid -3.0] {PU2 PU1 PR PU3 PU4}
strap DPN [mid  3.0] {PU2 PU1 PR PU3 PU4}

strap SP1 [mid -6.0] {A2 PU1 PR}
strap SP2 [mid  6.0] {A1 PU2}
strap SP3 [mid -8.0] {A1 PU3}
strap SP4 [mid  8.0] {A1 PU4}

strap SN1 [mid -4.0] {NU1 B1 B3 B4}
strap SN2 [mid  4.0] {NU2 B2 B3}
strap SN3 [mid -6.0] {NU3 B1 B2 B4}
strap SN4 [mid  6.0] {NU4 B1 B2 B4}

strap NT  $x_nt  {B1:gate B3:gate B4:gate}
strap NTS $x_nts {B1:gate B2:gate B3:gate B4:gate SN:track}
strap ICP [mid -6.0] {B5 B6}
strap VSS [grid [expr {$x_sink - 1.4}]] {B1 B2 B3 B4 B5 B6}

# deep n-well tap to VDD along the west edge
set x_spine [grid [expr {$edge_margin - 1.5}]]
set x_dnw_left [grid [expr {$x_mid - $dnw_half_x}]]
channel DNW VDD $y_dnw $x_spine $x_dnw_left
via1 $x_dnw_left $y_dnw
strap VDD $x_spine {A1 A2 DNW}

# ------------------------------------------------------------------
#  lane between the arrays and the control block
# ------------------------------------------------------------------
# RH, RHB and POR come over from the power-on block on m4, above the
# P tails.
set y_bus0 [grid [expr {$y_a1 - [h tail_p] / 2.0 + 2.0}]]
proc bus_y {k} {
    global y_bus0 strap_space
    return [grid [expr {$y_bus0 + $k * $strap_space}]]
}

strap RH  [lane RH]  [list SN @[bus_y 1]]
strap RHB [lane RHB] [list SN @[bus_y 2]]
strap RD  [lane RD]  {PU1 PR B5 B6}
strap NK  [lane NK]  {A2 CK}
strap RQ  [lane RQ]  {B5 B6 AR}
strap LA  [lane LA]  {A2 CP LN1 LN3 LN4}
strap LS  [lane LS]  {A2 CP CL}
strap RP  [lane RP]  {AR CP LN2}
strap VSS [lane VSS] {B5 B6 LN0 LN1 LN2 LN3 LN4 LN5 CK CD SN CP CL}

# ------------------------------------------------------------------
#  control block wiring
# ------------------------------------------------------------------
# Tail row B1's NT gates run on into the diode row, past the switch that
# joins NT and NTS.
bridge NT gate B1 CD
strap NT  [contact_x XMSN1 1] {SN:track B1:gate}

# clamp pairs to their diodes, and the tail master's feed
strap NT  [contact_x XMK2A 1] {CK:track CD:gate}
strap NKS [contact_x XMK0A 1] {CK:track CD:gate}
strap NY  [contact_x XMK2B 0] {CF:track CK:track}

# feedback and loop nodes
strap FB  [contact_x XMF1B 0] {CF:gate CL:track}
strap LS  [contact_x XMF3 0]  {CF:track CP:track}
strap NL  [contact_x XML3 0]  {CP:track CL:track}

# supply of the FB mirrors, and the power-up switch's gate
strap VDD [ring_x CF_dummy8 1] {CF AR}
strap POR [finger_x XMSU 0] [list CL:gate @[bus_y 0]]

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
strap POR   [por 6.93] [list PS NS @[bus_y 0]]
strap PTS   [por 10.3] {PS A1:gate}
strap RHB   [por 12.0] [list PS @[bus_y 2]]
strap ITAIL [por 13.0] {PS A2}
strap RH    [por 14.2] [list PS @[bus_y 1]]
bus POR [bus_y 0] [list [finger_x XMSU 0] [por 6.93]]
bus RH  [bus_y 1] [list [lane RH] [por 14.2]]
bus RHB [bus_y 2] [list [lane RHB] [por 12.0]]

# supplies of the block and the stacks' gates
strap VSS [por 17.3] {PD4D:gate PD4C:gate PD4B:gate PD4A:gate NS:track ND2A:ring ND2B:ring ND2C:ring ND2D:ring CL}
strap VDD [por 18.1] {ND2A:gate ND2B:gate ND2C:gate ND2D:gate PS:track PD4D:ring PD4C:ring PD4B:ring PD4A:ring AR}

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
pin ICN   12 CD   1 $x_right
pin ICP   13 B6  -1 $x_left

check_wiring
check_stages
draw_tracks

# ------------------------------------------------------------------
#  write
# ------------------------------------------------------------------
select top cell
puts "$cell_name: [box values] um"
file mkdir $out_dir
gds write $out_dir/$cell_name.gds
quit -noprompt
