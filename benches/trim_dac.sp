HURDL threshold trim DAC, every code into the slicer's summing node, and its settling from power-down

* SUPPLIES
* The DAC's own supply current is read through Vdac.
Vdd vdd 0 {vdd}
Vdac vdd vdd_dac 0
Vbench vbench 0 {vdd}
Vhold hold 0 0

* CONTROL DRIVERS
* The code is swept as a DC source, and bench sources split it into the seven bits.
* Kit buffers on the bench's supply drive en and the code pins. en sits at en_start
* until 2 us and then rises in 1 ns, so the DC sweep runs enabled and the transients
* start from power-down.
.param en_start={vdd}
.param code=0
Ven en_source 0 PWL(0 {en_start} 2u {en_start} 2.001u {vdd})
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Vcode code 0 {code}
Bc0 c0 0 V = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
Bc1 c1 0 V = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bc2 c2 0 V = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Bc3 c3 0 V = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Bc4 c4 0 V = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Bc5 c5 0 V = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
Bc6 c6 0 V = {vdd}*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
Xc0_driver c0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
Xc1_driver c1 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
Xc2_driver c2 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
Xc3_driver c3 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
Xc4_driver c4 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
Xc5_driver c5 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
Xc6_driver c6 0 0 vbench vbench trim6 sky130_fd_sc_hd__buf_2

* THRESHOLD
Ithr vbench ithr 1u

* OUTPUT STAGE STAND-IN
* Z3's sink follows the nominal threshold, so the summing node stays at its trip
* point whatever the code. It is enabled with en like Z3, since a sink left on in
* power-down would pull the summing node under vss. The probe reads the DAC's own
* current.
Bsink sum 0 I = (1.2u + 10n*(v(code) - 64))*min(max(v(en)/{vdd}, 0), 1)

* BLOCKS
Xbias vdd 0 en vbn vbp bias
Xdac vdd_dac 0 en ithr dac_out trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp trim_dac
Vprobe dac_out sum 0
Xslicer vdd 0 en hold sum ithr data vbn vbp slicer
Cdata data 0 20f

* Trapezoidal integration rings from point to point at the summing node, so the
* transients use Gear.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save Vprobe#branch Vdac#branch code en trim0 trim1 trim2 trim3 trim4 trim5 trim6

* CODE SWEEP
dc Vcode 0 127 1
let dac = i(Vprobe)
let idd = i(Vdac)
let bit0 = v(trim0)
let bit1 = v(trim1)
let bit2 = v(trim2)
let bit3 = v(trim3)
let bit4 = v(trim4)
let bit5 = v(trim5)
let bit6 = v(trim6)
wrdata codes.txt dac idd bit0 bit1 bit2 bit3 bit4 bit5 bit6

* SETTLING FROM POWER-DOWN, CODE 0
alterparam en_start=0
alterparam code=0
reset
tran 10n 20u
let dac = i(Vprobe)
let idd = i(Vdac)
let enable = v(en)
wrdata settle_0.txt dac idd enable

* SETTLING FROM POWER-DOWN, CODE 127
alterparam code=127
reset
tran 10n 20u
let dac = i(Vprobe)
let idd = i(Vdac)
let enable = v(en)
wrdata settle_127.txt dac idd enable
.endc
.end
