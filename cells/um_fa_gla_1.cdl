* um_fa_gla_1: S = A ^ B ^ CI, CO = maj(A, B, CI)
* INV_a, INV_b and INV_c gang on Q and INV_x holds Q near its switching point. The ratioed
* decoders INV_d, INV_e and INV_f give D, E and F. EN (E') is formed from E, CO is restored
* from EN, the sum gate forms SN = (F + D.EN)' and the output inverter gives S.
* INV_d's NMOS is two equal short devices in series (MND1, MND2 through DN), which keeps the
* threshold's course over temperature of a short device at a larger area, so that the threshold
* spreads less in mismatch.
* The ganged stage and the decoders are sized by `make size` (trial 7 of runs/gla_sizing.csv), on
* extracted netlists at tt and ss from -40 C to 125 C, at tt with the supply 5% low and high, and
* in 30 mismatch samples at tt at 25 C, -40 C and 125 C and at ss at -40 C and 125 C. The other
* devices keep the sizes of the first search on schematic netlists. The sizes are written back by
* `make size SIZE_FLAGS=--write`, which leaves every other line as it is.
.SUBCKT um_fa_gla_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MNA Q A VSS VSS sg13_lv_nmos w=0.15u l=2.50u
MPA Q A VDD VDD sg13_lv_pmos w=0.15u l=0.41u
MNB Q B VSS VSS sg13_lv_nmos w=0.15u l=2.50u
MPB Q B VDD VDD sg13_lv_pmos w=0.15u l=0.41u
MNC Q CI VSS VSS sg13_lv_nmos w=0.15u l=2.50u
MPC Q CI VDD VDD sg13_lv_pmos w=0.15u l=0.41u
MNX Q Q VSS VSS sg13_lv_nmos w=1.35u l=1.28u
MPX Q Q VDD VDD sg13_lv_pmos w=0.80u l=0.53u
MND1 DN Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u
MND2 D Q DN VSS sg13_lv_nmos w=0.22u l=0.13u
MPD D Q VDD VDD sg13_lv_pmos w=0.66u l=0.28u
MNE E Q VSS VSS sg13_lv_nmos w=0.99u l=0.25u
MPE E Q VDD VDD sg13_lv_pmos w=0.79u l=0.13u
MNF F Q VSS VSS sg13_lv_nmos w=1.92u l=0.71u
MPF F Q VDD VDD sg13_lv_pmos w=0.17u l=0.13u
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
