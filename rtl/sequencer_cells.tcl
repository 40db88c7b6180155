yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build build/logic

# KIT CELLS
read_verilog -lib $build/kit_blackboxes.v

# SYNTHESIS
# The clock gate's supply pins are joined after mapping, so slang's warning about
# them is turned off.
read_slang rtl/sequencer.sv --top sequencer -Wno-unconnected-input-port
synth -top sequencer -flatten

# MAPPING
# Power-domain cells are kept out, since the sequencer lives on the macro's one supply.
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge
hierarchy -check -top sequencer -purge_lib
check -assert

# SUPPLY PINS
# add skips blackboxes, so the cells lose the attribute while their pins are joined.
setattr -mod -unset blackbox =A:blackbox
foreach pin {VGND VNB VPB VPWR} {
  add -global_input $pin 1 *
}
setattr -mod -set blackbox 1 sky130_fd_sc_hd__*

# NETLIST
# Without the top attribute write_spice wraps the module in a .subckt.
setattr -mod -unset top sequencer
tee -q -o $build/cells.txt stat
write_spice $build/sequencer.spice
