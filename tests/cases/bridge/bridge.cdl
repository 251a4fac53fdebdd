* a pull-down drawn as a Wheatstone bridge, with MNE across the middle
.SUBCKT bridge A B C D E Y VDD VSS
MNA Y A N1 VSS sg13_lv_nmos w=0.42u l=0.13u
MNB Y B N2 VSS sg13_lv_nmos w=0.42u l=0.13u
MNE N1 E N2 VSS sg13_lv_nmos w=0.42u l=0.13u
MNC N1 C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MND N2 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA Y A VDD VDD sg13_lv_pmos w=0.63u l=0.13u
.ENDS
