HURDL sequencer wake-up schedule, RTL in Icarus with transistor output buffers

.include ../cells/sequencer_io.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vdd vdd_buf 0

* CONTROLS
* The first wake starts 0.4 us before a clock edge and the second 50 ns before
* one, so both ends of the synchroniser's window are seen. The short en pulse
* lies inside a clock low phase, so only the asynchronous clear can catch it.
Vclk clk_source 0 PULSE(0 {vdd} 100n 3n 3n 247n 500n)
Vrst rst_n_source 0 PWL(0 0 1u 0 1.003u {vdd})
Ven en_source 0 PWL(0 0 2.2u 0 2.203u {vdd} 14u {vdd} 14.003u 0 20.05u 0 20.053u {vdd}
+ 31.38u {vdd} 31.383u 0 31.53u 0 31.533u {vdd})

* CONTROL DRIVERS
* Kit buffers on the bench's side of Vbuf, so their current stays out of idd_buf_na.
Xclk_driver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xrst_driver rst_n_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xen_driver en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* SEQUENCER
Xsequencer vdd_buf 0 clk rst_n en hold dvalid sequencer_io

* LOADS
Chold hold 0 40f
Cdvalid dvalid 0 20f

.control
set num_threads=1
save vdd en hold dvalid xsequencer.sync Vbuf#branch
tran 2n 32u 0 20n
let vdd = v(vdd)
let en = v(en)
let hold = v(hold)
let dvalid = v(dvalid)
let sync = v(xsequencer.sync)
let ibuf = i(Vbuf)
set wr_singlescale
set wr_vecnames
wrdata sequencer.txt vdd en hold dvalid sync ibuf
.endc

.end
