* netlist of the levels table cases
.subckt um_fa_gla_1 A B CI CO S VDD VSS
.ends
