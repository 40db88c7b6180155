HURDL biquad AC response at 1 uA DC input, loaded by the slicer

* SUPPLIES
Vdd vdd 0 {vdd}
Vidd vdd vdd_macro 0
Vag vagnd 0 {vagnd}
Vbench vbench 0 {vdd}
Vhold hold 0 0

* CONTROL DRIVER
* The kit buffer runs from the bench's supply, as the chip's logic would. The DC
* value of its source sets the operating point of the small-signal analysis.
Ven en_source 0 dc {vdd} pwl(0 0 0.1u 0 0.103u {vdd})
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* ENVELOPE DETECTOR SOURCE
Iin vagnd iin dc 1u ac 1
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
Xbias vdd_macro 0 en vbn vbp bias
Xbiquad vdd_macro 0 vagnd en iin iout hold vbn vbp biquad
Vprobe iout slicer_in 0
Xslicer vdd_macro 0 en hold slicer_in ithr data vbn vbp slicer
Xtrim vdd_macro 0 en ithr slicer_in trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp trim_dac
Cdata data 0 20f

.control
set num_threads=1
save Vprobe#branch
ac dec 40 100 10meg

* Z3 sinks the output current, so the probe reads it negative
let magnitude = abs(-i(Vprobe))
let phase = 180/pi*cph(-i(Vprobe))
set wr_singlescale
set wr_vecnames
wrdata response.txt magnitude phase
.endc
.end
