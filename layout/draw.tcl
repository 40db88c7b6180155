# ---------------------------------------------------------------------------
# DRAWING RULES

# 5 nm grid; wires are metal1 across channels and metal2 along them
set pitch 0.5
set edge 0.8
set gap 0.8
set wire 0.2
set track_width 0.3

proc grid {v} {expr {int(round($v / 0.005))}}

# Items sit on the grid: a via painted off it can round below the size that
# Magic needs to write its cut, and the cut is silently left out.
proc on_grid {v} {expr {round($v / 0.005) * 0.005}}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc square {layer x y half {half_y ""}} {
    if {$half_y eq ""} {set half_y $half}
    rect $layer [expr {$x - $half}] [expr {$y - $half_y}] [expr {$x + $half}] [expr {$y + $half_y}]
}

proc via1 {x y {m1_half_x 0.16} {m1_half_y 0.16}} {
    square metal1 $x $y $m1_half_x $m1_half_y
    square metal2 $x $y 0.13 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.21
    square metal4 $x $y 0.21
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square metal4 $x $y 0.65
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

# Stacking mcon under via1 is avoided: the via sits 0.4 um off the tap
proc tap_via {x y direction} {
    set via_y [expr {$direction eq "up" ? $y + 0.4 : $y - 0.4}]
    rect metal1 [expr {$x - 0.16}] [expr {min($y, $via_y) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $via_y) + 0.16}]
    square viali $x $y 0.085
    via1 $x $via_y
    return $via_y
}

# A 0.41 um tap with a 0.17 um contact strip down its middle (licon.5, li.5)
proc tap_ring {x0 y0 x1 y1 diffusion contact} {
    foreach {ax ay bx by} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        foreach layer [list $diffusion locali] {
            rect $layer [expr {$ax - 0.205}] [expr {$ay - 0.205}] [expr {$bx + 0.205}] [expr {$by + 0.205}]
        }
        rect $contact [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
    }
}

# ---------------------------------------------------------------------------
# DEVICE GENERATORS

# Each view is written once, into the scratch folder, for cell_geometry.
# Generators that clamp a size only print a warning on stderr, so any
# stderr output during generation stops the script.
proc generate {instance device args} {
    global generator_messages generated_count
    set generator_messages {}
    rename ::puts ::puts_unfiltered
    proc ::puts {args} {
        global generator_messages
        if {[lsearch -exact $args stderr] >= 0} {
            lappend generator_messages [lindex $args end]
        } else {
            ::puts_unfiltered {*}$args
        }
    }
    # identical cells may not be created on top of each other
    incr generated_count
    box values [expr {$generated_count * 20000}] -200000 [expr {$generated_count * 20000}] -200000
    set status [catch {magic::gencell sky130::sky130_fd_pr__$device $instance {*}$args} result]
    rename ::puts {}
    rename ::puts_unfiltered ::puts
    if {$status} {
        error "$device $instance: $result"
    }
    if {[llength $generator_messages]} {
        error "$device $instance: [join $generator_messages {; }]"
    }
    set cell [instance list celldef $instance]
    if {![file exists $cell.mag]} {
        writeall force $cell
    }
    return $cell
}

# Rectangles of a generated cell, read back from the view that Magic wrote
proc cell_geometry {cell} {
    set geometry [dict create]
    set layer ""
    set file [open $cell.mag]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ne "checkpaint"} {
            dict lappend geometry $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                                              [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict set geometry fixed [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                                         [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    return $geometry
}

proc layer_rects {geometry layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $geometry $layer]} {
            lappend found {*}[dict get $geometry $layer]
        }
    }
    return $found
}

proc center {r} {
    lassign $r x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}

proc by_x {a b} {
    expr {[lindex [center $a] 0] < [lindex [center $b] 0] ? -1 : 1}
}

# An item is a dict: width, height, terms and the command that draws it with
# its lower left corner at x y. A term is {net xrel yrel kind direction}. An
# item that draws vias of its own lists their xrel in keepout, and jumpers
# across its row keep clear of them as of its terms.
proc generated_item {instance device parameters} {
    set cell [generate $instance $device {*}$parameters]
    set geometry [cell_geometry $cell]
    set all {}
    dict for {layer rects} $geometry {
        if {$layer ne "fixed"} {lappend all {*}$rects}
    }
    lassign [bounds $all] x0 y0 x1 y1
    dict create instance $instance cell $cell geometry $geometry \
        width [expr {$x1 - $x0}] height [expr {$y1 - $y0}] \
        origin [list [expr {-$x0}] [expr {-$y0}]] terms {} \
        draw [list place_instance $instance]
}

proc place_instance {instance x y} {
    select cell $instance
    lassign [select bbox] bx0 by0 bx1 by1
    box values $bx0 $by0 $bx1 $by1
    move to [grid $x] [grid $y]
    select clear
}

# An item drawn some way right of where its row puts it
proc place_instance_after {instance pad x y} {
    place_instance $instance [expr {$x + $pad}] $y
}

