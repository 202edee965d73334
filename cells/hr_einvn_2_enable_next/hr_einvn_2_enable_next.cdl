* Three-state inverter hr_einvn_2 in its first order: the enable devices sit next to Z, so the inner nodes
* stay apart from Z while it floats.
.SUBCKT hr_einvn_2_enable_next A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN1 NA1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Z TE NA1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 NA2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 Z TE NA2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 PA1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Z TE_B PA1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 PA2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 Z TE_B PA2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
