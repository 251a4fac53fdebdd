* um_maj3_gla_1: X = maj(A, B, C)
* INV_a, INV_b and INV_c gang on Q, INV_x holds Q near its switching point, INV_e decodes
* two or more inputs high, and two inverters restore its output to the rails.
* The sizes were chosen from a grid search on schematic netlists at tt and ss, among points
* with a least INV_e margin of at least 25 mV and a static current of at most 4.1 uA per um of
* drawn width in every input state, which leaves part of the 5.8 uA/um rail allowance to
* switching current. The maj3_levels bench has not measured them after extraction yet.
.SUBCKT um_maj3_gla_1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MNA Q A VSS VSS sg13_lv_nmos w=0.15u l=0.7u
MPA Q A VDD VDD sg13_lv_pmos w=0.26u l=0.3u
MNB Q B VSS VSS sg13_lv_nmos w=0.15u l=0.7u
MPB Q B VDD VDD sg13_lv_pmos w=0.26u l=0.3u
MNC Q C VSS VSS sg13_lv_nmos w=0.15u l=0.7u
MPC Q C VDD VDD sg13_lv_pmos w=0.26u l=0.3u
MNX Q Q VSS VSS sg13_lv_nmos w=0.15u l=1.3u
MPX Q Q VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MNE E Q VSS VSS sg13_lv_nmos w=0.15u l=0.2u
MPE E Q VDD VDD sg13_lv_pmos w=0.6u l=0.3u
MNR EN E VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MPR EN E VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MNO X EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPO X EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