# MOS terminals on one side; diffusion strips alternate s and d from the left
proc mos_points {item {side top}} {
    set geometry [dict get $item geometry]
    lassign [dict get $item origin] ox oy
    set points [dict create]
    set strips [lsort -command by_x [layer_rects $geometry {ndiffc pdiffc}]]
    set index 0
    foreach strip $strips {
        lassign [center $strip] x y
        set terminal [expr {$index % 2 ? "d" : "s"}]
        dict lappend points $terminal [list [expr {$x + $ox}] [expr {$y + $oy}] m1]
        incr index
    }
    foreach contact [layer_rects $geometry polycont] {
        lassign [center $contact] x y
        if {($y > 0) == ($side eq "top")} {
            dict lappend points g [list [expr {$x + $ox}] [expr {$y + $oy}] gate]
        }
    }
    dict lappend points b [concat [ring_corner $item $side] ring]
    return $points
}

# Heads of a resistor array, unit by unit from the left: {top bottom}
proc resistor_heads {item} {
    set geometry [dict get $item geometry]
    lassign [dict get $item origin] ox oy
    set top {}
    set bottom {}
    foreach contact [lsort -command by_x [layer_rects $geometry xpolycontact]] {
        lassign [center $contact] x y
        set point [list [expr {$x + $ox}] [expr {$y + $oy}]]
        if {$y > 0} {lappend top $point} else {lappend bottom $point}
    }
    set heads {}
    foreach t $top b $bottom {
        lappend heads [list $t $b]
    }
    return $heads
}

proc ring_corner {item side} {
    lassign [dict get $item origin] ox oy
    lassign [dict get [dict get $item geometry] fixed] fx0 fy0 fx1 fy1
    if {$side eq "top"} {
        list [expr {$fx0 + $ox}] [expr {$fy1 + $oy}]
    } else {
        list [expr {$fx0 + $ox}] [expr {$fy0 + $oy}]
    }
}

proc add_term {itemvar net x y kind direction} {
    upvar $itemvar item
    dict lappend item terms [list $net $x $y $kind $direction]
}

# A MIM unit brings both plates up to metal2 above its top edge
proc mim_item {instance parameters top_net bottom_net} {
    set item [generated_item $instance cap_mim_m3_1 $parameters]
    set geometry [dict get $item geometry]
    lassign [dict get $item origin] ox oy
    lassign [bounds [layer_rects $geometry metal3]] mx0 my0 mx1 my1
    lassign [bounds [layer_rects $geometry mimcapcontact]] tx0 ty0 tx1 ty1
    set top_x [expr {$tx0 + $ox + 0.8}]
    set bottom_x [expr {$mx1 + $ox - 0.8}]
    set plate_top [expr {$my1 + $oy}]
    # the top plate's metal3 landing keeps 1.34 um from the capacitor (capm.11)
    set via_y [expr {$plate_top + 1.8}]
    dict set item height [expr {$plate_top + 3.2}]
    dict lappend item draw_extra [list mim_exports $top_x $bottom_x [expr {$ty1 + $oy}] $plate_top $via_y]
    add_term item $top_net $top_x [expr {$via_y + 0.7}] m2 up
    add_term item $bottom_net $bottom_x [expr {$via_y + 0.7}] m2 up
    return $item
}

proc mim_exports {top_x bottom_x top_plate plate_top via_y x y} {
    set tx [expr {$x + $top_x}]
    set bx [expr {$x + $bottom_x}]
    rect metal4 [expr {$tx - 0.5}] [expr {$y + $top_plate - 0.5}] [expr {$tx + 0.5}] [expr {$y + $via_y + 0.21}]
    via3 $tx [expr {$y + $via_y}]
    rect metal3 [expr {$tx - 0.21}] [expr {$y + $via_y}] [expr {$tx + 0.21}] [expr {$y + $via_y + 0.7}]
    via2 $tx [expr {$y + $via_y + 0.7}]
    rect metal3 [expr {$bx - 0.5}] [expr {$y + $plate_top - 0.5}] [expr {$bx + 0.5}] [expr {$y + $via_y + 0.7}]
    via2 $bx [expr {$y + $via_y + 0.7}]
}

# ---------------------------------------------------------------------------
# ROWS AND CHANNELS

# Channel and band order, bottom up
proc by_channel {a b} {
    set rank {lower 0 shared 0 upper 1}
    set ka [expr {[lindex $a 0] * 2 + [dict get $rank [lindex $a 1]]}]
    set kb [expr {[lindex $b 0] * 2 + [dict get $rank [lindex $b 1]]}]
    expr {$ka - $kb}
}

# The x nearest wanted that keeps 0.45 um from every taken wire (0.46 um from
# the net's own, whose vias may share its track) and stays out of the opaque
# blocks of the rows between the two channels
proc free_x {wanted taken blocked low high left right {own {}}} {
    for {set step 0} {$step < 4 * ($right - $left)} {incr step} {
        foreach x [list [expr {$wanted + $step * 0.25}] [expr {$wanted - $step * 0.25}]] {
            if {$x < $left || $x > $right} continue
            set x [expr {round($x / 0.005) * 0.005}]
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < 0.45} {set clear 0; break}
            }
            foreach other $own {
                if {abs($x - $other) < 0.46} {set clear 0; break}
            }
            foreach block $blocked {
                lassign $block row_index x0 x1
                if {$row_index >= $low && $row_index < $high && $x > $x0 - 0.5 && $x < $x1 + 0.5} {
                    set clear 0
                }
            }
            if {$clear} {return $x}
        }
    }
    return ""
}

proc channel_of {row_index direction} {
    expr {$direction eq "up" ? $row_index + 1 : $row_index}
}

