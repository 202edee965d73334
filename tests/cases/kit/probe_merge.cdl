* Made-up three-state merge of probe_xor, probe_einv and probe_hold, with the loop of probe_nand beside it
.SUBCKT probe_merge A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XDIFFER TE_B A B VDD VSS probe_xor
XDRIVE X B TE_B VDD VSS probe_einv
XHOLD X VDD VSS probe_hold
.ENDS
.SUBCKT probe_loop A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
XFIRST LOOP_B A X VDD VSS probe_nand
XSECOND X LOOP_B B VDD VSS probe_nand
.ENDS
