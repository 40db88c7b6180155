source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# DEVICES

# The tables' format is draw_cell's, in layout/draw.tcl.
#
# Every channel holds either switching nets or quiet ones, never both beside
# each other. The logic takes rows 0 and 1 with the hysteresis switches and
# their current sources, which come first in their rows so that the vbn and
# vbp tracks end near the spines. The stages share channel 3, the feedback
# string sits between them and the threshold mirrors, and the mirrors share
# channel 6. Md_ph and Md_nh close their rows, and Ms_p and Ms_n sit right of
# every vbp gate and of iin's last terminal, so the hys jumpers cross only
# the stage's own dummy Mstage_db.
set slicer_devices {
    {Mh_ns       0 0   nfet_01v8_lvt {w 0.5 l 2.4}}
    {Mh_nsw      0 1   nfet_01v8 {w 0.5 l 0.15}}
    {Md_ne       0 2   nfet_01v8 {w 0.5 l 0.15}}
    {Md_nk       0 3   nfet_01v8 {w 0.5 l 0.15}}
    {Men_n       0 4   nfet_01v8 {w 0.5 l 0.15}}
    {Mb1_n       0 5   nfet_01v8 {w 0.5 l 0.15}}
    {Mb2_n       0 6   nfet_01v8 {w 0.5 l 0.5}}
    {Md_nh       0 7   nfet_01v8 {w 0.5 l 0.15}}

    {Mh_ps       1 0   pfet_01v8_lvt {w 1 l 2.4}}
    {Mh_psw      1 1   pfet_01v8_lvt {w 0.5 l 0.35}}
    {Md_pe       1 2   pfet_01v8 {w 2 l 0.15}}
    {Md_pk       1 3   pfet_01v8 {w 2 l 0.15}}
    {Men_p       1 4   pfet_01v8 {w 1 l 0.15}}
    {Mb1_p       1 5   pfet_01v8 {w 1 l 0.15}}
    {Mb2_p       1 6   pfet_01v8 {w 1 l 0.5}}
    {Md_ph       1 7   pfet_01v8 {w 2 l 0.15}}

    {Cf          2 0   cap_mim_m3_1 {w 4 l 4}}
    {Mstage_da   2 1   nfet_01v8 {w 4 l 2}}
    {Mt_n        2 2   nfet_01v8 {w 4 l 2}}
    {Ms_n        2 3   nfet_01v8 {w 4 l 2}}
    {Mstage_db   2 4   nfet_01v8 {w 4 l 2}}

    {Mt_l1       3 0   pfet_01v8_lvt {w 4 l 2}}
    {Mt_l2       3 1   pfet_01v8_lvt {w 4 l 2}}
    {Ms_l2       3 2   pfet_01v8_lvt {w 4 l 2}}
    {Ms_l1       3 3   pfet_01v8_lvt {w 4 l 2}}
    {Mt_p        3 4   pfet_01v8_lvt {w 4 l 0.5}}
    {Ms_p        3 5   pfet_01v8_lvt {w 4 l 0.5}}

    {Rf          4 0   res_high_po_0p35 {l 10 units {Rf_da Rf1 Rf2 Rf3 Rf4 Rf5 Rf6 Rf7 Rf8 Rf9 Rf10 Rf11 Rf12 Rf13 Rf14 Rf15 Rf16
                    Rf17 Rf18 Rf19 Rf20 Rf21 Rf22 Rf23 Rf24 Rf25 Rf26 Rf27 Rf28 Rf29 Rf30 Rf31
                    Rf32 Rf33 Rf34 Rf35 Rf36 Rf37 Rf38 Rf39 Rf40 Rf41 Rf42 Rf43 Rf44 Rf45 Rf46
                    Rf47 Rf48 Rf49 Rf_db}}}

    {Mthr_off    5 0   pfet_01v8 {w 0.5 l 0.15}}
    {Mcb_p       5 1   pfet_01v8_lvt {w 1 l 6}}
    {Mthr_pda    5 2   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_pd     5 3   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_po     5 4   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_pdb    5 5   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_pca    5 6   pfet_01v8_lvt {w 4 l 2}}
    {Mthr_pdc    5 7   pfet_01v8_lvt {w 4 l 2}}
    {Mthr_poc    5 8   pfet_01v8_lvt {w 4 l 2}}
    {Mthr_pcb    5 9   pfet_01v8_lvt {w 4 l 2}}

    {Mcb_n       6 0   nfet_01v8_lvt {w 2 l 2}}
    {Mthr_cut    6 1   nfet_01v8 {w 1 l 0.5}}
    {Mthr_dc     6 2   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n3     6 3   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d3     6 4   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_dd     6 5   nfet_01v8_lvt {w 0.42 l 13}}

    {Mthr_de     7 0   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d4     7 1   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n4     7 2   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_df     7 3   nfet_01v8_lvt {w 0.42 l 13}}

    {Mthr_da     8 0   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n1     8 1   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d1     8 2   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_db     8 3   nfet_01v8_lvt {w 0.42 l 13}}

    {Mthr_dg     9 0   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d2     9 1   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n2     9 2   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_dh     9 3   nfet_01v8_lvt {w 0.42 l 13}}
}
set slicer_nwell_rows {1 3 5}

set slicer_facing {up down up down up up down up down down}

# ---------------------------------------------------------------------------
# NETS