proc band_of {modes channel direction} {
    if {[dict exists $modes $channel] && [dict get $modes $channel] eq "shared"} {
        return shared
    }
    expr {$direction eq "up" ? "lower" : "upper"}
}

# Items sit in rows, bottom row first; an item whose wires all rise sits at
# the top of its row, any other at the bottom. Each terminal rises (or falls)
# on metal2 to a metal1 track in the channel above (below) its row. A banded
# channel keeps the tracks of the row below under those of the row above, so
# wires from the two rows never meet; a shared channel is for rows whose wires
# cannot meet. Ports leave the bottom edge on metal2 spines left of the rows.
proc draw_rows {rows modes ports {nwell_rows {}} {align centre}} {
    global pitch edge gap wire track_width

    # x placement, rows centred on the widest (or flush left), right of the
    # port spines
    set row_count [llength $rows]
    set spine_x0 [expr {$edge + 0.6}]
    set rows_x0 [expr {$spine_x0 + [llength $ports] * $pitch + $gap}]
    set widths {}
    foreach row $rows {
        set width [expr {-$gap}]
        foreach item $row {
            set width [expr {$width + [dict get $item width] + $gap}]
        }
        lappend widths $width
    }
    set widest [tcl::mathfunc::max {*}$widths]
    set placed_rows {}
    foreach row $rows width $widths {
        set x [on_grid [expr {$align eq "left" ? $rows_x0 : $rows_x0 + ($widest - $width) / 2.0}]]
        set placed {}
        foreach item $row {
            dict set item x $x
            lappend placed $item
            set x [on_grid [expr {$x + [dict get $item width] + $gap}]]
        }
        lappend placed_rows $placed
    }
    set right [expr {$rows_x0 + $widest}]

    # terminals by net, channel and band
    set terminals {}
    set groups [dict create]
    set blocked {}
    set row_index 0
    foreach row $placed_rows {
        foreach item $row {
            if {[dict exists $item opaque]} {
                lappend blocked [list $row_index [dict get $item x] \
                                     [expr {[dict get $item x] + [dict get $item width]}]]
            }
            foreach term [dict get $item terms] {
                lassign $term net x y kind direction
                set channel [channel_of $row_index $direction]
                set band [band_of $modes $channel $direction]
                set ax [expr {[dict get $item x] + $x}]
                lappend terminals [list $net $ax $row_index $channel]
                dict lappend groups $net [list $channel $band $ax]
            }
            if {[dict exists $item keepout]} {
                foreach keep_x [dict get $item keepout] {
                    lappend terminals [list {} [expr {[dict get $item x] + $keep_x}] $row_index -1]
                }
            }
        }
        incr row_index
    }

    # A net on several tracks that is not a port is joined by metal2 jumpers
    # between its tracks, each at the free x nearest its terminals; a port
    # gets a spine instead.
    set spine_of [dict create]
    set index 0
    foreach net $ports {
        dict set spine_of $net [expr {$spine_x0 + $index * $pitch}]
        incr index
    }
    set spans [dict create]
    dict for {net members} $groups {
        foreach member $members {
            lassign $member channel band ax
            set key [list $channel $band $net]
            if {![dict exists $spans $key]} {
                set start [expr {[dict exists $spine_of $net] ? [dict get $spine_of $net] : $ax}]
                dict set spans $key [list $start $start]
            }
            lassign [dict get $spans $key] lo hi
            dict set spans $key [list [expr {min($lo, $ax)}] [expr {max($hi, $ax)}]]
        }
    }
    set jumpers {}
    dict for {net members} $groups {
        if {[dict exists $spine_of $net]} continue
        set keys [lsort -unique [lmap member $members {lrange $member 0 1}]]
        if {[llength $keys] < 2} continue
        set keys [lsort -command by_channel $keys]
        foreach from [lrange $keys 0 end-1] to [lrange $keys 1 end] {
            set low [lindex $from 0]
            set high [lindex $to 0]
            set xs {}
            foreach member $members {
                if {[lrange $member 0 1] in [list $from $to]} {lappend xs [lindex $member 2]}
            }
            set wanted [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
            set taken {}
            set own {}
            # the net's own wires count too: two vias closer than 0.46 um on one
            # track break the metal spacing rules
            foreach entry $terminals {
                lassign $entry other ax row_index channel
                if {($channel >= $low && $channel <= $high) || ($row_index >= $low && $row_index < $high)} {
                    lappend taken $ax
                    if {$other eq $net} {lappend own $ax}
                }
            }
            foreach jumper $jumpers {
                lassign $jumper other jx jfrom jto
                if {[lindex $jfrom 0] <= $high && [lindex $jto 0] >= $low} {
                    lappend taken $jx
                }
            }
            set x [free_x $wanted $taken $blocked $low $high [expr {$rows_x0 - $gap + 0.3}] $right $own]
            if {$x eq ""} {error "no room for a jumper of $net"}
            lappend jumpers [list $net $x $from $to]
            foreach key [list [concat $from $net] [concat $to $net]] {
                lassign [dict get $spans $key] lo hi
                dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            }
        }
    }

    # tracks, packed left edge first
    set track_of [dict create]
    set track_count [dict create]
    set ordered [lsort -real -index 1 [lmap {key span} $spans {list $key [lindex $span 0]}]]
    foreach entry $ordered {
        set key [lindex $entry 0]
        lassign $key channel band net
        lassign [dict get $spans $key] lo hi
        set group [list $channel $band]
        if {![dict exists $track_count $group]} {dict set track_count $group {}}
        set ends [dict get $track_count $group]
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.7 <= $lo} {set chosen $t; break}
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $hi
        } else {
            lset ends $chosen $hi
        }
        dict set track_count $group $ends
        dict set track_of $key $chosen
    }

    # y placement
    set y [expr {$edge + 0.6}]
    set channel_y [dict create]
    set row_y {}
    set row_heights {}
    for {set channel 0} {$channel <= $row_count} {incr channel} {
        set lower 0; set upper 0; set shared 0
        foreach band {lower upper shared} {
            if {[dict exists $track_count [list $channel $band]]} {
                set $band [llength [dict get $track_count [list $channel $band]]]
            }
        }
        set tracks [expr {$lower + $upper + $shared}]
        if {$tracks > 0} {
            dict set channel_y [list $channel lower] [expr {$y + $edge}]
            dict set channel_y [list $channel shared] [expr {$y + $edge}]
            dict set channel_y [list $channel upper] [expr {$y + $edge + $lower * $pitch}]
            set y [expr {$y + 2 * $edge + ($tracks - 1) * $pitch}]
        } elseif {$channel > 0 && $channel < $row_count} {
            set y [expr {$y + $gap}]
        }
        if {$channel < $row_count} {
            lappend row_y $y
            set height 0
            foreach item [lindex $placed_rows $channel] {
                set height [expr {max($height, [dict get $item height])}]
            }
            lappend row_heights $height
            set y [expr {$y + $height}]
        }
    }
    set top $y

    # an item whose wires all rise sits at the top of its row
    set lifted {}
    foreach row $placed_rows ry $row_y height $row_heights {
        set placed {}
        foreach item $row {
            set directions [lsort -unique [lmap term [dict get $item terms] {lindex $term 4}]]
            set lift [expr {$directions eq "up" ? $height - [dict get $item height] : 0}]
            dict set item y [on_grid [expr {$ry + $lift}]]
            lappend placed $item
        }
        lappend lifted $placed
    }
    set placed_rows $lifted

    # vertical wires, checked for clearance before anything is drawn
    set verticals {}
    set row_index 0
    foreach row $placed_rows {
        foreach item $row {
            foreach term [dict get $item terms] {
                lassign $term net x y kind direction
                set channel [channel_of $row_index $direction]
                set band [band_of $modes $channel $direction]
                set track_y [expr {[dict get $channel_y [list $channel $band]] \
                                   + [dict get $track_of [list $channel $band $net]] * $pitch}]
                lappend verticals [list $net [expr {[dict get $item x] + $x}] [expr {[dict get $item y] + $y}] \
                                       $track_y $kind $direction]
            }
        }
        incr row_index
    }
    foreach jumper $jumpers {
        lassign $jumper net x from to
        set ends {}
        foreach key [list $from $to] {
            lappend ends [expr {[dict get $channel_y $key] + [dict get $track_of [concat $key $net]] * $pitch}]
        }
        lappend verticals [list $net $x {*}$ends m1 up]
    }
    for {set i 0} {$i < [llength $verticals]} {incr i} {
        lassign [lindex $verticals $i] net_a xa ya0 ya1
        for {set j [expr {$i + 1}]} {$j < [llength $verticals]} {incr j} {
            lassign [lindex $verticals $j] net_b xb yb0 yb1
            if {$net_a eq $net_b && $ya1 == $yb1 && abs($xa - $xb) > 0.005 && abs($xa - $xb) < 0.46} {
                error "vias of $net_a too close near x = $xa"
            }
            if {$net_a eq $net_b || abs($xa - $xb) >= 0.38} continue
            if {min(max($ya0, $ya1), max($yb0, $yb1)) + 0.5 > max(min($ya0, $ya1), min($yb0, $yb1))} {
                error "wires of $net_a and $net_b meet near x = $xa"
            }
        }
    }

    # items
    foreach row $placed_rows {
        foreach item $row {
            {*}[dict get $item draw] [dict get $item x] [dict get $item y]
            if {[dict exists $item draw_extra]} {
                foreach command [dict get $item draw_extra] {
                    {*}$command [dict get $item x] [dict get $item y]
                }
            }
        }
    }
    # one well for each run of adjacent rows
    set runs {}
    foreach r $nwell_rows {
        if {[llength $runs] && [lindex $runs end end] == $r - 1} {
            lset runs end [concat [lindex $runs end] $r]
        } else {
            lappend runs [list $r]
        }
    }
    set wells {}
    foreach run $runs {
        set first_row [lindex $run 0]
        set last_row [lindex $run end]
        set low [lindex $row_y $first_row]
        set high [expr {[lindex $row_y $last_row] + [lindex $row_heights $last_row]}]
        set nwell_x0 1e9
        set nwell_x1 -1e9
        foreach r $run {
            set first [lindex $placed_rows $r 0]
            set final [lindex $placed_rows $r end]
            set nwell_x0 [expr {min($nwell_x0, [dict get $first x])}]
            set nwell_x1 [expr {max($nwell_x1, [dict get $final x] + [dict get $final width])}]
        }
        lappend wells [list $nwell_x0 $low $nwell_x1 $high]
    }

    # terminals
    foreach vertical $verticals {
        lassign $vertical net x y0 y1 kind direction
        switch $kind {
            m1   {via1 $x $y0}
            gate {gate_via $x $y0}
            ring {set y0 [tap_via $x $y0 $direction]}
            m2   {}
        }
        rect metal2 [expr {$x - $wire / 2}] $y0 [expr {$x + $wire / 2}] $y1
        via1 $x $y1
    }

    # tracks and spines
    set spine_span [dict create]
    foreach port $ports {
        dict set spine_span $port [list 0 0]
    }
    dict for {key span} $spans {
        lassign $key channel band net
        lassign $span lo hi
        set track_y [expr {[dict get $channel_y [list $channel $band]] \
                           + [dict get $track_of $key] * $pitch}]
        rect metal1 [expr {$lo - 0.16}] [expr {$track_y - $track_width / 2}] \
                    [expr {$hi + 0.16}] [expr {$track_y + $track_width / 2}]
        if {[dict exists $spine_of $net]} {
            via1 [dict get $spine_of $net] $track_y
            if {![dict exists $spine_span $net]} {
                dict set spine_span $net [list $track_y $track_y]
            }
            lassign [dict get $spine_span $net] a b
            dict set spine_span $net [list [expr {min($a, $track_y)}] [expr {max($b, $track_y)}]]
        }
    }
    dict for {net span} $spine_span {
        lassign $span a b
        set x [dict get $spine_of $net]
        rect metal2 [expr {$x - $wire / 2}] $a [expr {$x + $wire / 2}] $b
    }

    return [dict create width [expr {$right + $edge}] height [expr {$top + $edge}] \
                spine_of $spine_of wells $wells]
}

