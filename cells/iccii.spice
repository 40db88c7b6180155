.subckt iccii vdd vss vagnd en y x z vbn vbp

* TAIL BIAS
XMft nt vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 3.5 bias units, about 3 uA
XMtd nt nt ntd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of the four tails
XRtd ntd vss vss sky130_fd_pr__res_high_po_1p41 l=120

* SINK BIAS
* Half the sink's width over two units keeps the sinks' current density and resistor
* drop, so each degenerated sink carries twice this diode's current.
XMfn ng vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 bias units, sinks near 7 uA
XMnd ng ng nd1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRnd1 nd1 nd2 vss sky130_fd_pr__res_high_po_1p41 l=120
XRnd2 nd2 vss vss sky130_fd_pr__res_high_po_1p41 l=120

* CASCODE BIASES
XMbn1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ splits the room under Z at 0.64 V between sink and cascode
XMbp1 vbpc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, keeps the load mirror 160 mV out of triode at ss

* Y PAIR
* Each pair has split tails with four half units between its sources, 3 uA a side: the
* resistors carry no current at balance. Two units' worth, not four, so that the tails'
* and the load mirror's errors reach v_os through a larger gm; this took v_os from
* 2.86 to 1.85 mV sigma (iccii_dc, 30 samples).
XM1a a y s1a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 80 um2 for Vt matching, l=4 for the first stage's gain
XM1b b vagnd s1b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRd1a s1a d1a vss sky130_fd_pr__res_high_po_1p41 l=60
XRd1b d1a d1b vss sky130_fd_pr__res_high_po_1p41 l=60
XRd1c d1b d1c vss sky130_fd_pr__res_high_po_1p41 l=60
XRd1d d1c s1b vss sky130_fd_pr__res_high_po_1p41 l=60
XMt1a s1a nt t1a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so one unit and saturation fit under y at 0.7 V
XRt1a t1a vss vss sky130_fd_pr__res_high_po_1p41 l=120
XMt1b s1b nt t1b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRt1b t1b vss vss sky130_fd_pr__res_high_po_1p41 l=120

* X PAIR
XM2a a x s2a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2b b vagnd s2b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRd2a s2a d2a vss sky130_fd_pr__res_high_po_1p41 l=60
XRd2b d2a d2b vss sky130_fd_pr__res_high_po_1p41 l=60
XRd2c d2b d2c vss sky130_fd_pr__res_high_po_1p41 l=60
XRd2d d2c s2b vss sky130_fd_pr__res_high_po_1p41 l=60
XMt2a s2a nt t2a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRt2a t2a vss vss sky130_fd_pr__res_high_po_1p41 l=120
XMt2b s2b nt t2b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRt2b t2b vss vss sky130_fd_pr__res_high_po_1p41 l=120

* MIRROR LOAD
XRla vdd la vss sky130_fd_pr__res_high_po_1p41 l=120
XMla am a la vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.36% lone-pair spread at 6 uA, tt
XMlac a vbpc am vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRlb vdd lb vss sky130_fd_pr__res_high_po_1p41 l=120
XMlb bm a lb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMlbc b vbpc bm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* X STAGE
* The PMOS copies have no cascode: with 2.7 uA out of X at 1.10 V at ss, the copy
* keeps about 150 mV above saturation and nothing is left for one.
XRpx vdd px vss sky130_fd_pr__res_high_po_1p41 l=120
XMpx x b px vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.45% lone-pair spread at 7 uA, tt
XMnxc x vbnc nx vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnx nx ng sx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.26% lone-pair spread at 7 uA, tt
XRnx sx vss vss sky130_fd_pr__res_high_po_1p41 l=120

* Z STAGE
XRpz vdd pz vss sky130_fd_pr__res_high_po_1p41 l=120
XMpz z b pz vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnzc z vbnc nz vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnz nz ng sz vss sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRnz sz vss vss sky130_fd_pr__res_high_po_1p41 l=120

* COMPENSATION
* Cc returns into the load cascode's source rather than b. The degenerated stage's gain
* into R1' is near one, too little for Miller splitting against b's gate capacitance.
* Cc's current is part of I_X but not of I_Z, a fixed lead that R3 and the f0 centring
* absorb, so Cc is kept no larger than conveyor 2's margin needs.
XRc1 bm cc1 vss sky130_fd_pr__res_high_po_1p41 l=120
XRc2 cc1 cc vss sky130_fd_pr__res_high_po_1p41 l=120
XCc cc x sky130_fd_pr__cap_mim_m3_1 w=28 l=30
* Two units in series with Cc put a zero near 1.7 MHz: the X loop keeps 55 deg at ff 70 C
* in the stability bench, extracted. They also keep X light above 10 MHz; without them,
* the bench's in-place estimate of conveyor 2's loop creeps back through unity near 40 MHz.
* Cc is 28 x 30 um because a 30 um wide plate widens its row, and the router then puts
* two metal1 tracks 0.14 um apart.

* POWER-DOWN
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMngoff ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The tail replica's gate is clamped too. Left to discharge through its own diode, it
* kept 0.13 uA flowing through the pairs in the supply bench's power-down window at tt.
XMntoff nt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DUMMIES
XMdn1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdn2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdp1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdp2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRdum1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=15
XRdum2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=15
XRdum3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=30
XRdum4 vss vss vss sky130_fd_pr__res_high_po_1p41 l=30
XRdum5 vss vss vss sky130_fd_pr__res_high_po_1p41 l=30
XRdum6 vss vss vss sky130_fd_pr__res_high_po_1p41 l=30
.ends iccii
