source [file join [file dirname [info script]] draw.tcl]

# Rows of small devices, so items sit closer than in the other blocks
set gap 0.5

# ---------------------------------------------------------------------------
# ARRAY

set array_rows 8
set array_columns 8
set unit {pfet_01v8_lvt {w 1 l 10}}
set switch {pfet_01v8 {w 0.42 l 0.15}}

# Logical row m sits on physical row (index of m) and logical column j on unit
# position (index of j), so that no gradient along either axis lines up with
# the code.
set spread {0 4 2 6 1 5 3 7}

# Row and column decode lines, R(0) = L(0) = 1 and R(8) = L(8) = 0 at the rails
proc row_line {level {true 1}} {
    global array_rows
    if {$level == 0} {return [expr {$true ? "vdd" : "vss"}]}
    if {$level == $array_rows} {return [expr {$true ? "vss" : "vdd"}]}
    expr {$true ? "r$level" : "rb$level"}
}

proc column_line {level {true 1}} {
    global array_columns
    if {$level == $array_columns} {return [expr {$true ? "vss" : "vdd"}]}
    expr {$true ? "c$level" : "cb$level"}
}

# The array's devices as {name device parameters pins slot}, with slot =
# {kind position band}. Positions 0 and 9 are the dummy columns, bands -1 and
# 8 the dummy rows. A band holds a row of units under their diode units, each
# pair sharing one gate contact, and each unit's two column switches to its
# right.
proc array_entries {} {
    global spread unit switch array_rows array_columns
    set entries {}
    set diode 0
    set dummy 0
    set dummy_pins {d vdd g vdd s vdd}
    for {set position 0} {$position <= $array_columns + 1} {incr position} {
        set edge_column [expr {$position == 0 || $position == $array_columns + 1}]
        lappend entries [list Mdummy[incr dummy] {*}$unit $dummy_pins [list bottom $position -1]]
        for {set band 0} {$band < $array_rows} {incr band} {
            set m [lindex $spread $band]
            if {$edge_column} {
                lappend entries [list Mdummy[incr dummy] {*}$unit $dummy_pins [list unit $position $band]]
                lappend entries [list Mdummy[incr dummy] {*}$unit $dummy_pins [list diode $position $band]]
                continue
            }
            set j [lindex $spread [expr {$position - 1}]]
            set name u$m$j
            set select [expr {$j + 1}]
            lappend entries [list M$name {*}$unit [list d ${name}_d g pg s vdd] [list unit $position $band]]
            lappend entries [list Md[incr diode] {*}$unit {d pa g pg s vdd} [list diode $position $band]]
            lappend entries [list M${name}_a {*}$switch [list d upper$m g [column_line $select 0] s ${name}_d] [list upper $position $band]]
            lappend entries [list M${name}_b {*}$switch [list d lower$m g [column_line $select] s ${name}_d] [list lower $position $band]]
        }
        lappend entries [list Mdummy[incr dummy] {*}$unit $dummy_pins [list top $position $array_rows]]
    }
    return $entries
}

# The row switches in the row under the array, ordered so that the two
# switches on each decode line sit side by side: at each level k those on
# rb(k) and r(k), from the upper line of row k and the lower line of row k - 1.
# Level 8 comes first, next to level 0, so that the switches whose gates sit
# on the rails keep the rails' tracks short.
proc row_switch_entries {} {
    global array_rows switch
    set entries {}
    foreach level [concat $array_rows [lrange [array_positions $array_rows] 0 end-1]] {
        set below [expr {$level - 1}]
        if {$level > 0} {
            lappend entries [list Ms${below}_lh {*}$switch [list d hi g [row_line $level 0] s lower$below]]
        }
        if {$level < $array_rows} {
            lappend entries [list Ms${level}_uh {*}$switch [list d hi g [row_line $level 0] s upper$level]] \
                            [list Ms${level}_ul {*}$switch [list d lo g [row_line $level] s upper$level]]
        }
        if {$level > 0} {
            lappend entries [list Ms${below}_ll {*}$switch [list d lo g [row_line $level] s lower$below]]
        }
    }
    return $entries
}

# ---------------------------------------------------------------------------
# ARRAY DRAWING