proc label_port {net x y layer} {
    box values [grid [expr {$x - 0.1}]] [grid $y] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.2}]]
    label $net c $layer
    port make
}

# Every port on metal2 where its spine meets the bottom edge
proc label_ports {spine_of ports} {
    foreach port $ports {
        label_port $port [dict get $spine_of $port] 0 metal2
    }
}

# ---------------------------------------------------------------------------
# CELLS FROM TABLES

proc base_name {name} {
    regsub {_[0-9]+$} $name {} base
    return $base
}

# Pins and nets of one device of a cell's table, or of a part of one (NAME_N),
# from the cell's net table
proc pins_of {name nets} {
    set pins [dict create]
    dict for {net terminals} $nets {
        foreach terminal $terminals {
            lassign [split $terminal .] device pin
            if {$device ne $name && $device ne [base_name $name]} continue
            if {$pin eq "*"} {
                foreach p {d g s b t1 t2 top bot} {dict set pins $p $net}
            } else {
                dict set pins $pin $net
            }
        }
    }
    return $pins
}

# Under l = 0.5 um the gate contact sits too close to the source and drain
# strips for three metal2 risers side by side, so a short device takes its
# gate from the contact on the far side, into the other channel. Its source
# and drain vias get the narrow metal1 enclosure, and the unused gate pad is
# lengthened to the metal1 minimum area.
proc mos_item {name device parameters facing nets} {
    set item [generated_item $name $device $parameters]
    set pins [pins_of $name $nets]
    set near [expr {$facing eq "up" ? "top" : "bottom"}]
    set short [expr {[dict get $parameters l] < 0.5}]
    dict for {terminal points} [mos_points $item $near] {
        foreach point $points {
            lassign $point x y kind
            if {$short && $kind eq "gate"} {
                dict lappend item draw_extra [list pad_extension $x $y [expr {$near eq "top" ? 1 : -1}]]
                continue
            }
            if {$short && $kind eq "m1"} {
                set kind m2
                dict lappend item draw_extra [list narrow_via $x $y]
            }
            add_term item [dict get $pins $terminal] $x $y $kind $facing
        }
    }
    if {$short} {
        set far [expr {$near eq "top" ? "bottom" : "top"}]
        set away [expr {$facing eq "up" ? "down" : "up"}]
        foreach point [dict get [mos_points $item $far] g] {
            lassign $point x y kind
            add_term item [dict get $pins g] $x $y $kind $away
        }
    }
    return $item
}

