* Tie cell with a high and a low output, each driven through a transistor.
.SUBCKT hr_tie L_HI L_LO VDD VSS
*.PININFO L_HI:O L_LO:O VDD:B VSS:B
MN0 NA NA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 L_LO L_HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 L_HI NA VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
