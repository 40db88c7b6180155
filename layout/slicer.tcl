source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# DEVICES

# The tables' format is draw_cell's, in layout/draw.tcl.
#
# hys follows iin through two inversions, so any coupling from hys into iin or
# into the threshold mirrors is positive feedback around the input stage. The
# stages in rows 0 and 1 therefore line up (Mcb_p and Mthr_off pad row 1), so
# that iin's tracks end left of hys's, and hys rises past the PMOS mirror row
# over its dummy Mthr_pdb.
set slicer_devices {
    {Rf          0 0   res_high_po_0p35 {l 70 units {Rf_da Rf7 Rf6 Rf5 Rf4 Rf3 Rf2 Rf1 Rf_db}}}
    {Cf          0 1   cap_mim_m3_1 {w 4 l 4}}
    {Mstage_da   0 2   nfet_01v8 {w 4 l 2}}
    {Mt_n        0 3   nfet_01v8 {w 4 l 2}}
    {Ms_n        0 4   nfet_01v8 {w 4 l 2}}
    {Mstage_db   0 5   nfet_01v8 {w 4 l 2}}

    {Mcb_p       1 0   pfet_01v8_lvt {w 1 l 6}}
    {Mthr_off    1 1   pfet_01v8 {w 0.5 l 0.15}}
    {Mt_l1       1 2   pfet_01v8_lvt {w 4 l 2}}
    {Mt_l2       1 3   pfet_01v8_lvt {w 4 l 2}}
    {Mt_p        1 4   pfet_01v8_lvt {w 4 l 0.5}}
    {Ms_p        1 5   pfet_01v8_lvt {w 4 l 0.5}}
    {Ms_l2       1 6   pfet_01v8_lvt {w 4 l 2}}
    {Ms_l1       1 7   pfet_01v8_lvt {w 4 l 2}}

    {Mthr_pda    2 0   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_pd     2 1   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_po     2 2   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_pdb    2 3   pfet_01v8_lvt {w 4 l 8}}
    {Mthr_pca    2 4   pfet_01v8_lvt {w 4 l 2}}
    {Mthr_pdc    2 5   pfet_01v8_lvt {w 4 l 2}}
    {Mthr_poc    2 6   pfet_01v8_lvt {w 4 l 2}}
    {Mthr_pcb    2 7   pfet_01v8_lvt {w 4 l 2}}

    {Men_p       3 0   pfet_01v8 {w 1 l 0.15}}
    {Mb1_p       3 1   pfet_01v8 {w 1 l 0.15}}
    {Mb2_p       3 2   pfet_01v8 {w 1 l 0.5}}
    {Mh_ps       3 3   pfet_01v8_lvt {w 1 l 2.4}}
    {Mh_psw      3 4   pfet_01v8_lvt {w 0.5 l 0.35}}
    {Md_pe       3 5   pfet_01v8 {w 2 l 0.15}}
    {Md_pk       3 6   pfet_01v8 {w 2 l 0.15}}
    {Md_ph       3 7   pfet_01v8 {w 2 l 0.15}}

    {Men_n       4 0   nfet_01v8 {w 0.5 l 0.15}}
    {Mb1_n       4 1   nfet_01v8 {w 0.5 l 0.15}}
    {Mb2_n       4 2   nfet_01v8 {w 0.5 l 0.5}}
    {Mh_nsw      4 3   nfet_01v8 {w 0.5 l 0.15}}
    {Mh_ns       4 4   nfet_01v8_lvt {w 0.5 l 2.4}}
    {Md_ne       4 5   nfet_01v8 {w 0.5 l 0.15}}
    {Md_nk       4 6   nfet_01v8 {w 0.5 l 0.15}}
    {Md_nh       4 7   nfet_01v8 {w 0.5 l 0.15}}

    {Mcb_n       5 0   nfet_01v8_lvt {w 2 l 2}}
    {Mthr_cut    5 1   nfet_01v8 {w 1 l 0.5}}
    {Mthr_da     5 2   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d1     5 3   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n1     5 4   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d2     5 5   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n2     5 6   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n3     5 7   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d3     5 8   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_n4     5 9   nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_d4     5 10  nfet_01v8_lvt {w 0.42 l 13}}
    {Mthr_db     5 11  nfet_01v8_lvt {w 0.42 l 13}}
}
set slicer_nwell_rows {1 2 3}

set slicer_facing {up down down up down up}

# ---------------------------------------------------------------------------
# NETS

# The feedback string runs as a serpentine, so every other unit is wired with
# its terminals the other way round (a resistor has no polarity).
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
             Rf1.b Rf2.b Rf3.b Rf4.b Rf5.b Rf6.b Rf7.b
             Mthr_da.* Mthr_db.* Mstage_da.* Mstage_db.* Rf_da.* Rf_db.*}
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
    iin     {Mthr_poc.d Mt_p.g Mt_n.g Rf7.t1 Cf.bot}
    tia     {Mt_p.d Mt_n.d Ms_p.g Ms_n.g Rf1.t2 Cf.top}
    rf1     {Rf1.t1 Rf2.t1}
    rf2     {Rf2.t2 Rf3.t2}
    rf3     {Rf3.t1 Rf4.t1}
    rf4     {Rf4.t2 Rf5.t2}
    rf5     {Rf5.t1 Rf6.t1}
    rf6     {Rf6.t2 Rf7.t2}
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

# data and the logic inputs take the outer spines, iin the one next to the rows,
# with vss between it and ithr
set slicer_ports {data hold en vdd vbn vbp ithr vss iin}

# ---------------------------------------------------------------------------
# MAIN

run_layout slicer {
    draw_cell slicer $slicer_devices $slicer_nets $slicer_ports $slicer_nwell_rows $slicer_facing
}