# Pitches and offsets in um. A unit's contacts sit 5.145 um either side of its
# centre, its gate contact 0.64 um above (a diode's below), and a band's two
# devices share that contact.
set array_geometry {
    column_pitch 13.3
    edge_pitch 10.9
    band_pitch 3.12
    diode_rise 1.28
    dummy_pitch 1.83
    contact_x 5.145
    contact_y 0.18
    gate_y 0.64
    switch_x 6.0
    switch_low -0.25
    switch_high 1.05
    pa_x 5.66
    column_x 7.0
    complement_x 7.6
    lower_y -0.6
    upper_y 1.45
}

proc geometry {key} {
    global array_geometry
    dict get $array_geometry $key
}

# Every wire of the array is drawn at computed places. Units, diodes and
# dummies join metal2 straps down their columns (supply at the source end,
# gate at the centre, diode drains just right of the drain end, column lines
# right of the switches). The row lines run across on metal3 and come down on
# straps placed over their row switches. Supply, gate and diode straps end on
# metal3 buses along the bottom, under the dummy row. Every line leaves the
# bottom edge.
proc array_item {entries wanted} {
    global array_columns array_rows spread
    set pitch [geometry column_pitch]

    # columns and bands
    set ring_left 0.5
    set x0 [expr {$ring_left + 0.205 + 0.4 + 5.29}]
    set xs [list $x0]
    for {set position 1} {$position <= $array_columns + 1} {incr position} {
        lappend xs [expr {$x0 + [geometry edge_pitch] + ($position - 1) * $pitch}]
    }
    set bottom_dummy 1.95
    set band0 3.9
    set bands {}
    for {set band 0} {$band < $array_rows} {incr band} {
        lappend bands [expr {$band0 + $band * [geometry band_pitch]}]
    }
    set top_dummy [expr {[lindex $bands end] + [geometry diode_rise] + [geometry dummy_pitch]}]
    set ring_right [expr {[lindex $xs end] + 5.29 + 0.6}]
    set ring_top [expr {$top_dummy + 1.35}]
    set buses {pa 1.2 pg 1.9 vdd 2.6}

    # terminals: row line straps over their switches, buses' stubs over the
    # left dummy column, column lines under their switches
    set terms {}
    set row_straps [dict create]
    set taken {}
    dict for {net x} $wanted {
        set x [free_strap_x $x $xs $taken]
        lappend taken $x
        dict set row_straps $net $x
        lappend terms [list $net $x 0 m2 down]
    }
    foreach {net offset} {vdd 1.5 pg 2.2 pa 2.9} {
        lappend terms [list $net [expr {$x0 - $offset}] 0 m2 down]
    }
    set column_straps [column_straps $entries]
    dict for {key net} $column_straps {
        lassign $key kind position
        set offset [geometry [expr {$kind eq "upper" ? "complement_x" : "column_x"}]]
        lappend terms [list $net [expr {[lindex $xs $position] + $offset}] 0 m2 down]
    }
    set layout [dict create xs $xs bands $bands bottom_dummy $bottom_dummy top_dummy $top_dummy \
                    ring [list $ring_left 0.5 $ring_right $ring_top] buses $buses row_straps $row_straps \
                    column_straps $column_straps]
    dict create width [expr {$ring_right + 0.5}] height [expr {$ring_top + 0.5}] terms $terms \
        draw [list draw_array $entries $layout] opaque 1
}

# A row line's strap runs down the array in the metal2 left free between a
# unit's supply, gate and drain straps, and 0.55 um from every other strap.
proc free_strap_x {wanted xs taken} {
    set last [expr {[llength $xs] - 1}]
    set corridors {}
    foreach x $xs position [array_positions $last] {
        if {$position == 0} {
            lappend corridors [list [expr {$x - 4.685}] [expr {$x - 3.42}]]
        } elseif {$position < $last} {
            lappend corridors [list [expr {$x - 4.685}] [expr {$x - 3.02}]] [list [expr {$x - 1.98}] [expr {$x - 0.52}]]
        }
        if {$position < $last} {
            lappend corridors [list [expr {$x + 0.52}] [expr {$x + 4.685}]]
        }
    }
    for {set step 0} {$step < 4000} {incr step} {
        foreach x [list [expr {$wanted + $step * 0.005}] [expr {$wanted - $step * 0.005}]] {
            set x [on_grid $x]
            set inside 0
            foreach corridor $corridors {
                lassign $corridor low high
                if {$x >= $low && $x <= $high} {set inside 1}
            }
            if {!$inside} continue
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < 0.55} {set clear 0}
            }
            if {$clear} {return $x}
        }
    }
    error "no room for a row line strap near x = $wanted"
}

