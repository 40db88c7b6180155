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

# One array row from the left, {name device parameters pins pad straps kept}
# each. The terminals named in straps join metal3 straps that run down the
# array's columns, and are routed in the channels as well only where kept is
# 1: in the bottom unit row for the supplies, gate and diode lines, and in the
# top unit row for the column lines. A switch on another column's lines than
# its own is routed instead. The row lines' jumpers pass over the left dummy,
# so it is left to the router.
proc unit_row {m} {
    global spread unit switch diode_count
    set next [expr {$m + 1}]
    set bottom [expr {$m == [lindex $spread 0]}]
    set top [expr {$m == [lindex $spread end]}]
    set entries [list \
        [list Ms${m}_uh {*}$switch [list d hi g [row_line $m 0] s upper$m] 0 d $bottom] \
        [list Ms${m}_ul {*}$switch [list d lo g [row_line $m] s upper$m] 0 d $bottom] \
        [list Ms${m}_lh {*}$switch [list d hi g [row_line $next 0] s lower$m] 0 d $bottom] \
        [list Ms${m}_ll {*}$switch [list d lo g [row_line $next] s lower$m] 0 d $bottom] \
        [dummy_entry]]
    foreach j $spread {
        set name u$m$j
        set select [expr {$j + 1}]
        set column [expr {$select == $j + 1 ? "g" : ""}]
        lappend entries [list M$name {*}$unit [list d ${name}_d g pg s vdd] 0 {s g} $bottom]
        lappend entries [list M${name}_a {*}$switch [list d upper$m g [column_line $select 0] s ${name}_d] 0 $column $top]
        lappend entries [list M${name}_b {*}$switch [list d lower$m g [column_line $select] s ${name}_d] 0 $column $top]
        lappend entries [list Md[incr diode_count] {*}$unit {d pa g pg s vdd} 0 {s g d} $bottom]
    }
    lappend entries [dummy_entry 0 $bottom]
    return $entries
}

# A dummy at the right end of a unit row is strapped (kept given).
proc dummy_entry {{pad 0} {kept ""}} {
    global unit dummy_count
    set straps [expr {$kept eq "" ? {} : {s g d}}]
    list Mdummy[incr dummy_count] {*}$unit {d vdd g vdd s vdd} $pad $straps [expr {$kept eq "" ? 1 : $kept}]
}

# A dummy row's first entry stands in for the row switches, and each dummy at
# a unit position is padded for that unit's two switches.
proc dummy_row {} {
    global array_columns
    set entries [list spacer [dummy_entry]]
    for {set position 0} {$position < $array_columns} {incr position} {
        lappend entries [dummy_entry switches] [dummy_entry]
    }
    lappend entries [dummy_entry]
    return $entries
}

# ---------------------------------------------------------------------------
# DECODERS

