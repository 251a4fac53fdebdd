* um_fa_gla_1: S = A ^ B ^ CI, CO = maj(A, B, CI)
* INV_a, INV_b and INV_c gang on Q and INV_x holds Q near its switching point. The ratioed
* decoders INV_d, INV_e and INV_f give D, E and F. EN (E') is formed from E, CO is restored
* from EN, the sum gate forms SN = (F + D.EN)' and the output inverter gives S.
* The sizes come from a search on schematic netlists at tt and ss. The ganged stage and each
* decoder were first tabulated on their own, and about 330 whole-cell points were then
* simulated. Among the points that kept every output on its truth-table value within 10% of
* its rail and drew at most 50 uA in every input state, this one has a least margin of 49.2 mV
* and a CI to CO delay of 339 ps at tt. It was preferred to two points up to 12 ps faster,
* because its least margin over 30 mismatch samples at tt, drawn with the search's own seeds,
* was 40.7 mV against 37.0 mV and 24.1 mV. The margins after extraction are the gla_levels
* bench's to measure.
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
MND D Q VSS VSS sg13_lv_nmos w=0.15u l=1.50u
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
