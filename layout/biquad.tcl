source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# RESISTOR STRINGS AND CAPACITORS

# name, head net, units of the unit resistor; every string ends on vagnd
set strings {
    {R1 iin 46}
    {R2 x1  28}
    {R3 nb  18}
    {R4 x3  43}
}
set resistor_unit {sky130_fd_pr__res_high_po_1p41 l 5}

set mim_unit {w 24.8 l 24.8}
set mim_rows {
    {A B B A}
    {B A A B}
    {B A A B}
    {A B B A}
}
set mim_nets {A na B nb}

set hold_switch {sky130_fd_pr__nfet_01v8 w 1 l 0.5}
set hold_switches {
    {XMha na}
    {XMhb nb}
}

# ---------------------------------------------------------------------------
# CONVEYOR DEVICES

# The tables' format is draw_cell's, in layout/draw.tcl.
set conveyor_devices {
    {Mt1a    0 0  nfet_01v8_lvt {w 16 l 8}}
    {Mt1b    0 1  nfet_01v8_lvt {w 16 l 8}}
    {Mtd     0 2  nfet_01v8_lvt {w 16 l 8}}
    {Mt2b    0 3  nfet_01v8_lvt {w 16 l 8}}
    {Mt2a    0 4  nfet_01v8_lvt {w 16 l 8}}

    {M1a_1   1 0  nfet_01v8_lvt {w 10 l 4}}
    {M1b_1   1 1  nfet_01v8_lvt {w 10 l 4}}
    {M1b_2   1 2  nfet_01v8_lvt {w 10 l 4}}
    {M1a_2   1 3  nfet_01v8_lvt {w 10 l 4}}
    {M2a_1   1 4  nfet_01v8_lvt {w 10 l 4}}
    {M2b_1   1 5  nfet_01v8_lvt {w 10 l 4}}
    {M2b_2   1 6  nfet_01v8_lvt {w 10 l 4}}
    {M2a_2   1 7  nfet_01v8_lvt {w 10 l 4}}

    {Mdn1    2 0  nfet_01v8_lvt {w 8 l 8}}
    {Mnx_1   2 1  nfet_01v8_lvt {w 8 l 8}}
    {Mnz_1   2 2  nfet_01v8_lvt {w 8 l 8}}
    {Mnz_2   2 3  nfet_01v8_lvt {w 8 l 8}}
    {Mnx_2   2 4  nfet_01v8_lvt {w 8 l 8}}
    {Mdn2    2 5  nfet_01v8_lvt {w 8 l 8}}

    {Mnxc    3 0  nfet_01v8_lvt {w 8 l 1}}
    {Mnzc    3 1  nfet_01v8_lvt {w 8 l 1}}
    {Mnd     3 2  nfet_01v8_lvt {w 8 l 8}}
    {Mbn2    3 3  nfet_01v8_lvt {w 0.42 l 7}}
    {Mbp1    3 4  nfet_01v8_lvt {w 2 l 2}}
    {Menn    3 5  nfet_01v8 {w 0.42 l 0.5}}
    {Mngoff  3 6  nfet_01v8 {w 0.42 l 0.5}}
    {Mntoff  3 7  nfet_01v8 {w 0.42 l 0.5}}

    {Rpair   4 0  res_high_po_1p41 {l 120 interleave {Rd1a Rd1b Rd1c Rd1d Rd2a Rd2b Rd2c Rd2d}
                                    segments 4 dummies {Rdum1 Rdum2}}}

    {Rtail   5 0  res_high_po_1p41 {l 120 interleave {Rt1a Rt1b Rtd Rt2b Rt2a}
                                    segments 4 dummies {Rdum3 Rdum4}}}
    {Rc      5 1  res_high_po_1p41 {l 120 interleave {Rc1 Rc2} segments 4}}
    {Cc      5 2  cap_mim_m3_1 {w 25 l 25}}

    {Rcopy   6 0  res_high_po_1p41 {l 120 interleave {Rpx Rpz Rla Rlb Rnd1 Rnd2 Rnz Rnx}
                                    segments 4 dummies {Rdum5 Rdum6}}}

    {Mdp1    7 0  pfet_01v8_lvt {w 8 l 4}}
    {Mpx_1   7 1  pfet_01v8_lvt {w 8 l 4}}
    {Mpz_1   7 2  pfet_01v8_lvt {w 8 l 4}}
    {Mpz_2   7 3  pfet_01v8_lvt {w 8 l 4}}
    {Mpx_2   7 4  pfet_01v8_lvt {w 8 l 4}}
    {Mdp2    7 5  pfet_01v8_lvt {w 8 l 4}}
    {Mla_1   7 6  pfet_01v8_lvt {w 10 l 5}}
    {Mlb_1   7 7  pfet_01v8_lvt {w 10 l 5}}
    {Mlb_2   7 8  pfet_01v8_lvt {w 10 l 5}}
    {Mla_2   7 9  pfet_01v8_lvt {w 10 l 5}}

    {Mlac    8 0  pfet_01v8_lvt {w 8 l 1 nf 2}}
    {Mlbc    8 1  pfet_01v8_lvt {w 8 l 1 nf 2}}
    {Mft     8 2  pfet_01v8_lvt {w 7 l 2}}
    {Mfn     8 3  pfet_01v8_lvt {w 8 l 2}}
    {Mbn1    8 4  pfet_01v8_lvt {w 4 l 2}}
    {Mbp2    8 5  pfet_01v8_lvt {w 1 l 8}}
    {Menp    8 6  pfet_01v8 {w 0.42 l 0.5}}
    {Moff    8 7  pfet_01v8 {w 1 l 0.5}}
}
set conveyor_nwell_rows {7 8}

