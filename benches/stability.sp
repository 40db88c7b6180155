HURDL loop stability of the three conveyors in the biquad and of the slicer's input stage

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Vbench vbench 0 {vdd}
Vhold hold 0 0

* CONTROL DRIVER
* The kit buffer runs from the bench's supply, as the chip's logic would. The DC
* value of its source sets the operating point of the small-signal analysis.
Ven en_source 0 dc {vdd} pwl(0 0 0.1u 0 0.103u {vdd})
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* ENVELOPE DETECTOR SOURCE
Iin vagnd iin dc 1u
Rsrc iin vagnd 1meg
Csrc iin vagnd 2p

* TRIM CODE 64, NO TRIM
Vtrim_high trim_high 0 {vdd}
Xtrim6_driver trim_high 0 0 vbench vbench trim6 sky130_fd_sc_hd__buf_2
Xtrim5_driver 0 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
Xtrim4_driver 0 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
Xtrim3_driver 0 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
Xtrim2_driver 0 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
Xtrim1_driver 0 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
Xtrim0_driver 0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2

* THRESHOLD
Ithr vbench ithr 1u

* CHAIN
Xbias vdd 0 en vbn vbp bias
Xbiquad vdd 0 vagnd en iin iout hold vbn vbp biquad
Xslicer vdd 0 en hold iout ithr data vbn vbp slicer
Xtrim vdd 0 en ithr iout trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp trim_dac
Cdata data 0 20f

* EXCITATION
* The filter is excited at a Z node, so that no outside current enters an X node: at na
* for conveyor 1, whose y it is, and at nb for conveyors 2 and 3. Conveyor 2's Z node
* is na, so exciting na would drive its X node through the Z stage's feedthrough while
* its y, two integrators away, falls; nb reaches that y through conveyor 3's buffer.
Iexcite 0 xbiquad.na dc 0 ac 1n
Iexcite_nb 0 xbiquad.nb dc 0 ac 0
Islicer_in 0 iout dc 0 ac 0
Islicer_tia 0 xslicer.tia dc 0 ac 0

.control
set num_threads=1

* SLICER LOOP
* The shunt-feedback loop has no wire to break, so it is measured in place by current
* injected at its input and at the stage output, one at a time. The return ratio then
* follows from the two-port, T = (z12 - z21) z12 / (z11 z22 - z12^2).
alter Iexcite acmag=0
alter Islicer_in acmag=1
ac dec 40 1k 200meg
alter Islicer_in acmag=0
alter Islicer_tia acmag=1
ac dec 40 1k 200meg
let z11 = ac1.v(iout)
let z21 = ac1.v(xslicer.tia)
let z12 = v(iout)
let z22 = v(xslicer.tia)
let slicer_loop = (z12 - z21)*z12/(z11*z22 - z12*z12)
let slicer_mag_values = abs(slicer_loop)
let slicer_phase_values = 180/pi*cph(slicer_loop)

* CONVEYOR LOOPS
alter Islicer_tia acmag=0
alter Iexcite acmag=1n
ac dec 40 1k 200meg
alter Iexcite acmag=0
alter Iexcite_nb acmag=1n
ac dec 40 1k 200meg
let slicer_mag = ac2.slicer_mag_values
let slicer_phase = ac2.slicer_phase_values

* Both input pairs of a conveyor have the same transconductance, so its closed-loop
* transfer H = -(Vx - Vagnd)/(Vy - Vagnd) gives the loop gain as T = H/(1 - H). The
* estimate holds near unity gain; at low frequency it is sensitive to pair imbalance.
let h1 = -(ac3.v(xbiquad.x1)-ac3.v(vagnd))/(ac3.v(xbiquad.na)-ac3.v(vagnd))
let h2 = -(v(iin)-v(vagnd))/(v(xbiquad.x3)-v(vagnd))
let h3 = -(v(xbiquad.x3)-v(vagnd))/(v(xbiquad.nb)-v(vagnd))
let loop1 = h1/(1-h1)
let loop2 = h2/(1-h2)
let loop3 = h3/(1-h3)
let conveyor1_mag = abs(loop1)
let conveyor2_mag = abs(loop2)
let conveyor3_mag = abs(loop3)
let conveyor1_phase = 180/pi*cph(loop1)
let conveyor2_phase = 180/pi*cph(loop2)
let conveyor3_phase = 180/pi*cph(loop3)

set wr_singlescale
set wr_vecnames
wrdata loops.txt conveyor1_mag conveyor1_phase conveyor2_mag conveyor2_phase conveyor3_mag conveyor3_phase slicer_mag slicer_phase
.endc
.end