# Static CMOS thermometer decode of one 3-bit field, msb first: line k is high
# while the field is at least k, and kb is its complement.
proc decoder {prefix high middle low} {
    set p pfet_01v8
    set n nfet_01v8
    set size {w 0.42 l 0.5}
    set devices {}
    foreach level {1 2 3 4 5 6 7} {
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
# that out stays a short wire far from the decoders.
set steering_row {
    {Msg_ho   pfet_01v8_lvt {w 0.42 l 0.5} {d out g tb6 s hc}}
    {Msg_hd   pfet_01v8_lvt {w 0.42 l 0.5} {d vss g trim6 s hc}}
    {Msg_lo   pfet_01v8_lvt {w 0.42 l 0.5} {d nd g trim6 s lc}}
    {Msg_ld   pfet_01v8_lvt {w 0.42 l 0.5} {d vss g tb6 s lc}}
    {Mc_h     pfet_01v8_lvt {w 4 l 1}     {d hc g pc s hi}}
    {Mc_l     pfet_01v8_lvt {w 4 l 1}     {d lc g pc s lo}}
    {Md_c     pfet_01v8_lvt {w 4 l 1}     {d pg g pc s pa}}
    {Md_off   pfet_01v8     {w 0.42 l 0.5} {d pg g en s vdd}}
    {Mpc_d    pfet_01v8     {w 0.42 l 8}  {d pc g pc s vdd}}
    {Mvc_p    pfet_01v8_lvt {w 1 l 4}     {d vcas g vbp s vdd}}
    {Men_p    pfet_01v8     {w 1 l 0.15}  {d enb g en s vdd}}
    {Msign_p  pfet_01v8     {w 0.42 l 0.5} {d tb6 g trim6 s vdd}}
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

# An array device has no guard ring: the well ring round the PMOS rows ties its
# body. Every wire rises, but a short switch takes its gate down from the far
# contact, as mos_item does.
proc bare_item {entry} {
    lassign $entry name device parameters pins pad straps kept
    set short [expr {[dict get $parameters l] < 0.5}]
    set contacts [expr {$short ? {topc 0 botc 1} : {topc 1 botc 0}}]
    set item [generated_item $name $device [concat $parameters guard 0 $contacts]]
    set geometry [dict get $item geometry]
    set strips [lsort -command by_x [layer_rects $geometry {ndiffc pdiffc}]]
    if {!$short} {
        source_tap item [lindex $strips 0]
    }
    lassign [dict get $item origin] ox oy
    foreach strip $strips terminal {s d} {
        lassign [center $strip] x y
        set x [expr {$x + $ox}]
        set y [expr {$y + $oy}]
        set net [dict get $pins $terminal]
        set routed [expr {$terminal ni $straps || $kept}]
        if {$short} {
            if {$routed} {add_term item $net $x $y m2 up}
            dict lappend item draw_extra [list narrow_via $x $y]
            if {$terminal in $straps} {
                dict lappend item draw_extra [list strap_via $net $x $y 0.5 {}]
                dict lappend item keepout $x
            }
        } else {
            if {$routed} {add_term item $net $x $y m1 up}
            if {$terminal in $straps} {
                dict lappend item draw_extra [list strap_via $net $x $y 0.4 [expr {$routed ? {} : {0.16 0.16}}]]
                dict lappend item keepout $x
            }
        }
    }
    lassign [center [lindex [layer_rects $geometry polycont] 0]] x y
    set x [expr {$x + $ox}]
    set y [expr {$y + $oy}]
    set net [dict get $pins g]
    set routed [expr {"g" ni $straps || $kept}]
    if {$routed} {
        add_term item $net $x $y gate [expr {$short ? "down" : "up"}]
    }
    if {"g" in $straps} {
        dict lappend item draw_extra [list strap_via $net $x $y [expr {$short ? -0.4 : 0.4}] \
                                          [expr {$routed ? {} : {0.16 0.13}}]]
        dict lappend item keepout $x
    }
    if {$pad eq "switches"} {
        dict set item pad 2
    }
    return $item
}

# A terminal's via to its column strap on metal3. It sits 0.4 to 0.5 um
# along metal2 from the via to metal1, because Magic replaces one contact
# painted over another. The via to metal1 is drawn here when the router does
# not draw it (enclosure given).
proc strap_via {net x y offset enclosure item_x item_y} {
    global straps
    set x [on_grid [expr {$item_x + $x}]]
    set y [expr {$item_y + $y}]
    if {$enclosure ne ""} {
        via1 $x $y {*}$enclosure
    }
    set via_y [expr {$y + $offset}]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $via_y
    via2 $x $via_y
    set key [format %.3f $x]
    if {[dict exists $straps $key]} {
        lassign [dict get $straps $key] other low high
        if {$other ne $net} {error "straps of $net and $other share x = $x"}
        dict set straps $key [list $net [expr {min($low, $via_y)}] [expr {max($high, $via_y)}]]
    } else {
        dict set straps $key [list $net $via_y $via_y]
    }
}

# Column straps, checked for spacing first
proc draw_straps {} {
    global straps
    set xs [lsort -real [dict keys $straps]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.7} {error "straps at x = $a and $b are too close"}
    }
    dict for {x strap} $straps {
        lassign $strap net low high
        if {$high > $low} {
            rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        }
    }
}

# An n-tap under the source end keeps every array device and its switches
# within 15 um of a tap (LU.3), strapped in local interconnect to the source.
proc source_tap {itemvar strip} {
    upvar $itemvar item
    lassign [dict get $item origin] ox oy
    lassign $strip sx0 sy0 sx1 sy1
    set x [expr {($sx0 + $sx1) / 2.0 + $ox}]
    set diffusion_bottom [expr {$sy0 - 0.04 + $oy}]
    set tap_y [expr {$diffusion_bottom - 0.3 - 0.205}]
    set bottom [expr {$tap_y - 0.205}]
    if {$bottom < 0} {
        dict set item terms [lmap term [dict get $item terms] {
            lset term 2 [expr {[lindex $term 2] - $bottom}]
        }]
        dict set item origin [list $ox [expr {$oy - $bottom}]]
        dict set item height [expr {[dict get $item height] - $bottom}]
        dict set item draw [list place_instance_above [dict get $item instance] [expr {-$bottom}]]
        set tap_y [expr {$tap_y - $bottom}]
        set diffusion_bottom [expr {$diffusion_bottom - $bottom}]
    }
    dict lappend item draw_extra [list draw_source_tap $x $tap_y $diffusion_bottom]
}

proc place_instance_above {instance pad x y} {
    place_instance $instance $x [expr {$y + $pad}]
}

proc draw_source_tap {x tap_y diffusion_bottom item_x item_y} {
    set x [expr {$item_x + $x}]
    set y [expr {$item_y + $tap_y}]
    square nsubdiff $x $y 0.205
    square nsubdiffcont $x $y 0.085
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$item_y + $diffusion_bottom + 0.1}]
}