set conveyor_facing {up down up down up up up down up}

set conveyor_nets {
    vdd   {Mft.s Mft.b Mfn.s Mfn.b Mbn1.s Mbn1.b Mbp2.s Mbp2.b Rla.t1 Rlb.t1 Rpx.t1 Rpz.t1
           Mla.b Mlb.b Mlac.b Mlbc.b Mpx.b Mpz.b Menp.s Menp.b Moff.s Moff.b Mdp1.* Mdp2.*}
    vss   {Mtd.b Mnd.b Mbn2.s Mbn2.b Mbp1.s Mbp1.b M1a.b M1b.b M2a.b M2b.b
           Mt1a.b Mt1b.b Mt2a.b Mt2b.b Mnxc.b Mnzc.b Mnx.b Mnz.b
           Menn.s Menn.b Mngoff.s Mngoff.b Mntoff.s Mntoff.b Mdn1.* Mdn2.*
           Rtd.t2 Rnd2.t2 Rt1a.t2 Rt1b.t2 Rt2a.t2 Rt2b.t2 Rnx.t2 Rnz.t2
           Rtd.b Rnd1.b Rnd2.b Rd1a.b Rd1b.b Rd1c.b Rd1d.b Rd2a.b Rd2b.b Rd2c.b Rd2d.b
           Rt1a.b Rt1b.b Rt2a.b Rt2b.b Rla.b Rlb.b Rpx.b Rpz.b Rnx.b Rnz.b Rc1.b Rc2.b
           Rdum1.* Rdum2.* Rdum3.* Rdum4.* Rdum5.* Rdum6.*}
    vagnd {M1b.g M2b.g}
    en    {Menp.g Menn.g Moff.g}
    y     {M1a.g}
    x     {M2a.g Mpx.d Mnxc.d Cc.bot}
    z     {Mpz.d Mnzc.d}
    vbn   {Mbp1.g}
    vbp   {Mft.g Mfn.g Mbn1.g}
    nt    {Mft.d Mtd.d Mtd.g Mt1a.g Mt1b.g Mt2a.g Mt2b.g Mntoff.d}
    ntd   {Mtd.s Rtd.t1}
    ng    {Mfn.d Mnd.d Mnd.g Mnx.g Mnz.g Mngoff.d}
    nd1   {Mnd.s Rnd1.t1}
    nd2   {Rnd1.t2 Rnd2.t1}
    vbnc  {Mbn1.d Mbn2.d Mbn2.g Mnxc.g Mnzc.g}
    vbpc  {Mbp1.d Mbp2.d Mbp2.g Mlac.g Mlbc.g}
    a     {M1a.d M2a.d Mla.g Mlb.g Mlac.d}
    b     {M1b.d M2b.d Mlbc.d Mpx.g Mpz.g Moff.d}
    s1a   {M1a.s Rd1a.t1 Mt1a.d}
    d1a   {Rd1a.t2 Rd1b.t1}
    d1b   {Rd1b.t2 Rd1c.t1}
    d1c   {Rd1c.t2 Rd1d.t1}
    s1b   {Rd1d.t2 M1b.s Mt1b.d}
    t1a   {Mt1a.s Rt1a.t1}
    t1b   {Mt1b.s Rt1b.t1}
    s2a   {M2a.s Rd2a.t1 Mt2a.d}
    d2a   {Rd2a.t2 Rd2b.t1}
    d2b   {Rd2b.t2 Rd2c.t1}
    d2c   {Rd2c.t2 Rd2d.t1}
    s2b   {Rd2d.t2 M2b.s Mt2b.d}
    t2a   {Mt2a.s Rt2a.t1}
    t2b   {Mt2b.s Rt2b.t1}
    la    {Rla.t2 Mla.s}
    am    {Mla.d Mlac.s}
    lb    {Rlb.t2 Mlb.s}
    bm    {Mlb.d Mlbc.s Rc1.t1}
    cc1   {Rc1.t2 Rc2.t1}
    cc    {Rc2.t2 Cc.top}
    px    {Rpx.t2 Mpx.s}
    nx    {Mnxc.s Mnx.d}
    sx    {Mnx.s Rnx.t1}
    pz    {Rpz.t2 Mpz.s}
    nz    {Mnzc.s Mnz.d}
    sz    {Mnz.s Rnz.t1}
    enb   {Menp.d Menn.d Mngoff.g Mntoff.g}
}

