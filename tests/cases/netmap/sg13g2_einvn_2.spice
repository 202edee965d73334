* sg13g2_einvn_2, made up in the form of Magic's extraction from the kit's circuit, each device of two fingers as two
.subckt sg13g2_einvn_2 Z A TE_B VDD VSS
X0 te TE_B VSS VSS sg13_lv_nmos ad=0.15p pd=1.5u as=0.15p ps=1.5u w=0.42u l=0.13u pre_layout=0
X1 net1 te VSS VSS sg13_lv_nmos ad=0.15p pd=1u as=0.15p ps=1u w=0.74u l=0.13u pre_layout=0
X2 VSS te net1 VSS sg13_lv_nmos ad=0.15p pd=1u as=0.25p ps=2u w=0.74u l=0.13u pre_layout=0
X3 Z A net1 VSS sg13_lv_nmos ad=0.15p pd=1u as=0.15p ps=1u w=0.74u l=0.13u pre_layout=0
X4 net1 A Z VSS sg13_lv_nmos ad=0.25p pd=2u as=0.15p ps=1u w=0.74u l=0.13u pre_layout=0
X5 te TE_B VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.64u l=0.13u pre_layout=0
X6 net2 TE_B VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u l=0.13u pre_layout=0
X7 VDD TE_B net2 VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.4p ps=3u w=1.12u l=0.13u pre_layout=0
X8 Z A net2 VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u l=0.13u pre_layout=0
X9 net2 A Z VDD sg13_lv_pmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A Z 2e-16
Cw1 Z net1 1e-16
Cw2 Z net2 3e-16
Cw3 VDD VSS 2e-16
.ends sg13g2_einvn_2
