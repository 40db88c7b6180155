HURDL supply current, enabled and settled at zero and full-scale input, and in power-down

.include ../cells/hurdl_afe.spice
.include ../build/logic/sequencer.spice
.include ../cells/sequencer_cells.spice

* SUPPLIES
* The macro's vdd and vagnd pins are read through their own 0 V sources, while the
* source impedance and the threshold return to the bench's own nodes.
Vdd vdd 0 {vdd}
Vidd vdd vdd_macro 0
Vag vagnd 0 {vagnd}
Viagnd vagnd vagnd_macro 0
Vbench vbench 0 {vdd}

* CLOCK, RESET AND ENABLE
Vclk clk_source 0 PULSE(0 {vdd} 100n 3n 3n 247n 500n)
Vrst rst_n_source 0 PWL(0 0 0.5u 0 0.503u {vdd})
Ven en_source 0 PWL(0 0 1u 0 1.003u {vdd} 46u {vdd} 46.003u 0)

* CONTROL DRIVERS
* Kit buffers on the bench's supply, as the chip's logic would drive the macro. Their
* current stays out of Vidd, since the chip would not feed them from the macro's pin.
Xclk_driver clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xrst_driver rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* MEASUREMENT WINDOWS
* 1 enabled and settled with iin at zero, -1 the same at 2 uA, 2 in power-down. The
* full-scale window sits below zero because the solver places points inside the
* marker's edges, and an edge from 0 to 3 would pass through the other levels.
Vwindow window 0 PWL(0 0 15u 0 15.001u 1 25u 1 25.001u 0 35u 0 35.001u -1 45u -1 45.001u 0
+ 52u 0 52.001u 2 60u 2 60.001u 0)

* ENVELOPE DETECTOR SOURCE
* Full scale from 25 to 45 us, then back to zero before power-down.
Iin vagnd iin PWL(0 0 25u 0 25.2u 2u 45u 2u 45.2u 0)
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

* MACRO
Xsequencer vdd_macro 0 clk rst_n en hold dvalid sequencer_cells
Xafe vdd_macro 0 vagnd_macro iin ithr en hold data trim6 trim5 trim4 trim3 trim2 trim1 trim0 hurdl_afe
Cdata data 0 20f
Cdvalid dvalid 0 20f

* SOLVER
* The kit cells' inner nodes hold a few fC, under the default charge tolerance of 10 fC.
* With the defaults a clock edge was taken in one step and the counter miscounted.
.option chgtol=1e-15 trtol=1

.control
set num_threads=1
save window Vidd#branch Viagnd#branch
tran 5n 61u 0 20n
let idd = i(Vidd)
let iagnd = i(Viagnd)
let window = v(window)
set wr_singlescale
set wr_vecnames
wrdata supply.txt idd iagnd window
.endc
.end
