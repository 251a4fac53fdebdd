* an inverter written for the layout tests
.SUBCKT inverter A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=740n l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=130n
.ENDS
.SUBCKT narrow A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
.SUBCKT too_narrow A Y VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.145u l=0.13u
MP Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ENDS
