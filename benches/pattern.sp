HURDL 16-bit wake-up pattern at 100 kb/s and 2 uA peak through the whole chain

.include ../cells/hurdl_afe.spice
.include ../cells/sequencer_io.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Vbench vbench 0 {vdd}

* CLOCK, RESET AND ENABLE
Vclk clk_source 0 PULSE(0 {vdd} 100n 3n 3n 247n 500n)
Vrst rst_n_source 0 PWL(0 0 0.5u 0 0.503u {vdd})
Ven en_source 0 PWL(0 0 1u 0 1.003u {vdd})

* CONTROL DRIVERS
* Kit buffers on the bench's supply, as the chip's logic would drive the macro.
Xclk_driver clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
Xrst_driver rst_n_source 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* PATTERN FRAME
* Rises where the first bit starts, 12 us after enable, once data-valid is up.
Vframe frame 0 PWL(0 0 12u 0 12.001u 1)

* ENVELOPE DETECTOR SOURCE
* 1011001110001011 with 200 ns edges
Iin vagnd iin PWL(0 0 12.000u 0 12.200u 2u 22.000u 2u 22.200u 0 32.000u 0
+ 32.200u 2u 52.000u 2u 52.200u 0 72.000u 0 72.200u 2u 102.000u 2u 102.200u 0
+ 132.000u 0 132.200u 2u 142.000u 2u 142.200u 0 152.000u 0 152.200u 2u)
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
save data frame vdd dvalid
tran 10n 175u 0 50n
let data = v(data)
let frame = v(frame)
let vdd = v(vdd)
let dvalid = v(dvalid)
set wr_singlescale
set wr_vecnames
wrdata pattern.txt data frame vdd dvalid
.endc
.end
