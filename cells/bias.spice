.subckt bias vdd vss en vbn vbp

* ENABLE INVERTER
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to limit leakage when enabled
XMEN enb en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt so enb stays low on a slow supply ramp

* CORE
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode of the interface
XM2A vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 6 units of XM1
XM2B vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2E vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2F vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM4, I_B into XM1
XM4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode of the interface

* DEGENERATION, 4/3 OF A UNIT
* One unit in series with three in parallel sets I_B to 2 uA at tt with K = 6.
XRA ns nr vss sky130_fd_pr__res_high_po_0p35 l=35
XRB nr vss vss sky130_fd_pr__res_high_po_0p35 l=35
XRC nr vss vss sky130_fd_pr__res_high_po_0p35 l=35
XRD nr vss vss sky130_fd_pr__res_high_po_0p35 l=35

* START-UP LATCH
* Sense is reset low in power-down while the NOR holds kick low. After enable, kick
* stays high and the injector runs until the mirrored core current lifts sense past
* the NOR threshold, after which no branch of the latch conducts.
XMS sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one I_B unit
XMKA sense kick keep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak so XMS wins at ss
XMKB keep kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRS sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum
* The capacitors hold sense low and kick high against leakage on a 100 us supply ramp.
XCS sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCK kick vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* NOR OF SENSE AND ENB
XMNP1 kp sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong enough to lift kick at low supply
XMNP2 kick enb kp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the off device in power-down
XMNN1 kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep the pull-up winning at low supply
XMNN2 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INJECTOR
XMI vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 10 uA, pulls vbp down and vbn up

* CLAMPS
XMCN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds leakage only
XMCP vbp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, holds leakage only

* DUMMIES
XMDN1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDUM1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=35
XRDUM2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=35
.ends bias
