* um_fa_mirror_1 with its ports in another order than the schematic's
.subckt um_fa_mirror_1 VDD VSS CO S
+ CI B A
X0 CO CN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 CO CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
