* um_fa_mirror_1 without its CO port
.subckt um_fa_mirror_1 A B CI S VDD VSS
X0 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