proc narrow_via {x y {item_x 0} {item_y 0}} {
    via1 [expr {$item_x + $x}] [expr {$item_y + $y}] 0.13 0.16
}

proc pad_extension {x y sign item_x item_y} {
    set x [expr {$item_x + $x}]
    set y [expr {$item_y + $y}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - $sign * 0.115}] [expr {$x + 0.145}] [expr {$y + $sign * 0.4}]
}

# One row of resistor units. Each unit belongs to the resistor named in
# units; a resistor's units are joined in series from the left, alternately
# at their top and bottom heads, and a dummy's heads go to its rail.
proc resistor_array_item {name device parameters nets} {
    if {[dict exists $parameters units]} {
        set units [dict get $parameters units]
        set length [dict get $parameters l]
    } elseif {[dict exists $parameters interleave]} {
        # forward and backward in turn, so each resistor's centroid is the array's
        set names [dict get $parameters interleave]
        set segments [dict get $parameters segments]
        set units {}
        for {set cycle 0} {$cycle < $segments} {incr cycle} {
            lappend units {*}[expr {$cycle % 2 ? [lreverse $names] : $names}]
        }
        if {[dict exists $parameters dummies]} {
            lassign [dict get $parameters dummies] left right
            set units [list $left {*}$units $right]
        }
        set length [expr {[dict get $parameters l] / double($segments)}]
    } else {
        set segments [expr {[dict exists $parameters segments] ? [dict get $parameters segments] : 1}]
        set units [lrepeat $segments $name]
        set length [expr {[dict get $parameters l] / double($segments)}]
    }
    set item [generated_item $name $device [list l $length nx [llength $units]]]
    set heads [resistor_heads $item]
    set side [dict create]
    set count [dict create]
    foreach owner $units heads_of_unit $heads {
        set pins [pins_of $owner $nets]
        lassign $heads_of_unit top bottom
        set total [llength [lsearch -all -exact $units $owner]]
        if {[dict get $pins t1] eq [dict get $pins t2]} {
            add_term item [dict get $pins t1] {*}$top m1 up
            add_term item [dict get $pins t1] {*}$bottom m1 down
            continue
        }
        dict incr count $owner
        set index [dict get $count $owner]
        set entry [expr {$index == 1 ? [dict get $pins t1] : "${owner}_[expr {$index - 1}]"}]
        set exit [expr {$index == $total ? [dict get $pins t2] : "${owner}_$index"}]
        set on_top [expr {![dict exists $side $owner] || [dict get $side $owner]}]
        add_term item $entry {*}[expr {$on_top ? $top : $bottom}] m1 [expr {$on_top ? "up" : "down"}]
        add_term item $exit {*}[expr {$on_top ? $bottom : $top}] m1 [expr {$on_top ? "down" : "up"}]
        dict set side $owner [expr {!$on_top}]
    }
    # the guard ring is the substrate: never take it from a dummy tied to vdd
    set body [pins_of $name $nets]
    foreach owner $units {
        if {[dict exists $body b]} break
        set pins [pins_of $owner $nets]
        if {[dict get $pins t1] ne [dict get $pins t2]} {set body $pins}
    }
    add_term item [dict get $body b] {*}[ring_corner $item top] ring up
    return $item
}

