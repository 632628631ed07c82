* two kit-style cells with their pins in the library's own order
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