# Quiet spines between y, x and z: with x beside y, conveyor 2's x (the input) coupled
# 6.7 fF into x3 and so into the output above f0.
set conveyor_ports {vdd vss y vagnd x en z vbn vbp}

# ---------------------------------------------------------------------------
# BIQUAD CONNECTIONS

# vagnd runs between iin and iout. Side by side, their spines and tracks coupled 20 fF
# from the input straight to the output, which set a floor near -40 dB above 3 MHz.
set biquad_ports {vdd en iin vagnd iout vss hold vbn vbp}
set string_ports {iin x1 nb x3 vagnd vss}
set conveyors {
    {XI1 {y na x x1 z nb}}
    {XI2 {y x3 x iin z na}}
    {XI3 {y nb x x3 z iout}}
}

# ---------------------------------------------------------------------------
# RESISTOR ARRAY

# Units per row: each row is a palindrome about the same axis, so every
# string's centroid sits on that axis; the split keeps each string as even as
# the palindromes allow between the two rows.
proc split_strings {} {
    global strings
    set best {}
    set best_cost 1e9
    set choices {}
    foreach s $strings {
        set units [lindex $s 2]
        set half [expr {$units / 2}]
        lappend choices [list [expr {$half - 1}] $half [expr {$half + 1}] [expr {$half + 2}]]
    }
    foreach a0 [lindex $choices 0] {
    foreach a1 [lindex $choices 1] {
    foreach a2 [lindex $choices 2] {
    foreach a3 [lindex $choices 3] {
        set upper [list $a0 $a1 $a2 $a3]
        set lower {}
        set cost 0
        set odd_upper 0
        set odd_lower 0
        foreach s $strings a $upper {
            set b [expr {[lindex $s 2] - $a}]
            if {$a < 0 || $b < 0} {set cost 1e9}
            lappend lower $b
            set cost [expr {$cost + abs($a - $b)}]
            incr odd_upper [expr {$a % 2}]
            incr odd_lower [expr {$b % 2}]
        }
        set length_upper [tcl::mathop::+ {*}$upper]
        set length_lower [tcl::mathop::+ {*}$lower]
        if {$odd_upper > $length_upper % 2 || $odd_lower > $length_lower % 2} continue
        if {abs($length_upper - $length_lower) > 2} continue
        if {$cost < $best_cost} {
            set best_cost $cost
            set best [list $upper $lower]
        }
    }}}}
    if {$best eq {}} {error "no palindromic split of the resistor strings"}
    return $best
}