# The line on each column strap, {kind position} to net: the gate of most of
# that column's upper (or lower) switches
proc column_straps {entries} {
    set gates [dict create]
    foreach entry $entries {
        lassign $entry name device parameters pins slot
        lassign $slot kind position band
        if {$kind in {upper lower}} {
            dict lappend gates [list $kind $position] [dict get $pins g]
        }
    }
    set straps [dict create]
    dict for {key nets} $gates {
        set counts [lmap net [lsort -unique $nets] {list [llength [lsearch -all -exact $nets $net]] $net}]
        dict set straps $key [lindex [lsort -integer -index 0 -decreasing $counts] 0 1]
    }
    return $straps
}

# A switch whose gate is another column's line reaches that column's strap on
# metal4, along the band just below (lower switch) or above (upper switch)
# its gate. Only a deliberate fault draws one.
proc gate_detour {kind x_from x_to gate_y} {
    set side [expr {$kind eq "lower" ? -0.6 : 0.6}]
    set y [expr {$gate_y + $side}]
    set x [expr {$x_from + [geometry switch_x]}]
    set strap [expr {$x_to + [geometry [expr {$kind eq "upper" ? "complement_x" : "column_x"}]]}]
    set landing [expr {$kind eq "upper" ? $strap - 0.45 : $strap + 0.45}]
    rect metal1 [expr {$x - 0.115}] $gate_y [expr {$x + 0.115}] $y
    via1 $x $y
    rect metal2 $x [expr {$y - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.1}]
    via2 [expr {$x + 0.6}] $y
    rect metal3 [expr {$x + 0.6}] [expr {$y - 0.15}] [expr {$x + 1.05}] [expr {$y + 0.15}]
    via3 [expr {$x + 1.05}] $y
    rect metal4 [expr {$x + 1.05}] [expr {$y - 0.15}] $landing [expr {$y + 0.15}]
    via3 $landing $y
    rect metal3 $landing [expr {$y - 0.15}] $strap [expr {$y + 0.15}]
    via2 $strap $y
}

