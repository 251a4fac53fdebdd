* um_fa_hampel_1: S = A ^ B ^ CI, CO = maj(A, B, CI)
* The 28-transistor complementary adder that the paper of Schultz and Smith compares with its
* ganged-logic adder. Its schematic figure is not in the text copy of the paper, so the topology
* follows the paper's description (a carry gate, a sum gate that reuses the inverted carry, and
* output inverters) and the standard complementary adder. The carry gate forms
* CN = (A.B + CI.(A + B))' and the sum gate SN = (A.B.CI + CN.(A + B + CI))', each with its
* pull-up the series-parallel dual of its pull-down: (A + B).(CI + A.B) from VDD to CN, and
* (A + B + CI).(CN + A.B.CI) from VDD to SN. Two inverters give CO and S. Device names give the
* gate (C carry, S sum), the input, and 1 for a device of the series A.B or A.B.CI branch or 2
* for one of the parallel A, B and CI group, in the pull-down and the pull-up alike. The
* inverters have the sizes of sg13g2_inv_1.
* The widths come from `umpire-adders size-chain um_fa_hampel_1`, the mirror adder's search on an
* eight-bit ripple chain of the schematic at tt with A high and B low in every bit and an input
* ramp of 100 ps, which steps the widths of the carry gate's CI devices, its parallel and series
* A and B devices and the whole sum gate from a first guess. Every point was first drawn by the
* cell's generator, and the points that it refused or that took more than 19 sites were not
* simulated. Of 116 points simulated, this one had the shortest carry, 103.7 ps a bit rising and
* 104.1 ps falling, against 113.6 ps and 148.1 ps at the first guess. The tried points are in
* um_fa_hampel_1.sizing.csv beside this file.
.SUBCKT um_fa_hampel_1 A B CI S CO VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
MNCA1 NC1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNCB1 CN B NC1 VSS sg13_lv_nmos w=0.30u l=0.13u
MNCCI CN CI NC2 VSS sg13_lv_nmos w=0.60u l=0.13u
MNCA2 NC2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MNCB2 NC2 B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPCA2 PC2 A VDD VDD sg13_lv_pmos w=1.02u l=0.13u
MPCB2 PC2 B VDD VDD sg13_lv_pmos w=1.02u l=0.13u
MPCCI CN CI PC2 VDD sg13_lv_pmos w=1.20u l=0.13u
MPCA1 PC1 A PC2 VDD sg13_lv_pmos w=0.31u l=0.13u
MPCB1 CN B PC1 VDD sg13_lv_pmos w=0.31u l=0.13u
MNSCI1 SN CI NS1 VSS sg13_lv_nmos w=0.30u l=0.13u
MNSB1 NS1 B NS2 VSS sg13_lv_nmos w=0.30u l=0.13u
MNSA1 NS2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNSCN SN CN NS3 VSS sg13_lv_nmos w=0.30u l=0.13u
MNSA2 NS3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNSB2 NS3 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNSCI2 NS3 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPSA2 PS3 A VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MPSB2 PS3 B VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MPSCI2 PS3 CI VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MPSCN SN CN PS3 VDD sg13_lv_pmos w=0.31u l=0.13u
MPSCI1 SN CI PS1 VDD sg13_lv_pmos w=0.31u l=0.13u
MPSB1 PS1 B PS2 VDD sg13_lv_pmos w=0.31u l=0.13u
MPSA1 PS2 A PS3 VDD sg13_lv_pmos w=0.31u l=0.13u
MNCO CO CN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPCO CO CN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MNS S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPS S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