# R1 R2 R3 R4 R4 R3 R2 R1 ... for half the units, the odd unit, the mirror
proc palindrome {counts} {
    global strings
    set names [lmap s $strings {lindex $s 0}]
    set remaining {}
    set middle {}
    foreach name $names count $counts {
        lappend remaining [expr {$count / 2}]
        if {$count % 2} {set middle $name}
    }
    set half {}
    set forward 1
    while {[tcl::mathop::+ {*}$remaining] > 0} {
        set order [expr {$forward ? [lsort -integer [lmap n $names {lsearch $names $n}]] \
                                  : [lsort -integer -decreasing [lmap n $names {lsearch $names $n}]]}]
        foreach index $order {
            if {[lindex $remaining $index] > 0} {
                lappend half [lindex $names $index]
                lset remaining $index [expr {[lindex $remaining $index] - 1}]
            }
        }
        set forward [expr {!$forward}]
    }
    set row $half
    if {$middle ne ""} {lappend row $middle}
    return [concat $row [lreverse $half]]
}

# Each string runs left to right along the upper row and back along the lower
# one. Successive units share the head on one side, so the first unit's entry
# side is chosen to leave the upper row at the bottom, next to the lower row.
proc string_links {upper_row lower_row} {
    global strings
    set links [dict create]
    foreach s $strings {
        lassign $s name head units
        set chain {}
        for {set i 0} {$i < [llength $upper_row]} {incr i} {
            if {[lindex $upper_row $i] eq $name} {lappend chain [list upper $i]}
        }
        set in_upper [llength $chain]
        for {set i [expr {[llength $lower_row] - 1}]} {$i >= 0} {incr i -1} {
            if {[lindex $lower_row $i] eq $name} {lappend chain [list lower $i]}
        }
        set side [expr {$in_upper % 2 || $in_upper == 0 ? "top" : "bottom"}]
        set net $head
        set step 0
        foreach unit $chain {
            incr step
            if {$step == $in_upper + 1 && $in_upper > 0} {set side top}
            set exit_side [expr {$side eq "top" ? "bottom" : "top"}]
            set next [expr {$step == [llength $chain] ? "vagnd" : "[string tolower $name]_$step"}]
            dict set links [concat $unit $side] $net
            dict set links [concat $unit $exit_side] $next
            set net $next
            set side $exit_side
        }
    }
    return $links
}

# A shifted row is drawn half a unit to the right, so that the heads of two
# rows of the same parity do not face each other across their channel.
proc resistor_row_item {instance row_name sequence links body_side {shifted 0}} {
    global resistor_unit
    lassign $resistor_unit device l_key l_value
    set device [string range $device [string length sky130_fd_pr__] end]
    set units [expr {[llength $sequence] + 2}]
    set item [generated_item $instance $device [list $l_key $l_value nx $units]]
    set index -1
    foreach heads [resistor_heads $item] {
        lassign $heads top bottom
        if {$index < 0 || $index >= [llength $sequence]} {
            set top_net vss
            set bottom_net vss
        } else {
            set top_net [dict get $links [list $row_name $index top]]
            set bottom_net [dict get $links [list $row_name $index bottom]]
        }
        add_term item $top_net {*}$top m1 up
        add_term item $bottom_net {*}$bottom m1 down
        incr index
    }
    add_term item vss {*}[ring_corner $item $body_side] ring [expr {$body_side eq "top" ? "up" : "down"}]
    if {$shifted} {
        set heads [resistor_heads $item]
        set pad [expr {[lindex $heads 1 0 0] - [lindex $heads 0 0 0]}]
        dict set item terms [lmap term [dict get $item terms] {
            lset term 1 [expr {[lindex $term 1] + $pad}]
        }]
        dict set item width [expr {[dict get $item width] + $pad}]
        dict set item draw [list place_instance_after $instance $pad]
    }
    return $item
}