proc draw_array {entries layout item_x item_y} {
    global array_columns array_rows spread
    dict with layout {}
    set xs [lmap x $xs {expr {$x + $item_x}}]
    set bands [lmap y $bands {expr {$y + $item_y}}]
    set bottom_dummy [expr {$bottom_dummy + $item_y}]
    set top_dummy [expr {$top_dummy + $item_y}]
    lassign $ring rx0 ry0 rx1 ry1
    set ring [list [expr {$rx0 + $item_x}] [expr {$ry0 + $item_y}] [expr {$rx1 + $item_x}] [expr {$ry1 + $item_y}]]
    set bus_y [dict create]
    dict for {net y} $buses {dict set bus_y $net [expr {$y + $item_y}]}
    set cx [geometry contact_x]
    set cy [geometry contact_y]
    set gy [geometry gate_y]
    set rise [geometry diode_rise]
    set last [expr {[llength $xs] - 1}]
    set gates [dict create]
    foreach entry $entries {
        lassign $entry name device parameters pins slot
        dict set gates $slot [dict get $pins g]
    }

    # devices
    foreach entry $entries {
        lassign $entry name device parameters pins slot
        lassign $slot kind position band
        set x [lindex $xs $position]
        switch $kind {
            bottom {centred_device $name $device [concat $parameters guard 0 topc 0 botc 1] $x $bottom_dummy}
            top    {centred_device $name $device [concat $parameters guard 0 topc 1 botc 0] $x $top_dummy}
            unit   {centred_device $name $device [concat $parameters guard 0 topc 1 botc 0] $x [lindex $bands $band]}
            diode  {centred_device $name $device [concat $parameters guard 0 topc 0 botc 1] $x [expr {[lindex $bands $band] + $rise}]}
            lower  {centred_device $name $device [concat $parameters guard 0 topc 0 botc 1] \
                        [expr {$x + [geometry switch_x]}] [expr {[lindex $bands $band] + [geometry switch_low]}]}
            upper  {centred_device $name $device [concat $parameters guard 0 topc 1 botc 0] \
                        [expr {$x + [geometry switch_x]}] [expr {[lindex $bands $band] + [geometry switch_high]}]}
        }
    }

    # n-tap ring in a well of the array's own, and taps between bands under
    # the switches
    tap_ring {*}$ring nsubdiff nsubdiffcont
    rect nwell [expr {$rx0 + $item_x - 0.4}] [expr {$ry0 + $item_y - 0.4}] [expr {$rx1 + $item_x + 0.4}] [expr {$ry1 + $item_y + 0.4}]
    for {set position 1} {$position <= $array_columns} {incr position} {
        for {set band 1} {$band < $array_rows} {incr band} {
            set x [expr {[lindex $xs $position] + [geometry switch_x]}]
            set y [expr {[lindex $bands $band] - 1.16}]
            square nsubdiff $x $y 0.205
            square nsubdiffcont $x $y 0.085
            square locali $x $y 0.085 0.175
        }
    }

    # units, diodes and their switches
    for {set position 1} {$position <= $array_columns} {incr position} {
        set x [lindex $xs $position]
        set sx [expr {$x + [geometry switch_x]}]
        set left [expr {$sx - 0.22}]
        set right [expr {$sx + 0.22}]
        set column [expr {$x + [geometry column_x]}]
        set complement [expr {$x + [geometry complement_x]}]
        set pa [expr {$x + [geometry pa_x]}]
        foreach y $bands {
            # supply and gate
            narrow_via [expr {$x - $cx}] [expr {$y - $cy}]
            narrow_via [expr {$x - $cx}] [expr {$y + $rise + $cy}]
            gate_via $x [expr {$y + $gy}]
            # diode drain
            narrow_via [expr {$x + $cx}] [expr {$y + $rise + $cy}]
            rect metal2 [expr {$x + $cx}] [expr {$y + $rise + $cy - 0.1}] [expr {$pa + 0.1}] [expr {$y + $rise + $cy + 0.1}]
            # unit drain to both switches
            set low_contact [expr {$y + [geometry switch_low] + $cy}]
            set high_contact [expr {$y + [geometry switch_high] - $cy}]
            rect metal1 [expr {$left - 0.115}] [expr {$low_contact - 0.21}] [expr {$left + 0.115}] [expr {$high_contact + 0.21}]
            rect metal1 [expr {$x + $cx - 0.115}] [expr {$y - $cy - 0.115}] $left [expr {$y - $cy + 0.115}]
            # switch gates to the column lines
            set band [lsearch -exact -real $bands $y]
            foreach kind {lower upper} gate_y [list [expr {$y + [geometry switch_low] - 0.35}] [expr {$y + [geometry switch_high] + 0.35}]] {
                set net [dict get $gates [list $kind $position $band]]
                if {$net eq [dict get $column_straps [list $kind $position]]} {
                    set strap [expr {$kind eq "lower" ? $column : $complement}]
                    rect metal1 [expr {$sx - 0.145}] [expr {$gate_y - 0.115}] [expr {$strap + 0.16}] [expr {$gate_y + 0.115}]
                    via1 $strap $gate_y
                } else {
                    set other [lsearch -exact [dict values $column_straps] $net]
                    lassign [lindex [dict keys $column_straps] $other] other_kind other_position
                    if {$other < 0 || $other_kind ne $kind} {error "no $kind strap carries $net"}
                    gate_detour $kind $x [lindex $xs $other_position] $gate_y
                }
            }
            # switch outputs to the row lines
            set lower_y [expr {$y + [geometry lower_y]}]
            set upper_y [expr {$y + [geometry upper_y]}]
            narrow_via $right $low_contact
            jog $right $low_contact $lower_y
            via2 $right $lower_y
            narrow_via $right $high_contact
            jog $right $high_contact $upper_y
            via2 $right $upper_y
        }
        # straps down to the buses and the bottom edge
        set top_band [lindex $bands end]
        jog [expr {$x - $cx}] [expr {$bottom_dummy + $cy}] [expr {$top_dummy - $cy}]
        jog $x [dict get $bus_y pg] [expr {$top_band + $gy}]
        via2 $x [dict get $bus_y pg]
        jog $pa [dict get $bus_y pa] [expr {$top_band + $rise + $cy}]
        via2 $pa [dict get $bus_y pa]
        jog $column $item_y [expr {$top_band + [geometry switch_low] - 0.35}]
        jog $complement $item_y [expr {$top_band + [geometry switch_high] + 0.35}]
    }

    # dummy columns: every contact on its own strap
    foreach position [list 0 $last] {
        set x [lindex $xs $position]
        foreach strap_x [list [expr {$x - $cx}] $x [expr {$x + $cx}]] {
            jog $strap_x [expr {$strap_x == $x ? $bottom_dummy - $gy : $bottom_dummy + $cy}] [expr {$top_dummy + ($strap_x == $x ? $gy : -$cy)}]
            if {$strap_x != $x} {via2 $strap_x [dict get $bus_y vdd]}
        }
        foreach y $bands {
            foreach strap_x [list [expr {$x - $cx}] [expr {$x + $cx}]] {
                narrow_via $strap_x [expr {$y - $cy}]
                narrow_via $strap_x [expr {$y + $rise + $cy}]
            }
            gate_via $x [expr {$y + $gy}]
        }
    }

    # dummy rows: the bottom one to the supply bus, the top one along metal2
    set vdd_y [dict get $bus_y vdd]
    foreach x $xs position [array_positions $last] {
        set edge_column [expr {$position == 0 || $position == $last}]
        narrow_via [expr {$x - $cx}] [expr {$bottom_dummy + $cy}]
        narrow_via [expr {$x + $cx}] [expr {$bottom_dummy + $cy}]
        set gate_x [expr {$edge_column ? $x : $x - 2.5}]
        gate_via $gate_x [expr {$bottom_dummy - $gy}]
        if {!$edge_column} {
            via2 [expr {$x - $cx}] $vdd_y
            jog [expr {$x + $cx}] [expr {$bottom_dummy + $cy}] $vdd_y
            via2 [expr {$x + $cx}] $vdd_y
            jog $gate_x [expr {$bottom_dummy - $gy}] $vdd_y
            via2 $gate_x $vdd_y
        }
        narrow_via [expr {$x - $cx}] [expr {$top_dummy - $cy}]
        narrow_via [expr {$x + $cx}] [expr {$top_dummy - $cy}]
        gate_via $x [expr {$top_dummy + $gy}]
    }
    set left [expr {[lindex $xs 0] - $cx}]
    set right [expr {[lindex $xs end] + $cx}]
    foreach y [list [expr {$top_dummy - $cy}] [expr {$top_dummy + $gy}]] {
        rect metal2 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    }

    # buses, with their stubs to the bottom edge; the supply stub also takes
    # the ring
    set bus_left [expr {[lindex $xs 0] - $cx - 0.19}]
    set bus_right [expr {[lindex $xs end] + $cx + 0.2}]
    foreach {net offset} {vdd 1.5 pg 2.2 pa 2.9} {
        set y [dict get $bus_y $net]
        rect metal3 $bus_left [expr {$y - 0.19}] $bus_right [expr {$y + 0.19}]
        set stub [expr {[lindex $xs 0] - $offset}]
        via2 $stub $y
        jog $stub $item_y $y
    }
    tap_via [expr {[lindex $xs 0] - 1.5}] [lindex $ring 1] down

    # row lines on metal3 to their straps
    set row_left [expr {[lindex $xs 1] + [geometry switch_x] + 0.22 - 0.19}]
    set row_right [expr {[lindex $xs $array_columns] + [geometry switch_x] + 0.22 + 0.19}]
    foreach m $spread y $bands {
        foreach kind {lower upper} {
            set line_y [expr {$y + [geometry ${kind}_y]}]
            set strap [expr {$item_x + [dict get $row_straps $kind$m]}]
            rect metal3 [expr {min($row_left, $strap - 0.19)}] [expr {$line_y - 0.19}] \
                        [expr {max($row_right, $strap + 0.19)}] [expr {$line_y + 0.19}]
            via2 $strap $line_y
            jog $strap $item_y $line_y
        }
    }
}

