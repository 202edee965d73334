* kit_three_state_merge, made up with the device count of the kit's three cells and no wiring
.subckt kit_three_state_merge A B X VDD VSS
X0 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X1 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X2 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X3 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X4 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X5 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X6 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X7 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X8 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X9 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X10 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X11 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X12 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X13 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X14 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X15 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X16 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X17 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X18 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X19 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X20 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
X21 X M VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.74u l=0.13u pre_layout=0
.ends kit_three_state_merge