# ---------------------------------------------------------------------------
# MIM ARRAY

proc mim_array_item {} {
    global mim_unit mim_rows mim_nets
    set units {}
    set row_count [llength $mim_rows]
    set column_count [llength [lindex $mim_rows 0]]
    foreach row $mim_rows r [lsearch -all $mim_rows *] {
        foreach type $row c [lsearch -all $row *] {
            lappend units [list $r $c [generated_item C${r}_$c cap_mim_m3_1 $mim_unit] [dict get $mim_nets $type]]
        }
    }
    set geometry [dict get [lindex $units 0 2] geometry]
    lassign [bounds [layer_rects $geometry metal3]] mx0 my0 mx1 my1
    lassign [bounds [layer_rects $geometry mimcapcontact]] tx0 ty0 tx1 ty1
    set step_x [expr {$mx1 - $mx0 + 1.8}]
    set step_y [expr {$my1 - $my0 + 1.8}]
    set margin 3.6
    set plane_width [expr {$column_count * $step_x - 1.8}]
    set plane_height [expr {$row_count * $step_y - 1.8}]
    set width [expr {$plane_width + 2 * $margin}]
    set height [expr {$plane_height + 3.6}]
    set nets [lsort -unique [dict values $mim_nets]]
    set left_net [lindex $nets 0]
    set right_net [lindex $nets 1]
    set item [dict create width $width height $height terms {} \
        draw [list draw_mim_array $units $row_count $margin $step_x $step_y $plane_width $plane_height \
                  [list $mx0 $my0 $tx0 $ty0 $tx1 $ty1] $left_net $right_net]]
    set export_y [expr {$plane_height + 2.6}]
    add_term item $left_net 0.8 $export_y m2 up
    add_term item $right_net [expr {$width - 0.8}] $export_y m2 up
    add_term item vagnd [expr {$width / 2.0}] $export_y m2 up
    return $item
}