proc array_positions {last} {
    set positions {}
    for {set position 0} {$position <= $last} {incr position} {lappend positions $position}
    return $positions
}

# ---------------------------------------------------------------------------
# DECODERS

# Static CMOS thermometer decode of one 3-bit field, msb first: line k is high
# while the field is at least k, and kb is its complement.
proc decoder {prefix high middle low {levels {1 2 3 4 5 6 7}}} {
    set p pfet_01v8
    set n nfet_01v8
    set size {w 0.42 l 0.5}
    set devices {}
    foreach level $levels {
        set out ${prefix}b$level
        set x ${prefix}${level}_x
        set y ${prefix}${level}_y
        set name M$prefix$level
        switch $level {
            1 {
                # nor3
                lappend devices [list ${name}_p0 $p $size [list d $out g $high s $x]] \
                                [list ${name}_p1 $p $size [list d $x g $middle s $y]] \
                                [list ${name}_p2 $p $size [list d $y g $low s vdd]] \
                                [list ${name}_n0 $n $size [list d $out g $high s vss]] \
                                [list ${name}_n1 $n $size [list d $out g $middle s vss]] \
                                [list ${name}_n2 $n $size [list d $out g $low s vss]]
            }
            2 {
                # nor2
                lappend devices [list ${name}_p0 $p $size [list d $out g $high s $x]] \
                                [list ${name}_p1 $p $size [list d $x g $middle s vdd]] \
                                [list ${name}_n0 $n $size [list d $out g $high s vss]] \
                                [list ${name}_n1 $n $size [list d $out g $middle s vss]]
            }
            3 {
                # not (high or middle and low)
                lappend devices [list ${name}_pa $p $size [list d $x g $high s vdd]] \
                                [list ${name}_pb0 $p $size [list d $out g $middle s $x]] \
                                [list ${name}_pb1 $p $size [list d $out g $low s $x]] \
                                [list ${name}_na $n $size [list d $out g $high s vss]] \
                                [list ${name}_nb0 $n $size [list d $out g $middle s $y]] \
                                [list ${name}_nb1 $n $size [list d $y g $low s vss]]
            }
            4 {
                lappend devices [list ${name}_g_p $p $size [list d $out g $high s vdd]] \
                                [list ${name}_g_n $n $size [list d $out g $high s vss]]
            }
            5 {
                # not (high and (middle or low))
                lappend devices [list ${name}_pa $p $size [list d $out g $high s vdd]] \
                                [list ${name}_pb0 $p $size [list d $out g $middle s $y]] \
                                [list ${name}_pb1 $p $size [list d $y g $low s vdd]] \
                                [list ${name}_na $n $size [list d $out g $high s $x]] \
                                [list ${name}_nb0 $n $size [list d $x g $middle s vss]] \
                                [list ${name}_nb1 $n $size [list d $x g $low s vss]]
            }
            6 {
                # nand2
                lappend devices [list ${name}_p0 $p $size [list d $out g $high s vdd]] \
                                [list ${name}_p1 $p $size [list d $out g $middle s vdd]] \
                                [list ${name}_n0 $n $size [list d $out g $high s $x]] \
                                [list ${name}_n1 $n $size [list d $x g $middle s vss]]
            }
            7 {
                # nand3
                lappend devices [list ${name}_p0 $p $size [list d $out g $high s vdd]] \
                                [list ${name}_p1 $p $size [list d $out g $middle s vdd]] \
                                [list ${name}_p2 $p $size [list d $out g $low s vdd]] \
                                [list ${name}_n0 $n $size [list d $out g $high s $x]] \
                                [list ${name}_n1 $n $size [list d $x g $middle s $y]] \
                                [list ${name}_n2 $n $size [list d $y g $low s vss]]
            }
        }
        lappend devices [list ${name}_i_p $p $size [list d $prefix$level g $out s vdd]] \
                        [list ${name}_i_n $n $size [list d $prefix$level g $out s vss]]
    }
    return $devices
}

