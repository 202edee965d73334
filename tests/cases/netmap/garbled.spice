* sg13g2_einvn_2 with its transistor lines cut short and a line that is no SPICE
.subckt sg13g2_einvn_2 Z A TE_B VDD VSS
X0 net2 A sg13_lv_pmos w=1.12u l=0.13u
X1 VSS te net1 VSS sg13_lv_nmos w=0.74u l=0.13u
this is no netlist
.ends sg13g2_einvn_2
