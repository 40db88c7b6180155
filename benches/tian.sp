HURDL conveyor 2's X loop by Tian's double injection, beside the closed-loop ratio

.include ../build/tian/probe.spice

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
* The biquad's copy brings conveyor 2's x-pair gate out as xfb.
Xbias vdd 0 en vbn vbp bias
Xbiquad vdd 0 vagnd en iin iout hold vbn vbp xfb biquad_probe
Xslicer vdd 0 en hold iout ithr data vbn vbp slicer
Xtrim vdd 0 en ithr iout trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp trim_dac
Cdata data 0 20f

* PROBE
* Vtian closes the X feedback wire at DC, from the gate side xfb to the X output iin,
* and Itian injects into the X output.
Vtian xfb iin dc 0 ac 0
Itian 0 iin dc 0 ac 0

* EXCITATION FOR THE CLOSED-LOOP RATIO
* At nb, as in the stability bench: na is conveyor 2's own Z node.
Iexcite 0 xbiquad.nb dc 0 ac 0

.control
set num_threads=1

* VOLTAGE INJECTION
alter Vtian acmag=1
ac dec 40 1k 200meg

* CURRENT INJECTION
alter Vtian acmag=0
alter Itian acmag=1
ac dec 40 1k 200meg

* CLOSED-LOOP RATIO WITH THE PROBE AT REST
alter Itian acmag=0
alter Iexcite acmag=1n
ac dec 40 1k 200meg

let forward_re = real(ac1.v(xfb))
let forward_im = imag(ac1.v(xfb))
let return_re = real(ac1.v(iin))
let return_im = imag(ac1.v(iin))
let probe_re = real(ac2.i(Vtian))
let probe_im = imag(ac2.i(Vtian))
let x_re = real(v(iin) - v(vagnd))
let x_im = imag(v(iin) - v(vagnd))
let y_re = real(v(xbiquad.x3) - v(vagnd))
let y_im = imag(v(xbiquad.x3) - v(vagnd))
set wr_singlescale
set wr_vecnames
wrdata tian.txt forward_re forward_im return_re return_im probe_re probe_im x_re x_im y_re y_im
.endc
.end
