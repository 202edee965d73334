* sg13g2_inv_2, made up in the form of Magic's extraction from the kit's circuit, each device of two fingers as two
.subckt sg13g2_inv_2 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.15p pd=1u as=0.25p ps=2u w=0.74u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.25p pd=2u as=0.15p ps=1u w=0.74u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.4p ps=3u w=1.12u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.4p pd=3u as=0.2p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A Y 1e-16
Cw1 VDD VSS 2e-16
.ends sg13g2_inv_2
