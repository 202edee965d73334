* The kit's C-element: two sg13g2_nand2_1 and sg13g2_o21ai_1 in a static loop through X.
.SUBCKT kit_c_element A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XBOTH BOTH_B A B VDD VSS sg13g2_nand2_1
XHOLD HOLD_B A B X VDD VSS sg13g2_o21ai_1
XOUT X BOTH_B HOLD_B VDD VSS sg13g2_nand2_1
.ENDS
