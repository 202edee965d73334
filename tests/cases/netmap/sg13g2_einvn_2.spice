* sg13g2_einvn_2, extracted by Magic
.subckt sg13g2_einvn_2 Z A TE_B VDD VSS
X0 net2 A Z VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X1 VSS te net1 VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 te TE_B VDD VDD sg13_lv_pmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X3 net1 te VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X4 Z A net1 VSS sg13_lv_nmos ad=0.1443p pd=1.13u as=0.1406p ps=1.12u w=0.74u l=0.13u pre_layout=0
X5 VDD TE_B net2 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X6 net2 TE_B VDD VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X7 Z A net2 VDD sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X8 net1 A Z VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.1443p ps=1.13u w=0.74u l=0.13u pre_layout=0
X9 te TE_B VSS VSS sg13_lv_nmos ad=0.1449p pd=1.53u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0
Cw0 A TE_B 1.257e-17
Cw1 A VDD 1.2041e-16
Cw2 A VSS 2.1012e-16
Cw3 A Z 1.7819e-16
Cw4 A net1 8.318e-17
Cw5 A net2 5.231e-17
Cw6 A te 2.023e-17
Cw7 TE_B VDD 3.9778e-16
Cw8 TE_B VSS 2.4968e-16
Cw9 TE_B Z 1.7e-18
Cw10 TE_B net1 2.5e-18
Cw11 TE_B net2 3.604e-17
Cw12 TE_B te 2.4217e-16
Cw13 VDD VSS 2.0471e-16
Cw14 VDD Z 1.579e-17
Cw15 VDD net1 6.4e-18
Cw16 VDD net2 5.5577e-16
Cw17 VDD te 2.0145e-16
Cw18 VSS Z 2.187e-17
Cw19 VSS net1 3.4742e-16
Cw20 VSS net2 3.864e-17
Cw21 VSS te 2.711e-16
Cw22 Z net1 1.1411e-16
Cw23 Z net2 2.7282e-16
Cw24 Z te 2.172e-17
Cw25 net1 net2 4.703e-17
Cw26 net1 te 1.0178e-16
Cw27 net2 te 1.5247e-16
.ends sg13g2_einvn_2