# ---------------------------------------------------------------------------
# CORE DEVICES

# {name device parameters pins}, bodies on the rails
set sink_row {
    {Mnd1   nfet_01v8_lvt {w 4 l 20}    {d na g nd s vss}}
    {Mno1   nfet_01v8_lvt {w 4 l 20}    {d nb g nd s vss}}
    {Mno2   nfet_01v8_lvt {w 4 l 20}    {d nb g nd s vss}}
    {Mnd2   nfet_01v8_lvt {w 4 l 20}    {d na g nd s vss}}
    {Mvc_d  nfet_01v8_lvt {w 0.42 l 20} {d vcas g vcas s vss}}
}

set feed_row {
    {Mf1    nfet_01v8_lvt {w 0.42 l 20} {d fa g ithr s vss}}
    {Mf2    nfet_01v8_lvt {w 0.42 l 20} {d fa g ithr s vss}}
    {Mf3    nfet_01v8_lvt {w 0.42 l 20} {d fa g ithr s vss}}
    {Mf4    nfet_01v8_lvt {w 0.42 l 20} {d fa g ithr s vss}}
}

set cascode_row {
    {Mnoc     nfet_01v8_lvt {w 4 l 1}     {d out g vcas s nb}}
    {Mndc     nfet_01v8_lvt {w 4 l 1}     {d nd g vcas s na}}
    {Mnoff    nfet_01v8     {w 0.42 l 0.5} {d nd g enb s vss}}
    {Mf_c     nfet_01v8_lvt {w 4 l 1}     {d fb g vcas s fa}}
    {Mf_cut   nfet_01v8     {w 1 l 0.5}   {d pg g en s fb}}
    {Mpc_n    nfet_01v8_lvt {w 0.42 l 8}  {d pc g vbn s vss}}
    {Men_n    nfet_01v8     {w 0.5 l 0.15} {d enb g en s vss}}
    {Msign_n  nfet_01v8     {w 0.42 l 0.5} {d tb6 g trim6 s vss}}
}

