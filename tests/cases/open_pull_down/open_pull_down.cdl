* Y has a pull-down that stops short of VSS, and Z has none
.SUBCKT open_pull_down A Y Z VDD VSS
MN1 Y A N1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 N1 A N2 VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MP2 Z A VDD VDD sg13_lv_pmos w=0.63u l=0.13u
.ENDS