proc spacer_item {} {
    dict create width 0 height 0 terms {} draw [list nothing] pad 4
}

proc nothing {args} {}

# ---------------------------------------------------------------------------
# DRAWING

# Every row bottom first, as {style entries}: ringed devices wired up or down, or
# bare array devices
proc dac_rows {} {
    global spread sink_row cascode_row steering_row diode_count dummy_count
    set diode_count 0
    set dummy_count 0
    set rows [list [list up [concat $cascode_row $sink_row]] [list down $steering_row] [list bare [dummy_row]]]
    foreach m $spread {
        lappend rows [list bare [unit_row $m]]
    }
    lappend rows [list bare [dummy_row]]
    set logic [concat [decoder r trim5 trim4 trim3] [decoder c trim2 trim1 trim0]]
    lappend rows [list up [lsearch -all -inline -index 1 $logic pfet*]]
    lappend rows [list down [lsearch -all -inline -index 1 $logic nfet*]]
    return $rows
}

proc draw_dac {} {
    global dac_ports gap straps
    load trim_dac
    set straps [dict create]

    set drawn_rows {}
    foreach row [dac_rows] {
        lassign $row style entries
        set items {}
        foreach entry $entries {
            if {$entry eq "spacer"} {
                lappend items [spacer_item]
            } elseif {$style eq "bare"} {
                lappend items [bare_item $entry]
            } else {
                lappend items [ringed_item $entry $style]
            }
        }
        lappend drawn_rows $items
    }

    # A dummy row lines up with the unit rows: its spacer takes the four row
    # switches' place, and each dummy at a unit position their own two.
    set switch_width [dict get [lindex $drawn_rows 3 0] width]
    set padded {}
    foreach row $drawn_rows {
        lappend padded [lmap item $row {
            if {[dict exists $item pad]} {
                set count [dict get $item pad]
                dict set item width [expr {[dict get $item width] + $count * ($switch_width + $gap) - ($count == 4 ? $gap : 0)}]
            }
            set item
        }]
    }

    set nwell_rows {}
    for {set row 1} {$row < [llength $padded] - 1} {incr row} {lappend nwell_rows $row}
    # Flush left, the decoders sit over the row switches, which keeps the row
    # lines short.
    draw_frame $padded $dac_ports $nwell_rows left
    draw_straps
}

# ---------------------------------------------------------------------------
# MAIN

run_layout trim_dac {
    draw_dac
}
