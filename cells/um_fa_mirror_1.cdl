* um_fa_mirror_1: S = A ^ B ^ CI, CO = maj(A, B, CI)
* The 28-transistor mirror adder. The carry gate forms CN = (A.B + CI.(A + B))' and the sum gate
* SN = (A.B.CI + CN.(A + B + CI))', each with its pull-up drawn as a copy of its pull-down, and
* two inverters give CO and S. Device names give the gate (C carry, S sum), the input, and 1 for
* the series branch or 2 for the parallel one. The inverters have the sizes of sg13g2_inv_1.
* The widths come from `umpire-adders size-chain um_fa_mirror_1`, which simulates an eight-bit
* ripple chain of the schematic at tt with A high and B low in every bit and an input ramp of
* 100 ps, and steps the widths of the carry gate's CI devices, its parallel and series A and B
* devices and the whole sum gate from a first guess. Every point was first drawn by the cell's
* generator, and the points that it refused or that took more than 17 sites were not simulated.
* Of 115 points simulated, this one had the shortest carry, 100.0 ps a bit rising and 100.3 ps
* falling, against 113.6 ps and 148.5 ps at the first guess. The tried points are in
* um_fa_mirror_1.sizing.csv beside this file.
.SUBCKT um_fa_mirror_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MNCA1 NC1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MNCB1 CN B NC1 VSS sg13_lv_nmos w=0.15u l=0.13u
MNCCI CN CI NC2 VSS sg13_lv_nmos w=0.60u l=0.13u
MNCA2 NC2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MNCB2 NC2 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPCA1 PC1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPCB1 CN B PC1 VDD sg13_lv_pmos w=0.15u l=0.13u
MPCCI CN CI PC2 VDD sg13_lv_pmos w=1.22u l=0.13u
MPCA2 PC2 A VDD VDD sg13_lv_pmos w=1.02u l=0.13u
MPCB2 PC2 B VDD VDD sg13_lv_pmos w=1.02u l=0.13u
MNSCI1 SN CI NS1 VSS sg13_lv_nmos w=0.30u l=0.13u
MNSB1 NS1 B NS2 VSS sg13_lv_nmos w=0.30u l=0.13u
MNSA1 NS2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNSCN SN CN NS3 VSS sg13_lv_nmos w=0.30u l=0.13u
MNSA2 NS3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNSB2 NS3 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNSCI2 NS3 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPSCI1 SN CI PS1 VDD sg13_lv_pmos w=0.31u l=0.13u
MPSB1 PS1 B PS2 VDD sg13_lv_pmos w=0.31u l=0.13u
MPSA1 PS2 A VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MPSCN SN CN PS3 VDD sg13_lv_pmos w=0.31u l=0.13u
MPSA2 PS3 A VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MPSB2 PS3 B VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MPSCI2 PS3 CI VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MNCO CO CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPCO CO CN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNS S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPS S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
