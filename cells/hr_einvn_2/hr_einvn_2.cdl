* Three-state inverter in two parallel stacks: the data devices sit next to Z, as in the kit's cell, which
* keeps the inner nodes at their rails while the cell drives.
.SUBCKT hr_einvn_2 A TE_B Z VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 TE TE_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 TE TE_B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN1 Z A NA1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 NA1 TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN3 Z A NA2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN4 NA2 TE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Z A PA1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 PA1 TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP3 Z A PA2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP4 PA2 TE_B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
