* The kit's three-state merge with the bus holder sg13g2_sighold on its merge node M.
.SUBCKT kit_three_state_merge_holder A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XDIFFER TE_B A B VDD VSS sg13g2_xor2_1
XDRIVE M B TE_B VDD VSS sg13g2_einvn_2
XOUT X M VDD VSS sg13g2_inv_1
XHOLD M VDD VSS sg13g2_sighold
.ENDS