set slicer_nets {
    vdd     {Men_p.s Men_p.b Mthr_pd.s Mthr_pd.b Mthr_pdc.b Mthr_po.s Mthr_po.b Mthr_poc.b
             Mthr_off.s Mthr_off.b Mcb_p.s Mcb_p.b Mt_l1.s Mt_l1.b Mt_l2.s Mt_l2.b Mt_p.b
             Ms_l1.s Ms_l1.b Ms_l2.s Ms_l2.b Ms_p.b Mh_ps.s Mh_ps.b Mh_psw.b
             Md_pe.s Md_pe.b Md_pk.b Md_ph.b Mb1_p.s Mb1_p.b Mb2_p.s Mb2_p.b
             Mthr_pda.* Mthr_pdb.* Mthr_pca.* Mthr_pcb.*}
    vss     {Men_n.s Men_n.b Mthr_d1.s Mthr_d1.b Mthr_d2.s Mthr_d2.b Mthr_d3.s Mthr_d3.b
             Mthr_d4.s Mthr_d4.b Mthr_n1.s Mthr_n1.b Mthr_n2.s Mthr_n2.b Mthr_n3.s Mthr_n3.b
             Mthr_n4.s Mthr_n4.b Mthr_cut.b Mcb_n.s Mcb_n.b Mt_n.s Mt_n.b Ms_n.s Ms_n.b
             Mh_ns.s Mh_ns.b Mh_nsw.b Md_ne.s Md_ne.b Md_nk.s Md_nk.b Md_nh.s Md_nh.b
             Mb1_n.s Mb1_n.b Mb2_n.s Mb2_n.b
             Mthr_da.* Mthr_db.* Mthr_dc.* Mthr_dd.* Mthr_de.* Mthr_df.* Mthr_dg.* Mthr_dh.*
             Mstage_da.* Mstage_db.* Rf_da.* Rf_db.*}
    en      {Men_p.g Men_n.g Mthr_cut.g Mthr_off.g}
    enb     {Men_p.d Men_n.d Md_pe.g Md_ne.g}
    hold    {Md_pk.g Md_nk.g}
    ithr    {Mthr_d1.d Mthr_d1.g Mthr_d2.d Mthr_d2.g Mthr_d3.d Mthr_d3.g Mthr_d4.d Mthr_d4.g
             Mthr_n1.g Mthr_n2.g Mthr_n3.g Mthr_n4.g}
    thr_n   {Mthr_n1.d Mthr_n2.d Mthr_n3.d Mthr_n4.d Mthr_cut.s}
    thr_g   {Mthr_cut.d Mthr_pd.g Mthr_po.g Mthr_pdc.d Mthr_off.d}
    thr_a   {Mthr_pd.d Mthr_pdc.s}
    thr_b   {Mthr_po.d Mthr_poc.s}
    thr_c   {Mthr_pdc.g Mthr_poc.g Mcb_n.d Mcb_p.d Mcb_p.g}
    vbn     {Mcb_n.g Mh_ns.g}
    vbp     {Mt_l1.g Mt_l2.g Ms_l1.g Ms_l2.g Mh_ps.g}
    iin     {Mthr_poc.d Mt_p.g Mt_n.g Cf.bot}
    tia     {Mt_p.d Mt_n.d Ms_p.g Ms_n.g Cf.top}
    tia_s   {Mt_l1.d Mt_l2.d Mt_p.s}
    hys_s   {Ms_l1.d Ms_l2.d Ms_p.s}
    hys     {Ms_p.d Ms_n.d Mh_psw.d Mh_nsw.d Md_ph.g Md_nh.g}
    hys_up  {Mh_ps.d Mh_psw.s}
    hys_dn  {Mh_ns.d Mh_nsw.s}
    dec     {Mh_psw.g Mh_nsw.g Md_ph.d Md_ne.d Md_nk.d Md_nh.d Mb1_p.g Mb1_n.g}
    dec_s1  {Md_pe.d Md_pk.s}
    dec_s2  {Md_pk.d Md_ph.s}
    decb    {Mb1_p.d Mb1_n.d Mb2_p.g Mb2_n.g}
    data    {Mb2_p.d Mb2_n.d}
}

# The feedback string runs as a serpentine from tia at the foot of its first
# unit, next to the stages, to iin at the top of its last. A unit's t1 is its
# top head.
for {set unit 1} {$unit <= 49} {incr unit} {
    set before [expr {$unit == 1 ? "tia" : "rf[expr {$unit - 1}]"}]
    set after [expr {$unit == 49 ? "iin" : "rf$unit"}]
    if {$unit % 2} {
        dict lappend slicer_nets $before Rf$unit.t2
        dict lappend slicer_nets $after Rf$unit.t1
    } else {
        dict lappend slicer_nets $before Rf$unit.t1
        dict lappend slicer_nets $after Rf$unit.t2
    }
    dict lappend slicer_nets vss Rf$unit.b
}

# Port tracks in a channel are stacked in spine order. This order puts vss
# between vbn and data in the lower band of channel 1 and vdd between data and
# vbp in its upper band, and it runs the hold, data and en spines between the
# vss and vdd spines.
set slicer_ports {vbn ithr iin vss hold data en vdd vbp}

# ---------------------------------------------------------------------------
# MAIN

run_layout slicer {
    draw_cell slicer $slicer_devices $slicer_nets $slicer_ports $slicer_nwell_rows $slicer_facing left
}
