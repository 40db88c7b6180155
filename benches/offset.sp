HURDL input-referred offset of the whole channel from rising and falling trip points

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Vbench vbench 0 {vdd}
Vhold hold 0 0

* CONTROL DRIVER
Ven en_source 0 PWL(0 0 1u 0 1.003u {vdd})
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* ENVELOPE DETECTOR SOURCE
* -1.5 to 3.5 uA and back, slow against the filter so its delay cancels in the midpoint.
* Below zero the bench draws current out of the input, which only widens the range of
* offsets that can be measured.
Vramp ramp_ua 0 PWL(0 -1.5 5u -1.5 485u 3.5 965u -1.5)
Giin vagnd iin ramp_ua 0 1u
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
.include ../cells/hurdl_afe.spice
Xafe vdd 0 vagnd iin ithr en hold data trim6 trim5 trim4 trim3 trim2 trim1 trim0 hurdl_afe
Cdata data 0 20f

.control
set num_threads=1
save data ramp_ua vdd
tran 50n 965u 0 200n
let data = v(data)
let ramp_ua = v(ramp_ua)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt ramp_ua data vdd
.endc
.end