# The sign switches sit at the left, next to the sink's output cascode, so
# that out stays a short wire far from the decoders. Devices of one height
# sit together, so that their rings can share walls.
set steering_row {
    {Msg_ho   pfet_01v8_lvt {w 0.42 l 0.5} {d out g tb6 s hc}}
    {Msg_hd   pfet_01v8_lvt {w 0.42 l 0.5} {d vss g trim6 s hc}}
    {Msg_lo   pfet_01v8_lvt {w 0.42 l 0.5} {d nd g trim6 s lc}}
    {Msg_ld   pfet_01v8_lvt {w 0.42 l 0.5} {d vss g tb6 s lc}}
    {Md_off   pfet_01v8     {w 0.42 l 0.5} {d pg g en s vdd}}
    {Msign_p  pfet_01v8     {w 0.42 l 0.5} {d tb6 g trim6 s vdd}}
    {Mc_h     pfet_01v8_lvt {w 4 l 1}     {d hc g pc s hi}}
    {Mc_l     pfet_01v8_lvt {w 4 l 1}     {d lc g pc s lo}}
    {Md_c     pfet_01v8_lvt {w 4 l 1}     {d pg g pc s pa}}
    {Mvc_p    pfet_01v8_lvt {w 1 l 4}     {d vcas g vbp s vdd}}
    {Men_p    pfet_01v8     {w 1 l 0.15}  {d enb g en s vdd}}
}

# The bias diode of the steering cascodes sits bare at the left end of the
# row switches, in their well.
set diode_row {
    {Mpc_d    pfet_01v8     {w 0.42 l 8}  {d pc g pc s vdd}}
}

# code ports at the left, out next to the rows
set dac_ports {trim5 trim4 trim3 trim2 trim1 trim0 trim6 en vbp vbn ithr vdd vss out}

# ---------------------------------------------------------------------------
# ITEMS

# A device with the kit's guard ring, for the core rows
proc ringed_item {entry facing} {
    lassign $entry name device parameters pins
    set body [expr {[string match pfet* $device] ? "vdd" : "vss"}]
    set nets [dict create]
    dict for {pin net} $pins {dict lappend nets $net $name.$pin}
    dict lappend nets $body $name.b
    mos_item $name $device $parameters $facing $nets
}

# A row switch has no guard ring: the well ring round its row ties its body.
# Its source and drain rise on metal2 and its gate goes down from the far
# contact, as mos_item does for a short device.
proc bare_item {entry} {
    lassign $entry name device parameters pins
    set item [generated_item $name $device [concat $parameters guard 0 topc 0 botc 1]]
    set geometry [dict get $item geometry]
    lassign [dict get $item origin] ox oy
    set strips [lsort -command by_x [layer_rects $geometry {ndiffc pdiffc}]]
    foreach strip $strips terminal {s d} {
        lassign [center $strip] x y
        set x [expr {$x + $ox}]
        set y [expr {$y + $oy}]
        add_term item [dict get $pins $terminal] $x $y m2 up
        dict lappend item draw_extra [list narrow_via $x $y]
    }
    lassign [center [lindex [layer_rects $geometry polycont] 0]] x y
    add_term item [dict get $pins g] [expr {$x + $ox}] [expr {$y + $oy}] gate down
    return $item
}

