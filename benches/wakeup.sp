HURDL wake-up from enable to data-valid, second wake after a power-down

.include ../cells/hurdl_afe.spice
.include ../cells/sequencer_io.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Vbench vbench 0 {vdd}

* CLOCK, RESET AND ENABLE
* The second wake comes 5 ns after a clock edge, the latest phase for the synchroniser.
Vclk clk_source 0 PULSE(0 {vdd} 100n 3n 3n 247n 500n)
Vrst rst_n_source 0 PWL(0 0 0.5u 0 0.503u {vdd})
Ven en_source 0 PWL(0 0 1.205u 0 1.208u {vdd} 16u {vdd} 16.003u 0 24.105u 0 24.108u {vdd})

* CONTROL DRIVERS
* Kit buffers on the bench's supply, as the chip's logic would drive the macro.
Xclk_driver clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xrst_driver rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* ENVELOPE DETECTOR SOURCE, HELD AT 2 UA
Iin vagnd iin dc 2u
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
Xsequencer vdd 0 clk rst_n en hold dvalid sequencer_io
Xafe vdd 0 vagnd iin ithr en hold data trim6 trim5 trim4 trim3 trim2 trim1 trim0 hurdl_afe
Cdata data 0 20f
Cdvalid dvalid 0 20f

.control
set num_threads=1
save en dvalid hold data vagnd xafe.xbiquad.x3
tran 5n 44u 0 20n

* Z3's current equals X3's, which R4 sets from x3, so x3 stands for the output current.
let output = v(xafe.xbiquad.x3) - v(vagnd)
let en = v(en)
let dvalid = v(dvalid)
let hold = v(hold)
let data = v(data)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt en dvalid output hold data
.endc
.end
