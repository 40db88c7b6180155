HURDL input-referred noise of the channel, 1 Hz to 500 kHz, from .noise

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
Xbias vdd 0 en vbn vbp bias
Xbiquad vdd 0 vagnd en iin iout hold vbn vbp biquad
Vprobe iout slicer_in 0
Xslicer vdd 0 en hold slicer_in ithr data vbn vbp slicer
Xtrim vdd 0 en ithr slicer_in trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp trim_dac
Cdata data 0 20f

* OUTPUT CURRENT AS A VOLTAGE
* Noiseless sense of the probe current, 1 V per A, because .noise needs an output node.
Hsense sense 0 Vprobe 1

.control
set num_threads=1
noise v(sense) Iin dec 20 1 500k
setplot noise2
let total = inoise_total*1e9
echo "in_rms_na = $&total"
.endc
.end