# A cell drawn from its tables, in a cell of its own:
#
# devices  {name row column device parameters} each; row 0 is the bottom row.
#          A name ending in _N is one part of the schematic's device of the
#          base name. device is the kit's name without sky130_fd_pr__:
#          nfet_* and pfet_* (generator widths are per finger), res_* and
#          cap_mim_m3_1. A resistor is drawn as l / segments units in series;
#          an array lists the resistor of each unit of length l (units), or
#          interleaves resistors of length l, segments units each, between
#          dummies (interleave, segments, dummies).
# nets     {net terminals net terminals ...}: MOS terminals d g s b,
#          resistors t1 t2 b (b is the guard ring), MIM top bot, as
#          DEVICE.TERMINAL; DEVICE.* is every terminal of a dummy.
# ports    the spines from left to right; they must include vss, and vdd if
#          there are nwell rows.
# nwell_rows  the PMOS rows, bottom to top; each run of adjacent rows gets a
#          well of its own
# align    centre (rows centred on the widest) or left (rows flush with the
#          spines, which keeps the tracks of narrow rows short)
# facing   one entry a row: a MOS row wires to the channel above (up) or
#          below (down), so that two rows can face one channel; a row of
#          resistors or MIMs ignores its entry.
#
# The ring around each well is tied to vdd, the substrate ring round
# the cell to vss, and the ports are labelled on metal2 at the bottom edge.
# Returns a dict: spine_of (port to x) and bbox, as block_item takes it.
proc draw_cell {cell devices nets ports nwell_rows facing {align centre}} {
    global edge wire
    foreach rail [expr {[llength $nwell_rows] ? {vdd vss} : {vss}}] {
        if {$rail ni $ports} {error "$cell: $rail is not among its ports"}
    }

    load $cell

    # rows from the table
    set rows {}
    foreach entry [lsort -integer -index 2 $devices] {
        lassign $entry name row column device parameters
        while {[llength $rows] <= $row} {lappend rows {}}
        switch -glob $device {
            nfet* - pfet* {set item [mos_item $name $device $parameters [lindex $facing $row] $nets]}
            res_* {set item [resistor_array_item $name $device $parameters $nets]}
            cap_mim* {
                set pins [pins_of $name $nets]
                set item [mim_item $name $parameters [dict get $pins top] [dict get $pins bot]]
            }
            default {error "$cell: $name is a $device, which draw_cell cannot draw"}
        }
        lset rows $row [concat [lindex $rows $row] [list $item]]
    }

    return [draw_frame $rows $ports $nwell_rows $align]
}

