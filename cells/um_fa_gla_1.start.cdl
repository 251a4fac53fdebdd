* um_fa_gla_1 at the sizes it was first drawn at (tt 25 C and ss 125 C alone), where `make size`
* starts the sizing loop. INV_d's NMOS, first drawn as one device 1.50 um long, is the stack of two
* devices in series that the cell now has, each half that length.
.SUBCKT um_fa_gla_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MNA Q A VSS VSS sg13_lv_nmos w=0.15u l=0.92u
MPA Q A VDD VDD sg13_lv_pmos w=0.16u l=0.27u
MNB Q B VSS VSS sg13_lv_nmos w=0.15u l=0.92u
MPB Q B VDD VDD sg13_lv_pmos w=0.16u l=0.27u
MNC Q CI VSS VSS sg13_lv_nmos w=0.15u l=0.92u
MPC Q CI VDD VDD sg13_lv_pmos w=0.16u l=0.27u
MNX Q Q VSS VSS sg13_lv_nmos w=0.44u l=0.22u
MPX Q Q VDD VDD sg13_lv_pmos w=0.61u l=0.13u
MND1 DN Q VSS VSS sg13_lv_nmos w=0.15u l=0.75u
MND2 D Q DN VSS sg13_lv_nmos w=0.15u l=0.75u
MPD D Q VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MNE E Q VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MPE E Q VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MNF F Q VSS VSS sg13_lv_nmos w=0.80u l=0.20u
MPF F Q VDD VDD sg13_lv_pmos w=0.20u l=0.70u
MNEN EN E VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MPEN EN E VDD VDD sg13_lv_pmos w=0.40u l=0.13u
MNCO CO EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPCO CO EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNSD SN D SN1 VSS sg13_lv_nmos w=0.37u l=0.13u
MNSE SN1 EN VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MNSF SN F VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MPSD SP1 D VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MPSE SP1 EN VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MPSF SN F SP1 VDD sg13_lv_pmos w=0.56u l=0.13u
MNS S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPS S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
