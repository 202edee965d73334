* Two-input C-element with a weak keeper on XB: a PMOS to VDD and an NMOS to VSS, both gated by X.
.SUBCKT hr_cel2k_1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 NS B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 XB A NS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 PS B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 XB A PS VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN2 X XB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 X XB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN3 XB X VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
MP3 XB X VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ENDS