# Rows of ready items with their well rings, tied to vdd, the substrate ring,
# tied to vss, and the port labels, in the cell being edited; draw_cell's
# second half, for a block that builds its own items
proc draw_frame {rows ports nwell_rows {align centre}} {
    global edge wire
    set drawn [draw_rows $rows {} $ports $nwell_rows $align]
    set width [dict get $drawn width]
    set height [dict get $drawn height]
    set spine_of [dict get $drawn spine_of]

    # well rings around the PMOS rows, tied to the vdd spine on metal1
    foreach well [dict get $drawn wells] {
        lassign $well x0 y0 x1 y1
        rect nwell [expr {$x0 - 1.2}] [expr {$y0 - 1.2}] [expr {$x1 + 1.2}] [expr {$y1 + 1.2}]
        tap_ring [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] nsubdiff nsubdiffcont
        set vdd_x [dict get $spine_of vdd]
        set stub_y [expr {$y0 + 1.0}]
        rect metal1 [expr {$vdd_x - 0.16}] [expr {$stub_y - 0.16}] [expr {$x0 - 0.44}] [expr {$stub_y + 0.16}]
        square viali [expr {$x0 - 0.6}] $stub_y 0.085
        via1 $vdd_x $stub_y
        # the spine reaches the stub even where vdd has no track above the well's foot
        rect metal2 [expr {$vdd_x - $wire / 2}] 0 [expr {$vdd_x + $wire / 2}] $stub_y
        set width [expr {max($width, $x1 + 3.0)}]
        set height [expr {max($height, $y1 + 3.0)}]
    }

    # substrate ring, tied to vss where its spine crosses
    set ring_y0 [expr {$edge - 0.2}]
    tap_ring 0.205 $ring_y0 [expr {$width - 0.3}] [expr {$height - 0.3}] psubdiff psubdiffcont
    tap_via [dict get $spine_of vss] $ring_y0 up
    label_ports $spine_of $ports
    return [dict create spine_of $spine_of bbox [cell_bbox]]
}

# ---------------------------------------------------------------------------
# BLOCKS

# A block's ports leave its bottom edge; a flipped block is placed upside
# down, so that they leave its top edge.
proc block_item {instance cell drawn ports nets {flipped 0}} {
    lassign [dict get $drawn bbox] bx0 by0 bx1 by1
    set item [dict create width [expr {$bx1 - $bx0}] height [expr {$by1 - $by0}] terms {} \
                  draw [list place_block $instance $cell $flipped] opaque 1]
    foreach port $ports {
        set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : $port}]
        set x [expr {[dict get [dict get $drawn spine_of] $port] - $bx0}]
        if {$flipped} {
            add_term item $net $x $by1 m2 up
        } else {
            add_term item $net $x [expr {-$by0}] m2 down
        }
    }
    return $item
}

proc place_block {instance cell flipped x y} {
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    if {$flipped} {upsidedown}
    lassign [select bbox] bx0 by0 bx1 by1
    box values $bx0 $by0 $bx1 $by1
    move to [grid $x] [grid $y]
    select clear
}

proc cell_bbox {} {
    select top cell
    set bbox [lmap v [select bbox] {expr {$v * 0.005}}]
    select clear
    return $bbox
}

# ---------------------------------------------------------------------------
# HAND-PLACED DEVICES AND SHARED WALLS

# A generated device with its centre at x y
proc centred_device {name device parameters x y} {
    set item [generated_item $name $device $parameters]
    lassign [dict get $item origin] ox oy
    place_instance $name [expr {$x - $ox}] [expr {$y - $oy}]
}

proc gate_via {x y} {
    via1 $x $y 0.16 0.13
}

