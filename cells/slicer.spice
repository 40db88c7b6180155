.subckt slicer vdd vss en hold iin ithr data vbn vbp

* ENABLE INVERTER
XMen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* THRESHOLD NMOS MIRROR
* Four long narrow devices a side. A trim DAC unit of 0.42/20 on the same gate carries
* 0.16 ithr, its 16 LSB. The plain ratio gives l=12.8, but the DAC's units sit with
* their drains about 0.35 V under this diode's and carried 1.5% less, so l=13.
XMthr_d1 ithr ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_d2 ithr ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_d3 ithr ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_d4 ithr ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_n1 thr_n ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_n2 thr_n ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_n3 thr_n ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_n4 thr_n ithr vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the cut sits in the drain, so its drop does not touch the ratio
XMthr_cut thr_g en thr_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD PMOS MIRROR
* 32 um2 each for matching, the gate then sits near the NMOS diode so both NMOS see a similar drain voltage
XMthr_pd thr_a thr_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthr_pdc thr_g thr_c thr_a vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthr_po thr_b thr_g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gives over 2 Gohm at the summing node
XMthr_poc iin thr_c thr_b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthr_off thr_g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CASCODE BIAS
XMcb_n thr_c vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode holds the cascode gate about one overdrive below the mirror gate
XMcb_p thr_c thr_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRANSIMPEDANCE STAGE
* 4 uA from two bias units, so gm near 57 uS keeps the input resistance near 20 kohm
XMt_l1 tia_s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt_l2 tia_s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide, so its drop leaves the load in saturation at ss
XMt_p tia iin tia_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* standard Vt sets the summing node near 0.7 V, 8 um2 for matching against the hysteresis stage
XMt_n tia iin vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FEEDBACK
* 500 kohm turns the hysteresis stage's 16 mV into about 32 nA at the input
XRf1 tia rf1 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf6 rf5 rf6 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf9 rf8 rf9 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf10 rf9 rf10 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf11 rf10 rf11 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf12 rf11 rf12 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf13 rf12 rf13 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf14 rf13 rf14 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf15 rf14 rf15 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf16 rf15 rf16 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf17 rf16 rf17 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf18 rf17 rf18 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf19 rf18 rf19 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf20 rf19 rf20 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf21 rf20 rf21 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf22 rf21 rf22 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf23 rf22 rf23 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf24 rf23 rf24 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf25 rf24 rf25 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf26 rf25 rf26 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf27 rf26 rf27 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf28 rf27 rf28 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf29 rf28 rf29 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf30 rf29 rf30 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf31 rf30 rf31 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf32 rf31 rf32 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf33 rf32 rf33 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf34 rf33 rf34 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf35 rf34 rf35 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf36 rf35 rf36 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf37 rf36 rf37 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf38 rf37 rf38 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf39 rf38 rf39 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf40 rf39 rf40 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf41 rf40 rf41 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf42 rf41 rf42 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf43 rf42 rf43 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf44 rf43 rf44 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf45 rf44 rf45 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf46 rf45 rf46 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf47 rf46 rf47 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf48 rf47 rf48 vss sky130_fd_pr__res_high_po_0p35 l=10
XRf49 rf48 iin vss sky130_fd_pr__res_high_po_0p35 l=10
* about 35 fF puts a zero near 9 MHz, below the loop's unity gain, for 70 deg or more
XCf tia iin sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* HYSTERESIS STAGE
* a replica of the transimpedance stage, so its trip point tracks the summing node
XMs_l1 hys_s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs_l2 hys_s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs_p hys tia hys_s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs_n hys tia vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HYSTERESIS CURRENTS
* About 0.4 uA is added to the side that hys already sits on, so the stage trips at
* 4 uA plus or minus 0.4 uA in its NMOS, symmetric about the replica's trip point.
XMh_ps hys_up vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh_psw hys dec hys_up vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh_ns hys_dn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMh_nsw hys dec hys_dn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DECISION
* NOR of hys, enb and hold: high for a sink above the threshold, low in power-down and
* while hold is high, which masks the summing node's charging after enable
XMd_pe dec_s1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd_pk dec_s2 hold dec_s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd_ph dec hys dec_s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd_ne dec enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_nk dec hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd_nh dec hys vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFER
XMb1_p decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1_n decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* long devices, because a w=2 minimum-length PMOS held off leaks 45 nA at ff 70 C
XMb2_p data decb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2_n data decb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DUMMIES
XMthr_da vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_db vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_dc vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_dd vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_de vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_df vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_dg vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_dh vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMthr_pda vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthr_pdb vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthr_pca vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMthr_pcb vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstage_da vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMstage_db vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRf_da vss vss vss sky130_fd_pr__res_high_po_0p35 l=10
XRf_db vss vss vss sky130_fd_pr__res_high_po_0p35 l=10
.ends slicer
