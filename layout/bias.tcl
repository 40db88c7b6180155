source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# DEVICES

# The tables' format is draw_cell's, in layout/draw.tcl. Two MIMs side by side
# break capm.11 across a row's 0.8 um gap, so the resistors sit between them.
# M3 and M4 stay whole 4 um devices like every vbp copy in the conveyors and the
# slicer. Split into 2 um fingers they fall in another width bin and set vbp
# 11 mV higher, which took 10% from every conveyor.
set bias_devices {
    {MDN1    0 0  nfet_01v8_lvt {w 2 l 2}}
    {M2A     0 1  nfet_01v8_lvt {w 2 l 2}}
    {M2B     0 2  nfet_01v8_lvt {w 2 l 2}}
    {M2C     0 3  nfet_01v8_lvt {w 2 l 2}}
    {M1      0 4  nfet_01v8_lvt {w 2 l 2}}
    {M2D     0 5  nfet_01v8_lvt {w 2 l 2}}
    {M2E     0 6  nfet_01v8_lvt {w 2 l 2}}
    {M2F     0 7  nfet_01v8_lvt {w 2 l 2}}
    {MDN2    0 8  nfet_01v8_lvt {w 2 l 2}}

    {CS      1 0  cap_mim_m3_1 {w 10 l 10}}
    {Rdeg    1 1  res_high_po_0p35 {l 35 units {RDUM1 RA RB RC RD RDUM2}}}
    {CK      1 2  cap_mim_m3_1 {w 5 l 5}}

    {MKA     2 0  nfet_01v8_lvt {w 0.42 l 20}}
    {MKB     2 1  nfet_01v8_lvt {w 0.42 l 20}}

    {MEN     3 0  nfet_01v8_lvt {w 0.84 l 0.5}}
    {MCN     3 1  nfet_01v8 {w 0.42 l 0.5}}
    {MRS     3 2  nfet_01v8 {w 0.42 l 0.5}}
    {MI      3 3  nfet_01v8 {w 0.42 l 1}}
    {MNN1    3 4  nfet_01v8 {w 0.42 l 2}}
    {MNN2    3 5  nfet_01v8 {w 0.42 l 2}}

    {MDP1    4 0  pfet_01v8_lvt {w 2 l 2}}
    {M3      4 1  pfet_01v8_lvt {w 4 l 2}}
    {M4      4 2  pfet_01v8_lvt {w 4 l 2}}
    {MDP2    4 3  pfet_01v8_lvt {w 2 l 2}}
    {MS      4 4  pfet_01v8_lvt {w 4 l 2}}
    {MNP1    4 5  pfet_01v8_lvt {w 0.84 l 1}}
    {MNP2    4 6  pfet_01v8_lvt {w 0.42 l 2}}
    {MEP     4 7  pfet_01v8_lvt {w 0.42 l 1}}
    {MCP     4 8  pfet_01v8_lvt {w 0.84 l 0.5}}
}
set bias_nwell_rows {4}

set bias_facing {up up down up down}

# ---------------------------------------------------------------------------
# NETS

# RA's t1 is nr, so that its ns head is the lower one, in the core's channel
set bias_nets {
    vdd   {M3.s M3.b M4.s M4.b MS.s MS.b MNP1.s MNP1.b MNP2.b MEP.s MEP.b MCP.s MCP.b
           MDP1.* MDP2.* CK.bot}
    vss   {M1.s M1.b M2A.b M2B.b M2C.b M2D.b M2E.b M2F.b MEN.s MEN.b MCN.s MCN.b
           MRS.s MRS.b MI.b MNN1.s MNN1.b MNN2.s MNN2.b MKA.b MKB.s MKB.b
           RB.t2 RC.t2 RD.t2 RA.b RB.b RC.b RD.b CS.bot MDN1.* MDN2.* RDUM1.* RDUM2.*}
    en    {MEN.g MEP.g MCP.g}
    enb   {MEN.d MEP.d MRS.g MCN.g MNN2.g MNP2.g}
    vbn   {M1.d M1.g M2A.g M2B.g M2C.g M2D.g M2E.g M2F.g M3.d MCN.d MI.s}
    vbp   {M2A.d M2B.d M2C.d M2D.d M2E.d M2F.d M4.d M4.g M3.g MS.g MCP.d MI.d}
    ns    {M2A.s M2B.s M2C.s M2D.s M2E.s M2F.s RA.t2}
    nr    {RA.t1 RB.t1 RC.t1 RD.t1}
    sense {MS.d MKA.d MRS.d MNP1.g MNN1.g CS.top}
    keep  {MKA.s MKB.d}
    kick  {MKA.g MKB.g MNP2.d MNN1.d MNN2.d MI.g CK.top}
    kp    {MNP1.d MNP2.s}
}

# en's spine is kept away from vbn's: side by side they coupled 9 fF
set bias_ports {en vdd vss vbn vbp}

# ---------------------------------------------------------------------------
# MAIN

run_layout bias {
    draw_cell bias $bias_devices $bias_nets $bias_ports $bias_nwell_rows $bias_facing
}