# metal2 from a via at x y1 to another at x y2, as wide as a via's pad so
# that no notch is left between two vias
proc jog {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Tap ring of a ringed item as {kind left right}, offsets from its left edge
proc ring_walls {item} {
    if {[dict exists $item walls]} {return [dict get $item walls]}
    if {![dict exists $item geometry]} {return {}}
    set geometry [dict get $item geometry]
    foreach layer {nsubdiff psubdiff} {
        set rects [layer_rects $geometry [list $layer ${layer}cont]]
        if {[llength $rects] == 0} continue
        lassign [bounds $rects] x0 y0 x1 y1
        set ox [lindex [dict get $item origin] 0]
        return [list $layer [expr {$x0 + $ox}] [expr {$x1 + $ox}]]
    }
    return {}
}

# An item whose wires all rise sits at the top of its row
proc rises {item} {
    expr {[lsort -unique [lmap term [dict get $item terms] {lindex $term 4}]] eq "up"}
}

# Neighbours of one height and place with rings of one kind share a wall:
# each item is narrowed so that the next one's left wall lands on its right
# wall. Only the first item of a run keeps its ring terminal. Rings of
# different heights are left apart, since their contact rows would not line
# up on the shared wall.
proc abut_items {items} {
    global gap
    set abutted {}
    set chained 0
    foreach item $items next [lrange $items 1 end] {
        set walls [ring_walls $item]
        set joined 0
        if {$next ne "" && [llength $walls]} {
            set next_walls [ring_walls $next]
            if {[lindex $next_walls 0] eq [lindex $walls 0] && [dict get $next height] == [dict get $item height]
                && [rises $next] == [rises $item]} {
                set wall 0.17
                dict set item width [expr {[lindex $walls 2] - $wall - [lindex $next_walls 1] - $gap}]
                set joined 1
            }
        }
        if {$chained} {
            dict set item terms [lsearch -all -inline -not -index 3 [dict get $item terms] ring]
        }
        set chained $joined
        lappend abutted $item
    }
    return $abutted
}

# A decoder's PMOS over the NMOS that shares its gate, each in its kit ring.
# Terminals on one net at one place in both devices are joined straight down
# on metal2; the PMOS's other terminals rise and the NMOS's fall. Outputs
# (rising) also rise from the joins. An NMOS terminal on an output is renamed
# NET_n, so that the channel below routes it apart and a join of the pair
# that falls too (falling) ties it to the output.
proc pair_item {p_entry n_entry rising falling} {
    set separation 0.3
    lassign $p_entry p_name p_device p_parameters p_pins
    lassign $n_entry n_name n_device n_parameters n_pins
    set p_item [generated_item $p_name $p_device $p_parameters]
    set n_item [generated_item $n_name $n_device $n_parameters]
    if {[dict get $p_item width] != [dict get $n_item width]} {error "$p_name and $n_name differ in width"}
    set lift [expr {[dict get $n_item height] + $separation}]
    set p_points [mos_points $p_item top]
    set p_low [mos_points $p_item bottom]
    set n_points [mos_points $n_item bottom]
    set n_high [mos_points $n_item top]

    set item [dict create width [dict get $p_item width] height [expr {$lift + [dict get $p_item height]}] terms {} \
                  walls [list pair {*}[lrange [ring_walls $p_item] 1 2]]]
    set joins {}
    foreach terminal {s d g} {
        set p_net [dict get $p_pins $terminal]
        set n_net [dict get $n_pins $terminal]
        lassign [lindex [dict get $p_points $terminal] 0] p_x p_y p_kind
        lassign [lindex [dict get $n_points $terminal] 0] n_x n_y n_kind
        set p_y [expr {$p_y + $lift}]
        if {$p_net ne $n_net} {
            add_term item $p_net $p_x $p_y $p_kind up
            add_term item [expr {$n_net in $rising ? "${n_net}_n" : $n_net}] $n_x $n_y $n_kind down
            continue
        }
        if {$terminal eq "g"} {
            lassign [lindex [dict get $p_low g] 0] low_x low_y
            lassign [lindex [dict get $n_high g] 0] high_x high_y
            lappend joins [list $p_x [expr {$low_y + $lift}] $high_y gate]
        } else {
            lappend joins [list $p_x $p_y $n_y m1]
        }
        if {$p_net in $rising} {
            add_term item $p_net $p_x $p_y $p_kind up
            if {$p_net in $falling} {
                add_term item ${n_net}_n $n_x $n_y $n_kind down
            }
        } else {
            add_term item $n_net $n_x $n_y $n_kind down
        }
    }
    lassign [lindex [dict get $p_points b] 0] x y kind
    add_term item [dict get $p_pins b] $x [expr {$y + $lift}] $kind up
    lassign [lindex [dict get $n_points b] 0] x y kind
    add_term item [dict get $n_pins b] $x $y $kind down
    dict set item draw [list draw_pair $p_name $n_name $lift $joins]
    return $item
}

proc draw_pair {p_name n_name lift joins x y} {
    place_instance $n_name $x $y
    place_instance $p_name $x [expr {$y + $lift}]
    foreach join $joins {
        lassign $join join_x high low kind
        set join_x [expr {$x + $join_x}]
        foreach join_y [list [expr {$y + $high}] [expr {$y + $low}]] {
            if {$kind eq "gate"} {gate_via $join_x $join_y} else {via1 $join_x $join_y}
        }
        rect metal2 [expr {$join_x - 0.1}] [expr {$y + $low}] [expr {$join_x + 0.1}] [expr {$y + $high}]
    }
}

# An empty item, to hold its neighbours apart
proc spacer {width} {
    global gap
    dict create width [expr {$width - $gap}] height 0 terms {} draw [list nothing]
}

proc nothing {x y} {}

# PMOS items in a row that is not in a well of its own get one well over
# them all, drawn with the first, since items a row's gap apart would break
# the well spacing rule. Items wired up sit at the top of their row.
proc well_run {items facing} {
    global gap
    set width [expr {-$gap}]
    set height 0
    foreach item $items {
        set width [on_grid [expr {$width + $gap + [dict get $item width]}]]
        set height [expr {max($height, [dict get $item height])}]
    }
    set first [lindex $items 0]
    set bottom [expr {$facing eq "up" ? [dict get $first height] - $height : 0}]
    dict lappend first draw_extra [list draw_well $width $bottom [expr {$bottom + $height}]]
    lset items 0 $first
    return $items
}

proc draw_well {width bottom top x y} {
    rect nwell $x [expr {$y + $bottom}] [expr {$x + $width}] [expr {$y + $top}]
}

# ---------------------------------------------------------------------------
# MAIN

# The project's root, as the scripts are in its layout folder
set project [file dirname [file dirname [file normalize [info script]]]]

# Each block is one Magic run with one gds write, in a scratch folder of its own
# that is emptied first. A second gds write in one session drops the resistor
# implant marker (RPM) of every cell already written, so a cell inside a block
# gets its own GDS cut from the block's by layout/cell_gds.py.
proc run_layout {block body} {
    global project generated_count
    set output [file join $project build layout]
    set scratch [file join $output generated $block]
    if {[catch {
        file delete -force $scratch
        file mkdir $scratch
        cd $scratch
        snap internal
        drc off
        set generated_count 0
        uplevel #0 $body
        load $block
        select top cell
        lassign [select bbox] x0 y0 x1 y1
        puts [format "%s %.1f x %.1f um" $block [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
        gds write [file join $output $block.gds]
    } message]} {
        puts stderr "layout: $block: $message"
        exit 1
    }
    exit 0
}