# The decoders as a row of pairs, PMOS and NMOS taken in the same order
proc decoder_pairs {logic} {
    set p_entries [lsearch -all -inline -index 1 $logic pfet*]
    set n_entries [lsearch -all -inline -index 1 $logic nfet*]
    set rising [lsearch -all -inline -regexp [lsort -unique [lmap entry $logic {dict get [lindex $entry 3] d}]] {^[rc]b?[0-9]$}]
    set falling {}
    foreach p_entry $p_entries n_entry $n_entries {
        set p_pins [lindex $p_entry 3]
        set n_pins [lindex $n_entry 3]
        if {[dict get $p_pins g] ne [dict get $n_pins g]} {error "[lindex $p_entry 0] and [lindex $n_entry 0] differ in gate"}
        foreach terminal {s d} {
            if {[dict get $p_pins $terminal] ne [dict get $n_pins $terminal]} {lappend falling [dict get $n_pins $terminal]}
        }
    }
    set items {}
    foreach p_entry $p_entries n_entry $n_entries {
        lset p_entry 3 [dict merge [lindex $p_entry 3] {b vdd}]
        lset n_entry 3 [dict merge [lindex $n_entry 3] {b vss}]
        lappend items [pair_item $p_entry $n_entry $rising $falling]
    }
    return $items
}

# ---------------------------------------------------------------------------
# DRAWING

# The column decoder's gates in the order of the array's columns, so that
# each column line runs a short way to the array
proc column_levels {} {
    global spread
    lsearch -all -inline -not [lmap j $spread {expr {$j + 1}}] 8
}

# Every row bottom first, as {style entries ?decoders?}: ringed devices wired
# up or down, the steering beside the decoder pairs, the bare row switches,
# or the array. The sink's long devices take two rows to keep within the
# array's width, and those two rows face one channel. The steering and the
# decoders' outputs rise to the switches, and nothing is wired across the
# array.
proc dac_rows {} {
    global sink_row feed_row cascode_row steering_row diode_row
    set logic [concat [decoder r trim5 trim4 trim3] [decoder c trim2 trim1 trim0 [column_levels]]]
    list [list up $sink_row] \
         [list down [concat $cascode_row $feed_row]] \
         [list steering $steering_row $logic] \
         [list switches [concat $diode_row [row_switch_entries]]] \
         [list array [array_entries]]
}

proc draw_dac {} {
    global dac_ports gap
    load trim_dac
    set drawn_rows {}
    foreach row [dac_rows] {
        lassign $row style entries logic
        switch $style {
            array {set items [list [array_item $entries [row_line_straps [lindex $drawn_rows end]]]]}
            switches {
                # The switches start over the row decoder, whose outputs
                # then reach their gates on few tracks. The offset was
                # found by trial: the channels' heights jump with it.
                set items [lmap entry $entries {bare_item $entry}]
                set items [linsert $items 1 [spacer 32]]
            }
            steering {
                # 1.3 um keeps the steering's well from the pairs' wells (nwell.2a)
                set steering [well_run [abut_items [lmap entry $entries {ringed_item $entry up}]] up]
                set items [concat $steering [list [spacer 1.3]] [abut_items [decoder_pairs $logic]]]
            }
            default {set items [abut_items [lmap entry $entries {ringed_item $entry $style}]]}
        }
        lappend drawn_rows $items
    }
    draw_frame $drawn_rows $dac_ports {3} left
}

# Where each row line is wanted along the array's bottom edge: over its two
# switches in the row below, which starts flush with the array
proc row_line_straps {switches} {
    global gap
    set x 0
    set places [dict create]
    foreach item $switches {
        foreach term [dict get $item terms] {
            lassign $term net term_x
            if {[string match upper* $net] || [string match lower* $net]} {
                dict lappend places $net [expr {$x + $term_x}]
            }
        }
        set x [on_grid [expr {$x + [dict get $item width] + $gap}]]
    }
    set wanted [dict create]
    dict for {net xs} $places {
        dict set wanted $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    }
    return $wanted
}

# ---------------------------------------------------------------------------
# MAIN

run_layout trim_dac {
    draw_dac
}
