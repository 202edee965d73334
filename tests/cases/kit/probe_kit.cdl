* Made-up kit cells for the tests of kit configurations
.SUBCKT probe_einv Z A TE_B VDD VSS
*.PININFO A:I TE_B:I Z:O VDD:B VSS:B
MN0 TE TE_B VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN1 net1 TE VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 Z A net1 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MP0 TE TE_B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1 net2 TE_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 Z A net2 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
.ENDS
.SUBCKT probe_hold SH VDD VSS
*.PININFO SH:B VDD:B VSS:B
MN0 net1 SH VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN1 SH net1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.7u ng=1
MP0 net1 SH VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MP1 SH net1 VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.7u ng=1
.ENDS
.SUBCKT probe_xor X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MN2 X net1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 X B net3 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 net3 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 net6 A VDD VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MP1 net1 B net6 VDD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MP2 net5 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 net5 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 X net1 net5 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
.SUBCKT probe_nand Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
