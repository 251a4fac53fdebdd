* um_fa_hampel_1 cut short, with MNCB1 missing its length
.SUBCKT um_fa_hampel_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MNCA1 NC1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNCB1 CN B NC1 VSS sg13_lv_nmos w=0.42u
MNCCI CN CI NC2 VSS sg13_lv_nmos w=0.80u l=0.13u
MNCA2 NC2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MNCB2 NC2 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
