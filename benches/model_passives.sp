HURDL model, one resistor unit and one capacitor unit of the biquad

* SUPPLIES
Vag vagnd 0 {vagnd}

* RESISTOR UNIT
* 10 mV across one unit at analog ground, its body on vss as in the strings
Vr rtop 0 {vagnd + 0.01}
XRunit rtop vagnd 0 sky130_fd_pr__res_high_po_1p41 l={resistor_l}

* CAPACITOR UNIT
Vc ctop vagnd dc 0 ac 1
XCunit ctop vagnd sky130_fd_pr__cap_mim_m3_1 w={capacitor_w} l={capacitor_l}

.control
set num_threads=1
op
let resistance = 0.01 / abs(i(Vr))
echo "unit_resistance = $&resistance"
ac lin 1 250k 250k
let capacitance = abs(imag(i(Vc))) / (2 * pi * 250e3)
echo "unit_capacitance = $&capacitance"
.endc
.end
