* The kit's three-state merge: sg13g2_xor2_1 turns sg13g2_einvn_2 off while A and B differ, and sg13g2_inv_1 drives X from the merge node M.
.SUBCKT kit_three_state_merge A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XDIFFER TE_B A B VDD VSS sg13g2_xor2_1
XDRIVE M B TE_B VDD VSS sg13g2_einvn_2
XOUT X M VDD VSS sg13g2_inv_1
.ENDS
