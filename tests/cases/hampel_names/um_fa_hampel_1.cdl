* um_fa_hampel_1 with the carry gate's CI NMOS named MNCX
.SUBCKT um_fa_hampel_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MNCA1 NC1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNCB1 CN B NC1 VSS sg13_lv_nmos w=0.42u l=0.13u
MNCX CN CI NC2 VSS sg13_lv_nmos w=0.80u l=0.13u
MNCA2 NC2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MNCB2 NC2 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPCA2 PC2 A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
MPCB2 PC2 B VDD VDD sg13_lv_pmos w=0.70u l=0.13u
MPCCI CN CI PC2 VDD sg13_lv_pmos w=1.10u l=0.13u
MPCA1 PC1 A PC2 VDD sg13_lv_pmos w=0.63u l=0.13u
MPCB1 CN B PC1 VDD sg13_lv_pmos w=0.63u l=0.13u
MNSCI1 SN CI NS1 VSS sg13_lv_nmos w=0.42u l=0.13u
MNSB1 NS1 B NS2 VSS sg13_lv_nmos w=0.42u l=0.13u
MNSA1 NS2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNSCN SN CN NS3 VSS sg13_lv_nmos w=0.42u l=0.13u
MNSA2 NS3 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNSB2 NS3 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNSCI2 NS3 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPSA2 PS3 A VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPSB2 PS3 B VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPSCI2 PS3 CI VDD VDD sg13_lv_pmos w=0.63u l=0.13u
MPSCN SN CN PS3 VDD sg13_lv_pmos w=0.63u l=0.13u
MPSCI1 SN CI PS1 VDD sg13_lv_pmos w=0.63u l=0.13u
MPSB1 PS1 B PS2 VDD sg13_lv_pmos w=0.63u l=0.13u
MPSA1 PS2 A PS3 VDD sg13_lv_pmos w=0.63u l=0.13u
MNCO CO CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPCO CO CN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNS S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPS S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
