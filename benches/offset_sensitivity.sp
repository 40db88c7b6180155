HURDL conveyor X offset against a shift at one device at a time

.include ../build/offset_split/sensitivity.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vag vagnd 0 {vagnd}
Ven en 0 {vdd}

* BIAS
Xbias vdd 0 en vbn vbp bias

.control
set num_threads=1
op
set filetype=ascii
write sensitivity.raw
.endc
.end
