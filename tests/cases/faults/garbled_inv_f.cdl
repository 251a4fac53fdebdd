* um_fa_gla_1 cut down to INV_e and INV_f, with MPF's length misspelt
.SUBCKT um_fa_gla_1 A B CI S CO VDD VSS
MNE E Q VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MPE E Q VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MNF F Q VSS VSS sg13_lv_nmos w=0.80u l=0.20u
MPF F Q VDD VDD sg13_lv_pmos w=0.20u l=0.70uu
.ENDS
