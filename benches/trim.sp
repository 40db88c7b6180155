HURDL trim search, one short up-and-down ramp through the trip points at one code

* The trim search (benches/trim.py) writes each run's code, ramp span, temperature and
* supply as .params ahead of this deck, with the corner's header and the cells.
.param ramp_rate = 10k
.param ramp_settle = 15u
.param ramp_span = {(ramp_high - ramp_low) / ramp_rate}
.param ramp_peak = {ramp_settle + ramp_span}
.param ramp_end = {ramp_settle + 2 * ramp_span}
.csparam run_temp = {run_temp}
.csparam run_vdd = {run_vdd}
.csparam ramp_end = {ramp_end}

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Vbench vbench 0 {vdd}
Vhold hold 0 0

* CONTROL DRIVER
Ven en_source 0 PWL(0 0 1u 0 1.003u {vdd})
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* ENVELOPE DETECTOR SOURCE
* ramp_rate is in uA per second, 10 nA/us as in the offset bench. The filter lags the
* ramp by about 13 nA each way, which cancels in the midpoint.
Vramp ramp_ua 0 PWL(0 {ramp_low} {ramp_settle} {ramp_low} {ramp_peak} {ramp_high} {ramp_end} {ramp_low})
Giin vagnd iin ramp_ua 0 1u
Rsrc iin vagnd 1meg
Csrc iin vagnd 2p

* TRIM CODE
Vtrim6 trim6_source 0 {trim_bit6 * vdd}
Vtrim5 trim5_source 0 {trim_bit5 * vdd}
Vtrim4 trim4_source 0 {trim_bit4 * vdd}
Vtrim3 trim3_source 0 {trim_bit3 * vdd}
Vtrim2 trim2_source 0 {trim_bit2 * vdd}
Vtrim1 trim1_source 0 {trim_bit1 * vdd}
Vtrim0 trim0_source 0 {trim_bit0 * vdd}
Xtrim6_driver trim6_source 0 0 vbench vbench trim6 sky130_fd_sc_hd__buf_2
Xtrim5_driver trim5_source 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
Xtrim4_driver trim4_source 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
Xtrim3_driver trim3_source 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
Xtrim2_driver trim2_source 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
Xtrim1_driver trim1_source 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
Xtrim0_driver trim0_source 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2

* THRESHOLD
Ithr vbench ithr 1u

* TEMPERATURE PROBE
* one volt a degree, so that each table shows the temperature that the run used
Btemperature temperature 0 V = temper

* CHAIN
.include ../cells/hurdl_afe.spice
Xafe vdd 0 vagnd iin ithr en hold data trim6 trim5 trim4 trim3 trim2 trim1 trim0 hurdl_afe
Cdata data 0 20f

.control
set num_threads=1

* The header fixes the corner's temperature and supply, and both are moved here, so
* that every run of a sample parses the same netlist and draws the same mismatch.
* reset keeps that draw, and takes the temperature back to the header's, so the
* temperature is set after it.
alterparam vdd = $&run_vdd
reset
option temp = $&run_temp

save data ramp_ua vdd temperature
tran 50n $&ramp_end 0 200n
let data = v(data)
let ramp_ua = v(ramp_ua)
let vdd = v(vdd)
let temperature = v(temperature)
set wr_singlescale
set wr_vecnames
wrdata ramp.txt ramp_ua data vdd temperature
.endc
.end
