HURDL conveyor DC transfer over +-0.25 V of y around analog ground

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Ven en 0 {vdd}

* BIAS
Xbias vdd 0 en vbn vbp bias

* CONVEYOR WITH THE LOAD OF CONVEYOR 2
Vy y vagnd 0
Xdut vdd 0 vagnd en y x z vbn vbp iccii
Vxprobe x xload 0
XRload1 xload r1 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload2 r1 r2 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload3 r2 r3 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload4 r3 r4 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload5 r4 r5 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload6 r5 r6 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload7 r6 r7 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload8 r7 r8 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload9 r8 r9 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload10 r9 r10 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload11 r10 r11 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload12 r11 r12 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload13 r12 r13 0 sky130_fd_pr__res_high_po_1p41 l=19
XRload14 r13 vagnd 0 sky130_fd_pr__res_high_po_1p41 l=19
Rsrc xload vagnd 1meg
Vzprobe z vagnd 0

* HEADROOM AT THE PEAK OF X
* 2.7 uA out of X at vagnd + 0.2 V, with Z as high as X, the worst case for its PMOS copy.
Vyhead yhead vagnd -0.2
Xhead vdd 0 vagnd en yhead xhead zhead vbn vbp iccii
Ihead xhead 0 2.7u
Vzhead zhead vagnd 0.2

* HEADROOM, Z HELD AT THE SLICER'S SUMMING NODE
* Conveyor 3 on a '1': 2 uA into X, and Z sinks it from the summing node at ss.
Vylow ylow vagnd 0.13
Xlow vdd 0 vagnd en ylow xlow zlow vbn vbp iccii
Ilow 0 xlow 2u
Vzlow zlow 0 0.64

.control
set num_threads=1
save x y vagnd Vxprobe#branch Vzprobe#branch
dc Vy -0.25 0.25 5m

* Vx - Vagnd = -(Vy - Vagnd) and Iz = Ix, both currents into the conveyor
let vin = v(y) - v(vagnd)
let vout = v(x) - v(vagnd)
let ix = -i(Vxprobe)
let iz = -i(Vzprobe)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt vin vout ix iz

* HEADROOM
* A two-point sweep, since the table reader wants two rows; the figures use the last.
save xhead zhead xhead.b zlow
+ @m.xhead.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhead.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xhead.xmnxc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead.xmnxc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead.xmnx.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead.xmnx.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead.xmpz.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xhead.xmpz.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xhead.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xhead.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xhead.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xlow.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xlow.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xlow.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xlow.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc Ihead 2.6u 2.7u 0.1u
let x_level = v(xhead) - v(vagnd)
let b_level = v(xhead.b)
let px_vds = @m.xhead.xmpx.msky130_fd_pr__pfet_01v8_lvt[vds]
let px_vdsat = @m.xhead.xmpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let nxc_vds = @m.xhead.xmnxc.msky130_fd_pr__nfet_01v8_lvt[vds]
let nxc_vdsat = @m.xhead.xmnxc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let nx_vds = @m.xhead.xmnx.msky130_fd_pr__nfet_01v8_lvt[vds]
let nx_vdsat = @m.xhead.xmnx.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pz_vds = @m.xhead.xmpz.msky130_fd_pr__pfet_01v8_lvt[vds]
let pz_vdsat = @m.xhead.xmpz.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let nzc_vds = @m.xhead.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vds]
let nzc_vdsat = @m.xhead.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let nz_vds = @m.xhead.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds]
let nz_vdsat = @m.xhead.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let low_nzc_vds = @m.xlow.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vds]
let low_nzc_vdsat = @m.xlow.xmnzc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let low_nz_vds = @m.xlow.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds]
let low_nz_vdsat = @m.xlow.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata headroom.txt x_level b_level px_vds px_vdsat nxc_vds nxc_vdsat nx_vds nx_vdsat pz_vds pz_vdsat nzc_vds nzc_vdsat nz_vds nz_vdsat low_nzc_vds low_nzc_vdsat low_nz_vds low_nz_vdsat
.endc
.end
