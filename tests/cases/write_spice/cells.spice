* Two kit cells in the kit's pin order, for the netlist writer's tests

.subckt sg13g2_buf_2 X A VDD VSS
.ends

.subckt sg13g2_dfrbp_1 CLK D Q Q_N RESET_B VDD VSS
.ends
