slicer trip points, input resistance, loop phase margin, supply and delay

* SUPPLIES
Vsup vsup 0 {vdd}
Vidd vsup vdd 0
Vbench vbench 0 {vdd}
Vthr thr_sup 0 {vdd}
Vhold hold 0 0

* BIAS
* on the bench's supply, so that its current stays out of the slicer's reading
Xbias vbench 0 en vbn vbp bias

* STIMULUS
* power-down to 10 us, a step of the sink at 40 us, then a ramp up and down through the threshold
* The kit buffer runs from the bench's supply, ahead of Vidd. The DC value of its
* source sets the operating point of the small-signal analyses.
Ven en_source 0 dc {vdd} pwl(0 0 10u 0 10.002u {vdd})
Xen_driver en_source 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
Ithr thr_sup ithr 1u
* The sink follows sink_ua in uA; its DC value puts the operating point at the threshold.
Vsink sink_ua 0 dc 1 pwl(0 0 10u 0 10.01u 0.5 40u 0.5 40.01u 1.5 60u 1.5 60.01u 0 70u 0 270u 2 470u 0)
Gsink iin 0 sink_ua 0 1u
Ismall iin 0 dc 0 ac 1
Rz iin 0 20meg
Cz iin 0 50f
Iprobe 0 xdut.tia dc 0 ac 0

* DEVICE UNDER TEST
Xdut vdd 0 en hold iin ithr data vbn vbp slicer
Cload data 0 20f

.control
set num_threads=1
save data vsup en sink_ua iin xdut.tia Vidd#branch
tran 5n 470u
let data = v(data)
let vdd = v(vsup)
let en = v(en)
* Rz draws about 34 nA from the summing node as well, so it counts in the sink.
let sink_ua = v(sink_ua) + 1e6*v(iin)/20e6
let idd = i(Vidd)
set wr_singlescale
set wr_vecnames
wrdata slicer_tran.txt data vdd en sink_ua idd

* INPUT RESISTANCE
ac dec 20 1k 1g
let rin = abs(v(iin))
wrdata slicer_rin.txt rin

* LOOP GAIN
* The loop has no wire of its own to break, so it is measured in place by current
* injection at iin and at the stage output. The return ratio of the stage's
* transconductance follows from the two-port: T = (z12 - z21) z12 / (z11 z22 - z12^2).
alter Ismall acmag=0
alter Iprobe acmag=1
ac dec 20 1k 1g
let z11 = ac1.v(iin)
let z21 = ac1.v(xdut.tia)
let z12 = v(iin)
let z22 = v(xdut.tia)
let loop = (z12 - z21)*z12/(z11*z22 - z12*z12)
let slicer_mag = abs(loop)
let slicer_phase = 180/pi*cph(loop)
wrdata slicer_loop.txt slicer_mag slicer_phase
.endc
.end
