* um_fa_gla_1 cut down to INV_x and INV_e, with no INV_f
.SUBCKT um_fa_gla_1 A B CI S CO VDD VSS
MNX Q Q VSS VSS sg13_lv_nmos w=0.44u l=0.22u
MPX Q Q VDD VDD sg13_lv_pmos w=0.61u l=0.13u
MNE E Q VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MPE E Q VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ENDS
