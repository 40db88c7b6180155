.subckt sequencer_cells vdd vss clk rst_n en hold dvalid

* SYNTHESISED SEQUENCER
* make sequencer-cells writes the subcircuit sequencer from rtl/sequencer.sv in kit cells.
Xlogic clk rst_n en hold_q dvalid_q vss vss vdd vdd sequencer

* OUTPUT BUFFERS
Xhold_buffer hold_q vss vss vdd vdd hold sky130_fd_sc_hd__buf_2 $ sub-ns edge into the 40 fF of hold switches
Xdvalid_buffer dvalid_q vss vss vdd vdd dvalid sky130_fd_sc_hd__buf_2 $ matches the hold path's delay

* WIRE LOADS
Cw_hold hold vss 5f
Cw_dvalid dvalid vss 5f
.ends sequencer_cells
