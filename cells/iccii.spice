.subckt iccii vdd vss vagnd en y x z vbn vbp

* CASCODE BIASES
XMbn1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak diode puts vbnc one overdrive above the output sink's gate
XMbp1 vbpc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Y PAIR
XM1a a y s1a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1b b vagnd s1b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRs1 s1a s1b vss sky130_fd_pr__res_high_po_0p35 l=170
* 175 kohm against 2.5 uA halves keeps the pair linear over +-0.25 V
XMt1a s1a vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1b s1b vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* X PAIR
XM2a a x s2a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2b b vagnd s2b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRs2 s2a s2b vss sky130_fd_pr__res_high_po_0p35 l=170
XMt2a s2a vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2b s2b vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MIRROR LOAD
XMla am a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMlac a vbpc am vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMlb bm a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMlbc b vbpc bm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* W/L 16 at 5 uA gives a 0.12 V saturation voltage, and the cascodes raise the resistance at b

* X STAGE
XMpx px b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* W/L 12 keeps the saturation voltage near 0.16 V at the 6.5 uA of the sink
XMpxc x vbpc px vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnxc x vbnc nx vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnx nx vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRz b cz vss sky130_fd_pr__res_high_po_0p35 l=100
XCc cz x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.2 pF Miller capacitor, so gm/Cc near 4 MHz tracks f0 through the bias.
* The 100 kohm zero resistor puts a left-half-plane zero near the pole that the
* source's 2 pF makes at x of conveyor 2, which would otherwise leave it 43 deg.

* Z STAGE
XMpz pz b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpzc z vbpc pz vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnzc z vbnc nz vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnz nz vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POWER-DOWN CLAMP
XMoff b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DUMMIES
XMdn1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdn2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdp1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdp2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRd1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=17
XRd2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=17

* WIRE LOADS
Cw_a a vss 4f
Cw_b b vss 4f
Cw_x x vss 5f
Cw_z z vss 5f
Cw_cz cz vss 2f
Cw_vbnc vbnc vss 3f
Cw_vbpc vbpc vss 3f
.ends iccii
