HURDL bias start-up from enable and from a supply ramp

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en_source 0 PWL(0 0 5u 0 5.005u {vdd})
Vramp vdd_ramp 0 PWL(0 0 100u {vdd})

* CONTROL DRIVERS
* Kit buffers ahead of the bias's supply probes. On the ramp the chip's logic rises
* with the macro, so that buffer runs from the ramp with its input tied high.
Xen_step_driver en_source 0 0 vdd vdd en_step sky130_fd_sc_hd__buf_2
Xen_ramp_driver vdd_ramp 0 0 vdd_ramp vdd_ramp en_ramp sky130_fd_sc_hd__buf_2

* ENABLE STEP WITH THE SUPPLY UP
Vidd_step vdd bias_vdd_step 0
Xstep bias_vdd_step 0 en_step vbn_step vbp_step bias
XLN_step dn_step vbn_step 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
Vn_step vdd dn_step 0
XLP_step dp_step vbp_step vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
Vp_step dp_step 0 0

* SUPPLY RAMP WITH ENABLE TIED HIGH
Vidd_ramp vdd_ramp bias_vdd_ramp 0
Xramp bias_vdd_ramp 0 en_ramp vbn_ramp vbp_ramp bias
XLN_ramp dn_ramp vbn_ramp 0 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
Vn_ramp vdd_ramp dn_ramp 0
XLP_ramp dp_ramp vbp_ramp vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
Vp_ramp dp_ramp 0 0

.control
set num_threads=1
save en_step vdd_ramp i(Vn_step) i(Vn_ramp) i(Vidd_step)
tran 2n 110u 0 5n

* LOAD CURRENTS
let en_step = v(en_step)
let vdd_ramp = v(vdd_ramp)
let load_step = abs(i(Vn_step))
let load_ramp = abs(i(Vn_ramp))
let idd = i(Vidd_step)
set wr_singlescale
set wr_vecnames
wrdata startup.txt en_step vdd_ramp load_step load_ramp idd
.endc
.end
