* um_maj3_gla_1 with a keeper, MNK, that the generator has no column for
.SUBCKT um_maj3_gla_1 A B C X VDD VSS
MNA Q A VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MPA Q A VDD VDD sg13_lv_pmos w=0.4u l=0.3u
MNB Q B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MPB Q B VDD VDD sg13_lv_pmos w=0.4u l=0.3u
MNC Q C VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MPC Q C VDD VDD sg13_lv_pmos w=0.4u l=0.3u
MNX Q Q VSS VSS sg13_lv_nmos
+ w=0.15u
+ l=1u
MPX Q Q VDD VDD sg13_lv_pmos w=0.2u l=0.5u
MNE E Q VSS VSS sg13_lv_nmos w=0.15u l=0.2u
MPE E Q VDD VDD sg13_lv_pmos w=0.6u l=0.3u

MNK E X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MNR EN E VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MPR EN E VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MNO X EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO X EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
