* a netlist of um_fa_gla_1 whose devices name a model that the kit lacks
.subckt um_fa_gla_1 A B CI S CO VDD VSS
XMNA Q A VSS VSS sg13_lv_nmos_none w=0.15u l=0.92u
XMPA Q A VDD VDD sg13_lv_pmos w=0.16u l=0.27u
.ends
