HURDL conveyor devices alone at their own size and current, for their mismatch spread

.include ../build/offset_split/lone.spice

* SUPPLIES
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
set filetype=ascii
write lone.raw
.endc
.end