# Bottom plates share one metal3 plane; the top plates of each capacitor are
# joined by metal5 straps, two a row, to a metal5 riser at each side.
proc draw_mim_array {units row_count margin step_x step_y plane_width plane_height plate left_net right_net x y} {
    lassign $plate mx0 my0 tx0 ty0 tx1 ty1
    set plane_x0 [expr {$x + $margin}]
    set plane_y0 $y
    # units, with a via onto each top plate at its strap
    set reach [dict create]
    foreach unit $units {
        lassign $unit r c item net
        set unit_x [expr {$plane_x0 + $c * $step_x}]
        set unit_y [expr {$plane_y0 + ($row_count - 1 - $r) * $step_y}]
        lassign [dict get $item origin] ox oy
        place_instance [dict get $item instance] $unit_x $unit_y
        set plate_x [expr {$unit_x + $ox + ($tx0 + $tx1) / 2.0}]
        set plate_y [expr {$unit_y + $oy + ($ty0 + $ty1) / 2.0}]
        set strap_y [expr {$net eq $left_net ? $plate_y + 6.0 : $plate_y - 6.0}]
        via4 $plate_x $strap_y
        dict lappend reach [list $net $strap_y] $plate_x
    }
    rect metal3 $plane_x0 $plane_y0 [expr {$plane_x0 + $plane_width}] [expr {$plane_y0 + $plane_height}]

    # straps
    set left_x [expr {$x + 0.8}]
    set right_x [expr {$x + $margin * 2 + $plane_width - 0.8}]
    set export_y [expr {$y + $plane_height + 2.6}]
    set lowest [dict create]
    dict for {key xs} $reach {
        lassign $key net strap_y
        if {$net eq $left_net} {
            rect metal5 $left_x [expr {$strap_y - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$strap_y + 0.8}]
        } else {
            rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$strap_y - 0.8}] $right_x [expr {$strap_y + 0.8}]
        }
        if {![dict exists $lowest $net] || $strap_y < [dict get $lowest $net]} {
            dict set lowest $net $strap_y
        }
    }
    # risers and their landings
    foreach net [list $left_net $right_net] riser_x [list $left_x $right_x] {
        set riser_top [expr {$export_y - 1.6}]
        rect metal5 [expr {$riser_x - 0.8}] [expr {[dict get $lowest $net] - 0.8}] \
                    [expr {$riser_x + 0.8}] [expr {$riser_top + 0.8}]
        via4 $riser_x $riser_top
        rect metal4 [expr {$riser_x - 0.5}] $riser_top [expr {$riser_x + 0.5}] [expr {$export_y - 0.6}]
        via3 $riser_x [expr {$export_y - 0.6}]
        rect metal3 [expr {$riser_x - 0.21}] [expr {$export_y - 0.6}] [expr {$riser_x + 0.21}] $export_y
        via2 $riser_x $export_y
    }
    # bottom plate landing
    set middle_x [expr {$x + $margin + $plane_width / 2.0}]
    rect metal3 [expr {$middle_x - 0.5}] [expr {$plane_y0 + $plane_height - 0.5}] \
                [expr {$middle_x + 0.5}] $export_y
    via2 $middle_x $export_y
}

# ---------------------------------------------------------------------------
# BIQUAD

# The strings' two rows of units face each other across one channel
proc draw_strings {} {
    global string_ports
    load strings

    lassign [split_strings] upper_counts lower_counts
    set upper_row [palindrome $upper_counts]
    set lower_row [palindrome $lower_counts]
    set links [string_links $upper_row $lower_row]
    set shifted [expr {([llength $upper_row] - [llength $lower_row]) % 2 == 0}]
    set rows [list \
        [list [resistor_row_item Rlower lower $lower_row $links bottom $shifted]] \
        [list [resistor_row_item Rupper upper $upper_row $links top]]]
    set drawn [draw_rows $rows {1 shared} $string_ports]
    label_ports [dict get $drawn spine_of] $string_ports
    dict set drawn bbox [cell_bbox]
    return $drawn
}

proc draw_biquad {conveyor strings} {
    global conveyors conveyor_ports string_ports biquad_ports hold_switch hold_switches
    load biquad

    # hold switches, wired up
    lassign $hold_switch device w_key w l_key l
    set device [string range $device [string length sky130_fd_pr__] end]
    set holds {}
    foreach entry $hold_switches {
        lassign $entry name net
        set nets [dict create $net $name.d hold $name.g vagnd $name.s vss $name.b]
        lappend holds [mos_item $name $device [list $w_key $w $l_key $l] up $nets]
    }

    # rows
    set rows [list \
        [list [lindex $holds 0] [mim_array_item] [lindex $holds 1] \
              [block_item XR strings $strings $string_ports {} 1]] \
        [lmap entry $conveyors {block_item [lindex $entry 0] iccii $conveyor $conveyor_ports [lindex $entry 1]}]]
    set drawn [draw_rows $rows {} $biquad_ports]
    label_ports [dict get $drawn spine_of] $biquad_ports
    return $drawn
}

# ---------------------------------------------------------------------------
# MAIN

run_layout biquad {
    set conveyor [draw_cell iccii $conveyor_devices $conveyor_nets $conveyor_ports \
                      $conveyor_nwell_rows $conveyor_facing]
    draw_biquad $conveyor [draw_strings]
}
